import json
import subprocess
from pathlib import Path

import pytest

from helda.checks.bench import Brackets, CellBench, _median_time, _medians, _report, commit_state
from helda.config import load
from helda.model import HeldaError
import helda.checks.bench

ROOT = Path(__file__).resolve().parent.parent


def test_runs_per_entry():
    assert Brackets(entries=4, fill_runs=10, bracket_runs=3, solver_runs=2).per_entry == 3.25
    with pytest.raises(HeldaError):
        Brackets(entries=0, fill_runs=10, bracket_runs=3).per_entry


def test_solver_over_ngspice():
    assert CellBench("DFFHQNx1", ngspice_seconds=0.8, solver_seconds=0.2).ratio == pytest.approx(0.25)


# timer

def test_median_time_from_fixed_clock_readings(monkeypatch):
    # durations 9, 2, 3, 1 and 8 s, so the median differs from the mean, the first and the last
    readings = iter([100.0, 109.0, 200.0, 202.0, 300.0, 303.0, 400.0, 401.0, 500.0, 508.0])
    monkeypatch.setattr(helda.checks.bench.time, "perf_counter", lambda: next(readings))
    calls = []
    assert _median_time(lambda: calls.append(1), 5) == 3.0
    assert len(calls) == 5
    assert next(readings, None) is None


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
    text = _report(config, config.corners[0], results, {"constraint": 0.25, "delay": 0.125}, 4,
                   "commit abc1234 on 2025-01-02")

    assert "`helda bench config/ci_sample.toml` (`make bench`) at commit abc1234 on 2025-01-02" in text
    flop, latch = columns(text, "DFFHQNx1"), columns(text, "DHLx1")
    assert flop["solver over ngspice"] == "0.25"
    assert flop["ngspice runs per entry, solver bracket"] == "6.50"
    assert flop["ngspice runs per entry, bisection bracket"] == "8.50"
    assert flop["solver runs for the brackets"] == "3"
    assert latch["solver over ngspice"] == "0.80"
    assert latch["ngspice runs per entry, solver bracket"] == "4.00"
    assert latch["ngspice runs per entry, bisection bracket"] == "5.50"


def test_report_keeps_the_medians_without_a_run_guard():
    config = load(ROOT / "config" / "ci_sample.toml")
    text = _report(config, config.corners[0], [CellBench("DHLx1", 0.5, 0.4, Brackets(8, 30, 2, 2),
                                                         Brackets(8, 30, 14, 0))],
                   {"delay": 0.125, "constraint": 0.25}, 4, "commit x")
    assert "| constraint | 0.250 |" in text and "| delay | 0.125 |" in text
    assert text.index("| constraint |") < text.index("| delay |")
    assert "They set no run guard and no largest step." in text
    assert "bench.json" not in text


def test_report_rows_do_not_follow_the_order_of_the_cells():
    config = load(ROOT / "config" / "ci_sample.toml")
    results = [CellBench("DFFHQNx1", 0.8, 0.2, Brackets(10, 60, 5, 3), Brackets(10, 60, 25, 0)),
               CellBench("DHLx1", 0.5, 0.4, Brackets(8, 30, 2, 2), Brackets(8, 30, 14, 0))]
    medians = {"constraint": 0.25, "delay": 0.125}
    texts = [_report(config, config.corners[0], ordered, dict(sorted(medians.items(), reverse=reverse)), 4, "commit x")
             for ordered, reverse in ((results, False), (results[::-1], True))]
    assert texts[0] == texts[1]
    assert texts[0].index("| DFFHQNx1 |") < texts[0].index("| DHLx1 |")


# commit of the run

def fake_git(monkeypatch, commit, status):
    def run(args, **kw):
        reply = commit if args[1] == "rev-parse" else status
        if isinstance(reply, BaseException):
            raise reply
        code, text = reply
        return subprocess.CompletedProcess(args, code, text, "")

    monkeypatch.setattr(helda.checks.bench.subprocess, "run", run)


@pytest.mark.parametrize("commit, status, state", [
    ((0, "abc1234\n"), (0, ""), "commit abc1234"),
    ((0, "abc1234\n"), (0, " M helda/bench.py\n"), "commit abc1234 with uncommitted changes"),
    ((0, "abc1234\n"), (128, ""), "commit abc1234 (git could not tell whether it had uncommitted changes)"),
    ((128, ""), (128, ""), "an unknown commit (git could not name it)"),
    ((0, ""), (0, ""), "an unknown commit (git could not name it)"),
    (FileNotFoundError("git"), FileNotFoundError("git"), "an unknown commit (git could not name it)"),
    (subprocess.TimeoutExpired("git", 30), (0, ""), "an unknown commit (git could not name it)"),
])
def test_commit_state(monkeypatch, commit, status, state):
    fake_git(monkeypatch, commit, status)
    assert commit_state() == state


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
