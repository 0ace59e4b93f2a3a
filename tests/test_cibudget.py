import pytest

from helda.checks.cibudget import ci_budget_section, read_ci_log, run_cap, write_ci_budget
from helda.model import HeldaError

LOG = """ci: commit abc1234 on 2 cores
ci time: install 40 s
tt: 4700 ngspice runs of a cap of 5000 with 2 workers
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
    (LOG.replace("tt: 4700 ngspice runs of a cap of 5000 with 2 workers\n", ""), "no run count"),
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
    path, cap = write_ci_budget(tmp_path / "ci.log", tmp_path / "reports" / "ci.md")
    assert cap.cap == 9000 and "## CI on two cores" in path.read_text()
