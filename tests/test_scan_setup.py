import math
from pathlib import Path
from string import Template

import pytest

from conftest import RAMP_PS, DeckBench, bisect, measured, ramps
from helda.characterise.constraint import Prober, search
from helda.characterise.flow import CONSTRAINT_LOAD_FF, RELAXED_PS, expected_delay
from helda.netlist import kit_paths, read_cells
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance
from helda.spice.runner import Runner

VDD = 0.7
SLEW_PS = 20.0
CELL = "SDFHx1"
PORTS = ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]
DECK = Path(__file__).parent / "cases" / "scan" / "se_setup.sp"
SIDE_INPUTS = ((("D", 1), ("SI", 0)),)

# QN after the tested CLK rise, by the SE edge before it
QN_LEVEL = {"rise": 1, "fall": 0}

# independent deck, 50% points in ps
DATA_RISE_PS = 100.0
SCAN_RISE_PS = 150.0
EARLIER_RISE_PS = 300.0
EARLIER_FALL_PS = 550.0
HELD_FROM_PS = 650.0
TESTED_PS = 1000.0
END_PS = 1400.0
OWN_RELAXED_PS = 300.0
OWN_BRACKET = (0.0, 80.0)
# halvings of the 80 ps bracket down to 0.1 ps
BISECTIONS = 10


@pytest.fixture(scope="module")
def scan_flop():
    circuit = read_cells(kit_paths().netlist, [CELL])[CELL]
    return recognise(circuit, stored_resistance("TT"))


def written(sequence):
    return sequence.written()


def scan_enable_sequence(behaviour, edge):
    arc = next(a for a in discover(behaviour) if (a.pin, a.related_pin, a.timing_type) == ("SE", "CLK", "setup_rising"))
    matching = [each for each in arc.groups(edge) if each.vectors == SIDE_INPUTS]
    assert len(matching) == 1, f"SE {edge} has {len(matching)} groups with D=1 SI=0"
    return arc, matching[0]


class ScanBench(DeckBench):
    """SDFHx1 in its own deck: SE moves before the second CLK rise and selects D (high) or SI (low)."""

    def __init__(self, folder: Path, circuit, kit):
        assert circuit.ports == PORTS, f"{circuit.name} ports {circuit.ports}"
        super().__init__(folder, kit)
        self.circuit = circuit
        self.template = Template(DECK.read_text())

    def run(self, edge: str, setup_ps: float) -> dict[str, float]:
        moving = TESTED_PS - setup_ps
        scan = [(moving, 1)] if edge == "rise" else [(SCAN_RISE_PS, 1), (moving, 0)]
        clock = [(EARLIER_RISE_PS, 1), (EARLIER_FALL_PS, 0), (TESTED_PS, 1)]
        level = QN_LEVEL[edge]
        text = self.template.substitute(
            model=self.model, cell=self.circuit.spice.strip(), clk=ramps(clock), se=ramps(scan),
            data=ramps([(DATA_RISE_PS, 1)]), held=f"{HELD_FROM_PS:.4f}p",
            clk_start=f"{TESTED_PS - RAMP_PS / 2:.4f}p", edge="rise" if level else "fall",
            end=f"{END_PS:.4f}p", last=f"{END_PS - 1:.4f}p")
        values = self.simulate(text, ("qn_held_min", "qn_held_max", "clk_half", "qn_end"), f"se_{edge}")

        # the earlier cycle must have stored the opposite level, and the SE edge must not reach QN
        rail = (1 - level) * VDD
        moved = max(abs(values["qn_held_min"] - rail), abs(values["qn_held_max"] - rail))
        assert moved <= 0.1 * VDD, f"QN leaves {rail:g} V by {moved:.3f} V before the tested CLK rise"
        return values


def own_delay(values):
    """CLK-to-QN delay in ps, or None when QN makes no 50% crossing after the tested CLK rise."""
    if "qn_half" not in values:
        return None
    for name in ("clk_half", "qn_half", "qn_last"):
        assert name in values and math.isfinite(values[name]), f"no {name}"
    return (values["qn_half"] - values["clk_half"]) * 1e12


def own_verdict(values, edge, relaxed_delay):
    level = QN_LEVEL[edge]
    assert math.isfinite(values["qn_end"]), "no qn_end"
    if abs(values["qn_end"] - level * VDD) > 0.1 * VDD:
        return False
    delay = own_delay(values)
    if delay is None:
        return False

    # a later crossing than the first one means QN turned back at least once
    if (values["qn_last"] - values["qn_half"]) * 1e12 > 1e-3:
        return False
    return delay <= 1.1 * relaxed_delay


def independent_setup(bench, edge):
    relaxed_delay = own_delay(bench.run(edge, OWN_RELAXED_PS))
    assert relaxed_delay is not None, f"QN does not switch at a {OWN_RELAXED_PS:g} ps setup"
    assert relaxed_delay > 0

    def passes(setup):
        return own_verdict(bench.run(edge, setup), edge, relaxed_delay)

    return bisect(passes, *OWN_BRACKET)


# SE setup against the flow's search

@pytest.mark.parametrize("edge, steps, bracket", [
    ("rise", "D+ CLK+ CLK- SE+ CLK+", (24.0, 30.0)),
    ("fall", "CLK+ CLK- SE+ D+ SE- CLK+", (34.0, 40.0)),
])
def test_scan_enable_setup_agrees_with_independent_bisection(edge, steps, bracket, scan_flop, tmp_path):
    arc, sequence = scan_enable_sequence(scan_flop, edge)
    assert arc.mode == "ff_setup" and written(sequence) == steps
    assert sequence.output == "QN" and sequence.expect == {"QN": QN_LEVEL[edge]}
    kit = kit_paths()

    name = f"{CELL} SE setup_rising {edge} D1SI0"
    prober = Prober(Runner(tmp_path / "flow", kit.osdi, workers=1), scan_flop.circuit, kit.model("TT"), 25.0, VDD,
                    sequence, arc.mode, load_ff=CONSTRAINT_LOAD_FF, name=f"sdfh_se_{edge}", relaxed_ps=RELAXED_PS,
                    expected_delay_ps=expected_delay(SLEW_PS, CONSTRAINT_LOAD_FF, VDD))
    found = search(prober.probe(SLEW_PS, SLEW_PS), *bracket, entry=name)
    assert found.runs <= 10 and prober.runs == found.runs + 1

    bench = ScanBench(tmp_path / "bench", scan_flop.circuit, kit)
    own = independent_setup(bench, edge)
    print(f"{name}: flow {found.offset:.2f} ps in {prober.runs} runs, independent {own:.2f} ps in "
          f"{bench.runs} runs, difference {found.offset - own:+.2f} ps")
    assert bench.runs <= 1 + 2 + BISECTIONS
    assert abs(found.offset - own) <= 3.0, f"flow {found.offset:.2f} ps, independent bisection {own:.2f} ps"


# the independent judgement at its limits

def values_of(end=0.7, delay=50.0, last=None, edge="rise"):
    clock = TESTED_PS * 1e-12
    values = {"clk_half": clock, "qn_end": end if edge == "rise" else VDD - end}
    if delay is not None:
        values["qn_half"] = clock + delay * 1e-12
        values["qn_last"] = values["qn_half"] if last is None else clock + last * 1e-12
    return values


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_own_end_value_limit(edge):
    assert own_verdict(values_of(end=VDD - 0.0699, edge=edge), edge, 50.0)
    assert not own_verdict(values_of(end=VDD - 0.0701, edge=edge), edge, 50.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_own_pushout_limit(edge):
    assert own_verdict(values_of(delay=54.99, edge=edge), edge, 50.0)
    assert not own_verdict(values_of(delay=55.01, edge=edge), edge, 50.0)


def test_own_second_crossing_fails():
    assert own_verdict(values_of(delay=50.0, last=50.0005), "rise", 50.0)
    assert not own_verdict(values_of(delay=50.0, last=50.002), "rise", 50.0)
    assert not own_verdict(values_of(delay=50.0, last=180.0), "rise", 50.0)


def test_own_missing_crossing_fails():
    assert not own_verdict(values_of(delay=None), "rise", 50.0)


@pytest.mark.parametrize("change", [
    {"qn_half": math.nan},
    {"qn_last": math.inf},
    {"clk_half": math.nan},
    {"qn_end": math.nan},
])
def test_own_garbled_measure_fails(change):
    values = values_of()
    values.update(change)
    with pytest.raises(AssertionError):
        own_verdict(values, "rise", 50.0)


def test_own_crossing_without_its_last_fails():
    values = values_of()
    del values["qn_last"]
    with pytest.raises(AssertionError, match="no qn_last"):
        own_verdict(values, "rise", 50.0)


def test_printed_measures_missing_or_failed_fail():
    text = "qn_end = 6.99e-01\nqn_half failed\nclk_half = nan\n"
    assert measured(text, ("qn_end",))["qn_end"] == pytest.approx(0.699)
    for name in ("qn_half", "clk_half", "qn_held_min"):
        with pytest.raises(AssertionError, match=f"no {name}"):
            measured(text, (name,))


def test_bench_of_another_cell_fails(tmp_path):
    other = read_cells(kit_paths().netlist, ["DFFHQNx1"])["DFFHQNx1"]
    with pytest.raises(AssertionError, match="ports"):
        ScanBench(tmp_path / "bench", other, kit_paths())
