import math
from types import SimpleNamespace

import pytest

from helda.characterise.flow import OPERATING_ABSTOLS, Budget, CellJob, operating_point, source_power
from helda.model import Corner, HeldaError
from helda.spice.runner import Runner, RunResult

VDD = 0.7
SUPPLY_CURRENT = -1e-9          # the operating point's, 700 pW
QUIESCENT_CURRENT = -0.8e-9     # the transient's, 560 pW
TEMPLATES = ("delay_template_7x7", "constraint_template_7x7", "mpw_constraint_template_7x7")


def leakage(fixture_cells, latch, tmp_path, monkeypatch, displaced, off, supply_current=SUPPLY_CURRENT,
            operating=None):
    """Leakage of DHLx1 from stand-in runs. In the quiescent transients Q is moved off toward the other
    rail by `off` of the supply in every state where it should rest at level `displaced`. `operating`
    maps an abstol to the outcome of the operating-point run there ('done', 'off', 'timestep', 'broken');
    every abstol not named is 'done'. Returns the job and its leakage list."""
    runner = Runner(tmp_path / "runs", None, workers=1)
    header = SimpleNamespace(templates=dict.fromkeys(TEMPLATES), thresholds=None)
    job = CellJob(fixture_cells["DHLx1"], latch, [], Corner("tt", "TT", VDD, 25.0), "model.pm", header, runner,
                  Budget(runner, 100), 7, 0, False, 1)
    operating = operating or {}
    state = {}

    # states in turn, so that each stand-in run knows the levels of its own state
    def in_turn(function, items, workers):
        results = []
        for key, config in items:
            state.clear()
            state.update(key)
            results.append(function((key, config)))
        return results

    def run(request):
        values = dict.fromkeys(request.needs, 0.0)
        values["quiescent_current"] = QUIESCENT_CURRENT
        values["default_current"] = SUPPLY_CURRENT
        level = state["Q"]
        shift = off if level == displaced else 0.0
        values["final_q"] = (level + shift if level == 0 else level - shift) * VDD
        return RunResult("done", values, 0.0, 0.0, 0, 1.0, tmp_path / request.name)

    def execute(request):
        abstol = float(request.deck.split("abstol=")[1].split()[0])
        outcome = operating.get(abstol, "done")
        values = dict.fromkeys(request.needs, 0.0)
        # each state its own current, so that the mean is of unequal values
        values["supply_current"] = supply_current * (1 + 0.1 * state["D"])
        values["final_q"] = (1 - state["Q"] if outcome == "off" else state["Q"]) * VDD
        if outcome == "timestep":
            return RunResult("error", {}, 0.0, 0.0, 2, 3.0, tmp_path / request.name,
                             "ngspice reported an error: doAnalyses: OP:  Timestep too small; trouble with node")
        if outcome == "broken":
            return RunResult("error", {}, 0.0, 0.0, 0, 5.0, tmp_path / request.name,
                             "final value final_q was not measured")
        return RunResult("done", values, 0.0, 0.0, 0, 5.0, tmp_path / request.name)

    monkeypatch.setattr(runner, "map", in_turn)
    monkeypatch.setattr(runner, "run", run)
    monkeypatch.setattr(runner, "execute", execute)
    return job, job.leakage()


@pytest.mark.parametrize("displaced", [0, 1])
@pytest.mark.parametrize("off", [0.0, 0.05, 0.099])
def test_output_near_its_rail_settles(fixture_cells, latch, tmp_path, monkeypatch, displaced, off):
    _, results = leakage(fixture_cells, latch, tmp_path, monkeypatch, displaced, off)
    assert len(results) > 2
    assert results[-1][0] is None


@pytest.mark.parametrize("displaced", [0, 1])
@pytest.mark.parametrize("off", [0.101, 0.15, 0.5])
def test_output_off_its_rail_fails(fixture_cells, latch, tmp_path, monkeypatch, displaced, off):
    with pytest.raises(HeldaError, match="settles with Q at"):
        leakage(fixture_cells, latch, tmp_path, monkeypatch, displaced, off)


def test_written_leakage_is_the_operating_point_and_energies_take_the_quiescent_power(
        fixture_cells, latch, tmp_path, monkeypatch):
    job, results = leakage(fixture_cells, latch, tmp_path, monkeypatch, 0, 0.0)
    # D high states draw 10% more at their operating point in the stand-in
    for when, power in results[:-1]:
        high = "!D" not in when
        assert power == pytest.approx(700.0 * (1.1 if high else 1.0)), when
    states = results[:-1]
    assert results[-1][1] == pytest.approx(sum(p for _, p in states) / len(states))
    assert results[-1][1] > 700.0
    assert all(value == pytest.approx(560.0) for value in job.state_quiescent.values())
    assert job.quiescent_mean() == pytest.approx(560.0)
    assert {state["abstol"] for state in job.leakage_states} == {OPERATING_ABSTOLS[0]}
    assert {round(state["default_abstol_pw"], 6) for state in job.leakage_states} == {700.0}


def test_operating_point_steps_to_a_looser_abstol_where_none_of_the_state_is_found(
        fixture_cells, latch, tmp_path, monkeypatch):
    operating = {1e-15: "timestep", 1e-14: "off"}
    job, results = leakage(fixture_cells, latch, tmp_path, monkeypatch, 0, 0.0, operating=operating)
    assert {state["abstol"] for state in job.leakage_states} == {1e-13}
    assert results[0][1] == pytest.approx(700.0 * (1.1 if "!D" not in results[0][0] else 1.0))


def test_an_operating_point_found_nowhere_fails(fixture_cells, latch, tmp_path, monkeypatch):
    operating = {abstol: ("off" if n % 2 else "timestep") for n, abstol in enumerate(OPERATING_ABSTOLS)}
    with pytest.raises(HeldaError, match="found no operating point of the state at abstol 1e-15 A"):
        leakage(fixture_cells, latch, tmp_path, monkeypatch, 0, 0.0, operating=operating)


def test_an_operating_point_run_broken_otherwise_stops_at_once(fixture_cells, latch, tmp_path, monkeypatch):
    with pytest.raises(HeldaError, match="at abstol 1e-15 A ended error: final value"):
        leakage(fixture_cells, latch, tmp_path, monkeypatch, 0, 0.0, operating={1e-15: "broken", 1e-14: "done"})


def test_negative_leakage_fails(fixture_cells, latch, tmp_path, monkeypatch):
    with pytest.raises(HeldaError, match="is negative"):
        leakage(fixture_cells, latch, tmp_path, monkeypatch, 0, 0.0, supply_current=1e-9)


def test_source_power_by_hand():
    # 200 pA from the 0.7 V supply is 140 pW; CLK held high feeds 10 pA of gate leakage, 7 pW more;
    # D held low delivers nothing whatever its current
    values = {"supply_current": -2e-10, "input_current_clk": -1e-11, "input_current_d": -5e-11}
    assert source_power(values, "supply_current", "input_current", {"CLK": 1, "D": 0}, VDD, "x") == \
        pytest.approx(147.0)


@pytest.mark.parametrize("values, match", [
    ({"supply_current": -2e-10, "input_current_clk": -1e-11}, "input_current_d was not measured"),
    ({"input_current_clk": -1e-11, "input_current_d": 0.0}, "supply_current was not measured"),
    ({"supply_current": math.nan, "input_current_clk": 0.0, "input_current_d": 0.0}, "not a number"),
    ({"supply_current": 1e-12, "input_current_clk": 0.0, "input_current_d": 0.0}, "is negative"),
])
def test_source_power_of_a_missing_or_garbled_measure_fails(values, match):
    with pytest.raises(HeldaError, match=match):
        source_power(values, "supply_current", "input_current", {"CLK": 1, "D": 0}, VDD, "x")


def test_operating_point_takes_the_first_abstol_found():
    calls = []

    class Stand:
        def execute(self, request):
            calls.append(request)
            outcome = "error" if request == 1e-15 else "done"
            return RunResult(outcome, {}, 0.0, 0.0, 0, 5.0, "run", "Timestep too small")

    result, abstol = operating_point(Stand(), lambda abstol: abstol, lambda result: "", "x")
    assert abstol == 1e-14 and calls == [1e-15, 1e-14]


def test_quiescent_mean_without_states_fails(fixture_cells, latch, tmp_path):
    runner = Runner(tmp_path / "runs", None, workers=1)
    header = SimpleNamespace(templates=dict.fromkeys(TEMPLATES), thresholds=None)
    job = CellJob(fixture_cells["DHLx1"], latch, [], Corner("tt", "TT", VDD, 25.0), "model.pm", header, runner,
                  Budget(runner, 100), 7, 0, False, 1)
    with pytest.raises(HeldaError, match="no quiescent power"):
        job.quiescent_mean()
