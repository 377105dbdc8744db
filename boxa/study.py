# ----------------------------------------------------------------------------
# study.py: schematic study of XOR/XNOR stage candidates
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from boxa import measure, stimulus, waveform
from boxa.cell import parse_function

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "study"

HOLD_NS = 10.0
MAX_STEP_PS = 10
INPUTS  = ("A", "B")

# Corners of the study; ff at the kit's 1.95 V ff tables, ss at the sign-off 1.60 V
CORNERS = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "sf": 1.80, "fs": 1.80}
TEMPS   = (-40, 25, 100)

OUTPUTS = (("X", "A ^ B"), ("XN", "!(A ^ B)"))
NODES   = (("xr", "A ^ B"), ("xnr", "!(A ^ B)"))


@dataclass(frozen=True)
class Candidate:
    name:        str
    title:       str
    source:      str = "study"   # study, kit, extracted or kit_extracted
    nodes:       tuple = NODES
    transistors: int = 0
    sites:       str = ""


KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1")
CELL      = "boxa_xnx2_1"

# Widths: drawn, the kit's LEF, or counted from columns and breaks (doc/gdi_stage.rst)
CANDIDATES = (
    Candidate("kit_pair",    "kit xor2_1 and xnor2_1", "kit", (), 20, "14, kit LEF"),
    Candidate("latch_drawn", "GDI on A, full latch, as first drawn", transistors=16, sites="13, drawn"),
    Candidate("latch_weak",  "GDI on A, latch with 0.50 um restorer nfets, pfet_01v8 pass",
              transistors=16, sites="13 or more, not drawable"),
    Candidate("cpl_platch",  "nfet pass network, cross-coupled pfet pair", transistors=16,
              sites="11 or more, not drawable"),
    Candidate("tg_pair",     "two GDI cells per node, gates on A and its inverse", transistors=18,
              sites="14, counted"),
    Candidate("tg_single",   "one two-GDI node, complement by an inverter", transistors=16,
              sites="12, drawn"),
)

# The drawn cell and the kit pair as signoff extract writes them
EXTRACTED = (
    Candidate("kit_pair_extracted", "kit xor2_1 and xnor2_1, extracted", "kit_extracted", (), 20, "14"),
    Candidate(CELL, "boxa_xnx2_1, extracted", "extracted", transistors=16, sites="12"),
)


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def columns(candidate):
    names = ["v(a)", "v(b)", "v(x)", "v(xn)"]
    names += [f"v(xdut.{node})" for node, _ in candidate.nodes]
    return names + ["i(vvpwr)", "i(va)", "i(vb)"]


def includes(candidate, pdk_root):
    extracted = ROOT / "build" / "extracted"
    if candidate.source == "kit":
        return [Path(pdk_root) / KIT_SPICE, DECKS / "kit_pair.sp"]
    if candidate.source == "kit_extracted":
        return [extracted / f"{cell}.spice" for cell in KIT_CELLS] + [DECKS / "kit_pair.sp"]
    if candidate.source == "extracted":
        return [extracted / f"{candidate.name}.spice"]
    return [DECKS / f"{candidate.name}.sp"]


def subckt(candidate):
    return "kit_pair" if candidate.source.startswith("kit") else candidate.name


def deck(candidate, corner, temp, pdk_root):
    vdd = CORNERS[corner]
    sequence = stimulus.ordered_pairs(len(INPUTS))
    ramp = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS)
    stop = len(sequence) * HOLD_NS
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [
        f"study {candidate.name} at {corner} {temp} C",
        f".lib {models} {corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".include {path}" for path in includes(candidate, pdk_root)]
    lines += [
        "vvpwr vpwr 0 {vdd}",
        "vvgnd vgnd 0 0",
    ]
    for bit, pin in enumerate(INPUTS):
        levels = [vector[bit] for vector in sequence]
        lines += stimulus.pwl_source(f"v{pin.lower()}", pin.lower(), levels, HOLD_NS, ramp)
    load = stimulus.INDEX2_LOAD_FF
    lines += [
        f"xdut a b vgnd vgnd vpwr vpwr x xn {subckt(candidate)}",
        f"cx  x  0 {load}f",
        f"cxn xn 0 {load}f",
    ]
    lines += stimulus.transient(stop, MAX_STEP_PS, "wave.dat", columns(candidate), usage="totaltime")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_one(job):
    candidate, corner, temp, folder, pdk_root = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "run.sp").write_text(deck(candidate, corner, temp, pdk_root))
    wave = folder / "wave.dat"
    if wave.exists():
        wave.unlink()
    began = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited {done.returncode}")
    return figures(candidate, corner, temp, wave) | {"seconds": round(seconds, 1)}


def figures(candidate, corner, temp, path):
    vdd = CORNERS[corner]
    table = waveform.read(path, columns(candidate))
    sequence = stimulus.ordered_pairs(len(INPUTS))
    hold = HOLD_NS * 1e-9
    outputs = [measure.Probe(name, f"v({name.lower()})", parse_function(function)) for name, function in OUTPUTS]
    nodes = [measure.Probe(name, f"v(xdut.{name})", parse_function(function)) for name, function in candidate.nodes]
    currents = {"A": "i(va)", "B": "i(vb)"}
    truth = measure.truth(table, sequence, hold, vdd, list(INPUTS), outputs, nodes, "i(vvpwr)", currents)
    group = measure.Group(candidate.name, tuple(outputs), "i(vvpwr)", {"A": "v(a)", "B": "v(b)"}, currents)
    edges = measure.edges(table, sequence, hold, vdd, list(INPUTS), group)
    worst = edges.worst
    highs = [high for high, _ in truth.swing.values() if high is not None]
    lows = [low for _, low in truth.swing.values() if low is not None]
    return {
        "candidate":   candidate.name,
        "corner":      corner,
        "temp":        temp,
        "errors":      truth.errors,
        "settle_ns":   round(truth.settle_ns, 3),
        "static_na":   round(truth.static_na, 3),
        "lowest_high": round(min(highs), 3) if highs else "",
        "highest_low": round(max(lows), 3) if lows else "",
        "failed_edges": len(edges.failures),
        "worst_ps":    round(worst[0], 1) if worst else "",
        "worst_arc":   worst[1] if worst else "",
        "energy_fj":   round(edges.energy_fj, 2),
    }


def jobs(chosen, out, pdk_root):
    return [(candidate, corner, temp, out / candidate.name / f"{corner}_{temp}", pdk_root)
            for candidate in chosen for corner in CORNERS for temp in TEMPS]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

FIELDS = ("candidate", "corner", "temp", "errors", "settle_ns", "static_na", "lowest_high", "highest_low",
          "failed_edges", "worst_ps", "worst_arc", "energy_fj")


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no study results")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise StudyError(f"{path}: no rows")
    for line, row in enumerate(rows, 2):
        missing = [field for field in FIELDS if field not in row]
        if missing:
            raise StudyError(f"{path}:{line}: no {' '.join(missing)}")
    return rows


def number(row, field):
    text = row[field]
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise StudyError(f"{row['candidate']} {row['corner']} {row['temp']}: {field} {text!r} is not a number") from None


def summary(rows, candidate):
    """Figures of one candidate over every condition: failures, the worst of each figure and where."""
    mine = [row for row in rows if row["candidate"] == candidate]
    if not mine:
        raise StudyError(f"no results for {candidate}")
    failing = [f"{row['corner']} {row['temp']} C" for row in mine
               if number(row, "errors") or number(row, "failed_edges")]

    def pick(field, largest=True):
        chosen = [(number(row, field), row) for row in mine if number(row, field) is not None]
        if not chosen:
            return None, None
        value, row = (max if largest else min)(chosen, key=lambda item: item[0])
        return value, f"{row['corner']} {row['temp']} C"

    def drop():
        chosen = []
        for row in mine:
            high = number(row, "lowest_high")
            if high is not None:
                if row["corner"] not in CORNERS:
                    raise StudyError(f"{candidate}: unknown corner {row['corner']}")
                chosen.append((CORNERS[row["corner"]] - high, row))
        if not chosen:
            return None, None
        value, row = max(chosen, key=lambda item: item[0])
        return value, f"{row['corner']} {row['temp']} C"

    def at(corner, temp, field):
        for row in mine:
            if row["corner"] == corner and int(float(row["temp"])) == temp:
                return number(row, field)
        raise StudyError(f"{candidate}: no result at {corner} {temp} C")

    return {
        "failing":     failing,
        "tt_ps":       at("tt", 25, "worst_ps"),
        "tt_fj":       at("tt", 25, "energy_fj"),
        "ss_ps":       at("ss", 100, "worst_ps"),
        "worst_ps":    pick("worst_ps"),
        "settle_ns":   pick("settle_ns"),
        "lowest_high": pick("lowest_high", largest=False),
        "drop":        drop(),
        "highest_low": pick("highest_low"),
        "static_tt":   at("tt", 25, "static_na"),
        "static_ss":   at("ss", 100, "static_na"),
        "static_max":  pick("static_na"),
    }


def cell(value, digits=0, unit=""):
    if value is None:
        return "n/a"
    return f"{value:.{digits}f}{unit}"


def rst_table(rows, candidates, kind="main"):
    """The study's summary as an RST list-table, one row per candidate."""
    if kind == "main":
        header = ["Stage", "Transistors", "Width (sites)", "Fails at", "tt 25 C", "ss 100 C", "Worst delay"]
    else:
        header = ["Stage", "High below supply", "Highest low", "Static tt 25 C / ss 100 C", "Static, worst",
                  "Latest settle"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(header)]
    for candidate in candidates:
        result = summary(rows, candidate.name)
        worst, worst_at = result["worst_ps"]
        drop, drop_at = result["drop"]
        low, low_at = result["highest_low"]
        static, static_at = result["static_max"]
        settle, settle_at = result["settle_ns"]
        if kind == "main":
            values = [
                candidate.title,
                str(candidate.transistors),
                candidate.sites,
                ", ".join(result["failing"]) or "none",
                f"{cell(result['tt_ps'])} ps, {cell(result['tt_fj'], 1)} fJ",
                f"{cell(result['ss_ps'])} ps",
                f"{cell(worst)} ps at {worst_at}",
            ]
        else:
            values = [
                candidate.title,
                f"{cell(drop, 3)} V at {drop_at}" if drop is not None else "n/a",
                f"{cell(low, 3)} V at {low_at}" if low is not None else "n/a",
                f"{cell(result['static_tt'], 3)} / {cell(result['static_ss'], 3)} nA",
                f"{cell(static, 3)} nA at {static_at}",
                f"{cell(settle, 2)} ns at {settle_at}",
            ]
        lines.append("   * - " + "\n     - ".join(values))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa.study")
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--extracted", action="store_true",
                        help="the drawn cell and the kit pair from build/extracted instead")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--table", action="store_true", help="print the summary of results.csv in --out")
    args = parser.parse_args(argv)
    if args.table:
        chosen = EXTRACTED if args.extracted else CANDIDATES
        try:
            rows = read_results(Path(args.out) / "results.csv")
            print(rst_table(rows, chosen, "main"))
            print(rst_table(rows, chosen, "levels"), end="")
        except StudyError as error:
            print(f"boxa study: {error}", file=sys.stderr)
            return 1
        return 0
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("boxa study: PDK_ROOT is not set", file=sys.stderr)
        return 1
    out = Path(args.out)
    pool_of = EXTRACTED if args.extracted else CANDIDATES
    unknown = set(args.candidates) - {candidate.name for candidate in pool_of}
    if unknown:
        print(f"boxa study: unknown candidate {' '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    chosen = [candidate for candidate in pool_of if not args.candidates or candidate.name in args.candidates]
    todo = jobs(chosen, out, pdk_root)
    began = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        rows = list(pool.map(run_one, todo))
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"boxa study: {len(rows)} runs on {args.workers} workers in {time.monotonic() - began:.0f} s, "
          f"{out / 'results.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
