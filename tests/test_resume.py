import io
import json
import shutil
import threading
from pathlib import Path

import pytest

from helda.characterise.flow import Budget
from helda.characterise.progress import Progress
from helda.model import HeldaError
from helda.spice.runner import RunRequest, Runner, Stopped, count_runs, fresh_run_folder, included_files, read_ledger

CASES = Path(__file__).parent / "cases" / "runner"


def stub(tmp_path, name):
    target = tmp_path / name
    shutil.copy(CASES / name, target)
    target.chmod(0o755)
    return str(target)


def deck(tdel=1e-11, sleep=None, kill=False, extra=""):
    lines = ["replayed deck", extra, ".tran 1p 1n 0 {max_step}"]
    if sleep is not None:
        lines.append(f"*sleep {sleep}")
    if kill:
        lines.append("*kill")
    lines += ["*out   Measurements for Transient Analysis", f"*out tdel = {tdel:.6e}",
              "*out Total analysis time (seconds) = 0.25"]
    return "\n".join(lines) + "\n"


def request(name, **kw):
    return RunRequest("constraint", deck(**kw), name, needs=["tdel"])


def command(tmp_path, **kw):
    """A runner as helda characterise makes one: an emptied run folder and the store beside it."""
    root = fresh_run_folder(tmp_path / "runs" / "tt")
    return Runner(root, None, ngspice=stub(tmp_path, "replay.sh"), store=tmp_path / "reuse" / "tt", **kw)


def store_entries(tmp_path):
    return sorted((tmp_path / "reuse" / "tt").glob("*/*.json"))


# stop at once

def test_killed_run_stops_the_other_cells(tmp_path):
    runner = Runner(tmp_path / "runs", None, workers=2, ngspice=stub(tmp_path, "replay.sh"))
    queued = 30

    def slow_cell():
        return runner.map(runner.run, [request(f"slow_{i:05d}", sleep=1) for i in range(queued)], 2)

    def failing_cell():
        # the kill comes once the other cell has started four runs
        for _ in range(2000):
            if runner.started >= 4:
                break
            threading.Event().wait(0.005)
        return runner.run(request("failing_00001", kill=True))

    cells = {"slow": slow_cell, "failing": failing_cell}
    with pytest.raises(HeldaError, match="failing_00001: ngspice exited with status -9") as raised:
        runner.map(lambda cell: cells[cell](), ["slow", "failing"], 2)

    assert not isinstance(raised.value, Stopped)
    slow = [row for row in read_ledger(runner.root) if row["name"].startswith("slow")]
    assert runner.started <= 4 + 1 + 2 * 2
    assert len(slow) <= 4 + 2 * 2 < queued
    assert any(row["outcome"] == "stopped" for row in slow)


def test_job_error_stops_queued_runs(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))

    def job(index):
        if index == 0:
            raise HeldaError("DFFHQNx1 D CLK setup_rising at (5, 10): fails even at the relaxed offset")
        return runner.run(request(f"late_{index:05d}", sleep=0.1))

    with pytest.raises(HeldaError, match="relaxed offset"):
        runner.map(job, range(20), 2)
    assert runner.started <= 1
    with pytest.raises(Stopped):
        runner.run(request("after"))


def test_first_failure_is_raised_not_a_stopped_run(tmp_path):
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "replay.sh"))
    requests = [request("slow", sleep=0.5), request("broken", kill=True)]
    with pytest.raises(HeldaError, match="broken") as raised:
        runner.map(runner.run, requests, 2)
    assert not isinstance(raised.value, Stopped)
    assert {row["name"]: row["outcome"] for row in read_ledger(tmp_path)} == {"slow": "stopped", "broken": "error"}


# reuse

def test_second_command_after_a_failure_runs_only_what_did_not_finish(tmp_path):
    first = command(tmp_path)
    requests = [request(f"cell_delay_{i:05d}", tdel=(i + 1) * 1e-12) for i in range(6)]
    broken = request("cell_delay_00004", kill=True)
    with pytest.raises(HeldaError, match="cell_delay_00004"):
        for each in requests[:3] + [broken] + requests[4:]:
            first.run(each)
    assert first.started == 4 and len(store_entries(tmp_path)) == 3

    second = command(tmp_path)
    results = [second.run(each) for each in requests]
    assert [result.values["tdel"] for result in results] == [(i + 1) * 1e-12 for i in range(6)]
    assert (second.started, second.reused) == (3, 3)
    rows = read_ledger(second.root)
    assert [row["name"] for row in rows if not row.get("reused")] == [r.name for r in requests[3:]]
    assert count_runs(second.root) == 3
    source = Path((second.root / "cell_delay_00000" / "reused").read_text().strip())
    assert json.loads(source.read_text())["name"] == "cell_delay_00000"

    # the cap counts the three runs started, not the reused results or the first command
    Budget(second, 3).check()
    with pytest.raises(HeldaError, match="exceed"):
        Budget(second, 2).check()


def test_an_earlier_ledger_never_counts(tmp_path):
    root = tmp_path / "runs" / "tt"
    root.mkdir(parents=True)
    row = {"name": "old", "kind": "delay", "outcome": "done", "cpu_seconds": 0.1, "wall_seconds": 0.1,
           "reruns": 0, "max_step_ps": 5.0}
    (root / "ledger.jsonl").write_text((json.dumps(row) + "\n") * 5000)
    runner = Runner(root, None, ngspice=stub(tmp_path, "replay.sh"))
    runner.run(request("new"))
    Budget(runner, 1).check()


def test_every_run_is_reused_on_a_third_command(tmp_path):
    requests = [request(f"run_{i:05d}") for i in range(4)]
    for _ in range(2):
        runner = command(tmp_path)
        for each in requests:
            runner.run(each)
    assert (runner.started, runner.reused) == (0, 4)
    Budget(runner, 0).check()


@pytest.mark.parametrize("change", ["deck", "model", "version", "osdi"])
def test_a_changed_input_is_never_reused(tmp_path, monkeypatch, change):
    model = tmp_path / "model.pm"
    model.write_text(".model nmos_rvt nmos level=72\n")
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_bytes(b"\x7fELF one")
    text = deck(extra=f'.include "{model}"')

    def once(text):
        root = fresh_run_folder(tmp_path / "runs" / "tt")
        runner = Runner(root, osdi, ngspice=stub(tmp_path, "replay.sh"), store=tmp_path / "reuse" / "tt")
        runner.run(RunRequest("delay", text, "run", needs=["tdel"]))
        return runner

    once(text)
    assert once(text).reused == 1
    if change == "deck":
        text = text.replace("replayed deck", "replayed decks")
    elif change == "model":
        model.write_text(".model nmos_rvt nmos level=73\n")
    elif change == "version":
        monkeypatch.setenv("REPLAY_VERSION", "2")
    else:
        osdi.write_bytes(b"\x7fELF two")
    runner = once(text)
    assert (runner.started, runner.reused) == (1, 0)


def test_included_files_follow_the_deck(tmp_path):
    text = "\n".join(['.include "/pdk/7nm_TT.pm"', ".inc local.sp", ".lib 'corners.lib' tt", ".lib tt",
                      "* .include never.sp"])
    assert included_files(text, tmp_path) == [Path("/pdk/7nm_TT.pm"), (tmp_path / "local.sp").resolve(),
                                              (tmp_path / "corners.lib").resolve()]


def test_nested_model_file_change_is_not_reused(tmp_path):
    inner = tmp_path / "inner.pm"
    inner.write_text("* one\n")
    (tmp_path / "outer.pm").write_text(f'.include "{inner}"\n')
    text = deck(extra=f'.include "{tmp_path / "outer.pm"}"')
    command(tmp_path).run(RunRequest("delay", text, "run", needs=["tdel"]))
    inner.write_text("* two\n")
    runner = command(tmp_path)
    runner.run(RunRequest("delay", text, "run", needs=["tdel"]))
    assert runner.reused == 0


def test_missing_model_file_fails(tmp_path):
    runner = command(tmp_path)
    with pytest.raises(HeldaError, match="absent.pm is missing"):
        runner.run(RunRequest("delay", deck(extra=f'.include "{tmp_path / "absent.pm"}"'), "run", needs=["tdel"]))


def test_unreadable_version_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("REPLAY_VERSION_STATUS", "1")
    with pytest.raises(HeldaError, match="--version exited with status 1"):
        command(tmp_path)


def test_errors_and_stalls_are_never_stored(tmp_path):
    runner = command(tmp_path)
    with pytest.raises(HeldaError):
        runner.run(request("broken", kill=True))
    root = fresh_run_folder(tmp_path / "runs" / "tt")
    stalled = Runner(root, None, ngspice=stub(tmp_path, "stall.sh"), guard_seconds=0.2, store=tmp_path / "reuse" / "tt")
    with pytest.raises(HeldaError, match="hung past its wall guard"):
        stalled.run(RunRequest("delay", "stalling deck\n.tran 1p 2n 0 {max_step}\n", "stall"))
    assert store_entries(tmp_path) == []


def test_no_switch_is_stored_and_reused(tmp_path):
    text = deck().replace("*out tdel", "*out vend = 0.0\n*out tdel")
    probe = RunRequest("probe", text, "probe", needs=["tdel"], switch=("vend", 0.0, 0.7))
    assert command(tmp_path).run(probe).outcome == "no_switch"
    runner = command(tmp_path)
    assert runner.run(probe).outcome == "no_switch" and runner.reused == 1


@pytest.mark.parametrize("garble, problem", [
    (lambda entry: "not json {", "cannot be read"),
    (lambda entry: json.dumps([entry]), "not a JSON object"),
    (lambda entry: json.dumps({**entry, "values": {"tdel": "1e-11"}}), "not a finite number"),
    (lambda entry: json.dumps({**entry, "values": {}}), "says done but its values give error"),
    (lambda entry: json.dumps({**entry, "outcome": "error"}), "never stored"),
    (lambda entry: json.dumps({**entry, "key": "0" * 64}), "not its own"),
    (lambda entry: json.dumps({**entry, "max_step_ps": 2.0}), "largest step"),
    (lambda entry: json.dumps({**entry, "max_step_ps": 1.0}), "largest step"),
    (lambda entry: json.dumps({k: v for k, v in entry.items() if k != "cpu_seconds"}), "lacks cpu_seconds"),
])
def test_corrupt_store_entry_is_refused_by_name(tmp_path, garble, problem):
    command(tmp_path).run(request("run"))
    [path] = store_entries(tmp_path)
    path.write_text(garble(json.loads(path.read_text())))
    runner = command(tmp_path)
    with pytest.raises(HeldaError, match=problem) as raised:
        runner.run(request("run"))
    assert str(path) in str(raised.value)
    assert runner.started == 0


def test_runner_without_store_never_reuses(tmp_path):
    for _ in range(2):
        runner = Runner(fresh_run_folder(tmp_path / "runs"), None, ngspice=stub(tmp_path, "replay.sh"))
        runner.run(request("run"))
    assert (runner.started, runner.reused) == (1, 0)


# progress

class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_in_a_log_is_a_line_per_table():
    stream = io.StringIO()
    progress = Progress("tt", 9900, 2, stream=stream)
    progress.expect("DFFHQNx1", 30)
    progress.runs(12, 0)
    progress.table("DFFHQNx1", "QN CLK rising_edge cell_fall")
    progress.expect("DHLx1", 10)
    progress.runs(1834, 5)
    progress.table("DHLx1", "Q D combinational cell_rise")
    progress.finish()
    assert stream.getvalue().splitlines() == [
        "tt: DFFHQNx1 QN CLK rising_edge cell_fall finished, 1/? tables, 12/9900 runs",
        "tt: 40 tables in 2 cells",
        "tt: DHLx1 Q D combinational cell_rise finished, 2/40 tables, 1834/9900 runs, 5 reused",
    ]


def test_progress_on_a_terminal_is_one_line():
    stream = Terminal()
    progress = Progress("tt", 9900, 1, stream=stream)
    progress.expect("DHLx1", 40)
    for started in range(1, 101):
        progress.runs(started, 0)
    progress.table("DHLx1", "Q D combinational cell_rise")
    progress.finish()
    text = stream.getvalue()
    assert text.count("\n") == 1 and text.endswith("\n")
    assert text.rstrip("\n").split("\r")[-1] == "tt: 1/40 tables, 100/9900 runs\x1b[K"


def test_collapsed_time_step_and_rerun_are_printed_with_the_folder(tmp_path):
    stream = Terminal()
    progress = Progress("tt", 9900, 1, stream=stream)
    runner = Runner(tmp_path, None, ngspice=stub(tmp_path, "timestep.sh"), progress=progress)
    runner.run(RunRequest("constraint", "deck\n.tran 1p 2n 0 {max_step}\n", "once", needs=["tdel"]))
    progress.finish()
    lines = [line.split("\r")[-1].replace("\x1b[K", "") for line in stream.getvalue().split("\n")]
    assert lines == [f"tt: run {tmp_path / 'once'} hit a time step too small at 5p, rerun at 4p",
                     "tt: 0/? tables, 2/9900 runs", ""]
