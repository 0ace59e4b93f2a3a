from pathlib import Path
from string import Template

import pytest

from conftest import RAMP_PS, DeckBench, bisect, ramps
from helda.characterise.constraint import Prober, search
from helda.model import HeldaError, Sequence, Step
from helda.netlist import kit_paths
from helda.recognition.arcs import discover, stored_first
from helda.spice.runner import Runner

VDD = 0.7
LOAD_FF = 0.72
SLEW_PS = 20.0
DECK = Path(__file__).parent / "cases" / "latch_start" / "setup.sp"
PORTS = ["VSS", "VDD", "CLK", "D", "Q"]

# clock of the independent deck, 50% points in ps
DATA_RISE_PS = 150.0
EARLIER_EDGES_PS = (650.0, 900.0, 1150.0)
OPENING_PS = 1400.0
CLOSING_PS = 1800.0
SETTLE_PS = 500.0
RELAXED_PS = 200.0
RESOLUTION_PS = 0.1


def written(sequence):
    return sequence.written()


def arc_sequence(behaviour, timing_type, edge):
    arc = next(a for a in discover(behaviour) if (a.pin, a.related_pin, a.timing_type) == ("D", "CLK", timing_type))
    return arc, arc.sequences[edge]


def flow_search(behaviour, sequence, mode, bracket, folder, name):
    kit = kit_paths()
    prober = Prober(Runner(folder, kit.osdi, workers=1), behaviour.circuit, kit.model("TT"), 25.0, VDD, sequence,
                    mode, load_ff=LOAD_FF, name=name)
    found = search(prober.probe(SLEW_PS, SLEW_PS), *bracket, entry=name)
    return found, prober.runs


class LatchBench(DeckBench):
    """A latch in its own deck: D rises, two clock cycles store 1, then D falls before the closing edge."""

    def __init__(self, folder: Path, behaviour, kit):
        circuit = behaviour.circuit
        assert circuit.ports == PORTS, f"{circuit.name} ports {circuit.ports}"
        super().__init__(folder, kit)
        self.circuit = circuit
        self.active = behaviour.active
        self.template = Template(DECK.read_text())

    def clock(self):
        # a latch open high needs an opening edge before its first closing one
        edges = [(400.0, 1)] if self.active else []
        levels = (1 - self.active, self.active, 1 - self.active)
        edges += list(zip(EARLIER_EDGES_PS, levels))
        return edges + [(OPENING_PS, self.active), (CLOSING_PS, 1 - self.active)]

    def run(self, setup_ps: float) -> dict[str, float]:
        falling = CLOSING_PS - setup_ps
        end = CLOSING_PS + SETTLE_PS
        text = self.template.substitute(
            model=self.model, cell=self.circuit.spice.strip(), name=self.circuit.name,
            clock=ramps(self.clock()), data=ramps([(DATA_RISE_PS, 1), (falling, 0)]),
            data_start=f"{falling - RAMP_PS / 2:.4f}p", end=f"{end:.4f}p", last=f"{end - 1:.4f}p")
        return self.simulate(text, ("d_half", "q_end"), "setup")


def independent_setup(bench, low, high):
    """Least setup at which Q ends low and the D-to-Q delay is pushed out by at most 10%."""
    relaxed = bench.run(RELAXED_PS)
    assert "q_half" in relaxed, "Q does not fall in the relaxed run"
    relaxed_delay = relaxed["q_half"] - relaxed["d_half"]
    assert relaxed_delay > 0

    def passes(setup):
        values = bench.run(setup)
        if values["q_end"] > 0.1 * VDD or "q_half" not in values:
            return False
        return values["q_half"] - values["d_half"] <= 1.1 * relaxed_delay

    return bisect(passes, low, high, RESOLUTION_PS)


# latch setup against two earlier cycles

SETUP_CASES = {
    "DHLx1": ("latch", "setup_falling", "CLK+ D+ CLK- CLK+ D- CLK-", (10.0, 18.0)),
    "DLLx1": ("low_latch", "setup_rising", "D+ CLK+ CLK- D- CLK+", (0.0, 8.0)),
}


@pytest.mark.parametrize("cell", sorted(SETUP_CASES))
def test_latch_setup_agrees_with_a_deck_of_two_earlier_cycles(cell, request, tmp_path):
    fixture, timing_type, steps, bracket = SETUP_CASES[cell]
    behaviour = request.getfixturevalue(fixture)
    arc, sequence = arc_sequence(behaviour, timing_type, "fall")
    assert arc.mode == "latch_setup" and written(sequence) == steps
    assert stored_first(behaviour, sequence) == 1

    found, flow_runs = flow_search(behaviour, sequence, arc.mode, bracket, tmp_path / "flow",
                                   f"{cell}_D_{timing_type}_fall")
    bench = LatchBench(tmp_path / "bench", behaviour, kit_paths())
    own = independent_setup(bench, -20.0, 60.0)
    print(f"{cell} D {timing_type} fall: flow {found.offset:.2f} ps in {flow_runs} runs, "
          f"independent {own:.2f} ps in {bench.runs} runs, difference {found.offset - own:+.2f} ps")
    assert abs(found.offset - own) <= 0.5


# latch hold from the weaker start

def test_latch_hold_takes_the_weaker_start(low_latch, tmp_path):
    arc, flow = arc_sequence(low_latch, "hold_rising", "fall")
    assert arc.mode == "latch_hold" and written(flow) == "CLK+ CLK- D+ CLK+ D-"

    # the kept value 1 stored in the earlier closing phase
    kept = Sequence(start=dict(flow.start), steps=[Step("D", 1), Step("CLK", 1), Step("CLK", 0), Step("CLK", 1),
                                                   Step("D", 0)],
                    timed=3, constrained=4, output=flow.output, edge=flow.edge, expect=dict(flow.expect))
    assert (stored_first(low_latch, flow), stored_first(low_latch, kept)) == (0, 1)

    bracket = (-3.0, 5.0)
    weak, weak_runs = flow_search(low_latch, flow, arc.mode, bracket, tmp_path / "flow", "DLLx1_hold_flow")
    strong, strong_runs = flow_search(low_latch, kept, arc.mode, bracket, tmp_path / "kept", "DLLx1_hold_kept")
    print(f"DLLx1 D hold_rising fall: flow start {weak.offset:.2f} ps in {weak_runs} runs, "
          f"kept start {strong.offset:.2f} ps in {strong_runs} runs")
    assert weak.offset >= strong.offset - 0.1


# inputs that must fail

def test_weaker_start_sequence_with_apart_steps_fails(low_latch, tmp_path):
    _, flow = arc_sequence(low_latch, "hold_rising", "fall")
    apart = Sequence(start=dict(flow.start), steps=list(flow.steps), timed=2, constrained=4, output=flow.output,
                     edge=flow.edge, expect=dict(flow.expect))
    kit = kit_paths()
    prober = Prober(Runner(tmp_path, kit.osdi, workers=1), low_latch.circuit, kit.model("TT"), 25.0, VDD, apart,
                    "latch_hold", load_ff=LOAD_FF, name="apart")
    with pytest.raises(HeldaError, match="not adjacent"):
        prober.probe(SLEW_PS, SLEW_PS)(1.0)
