import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from helda.model import Circuit, HeldaError, Sequence, Step
from helda.netlist import kit_paths
from helda.spice.deck import build, timing
from helda.spice.measure import (crossing_statements, delay_statements, internal_energy, pulse_statements, read,
                                 thresholds)
from helda.spice.runner import Runner

MODEL = Path(__file__).parent / "cases" / "decks" / "no_devices.pm"
RAMP_MEASURES = ("delay", "slew", "final", "second", "glitch", "energy")


def ramp_circuit(points):
    """A cell whose output is a fixed source, with 1 Mohm from VDD to VSS as its only load."""
    text = " ".join(f"{time:.4f}p {volts:g}" for time, volts in points)
    spice = f".subckt RAMP VSS VDD A Y\nRLEAK VDD VSS 1meg\nVY Y VSS pwl({text})\n.ends RAMP"
    return Circuit(name="RAMP", ports=["VSS", "VDD", "A", "Y"], inputs=["A"], outputs=["Y"], power="VDD",
                   ground="VSS", devices=[], ground_cap={}, spice=spice)


def ramp_run(tmp_path, name, input_level, edge, output_points):
    """Build and run a ramp deck, output_points being (ps after the timed 50% point, volts)."""
    sequence = Sequence(start={"A": input_level}, steps=[Step("A", 1 - input_level), Step("A", input_level),
                                                          Step("A", 1 - input_level)],
                        timed=2, output="Y", edge=edge)
    times = timing(sequence, slews={2: 10.0})
    centre = times.centres[2]
    circuit = ramp_circuit([(0.0, output_points[0][1])] + [(centre + at, volts) for at, volts in output_points])
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=1.0, measures=RAMP_MEASURES)
    assert deck.times.centres == times.centres
    result = Runner(tmp_path, None).run(deck.request(name))
    return deck, deck.read(result)


def test_delay_and_slew_of_hand_ramps(tmp_path):
    # falling output: 50% point 30 ps after the input, 50 ps full swing
    fall_deck, fall = ramp_run(tmp_path, "fall", 0, "fall", [(5.0, 0.7), (55.0, 0.0)])
    assert fall.delay_ps == pytest.approx(30.0, abs=0.01)
    assert fall.slew_ps == pytest.approx(40.0, abs=0.01)
    assert fall.second_crossing_ps is None
    assert fall.finals["Y"] == pytest.approx(0.0, abs=1e-9)

    # rising output: 50% point 45 ps after the input, 25 ps full swing
    rise_deck, rise = ramp_run(tmp_path, "rise", 1, "rise", [(32.5, 0.0), (57.5, 0.7)])
    assert rise.delay_ps == pytest.approx(45.0, abs=0.01)
    assert rise.slew_ps == pytest.approx(20.0, abs=0.01)
    assert (rise.delay_ps, rise.slew_ps) != (fall.delay_ps, fall.slew_ps)

    # the supply sees only the 1 Mohm, 0.49 uW, over the edge window
    window = fall_deck.energy_window_ps
    assert fall.supply_energy_fj == pytest.approx(0.49e-6 * window * 1e3, rel=1e-4)
    assert internal_energy(fall.supply_energy_fj, 0.49e6, window, 1.0, 0.7, "fall") == pytest.approx(0.0, abs=1e-4)


def test_second_crossing_and_glitch(tmp_path):
    # a runt below the middle is no crossing, one above it is two more
    points = [(5.0, 0.7), (55.0, 0.0), (100.0, 0.0), (120.0, 0.3), (140.0, 0.0)]
    _, low = ramp_run(tmp_path, "low_runt", 0, "fall", points)
    assert low.second_crossing_ps is None
    assert low.glitch["Y"] == pytest.approx((0.0, 0.7), abs=1e-6)

    points = [(5.0, 0.7), (55.0, 0.0), (100.0, 0.0), (120.0, 0.5), (140.0, 0.0)]
    _, high = ramp_run(tmp_path, "high_runt", 0, "fall", points)
    assert high.second_crossing_ps == pytest.approx(126.0 - 30.0, abs=0.01)
    assert high.finals["Y"] == pytest.approx(0.0, abs=1e-9)

    points = [(5.0, 0.7), (55.0, 0.0), (100.0, 0.0), (140.0, 0.7), (160.0, 0.7), (200.0, 0.0)]
    _, twice = ramp_run(tmp_path, "return", 0, "fall", points)
    assert twice.delay_ps == pytest.approx(30.0, abs=0.01)
    assert twice.second_crossing_ps == pytest.approx(180.0 - 30.0, abs=0.01)


def test_dffhqnx1_clock_to_qn_fall(tmp_path, fixture_cells):
    kit = kit_paths()
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=[Step("CLK", 1), Step("CLK", 0), Step("D", 1), Step("CLK", 1)],
                        timed=3, output="QN", edge="fall")
    deck = build(fixture_cells["DFFHQNx1"], kit.model("TT"), 25, 0.7, sequence, slew_ps=10.0, load_ff=2.88)
    measured = deck.read(Runner(tmp_path, kit.osdi).run(deck.request("dff_clk_qn_fall")))
    assert 40.0 < measured.delay_ps < 100.0
    assert measured.finals["QN"] < 0.07


def test_internal_energy_by_hand():
    # 2 fJ from VDD, 800 pW over 500 ps is 4e-4 fJ, 2.88 fF at 0.7 V is 1.4112 fJ
    rise = internal_energy(2.0, 800.0, 500.0, 2.88, 0.7, "rise")
    fall = internal_energy(2.0, 800.0, 500.0, 2.88, 0.7, "fall")
    assert rise == pytest.approx(2.0 - 4e-4 - 1.4112, abs=1e-12)
    assert fall == pytest.approx(2.0 - 4e-4, abs=1e-12)
    assert fall - rise == pytest.approx(1.4112, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (2.0, 800.0, 500.0, 2.88, 0.7, "up"),
    (2.0, 800.0, 0.0, 2.88, 0.7, "rise"),
    (2.0, 800.0, 500.0, -1.0, 0.7, "rise"),
    (None, 800.0, 500.0, 2.88, 0.7, "rise"),
    (2.0, float("nan"), 500.0, 2.88, 0.7, "fall"),
])
def test_internal_energy_garbled(arguments):
    with pytest.raises(HeldaError):
        internal_energy(*arguments)


def fake_deck(measures, **fields):
    values = {"kind": "delay", "measures": measures, "outputs": ["QN"], "vdd": 0.7, "pin": "D", "pin_edge": "rise",
              "optional": ()}
    values.update(fields)
    return SimpleNamespace(**values)


def test_read_converts_units():
    deck = fake_deck(("delay", "slew", "final"))
    measured = read(deck, "done", {"DELAY": 6.4e-11, "slew": 3.7e-11, "final_qn": 1e-7})
    assert measured.delay_ps == pytest.approx(64.0)
    assert measured.slew_ps == pytest.approx(37.0)

    leakage = read(fake_deck(("leakage",)), "done", {"supply_current": -3e-10})
    assert leakage.leakage_pw == pytest.approx(210.0)


def test_capacitance_sign_per_edge():
    # 0.35 fC into the pin on a rise and out of it on a fall are both 0.5 fF
    rise = read(fake_deck(("capacitance",), pin_edge="rise"), "done", {"pin_charge": -3.5e-16})
    fall = read(fake_deck(("capacitance",), pin_edge="fall"), "done", {"pin_charge": 3.5e-16})
    assert rise.capacitance_ff == pytest.approx(0.5)
    assert fall.capacitance_ff == pytest.approx(0.5)
    with pytest.raises(HeldaError):
        read(fake_deck(("capacitance",), pin_edge="fall"), "done", {"pin_charge": -3.5e-16})


def test_second_crossing_order():
    deck = fake_deck(("second",))
    assert read(deck, "done", {"cross_first": 1e-10, "cross_last": 1e-10}).second_crossing_ps is None
    assert read(deck, "done", {"cross_first": 1e-10, "cross_last": 3e-10}).second_crossing_ps == pytest.approx(200.0)
    with pytest.raises(HeldaError):
        read(deck, "done", {"cross_first": 3e-10, "cross_last": 1e-10})


@pytest.mark.parametrize("outcome, values", [
    ("done", {"slew": 3.7e-11, "final_qn": 0.0}),
    ("done", {"delay": "abc", "slew": 3.7e-11, "final_qn": 0.0}),
    ("done", {"delay": 6e-11, "slew": -1e-12, "final_qn": 0.0}),
    ("error", {}),
    ("maybe", {"delay": 6e-11, "slew": 3.7e-11, "final_qn": 0.0}),
])
def test_read_garbled_fails(outcome, values):
    with pytest.raises(HeldaError):
        read(fake_deck(("delay", "slew", "final")), outcome, values)


def test_no_switch_has_no_delay():
    measured = read(fake_deck(("delay", "slew", "final")), "no_switch", {"final_qn": 0.7})
    assert not measured.switched
    assert measured.delay_ps is None and measured.finals == {"QN": 0.7}


def test_negative_leakage_fails():
    with pytest.raises(HeldaError):
        read(fake_deck(("leakage",)), "done", {"supply_current": 1e-10})


def test_thresholds_from_header():
    levels = thresholds({"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0})
    assert levels.ramp(30.0, "rise") == pytest.approx(50.0)
    assert levels.ramp(32.0, "fall") == pytest.approx(40.0)
    with pytest.raises(HeldaError):
        thresholds({"slew_derate_from_library": 0.5})
    with pytest.raises(HeldaError):
        thresholds({"input_threshold_pct_rise": "half"})


@pytest.mark.parametrize("name", ["input_threshold_pct_rise", "output_threshold_pct_fall"])
def test_delay_threshold_inside_the_swing(name):
    side, edge = ("input_pct", "rise") if name.startswith("input") else ("output_pct", "fall")
    for pct in (0.1, 99.9):
        assert getattr(thresholds({name: pct}), side)[edge] == pct
    for pct in (0.0, 100.0, -0.1, 100.1):
        with pytest.raises(HeldaError):
            thresholds({name: pct})


# crossing levels, with every threshold apart from the others

LOW_IN = {"input_threshold_pct_rise": 30.0, "input_threshold_pct_fall": 40.0,
          "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 60.0}
LOW_OUT = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 60.0,
           "output_threshold_pct_rise": 30.0, "output_threshold_pct_fall": 40.0}


def crossing_levels(statement):
    return [(node, float(volts)) for node, volts in re.findall(r"v\((\w+)\)(?: val)?=([0-9.e+-]+)", statement)]


@pytest.mark.parametrize("header", [LOW_IN, LOW_OUT])
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_delay_crosses_input_and_output_at_their_own_thresholds(header, input_edge, output_edge):
    [statement] = delay_statements("a", input_edge, "y", output_edge, 10.0, 0.7, thresholds(header))
    [(input_node, trigger), (output_node, target)] = crossing_levels(statement)
    assert (input_node, output_node) == ("a", "y")
    assert trigger == pytest.approx(0.7 * header[f"input_threshold_pct_{input_edge}"] / 100.0)
    assert target == pytest.approx(0.7 * header[f"output_threshold_pct_{output_edge}"] / 100.0)


@pytest.mark.parametrize("header", [LOW_IN, LOW_OUT])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_crossings_use_the_output_threshold(header, edge):
    level = 0.7 * header[f"output_threshold_pct_{edge}"] / 100.0
    for statement in crossing_statements("y", edge, 10.0, 0.7, thresholds(header)):
        assert crossing_levels(statement) == [("y", pytest.approx(level))]

    back = "fall" if edge == "rise" else "rise"
    _, opening, closing = pulse_statements("y", edge, 10.0, 200.0, 0.7, thresholds(header))
    assert crossing_levels(opening) == [("y", pytest.approx(level))]
    assert crossing_levels(closing) == [("y", pytest.approx(0.7 * header[f"output_threshold_pct_{back}"] / 100.0))]


# stored nodes and passed-on pulses

def pulse_circuit(output_points, inner_points):
    """A cell whose output Y and internal net M are fixed sources, M being node inner of the instance."""
    def text(points):
        return " ".join(f"{time:.4f}p {volts:g}" for time, volts in points)
    spice = (f".subckt PULSE VSS VDD A Y\nRLEAK VDD VSS 1meg\nVY Y VSS pwl({text(output_points)})\n"
             f"VM inner VSS pwl({text(inner_points)})\n.ends PULSE")
    return Circuit(name="PULSE", ports=["VSS", "VDD", "A", "Y"], inputs=["A"], outputs=["Y"], power="VDD",
                   ground="VSS", devices=[], ground_cap={}, spice=spice, nodes={"M": "inner"})


def pulse_run(tmp_path, name, output_points, inner_points):
    """A 40 ps high pulse on A passed on to Y; points are (ps after the opening 50% point, volts)."""
    sequence = Sequence(start={"A": 0}, steps=[Step("A", 1), Step("A", 0)], timed=0, output="Y", edge="rise",
                        expect={"Y": 0}, measure_from=0, watch={"M": 1}, pass_on=True)
    times = timing(sequence, slews={0: 10.0, 1: 10.0}, kind="pulse", offset_ps=40.0)
    centre = times.centres[0]
    circuit = pulse_circuit([(0.0, 0.0)] + [(centre + at, volts) for at, volts in output_points],
                            [(0.0, 0.7)] + [(centre + at, volts) for at, volts in inner_points])
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=1.0, kind="pulse", offset_ps=40.0,
                 measures=("delay", "final", "watch", "pulse"))
    result = Runner(tmp_path, None).run(deck.request(name))
    return result, deck.read(result)


def test_passed_on_pulse_by_hand(tmp_path):
    # Y is up at 15 ps and down at 57 ps; M dips to 0.55 V after the pulse and comes back
    result, measured = pulse_run(tmp_path, "whole", [(10.0, 0.0), (20.0, 0.7), (52.0, 0.7), (62.0, 0.0)],
                                 [(100.0, 0.7), (110.0, 0.55), (120.0, 0.7)])
    assert result.outcome == "done"
    assert measured.delay_ps == pytest.approx(15.0, abs=0.01)
    assert measured.pulse_width_ps == pytest.approx(42.0, abs=0.01)
    assert measured.pulse_peak == pytest.approx(0.7, abs=1e-6)
    assert measured.watched["M"] == pytest.approx((0.55, 0.7), abs=1e-6)
    assert measured.finals["Y"] == pytest.approx(0.0, abs=1e-9)


def test_runt_pulse_is_done_without_a_width(tmp_path):
    # Y ends where it started, which is no "did not switch" for a pulse that is only passed on
    result, measured = pulse_run(tmp_path, "runt", [(10.0, 0.0), (30.0, 0.3), (50.0, 0.0)], [])
    assert result.outcome == "done"
    assert measured.pulse_peak == pytest.approx(0.3, abs=1e-6)
    assert measured.pulse_width_ps is None and measured.delay_ps is None


def test_stored_node_read_where_the_window_opens(tmp_path):
    # M falls through the opening of its window between two time points
    sequence = Sequence(start={"A": 0}, steps=[Step("A", 1), Step("A", 0)], timed=0, output="Y", edge="rise",
                        expect={"Y": 0}, measure_from=0, watch={"M": 0}, pass_on=True)
    times = timing(sequence, slews={0: 10.0, 1: 10.0}, kind="pulse", offset_ps=40.0)
    centre = times.centres[0]
    circuit = pulse_circuit([(0.0, 0.0)], [(0.0, 0.7), (centre - 2.0, 0.7), (centre + 2.0, 0.0)])
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=1.0, kind="pulse", offset_ps=40.0,
                 measures=("final", "watch"))
    measured = deck.read(Runner(tmp_path, None).run(deck.request("opening")))
    assert measured.watched["M"][1] == pytest.approx(0.35, abs=0.01)


def test_read_stored_node_and_pulse():
    deck = fake_deck(("watch", "pulse"), watched=("8",), output="GCLK")
    measured = read(deck, "done", {"watch_min_8": 0.01, "watch_max_8": 0.05, "watch_from_8": 0.09,
                                   "pulse_peak": 0.69, "pulse_open": 1.0e-10, "pulse_close": 1.2e-10})
    assert measured.watched == {"8": pytest.approx((0.01, 0.09))}
    assert measured.pulse_peak == pytest.approx(0.69)
    assert measured.pulse_width_ps == pytest.approx(20.0)
    below = read(deck, "done", {"watch_min_8": 0.01, "watch_max_8": 0.05, "watch_from_8": -0.02,
                                "pulse_peak": 0.69})
    assert below.watched == {"8": pytest.approx((-0.02, 0.05))}
    assert below.pulse_width_ps is None


@pytest.mark.parametrize("values", [
    {"watch_max_8": 0.05, "watch_from_8": 0.0, "pulse_peak": 0.69},
    {"watch_min_8": 0.0, "watch_from_8": 0.0, "pulse_peak": 0.69},
    {"watch_min_8": 0.0, "watch_max_8": 0.05, "pulse_peak": 0.69},
    {"watch_min_8": 0.0, "watch_max_8": 0.05, "watch_from_8": 0.0},
    {"watch_min_8": float("nan"), "watch_max_8": 0.05, "watch_from_8": 0.0, "pulse_peak": 0.69},
    {"watch_min_8": 0.0, "watch_max_8": 0.05, "watch_from_8": 0.0, "pulse_peak": "high"},
    {"watch_min_8": 0.06, "watch_max_8": 0.05, "watch_from_8": 0.0, "pulse_peak": 0.69},
    {"watch_min_8": 0.0, "watch_max_8": 0.05, "watch_from_8": 0.0, "pulse_peak": 0.69,
     "pulse_open": 1.2e-10, "pulse_close": 1.0e-10},
])
def test_read_stored_node_and_pulse_garbled(values):
    with pytest.raises(HeldaError):
        read(fake_deck(("watch", "pulse"), watched=("8",), output="GCLK"), "done", values)


def test_read_watch_without_nets_fails():
    with pytest.raises(HeldaError):
        read(fake_deck(("watch",), watched=()), "done", {})


def test_delay_optional_only_where_the_deck_says_so():
    values = {"final_qn": 0.0}
    assert read(fake_deck(("delay", "final"), optional=("delay",)), "done", values).delay_ps is None
    with pytest.raises(HeldaError):
        read(fake_deck(("delay", "final")), "done", values)
