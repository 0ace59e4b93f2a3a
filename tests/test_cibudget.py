import json

import pytest

from helda.checks.cibudget import (
    check_points, ci_budget_section, points_per_run, read_ci_log, read_points_record, run_cap, write_ci_budget)
from helda.model import HeldaError

LOG = """ci: commit abc1234 on 2 cores
ci time: install 40 s
tt: 4700 ngspice runs of a cap of 5000 with 2 workers, 2400000 accepted time points
ci time: characterisation 940 s
ci time: own_checks 60 s
ci time: signoff 300 s
ci time: tests 500 s
"""


def test_cap_by_hand():
    log = read_ci_log(LOG)
    cap = run_cap(log, 45)

    # 2700 s less 900 s of other parts leaves 1800 s; 940 s for 4700 runs is 0.2 s a run, so 9000 runs
    assert log.total == 1840 and cap.fixed_s == 900
    assert cap.seconds_per_run == pytest.approx(0.2)
    assert cap.cap == 9000 and cap.fits


def test_cap_is_rounded_down():
    # 1799 s of room at 0.2 s a run is 8995 runs, so 8900
    cap = run_cap(read_ci_log(LOG.replace("tests 500 s", "tests 501 s")), 45)
    assert cap.cap == 8900


def test_runs_just_past_the_cap_do_not_fit():
    # a whole run of exactly 45 minutes: the 4700 runs round down to 4700, one more second and to 4600
    exact = LOG.replace("tests 500 s", "tests 1360 s")
    assert run_cap(read_ci_log(exact), 45).cap == 4700 and run_cap(read_ci_log(exact), 45).fits
    over = LOG.replace("tests 500 s", "tests 1361 s")
    assert run_cap(read_ci_log(over), 45).cap == 4600 and not run_cap(read_ci_log(over), 45).fits


def test_no_room_at_all_gives_no_runs():
    cap = run_cap(read_ci_log(LOG.replace("tests 500 s", "tests 3000 s")), 45)
    assert cap.cap == 0 and not cap.fits


@pytest.mark.parametrize("log, message", [
    (LOG.replace("ci time: signoff 300 s\n", ""), "no time for signoff"),
    (LOG.replace("ci time: tests 500 s", "ci time: tests 5 min"), "unreadable part time"),
    (LOG + "ci time: tests 10 s\n", "timed twice"),
    (LOG + "ci time: lunch 10 s\n", "unknown parts lunch"),
    (LOG.replace("tt: 4700 ngspice runs of a cap of 5000 with 2 workers, 2400000 accepted time points\n", ""),
     "no run count"),
    (LOG.replace(", 2400000 accepted time points", ""), "run count line gives no accepted time points"),
    (LOG.replace("2400000 accepted", "many accepted"), "unreadable run count"),
    (LOG.replace("2400000 accepted", "0 accepted"), "accepted no time point"),
    (LOG.replace("4700 ngspice runs", "many ngspice runs"), "unreadable run count"),
    (LOG.replace("4700 ngspice runs", "0 ngspice runs"), "ran no ngspice run"),
    (LOG.replace("characterisation 940 s", "characterisation 0 s"), "took no time"),
    (LOG + "ss: 10 ngspice runs of a cap of 5000 with 2 workers\n", "more than one characterised corner"),
    (LOG.replace("ci: commit abc1234 on 2 cores\n", ""), "no commit line"),
    ("", "no time for"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(HeldaError, match=message):
        read_ci_log(log)


def test_section_names_the_run_and_the_arithmetic():
    log = read_ci_log(LOG)
    text = ci_budget_section(log, run_cap(log, 45), "ci.log")
    assert "abc1234" in text and "taskset -c 0,1" in text
    assert "| whole run | 1840 |" in text and "2700 - 900 = 1800 s" in text and "set to 9000" in text


def test_missing_log_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        write_ci_budget(tmp_path / "ci.log", tmp_path / "out.md")


def test_written_section(tmp_path):
    (tmp_path / "ci.log").write_text(LOG)
    path, record, cap = write_ci_budget(tmp_path / "ci.log", tmp_path / "reports" / "ci.md")
    assert cap.cap == 9000 and "## CI on two cores" in path.read_text()
    assert "2400000 time points, 510.6 a run" in path.read_text()
    assert "does not change with the machine" in path.read_text()

    assert record == tmp_path / "reports" / "ci.json"
    assert json.loads(record.read_text()) == {"commit": "abc1234", "cores": 2, "runs": 4700, "cap": 5000,
                                              "points_per_run": 510.6, "limit": 1.1}
    assert read_points_record(record)["points_per_run"] == 510.6


def test_section_named_like_its_record_fails(tmp_path):
    (tmp_path / "ci.log").write_text(LOG)
    with pytest.raises(HeldaError, match="overwritten by its own points record"):
        write_ci_budget(tmp_path / "ci.log", tmp_path / "ci.json")


# accepted time points

def test_points_line_read():
    log = read_ci_log(LOG)
    # 2400000 points over 4700 runs is 510.64 a run
    assert log.points == 2400000 and log.points_per_run == 510.6


def row(outcome, points, name="run"):
    return {"name": name, "kind": "delay", "outcome": outcome, "cpu_seconds": 0.1, "wall_seconds": 0.1,
            "reruns": 0, "max_step_ps": 5.0, "points": points}


def test_points_per_run_by_hand():
    # 100 + 60 + 20 points over five runs, the timestep and stall rows without a count
    rows = [row("done", 100), row("no_switch", 60), row("timestep", None), row("stall", None), row("error", 20)]
    assert points_per_run(rows) == 36.0
    assert points_per_run(rows[::-1]) == 36.0


def test_reused_row_counts_its_stored_points():
    assert points_per_run([row("done", 100), {**row("done", 50), "reused": True}]) == 75.0


@pytest.mark.parametrize("rows, message", [
    ([], "holds no run"),
    ([row("done", 100), row("done", None, "late")], "run late ended done without a count"),
    ([row("no_switch", None, "quiet")], "run quiet ended no_switch without a count"),
    ([row("done", 100), {key: value for key, value in row("done", 1, "old").items() if key != "points"}],
     "run old ended done without a count"),
    ([row("stall", None), row("timestep", None)], "no run has a count"),
    ([row("done", "100", "text")], "run text has '100' accepted time points"),
    ([row("done", -1, "negative")], "run negative has -1 accepted time points"),
    ([row("done", 1.5, "half")], "run half has 1.5 accepted time points"),
    ([row("done", True, "flag")], "run flag has True accepted time points"),
])
def test_points_per_run_of_a_bad_ledger_fails(rows, message):
    with pytest.raises(HeldaError, match=message):
        points_per_run(rows)


RECORD = {"commit": "abc1234", "cores": 2, "runs": 4700, "cap": 5000, "points_per_run": 500.0, "limit": 1.1}


@pytest.mark.parametrize("measured", [0.0, 499.9, 500.0, 549.9, 550.0])
def test_points_within_ten_percent_pass(measured):
    check_points(measured, RECORD)


@pytest.mark.parametrize("measured", [550.01, 550.1, 1e9])
def test_points_past_ten_percent_fail(measured):
    with pytest.raises(HeldaError, match="more than 1.10 times the 500 of the CI run at abc1234"):
        check_points(measured, RECORD)


def test_exactly_ten_percent_is_not_lost_to_rounding():
    # 3.3 * 1.1 is 3.6300000000000003 in floating point and 4.1 * 1.1 is 4.51 plus a little, so the
    # comparison must use the decimals as written
    check_points(3.63, {**RECORD, "points_per_run": 3.3})
    check_points(4.51, {**RECORD, "points_per_run": 4.1})
    with pytest.raises(HeldaError):
        check_points(3.6301, {**RECORD, "points_per_run": 3.3})


@pytest.mark.parametrize("measured", [float("nan"), float("inf"), -1.0, None, "500"])
def test_garbled_measured_points_fail(measured):
    with pytest.raises(HeldaError, match="measured points a run"):
        check_points(measured, RECORD)


@pytest.mark.parametrize("record, message", [
    ([RECORD], "is not a JSON object"),
    ({key: value for key, value in RECORD.items() if key != "points_per_run"}, "lacks points_per_run"),
    ({**RECORD, "points_per_run": "500"}, "has '500' points a run"),
    ({**RECORD, "points_per_run": 0}, "has 0 points a run"),
    ({**RECORD, "points_per_run": float("nan")}, "has nan points a run"),
    ({**RECORD, "points_per_run": True}, "has True points a run"),
    ({**RECORD, "runs": 0}, "has runs 0"),
    ({**RECORD, "cores": 2.0}, "has cores 2.0"),
    ({**RECORD, "commit": ""}, "names no commit"),
    ({**RECORD, "limit": 1.2}, "has the limit 1.2, not 1.1"),
])
def test_garbled_record_fails(record, message):
    with pytest.raises(HeldaError, match=message):
        check_points(100.0, record)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("{not json", "is not JSON"),
    ("[1, 2]", "is not a JSON object"),
    (json.dumps({**RECORD, "cap": -5}), "has cap -5"),
])
def test_missing_or_garbled_record_file_fails(tmp_path, text, message):
    path = tmp_path / "ci_two_cores.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(HeldaError, match=message):
        read_points_record(path)
