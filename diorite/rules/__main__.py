# ------------------------------------------------------------------------------
# __main__.py    layout rule check of GDS files and folders
# ------------------------------------------------------------------------------
"""Run as: python3 -m diorite.rules build/gds/NAME.gds [FOLDER ...]

Prints one line per problem and a summary, and exits 0 only when every cell
passes.
"""

import sys

from .layout import check_file, gds_files


def main(arguments):
    if not arguments:
        print("usage: python3 -m diorite.rules NAME.gds|FOLDER ...", file=sys.stderr)
        return 2
    paths, problems = gds_files(arguments)
    results = [check_file(path) for path in paths]
    for problem in problems + [problem for result in results for problem in result.problems]:
        print(problem)

    failed = sum(1 for result in results if result.problems) + len(problems)
    counts = (f"{len(results)} cells, {sum(result.gates for result in results)} gates, "
              f"{sum(result.bodies for result in results)} rppd bodies, "
              f"{sum(result.rings for result in results)} closed rings, "
              f"{sum(result.rows for result in results)} rows checked for end dummies")
    if failed or not results:
        print(f"layout-check: {counts}, {failed} failed")
        return 1
    print(f"layout-check: {counts}, all pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
