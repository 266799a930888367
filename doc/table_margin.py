"""Adds a Margin column to the row table that signoff writes (spec/table.md), for the README.

    python3 doc/table_margin.py build/signoff/rake_tune/spec/table.md

The margin is the distance from the least and greatest figure over the row's corners and samples to
the nearest limit, in the row's unit: positive where the row is met, negative by as much as it is
missed. A row with no limit gets no margin. Any line that is not a row of the table fails.
"""

import re
import sys
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
BOUND = re.compile(r"^(at least (?P<low>\S+?))?(, )?(at most (?P<high>\S+))?$")


class TableError(ValueError):
    pass


def margin(limit, least, greatest):
    """Distance to the nearest limit from the figures' range, or None for a row with no limit."""
    if limit == "no limit":
        return None
    found = BOUND.match(limit)
    if not found or not (found["low"] or found["high"]):
        raise TableError(f"limit {limit!r} is not 'at least X', 'at most Y' or both")
    sides = []
    if found["low"]:
        sides.append(float(least) - float(found["low"]))
    if found["high"]:
        sides.append(float(found["high"]) - float(greatest))
    return min(sides)


def with_margin(text):
    lines = text.strip().splitlines()
    if len(lines) < 3 or lines[0].strip() != HEADER:
        raise TableError("the table does not start with signoff's header")
    out = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin | Status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise TableError(f"not a row of eight cells: {line!r}")
        value = margin(cells[1], cells[5], cells[6])
        cells.insert(7, "" if value is None else f"{value:.4g}")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    sys.stdout.write(with_margin(Path(argv[0]).read_text()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TableError, OSError) as error:
        sys.exit(f"table_margin: {error}")
