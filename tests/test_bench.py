import json
from pathlib import Path

import pytest

from helda.bench import Brackets, CellBench, _medians, _report
from helda.config import load
from helda.model import HeldaError

ROOT = Path(__file__).resolve().parent.parent


def test_runs_per_entry():
    assert Brackets(entries=4, fill_runs=10, bracket_runs=3, solver_runs=2).per_entry == 3.25
    with pytest.raises(HeldaError):
        Brackets(entries=0, fill_runs=10, bracket_runs=3).per_entry


def test_solver_over_ngspice():
    assert CellBench("DFFHQNx1", ngspice_seconds=0.8, solver_seconds=0.2).ratio == pytest.approx(0.25)


# report

def columns(text, cell):
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("| cell |"))
    names = [name.strip() for name in header.strip("|").split("|")]
    rows = [line for line in lines if line.startswith(f"| {cell} |")]
    assert len(rows) == 1, f"{cell} has {len(rows)} rows"
    return dict(zip(names, (value.strip() for value in rows[0].strip("|").split("|"))))


def test_report_rows():
    config = load(ROOT / "config" / "ci_sample.toml")
    results = [CellBench("DFFHQNx1", 0.8, 0.2, Brackets(10, 60, 5, 3), Brackets(10, 60, 25, 0)),
               CellBench("DHLx1", 0.5, 0.4, Brackets(8, 30, 2, 2), Brackets(8, 30, 14, 0))]
    text = _report(config, config.corners[0], results, {"constraint": 0.25, "delay": 0.125}, 4)

    assert "`helda bench config/ci_sample.toml`" in text
    flop, latch = columns(text, "DFFHQNx1"), columns(text, "DHLx1")
    assert flop["solver over ngspice"] == "0.25"
    assert flop["ngspice runs per entry, solver bracket"] == "6.50"
    assert flop["ngspice runs per entry, bisection bracket"] == "8.50"
    assert flop["solver runs for the brackets"] == "3"
    assert latch["solver over ngspice"] == "0.80"
    assert latch["ngspice runs per entry, solver bracket"] == "4.00"
    assert latch["ngspice runs per entry, bisection bracket"] == "5.50"


# ledger medians

def ledger(folder, rows):
    folder.mkdir(parents=True)
    lines = [json.dumps({"name": f"run_{number}", "kind": kind, "outcome": outcome, "cpu_seconds": seconds,
                         "wall_seconds": seconds, "reruns": 0, "max_step_ps": 5.0})
             for number, (kind, outcome, seconds) in enumerate(rows)]
    (folder / "ledger.jsonl").write_text("\n".join(lines) + "\n")


def test_medians_by_kind(tmp_path):
    ledger(tmp_path / "solver" / "tt", [("constraint", "done", 1.0), ("constraint", "no_switch", 9.0),
                                        ("constraint", "error", 50.0), ("delay", "done", 0.2)])
    ledger(tmp_path / "bisection" / "tt", [("constraint", "done", 2.0), ("delay", "done", 0.3),
                                           ("delay", "done", 1.0), ("delay", "stall", 40.0)])
    assert _medians(tmp_path) == {"constraint": 2.0, "delay": 0.3}


def test_medians_need_a_finished_run(tmp_path):
    ledger(tmp_path / "timing" / "tt", [("delay", "error", 0.4), ("delay", "stall", 120.0)])
    with pytest.raises(HeldaError, match="no finished runs"):
        _medians(tmp_path)
    with pytest.raises(HeldaError, match="no finished runs"):
        _medians(tmp_path / "nothing")
