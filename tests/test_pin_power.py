import math

import pytest

from helda.characterise.flow import power_groups, within
from helda.model import HeldaError
from helda.netlist import kit_paths
from helda.recognition.arcs import pin_states
from helda.recognition.logic import Expr
from helda.spice import deck as decks

SLEWS = 7


def state(edge, levels, energy=None, moves=False, label="s"):
    energies = None if energy is None else ([energy] * SLEWS if isinstance(energy, (int, float)) else energy)
    return {"edge": edge, "label": label, "levels": levels, "moves": moves, "energies": energies}


def covered(when, levels):
    return when is None or Expr.parse(when).evaluate(levels) == 1


# states of the cells

def test_flop_clock_rise_moves_the_output_exactly_when_data_differs_from_the_stored_bit(flop):
    rises = [s for s in pin_states(flop, "CLK") if s.edge == "rise"]
    assert len(rises) == 4
    for each in rises:
        stored = 1 - each.levels["QN"]
        if each.levels["D"] != stored:
            assert each.moves, f"CLK rise from {each.label} moves QN but would be counted on CLK too"
        else:
            assert not each.moves, f"CLK rise from {each.label} leaves QN steady but is left to the arc"
    falls = [s for s in pin_states(flop, "CLK") if s.edge == "fall"]
    assert len(falls) == 4 and not any(s.moves for s in falls)
    assert not any(s.moves for s in pin_states(flop, "D"))


def test_latch_data_moves_the_output_only_while_open(latch):
    for each in pin_states(latch, "D"):
        assert each.moves == (each.levels["CLK"] == 1), each.label
        assert sorted(each.levels) == ["CLK", "Q"]


def test_measured_edge_ends_each_sequence(flop):
    for each in pin_states(flop, "CLK"):
        last = each.sequence.steps[-1]
        assert (last.pin, last.value) == ("CLK", 1 if each.edge == "rise" else 0)
        assert each.sequence.timed == len(each.sequence.steps) - 1


def test_power_deck_measures_supply_energy_and_watches_the_outputs(flop):
    sequence = next(s for s in pin_states(flop, "CLK") if not s.moves).sequence
    built = decks.build(flop.circuit, kit_paths().model("TT"), 25, 0.7, sequence, slew_ps=20.0, load_ff=0.0,
                        kind="power")
    assert built.text.startswith("HELDA input pin energy of DFFHQNx1_ASAP7_75t_R")
    assert "supply_energy" in built.needs and "glitch_max_qn" in built.needs and "final_qn" in built.finals
    assert "CLOAD" not in built.text
    start, end = built.energy_window
    assert math.isclose(start, built.times.start(sequence.timed))
    assert end - start > 400.0


# grouping

NAMES = ["D", "QN"]


def test_states_within_two_percent_share_a_when():
    groups = power_groups([state("rise", {"D": 0, "QN": 1}, 1.0), state("fall", {"D": 0, "QN": 1}, 2.0),
                           state("rise", {"D": 1, "QN": 0}, 1.0196), state("fall", {"D": 1, "QN": 0}, 2.0)],
                          NAMES, SLEWS, "test")
    assert len(groups) == 1
    when, tables = groups[0]
    assert when == "(D & !QN) | (!D & QN)"
    assert tables["rise"][0] == pytest.approx((1.0 + 1.0196) / 2)
    assert tables["fall"][0] == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_just_past_two_percent_stays_apart_in_either_order(order):
    listed = [state("rise", {"D": 0, "QN": 1}, 1.0), state("rise", {"D": 1, "QN": 0}, 1.0205)][::order]
    groups = power_groups(listed, NAMES, SLEWS, "test")
    assert [when for when, _ in groups] == ["!D & QN", "D & !QN"]
    assert {tables["rise"][0] for _, tables in groups} == {1.0, 1.0205}
    assert all(tables["fall"] is None for _, tables in groups)


@pytest.mark.parametrize("order", [1, -1])
def test_a_chain_of_near_states_splits_the_same_way_in_either_order(order):
    levels = [{"D": 0, "QN": 0}, {"D": 0, "QN": 1}, {"D": 1, "QN": 0}]
    listed = [state("fall", each, energy) for each, energy in zip(levels, (1.0, 1.015, 1.03))][::order]
    groups = power_groups(listed, NAMES, SLEWS, "test")
    by_energy = sorted((tables["fall"][0], when) for when, tables in groups)
    assert len(groups) == 2
    assert by_energy[0][0] == pytest.approx(1.0075)
    assert by_energy[1] == (1.03, "D & !QN")


def test_one_entry_past_the_bound_keeps_states_apart():
    high = [1.0] * (SLEWS - 1) + [1.05]
    groups = power_groups([state("rise", {"D": 0, "QN": 1}, 1.0), state("rise", {"D": 1, "QN": 0}, high)],
                          NAMES, SLEWS, "test")
    assert len(groups) == 2


def test_an_edge_that_moves_an_output_is_left_to_its_arc():
    groups = power_groups([state("rise", {"D": 1, "QN": 1}, moves=True), state("fall", {"D": 1, "QN": 1}, 0.5),
                           state("rise", {"D": 0, "QN": 0}, moves=True)], NAMES, SLEWS, "test")
    assert len(groups) == 1
    when, tables = groups[0]
    assert when == "D & QN"
    assert tables["rise"] is None and tables["fall"] == [0.5] * SLEWS


def test_a_state_with_and_without_a_moving_edge_never_merge():
    groups = power_groups([state("rise", {"D": 1, "QN": 1}, moves=True), state("fall", {"D": 1, "QN": 1}, 0.5),
                           state("rise", {"D": 0, "QN": 1}, 0.0), state("fall", {"D": 0, "QN": 1}, 0.5)],
                          NAMES, SLEWS, "test")
    assert len(groups) == 2


def test_one_group_over_every_state_has_no_when():
    listed = [state(edge, {"D": d, "QN": qn}, 1.0) for edge in ("rise", "fall") for d in (0, 1) for qn in (0, 1)]
    groups = power_groups(listed, NAMES, SLEWS, "test")
    assert groups == [(None, {"rise": [1.0] * SLEWS, "fall": [1.0] * SLEWS})]


def test_every_measured_state_is_covered_by_exactly_one_when():
    energies = {(0, 0): 1.0, (0, 1): 1.5, (1, 0): 1.01, (1, 1): 3.0}
    listed = [state("fall", {"D": d, "QN": qn}, energy) for (d, qn), energy in energies.items()]
    groups = power_groups(listed, NAMES, SLEWS, "test")
    for (d, qn), energy in energies.items():
        levels = {"D": d, "QN": qn}
        matching = [tables for when, tables in groups if covered(when, levels)]
        assert len(matching) == 1
        assert within(matching[0]["fall"], [energy] * SLEWS, 2.0)


def test_states_a_when_cannot_tell_apart_must_agree():
    with pytest.raises(HeldaError, match="cannot tell apart"):
        power_groups([state("rise", {"D": 0, "QN": 1}, 1.0), state("rise", {"D": 0, "QN": 1}, 1.5)],
                     NAMES, SLEWS, "test")
    with pytest.raises(HeldaError, match="cannot tell them apart"):
        power_groups([state("rise", {"D": 0, "QN": 1}, 1.0), state("rise", {"D": 0, "QN": 1}, moves=True)],
                     NAMES, SLEWS, "test")


@pytest.mark.parametrize("energies", [None, [1.0] * (SLEWS - 1), [1.0] * (SLEWS - 1) + [math.nan],
                                      [1.0] * (SLEWS - 1) + ["1.0"], "garbled"])
def test_a_missing_or_garbled_measure_fails(energies):
    broken = {"edge": "rise", "label": "D=0 IQ=0", "levels": {"D": 0, "QN": 1}, "moves": False, "energies": energies}
    with pytest.raises(HeldaError, match="D=0 IQ=0"):
        power_groups([state("fall", {"D": 0, "QN": 1}, 1.0), broken], NAMES, SLEWS, "test")


def test_levels_that_do_not_name_the_when_variables_fail():
    with pytest.raises(HeldaError, match="do not name exactly"):
        power_groups([state("rise", {"D": 0}, 1.0)], NAMES, SLEWS, "test")
    with pytest.raises(HeldaError, match="not rise or fall"):
        power_groups([state("up", {"D": 0, "QN": 1}, 1.0)], NAMES, SLEWS, "test")
