from pathlib import Path

import pytest

from helda.model import Circuit, HeldaError, Sequence, Step
from helda.spice.deck import build, pwl, timing

MODEL = Path(__file__).parent / "cases" / "decks" / "no_devices.pm"

CAPTURE_ONE = [Step("CLK", 1), Step("CLK", 0), Step("D", 1), Step("CLK", 1)]


def edges_by_pin(sequence):
    pins = {}
    for index, step in enumerate(sequence.steps):
        pins.setdefault(step.pin, []).append(index)
    return pins


def assert_no_overlap(sequence, times):
    for indices in edges_by_pin(sequence).values():
        for before, after in zip(indices, indices[1:]):
            assert times.finish(before) <= times.start(after)


def test_delay_steps_follow_gap_and_window():
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE, timed=3, output="QN", edge="fall")
    times = timing(sequence, slews={3: 320.0})

    # preconditioning at 20 ps, then a 400 ps ramp that widens the last gap to 1.5 * 400 + 150
    assert times.centres == [100.0, 350.0, 600.0, 1350.0]
    assert times.slews == [20.0, 20.0, 20.0, 320.0]
    assert times.ramps[3] == pytest.approx(400.0)
    assert times.end == pytest.approx(1350.0 + 3 * 150.0 + 400.0)

    fast = timing(sequence, slews={3: 5.0}, expected_delay_ps=20.0)
    assert fast.centres[3] == 850.0
    assert fast.end == pytest.approx(850.0 + 200.0)


def test_setup_offset_puts_data_before_clock():
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE + [Step("CLK", 0)], timed=3, constrained=2,
                        output="QN", edge="fall")
    for offset in (40.0, 0.0, -25.0, 300.0):
        times = timing(sequence, slews={2: 80.0, 3: 10.0}, kind="constraint", offset_ps=offset)
        assert times.centres[3] - times.centres[2] == pytest.approx(offset)
        assert times.centres[:2] == [100.0, 350.0]
        assert min(times.centres[2], times.centres[3]) - 350.0 >= 250.0
        assert times.centres[4] - max(times.centres[2:4]) >= 250.0
        assert_no_overlap(sequence, times)


def test_hold_offset_puts_data_after_clock():
    steps = CAPTURE_ONE + [Step("D", 0), Step("CLK", 0), Step("D", 1)]
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=steps, timed=3, constrained=4, output="QN", edge="fall")
    for offset in (30.0, -60.0):
        times = timing(sequence, slews={4: 160.0, 3: 40.0}, kind="constraint", offset_ps=offset)
        assert times.centres[4] - times.centres[3] == pytest.approx(offset)
        assert_no_overlap(sequence, times)


def test_pulse_width_and_runt():
    steps = [Step("CLK", 1), Step("CLK", 0), Step("D", 1), Step("CLK", 1), Step("CLK", 0), Step("CLK", 1)]
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=steps, timed=3, output="QN", edge="fall")
    times = timing(sequence, slews={3: 40.0, 4: 40.0}, kind="pulse", offset_ps=30.0)
    assert times.centres[4] - times.centres[3] == pytest.approx(30.0)
    assert times.centres[5] - times.centres[4] >= 250.0

    # a 30 ps pulse of 50 ps ramps is cut where the ramps cross, 15 ps of swing above the middle
    source = pwl("CLK", 0, [(100.0, 50.0, 1), (130.0, 50.0, 0)], 1.0)
    assert source == "VCLK CLK 0 pwl(0.0000p 0 75.0000p 0 115.0000p 0.8 155.0000p 0)"

    with pytest.raises(HeldaError):
        timing(sequence, slews={3: 40.0, 4: 40.0}, kind="pulse", offset_ps=0.0)


def test_pwl_is_straight_ramps():
    source = pwl("D", 1, [(100.0, 25.0, 0), (350.0, 12.5, 1)], 0.7)
    assert source == "VD D 0 pwl(0.0000p 0.7 87.5000p 0.7 112.5000p 0 343.7500p 0 356.2500p 0.7)"
    with pytest.raises(HeldaError):
        pwl("D", 1, [(100.0, 25.0, 1)], 0.7)
    with pytest.raises(HeldaError):
        pwl("D", 0, [(10.0, 25.0, 1)], 0.7)


def test_slow_first_edge_starts_after_zero():
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=[Step("CLK", 1)], timed=0, output="QN", edge="fall")
    times = timing(sequence, slews={0: 320.0})
    assert times.start(0) > 0.0


def test_deck_text_and_checks(fixture_cells):
    circuit = fixture_cells["DFFHQNx1"]
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE, timed=3, output="QN", edge="fall")
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=2.88)

    lines = deck.text.splitlines()
    assert lines[0].startswith("HELDA")
    assert ".tran 1p 1312.5000p 0 {max_step} uic" in lines
    assert ".param vdd=0.7" in lines and ".temp 25" in lines
    assert "CLOAD QN 0 2.88f" in lines
    assert "X1 0 vdd CLK D QN DFFHQNx1_ASAP7_75t_R" in lines
    assert any(line.startswith(".meas tran delay trig v(CLK) val=0.35 rise=1 td=843.7500p") for line in lines)
    assert deck.needs == ["delay", "slew", "final_qn"]
    assert deck.finals == {"final_qn": 0.7}
    assert deck.switch is None

    probe = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE, timed=3, constrained=2, output="QN", edge="fall")
    constraint = build(circuit, MODEL, 25, 0.7, probe, slew_ps=10.0, related_slew_ps=20.0, load_ff=2.88,
                       offset_ps=15.0)
    assert constraint.kind == "constraint"
    assert constraint.switch == ("final_qn", 0.7, 0.7)
    assert {"cross_first", "cross_last", "glitch_max_qn", "glitch_min_qn"} <= set(constraint.needs)


def test_leakage_deck_has_gmin_and_quiet_end(fixture_cells):
    circuit = fixture_cells["DFFHQNx1"]
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE, timed=3, output="QN", edge="fall")
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=0.0, kind="leakage")
    assert "gmin=1e-15" in deck.text
    assert deck.end_ps == pytest.approx(850.0 + 12.5 + 2000.0)
    assert "CLOAD" not in deck.text


@pytest.mark.parametrize("change", ["pin", "slew", "load", "start", "output", "toggle", "model", "related"])
def test_garbled_input_fails(fixture_cells, change, tmp_path):
    circuit = fixture_cells["DFFHQNx1"]
    start = {"CLK": 0, "D": 0}
    steps = list(CAPTURE_ONE)
    output = "QN"
    arguments = {"slew_ps": 10.0, "load_ff": 2.88}
    model = MODEL
    if change == "pin":
        steps[2] = Step("SE", 1)
    elif change == "slew":
        arguments["slew_ps"] = -5.0
    elif change == "load":
        arguments["load_ff"] = None
    elif change == "start":
        start = {"CLK": 0}
    elif change == "output":
        output = "Q"
    elif change == "toggle":
        steps[1] = Step("CLK", 1)
    elif change == "model":
        model = tmp_path / "absent.pm"
    elif change == "related":
        arguments["offset_ps"] = 10.0
    sequence = Sequence(start=start, steps=steps, timed=3, output=output, edge="fall",
                        constrained=2 if change == "related" else None)
    with pytest.raises(HeldaError):
        build(circuit, model, 25, 0.7, sequence, **arguments)


def test_constraint_steps_must_be_adjacent():
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE, timed=3, constrained=0,
                        output="QN", edge="fall")
    with pytest.raises(HeldaError):
        timing(sequence, slews={0: 10.0, 3: 10.0}, kind="constraint", offset_ps=10.0)


def test_unknown_kind_and_measure_fail(fixture_cells):
    circuit = fixture_cells["DFFHQNx1"]
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=CAPTURE_ONE, timed=3, output="QN", edge="fall")
    with pytest.raises(HeldaError):
        build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=1.0, kind="switching")
    with pytest.raises(HeldaError):
        build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=1.0, measures=("delay", "noise"))


def test_circuit_without_spice_fails():
    circuit = Circuit(name="EMPTY", ports=["VSS", "VDD", "A", "Y"], inputs=["A"], outputs=["Y"], power="VDD",
                      ground="VSS", devices=[], ground_cap={})
    sequence = Sequence(start={"A": 0}, steps=[Step("A", 1)], timed=0, output="Y", edge="fall")
    with pytest.raises(HeldaError):
        build(circuit, MODEL, 25, 0.7, sequence, slew_ps=10.0, load_ff=1.0)


# clock gate: stored node and passed-on pulse

def gate_sequence(clock_gate, pin, timing_type, edge):
    from helda.recognition.arcs import discover

    arc = next(a for a in discover(clock_gate) if (a.pin, a.timing_type) == (pin, timing_type))
    return arc.sequences[edge]


def test_watch_measure_names_the_cell_node(clock_gate):
    circuit = clock_gate.circuit
    sequence = gate_sequence(clock_gate, "ENA", "hold_rising", "rise")
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=20.0, related_slew_ps=20.0, load_ff=0.72,
                 offset_ps=-30.0, kind="constraint", measures=("final", "glitch", "watch"))

    # the window opens at the 50% point of the CLK edge and runs to the end
    clock = f"{deck.times.centres[sequence.timed]:.4f}p"
    assert clock == "1130.0000p" and deck.end_ps > 1130.0
    lines = deck.text.splitlines()
    end = f"{deck.end_ps:.4f}p"
    assert f".meas tran watch_max_8 max v(x1.N_M5_g) from={clock} to={end}" in lines
    assert f".meas tran watch_min_8 min v(x1.N_M5_g) from={clock} to={end}" in lines
    assert f".meas tran watch_from_8 find v(x1.N_M5_g) at={clock}" in lines
    assert {"watch_max_8", "watch_min_8", "watch_from_8"} <= set(deck.needs)
    assert deck.watched == ("8",)
    assert deck.switch == ("final_gclk", 0.7, 0.7)


def test_watch_measure_needs_a_watched_net_with_a_node(clock_gate):
    from dataclasses import replace

    circuit = clock_gate.circuit
    sequence = gate_sequence(clock_gate, "ENA", "hold_rising", "rise")
    arguments = dict(slew_ps=20.0, related_slew_ps=20.0, load_ff=0.72, offset_ps=-30.0, kind="constraint",
                     measures=("final", "glitch", "watch"))
    with pytest.raises(HeldaError, match="no node"):
        build(replace(circuit, nodes={}), MODEL, 25, 0.7, sequence, **arguments)
    with pytest.raises(HeldaError, match="names internal nets"):
        build(circuit, MODEL, 25, 0.7, replace(sequence, watch={}), **arguments)


def test_passed_on_pulse_deck_owes_only_its_peak(clock_gate):
    circuit = clock_gate.circuit
    sequence = gate_sequence(clock_gate, "CLK", "min_pulse_width", "rise")
    assert sequence.pass_on
    deck = build(circuit, MODEL, 25, 0.7, sequence, slew_ps=20.0, load_ff=0.72, offset_ps=30.0, kind="pulse",
                 measures=("delay", "final", "pulse"))

    opening = f"{deck.times.start(sequence.timed):.4f}p"
    lines = deck.text.splitlines()
    assert f".meas tran pulse_peak max v(GCLK) from={opening} to={deck.end_ps:.4f}p" in lines
    assert f".meas tran pulse_open when v(GCLK)=0.35 rise=1 td={opening}" in lines
    assert f".meas tran pulse_close when v(GCLK)=0.35 fall=1 td={opening}" in lines
    assert deck.switch is None
    assert "delay" not in deck.needs and deck.optional == ("delay",)
    assert {"pulse_peak", "final_gclk"} <= set(deck.needs)
    assert not {"pulse_open", "pulse_close"} & set(deck.needs)


def test_pulse_peak_stops_at_the_next_edge(clock_gate):
    # a low pulse passed on, then an edge of SE whose own effect is left out of the window
    sequence = Sequence(start={"ENA": 0, "SE": 0, "CLK": 0},
                        steps=[Step("SE", 1), Step("CLK", 1), Step("CLK", 0), Step("CLK", 1), Step("SE", 0)],
                        timed=2, output="GCLK", edge="fall", expect={"GCLK": 1}, measure_from=2, pass_on=True)
    deck = build(clock_gate.circuit, MODEL, 25, 0.7, sequence, slew_ps=20.0, load_ff=0.72, offset_ps=30.0,
                 kind="pulse", measures=("final", "pulse"))
    window = f"from={deck.times.start(2):.4f}p to={deck.times.start(4):.4f}p"
    assert f".meas tran pulse_peak min v(GCLK) {window}" in deck.text.splitlines()
    assert deck.times.start(4) < deck.end_ps


def test_pulse_measure_only_for_a_pulse_passed_on(clock_gate):
    from dataclasses import replace

    sequence = gate_sequence(clock_gate, "CLK", "min_pulse_width", "rise")
    plain = replace(sequence, pass_on=False)
    with pytest.raises(HeldaError, match="passes on"):
        build(clock_gate.circuit, MODEL, 25, 0.7, plain, slew_ps=20.0, load_ff=0.72, offset_ps=30.0, kind="pulse",
              measures=("delay", "final", "pulse"))

    # without pass-on the pulse deck keeps its switch reading and owes its delay
    deck = build(clock_gate.circuit, MODEL, 25, 0.7, plain, slew_ps=20.0, load_ff=0.72, offset_ps=30.0,
                 kind="pulse", measures=("delay", "final"))
    assert deck.switch == ("final_gclk", 0.0, 0.7)
    assert "delay" in deck.needs and deck.optional == ()
