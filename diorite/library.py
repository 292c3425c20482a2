# ------------------------------------------------------------------------------
# library.py    cell names listed by the sign-off configurations
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path


def listed_cells(root):
    """Cell names of every configuration, in order, once each."""
    names = []
    for config in sorted((Path(root) / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        table = tomllib.loads(config.read_text())
        names += table.get("library", {}).get("cells", [])
        names += [entry["name"] for entry in table.get("cell", []) if entry.get("layout", None) != ""]
    return list(dict.fromkeys(names))
