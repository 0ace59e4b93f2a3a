import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from helda.model import HeldaError
from helda.spice.runner import (
    GUARD_SECONDS, KINDS, RunRequest, Runner, available_cores, classify, count_runs, cpu_time, fresh_run_folder,
    parse_output, read_ledger, time_points)

CASES = Path(__file__).parent / "cases" / "runner"
TRAN = ".tran 1p 1n 0 {max_step}\n"


def osdi_path():
    path = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return path if path.is_file() else None


def stub(tmp_path, name):
    target = tmp_path / name
    shutil.copy(CASES / name, target)
    target.chmod(0o755)
    return str(target)


def replay(lines, exit_code=0, sleep=None):
    text = "replayed deck\n" + TRAN
    if sleep is not None:
        text += f"*sleep {sleep}\n"
    text += "".join(f"*out {line}\n" for line in lines)
    if exit_code:
        text += f"*exit {exit_code}\n"
    return text


def measures(**values):
    lines = ["  Measurements for Transient Analysis"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    lines.append("Total analysis time (seconds) = 0.25")
    return lines


# real ngspice

def test_rc_step_matches_hand_value(tmp_path):
    runner = Runner(tmp_path, osdi_path())
    request = RunRequest("constraint", (CASES / "rc_step.sp").read_text(), "rc_step",
                         needs=["tdel"], finals={"vend": 1.0})
    result = runner.run(request)

    assert result.outcome == "done"
    assert result.reruns == 0 and result.max_step_ps == 5.0
    assert result.values["tdel"] == pytest.approx(math.log(2) * 1e3 * 100e-15, rel=0.01)
    assert "never" not in result.values

    folder = tmp_path / "rc_step"
    assert ".tran 1p 1n 0 5p" in (folder / "deck.sp").read_text()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "ngspice.out").exists()
    assert count_runs(tmp_path) == 1
    assert result.points > 0 and read_ledger(tmp_path)[0]["points"] == result.points


def test_quiet_output_did_not_switch(tmp_path):
    runner = Runner(tmp_path, osdi_path())
    request = RunRequest("probe", (CASES / "rc_quiet.sp").read_text(), "quiet",
                         needs=["tdel"], finals={"vend": 1.0}, switch=("vend", 0.0, 1.0))
    result = runner.run(request)
    assert result.outcome == "no_switch"
    assert "tdel" not in result.values
    assert read_ledger(tmp_path)[0]["outcome"] == "no_switch"


def test_rejected_deck_names_folder(tmp_path):
    runner = Runner(tmp_path, osdi_path())
    request = RunRequest("delay", (CASES / "rc_syntax.sp").read_text(), "syntax", needs=["tdel"])
    with pytest.raises(HeldaError, match=str(tmp_path / "syntax")):
        runner.run(request)
    assert read_ledger(tmp_path)[0]["outcome"] == "error"


def test_missing_need_is_error(tmp_path):
    runner = Runner(tmp_path, osdi_path())
    request = RunRequest("delay", (CASES / "rc_step.sp").read_text(), "never", needs=["tdel", "never"])
    with pytest.raises(HeldaError, match="never"):
        runner.run(request)


def test_final_between_rails_is_error(tmp_path):
    runner = Runner(tmp_path, osdi_path())
    request = RunRequest("delay", (CASES / "rc_step.sp").read_text(), "mid",
                         needs=["tdel"], finals={"vtau": 1.0})
    with pytest.raises(HeldaError, match="between the rails"):
        runner.run(request)


# outcome rules

@pytest.mark.parametrize("value, outcome", [
    (0.0699, "done"), (0.0701, "error"), (0.6301, "done"), (0.6299, "error"),
])
def test_final_rail_boundary(tmp_path, value, outcome):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    request = RunRequest("delay", replay(measures(tdel=1e-11, vend=value)), "final",
                         needs=["tdel"], finals={"vend": 0.7})
    assert runner.execute(request).outcome == outcome


@pytest.mark.parametrize("start, value, outcome", [
    (0.0, 0.0699, "no_switch"), (0.0, 0.0701, "error"),
    (0.7, 0.6301, "no_switch"), (0.7, 0.6299, "error"),
    (0.0, 0.7, "error"), (0.7, 0.0, "error"),
])
def test_switch_boundary(tmp_path, start, value, outcome):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    request = RunRequest("constraint", replay(measures(vend=value)), "switch",
                         needs=["tdel"], switch=("vend", start, 0.7))
    assert runner.execute(request).outcome == outcome


def test_switched_with_needs_is_done(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    request = RunRequest("constraint", replay(measures(tdel=2e-11, vend=0.7)), "switched",
                         needs=["tdel"], finals={"vend": 0.7}, switch=("vend", 0.0, 0.7))
    result = runner.run(request)
    assert result.outcome == "done"
    assert result.values == {"tdel": 2e-11, "vend": 0.7}
    assert result.cpu_seconds == 0.25


def test_missing_switch_value_is_error():
    request = RunRequest("probe", TRAN, "x", switch=("vend", 0.0, 0.7))
    assert classify(request, 0, "\n".join(measures(tdel=1e-11)))[0] == "error"


def test_missing_final_is_error():
    request = RunRequest("probe", TRAN, "x", finals={"vend": 0.7})
    assert classify(request, 0, "\n".join(measures(tdel=1e-11)))[0] == "error"


def test_nonzero_exit_is_error(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    request = RunRequest("delay", replay(measures(tdel=1e-11), exit_code=1), "exit", needs=["tdel"])
    with pytest.raises(HeldaError, match="status 1"):
        runner.run(request)


@pytest.mark.parametrize("line", [
    "Error on line 5 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "run simulation(s) aborted",
    "stopped with error: singular matrix",
    "Error: measure  tdel  trig(TARG) : no such vector as 'v(nonode)'",
])
def test_error_lines(line):
    text = "\n".join(measures(tdel=1e-11) + [line])
    request = RunRequest("delay", TRAN, "x", needs=["tdel"])
    assert classify(request, 0, text)[0] == "error"


def test_failed_measure_is_missing():
    text = "\n".join(measures(tdel=1e-11, vend=0.0) + [
        "Error: measure  tdel  trig(TARG) : out of interval",
        " .meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1 failed!",
    ])
    values, errors = parse_output(text)
    assert values == {"vend": 0.0}
    assert errors == []


@pytest.mark.parametrize("line", ["tdel                =  nan", "tdel                =  garbage"])
def test_garbled_value_is_missing(line):
    text = "\n".join(["  Measurements for Transient Analysis", line])
    request = RunRequest("delay", TRAN, "x", needs=["tdel"])
    assert classify(request, 0, text)[0] == "error"


def test_values_only_from_measure_section():
    text = "\n".join(["vdd = 0.7"] + measures(tdel=1e-11) + ["Stack = 0 bytes."])
    assert parse_output(text)[0] == {"tdel": 1e-11}


def test_cpu_time_lines():
    assert cpu_time("Total analysis time (seconds) = 1.25\n") == 1.25
    assert cpu_time("Total CPU time (seconds) = 2.5\n") == 2.5
    assert cpu_time("no timing here\n") is None


def test_cpu_falls_back_to_wall(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    lines = ["  Measurements for Transient Analysis", "tdel = 1e-11"]
    result = runner.run(RunRequest("delay", replay(lines, sleep=0.2), "wall", needs=["tdel"]))
    assert result.cpu_seconds == result.wall_seconds >= 0.2


# guard and reruns

def test_run_past_its_guard_is_an_error_without_a_rerun(tmp_path):
    runner = Runner(tmp_path / "runs", None, ngspice=stub(tmp_path, "stall.sh"), guard_seconds=0.5,
                    store=tmp_path / "reuse")
    request = RunRequest("constraint", "stalling deck\n.tran 1p 2n 0 {max_step} uic\n", "stall", needs=["tdel"])
    folder = tmp_path / "runs" / "stall"
    with pytest.raises(HeldaError, match=rf"^ngspice run {folder}: hung past its wall guard of 0\.5 s "
                                         r"at a largest step of 5p and no value was recorded$"):
        runner.run(request)

    assert runner.started == 1
    assert (folder / "attempts.log").read_text().splitlines() == [".tran 1p 2n 0 5p uic"]
    [row] = read_ledger(tmp_path / "runs")
    assert (row["outcome"], row["reruns"], row["max_step_ps"], row["points"]) == ("stall", 0, 5.0, None)
    assert list((tmp_path / "reuse").rglob("*.json")) == []


def test_slow_run_inside_its_guard_is_waited_for(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"), guard_seconds=2)
    result = runner.run(RunRequest("constraint", replay(measures(tdel=1e-11), sleep=0.5), "slow", needs=["tdel"]))
    assert result.outcome == "done" and result.reruns == 0 and result.max_step_ps == 5.0
    assert result.wall_seconds >= 0.5
    assert [row["outcome"] for row in read_ledger(tmp_path)] == ["done"]


def test_default_guard_is_at_least_fifteen_minutes(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    assert GUARD_SECONDS >= 900
    for kind in KINDS:
        assert runner.guard(kind) >= 900, kind


@pytest.mark.parametrize("seconds", [0, -1, float("nan"), float("inf"), True, "60"])
def test_guard_that_is_not_a_positive_number_fails(tmp_path, seconds):
    with pytest.raises(HeldaError, match="run guard must be a positive number"):
        Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"), guard_seconds=seconds)


def test_collapsed_time_step_is_rerun_at_a_smaller_step(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "timestep.sh"))
    request = RunRequest("constraint", "deck\n.tran 1p 2n 0 {max_step}\n", "step", needs=["tdel"])
    result = runner.run(request)
    assert result.outcome == "done" and result.reruns == 1 and result.max_step_ps == 4.0
    assert [row["outcome"] for row in read_ledger(tmp_path)] == ["timestep", "done"]


def test_power_deck_with_a_collapsed_time_step_takes_2p_then_1_5p(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "timestep.sh"))
    request = RunRequest("power", "deck\n.tran 1p 2n 0 {max_step}\n", "energy", needs=["tdel"])
    result = runner.run(request)
    assert result.outcome == "done" and result.reruns == 1 and result.max_step_ps == 1.5
    attempts = (tmp_path / "energy" / "attempts.log").read_text().splitlines()
    assert attempts == [".tran 1p 2n 0 2p", ".tran 1p 2n 0 1.5p"]
    rows = read_ledger(tmp_path)
    assert [(row["outcome"], row["max_step_ps"], row["points"]) for row in rows] == [
        ("timestep", 2.0, None), ("done", 1.5, 5064)]


@pytest.mark.parametrize("kind, steps", [("constraint", ["5p", "4p", "3p"]), ("delay", ["1p", "0.75p", "0.5p"]),
                                         ("power", ["2p", "1.5p", "1p"])])
def test_collapsed_time_step_at_every_step_fails(tmp_path, kind, steps):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "timestep.sh"))
    (tmp_path / "always").mkdir()
    (tmp_path / "always" / "always").write_text("")
    request = RunRequest(kind, "deck\n.tran 1p 2n 0 {max_step}\n", "always", needs=["tdel"])
    with pytest.raises(HeldaError, match="[Tt]imestep|time step"):
        runner.run(request)
    assert count_runs(tmp_path) == 3
    attempts = (tmp_path / "always" / "attempts.log").read_text().splitlines()
    assert attempts == [f".tran 1p 2n 0 {step}" for step in steps]


# accepted time points

@pytest.mark.parametrize("text, points", [
    ("No. of Data Rows : 5064\n", 5064),
    ("\nNo. of Data Rows : 0\n", 0),
    ("no count here\n", None),
    ("No. of Data Rows : 1\nNo. of Data Rows : 219\n", 219),
    ("No. of Data Rows : 219\nNo. of Data Rows : 1\n", 1),
    # a count that is not a whole number is no count, so a finished run without it fails the points check
    ("No. of Data Rows : many\n", None),
    ("No. of Data Rows : 12.5\n", None),
    ("No. of Data Rows : -3\n", None),
    ("No. of Data Rows : 219\nNo. of Data Rows : \n", None),
    ("No. of Data Rows :\n5064\n", None),
])
def test_time_points_from_output(text, points):
    assert time_points(text) == points


def test_time_points_reach_the_ledger_and_the_store(tmp_path):
    lines = ["No. of Data Rows : 5064"] + measures(tdel=1e-11)
    request = RunRequest("delay", replay(lines), "points", needs=["tdel"])
    first = Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"),
                   store=tmp_path / "reuse")
    assert first.run(request).points == 5064
    assert read_ledger(tmp_path / "runs")[0]["points"] == 5064
    [entry] = (tmp_path / "reuse").rglob("*.json")
    assert json.loads(entry.read_text())["points"] == 5064

    second = Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"),
                    store=tmp_path / "reuse")
    assert second.run(request).points == 5064 and second.reused == 1
    [row] = read_ledger(tmp_path / "runs")
    assert row["reused"] and row["points"] == 5064


def test_run_without_a_count_records_none(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    assert runner.run(RunRequest("delay", replay(measures(tdel=1e-11)), "none", needs=["tdel"])).points is None
    assert read_ledger(tmp_path)[0]["points"] is None


@pytest.mark.parametrize("points, problem", [
    ("12", "has '12' accepted time points"),
    (-1, "has -1 accepted time points"),
    (1.5, "has 1.5 accepted time points"),
    (True, "has True accepted time points"),
    (..., "lacks points"),
])
def test_store_entry_with_garbled_points_is_refused(tmp_path, points, problem):
    request = RunRequest("delay", replay(measures(tdel=1e-11)), "run", needs=["tdel"])
    Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"),
           store=tmp_path / "reuse").run(request)
    [path] = (tmp_path / "reuse").rglob("*.json")
    entry = json.loads(path.read_text())
    if points is ...:
        del entry["points"]
    else:
        entry["points"] = points
    path.write_text(json.dumps(entry))

    runner = Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"),
                    store=tmp_path / "reuse")
    with pytest.raises(HeldaError, match=re.escape(problem)):
        runner.run(request)
    assert runner.started == 0


@pytest.mark.parametrize("points", [None, 0])
def test_store_entry_with_no_or_zero_points_is_reused(tmp_path, points):
    request = RunRequest("delay", replay(measures(tdel=1e-11)), "run", needs=["tdel"])
    Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"),
           store=tmp_path / "reuse").run(request)
    [path] = (tmp_path / "reuse").rglob("*.json")
    path.write_text(json.dumps({**json.loads(path.read_text()), "points": points}))

    runner = Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"),
                    store=tmp_path / "reuse")
    assert runner.run(request).points == points and runner.reused == 1


# parallel runs

def test_run_all_keeps_order(tmp_path):
    runner = Runner(tmp_path, None, workers=3, ngspice=stub(tmp_path, "replay.sh"))
    requests = [RunRequest("delay", replay(measures(tdel=index * 1e-12), sleep=sleep), f"run{index}",
                           needs=["tdel"])
                for index, sleep in enumerate([0.4, 0.0, 0.2])]
    results = runner.run_all(requests)
    assert [result.values["tdel"] for result in results] == [0.0, 1e-12, 2e-12]
    assert [result.folder.name for result in results] == ["run0", "run1", "run2"]


def test_run_all_waits_then_raises(tmp_path):
    runner = Runner(tmp_path, None, workers=3, ngspice=stub(tmp_path, "replay.sh"))
    requests = [
        RunRequest("delay", replay(measures(tdel=1e-11), sleep=0.3), "slow", needs=["tdel"]),
        RunRequest("delay", replay(measures(vend=0.0)), "broken", needs=["tdel"]),
        RunRequest("delay", replay(measures(tdel=1e-11), sleep=0.3), "late", needs=["tdel"]),
    ]
    with pytest.raises(HeldaError, match=str(tmp_path / "broken")):
        runner.run_all(requests)
    assert sorted(row["name"] for row in read_ledger(tmp_path)) == ["broken", "late", "slow"]


def test_run_all_cancels_waiting_runs(tmp_path):
    runner = Runner(tmp_path, None, workers=1, ngspice=stub(tmp_path, "replay.sh"))
    requests = [RunRequest("delay", replay(measures(vend=0.0)), "broken", needs=["tdel"])]
    requests += [RunRequest("delay", replay(measures(tdel=1e-11)), f"good{index}", needs=["tdel"])
                 for index in range(4)]
    with pytest.raises(HeldaError, match="broken"):
        runner.run_all(requests)
    assert count_runs(tmp_path) < len(requests)


def test_run_all_rejects_repeated_names(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    request = RunRequest("delay", replay(measures(tdel=1e-11)), "twice", needs=["tdel"])
    with pytest.raises(HeldaError, match="twice"):
        runner.run_all([request, request])


# setup and inputs

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        Runner(tmp_path, None, ngspice="ngspice-absent")


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(HeldaError, match="OSDI"):
        Runner(tmp_path, tmp_path / "absent.osdi")


def test_spiceinit_names_osdi(tmp_path):
    library = tmp_path / "model.osdi"
    library.write_bytes(b"")
    runner = Runner(tmp_path / "runs", library, ngspice=stub(tmp_path, "replay.sh"))
    runner.run(RunRequest("leakage", replay(measures(ileak=1e-9)), "init", needs=["ileak"]))
    lines = (tmp_path / "runs" / "init" / ".spiceinit").read_text().splitlines()
    assert lines == [f"osdi {library.resolve()}", "set num_threads=1"]


def test_braces_survive_substitution(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    deck = "braces\n.param vdd=0.7\nv1 a 0 {vdd}\n" + replay(measures(tdel=1e-11))
    runner.run(RunRequest("constraint", deck, "braces", needs=["tdel"]))
    written = (tmp_path / "braces" / "deck.sp").read_text()
    assert "v1 a 0 {vdd}" in written and ".tran 1p 1n 0 5p" in written


@pytest.mark.parametrize("kind, deck, name", [
    ("delay", "no step\n.tran 1p 1n 0 5p\n", "nostep"),
    ("nokind", TRAN, "kind"),
    ("delay", TRAN, "a/b"),
    ("delay", TRAN, ""),
])
def test_bad_request_fails(tmp_path, kind, deck, name):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    with pytest.raises(HeldaError):
        runner.run(RunRequest(kind, deck, name))


def test_ledger_missing_or_garbled_fails(tmp_path):
    with pytest.raises(HeldaError, match="no run ledger"):
        read_ledger(tmp_path)
    (tmp_path / "ledger.jsonl").write_text('{"name": "a"}\n')
    with pytest.raises(HeldaError, match="lacks"):
        count_runs(tmp_path)
    (tmp_path / "ledger.jsonl").write_text("not json\n")
    with pytest.raises(HeldaError, match="not JSON"):
        count_runs(tmp_path)


def test_workers_follow_the_cores_given(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert available_cores() == 2


def test_workers_fall_back_to_the_machine(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity")
    monkeypatch.setattr(os, "cpu_count", lambda: 3)
    assert available_cores() == 3


def test_fresh_run_folder_drops_the_last_ledger(tmp_path):
    root = tmp_path / "runs" / "tt"
    (root / "old_00001").mkdir(parents=True)
    (root / "ledger.jsonl").write_text('{"name": "old_00001"}\n' * 4999)

    assert fresh_run_folder(root) == root
    assert list(root.iterdir()) == []


def test_fresh_run_folder_is_made_when_missing(tmp_path):
    root = fresh_run_folder(tmp_path / "runs" / "tt")
    assert root.is_dir() and list(root.iterdir()) == []


def test_fresh_run_folder_keeps_a_folder_that_is_not_a_run_folder(tmp_path):
    (tmp_path / "notes.txt").write_text("kept")
    with pytest.raises(HeldaError, match="not a run folder"):
        fresh_run_folder(tmp_path)
    assert (tmp_path / "notes.txt").read_text() == "kept"


def test_operating_point_decks_take_klu_first_and_the_sparse_solver_on_reruns():
    from helda.spice.runner import attempt_deck

    deck = ".option gmin=1e-15 {matrix}\n.tran 1p 20p 0 {max_step}\n"
    assert attempt_deck(deck, 5.0, 0) == ".option gmin=1e-15 klu\n.tran 1p 20p 0 5p\n"
    assert attempt_deck(deck, 4.0, 1) == ".option gmin=1e-15 \n.tran 1p 20p 0 4p\n"
    assert attempt_deck(".tran 1p 20p 0 {max_step}\n", 3.0, 2) == ".tran 1p 20p 0 3p\n"
