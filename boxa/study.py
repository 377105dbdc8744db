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
    transistors: int
    sites:       int
    nodes:       tuple = NODES
    kit:         bool = False


# Widths in sites: 0.52 + 0.42 per gate column + 0.52 per diffusion break, rounded up, from a
# device ordering of each circuit (doc/gdi_stage.rst); the drawn cell replaces its estimate
CANDIDATES = (
    Candidate("kit_pair",    "kit xor2_1 and xnor2_1 (schematics)",              20, 14, nodes=(), kit=True),
    Candidate("latch_drawn", "GDI on A, full latch, as first drawn",             16, 13),
    Candidate("latch_weak",  "GDI on A, latch with 0.50 um restorer nfets, pfet_01v8 pass", 16, 13),
    Candidate("cpl_platch",  "nfet pass network, cross-coupled pfet pair",       16, 12),
    Candidate("tg_pair",     "two GDI cells per node, gates on A and its inverse", 18, 12),
    Candidate("tg_single",   "one two-GDI node, complement by an inverter",      16, 10, nodes=NODES),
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
    if candidate.kit:
        lines.append(f".include {Path(pdk_root) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}")
    lines += [
        f".include {DECKS / (candidate.name + '.sp')}",
        "vvpwr vpwr 0 {vdd}",
        "vvgnd vgnd 0 0",
    ]
    for pin, bit in zip(INPUTS, range(len(INPUTS))):
        levels = [vector[bit] for vector in sequence]
        lines += stimulus.pwl_source(f"v{pin.lower()}", pin.lower(), levels, HOLD_NS, ramp)
    load = stimulus.INDEX2_LOAD_FF
    lines += [
        f"xdut a b vgnd vgnd vpwr vpwr x xn {candidate.name}",
        f"cx  x  0 {load}f",
        f"cxn xn 0 {load}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10 method=gear",
        f"tran 1p {stop}n 0 {MAX_STEP_PS}p",
        "wrdata wave.dat " + " ".join(columns(candidate)),
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_one(job):
    candidate, corner, temp, folder, pdk_root = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck(candidate, corner, temp, pdk_root))
    wave = folder / "wave.dat"
    if wave.exists():
        wave.unlink()
    began = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=600)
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


def jobs(names, out, pdk_root):
    chosen = [candidate for candidate in CANDIDATES if not names or candidate.name in names]
    return [(candidate, corner, temp, out / candidate.name / f"{corner}_{temp}", pdk_root)
            for candidate in chosen for corner in CORNERS for temp in TEMPS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa.study")
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("boxa study: PDK_ROOT is not set", file=sys.stderr)
        return 1
    out = Path(args.out)
    todo = jobs(args.candidates, out, pdk_root)
    unknown = set(args.candidates) - {candidate.name for candidate in CANDIDATES}
    if unknown:
        print(f"boxa study: unknown candidate {' '.join(sorted(unknown))}", file=sys.stderr)
        return 1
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
