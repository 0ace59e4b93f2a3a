import math

import pytest

from helda.characterise.flow import capacitance_figures
from helda.model import HeldaError
from helda.netlist import kit_paths
from helda.recognition.arcs import capacitance_sequences
from helda.spice import deck as decks


def steps_of(sequence):
    return [(step.pin, step.value) for step in sequence.steps]


# states

def test_latch_data_is_measured_open_and_closed(latch):
    sequences = capacitance_sequences(latch, "D")
    labels = {edge: [label for label, _ in listed] for edge, listed in sequences.items()}
    assert labels["rise"] == ["CLK=0 IQ=0", "CLK=0 IQ=1", "CLK=1 IQ=0"]
    assert labels["fall"] == ["CLK=0 IQ=0", "CLK=0 IQ=1", "CLK=1 IQ=1"]

    # the transparent rise: a clock cycle storing 0, open, D up and back down, then the measured rise
    _, sequence = sequences["rise"][2]
    assert steps_of(sequence) == [("CLK", 1), ("CLK", 0), ("CLK", 1), ("D", 1), ("D", 0), ("D", 1)]
    assert sequence.timed == 5


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_each_edge_ends_its_sequence_after_its_own_pin_where_it_can(flop, pin):
    for edge, listed in capacitance_sequences(flop, pin).items():
        level = 1 if edge == "rise" else 0
        assert listed
        for label, sequence in listed:
            assert sequence.timed == len(sequence.steps) - 1
            assert steps_of(sequence)[-1] == (pin, level), label
            assert all(value in (0, 1) for value in sequence.start.values())
        assert any(steps_of(sequence)[-2:] == [(pin, 1 - level), (pin, level)] for _, sequence in listed)


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_every_reachable_state_is_measured(flop, pin):
    expected = {"rise": set(), "fall": set()}
    for config in flop.configs.values():
        if flop.known(config):
            expected["fall" if config.values[pin] == 1 else "rise"].add(config.key)
    sequences = capacitance_sequences(flop, pin)
    for edge in ("rise", "fall"):
        assert len(sequences[edge]) == len(expected[edge])
        labels = [label for label, _ in sequences[edge]]
        assert len(set(labels)) == len(labels)


def test_clock_fall_is_measured_with_the_data_moved_in_the_high_phase(flop):
    # D moves after the capture edge in a real design, and only a D edge reaches that state
    labels = [label for label, _ in capacitance_sequences(flop, "CLK")["fall"]]
    assert any(label.startswith("D=1 IQ=0") for label in labels)
    assert any(label.startswith("D=0 IQ=1") for label in labels)


def test_unknown_pin_fails(flop):
    with pytest.raises(HeldaError, match="not an input"):
        capacitance_sequences(flop, "QN")


# largest and least

@pytest.mark.parametrize("values", [(0.43, 0.54, 0.49), (0.54, 0.49, 0.43), (0.49, 0.43, 0.54)])
def test_largest_is_written_and_least_and_largest_are_the_range(values):
    rise = [(f"state {number}", value) for number, value in enumerate(values)]
    fall = [(f"state {number}", value / 2) for number, value in enumerate(reversed(values))]
    figures = capacitance_figures({"rise": rise, "fall": fall}, "cell pin D")
    assert figures["rise"] == (0.54, (0.43, 0.54))
    assert figures["fall"] == (0.27, (0.215, 0.27))


def test_one_state_gives_a_range_of_one_value():
    figures = capacitance_figures({"rise": [("a", 0.5)], "fall": [("a", 0.4)]}, "cell pin D")
    assert figures == {"rise": (0.5, (0.5, 0.5)), "fall": (0.4, (0.4, 0.4))}


@pytest.mark.parametrize("states", [
    {"rise": [("open", 0.54), ("closed", None)], "fall": [("open", 0.54)]},
    {"rise": [("open", 0.54), ("closed", math.nan)], "fall": [("open", 0.54)]},
    {"rise": [("open", 0.54), ("closed", -0.43)], "fall": [("open", 0.54)]},
    {"rise": [("open", 0.54), ("closed", 0.0)], "fall": [("open", 0.54)]},
    {"rise": [("open", 0.54), ("closed", "0.43")], "fall": [("open", 0.54)]},
    {"rise": [("open", 0.54)], "fall": []},
    {"rise": [("open", 0.54)]},
])
def test_a_state_without_a_measure_fails(states):
    with pytest.raises(HeldaError, match="cell pin D"):
        capacitance_figures(states, "cell pin D")


def test_a_run_without_its_charge_fails(latch):
    _, sequence = capacitance_sequences(latch, "D")["rise"][0]
    built = decks.build(latch.circuit, kit_paths().model("TT"), 25, 0.7, sequence, slew_ps=20, load_ff=0.0,
                        kind="capacitance")
    assert "pin_charge" in built.needs
    with pytest.raises(HeldaError, match="pin_charge is missing"):
        decks.measure.read(built, "done", {})
