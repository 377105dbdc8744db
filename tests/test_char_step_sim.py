# ----------------------------------------------------------------------------
# test_char_step_sim.py: slowest-row transitions against a fine-step run
# ----------------------------------------------------------------------------

from test_char_states_sim import (LIBERTY, SUPPLY, Job, figures, label, simulate, timings,
                                  within)

# The slowest input transition at the least load, where the hold is longest against the output edge
ROW     = 6
COLUMN  = 0
STEP_PS = 2.0


def test_slowest_row_transitions_against_a_fine_step(tmp_path):
    groups = timings(LIBERTY["tt"], "boxa_xnx2_1")
    grids = {timing.output: timing.loads for timing in groups}
    jobs = {}
    for timing in groups:
        assert len(timing.states) == 1, f"{timing.pin} to {timing.output} when {timing.when}"
        loads = tuple((output, grids[output][COLUMN]) for output in sorted(grids))
        jobs.setdefault((timing.pin, timing.states[0]),
                        Job(timing.pin, timing.states[0], timing.transitions[ROW], loads))
    runs = dict(zip(jobs, simulate(tmp_path, "boxa_xnx2_1", "tt", list(jobs.values()), STEP_PS)))

    found = []
    for timing in groups:
        key = (timing.pin, timing.states[0])
        simulated = figures(timing, jobs[key], *runs[key], SUPPLY["tt"][0])
        for edge in ("rise", "fall"):
            table = timing.tables[f"{edge}_transition"][ROW][COLUMN]
            if not within(table, simulated[edge]["transition"]):
                found.append(f"{timing.pin} to {timing.output} {timing.sense} with {label(timing.states[0])}: "
                             f"{edge}_transition at ({ROW}, {COLUMN}) is {table * 1e3:.2f} ps, "
                             f"{simulated[edge]['transition'] * 1e3:.2f} ps at a {STEP_PS:g} ps step")
    assert not found, f"{len(found)} transition entries miss:\n" + "\n".join(found)
