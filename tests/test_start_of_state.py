import dataclasses

import pytest

from helda.model import HeldaError
from helda.recognition.arcs import check_start, discover, pin_states, stored_first

CELLS = ("latch", "low_latch", "clock_gate")


def every_sequence(behaviour):
    """(label, sequence, value its first closing phase must store) for every sequence the recogniser builds."""
    found = []
    for arc in discover(behaviour):
        listed = [(edge, sequence) for edge, sequence in arc.sequences.items()]
        listed += [(edge, sequence) for edge, more in arc.alternatives.items() for sequence in more]
        for edge, sequence in listed:
            label = f"{arc.pin} {arc.related_pin} {arc.timing_type} {edge}"
            found.append((label, sequence, opposite_of_end(behaviour, sequence)))
    for pin in behaviour.model.inputs:
        for state in pin_states(behaviour, pin):
            label = f"{pin} {state.edge} from {state.label}"
            found.append((label, state.sequence, stored_before(behaviour, state.sequence)))
    return found


def walk(behaviour, steps):
    config = behaviour.configs[behaviour.start]
    for step in steps:
        if config.values[step.pin] != step.value:
            config = behaviour.configs[behaviour.transitions[(config.key, step.pin)]]
    return config


def opposite_of_end(behaviour, sequence):
    return 1 - behaviour.iq(walk(behaviour, sequence.steps))


def stored_before(behaviour, sequence):
    return behaviour.iq(walk(behaviour, sequence.steps[:sequence.timed]))


@pytest.mark.parametrize("cell", CELLS)
def test_every_latch_and_gate_sequence_stores_first(cell, request):
    behaviour = request.getfixturevalue(cell)
    listed = every_sequence(behaviour)
    assert len(listed) > 10
    for label, sequence, stored in listed:
        assert stored_first(behaviour, sequence) == stored, label
        check_start(behaviour, sequence, stored)


@pytest.mark.parametrize("cell", CELLS)
def test_setups_store_the_old_value_and_holds_the_late_value(cell, request):
    behaviour = request.getfixturevalue(cell)
    for arc in discover(behaviour):
        if arc.timing_type.split("_")[0] not in ("setup", "hold"):
            continue
        for edge, sequence in arc.sequences.items():
            first = stored_first(behaviour, sequence)
            late = sequence.steps[sequence.constrained]
            before_late = walk(behaviour, sequence.steps[:sequence.constrained])
            if arc.timing_type.startswith("setup"):
                # the value the latch held before the data edge
                assert first == behaviour.iq(before_late), (arc.timing_type, edge)
            else:
                # the value the late data edge would have stored
                moved = dict(before_late.values, **{late.pin: late.value})
                levels = {p: moved[p] for p in behaviour.model.inputs if p != behaviour.clock}
                assert first == behaviour.data.evaluate(levels), (arc.timing_type, edge)


def without_cycle(behaviour, sequence):
    """The sequence without its steps up to and including the first closing edge."""
    cut = next(number for number, step in enumerate(sequence.steps)
               if step.pin == behaviour.clock and step.value != behaviour.active and number > 0) + 1
    shift = {name: getattr(sequence, name) for name in ("timed", "constrained", "measure_from")}
    moved = {name: None if value is None else value - cut for name, value in shift.items()}
    return dataclasses.replace(sequence, steps=sequence.steps[cut:], **moved)


def test_sequence_without_its_clock_cycle_fails(low_latch):
    arc = next(a for a in discover(low_latch) if a.timing_type == "setup_rising")
    sequence = arc.sequences["fall"]
    check_start(low_latch, sequence, 1)

    # D+ CLK+ CLK- D- CLK+ without D+ CLK+ leaves the tested edge to the power-up charge
    bare = without_cycle(low_latch, sequence)
    assert [(s.pin, s.value) for s in bare.steps] == [("CLK", 0), ("D", 0), ("CLK", 1)]
    assert stored_first(low_latch, bare) is None
    with pytest.raises(HeldaError, match="no closing phase before its tested edge"):
        check_start(low_latch, bare, 1)


def test_sequence_storing_the_wrong_value_fails(latch):
    arc = next(a for a in discover(latch) if a.timing_type == "setup_falling")
    sequence = arc.sequences["fall"]
    check_start(latch, sequence, 1)
    with pytest.raises(HeldaError, match="stores 1 before its tested edge, not 0"):
        check_start(latch, sequence, 0)


def test_flip_flop_sequences_keep_their_shortest_path(flop):
    for arc in discover(flop):
        for sequence in arc.sequences.values():
            check_start(flop, sequence, 0)
            check_start(flop, sequence, 1)
