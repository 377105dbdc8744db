# ----------------------------------------------------------------------------
# test_energy_sim.py: energy per input edge against a hand calculation
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from boxa import measure, stimulus, waveform
from boxa.cell import parse_function

VDD     = 1.8
LOAD_FF = 100.0
HOLD_NS = 5.0
KIT     = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
MODELS  = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def test_inverter_energy_matches_its_load(tmp_path):
    """A kit inverter driving 100 fF: the mean energy per input edge from the supply and the input is
    half of C V^2, because a rising output takes C V^2 from VPWR and a falling one takes none. The
    inverter's own charge adds a few percent, so a factor of 2 or a swapped sign shows at once."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    sequence = stimulus.single_edges(1)
    ramp = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS)
    stop = len(sequence) * HOLD_NS
    columns = ["v(a)", "v(y)", "i(vvpwr)", "i(va)"]
    lines = [
        "inverter energy check",
        f".lib {kit_file(MODELS)} tt",
        f".include {kit_file(KIT)}",
        ".temp 25",
        f".param vdd={VDD}",
        "vvpwr vpwr 0 {vdd}",
        *stimulus.pwl_source("va", "a", [vector[0] for vector in sequence], HOLD_NS, ramp),
        "xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1",
        f"cy y 0 {LOAD_FF}f",
        *stimulus.transient(stop, 10, "wave.dat", columns),
    ]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]

    wave = waveform.read(tmp_path / "wave.dat", columns)
    output = measure.Probe("Y", "v(y)", parse_function("!A"))
    group = measure.Group("inv", (output,), "i(vvpwr)", {"A": "v(a)"}, {"A": "i(va)"})
    result = measure.edges(wave, sequence, HOLD_NS * 1e-9, VDD, ["A"], group)

    half_cv2 = LOAD_FF * VDD ** 2 / 2
    assert result.edges == 2 and not result.failures
    assert half_cv2 <= result.energy_fj <= 1.15 * half_cv2, result.energy_fj
    assert 0 < result.input_fj < 0.05 * half_cv2, result.input_fj
