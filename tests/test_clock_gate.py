import dataclasses

import pytest

from helda.characterise.flow import merge_verdict
from helda.model import Circuit, HeldaError
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

RESISTANCE = stored_resistance("TT")


# recognition from the netlist alone

def test_clock_gate_is_recognised(clock_gate):
    assert clock_gate.kind == "clock_gate"
    assert clock_gate.gating == "latch_posedge_precontrol"
    assert clock_gate.clock == "CLK" and clock_gate.active == 0
    assert clock_gate.data.to_liberty() == "ENA | SE"
    state = clock_gate.state
    assert state.kind == "statetable" and state.names == ("IQ",)
    assert state.table_inputs == ("CLK", "ENA", "SE")
    assert state.rows == [("L L L", "-", "L"), ("L L H", "-", "H"), ("L H -", "-", "H"), ("H - -", "-", "N")]
    assert clock_gate.gate_pins == {"CLK": "clock", "GCLK": "out", "ENA": "enable", "SE": "test"}
    assert clock_gate.functions["GCLK"].to_liberty() == "CLK & IQ"


def test_statetable_rows_hold_every_vector(clock_gate):
    # the merged rows give exactly one next state for each of the eight vectors
    rows = clock_gate.state.rows
    for vector in range(8):
        bits = ["LH"[(vector >> (2 - k)) & 1] for k in range(3)]
        matched = [after for inputs, _, after in rows
                   if all(want in ("-", bit) for want, bit in zip(inputs.split(), bits))]
        assert len(matched) == 1
        clk, ena, se = (bit == "H" for bit in bits)
        assert matched[0] == ("N" if clk else "H" if ena or se else "L")


def test_low_latch_is_transparent_low(low_latch):
    assert low_latch.kind == "latch"
    assert low_latch.state.enable == "!CLK"
    assert low_latch.state.data_in == "D"
    assert low_latch.functions["Q"].to_liberty() == "IQ"


def test_arcs_of_the_clock_gate(clock_gate):
    arcs = {(a.pin, a.related_pin, a.timing_type): a for a in discover(clock_gate)}
    assert sorted(arcs) == [("CLK", "CLK", "min_pulse_width"), ("ENA", "CLK", "hold_rising"),
                            ("ENA", "CLK", "setup_rising"), ("GCLK", "CLK", "combinational"),
                            ("SE", "CLK", "hold_rising"), ("SE", "CLK", "setup_rising")]
    gclk = arcs[("GCLK", "CLK", "combinational")]
    assert gclk.timing_sense == "positive_unate" and gclk.when is None
    assert sorted(gclk.sequences) == ["fall", "rise"]

    # the disabled fall (ENA and SE low while CLK falls) is a second group, merged or not in ngspice
    assert len(gclk.alternatives["fall"]) == 1
    disabled = gclk.alternatives["fall"][0]
    levels = dict(disabled.start)
    for step in disabled.steps[:disabled.timed]:
        levels[step.pin] = step.value
    assert levels == {"ENA": 0, "SE": 0, "CLK": 1}

    for pin in ("ENA", "SE"):
        assert arcs[(pin, "CLK", "setup_rising")].mode == "cg_setup"
        assert arcs[(pin, "CLK", "hold_rising")].mode == "cg_hold"
        for kind in ("setup_rising", "hold_rising"):
            for edge, sequence in arcs[(pin, "CLK", kind)].sequences.items():
                # the other enable stays low, the first clock cycle included
                other = "SE" if pin == "ENA" else "ENA"
                assert other not in {step.pin for step in sequence.steps}
                if kind == "setup_rising":
                    # judged at the gated clock alone
                    assert sequence.watch == {}
                    continue

                # a hold watches the latch node at the level it must keep
                assert list(sequence.watch) == [clock_gate.state_loop.key]
                gate_on = sequence.expect["GCLK"] == 1
                iq = sequence.watch[clock_gate.state_loop.key] == clock_gate.polarity
                assert gate_on == iq


def test_pulse_widths_of_the_clock_gate(clock_gate):
    (mpw,) = [a for a in discover(clock_gate) if a.timing_type == "min_pulse_width"]
    high = [mpw.sequences["rise"]] + mpw.alternatives.get("rise", [])
    low = [mpw.sequences["fall"]] + mpw.alternatives.get("fall", [])

    # a high pulse reaches GCLK only by passing through the enabled gate
    assert [s.pass_on for s in high] == [True]
    assert high[0].expect == {"GCLK": 0} and high[0].edge == "rise"

    # a low pulse loads the latch (either value) or is passed on while the gate stays enabled
    assert sorted((s.pass_on, s.expect["GCLK"]) for s in low) == [(False, 0), (False, 1), (True, 1)]


def _renamed(circuit: Circuit, old: str, new: str) -> Circuit:
    def net(name):
        return new if name == old else name

    devices = [dataclasses.replace(d, drain=net(d.drain), gate=net(d.gate), source=net(d.source))
               for d in circuit.devices]
    return dataclasses.replace(circuit, ports=[net(p) for p in circuit.ports], inputs=[net(p) for p in circuit.inputs],
                               devices=devices, ground_cap={net(k): v for k, v in circuit.ground_cap.items()})


def test_test_pin_is_told_by_its_name(more_cells):
    behaviour = recognise(_renamed(more_cells["ICGx1"], "SE", "TE"), RESISTANCE)
    assert behaviour.gate_pins["TE"] == "test" and behaviour.gate_pins["ENA"] == "enable"


def test_two_enables_without_a_test_name_are_refused(more_cells):
    with pytest.raises(HeldaError, match=r"enable pins \['ENA', 'EN2'\] of the clock gate cannot be told apart"):
        recognise(_renamed(more_cells["ICGx1"], "SE", "EN2"), RESISTANCE)


# merge of side-input groups

@pytest.mark.parametrize("order", [0, 1])
def test_merge_picks_the_slowest_group_in_either_order(order):
    fast, slow = [10.0, 20.0, 30.0, 40.0], [10.1, 20.2, 30.3, 40.4]
    delays = [fast, slow] if order == 0 else [slow, fast]
    verdict = merge_verdict(delays)
    assert verdict["slowest"] == 1 - order
    assert verdict["merged"] and verdict["spread_pct"] == pytest.approx(100 * 0.4 / 40.4)


@pytest.mark.parametrize("ratio, merged", [(1.0199, True), (1.0201, False)])
def test_merge_margin_is_two_percent_at_any_corner(ratio, merged):
    slow = [10.0, 20.0, 30.0, 40.0]
    fast = [9.99, 19.99, 29.99, 40.0 * (2.0 - ratio)]
    verdict = merge_verdict([fast, slow])
    assert verdict["merged"] is merged


def test_a_group_slower_at_one_corner_only_still_counts():
    # the slowest by sum is characterised, and the corner where the other one is slower sets the spread
    first, second = [10.0, 20.0, 30.0, 50.0], [10.0, 20.0, 31.0, 40.0]
    verdict = merge_verdict([first, second])
    assert verdict["slowest"] == 0
    assert verdict["spread_pct"] == pytest.approx(100 * 10.0 / 50.0)


@pytest.mark.parametrize("delays", [[[10.0, 20.0]], [[10.0, 20.0], [10.0]], [[10.0, float("nan")], [1.0, 2.0]],
                                    [[10.0, -1.0], [1.0, 2.0]], [[10.0, None], [1.0, 2.0]], [[], []]])
def test_garbled_merge_fails(delays):
    with pytest.raises(HeldaError):
        merge_verdict(delays)
