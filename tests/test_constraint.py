import json
import math
from pathlib import Path

import pytest

from helda.characterise.constraint import LIMIT, Probe, Prober, _predict, fill, judge, search
from helda.characterise.flow import coarse_bracket
from helda.model import HeldaError, Sequence, Step
from helda.netlist import kit_paths
from helda.spice.runner import Runner

VDD = 0.7


def ff(mode="ff_setup", end=0.0, glitch=0.0, delay=50.0, second=False):
    return judge(mode, 10.0, vdd=VDD, expect={"QN": 0}, end={"QN": end},
                 glitch=glitch, delay=delay, relaxed=50.0, second_crossing=second)


# pass rule

def test_clean_capture_passes_every_mode():
    for mode in ("ff_setup", "ff_hold", "latch_setup", "latch_hold", "mpw"):
        assert ff(mode).passed, mode


@pytest.mark.parametrize("mode", ["ff_setup", "ff_hold", "latch_setup", "latch_hold", "mpw"])
def test_end_value_limit(mode):
    assert ff(mode, end=0.0699).passed
    assert not ff(mode, end=0.0701).passed
    high = judge(mode, 0.0, vdd=VDD, expect={"Q": 1}, end={"Q": 0.6301}, glitch=0.0,
                 delay=50.0, relaxed=50.0, second_crossing=False)
    low = judge(mode, 0.0, vdd=VDD, expect={"Q": 1}, end={"Q": 0.6299}, glitch=0.0,
                delay=50.0, relaxed=50.0, second_crossing=False)
    assert high.passed and not low.passed


@pytest.mark.parametrize("mode", ["ff_setup", "ff_hold", "latch_hold"])
def test_glitch_limit(mode):
    assert ff(mode, glitch=0.0699).passed
    assert not ff(mode, glitch=0.0701).passed


@pytest.mark.parametrize("mode", ["ff_setup", "ff_hold", "latch_hold"])
def test_glitch_exactly_at_the_limit_passes(mode):
    assert ff(mode, glitch=LIMIT * VDD).passed


@pytest.mark.parametrize("mode", ["ff_setup", "ff_hold", "latch_setup", "latch_hold", "mpw"])
def test_end_value_exactly_at_the_limit_passes(mode):
    assert ff(mode, end=LIMIT * VDD).passed

    # 0.625 V is used because its high end value less the limit is exact in binary
    vdd = 0.625
    end = vdd - LIMIT * vdd
    assert abs(end - vdd) == LIMIT * vdd
    high = judge(mode, 0.0, vdd=vdd, expect={"Q": 1}, end={"Q": end}, glitch=0.0,
                 delay=50.0, relaxed=50.0, second_crossing=False)
    assert high.passed


@pytest.mark.parametrize("mode", ["latch_setup", "mpw"])
def test_glitch_not_judged_where_the_output_moves(mode):
    assert ff(mode, glitch=0.3).passed


@pytest.mark.parametrize("mode", ["ff_setup", "ff_hold", "latch_setup", "mpw"])
def test_pushout_limit(mode):
    inside, past = ff(mode, delay=54.99), ff(mode, delay=55.01)
    assert inside.passed and abs(inside.pushout - 0.0998) < 1e-9
    assert not past.passed and "push-out" in past.reason


def test_latch_hold_ignores_delay():
    probe = judge("latch_hold", -5.0, vdd=VDD, expect={"Q": 0}, end={"Q": 0.01}, glitch=0.01)
    assert probe.passed and probe.pushout is None


@pytest.mark.parametrize("mode", ["ff_setup", "ff_hold", "latch_setup", "mpw"])
def test_missing_exercised_edge_fails(mode):
    probe = ff(mode, delay=None)
    assert not probe.passed and "missing" in probe.reason


def test_second_crossing_fails_flip_flops_only():
    assert not ff("ff_setup", second=True).passed
    assert not ff("ff_hold", second=True).passed
    assert ff("latch_setup", second=True).passed


def test_hold_capture_on_time_but_wrong_end_fails():
    # QN crosses 50% on time and then returns high
    probe = judge("ff_hold", 3.0, vdd=VDD, expect={"QN": 0}, end={"QN": 0.69}, glitch=0.0,
                  delay=49.0, relaxed=50.0, second_crossing=True)
    assert not probe.passed
    assert "QN ends" in probe.reason and "second" in probe.reason
    alone = judge("ff_hold", 3.0, vdd=VDD, expect={"QN": 0}, end={"QN": 0.69}, glitch=0.0,
                  delay=49.0, relaxed=50.0, second_crossing=False)
    assert not alone.passed


@pytest.mark.parametrize("change", [
    {"mode": "unknown_mode"},
    {"end": {}},
    {"end": {"QN": math.nan}},
    {"expect": {}},
    {"expect": {"QN": 2}},
    {"glitch": None},
    {"second_crossing": None},
    {"relaxed": None},
    {"relaxed": 0.0},
    {"delay": math.inf},
    {"vdd": 0.0},
])
def test_garbled_figures_fail(change):
    arguments = dict(mode="ff_setup", offset=1.0, vdd=VDD, expect={"QN": 0}, end={"QN": 0.0},
                     glitch=0.0, delay=50.0, relaxed=50.0, second_crossing=False)
    arguments.update(change)
    with pytest.raises(HeldaError):
        judge(arguments.pop("mode"), arguments.pop("offset"), **arguments)


# search

class EdgeProbe:
    def __init__(self, edge, slope=None):
        self.edge = edge
        self.slope = slope
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        probe = Probe(offset, offset >= self.edge)
        if self.slope is not None:
            probe.pushout = LIMIT + self.slope * (self.edge - offset)
        return probe


@pytest.mark.parametrize("edge", [3.1416, 0.05, 19.97, -7.3])
def test_search_finds_step_edge(edge):
    probe = EdgeProbe(edge)
    found = search(probe, edge - 12.0, edge + 8.0, entry="setup")
    assert found.offset >= edge and found.offset - edge <= 0.1
    assert found.failing < edge and found.offset - found.failing <= 0.1 + 1e-9
    assert found.runs == len(probe.offsets) <= 10
    assert found.bracket == (edge - 12.0, edge + 8.0) and found.widenings == 0


def test_secant_closes_on_linear_pushout():
    probe = EdgeProbe(4.37, slope=0.02)
    found = search(probe, 0.0, 10.0, entry="setup")
    assert found.offset - 4.37 <= 0.1 and found.runs == 4


@pytest.mark.parametrize("edge, widenings", [(-1.0, 1), (-3.5, 2), (12.0, 3), (30.0, 4)])
def test_agreeing_ends_are_widened(edge, widenings):
    probe = EdgeProbe(edge)
    found = search(probe, 0.0, 2.0, entry="setup")
    assert found.widenings == widenings
    assert 0.0 <= found.offset - edge <= 0.1
    assert found.runs == len(probe.offsets) <= 2 + widenings + 8


@pytest.mark.parametrize("edge, outcome", [(100.0, "fail"), (-100.0, "pass")])
def test_widening_stops_after_four_and_names_the_entry(edge, outcome):
    probe = EdgeProbe(edge)
    with pytest.raises(HeldaError, match=rf"DFFHQNx1 setup at \(5, 10\).*{outcome}.*4 widenings"):
        search(probe, 0.0, 2.0, entry="DFFHQNx1 setup at (5, 10)")
    assert len(probe.offsets) == 6


def test_probe_error_propagates():
    def probe(offset):
        raise HeldaError("ngspice run: deck rejected")
    with pytest.raises(HeldaError, match="deck rejected"):
        search(probe, 0.0, 1.0, entry="setup")


def test_falling_outcome_fails():
    with pytest.raises(HeldaError, match="does not rise"):
        search(lambda offset: Probe(offset, offset < 5.0), 0.0, 10.0, entry="setup")


def test_bracket_too_wide_for_eight_runs_fails():
    with pytest.raises(HeldaError, match="still wider"):
        search(EdgeProbe(13.3), 0.0, 100.0, entry="setup")


@pytest.mark.parametrize("low, high", [(2.0, 2.0), (3.0, 1.0), (math.nan, 1.0)])
def test_bad_bracket_fails(low, high):
    with pytest.raises(HeldaError):
        search(EdgeProbe(0.0), low, high, entry="setup")


@pytest.mark.parametrize("low, high", [(3.0, 1.0), (1.0, -3.0)])
def test_inverted_bracket_is_named_low_end_first(low, high):
    with pytest.raises(HeldaError) as caught:
        search(EdgeProbe(0.0), low, high, entry="setup")
    assert str(caught.value) == f"setup: bracket ({low}, {high}) is not an interval"


# table fill

INDEX = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def surface(i, j):
    return 6.0 + 0.09 * INDEX[i] - 0.05 * INDEX[j] + 3.0 * math.log(INDEX[i] / 5.0)


@pytest.mark.parametrize("slope", [None, 0.02])
def test_fill_seeds_from_neighbours(slope):
    probes = {}

    def entry(i, j):
        probes[i, j] = EdgeProbe(surface(i, j), slope)
        return probes[i, j]

    table = fill(entry, INDEX, INDEX, (0.0, 20.0), name="setup_rising")
    for i in range(7):
        for j in range(7):
            assert 0.0 <= table.values[i][j] - surface(i, j) <= 0.1
            assert table.runs[i][j] == len(probes[i, j].offsets)
    assert table.mean_runs <= 6.0


@pytest.mark.parametrize("values", [[[0.0, 1.0], [5.0, None]], [[0.0, 5.0], [1.0, None]]])
def test_plane_spread_is_the_larger_neighbour_step(values):
    guess, spread = _predict(values, INDEX[:2], INDEX[:2], 1, 1)
    assert guess == 6.0
    assert spread == 5.0


@pytest.mark.parametrize("values", [[[5.0, 4.0], [0.0, None]], [[5.0, 0.0], [4.0, None]]])
def test_plane_spread_counts_falling_steps(values):
    guess, spread = _predict(values, INDEX[:2], INDEX[:2], 1, 1)
    assert guess == -1.0
    assert spread == 5.0


# ngspice, TT 0.7 V 25 C, 20 ps slews on both pins

SEQUENCES = json.loads((Path(__file__).parent / "cases" / "constraint" / "sequences.json").read_text())


@pytest.mark.parametrize("arc", sorted(SEQUENCES))
def test_ngspice_edge(arc, fixture_cells, tmp_path):
    case = SEQUENCES[arc]
    sequence = Sequence(start=case["start"], steps=[Step(pin, value) for pin, value in case["steps"]],
                        timed=case["timed"], output=case["output"], edge=case["edge"],
                        constrained=case["constrained"], expect=case["expect"],
                        measure_from=case.get("measure_from"))
    kit = kit_paths()
    runner = Runner(tmp_path, kit.osdi, workers=1)
    prober = Prober(runner, fixture_cells[case["cell"]], kit.model("TT"), 25.0, 0.7, sequence,
                    case["mode"], load_ff=0.72, name=arc.replace(" ", "_"))
    probe = prober.probe(20.0, 20.0)

    found = search(probe, *case["bracket"], entry=arc)
    assert found.runs <= 10 and prober.runs == found.runs + 1
    assert found.offset - found.failing <= 0.1 + 1e-9

    # both sides of the edge, read from the waveform measures
    inside, outside = probe(found.offset), probe(found.offset - 0.1)
    assert inside.passed and abs(inside.end[case["output"]] - 0.7 * case["expect"][case["output"]]) < 0.07
    assert 0.0 <= inside.pushout <= LIMIT
    assert not outside.passed
    assert outside.pushout is None or outside.pushout > LIMIT


# first bracket from the solver

def test_solver_bracket_is_widened_by_its_bound():
    from helda.characterise.flow import SOLVER_WIDEN_PS, solver_bracket

    assert solver_bracket(10.0, 11.6, pulse=False) == (10.8 - SOLVER_WIDEN_PS, 10.8 + SOLVER_WIDEN_PS)
    assert solver_bracket(-20.0, -18.4, pulse=False) == pytest.approx((-22.2, -16.2))
    assert solver_bracket(1.0, 2.6, pulse=True) == (0.5, 1.8 + SOLVER_WIDEN_PS)
    for garbled in ((5.0, 5.0), (6.0, 5.0), (float("nan"), 5.0)):
        with pytest.raises(HeldaError):
            solver_bracket(*garbled, pulse=False)


@pytest.mark.parametrize("miss", [-7.5, 2.9, 3.1, 11.0])
def test_solver_bracket_off_by_more_than_its_width_still_finds_ngspice(miss):
    from helda.characterise.flow import solver_bracket

    # the solver's boundary lies miss ps from the one that ngspice gives
    edge = 14.27
    estimate = edge + miss
    probe = EdgeProbe(edge)
    found = search(probe, *solver_bracket(estimate - 0.8, estimate + 0.8, pulse=False), entry="setup")
    assert 0.0 <= found.offset - edge <= 0.1
    assert (found.widenings > 0) == (abs(miss) > 3.0)


# coarse bracket of a first entry

def threshold_probe(threshold: float):
    offsets = []

    def probe(offset):
        offsets.append(offset)
        return Probe(offset=offset, passed=offset >= threshold)

    return probe, offsets


@pytest.mark.parametrize("threshold", [-299.0, 123.4, 599.5])
def test_coarse_bracket_is_handed_on_at_its_resolution(threshold):
    probe, offsets = threshold_probe(threshold)
    low, high, runs = coarse_bracket(probe, -300.0, 600.0, "case")

    assert low < threshold <= high
    # 900 ps halved ten times is 0.88 ps, the first width within the 1.6 ps of the manual
    assert high - low == pytest.approx(900.0 / 2 ** 10)
    assert runs == len(offsets) == 12


def test_coarse_bracket_without_a_failing_end_fails():
    probe, _ = threshold_probe(-1000.0)
    with pytest.raises(HeldaError, match="passes even at"):
        coarse_bracket(probe, -300.0, 600.0, "case")


def test_coarse_bracket_without_a_passing_end_fails():
    probe, _ = threshold_probe(1000.0)
    with pytest.raises(HeldaError, match="fails even at the relaxed offset"):
        coarse_bracket(probe, -300.0, 600.0, "case")


def test_coarse_bracket_past_its_run_cap_fails():
    probe, _ = threshold_probe(10.0)
    # 1801 ps needs eleven halvings, one more than the cap of twelve runs leaves
    with pytest.raises(HeldaError, match="still .* wide after 12 runs"):
        coarse_bracket(probe, -1201.0, 600.0, "case")
