import os
import subprocess
import sys

import pytest

from helda.model import HeldaError
from helda.recognition.arcs import discover, format_arcs
from helda.recognition.recognise import find_loops, recognise
from helda.recognition.switch import X, SwitchModel
from helda.solver.devices import stored_resistance

RESISTANCE = stored_resistance("TT")


def test_flop_is_a_rising_edge_ff(flop):
    assert flop.kind == "ff"
    assert flop.state.clocked_on == "CLK"
    assert flop.state.next_state == "D"
    assert flop.functions["QN"].to_liberty() == "IQN"
    assert sorted(len(loop.nets) for loop in flop.loops) == [2, 2]


def test_latch_is_transparent_high(latch):
    assert latch.kind == "latch"
    assert latch.state.enable == "CLK"
    assert latch.state.data_in == "D"
    assert latch.functions["Q"].to_liberty() == "IQ"


def test_zero_captured_over_stored_one_settles(fixture_cells, flop):
    # design review 3: clkn and clkb switch with CLK, so the slave does not fight the master at the edge
    model = flop.model
    values = model.start({"CLK": 0, "D": 1})
    values = model.apply(values, "CLK", 1)
    values = model.apply(values, "CLK", 0)
    assert values["QN"] == 0
    values = model.apply(values, "D", 0)
    values = model.apply(values, "CLK", 1)
    assert values["QN"] == 1
    assert all(values[net] != X for loop in flop.loops for net in loop.nets)


def test_settle_limit_reports_oscillation(fixture_cells):
    model = SwitchModel(fixture_cells["DFFHQNx1"], RESISTANCE)
    model.settle_limit = 0
    with pytest.raises(HeldaError, match="oscillation"):
        model.start({"CLK": 0, "D": 0})


def test_loops_are_master_and_slave(fixture_cells):
    loops = find_loops(fixture_cells["DFFHQNx1"])
    assert len(loops) == 2


def test_arcs_of_the_flop(flop):
    arcs = {(a.pin, a.related_pin, a.timing_type): a for a in discover(flop)}
    assert set(arcs) == {("QN", "CLK", "rising_edge"), ("D", "CLK", "setup_rising"),
                         ("D", "CLK", "hold_rising"), ("CLK", "CLK", "min_pulse_width")}
    assert arcs[("QN", "CLK", "rising_edge")].timing_sense == "non_unate"
    fall = arcs[("QN", "CLK", "rising_edge")].sequences["fall"]
    assert fall.steps[fall.timed].pin == "CLK" and fall.steps[fall.timed].value == 1
    assert fall.expect == {"QN": 0}


def test_arcs_of_the_latch(latch):
    arcs = {(a.pin, a.related_pin, a.timing_type): a for a in discover(latch)}
    assert set(arcs) == {("Q", "CLK", "rising_edge"), ("Q", "D", "combinational"),
                         ("D", "CLK", "setup_falling"), ("D", "CLK", "hold_falling"),
                         ("CLK", "CLK", "min_pulse_width")}
    assert arcs[("Q", "D", "combinational")].timing_sense == "positive_unate"
    setup = arcs[("D", "CLK", "setup_falling")].sequences["rise"]
    assert setup.measure_from == setup.constrained
    assert set(arcs[("CLK", "CLK", "min_pulse_width")].sequences) == {"rise"}


def test_pulse_is_judged_on_its_own_edge(flop):
    # second review, case 2: the high pulse is judged on the output edge it causes, the low pulse on the next capture
    pulse = [a for a in discover(flop) if a.timing_type == "min_pulse_width"][0]
    high, low = pulse.sequences["rise"], pulse.sequences["fall"]
    assert high.measure_from == high.timed
    assert low.measure_from == low.timed + 1


def _discover_text(env):
    return subprocess.run([sys.executable, "-m", "helda.cli", "discover", "DFFHQNx1", "DHLx1"],
                          env=env, capture_output=True, text=True, check=True).stdout


def test_discover_reads_no_liberty():
    # design review 5: the same list with $FLOW_HOME unset
    with_flow = _discover_text(dict(os.environ))
    without = dict(os.environ)
    without.pop("FLOW_HOME", None)
    assert _discover_text(without) == with_flow
    assert "setup_rising" in with_flow


def test_discover_fails_on_unknown_kit():
    result = subprocess.run([sys.executable, "-m", "helda.cli", "discover", "--kit", "nokit", "DFFHQNx1"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_keeper_without_pull_up_is_not_a_static_flop(fixture_cells):
    # design review 7: without the slave keeper's pull-up a stored 1 is held by charge only
    from dataclasses import replace

    circuit = fixture_cells["DFFHQNx1"]
    faulted = replace(circuit, devices=[d for d in circuit.devices if d.name != "M21"])
    assert len(faulted.devices) == len(circuit.devices) - 1
    with pytest.raises(HeldaError, match="held only by charge"):
        recognise(faulted, RESISTANCE)
