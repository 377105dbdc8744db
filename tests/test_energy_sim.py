# ----------------------------------------------------------------------------
# test_energy_sim.py: energy per input edge against a hand calculation
# ----------------------------------------------------------------------------

from boxa import measure, stimulus, waveform
from boxa.cell import parse_function
from ngspice_run import kit_cells, models, ngspice

VDD     = 1.8
LOAD_FF = 100.0
HOLD_NS = 5.0


def test_inverter_energy_matches_its_load(tmp_path):
    """A kit inverter driving 100 fF: the mean energy per input edge from the supply and the input is
    half of C V^2, because a rising output takes C V^2 from VPWR and a falling one takes none. The
    inverter's own charge adds a few percent, so a factor of 2 or a swapped sign shows at once."""
    sequence = stimulus.single_edges(1)
    ramp = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS)
    stop = len(sequence) * HOLD_NS
    columns = ["v(a)", "v(y)", "i(vvpwr)", "i(va)"]
    lines = [
        "inverter energy check",
        f".lib {models()} tt",
        f".include {kit_cells()}",
        ".temp 25",
        f".param vdd={VDD}",
        "vvpwr vpwr 0 {vdd}",
        *stimulus.pwl_source("va", "a", [vector[0] for vector in sequence], HOLD_NS, ramp),
        "xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1",
        f"cy y 0 {LOAD_FF}f",
        *stimulus.transient(stop, 10, "wave.dat", columns),
    ]
    ngspice(tmp_path, "\n".join(lines) + "\n")

    wave = waveform.read(tmp_path / "wave.dat", columns)
    output = measure.Probe("Y", "v(y)", parse_function("!A"))
    group = measure.Group("inv", (output,), "i(vvpwr)", {"A": "v(a)"}, {"A": "i(va)"})
    result = measure.edges(wave, sequence, HOLD_NS * 1e-9, VDD, ["A"], group)

    half_cv2 = LOAD_FF * VDD ** 2 / 2
    assert result.edges == 2 and not result.failures
    assert half_cv2 <= result.energy_fj <= 1.15 * half_cv2, result.energy_fj
    assert 0 < result.input_fj < 0.05 * half_cv2, result.input_fj
