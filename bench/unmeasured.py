"""Rows that a run left without a figure"""

import sys
from pathlib import Path

from eurypa import figures
from eurypa.errors import MeasurementError

STATUS = "Status"
UNMEASURED = "not measured"


def unmeasured_rows(text):
    """The rows of a signoff results table whose status is 'not measured'."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines() if line.startswith("|")]
    if len(rows) < 2 or STATUS not in rows[0]:
        raise MeasurementError(f"the table has no header with a {STATUS} column")
    column, found = rows[0].index(STATUS), []
    for row in rows[2:]:
        if len(row) != len(rows[0]):
            raise MeasurementError(f"a row has {len(row)} cells and the header {len(rows[0])}: {' | '.join(row)}")
        if row[column] == UNMEASURED:
            found.append(row[0])
    if len(rows) == 2:
        raise MeasurementError("the table holds no row")
    return found


def main(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    missing = unmeasured_rows(text)
    for row in missing:
        print(f"not measured: {row}")
    if missing:
        raise MeasurementError(f"{len(missing)} rows of {path} have no figure; their runs' logs say why")
    print(f"every row of {path} has a figure")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m bench.unmeasured TABLE")
    figures.run(main, sys.argv[1])
