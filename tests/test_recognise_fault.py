import pytest

from helda.model import HeldaError
from helda.recognition.recognise import recognise
from helda.recognition.switch import X
from helda.solver.devices import stored_resistance

PHRASE = "a different function was found"


def ff_departures(behaviour, clock, data):
    """Explored transitions whose IQ differs from a rising-edge ff on clock with next_state data."""
    departures = []
    for (key, pin), new in sorted(behaviour.transitions.items(), key=str):
        before, after = behaviour.configs[key], behaviour.configs[new]
        stored = behaviour.iq(before)
        if stored == X:
            continue
        rising = pin == clock and before.values[clock] == 0
        expected = before.values[data] if rising else stored
        found = behaviour.iq(after)
        if found != expected:
            departures.append(f"{pin} -> {after.values[pin]} from {behaviour.inputs(key)} with IQ {stored} "
                              f"gives IQ {found}, the ff gives {expected}")
    return departures


def test_flop_keeps_the_ff_function_in_every_explored_transition(fixture_cells):
    # the Liberty function alone is not enough, because recognise() skips configurations whose loops are X
    try:
        flop = recognise(fixture_cells["DFFHQNx1"], stored_resistance("TT"))
    except HeldaError as error:
        pytest.fail(f"{PHRASE}: {error}")

    found = (flop.kind, flop.state.clocked_on, flop.state.next_state, flop.functions["QN"].to_liberty())
    assert found == ("ff", "CLK", "D", "IQN"), f"{PHRASE}: {found}"

    departures = ff_departures(flop, "CLK", "D")
    assert not departures, f"{PHRASE}: " + "; ".join(departures)


def test_departures_are_reported_for_a_wrong_function(fixture_cells):
    flop = recognise(fixture_cells["DFFHQNx1"], stored_resistance("TT"))
    assert ff_departures(flop, "D", "CLK")
