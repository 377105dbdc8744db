# ----------------------------------------------------------------------------
# study.py: schematic studies of GDI stage candidates
# ----------------------------------------------------------------------------

import argparse
import csv
import math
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

# Corners of the study; ff at the kit's 1.95 V ff tables, ss at the sign-off 1.60 V
CORNERS = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "sf": 1.80, "fs": 1.80}
TEMPS   = (-40, 25, 100)

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@dataclass(frozen=True)
class Candidate:
    name:        str
    title:       str
    source:      str = "study"   # study, kit, extracted or kit_extracted
    nodes:       tuple = None    # None for the study's stated nodes
    transistors: int = 0
    sites:       str = ""        # empty for a width counted from the deck


@dataclass(frozen=True)
class Study:
    name:       str
    title:      str
    inputs:     tuple
    outputs:    tuple           # (pin, function) in port order
    nodes:      tuple           # (node, function)
    cell:       str
    kit_cells:  tuple
    kit_deck:   str             # subckt in benches/study that wraps the kit cells
    candidates: tuple
    extracted:  tuple
    out:        str
    levels:     tuple = ()      # nodes with their own level columns and table entries

    def nodes_of(self, candidate):
        return self.nodes if candidate.nodes is None else candidate.nodes

    @property
    def fields(self):
        return FIELDS + tuple(f"{node}_{side}" for node in self.levels for side in ("high", "low"))


# ----------------------------------------------------------------------------
# XOR/XNOR stage
# ----------------------------------------------------------------------------

# Widths: drawn, the kit's LEF, or counted from columns and breaks (doc/gdi_stage.rst)
STAGE = Study(
    name="stage",
    title="XOR/XNOR stage",
    inputs=("A", "B"),
    outputs=(("X", "A ^ B"), ("XN", "!(A ^ B)")),
    nodes=(("xr", "A ^ B"), ("xnr", "!(A ^ B)")),
    cell="boxa_xnx2_1",
    kit_cells=("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1"),
    kit_deck="kit_pair",
    candidates=(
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
    ),
    # The drawn cell and the kit pair as signoff extract writes them
    extracted=(
        Candidate("kit_pair_extracted", "kit xor2_1 and xnor2_1, extracted", "kit_extracted", (), 20, "14"),
        Candidate("boxa_xnx2_1", "boxa_xnx2_1, extracted", "extracted", transistors=16, sites="12"),
    ),
    out="build/study",
)


# ----------------------------------------------------------------------------
# Full adder second stage
# ----------------------------------------------------------------------------

SUM_FUNCTION  = "A ^ B ^ CIN"
COUT_FUNCTION = "(A & B) | (CIN & (A ^ B))"

# Every candidate has the first stage of tg_single, so xr and xnr are stated for all
FULL_ADDER = Study(
    name="fa",
    title="full adder second stage",
    inputs=("A", "B", "CIN"),
    outputs=(("COUT", COUT_FUNCTION), ("SUM", SUM_FUNCTION)),
    nodes=(("xr", "A ^ B"), ("xnr", "!(A ^ B)"), ("sumn", f"!({SUM_FUNCTION})"), ("coutn", f"!({COUT_FUNCTION})")),
    cell="boxa_fa_1",
    kit_cells=("sky130_fd_sc_hd__fa_1",),
    kit_deck="kit_fa",
    candidates=(
        Candidate("kit_fa",        "kit fa_1", "kit", (), 28, "16, kit LEF"),
        Candidate("fa_gdi_single", "fa_gdi_single", transistors=22),
        Candidate("fa_tg",         "fa_tg", transistors=26),
        Candidate("fa_tg_xgate",   "fa_tg_xgate", transistors=28),
        Candidate("fa_tg_wide",    "fa_tg_wide", transistors=26),
        Candidate("fa_tg_out",     "fa_tg_out", transistors=26),
        Candidate("fa_tg_bn",      "fa_tg_bn", transistors=26),
        Candidate("fa_tg_pair",    "fa_tg_pair", transistors=28),
        Candidate("fa_tg_pair_bn", "fa_tg_pair_bn", transistors=28),
        Candidate("fa_tg_bbn",     "fa_tg_bbn", transistors=28),
    ),
    # Waits for the drawn boxa_fa_1
    extracted=(),
    out="build/study_fa",
    levels=("sumn", "coutn"),
)

STUDIES = {study.name: study for study in (STAGE, FULL_ADDER)}


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def columns(study, candidate):
    names = [f"v({pin.lower()})" for pin in study.inputs]
    names += [f"v({pin.lower()})" for pin, _ in study.outputs]
    names += [f"v(xdut.{node})" for node, _ in study.nodes_of(candidate)]
    return names + ["i(vvpwr)"] + [f"i(v{pin.lower()})" for pin in study.inputs]


def includes(study, candidate, pdk_root):
    extracted = ROOT / "build" / "extracted"
    wrapper = DECKS / f"{study.kit_deck}.sp"
    if candidate.source == "kit":
        return [Path(pdk_root) / KIT_SPICE, wrapper]
    if candidate.source == "kit_extracted":
        return [extracted / f"{cell}.spice" for cell in study.kit_cells] + [wrapper]
    if candidate.source == "extracted":
        return [extracted / f"{candidate.name}.spice"]
    return [DECKS / f"{candidate.name}.sp"]


def missing_includes(study, candidate, pdk_root):
    return [path for path in includes(study, candidate, pdk_root) if not path.is_file()]


def subckt(study, candidate):
    return study.kit_deck if candidate.source.startswith("kit") else candidate.name


def deck(study, candidate, corner, temp, pdk_root):
    vdd = CORNERS[corner]
    sequence = stimulus.ordered_pairs(len(study.inputs))
    ramp = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS)
    stop = len(sequence) * HOLD_NS
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [
        f"study {candidate.name} at {corner} {temp} C",
        f".lib {models} {corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".include {path}" for path in includes(study, candidate, pdk_root)]
    lines += [
        "vvpwr vpwr 0 {vdd}",
        "vvgnd vgnd 0 0",
    ]
    for bit, pin in enumerate(study.inputs):
        levels = [vector[bit] for vector in sequence]
        lines += stimulus.pwl_source(f"v{pin.lower()}", pin.lower(), levels, HOLD_NS, ramp)
    load = stimulus.INDEX2_LOAD_FF
    ports = [pin.lower() for pin in study.inputs] + ["vgnd", "vgnd", "vpwr", "vpwr"]
    ports += [pin.lower() for pin, _ in study.outputs]
    lines.append(f"xdut {' '.join(ports)} {subckt(study, candidate)}")
    for pin, _ in study.outputs:
        lines.append(f"{'c' + pin.lower():<3} {pin.lower():<2} 0 {load}f")
    lines += stimulus.transient(stop, MAX_STEP_PS, "wave.dat", columns(study, candidate), usage="totaltime")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_one(job):
    study, candidate, corner, temp, folder, pdk_root = job
    missing = missing_includes(study, candidate, pdk_root)
    if missing:
        raise StudyError(f"{candidate.name}: no {' '.join(str(path) for path in missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "run.sp").write_text(deck(study, candidate, corner, temp, pdk_root))
    wave = folder / "wave.dat"
    if wave.exists():
        wave.unlink()
    began = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited {done.returncode}")
    return figures(study, candidate, corner, temp, wave) | {"seconds": round(seconds, 1)}


def rounded(value):
    return round(value, 3) if value is not None else ""


def figures(study, candidate, corner, temp, path):
    vdd = CORNERS[corner]
    table = waveform.read(path, columns(study, candidate))
    sequence = stimulus.ordered_pairs(len(study.inputs))
    hold = HOLD_NS * 1e-9
    outputs = [measure.Probe(name, f"v({name.lower()})", parse_function(function)) for name, function in study.outputs]
    nodes = [measure.Probe(name, f"v(xdut.{name})", parse_function(function))
             for name, function in study.nodes_of(candidate)]
    voltages = {pin: f"v({pin.lower()})" for pin in study.inputs}
    currents = {pin: f"i(v{pin.lower()})" for pin in study.inputs}
    truth = measure.truth(table, sequence, hold, vdd, list(study.inputs), outputs, nodes, "i(vvpwr)", currents)
    group = measure.Group(candidate.name, tuple(outputs), "i(vvpwr)", voltages, currents)
    edges = measure.edges(table, sequence, hold, vdd, list(study.inputs), group)
    worst = edges.worst
    late_ratio, late_input, late_output = measure.late(table, sequence, hold, vdd, list(study.inputs), group,
                                                       strict=False).worst
    highs = [high for high, _ in truth.swing.values() if high is not None]
    lows = [low for _, low in truth.swing.values() if low is not None]
    result = {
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
        "late_ratio":  round(late_ratio, 3),
        "late_arc":    f"{late_input} to {late_output}",
    }
    for node in study.levels:
        high, low = truth.swing.get(node, (None, None))
        result[f"{node}_high"] = rounded(high)
        result[f"{node}_low"] = rounded(low)
    return result


def jobs(study, chosen, out, pdk_root):
    return [(study, candidate, corner, temp, out / candidate.name / f"{corner}_{temp}", pdk_root)
            for candidate in chosen for corner in CORNERS for temp in TEMPS]


# ----------------------------------------------------------------------------
# Widths counted from a deck
# ----------------------------------------------------------------------------

SITE_UM   = 0.46
EDGES_UM  = 0.52        # both cell edges
COLUMN_UM = 0.42
BREAK_UM  = 0.52
STEP_UM   = 0.06        # slot between columns of unequal width

WELLS = {
    "sky130_fd_pr__nfet_01v8":     ("n", "VNB"),
    "sky130_fd_pr__pfet_01v8":     ("p", "VPB"),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "VPB"),
}


@dataclass(frozen=True)
class Device:
    name:   str
    row:    str         # p or n
    drain:  str
    gate:   str
    source: str
    width:  float


@dataclass(frozen=True)
class Width:
    columns: int
    breaks:  int
    steps:   int
    um:      float
    sites:   int


def read_devices(path, name):
    """Devices of one .subckt of a study deck. Any other line inside it fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such deck")
    devices, inside, closed = [], False, False
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{index}"
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            closed = True
            break
        if len(words) != 8 or words[0][0] not in "xXmM":
            raise StudyError(f"{where}: not a device line: {line.strip()}")
        label, drain, gate, source, body, model = words[:6]
        if model not in WELLS:
            raise StudyError(f"{where}: unknown device {model}")
        row, well = WELLS[model]
        if body != well:
            raise StudyError(f"{where}: {label} has its body on {body}, not {well}")
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = float(sizes["w"])
            float(sizes["l"])
        except (KeyError, ValueError):
            raise StudyError(f"{where}: {label} needs w= and l= in um") from None
        devices.append(Device(label, row, drain, gate, source, width))
    if not closed:
        raise StudyError(f"{path}: no complete .subckt {name}")
    if not devices:
        raise StudyError(f"{path}: .subckt {name} has no devices")
    return devices


def strips(devices):
    """Fewest diffusion strips of one row. The row's graph has nets as vertices and devices as edges,
    and each connected part needs max(1, odd nets / 2) Euler trails to cover it."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    degree = {}
    for device in devices:
        for net in (device.drain, device.source):
            degree[net] = degree.get(net, 0) + 1
        parent[root(device.drain)] = root(device.source)
    odd = {}
    for net, count in degree.items():
        odd.setdefault(root(net), 0)
        odd[root(net)] += count % 2
    return sum(max(1, count // 2) for count in odd.values())


def counted_width(devices):
    """Columns, the fewest breaks the diffusion graphs allow, and the width that they take.
    Columns of equal width are taken as placed together, so each further width costs one step."""
    gates = {}
    for device in devices:
        gates.setdefault(device.gate, {"p": [], "n": []})[device.row].append(device.width)
    widths = []
    for gate, found in gates.items():
        if len(found["p"]) != len(found["n"]):
            raise StudyError(f"gate {gate} has {len(found['p'])} pfets and {len(found['n'])} nfets, "
                             "so its devices do not pair into columns")
        widths += zip(sorted(found["p"]), sorted(found["n"]))
    rows = {row: [device for device in devices if device.row == row] for row in ("p", "n")}
    breaks = max(strips(rows["p"]), strips(rows["n"])) - 1
    steps = len(set(widths)) - 1
    um = round(EDGES_UM + COLUMN_UM * len(widths) + BREAK_UM * breaks + STEP_UM * steps, 3)
    return Width(len(widths), breaks, steps, um, to_sites(um))


def to_sites(um):
    return math.ceil(round(um / SITE_UM, 6))


def sizes(candidate):
    """Transistors and width of a table row; a width left empty is counted from the candidate's deck."""
    if candidate.sites:
        return str(candidate.transistors), candidate.sites
    devices = read_devices(DECKS / f"{candidate.name}.sp", candidate.name)
    if len(devices) != candidate.transistors:
        raise StudyError(f"{candidate.name}: the deck has {len(devices)} transistors, "
                         f"the study states {candidate.transistors}")
    return str(candidate.transistors), f"{counted_width(devices).sites}, counted"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

FIELDS = ("candidate", "corner", "temp", "errors", "settle_ns", "static_na", "lowest_high", "highest_low",
          "failed_edges", "worst_ps", "worst_arc", "energy_fj", "late_ratio", "late_arc")


def read_results(path, fields=FIELDS):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no study results")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise StudyError(f"{path}: no rows")
    for line, row in enumerate(rows, 2):
        missing = [field for field in fields if field not in row]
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


def summary(rows, candidate, levels=()):
    """Figures of one candidate over every condition: failures, the worst of each figure and where,
    and the lowest high and highest low of each of the level nodes at ss."""
    mine = [row for row in rows if row["candidate"] == candidate]
    if not mine:
        raise StudyError(f"no results for {candidate}")
    failing = [f"{row['corner']} {row['temp']} C" for row in mine
               if number(row, "errors") or number(row, "failed_edges")]

    def pick(field, largest=True, corner=None):
        chosen = [(number(row, field), row) for row in mine
                  if number(row, field) is not None and corner in (None, row["corner"])]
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

    def late():
        chosen = [(number(row, "late_ratio"), row) for row in mine if number(row, "late_ratio") is not None]
        if not chosen:
            return None, None
        value, row = max(chosen, key=lambda item: item[0])
        return value, f"{row['late_arc']}, {row['corner']} {row['temp']} C"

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
        "late_ratio":  late(),
        "lowest_high": pick("lowest_high", largest=False),
        "drop":        drop(),
        "highest_low": pick("highest_low"),
        "static_tt":   at("tt", 25, "static_na"),
        "static_ss":   at("ss", 100, "static_na"),
        "static_max":  pick("static_na"),
        "levels_ss":   {node: (pick(f"{node}_high", largest=False, corner="ss"),
                               pick(f"{node}_low", corner="ss")) for node in levels},
    }


def cell(value, digits=0, unit=""):
    if value is None:
        return "n/a"
    return f"{value:.{digits}f}{unit}"


def level_text(high, low):
    """Lowest high and highest low at ss, each with its temperature."""
    if high[0] is None and low[0] is None:
        return "n/a"
    parts = []
    for value, where in (high, low):
        parts.append("n/a" if value is None else f"{value:.3f} V at {where.removeprefix('ss ')}")
    return " / ".join(parts)


def rst_table(rows, candidates, kind="main", study=STAGE):
    """The study's summary as an RST list-table, one row per candidate."""
    if kind == "main":
        header = ["Stage", "Transistors", "Width (sites)", "Fails at", "tt 25 C", "ss 100 C", "Worst delay"]
        header += [f"{node} at ss, high / low" for node in study.levels]
    elif kind == "levels":
        header = ["Stage", "High below supply", "Highest low", "Static tt 25 C / ss 100 C", "Static, worst",
                  "Latest settle", "Last crossing over latest arc"]
    else:
        header = ["Stage", "Columns", "Breaks", "Width steps", "Width (um)", "Width (sites)"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(header)]
    for candidate in candidates:
        if kind == "widths":
            if candidate.sites:
                continue
            width = counted_width(read_devices(DECKS / f"{candidate.name}.sp", candidate.name))
            values = [candidate.title, str(width.columns), str(width.breaks), str(width.steps),
                      f"{width.um:.2f}", str(width.sites)]
            lines.append("   * - " + "\n     - ".join(values))
            continue
        result = summary(rows, candidate.name, study.levels)
        worst, worst_at = result["worst_ps"]
        drop, drop_at = result["drop"]
        low, low_at = result["highest_low"]
        static, static_at = result["static_max"]
        settle, settle_at = result["settle_ns"]
        late, late_at = result["late_ratio"]
        if kind == "main":
            transistors, sites = sizes(candidate)
            values = [
                candidate.title,
                transistors,
                sites,
                ", ".join(result["failing"]) or "none",
                f"{cell(result['tt_ps'])} ps, {cell(result['tt_fj'], 1)} fJ",
                f"{cell(result['ss_ps'])} ps",
                f"{cell(worst)} ps at {worst_at}",
            ]
            values += [level_text(*result["levels_ss"][node]) for node in study.levels]
        else:
            values = [
                candidate.title,
                f"{cell(drop, 3)} V at {drop_at}" if drop is not None else "n/a",
                f"{cell(low, 3)} V at {low_at}" if low is not None else "n/a",
                f"{cell(result['static_tt'], 3)} / {cell(result['static_ss'], 3)} nA",
                f"{cell(static, 3)} nA at {static_at}",
                f"{cell(settle, 2)} ns at {settle_at}",
                f"{cell(late, 2)}, {late_at}" if late is not None else "n/a",
            ]
        lines.append("   * - " + "\n     - ".join(values))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa.study")
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--study", choices=sorted(STUDIES), default=STAGE.name,
                        help="stage (the XOR/XNOR stage, default) or fa (the full adder second stage)")
    parser.add_argument("--extracted", action="store_true",
                        help="the drawn cell and the kit cells from build/extracted instead")
    parser.add_argument("--out", help="results folder; the study's own by default")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--table", action="store_true", help="print the summary of results.csv in --out")
    args = parser.parse_args(argv)
    study = STUDIES[args.study]
    pool_of = study.extracted if args.extracted else study.candidates
    out = Path(args.out or study.out)
    if not pool_of:
        print(f"boxa study: the {study.name} study has no extracted candidates until {study.cell} is drawn",
              file=sys.stderr)
        return 1
    if args.workers < 1:
        print(f"boxa study: {args.workers} workers", file=sys.stderr)
        return 1
    if args.table:
        try:
            rows = read_results(out / "results.csv", study.fields)
            print(rst_table(rows, pool_of, "main", study))
            print(rst_table(rows, pool_of, "levels", study), end="")
            if any(not candidate.sites for candidate in pool_of):
                print()
                print(rst_table(rows, pool_of, "widths", study), end="")
        except StudyError as error:
            print(f"boxa study: {error}", file=sys.stderr)
            return 1
        return 0
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("boxa study: PDK_ROOT is not set", file=sys.stderr)
        return 1
    unknown = set(args.candidates) - {candidate.name for candidate in pool_of}
    if unknown:
        print(f"boxa study: unknown candidate {' '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    chosen = [candidate for candidate in pool_of if not args.candidates or candidate.name in args.candidates]
    missing = [path for candidate in chosen for path in missing_includes(study, candidate, pdk_root)]
    if missing:
        print(f"boxa study: no {' '.join(str(path) for path in missing)}", file=sys.stderr)
        return 1
    todo = jobs(study, chosen, out, pdk_root)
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
