# ----------------------------------------------------------------------------
# test_stimulus.py: input sequences of the truth bench
# ----------------------------------------------------------------------------

import itertools

import pytest

from boxa import measure, stimulus, waveform
from boxa.cell import parse_function

HOLD = 10e-9
VDD  = 1.8


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_ordered_pairs_visits_every_pair_once(inputs):
    order = stimulus.ordered_pairs(inputs)
    vectors = list(itertools.product((0, 1), repeat=inputs))
    wanted = sorted((before, after) for before in vectors for after in vectors if before != after)

    assert sorted(zip(order, order[1:])) == wanted
    assert len(order) == len(wanted) + 1
    assert order[0] == (0,) * inputs


def test_ordered_pairs_needs_an_input():
    with pytest.raises(stimulus.StimulusError):
        stimulus.ordered_pairs(0)


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_first_vector_is_dropped_from_the_holds(inputs, write_wave):
    order = stimulus.ordered_pairs(inputs)
    names = [f"I{bit}" for bit in range(inputs)]
    function = " ^ ".join(names)

    # Output right in every hold but the first, where it is wrong and the supply draws 1 mA
    output, supply = [], []
    for index, vector in enumerate(order):
        right = sum(vector) % 2
        value = VDD * (1 - right if index == 0 else right)
        start, stop = index * HOLD, (index + 1) * HOLD
        output += [(start + 1e-12, value), (stop, value)]
        current = -1e-3 if index == 0 else -1e-12
        supply += [(start + 1e-12, current), (stop, current)]
    columns = {"v(y)": output, "i(vvpwr)": supply} | {f"i(v{name})": [(0.0, 0.0)] for name in names}
    path = write_wave(columns, len(order) * HOLD)

    wave = waveform.read(path)
    probe = measure.Probe("Y", "v(y)", parse_function(function))
    result = measure.truth(wave, order, HOLD, VDD, names, [probe], [], "i(vvpwr)",
                           {name: f"i(v{name})" for name in names})

    assert result.holds == len(order) - 1
    assert result.errors == 0
    assert [sample.index for sample in result.samples] == list(range(1, len(order)))
    assert result.static_na == pytest.approx(1e-3, rel=1e-6)
