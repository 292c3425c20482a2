# ------------------------------------------------------------------------------
# conftest.py    shared paths to the project, its build and cases
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def root():
    return ROOT


# A missing build file must fail the test that reads it, not skip it, so the
# check is made in the test body rather than in a fixture.
@pytest.fixture
def built():
    def path(relative):
        found = ROOT / relative
        assert found.is_file(), f"{relative} is missing; run make build first"
        return found
    return path


# Case files open with the ruled banner, which the generators don't write.
@pytest.fixture
def case():
    def text(name):
        lines = (CASES / name).read_text().splitlines(keepends=True)
        assert lines[0].startswith("* ---") and lines[2].startswith("* ---"), f"{name} has no banner"
        return "".join(lines[3:])
    return text
