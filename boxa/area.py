# ----------------------------------------------------------------------------
# area.py: LEF cell area against the locked bounds
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


class AreaError(Exception):
    pass


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no LEF")
    found = SIZE.findall(path.read_text())
    if len(found) != 1:
        raise AreaError(f"{path}: expected one SIZE statement, found {len(found)}")
    width, height = (float(value) for value in found[0])
    return round(width * height, 6)


def bounds(limits):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    result = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if figure.endswith(".area_um2"):
            if "max" not in row:
                raise AreaError(f"{limits}: area row {row.get('name')} has no max")
            result[figure.removesuffix(".area_um2")] = float(row["max"])
    return result


def check(cells, lef_folder, limits):
    """Rows (cell, area, bound, passed) for every drawn cell; a cell with no bound is an error."""
    limit = bounds(limits)
    rows = []
    for cell in cells:
        if cell not in limit:
            raise AreaError(f"{limits}: no area bound for {cell}")
        area = lef_area(Path(lef_folder) / f"{cell}.lef")
        rows.append((cell, area, limit[cell], area <= limit[cell] + 1e-9))
    return rows


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    cells = argv or sorted(path.name for path in Path("cells").iterdir() if path.is_dir())
    try:
        rows = check(cells, "lef", "signoff/boxa.limits.toml")
    except AreaError as error:
        print(f"boxa area: {error}", file=sys.stderr)
        return 1
    for cell, area, bound, passed in rows:
        print(f"{cell:16s} {area:9.4f} um2  bound {bound:9.4f}  {'pass' if passed else 'FAIL'}")
    return 0 if all(row[3] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
