from types import SimpleNamespace

import pytest

from helda.characterise.flow import Budget, CellJob
from helda.model import Corner, HeldaError
from helda.spice.runner import Runner, RunResult

VDD = 0.7
SUPPLY_CURRENT = -1e-9
TEMPLATES = ("delay_template_7x7", "constraint_template_7x7", "mpw_constraint_template_7x7")


def leakage(fixture_cells, latch, tmp_path, monkeypatch, displaced, off, supply_current=SUPPLY_CURRENT):
    """Leakage of DHLx1 from stand-in runs, Q being moved off toward the other rail by off of the supply
    in every state where it should rest at level displaced."""
    runner = Runner(tmp_path / "runs", None, workers=1)
    header = SimpleNamespace(templates=dict.fromkeys(TEMPLATES), thresholds=None)
    job = CellJob(fixture_cells["DHLx1"], latch, [], Corner("tt", "TT", VDD, 25.0), "model.pm", header, runner,
                  Budget(runner, 100), 7, 0, False, 1)

    # states in turn, so that each stand-in run knows the levels of its own state
    state = {}

    def in_turn(function, items, workers):
        results = []
        for key, config in items:
            state.update(key)
            results.append(function((key, config)))
        return results

    def run(request):
        values = dict.fromkeys(request.needs, 0.0)
        values["supply_current"] = supply_current
        level = state["Q"]
        shift = off if level == displaced else 0.0
        values["final_q"] = (level + shift if level == 0 else level - shift) * VDD
        return RunResult("done", values, 0.0, 0.0, 0, 1.0, tmp_path / request.name)

    monkeypatch.setattr(runner, "map", in_turn)
    monkeypatch.setattr(runner, "run", run)
    return job.leakage()


@pytest.mark.parametrize("displaced", [0, 1])
@pytest.mark.parametrize("off", [0.0, 0.05, 0.099])
def test_output_near_its_rail_settles(fixture_cells, latch, tmp_path, monkeypatch, displaced, off):
    results = leakage(fixture_cells, latch, tmp_path, monkeypatch, displaced, off)
    assert len(results) > 2
    assert results[-1][0] is None
    for _, power in results:
        assert power == pytest.approx(-SUPPLY_CURRENT * VDD * 1e12)


@pytest.mark.parametrize("displaced", [0, 1])
@pytest.mark.parametrize("off", [0.101, 0.15, 0.5])
def test_output_off_its_rail_fails(fixture_cells, latch, tmp_path, monkeypatch, displaced, off):
    with pytest.raises(HeldaError, match="settles with Q at"):
        leakage(fixture_cells, latch, tmp_path, monkeypatch, displaced, off)


def test_negative_leakage_fails(fixture_cells, latch, tmp_path, monkeypatch):
    with pytest.raises(HeldaError, match="is negative"):
        leakage(fixture_cells, latch, tmp_path, monkeypatch, 0, 0.0, supply_current=1e-9)
