# ----------------------------------------------------------------------------
# pin_access.py: OpenROAD pin access of cells in R0 and MX
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from boxa import platform
from boxa.platform import PlatformError

KIT_PREFIX    = "sky130_fd_sc_hd__"
INSTANCES     = {"R0": ("r0", "N"), "MX": ("mx", "FS")}
UNITS         = 1000
MARGIN_SITES  = 2
GAP_SITES     = 4
SIGNAL_LAYERS = "met1-met5"
POWER_USES    = {"POWER", "GROUND"}
LOG           = "openroad.log"
LISTED        = "access points listed"

MISS     = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
STOPPED  = re.compile(r"^Error: \S+, \d+ DRT-0073$")
POINT    = re.compile(r"^access (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$")
COMPLETE = "[INFO DRT-0166] Complete pin access."


class PinAccessError(Exception):
    pass


@dataclass
class Macro:
    name:   str
    path:   Path
    width:  float
    height: float
    site:   str
    pins:   list


@dataclass
class RunLog:
    misses: list
    points: dict


@dataclass
class Result:
    cell:   str
    pins:   list
    misses: dict
    points: dict
    runs:   int
    folder: Path

    @property
    def passed(self):
        return not any(self.misses.values())


# ----------------------------------------------------------------------------
# Cell LEF
# ----------------------------------------------------------------------------

def macro_text(path, name):
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such LEF")
    text = path.read_text(errors="replace")
    start = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.M)
    if not start:
        return None
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.M).search(text, start.end())
    if not end:
        raise PinAccessError(f"{path}: MACRO {name} has no END {name}")
    return text[start.end():end.start()]


def read_macro(path, name):
    """Size, site and signal pins of one macro; power and ground pins are left out."""
    path = Path(path)
    text = macro_text(path, name)
    if text is None:
        raise PinAccessError(f"{path}: no MACRO {name}")
    body = re.sub(r"#.*", "", text)

    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise PinAccessError(f"{path}: MACRO {name} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise PinAccessError(f"{path}: MACRO {name} has a garbled SIZE") from None
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if not site:
        raise PinAccessError(f"{path}: MACRO {name} has no SITE")

    pins = []
    for opening in re.finditer(r"^\s*PIN\s+(\S+)\s*$", body, re.M):
        pin = opening.group(1)
        end = re.compile(rf"^\s*END\s+{re.escape(pin)}\s*$", re.M).search(body, opening.end())
        if not end:
            raise PinAccessError(f"{path}: PIN {pin} of {name} has no END {pin}")
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body[opening.end():end.start()], re.M)
        if not use or use.group(1).upper() not in POWER_USES:
            pins.append(pin)
    if not pins:
        raise PinAccessError(f"{path}: MACRO {name} has no signal pins")
    return Macro(name, path, width, height, site.group(1), pins)


def find_lef(cell, lefs=()):
    """The LEF that holds a cell: the first of lefs that does, else build/lef/CELL.lef,
    or the platform's merged LEF for a kit cell."""
    for path in lefs:
        if macro_text(path, cell) is not None:
            return Path(path)
    path = platform.merged_lef() if cell.startswith(KIT_PREFIX) else Path("build", "lef", f"{cell}.lef")
    if not path.is_file():
        raise PinAccessError(f"{path}: no such LEF for {cell}")
    return path


# ----------------------------------------------------------------------------
# Design and script
# ----------------------------------------------------------------------------

def dbu(value):
    return round(value * UNITS)


def design_def(macro, site_size, connected):
    """DEF of one row with the cell in R0 and in MX; connected holds the
    (orientation, pin) pairs that get a net of their own."""
    site_width, site_height = (dbu(value) for value in site_size)
    cell_sites = math.ceil(dbu(macro.width) / site_width)
    row_sites = 2 * MARGIN_SITES + 2 * cell_sites + GAP_SITES
    places = {"R0": MARGIN_SITES * site_width,
              "MX": (MARGIN_SITES + cell_sites + GAP_SITES) * site_width}

    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN pin_access_{macro.name} ;",
        f"UNITS DISTANCE MICRONS {UNITS} ;",
        f"DIEAREA ( 0 0 ) ( {row_sites * site_width} {2 * site_height + dbu(macro.height)} ) ;",
        f"ROW row_0 {macro.site} 0 {site_height} N DO {row_sites} BY 1 STEP {site_width} 0 ;",
        f"COMPONENTS {len(INSTANCES)} ;",
    ]
    for orientation, (instance, placed) in INSTANCES.items():
        lines.append(f"- {instance} {macro.name} + PLACED ( {places[orientation]} {site_height} ) {placed} ;")
    lines.append("END COMPONENTS")

    nets = [(INSTANCES[orientation][0], pin) for orientation in INSTANCES for pin in macro.pins
            if (orientation, pin) in connected]
    lines.append(f"NETS {len(nets)} ;")
    lines += [f"- {instance}_{pin} ( {instance} {pin} ) ;" for instance, pin in nets]
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def script(tech_lef, cell_lef, tracks):
    # Access points are listed only when pin_access returns, so a run that
    # stops on DRT-0073 ends before the LISTED line
    return "\n".join([
        f"read_lef {{{tech_lef}}}",
        f"read_lef {{{cell_lef}}}",
        "read_def design.def",
        f"source {{{tracks}}}",
        f"set_routing_layers -signal {SIGNAL_LAYERS}",
        "pin_access",
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  foreach iterm [$inst getITerms] {",
        "    foreach point [$iterm getPrefAccessPoints] {",
        '      puts "access [$inst getName] [[$iterm getMTerm] getName] '
        '[$point getPoint] [[$point getLayer] getName]"',
        "    }",
        "  }",
        "}",
        f'puts "{LISTED}"',
        "",
    ])


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_log(text, returncode, cell):
    """Misses and preferred access points of one run.

    A run either completes (exit 0, pin access complete, access points
    listed) or stops on DRT-0073 (non-zero exit, at least one miss). Any
    other log raises PinAccessError.
    """
    misses, points = [], {}
    errors = []
    stopped = complete = listed = False

    for line in (line.strip() for line in text.splitlines()):
        miss = MISS.match(line)
        point = POINT.match(line)
        if miss:
            instance, pin, master = miss.groups()
            if master != cell:
                raise PinAccessError(f"DRT-0073 names {instance}/{pin} of {master}, not of {cell}")
            if (instance, pin) in misses:
                raise PinAccessError(f"DRT-0073 names {instance}/{pin} twice")
            misses.append((instance, pin))
        elif STOPPED.match(line):
            stopped = True
        elif "DRT-0073" in line:
            raise PinAccessError(f"unparsed DRT-0073 line: {line}")
        elif point:
            instance, pin, x, y, layer = point.groups()
            points.setdefault((instance, pin), []).append((int(x), int(y), layer))
        elif line == COMPLETE:
            complete = True
        elif line == LISTED:
            listed = True
        elif line.startswith("[ERROR") or line.startswith("Error"):
            errors.append(line)

    if errors:
        raise PinAccessError(f"OpenROAD stopped on another error: {errors[0]}")
    if returncode == 0 and complete and listed and not misses and not stopped:
        return RunLog([], points)
    if returncode != 0 and misses and stopped and not listed:
        return RunLog(misses, {})
    tail = " | ".join(text.strip().splitlines()[-3:]) or "an empty log"
    raise PinAccessError(f"OpenROAD exited with {returncode} and printed no result that can be read: {tail}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_once(folder, macro, site_size, connected, openroad):
    folder.mkdir(parents=True)
    (folder / "design.def").write_text(design_def(macro, site_size, connected))
    (folder / "run.tcl").write_text(script(platform.tech_lef().resolve(), macro.path.resolve(),
                                           platform.tracks_file().resolve()))
    with open(folder / LOG, "w") as log:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    try:
        return read_log((folder / LOG).read_text(errors="replace"), done.returncode, macro.name)
    except PinAccessError as error:
        raise PinAccessError(f"{folder / LOG}: {error}") from None


def check_cell(cell, lefs=(), out=Path("build", "pin_access")):
    """Place a cell in R0 and MX and run OpenROAD's pin access until every
    pin without an access point is found.

    Each run that stops on DRT-0073 leaves the named pins unconnected for the
    next, so there are at most one run per pin placement and a last one.
    Access points are in um in the cell's own coordinates.
    """
    macro = read_macro(find_lef(cell, lefs), cell)
    # Platform files are read first, so a garbled one stops before OpenROAD
    tech_lef = platform.tech_lef()
    platform.tracks(platform.tracks_file())
    site_size = platform.site(tech_lef, macro.site)
    openroad = shutil.which("openroad")
    if openroad is None:
        raise PinAccessError("openroad is not on the PATH")

    folder = Path(out) / cell
    if folder.exists():
        shutil.rmtree(folder)
    names = {instance: orientation for orientation, (instance, _) in INSTANCES.items()}
    connected = {(orientation, pin) for orientation in INSTANCES for pin in macro.pins}
    misses = {orientation: [] for orientation in INSTANCES}

    for run in range(1, len(connected) + 2):
        log = run_once(folder / f"run_{run}", macro, site_size, connected, openroad)
        for instance, pin in log.misses:
            placement = (names.get(instance), pin)
            if placement not in connected:
                raise PinAccessError(f"{folder / f'run_{run}' / LOG}: DRT-0073 names {instance}/{pin}, "
                                     "which is not a connected pin of the design")
            connected.discard(placement)
            misses[placement[0]].append(pin)
        if not log.misses:
            break
    else:
        raise PinAccessError(f"{folder}: DRT-0073 still reported after {run} runs")

    points = {orientation: {} for orientation in INSTANCES}
    for orientation, pin in [(orientation, pin) for orientation in INSTANCES for pin in macro.pins
                             if (orientation, pin) in connected]:
        found = log.points.get((INSTANCES[orientation][0], pin))
        if not found:
            raise PinAccessError(f"{folder / f'run_{run}' / LOG}: pin access completed but listed "
                                 f"no access point for {orientation} {pin}")
        points[orientation][pin] = [cell_point(x, y, orientation, macro) for x, y, _ in found]

    order = {pin: index for index, pin in enumerate(macro.pins)}
    misses = {orientation: sorted(pins, key=order.get) for orientation, pins in misses.items()}
    return Result(cell, macro.pins, misses, points, run, folder)


def cell_point(x, y, orientation, macro):
    # getPrefAccessPoints gives points from the instance origin in its placed
    # orientation, so an MX point is mirrored back into the cell's coordinates
    if orientation == "MX":
        y = dbu(macro.height) - y
    return (x / UNITS, y / UNITS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(result, points=False):
    lines = []
    for orientation in INSTANCES:
        missing = result.misses[orientation]
        if missing:
            lines.append(f"{result.cell} {orientation}: no access point for {', '.join(missing)}")
        else:
            lines.append(f"{result.cell} {orientation}: every signal pin has an access point")
        if points:
            for pin, found in result.points[orientation].items():
                places = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in found)
                lines.append(f"{result.cell} {orientation} {pin}: {places}")

    count = sum(len(pins) for pins in result.misses.values())
    verdict = "pass" if result.passed else "FAIL"
    lines.append(f"{result.cell}: {verdict}, {count} of {len(INSTANCES) * len(result.pins)} pin placements "
                 f"without an access point, {result.runs} run{'s' if result.runs > 1 else ''} in {result.folder}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa.pin_access",
                                     description="Run OpenROAD's pin access on cells placed in R0 and MX.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lef", type=Path, nargs="+", action="extend", default=[], metavar="PATH",
                        help="LEF files searched first (build/lef/CELL.lef, or the merged LEF for kit cells)")
    parser.add_argument("--out", type=Path, default=Path("build", "pin_access"),
                        help="run folder (build/pin_access)")
    parser.add_argument("--points", action="store_true", help="list the preferred access points")
    args = parser.parse_args(argv)

    status = 0
    for cell in args.cells:
        try:
            result = check_cell(cell, args.lef, args.out)
        except (PinAccessError, PlatformError) as error:
            print(f"{cell}: FAIL, pin access did not run: {error}")
            status = 1
            continue
        print("\n".join(report(result, args.points)), flush=True)
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
