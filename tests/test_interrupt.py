import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from helda import interrupt
from helda.buildlock import LOCK_NAME, held
from helda.cli import main
from helda.model import HeldaError
from helda.spice.runner import RunRequest, Runner, Stopped, fresh_run_folder, read_ledger

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "interrupt" / "dhl.toml"
WORKERS = 2
DEADLINE_SECONDS = 300


def replay_stub(tmp_path) -> str:
    target = tmp_path / "replay.sh"
    shutil.copy(CASES / "runner" / "replay.sh", target)
    target.chmod(0o755)
    return str(target)


def slow_request(name, seconds=1):
    deck = (f"replayed deck {name}\n.tran 1p 1n 0 {{max_step}}\n*sleep {seconds}\n"
            "*out   Measurements for Transient Analysis\n*out tdel = 1.0e-11\n")
    return RunRequest("delay", deck, name, needs=["tdel"])


def quick_request(name):
    return slow_request(name, 0)


def stub_environment(tmp_path) -> dict:
    real = shutil.which("ngspice")
    if real is None:
        pytest.fail("ngspice is not on PATH")
    stubs = tmp_path / "stub"
    stubs.mkdir()
    shutil.copy(CASES / "interrupt" / "ngspice", stubs / "ngspice")
    (stubs / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{stubs}{os.pathsep}{os.environ['PATH']}", HELDA_REAL_NGSPICE=real,
               HELDA_STUB_LOG=str(tmp_path / "starts.log"), PYTHONPATH=str(ROOT))
    return env


def started(tmp_path) -> list[int]:
    log = tmp_path / "starts.log"
    if not log.exists():
        return []
    return [int(line.split()[1]) for line in log.read_text().splitlines() if line.startswith("start ")]


def characterise(build, env, workers=WORKERS):
    return subprocess.Popen([sys.executable, "-m", "helda.cli", "characterise", str(CONFIG), "--build", str(build),
                             "--workers", str(workers)], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def wait_for(condition, process, what: str):
    deadline = time.monotonic() + DEADLINE_SECONDS
    while not condition():
        if process.poll() is not None:
            pytest.fail(f"the command ended with {process.returncode} before {what}: {process.stderr.read()}")
        if time.monotonic() > deadline:
            process.kill()
            pytest.fail(f"no {what} within {DEADLINE_SECONDS} s")
        time.sleep(0.05)


def processes_under(folder: Path) -> list[int]:
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if cwd.startswith(str(folder)):
            found.append(int(entry.name))
    return found


def ledger_rows(build: Path) -> list[dict]:
    return read_ledger(build / "runs" / "tt")


def stored(build: Path) -> list[Path]:
    return sorted((build / "reuse" / "tt").glob("*/*.json"))


# a whole characterisation with a stub ngspice

def test_sigint_stops_a_characterisation_and_its_finished_runs_are_reused(tmp_path):
    env = stub_environment(tmp_path)
    build = tmp_path / "build"
    first = characterise(build, env)
    wait_for(lambda: len(started(tmp_path)) >= 12, first, "twelve started runs")
    before = len(started(tmp_path))
    first.send_signal(signal.SIGINT)
    _, errors = first.communicate(timeout=DEADLINE_SECONDS)

    assert first.returncode == 130, errors
    assert "Traceback" not in errors
    last = errors.strip().splitlines()[-1]
    assert last.startswith(f"helda: stopped by SIGINT: helda characterise {CONFIG} --build {build}"), last
    assert len(started(tmp_path)) - before <= WORKERS

    # nothing left running, nothing written, the folder free
    assert processes_under(tmp_path) == []
    assert not (build / "lib").exists()
    assert not (build / "reports").exists()
    assert not (build / LOCK_NAME).exists()

    rows = ledger_rows(build)
    killed = int(re.search(r"; (\d+) ngspice runs? in flight killed", last).group(1))
    assert killed == sum(row["outcome"] == "stopped" for row in rows) <= WORKERS
    finished = [row for row in rows if row["outcome"] in ("done", "no_switch")]
    assert len(stored(build)) == len(finished) > 1
    assert f", {len(finished)} runs finished by this command kept in {build / 'reuse' / 'tt'}" in last

    # the next command takes every finished run from the store, and SIGTERM stops it too
    second = characterise(build, env)
    wait_for(lambda: (build / "runs" / "tt" / "ledger.jsonl").exists()
             and sum(bool(row.get("reused")) for row in ledger_rows(build)) >= len(finished),
             second, "reuse of every finished run")
    second.send_signal(signal.SIGTERM)
    _, errors = second.communicate(timeout=DEADLINE_SECONDS)
    assert second.returncode == 143, errors
    assert errors.strip().splitlines()[-1].startswith("helda: stopped by SIGTERM: ")
    assert sum(bool(row.get("reused")) for row in ledger_rows(build)) == len(finished)
    assert processes_under(tmp_path) == []


# the runner

def test_interrupt_kills_runs_in_flight_and_keeps_finished_ones(tmp_path):
    root = fresh_run_folder(tmp_path / "runs" / "tt")
    runner = Runner(root, None, workers=2, ngspice=replay_stub(tmp_path), store=tmp_path / "reuse" / "tt")
    runner.run_all([quick_request(f"quick_{i:05d}") for i in range(3)])

    def stop_later():
        for _ in range(2000):
            if runner.started >= 5:
                break
            time.sleep(0.01)
        runner.interrupt("SIGINT")

    stopper = threading.Thread(target=stop_later, daemon=True)
    stopper.start()
    begun = time.monotonic()
    with pytest.raises(Stopped, match="was stopped by SIGINT"):
        runner.run_all([slow_request(f"slow_{i:05d}", 30) for i in range(10)])
    stopper.join()

    assert time.monotonic() - begun < 30
    rows = read_ledger(root)
    assert sorted(row["name"] for row in rows if row["outcome"] == "done") == ["quick_00000", "quick_00001", "quick_00002"]
    assert sorted(row["name"] for row in rows if row["outcome"] == "stopped") == ["slow_00000", "slow_00001"]
    assert runner.started == 5 and runner.stopped_runs == 2 and runner.stored == 3
    assert len(list((tmp_path / "reuse" / "tt").glob("*/*.json"))) == 3


def test_a_runner_made_after_the_signal_starts_nothing(tmp_path):
    with interrupt.installed():
        interrupt._caught = signal.SIGTERM
        runner = Runner(tmp_path / "runs", None, ngspice=replay_stub(tmp_path))
        with pytest.raises(Stopped, match="stopped by SIGTERM"):
            runner.run(quick_request("late_00001"))
    assert runner.started == 0


def test_interrupted_gives_the_shell_status():
    assert interrupt.Interrupted(signal.SIGINT).status == 130
    assert interrupt.Interrupted(signal.SIGTERM).status == 143


def test_deferred_work_stops_at_its_end_and_plain_work_at_once():
    with interrupt.installed():
        with pytest.raises(interrupt.Interrupted):
            with interrupt.deferred():
                os.kill(os.getpid(), signal.SIGINT)
                reached = True
        assert reached

    with interrupt.installed():
        with pytest.raises(interrupt.Interrupted):
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(5)
    assert signal.getsignal(signal.SIGINT) is signal.default_int_handler


# one command to a build folder

def holder(build: Path):
    code = ("import sys\nfrom helda.buildlock import held\n"
            f"with held(__import__('pathlib').Path({str(build)!r}), 'helda characterise held.toml'):\n"
            "    print('held', flush=True)\n    sys.stdin.read()\n")
    process = subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline().strip() == "held"
    return process


def tree(folder: Path) -> dict:
    return {str(path.relative_to(folder)): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


def test_a_second_command_on_a_held_folder_is_refused_and_touches_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    runs = build / "runs" / "tt"
    runs.mkdir(parents=True)
    (runs / "ledger.jsonl").write_text('{"name": "DHLx1_ASAP7_75t_R_delay_00001"}\n')
    (runs / "DHLx1_ASAP7_75t_R_delay_00001").mkdir()
    (runs / "DHLx1_ASAP7_75t_R_delay_00001" / "ngspice.out").write_text("running\n")
    process = holder(build)
    try:
        before = tree(build)
        assert main(["characterise", str(CONFIG), "--build", str(build)]) == 1
        assert tree(build) == before
    finally:
        process.stdin.close()
        process.wait(timeout=30)

    error = capsys.readouterr().err.strip()
    assert error == (f"helda: error: build folder {build} is held by process {process.pid} "
                     f"(helda characterise held.toml, since " + error.split(", since ")[1])
    assert error.endswith("; nothing in it was touched")
    assert not (build / LOCK_NAME).exists()


def test_a_lock_of_a_process_that_no_longer_runs_is_taken_over(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    gone = subprocess.Popen(["true"])
    gone.wait()
    (build / LOCK_NAME).write_text(json.dumps({"pid": gone.pid, "command": "helda bench", "host": "here",
                                               "since": "2026-12-20 10:00:00 UTC"}) + "\n")

    assert main(["paths", str(tmp_path / "absent.lib"), "--build", str(build)]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines[0] == (f"helda: note: took over the lock of {build} left by process {gone.pid} "
                        "(helda bench, since 2026-12-20 10:00:00 UTC on here), which no longer runs")
    assert lines[1].startswith("helda: error: Liberty file not found")
    assert not (build / LOCK_NAME).exists()


def test_a_garbled_lock_record_is_taken_over_and_named(tmp_path):
    (tmp_path / LOCK_NAME).write_text("not a record\n")
    with held(tmp_path, "helda paths") as note:
        record = json.loads((tmp_path / LOCK_NAME).read_text())
    assert note == (f"took over the lock of {tmp_path} left by a process whose lock record cannot be read "
                    "('not a record'), which no longer runs")
    assert record["pid"] == os.getpid() and record["command"] == "helda paths"


def test_a_build_path_that_is_a_file_fails_with_its_name(tmp_path):
    build = tmp_path / "build"
    build.write_text("")
    with pytest.raises(HeldaError, match=f"cannot make the build folder {build}"):
        with held(build, "helda paths"):
            pass
