# ----------------------------------------------------------------------------
# test_stimulus_edges.py: single-input edge sequences
# ----------------------------------------------------------------------------

import itertools

import pytest

from boxa import stimulus


def every_edge(inputs):
    edges = []
    for vector in itertools.product((0, 1), repeat=inputs):
        for bit in range(inputs):
            edges.append((vector, vector[:bit] + (1 - vector[bit],) + vector[bit + 1:]))
    return sorted(edges)


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_single_edges_once_each(inputs):
    sequence = stimulus.single_edges(inputs)
    taken = sorted(zip(sequence, sequence[1:]))
    assert taken == every_edge(inputs)
    assert len(taken) == inputs * 2 ** inputs
    assert sequence[0] == (0,) * inputs


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_single_edges_change_one_input(inputs):
    sequence = stimulus.single_edges(inputs)
    assert all(len(changed) == 1 for _, changed in stimulus.steps(sequence))


def test_single_edges_side_states():
    # Every input rises and falls once with each state of the other two
    sequence = stimulus.single_edges(3)
    seen = {}
    for index, changed in stimulus.steps(sequence):
        bit = changed[0]
        side = tuple(level for position, level in enumerate(sequence[index]) if position != bit)
        direction = sequence[index][bit]
        seen[(bit, side, direction)] = seen.get((bit, side, direction), 0) + 1
    assert len(seen) == 3 * 4 * 2
    assert set(seen.values()) == {1}


def test_single_edges_need_an_input():
    with pytest.raises(stimulus.StimulusError):
        stimulus.single_edges(0)
