# ----------------------------------------------------------------------------
# compare.py: Boxa cells against their kit counterparts
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from boxa import kit, measure, metal_use, stimulus, waveform
from boxa.cell import CellTableError, load, table_path

HOLD_NS     = 5.0
MAX_STEP_PS = 1.0
DATA        = "compare.dat"
BOXA        = "boxa"
KIT         = "kit"
CONFIG      = "signoff/boxa.toml"
REPORT      = Path("reports", "kit_comparison.md")
COMMAND     = "python -m boxa compare --report"
GROUND      = {"VGND", "VNB"}
POWER       = {"VPWR", "VPB"}

# Kit Liberty of each signoff corner that has one
LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
REPORTED = ("tt", "ss")

# Liberty points of the report: the bench's own, and index 4 of the kit fa_1's tt grid
LIBERTY_POINTS = ((stimulus.INDEX2_TRANSITION_PS, stimulus.INDEX2_LOAD_FF), (282.3108, 23.05614))

# Aims, as ratios of the Boxa figure to the kit's
AIMS = ("delay_ratio", "energy_ratio", "sites")


class CompareError(ValueError):
    pass


def bench_name(cell):
    return "compare_" + cell.removeprefix("boxa_")


# ----------------------------------------------------------------------------
# Bench layout
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:    str
    cell:    str
    nets:    tuple
    outputs: tuple
    loads:   tuple


@dataclass(frozen=True)
class Bench:
    name:         str
    table:        object
    inputs:       tuple
    boxa:         Instance
    counterparts: tuple

    @property
    def instances(self):
        return (self.boxa,) + self.counterparts

    def group(self, name, sources, outputs):
        return measure.Group(
            name, tuple(outputs), f"i(v{sources}_vpwr)",
            {pin: f"v({sources}_{pin.lower()})" for pin in self.inputs},
            {pin: f"i(v{sources}_{pin.lower()})" for pin in self.inputs})

    @property
    def groups(self):
        """The Boxa cell, each counterpart alone, and the counterparts together."""
        result = {BOXA: self.group(BOXA, BOXA, self.boxa.outputs)}
        for instance in self.counterparts:
            result[kit.short_name(instance.cell)] = self.group(kit.short_name(instance.cell), KIT,
                                                               instance.outputs)
        outputs = [probe for instance in self.counterparts for probe in instance.outputs]
        result[KIT] = self.group(KIT, KIT, outputs)
        return result

    @property
    def columns(self):
        names = []
        for group in (BOXA, KIT):
            names += [f"v({group}_{pin.lower()})" for pin in self.inputs]
            chosen = (self.boxa,) if group == BOXA else self.counterparts
            names += [probe.column for instance in chosen for probe in instance.outputs]
        for group in (BOXA, KIT):
            names.append(f"i(v{group}_vpwr)")
            names += [f"i(v{group}_{pin.lower()})" for pin in self.inputs]
        return names


def supply_net(group, port):
    if port in GROUND:
        return "0"
    if port in POWER:
        return f"{group}_vpwr"
    return None


def layout(table, kit_ports):
    """Instances of the Boxa cell and of every counterpart, with nets and output probes."""
    if not table.counterparts:
        raise CompareError(f"{table.path}: {table.name} has no [[counterpart]] entries")
    inputs = tuple(pin.name for pin in table.inputs)
    if not inputs:
        raise CompareError(f"{table.path}: {table.name} has no inputs")

    nets, outputs, loads = [], [], []
    for port in table.ports:
        pin = table.pins[port]
        if pin.supply:
            nets.append(supply_net(BOXA, port))
        else:
            nets.append(f"{BOXA}_{port.lower()}")
            if pin.direction == "output":
                outputs.append(measure.Probe(port, f"v({BOXA}_{port.lower()})", pin.tree))
                loads.append(f"{BOXA}_{port.lower()}")
    boxa = Instance(f"x{BOXA}", table.name, tuple(nets), tuple(outputs), tuple(loads))

    counterparts = []
    for counterpart in table.counterparts:
        short = kit.short_name(counterpart.cell)
        if counterpart.cell not in kit_ports:
            raise CompareError(f"no port list for kit cell {counterpart.cell}")
        ports = kit_ports[counterpart.cell]
        stray = sorted(set(counterpart.pins) - set(ports))
        if stray:
            raise CompareError(f"{table.path}: counterpart {counterpart.cell} has no pin {', '.join(stray)}")
        nets, outputs, loads = [], [], []
        for port in ports:
            if port not in counterpart.pins:
                net = supply_net(KIT, port)
                if net is None:
                    raise CompareError(f"{table.path}: pin {port} of {counterpart.cell} is neither "
                                       f"a supply nor mapped to a pin of {table.name}")
                nets.append(net)
                continue
            own = table.pins[counterpart.pins[port]]
            if own.direction == "input":
                nets.append(f"{KIT}_{own.name.lower()}")
            elif own.direction == "output":
                net = f"{short}_{port.lower()}"
                nets.append(net)
                outputs.append(measure.Probe(f"{short}.{port}", f"v({net})", own.tree))
                loads.append(net)
            else:
                raise CompareError(f"{table.path}: {counterpart.cell} pin {port} maps to {own.name}, "
                                   f"which is neither an input nor an output")
        if not outputs:
            raise CompareError(f"{table.path}: counterpart {counterpart.cell} has no mapped output")
        counterparts.append(Instance(f"x{short}", counterpart.cell, tuple(nets), tuple(outputs), tuple(loads)))
    return Bench(bench_name(table.name), table, inputs, boxa, tuple(counterparts))


def kit_port_lists(table, netlist):
    return {counterpart.cell: kit.subckt_ports(netlist, counterpart.cell) for counterpart in table.counterparts}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sequence(bench):
    return stimulus.single_edges(len(bench.inputs))


def deck(bench):
    order = sequence(bench)
    ramp = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS)
    load = stimulus.INDEX2_LOAD_FF
    stop = len(order) * HOLD_NS
    vectors = " ".join("".join(str(bit) for bit in vector) for vector in order)
    table = bench.table
    lines = [
        f"{bench.name}: {table.name} beside its kit counterparts",
        "* " + "-" * 76,
        f"* {bench.name}.sp: {table.name} against its kit counterparts",
        "* " + "-" * 76,
        f"* Generated by boxa.compare from {table.path.as_posix()}; do not edit.",
        "* signoff supplies the models, {vdd} and the extracted cells.",
        "",
        f"* Vectors {' '.join(bench.inputs)}, {HOLD_NS:g} ns each: {vectors}",
        f"* Ramps {stimulus.INDEX2_TRANSITION_PS:g} ps from 20% to 80%, {load:.7g} fF on every output",
    ]
    for group, instances in ((BOXA, (bench.boxa,)), (KIT, bench.counterparts)):
        lines += ["", f"* {'Boxa cell' if group == BOXA else 'Kit counterparts'}, "
                      f"{'own' if group == BOXA else 'shared'} supply and inputs"]
        lines.append(f"v{group}_vpwr {group}_vpwr 0 {{vdd}}")
        for bit, pin in enumerate(bench.inputs):
            levels = [vector[bit] for vector in order]
            lines += stimulus.pwl_source(f"v{group}_{pin.lower()}", f"{group}_{pin.lower()}", levels,
                                         HOLD_NS, ramp)
        for instance in instances:
            lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell}")
            for net in instance.loads:
                lines.append(f"c{net} {net} 0 {load:.7g}f")
    lines += stimulus.transient(stop, MAX_STEP_PS, DATA, bench.columns, step_ps=MAX_STEP_PS)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(bench, wave, vdd, liberty=None):
    """(name, value) of every figure, and lines on the worst arcs; liberty is the first
    counterpart's kit.Delay at the bench's point, where the corner has one. A cell with an arc
    that did not switch gets a count of such arcs and no worst delay."""
    order = sequence(bench)
    hold = HOLD_NS * 1e-9
    results = {name: measure.edges(wave, order, hold, vdd, list(bench.inputs), group)
               for name, group in bench.groups.items()}
    values, notes = [], []

    def worst(name):
        result = results[name]
        if result.failures or result.worst is None:
            for arc in result.failures:
                notes.append(f"{name} did not switch: {arc}")
            return None
        notes.append(f"{name} worst arc: {result.worst[1]}, {result.worst[0]:.2f} ps")
        return result.worst[0]

    delays = {name: worst(name) for name in results if name != KIT}
    for name in [BOXA] + [kit.short_name(instance.cell) for instance in bench.counterparts]:
        if delays[name] is not None:
            values.append((f"{name}_worst_ps", delays[name]))
        values.append((f"{name}_failed", len(results[name].failures)))
        if name == BOXA:
            values.append((f"{BOXA}_energy_fj", results[BOXA].energy_fj))
            values.append((f"{BOXA}_input_fj", results[BOXA].input_fj))
    values.append((f"{KIT}_energy_fj", results[KIT].energy_fj))
    values.append((f"{KIT}_input_fj", results[KIT].input_fj))

    kit_delays = [delays[kit.short_name(instance.cell)] for instance in bench.counterparts]
    if delays[BOXA] is not None and None not in kit_delays:
        values.append(("delay_ratio", delays[BOXA] / max(kit_delays)))
    if results[KIT].energy_fj <= 0:
        raise CompareError(f"{wave.source}: the counterparts' energy is {results[KIT].energy_fj:.3g} fJ")
    values.append(("energy_ratio", results[BOXA].energy_fj / results[KIT].energy_fj))

    first = kit.short_name(bench.counterparts[0].cell)
    if liberty is not None:
        liberty_ps = liberty.seconds * 1e12
        values.append((f"{first}_liberty_ps", liberty_ps))
        notes.append(f"{first} Liberty worst arc: {liberty.arc}, {liberty_ps:.2f} ps")
        if delays[first] is not None:
            values.append((f"{first}_liberty_pct", (delays[first] - liberty_ps) / liberty_ps * 100))

    for name, value in values:
        if not math.isfinite(value):
            raise CompareError(f"{wave.source}: {name} is not finite")
    return values, notes


def liberty_delay(bench, path, vdd, temp):
    """The first counterpart's worst Liberty delay at the bench's point, at a matching corner."""
    delay = kit.worst_delay(path, bench.counterparts[0].cell, stimulus.INDEX2_TRANSITION_PS * 1e-12,
                            stimulus.INDEX2_LOAD_FF * 1e-15)
    if not math.isclose(delay.nominal["nom_voltage"], vdd, abs_tol=1e-6):
        raise CompareError(f"{path}: nom_voltage {delay.nominal['nom_voltage']} V, the run is at {vdd} V")
    if not math.isclose(delay.nominal["nom_temperature"], temp, abs_tol=1e-6):
        raise CompareError(f"{path}: nom_temperature {delay.nominal['nom_temperature']} C, "
                           f"the run is at {temp} C")
    return delay


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CompareError(f"{name} is not set; the post step runs under signoff")
    return value


def post(table, netlist, libraries):
    """Figures of one run, read from the folder that signoff names; libraries maps a corner to its
    kit Liberty where it is not the kit's own file."""
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise CompareError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    bench = layout(table, kit_port_lists(table, netlist))
    wave = waveform.read(folder / DATA, bench.columns)
    liberty = None
    if corner in libraries or corner in LIBERTY:
        path = libraries.get(corner) or kit.kit_liberty(LIBERTY[corner])
        liberty = liberty_delay(bench, path, vdd, temp)
    values, notes = figures(bench, wave, vdd, liberty)
    if liberty is None:
        notes.append(f"the kit has no Liberty at corner {corner}")
    return values, notes


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*)=(\S+)")
ROW    = re.compile(r"row (\S+), (met|missed): (.*) at (\S+)")


@dataclass(frozen=True)
class Run:
    figures: dict
    rows:    tuple


def sim_output(text, returncode, bench, corner):
    """Figures and row verdicts of one bench at one corner from what signoff sim printed. Exit
    status 1 is taken as a run only when missed rows explain it."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CompareError(f"signoff sim printed {len(lines)} figure lines for {bench} at {corner}, not 1")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = FIGURE.fullmatch(item.strip())
        if match is None:
            raise CompareError(f"signoff sim printed {item!r} for {bench} at {corner}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CompareError(f"{bench} at {corner}: {match.group(1)} is {match.group(2)}") from None
        if not math.isfinite(value):
            raise CompareError(f"{bench} at {corner}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value

    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line.strip())
        if match is None or match.group(4) != corner:
            raise CompareError(f"cannot read the row line {line!r} for {bench} at {corner}")
        rows.append((match.group(1), match.group(2), match.group(3)))
    missed = any(verdict == "missed" for _, verdict, _ in rows)
    if returncode != 0 and not (returncode == 1 and missed):
        raise CompareError(f"signoff sim exited {returncode} for {bench} at {corner}")
    return Run(figures, tuple(rows))


def run_signoff(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(done.stdout + done.stderr)
    return sim_output(done.stdout, done.returncode, bench, corner)


def spec_rows(config):
    """(corners or None, stretch) of each [[spec]] row of a signoff configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{config}: {error}") from None
    return {row["name"]: (row.get("corners"), bool(row.get("stretch")))
            for row in data.get("spec", []) if "name" in row}


def revision():
    """(short commit, whether files other than the report differ from it)."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{REPORT.as_posix()}"],
                            capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise CompareError("git cannot name the commit of this tree")
    return commit.stdout.strip(), bool(status.stdout.strip())


@dataclass(frozen=True)
class Entry:
    table:   object
    bench:   Bench
    widths:  dict
    runs:    dict
    specs:   dict
    liberty: tuple
    metal:   tuple      # metal_use.MetalUse of the Boxa cell, then of each counterpart

    @property
    def figures(self):
        return {corner: run.figures for corner, run in self.runs.items()}

    @property
    def rows(self):
        """(row, corner, verdict, as printed) of the bench's rows at the corners each one names."""
        result = []
        for corner, run in self.runs.items():
            for name, verdict, text in run.rows:
                corners, stretch = self.specs.get(name, (None, False))
                if corners is None or corner in corners:
                    result.append((name, corner, f"{verdict} (stretch)" if stretch else verdict, text))
        return sorted(result, key=lambda row: row[0])

    @property
    def shorts(self):
        return [kit.short_name(instance.cell) for instance in self.bench.counterparts]

    def value(self, corner, name):
        if name not in self.figures[corner]:
            raise CompareError(f"{self.bench.name} printed no {name} at {corner}")
        return self.figures[corner][name]

    def delay(self, corner, name):
        """A worst delay in ps, or the count of arcs that did not switch."""
        failed = int(self.value(corner, f"{name}_failed"))
        if failed:
            return f"{failed} arcs did not switch"
        return f"{self.value(corner, f'{name}_worst_ps'):.1f}"

    def ratio(self, corner, name):
        return f"{self.figures[corner][name]:.2f}" if name in self.figures[corner] else "none"


def markdown_table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in [list(header)] + rows) for index in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(widths[index]) for index, cell in enumerate(header)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.ljust(widths[index]) for index, cell in enumerate(row)) + " |")
    return lines


def stated_aims(table):
    """The [aim] table of a cell: delay_ratio, energy_ratio and sites, each a positive number."""
    entry = table.data.get("aim")
    if not isinstance(entry, dict):
        raise CompareError(f"{table.path}: no [aim] table with {', '.join(AIMS)}")
    for key in AIMS:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CompareError(f"{table.path}: aim {key} must be a positive number")
    return entry


def aims(entry):
    """(aim, figure, bound, reached, result) at tt; a ratio that was not printed is a miss."""
    stated = stated_aims(entry.table)
    own = entry.widths[entry.table.name]
    together = sum(width for cell, width in entry.widths.items() if cell != entry.table.name)
    rows = []
    for aim, text, name, bound in (
            ("delay", "worst delay over the slower counterpart's", "delay_ratio", stated["delay_ratio"]),
            ("energy", "energy per input edge over the counterparts' together", "energy_ratio",
             stated["energy_ratio"])):
        value = entry.figures["tt"].get(name)
        reached = entry.ratio("tt", name) if value is not None else entry.delay("tt", BOXA)
        rows.append((aim, text, f"at most {bound:g}", reached,
                     "met" if value is not None and value <= bound else "missed"))
    rows.append(("width", "sites", f"at most {stated['sites']:g}", f"{own}",
                 "met" if own <= stated["sites"] else "missed"))
    rows.append(("bound", "sites over the counterparts' side by side", f"at most {together}", f"{own}",
                 "met" if own <= together else "missed"))
    return rows


def metal_section(number, entry):
    table = entry.table
    cells = [table.name] + [instance.cell for instance in entry.bench.counterparts]
    if [use.cell for use in entry.metal] != cells:
        named = ", ".join(use.cell for use in entry.metal) or "no cell"
        raise CompareError(f"{table.name}: met1 figures are for {named}, not {', '.join(cells)}")
    heights = entry.metal[0].heights
    if any(use.heights != heights for use in entry.metal):
        raise CompareError(f"{table.name}: the cells have different met1 tracks between their rails")

    lines = [f"### {number} Metal 1", "",
             f"The met1 of {table.name} is read from its GDS in build/gds, and that of the kit cells from the "
             "kit's own GDS. The share is the part of the area between the rails that met1 covers. Each track "
             "column gives the part of the cell's width, in percent, over which a router wire of the least "
             "met1 width centred on that track would come closer than the met1 spacing to the cell's met1.", ""]
    header = ("Cell", "met1 share (%)", *[f"Track {height:.2f} um (%)" for height in heights])
    rows = [(use.cell, f"{100 * use.share:.1f}", *[f"{use.percent(height):.1f}" for height in heights])
            for use in entry.metal]
    return lines + markdown_table(header, rows) + [""]


def section(number, entry):
    table, bench = entry.table, entry.bench
    counterparts = [instance.cell for instance in bench.counterparts]
    shorts = entry.shorts
    lines = [f"## {number}. {table.name}", "",
             f"{table.name} is compared with {' and '.join(counterparts)}. Their pins are tied to the pins "
             f"of {table.name} as below, and their supplies to the kit cells' own supply.", ""]
    rows = [(counterpart.cell, kit_pin, own) for counterpart in table.counterparts
            for kit_pin, own in counterpart.pins.items()]
    lines += markdown_table(("Kit cell", "Kit pin", f"{table.name} pin"), rows) + [""]

    lines += [f"### {number}.1 Width", "",
              f"The widths below are read from the committed LEF of {table.name} and from the kit's LEF, "
              f"at {kit.SITE_UM} um a site.", ""]
    rows = [(cell, f"{kit.SITE_UM * width:.2f}", width) for cell, width in entry.widths.items()]
    lines += markdown_table(("Cell", "Width (um)", "Sites"), rows) + [""]

    lines += metal_section(f"{number}.2", entry)

    lines += [f"### {number}.3 Delay", "",
              "The worst delay of each cell over every arc of the bench is given below, with the ratio of "
              f"{table.name}'s to the slower counterpart's.", ""]
    header = ("Corner", f"{table.name} (ps)", *[f"{short} (ps)" for short in shorts], "Ratio")
    rows = [(corner, entry.delay(corner, BOXA), *[entry.delay(corner, short) for short in shorts],
             entry.ratio(corner, "delay_ratio")) for corner in REPORTED]
    lines += markdown_table(header, rows) + [""]

    lines += [f"### {number}.4 Energy", "",
              f"The energy per input edge is given below for {table.name} and for the counterparts "
              "together, each with the part drawn from its input pins.", ""]
    header = ("Corner", f"{table.name} (fJ)", "From its inputs (fJ)", "Kit cells (fJ)", "From their inputs (fJ)",
              "Ratio")
    rows = [(corner, f"{entry.value(corner, 'boxa_energy_fj'):.1f}", f"{entry.value(corner, 'boxa_input_fj'):.2f}",
             f"{entry.value(corner, 'kit_energy_fj'):.1f}", f"{entry.value(corner, 'kit_input_fj'):.2f}",
             entry.ratio(corner, "energy_ratio")) for corner in REPORTED]
    lines += markdown_table(header, rows) + [""]

    rows = aims(entry)
    missed = [row[0] for row in rows if row[4] == "missed"]
    if not missed:
        verdict = f"{table.name} meets every aim."
    elif len(missed) == 1:
        verdict = f"{table.name} misses the {missed[0]} aim."
    else:
        verdict = f"{table.name} misses the {', '.join(missed[:-1])} and {missed[-1]} aims."
    lines += [f"### {number}.5 Aims", "",
              f"The aims at tt are set beside the figures reached below. {verdict}", ""]
    lines += markdown_table(("Aim", "Figure", "Bound", "Reached", "Result"), rows) + [""]

    first = shorts[0]
    lines += [f"### {number}.6 Bench Check", "",
              f"The bench is checked by its own worst delay of {first} against the largest cell_rise or "
              f"cell_fall of {counterparts[0]} in the kit's Liberty at the bench's transition and load. "
              "The point lies on the tt grid and is interpolated on the ss grid.", ""]
    rows = []
    for corner in REPORTED:
        rows.append((corner, f"{kit.LIBRARY}__{LIBERTY[corner]}", entry.delay(corner, first),
                     f"{entry.value(corner, f'{first}_liberty_ps'):.1f}",
                     f"{entry.figures[corner][f'{first}_liberty_pct']:+.1f}"
                     if f"{first}_liberty_pct" in entry.figures[corner] else "none"))
    lines += markdown_table(("Corner", "Liberty", "Bench (ps)", "Liberty (ps)", "Difference (%)"), rows) + [""]

    if not entry.liberty:
        raise CompareError(f"{table.name}: no Liberty delays to report")
    lines += [f"### {number}.7 Liberty", "",
              f"The largest cell_rise or cell_fall over every arc of each cell is read from the Liberty files "
              f"below, interpolated at the transitions and loads given. The Boxa tables are {table.name}'s "
              "own, from the characteriser; the ratio is over the slower counterpart.", ""]
    header = ("Corner", "Transition (ps)", "Load (fF)", f"{table.name} (ps)", "Its arc",
              *[f"{short} (ps)" for short in shorts], "Ratio")
    rows = []
    for corner, transition_ps, load_ff, own, kits in entry.liberty:
        slowest = max(delay.seconds for delay in kits)
        rows.append((corner, f"{transition_ps:g}", f"{load_ff:.4g}", f"{own.seconds * 1e12:.1f}", own.arc,
                     *[f"{delay.seconds * 1e12:.1f}" for delay in kits], f"{own.seconds / slowest:.2f}"))
    lines += markdown_table(header, rows) + [""]

    lines += [f"### {number}.8 Sign-off Rows", "",
              f"The rows of {CONFIG} on this bench were judged by signoff as below, at the corners that "
              "each row names. A stretch row gates nothing.", ""]
    rows = [(f"`{name}`", corner, verdict, text) for name, corner, verdict, text in entry.rows]
    lines += markdown_table(("Row", "Corner", "Result", "Figure (bound)"), rows) + [""]
    return lines


def render(entries, commit, dirty):
    state = " with uncommitted changes in the tree" if dirty else ""
    lines = [
        f"<!-- Generated by boxa.compare ({COMMAND}); do not edit. -->",
        "",
        "# Kit Comparison",
        "",
        "Each Boxa cell is simulated beside its kit counterparts in one ngspice deck, on the netlists that "
        "`signoff extract` writes for both. The Boxa cell has its own supply and input sources, and the "
        "counterparts share another set that carries the same waveforms. Every single-input edge is driven "
        f"once in every side state, with a straight ramp of {stimulus.INDEX2_TRANSITION_PS:g} ps from 20% to "
        f"80% and {stimulus.INDEX2_LOAD_FF:.4g} fF on every output, which is index 2 of the kit's tt delay "
        "tables. Delay is taken from 50% of the input to 50% of the output. The energy per input edge is "
        "the mean over those edges of the energy drawn from VPWR and from the input pins, so it counts the "
        "charge that a pass path takes from an input pin. An output that does not switch on an edge is "
        "counted as a failure and never as a delay.",
        "",
    ]
    for number, entry in enumerate(entries, 1):
        lines += section(number, entry)

    commands = [f"signoff sim {CONFIG} {entry.bench.name} --corner {corner}"
                for entry in entries for corner in REPORTED]
    lines += [f"## {len(entries) + 1}. Run", "",
              f"Every figure above was made by `{COMMAND}` at commit {commit}{state}, which ran the "
              "commands below and read the figures that they printed.", ""]
    lines += markdown_table(("Command",), [(f"`{command}`",) for command in commands])
    return "\n".join(lines) + "\n"


def liberty_delays(table, bench, own_liberty, kit_liberty):
    """(corner, transition ps, load fF, own worst Delay, the counterparts' worst Delays) at each point."""
    rows = []
    for corner in REPORTED:
        for transition_ps, load_ff in LIBERTY_POINTS:
            point = (transition_ps * 1e-12, load_ff * 1e-15)
            own = kit.worst_delay(own_liberty(corner), table.name, *point)
            kits = tuple(kit.worst_delay(kit_liberty(corner), instance.cell, *point)
                         for instance in bench.counterparts)
            rows.append((corner, transition_ps, load_ff, own, kits))
    return tuple(rows)


def entry(table, netlist, kit_lef, own_lef, own_gds, run):
    bench = layout(table, kit_port_lists(table, netlist))
    widths = {table.name: kit.sites(kit.lef_width(own_lef, table.name))}
    for instance in bench.counterparts:
        widths[instance.cell] = kit.sites(kit.lef_width(kit_lef, instance.cell))
    rules = metal_use.platform_rules()
    metal = (metal_use.measure(own_gds, table.name, rules=rules),
             *(metal_use.measure_kit(instance.cell, rules) for instance in bench.counterparts))
    runs = {corner: run(bench.name, corner) for corner in REPORTED}
    delays = liberty_delays(table, bench, lambda corner: Path("lib", f"boxa__{LIBERTY[corner]}.lib"),
                            lambda corner: kit.kit_liberty(LIBERTY[corner]))
    return Entry(table, bench, widths, runs, spec_rows(CONFIG), delays, metal)


def compared_cells():
    """Cell tables with counterparts whose cell is drawn; an undrawn cell has no LEF or netlist to compare."""
    tables = [load(path) for path in sorted(Path("cells").glob("*/cell.toml"))]
    return [table for table in tables if table.counterparts and (table.path.parent / f"{table.name}.stick").is_file()]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa compare",
                                     description="Write the comparison bench of a cell, run its post step "
                                                 "or write the kit comparison report.")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--out", type=Path, help="deck folder (build/benches) or report file")
    parser.add_argument("--table", type=Path, help="cell table (cells/CELL/cell.toml)")
    parser.add_argument("--kit-netlist", type=Path, help="kit SPICE netlist, for the port order")
    parser.add_argument("--kit-liberty", action="append", default=[], metavar="CORNER=PATH",
                        help="kit Liberty of a signoff corner (default: the kit's tt and ss)")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--post", action="store_true", help="print the figures of a signoff run")
    action.add_argument("--report", action="store_true", help=f"write {REPORT}")
    args = parser.parse_args(argv)

    try:
        netlist = args.kit_netlist or kit.kit_spice()
        if args.report:
            if args.cell:
                raise CompareError("--report covers every cell with counterparts; give no cell")
            tables = compared_cells()
            if not tables:
                raise CompareError("no cell has [[counterpart]] entries")
            commit, dirty = revision()
            entries = [entry(table, netlist, kit.kit_lef(), Path("lef", f"{table.name}.lef"),
                             Path("build", "gds", f"{table.name}.gds"), run_signoff)
                       for table in tables]
            out = args.out or REPORT
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(render(entries, commit, dirty))
            print(f"boxa compare: wrote {out}")
            return 0

        if not args.cell:
            raise CompareError("name a cell")
        table = load(args.table or table_path(args.cell))
        if table.name != args.cell:
            raise CompareError(f"{table.path}: name is {table.name}, not {args.cell}")

        if args.post:
            libraries = {}
            for item in args.kit_liberty:
                corner, _, path = item.partition("=")
                if not corner or not path:
                    raise CompareError(f"--kit-liberty {item}: give CORNER=PATH")
                libraries[corner] = Path(path)
            values, notes = post(table, netlist, libraries)
            for note in notes:
                print(note)
            for name, value in values:
                print(f"{name} = {value:.6g}")
            return 0

        bench = layout(table, kit_port_lists(table, netlist))
        out = (args.out or Path("build", "benches")) / f"{bench.name}.sp"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(deck(bench))
        print(f"boxa compare: wrote {out}")
        return 0
    except (CompareError, CellTableError, kit.KitError, measure.MeasureError, metal_use.MetalUseError,
            waveform.WaveformError, stimulus.StimulusError) as error:
        print(f"boxa compare: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
