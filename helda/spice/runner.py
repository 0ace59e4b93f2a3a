import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from helda import interrupt
from helda.files import make_folder
from helda.model import HeldaError

KINDS = ("delay", "constraint", "pulse", "power", "leakage", "capacitance", "probe", "table")
MAX_STEPS_PS = (5.0, 4.0, 3.0)
# the supply charge of an input edge is a small integral of a spiky current, and it moved by 1 to 3%
# between a 5 ps and a 2 ps largest step while a 2 ps and a 1 ps step agreed within 0.6%. An arc's
# internal energy is a small remainder after the load's C V squared: ICGx1's GCLK rise at 5 ps and
# 0.72 fF took 0.1123 fJ at 2 ps, 0.1061 fJ at 1 ps and 0.1069 fJ from 0.5 ps down to 0.2 ps, and at
# 40 ps and 5.76 fF 0.1093 fJ at 5 ps against 0.0818 fJ at 0.25 ps, so delay runs take 1 ps
KIND_STEPS_PS = {"power": (2.0, 1.5, 1.0), "delay": (1.0, 0.75, 0.5)}
# a hang guard only, far above the slowest deck, because a slow run must never change a result
GUARD_SECONDS = 900.0
RAIL_FRACTION = 0.1
TIMESTEP_TOO_SMALL = "Timestep too small"
LEDGER = "ledger.jsonl"
REUSABLE = ("done", "no_switch")
VERSION_SECONDS = 60.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+).*\bfailed\b", re.IGNORECASE)
FAILED_VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*failed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error:\s*measure\b")
CPU_LINE = re.compile(rf"Total CPU time \(seconds\)\s*=\s*({NUMBER})")
ANALYSIS_LINE = re.compile(rf"Total analysis time \(seconds\)\s*=\s*({NUMBER})")
POINTS_LINE = re.compile(r"^[ \t]*No\. of Data Rows[ \t]*:[ \t]*(.*?)[ \t\r]*$", re.MULTILINE)
LEDGER_KEYS = ("name", "kind", "outcome", "cpu_seconds", "wall_seconds", "reruns", "max_step_ps")
INCLUDE_LINE = re.compile(r'^\s*\.(include|inc|lib)\s+(?:"([^"]+)"|\'([^\']+)\'|(\S+))(\s+\S+)?', re.IGNORECASE)


class Stopped(HeldaError):
    """A run refused or killed because another run or job of the same command failed first, or because
    the command was interrupted."""


@dataclass
class RunRequest:
    kind: str
    deck: str
    name: str
    needs: list[str] = field(default_factory=list)
    finals: dict[str, float] = field(default_factory=dict)
    switch: tuple[str, float, float] | None = None


@dataclass
class RunResult:
    outcome: str                      # done, no_switch or error
    values: dict[str, float]
    cpu_seconds: float                # summed over every attempt
    wall_seconds: float
    reruns: int
    max_step_ps: float                # of the last attempt
    folder: Path
    message: str = ""
    points: int | None = None         # accepted time points of the last attempt


def parse_output(text: str) -> tuple[dict[str, float], list[str]]:
    """Measured values and error lines of one ngspice run (stdout and stderr together)."""
    values = {}
    failed = set()
    errors = []
    in_measures = False

    for line in text.splitlines():
        if "Measurements for" in line:
            in_measures = True
            continue
        if line.startswith("Total "):
            in_measures = False

        failure = FAILED_LINE.match(line) or FAILED_VALUE.match(line)
        if failure:
            failed.add(failure.group(1).lower())
            continue

        if MEASURE_ERROR.match(line):
            # a measure that finds no crossing is a missing value, but a measure of a
            # vector that does not exist is a broken deck
            if "no such vector" in line:
                errors.append(line.strip())
            continue

        if (line.startswith("Error") or "error:" in line
                or "Timestep too small" in line or "aborted" in line):
            errors.append(line.strip())
            continue

        match = MEASURE_LINE.match(line)
        if in_measures and match:
            value = float(match.group(2))
            if math.isfinite(value):
                values[match.group(1).lower()] = value

    for name in failed:
        values.pop(name, None)
    return values, errors


def cpu_time(text: str) -> float | None:
    for pattern in (CPU_LINE, ANALYSIS_LINE):
        match = pattern.search(text)
        if match:
            return float(match.group(1))
    return None


def time_points(text: str) -> int | None:
    """Accepted time points of the last analysis, or None when ngspice printed no readable count."""
    found = POINTS_LINE.findall(text)
    if not found or not found[-1].isdigit():
        return None
    return int(found[-1])


def attempt_deck(deck: str, max_step: float, reruns: int) -> str:
    """The deck text of one attempt. An operating-point deck names its matrix solver as {matrix}: KLU
    first, then the sparse solver on the reruns, because a smaller step changes nothing in an operating
    point and KLU stops some of SDFHx1's with a time step too small where the sparse solver does not."""
    return deck.replace("{max_step}", f"{max_step:g}p").replace("{matrix}", "klu" if reruns == 0 else "")


def max_steps(kind: str) -> tuple[float, ...]:
    """The largest steps of a run and of its reruns."""
    return KIND_STEPS_PS.get(kind, MAX_STEPS_PS)


def classify(request: RunRequest, returncode: int, text: str) -> tuple[str, dict[str, float], str]:
    """Outcome, values and message of one finished ngspice run."""
    values, errors = parse_output(text)

    if returncode != 0:
        detail = f": {errors[0]}" if errors else ""
        return "error", values, f"ngspice exited with status {returncode}{detail}"
    if errors:
        return "error", values, f"ngspice reported an error: {errors[0]}"
    outcome, message = outcome_of(request, values)
    return outcome, values, message


def outcome_of(request: RunRequest, values: dict[str, float]) -> tuple[str, str]:
    """Outcome and message of a run that finished without an error, from its measured values."""
    for name, vdd in request.finals.items():
        value = values.get(name.lower())
        if value is None:
            return "error", f"final value {name} was not measured"
        if RAIL_FRACTION * vdd < value < (1 - RAIL_FRACTION) * vdd:
            return "error", f"final value {name} = {value:.4g} V lies between the rails of {vdd:g} V"

    if request.switch is not None:
        name, start, vdd = request.switch
        value = values.get(name.lower())
        if value is None:
            return "error", f"switch value {name} was not measured"
        if abs(value - start) <= RAIL_FRACTION * vdd:
            return "no_switch", f"{name} = {value:.4g} V stayed at its start level {start:g} V"

    missing = [name for name in request.needs if name.lower() not in values]
    if missing:
        return "error", "missing measurements: " + ", ".join(missing)
    return "done", ""


def available_cores() -> int:
    """Cores this process may run on, which is fewer than the machine's under taskset or a cgroup."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def fresh_run_folder(root: Path) -> Path:
    """An empty run folder, so that the ledger and the run cap count only the runs of this characterisation."""
    root = Path(root)
    if root.exists() and not root.is_dir():
        raise HeldaError(f"{root} is a file, not a run folder")
    if root.exists():
        if not (root / LEDGER).is_file() and any(root.iterdir()):
            raise HeldaError(f"{root} holds files but no {LEDGER}, so it is not a run folder to empty")
        shutil.rmtree(root)
    return make_folder(root, "run")


def read_ledger(root: Path) -> list[dict]:
    path = Path(root) / LEDGER
    if not path.exists():
        raise HeldaError(f"no run ledger at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = json.loads(line)
        except ValueError as error:
            raise HeldaError(f"{path} line {number} is not JSON: {error}") from error
        if not isinstance(row, dict) or any(key not in row for key in LEDGER_KEYS):
            raise HeldaError(f"{path} line {number} lacks one of {', '.join(LEDGER_KEYS)}")
        rows.append(row)
    return rows


def count_runs(root: Path) -> int:
    """Runs started, reruns included; results taken from the reuse store are not runs."""
    return sum(1 for row in read_ledger(root) if not row.get("reused"))


def ngspice_version(ngspice: str) -> str:
    try:
        done = subprocess.run([ngspice, "--version"], stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=VERSION_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HeldaError(f"cannot read the version of {ngspice}: {error}") from error
    if done.returncode != 0 or not done.stdout.strip():
        raise HeldaError(f"{ngspice} --version exited with status {done.returncode} and printed no version")
    return done.stdout


def file_hash(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise HeldaError(f"cannot read {path} to key the reuse store: {error}") from error


def included_files(text: str, base: Path) -> list[Path]:
    paths = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        # a .lib line with one word opens a section and names no file
        if match and not (match[1].lower() == "lib" and match[5] is None):
            name = match[2] or match[3] or match[4]
            path = Path(name) if Path(name).is_absolute() else Path(base) / name
            paths.append(path.resolve())
    return paths


class Store:
    """Finished results of earlier commands, one JSON file each, named by the hash of what decides them."""

    def __init__(self, folder: Path, ngspice: str, osdi: Path | None):
        self.folder = make_folder(folder, "reuse store")
        self.version = ngspice_version(ngspice)
        self.osdi = file_hash(osdi) if osdi is not None else ""
        self.hashes: dict[Path, list[str]] = {}
        self.lock = threading.Lock()

    def models(self, text: str, base: Path, seen: set[Path]) -> list[str]:
        # included files are followed to any depth and read once a command
        hashes = []
        for path in included_files(text, base):
            if path in seen:
                continue
            seen.add(path)
            with self.lock:
                known = self.hashes.get(path)
            if known is None:
                if not path.is_file():
                    raise HeldaError(f"included file {path} is missing, so the deck cannot be keyed for reuse")
                known = [file_hash(path)] + self.models(path.read_text(errors="replace"), path.parent, seen)
                with self.lock:
                    self.hashes[path] = known
            hashes += known
        return hashes

    def key(self, request: RunRequest, base: Path) -> str:
        fields = {"deck": request.deck, "models": self.models(request.deck, base, set()), "osdi": self.osdi,
                  "ngspice": self.version, "kind": request.kind, "needs": request.needs,
                  "finals": request.finals, "switch": request.switch, "steps": max_steps(request.kind)}
        return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def read(self, key: str, request: RunRequest) -> dict | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise HeldaError(f"reuse store entry {path} cannot be read ({error}); delete it to run its deck again")
        problem = entry_problem(entry, key, request)
        if problem:
            raise HeldaError(f"reuse store entry {path} {problem}; delete it to run its deck again")
        return entry

    def write(self, key: str, request: RunRequest, result: RunResult) -> None:
        entry = {"key": key, "name": request.name, "outcome": result.outcome, "values": result.values,
                 "cpu_seconds": round(result.cpu_seconds, 6), "wall_seconds": round(result.wall_seconds, 6),
                 "reruns": result.reruns, "max_step_ps": result.max_step_ps, "message": result.message,
                 "points": result.points}
        path = self.path(key)
        path.parent.mkdir(exist_ok=True)

        # written aside and renamed, so a command killed while writing leaves no half entry
        partial = path.with_name(f"{key}.{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps(entry) + "\n")
        os.replace(partial, path)


def entry_problem(entry, key: str, request: RunRequest) -> str:
    """What is wrong with one store entry for this request, or nothing."""
    if not isinstance(entry, dict):
        return "is not a JSON object"
    missing = [name for name in ("key", "outcome", "values", "cpu_seconds", "wall_seconds", "reruns",
                                 "max_step_ps", "message", "points") if name not in entry]
    if missing:
        return "lacks " + ", ".join(missing)
    if entry["key"] != key:
        return f"holds the key {entry['key']!r}, not its own"
    if entry["outcome"] not in REUSABLE:
        return f"has the outcome {entry['outcome']!r}, which is never stored"
    values = entry["values"]
    if not isinstance(values, dict) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in values.values()):
        return "has a measured value that is not a finite number"
    for name in ("cpu_seconds", "wall_seconds"):
        value = entry[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            return f"has {name} {value!r}"
    reruns = entry["reruns"]
    steps = max_steps(request.kind)
    if (entry["max_step_ps"] not in steps or isinstance(reruns, bool) or not isinstance(reruns, int)
            or not 0 <= reruns < len(steps)):
        return f"has a largest step of {entry['max_step_ps']!r} ps after {entry['reruns']!r} reruns"
    if not isinstance(entry["message"], str):
        return "has a message that is not text"
    points = entry["points"]
    if points is not None and (isinstance(points, bool) or not isinstance(points, int) or points < 0):
        return f"has {points!r} accepted time points"
    outcome, _ = outcome_of(request, {name.lower(): float(value) for name, value in values.items()})
    if outcome != entry["outcome"]:
        return f"says {entry['outcome']} but its values give {outcome}"
    return ""


class Runner:
    _ledger_lock = threading.Lock()

    def __init__(self, root: Path, osdi: Path | None, workers: int | None = None,
                 ngspice: str = "ngspice", guard_seconds: float = GUARD_SECONDS,
                 store: Path | None = None, progress=None):
        found = shutil.which(ngspice)
        if found is None:
            raise HeldaError(f"ngspice executable '{ngspice}' was not found on PATH")
        if osdi is not None and not Path(osdi).is_file():
            raise HeldaError(f"OSDI model library {osdi} does not exist")
        if (isinstance(guard_seconds, bool) or not isinstance(guard_seconds, (int, float))
                or not 0 < guard_seconds < math.inf):
            raise HeldaError(f"run guard must be a positive number of seconds, not {guard_seconds!r}")

        self.root = Path(root)
        self.osdi = Path(osdi).resolve() if osdi is not None else None
        self.workers = workers or available_cores()
        self.ngspice = os.path.abspath(found)
        self.guard_seconds = float(guard_seconds)
        make_folder(self.root, "run")
        self.store = Store(store, self.ngspice, self.osdi) if store is not None else None
        self.progress = progress

        # counts of this command, and the first failure, which stops every later launch
        self.lock = threading.Lock()
        self.started = 0
        self.reused = 0
        self.failure: BaseException | None = None
        self.stopping = threading.Event()
        self.running: set[subprocess.Popen] = set()
        self.stopped_runs = 0
        self.signal = ""
        self.stored = 0
        interrupt.watch(self)
        if interrupt.caught() is not None:
            self.interrupt(interrupt.name())

    def guard(self, kind: str) -> float:
        """Wall seconds after which a run is taken as hung. Every deck kind has the same guard."""
        return self.guard_seconds

    def run(self, request: RunRequest) -> RunResult:
        try:
            result = self.execute(request)
            if result.outcome == "error":
                raise HeldaError(f"ngspice run {result.folder}: {result.message}")
        except HeldaError as error:
            self.halt(error)
            raise
        return result

    def halt(self, error: BaseException) -> None:
        """Keep the first failure, refuse every later launch and kill the runs in flight."""
        with self.lock:
            if self.failure is None and not isinstance(error, Stopped) and not self.signal:
                self.failure = error
        self.stop()

    def interrupt(self, name: str) -> None:
        """A signal to the command: refuse every later launch and kill the runs in flight."""
        with self.lock:
            self.signal = self.signal or name
        self.stop()

    def stop(self) -> None:
        with self.lock:
            self.stopping.set()
            running = list(self.running)
        for process in running:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

    def stopped(self, folder: Path) -> Stopped:
        if self.signal:
            return Stopped(f"ngspice run {folder} was stopped by {self.signal}")
        return Stopped(f"ngspice run {folder} was stopped because another run or job failed first")

    def run_all(self, requests: list[RunRequest]) -> list[RunResult]:
        names = [request.name for request in requests]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise HeldaError("run names must be unique: " + ", ".join(repeated))
        return self.map(self.run, requests, self.workers)

    def map(self, function, items, workers: int) -> list:
        """Results in order. The first failure halts the runner, so items still queued refuse to launch."""
        def guarded(item):
            try:
                return function(item)
            except Exception as error:
                self.halt(error)
                raise

        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(guarded, item) for item in items]
            wait(futures, return_when=FIRST_EXCEPTION)
            for future in futures:
                future.cancel()
        # the pool has drained here, so every run still going has finished or was killed
        if self.failure is not None:
            raise self.failure
        for future in futures:
            if not future.cancelled() and future.exception() is not None:
                raise future.exception()
        return [future.result() for future in futures]

    def execute(self, request: RunRequest) -> RunResult:
        """One request with its reruns, without raising on an error outcome."""
        self.check(request)
        folder = self.root / request.name
        if self.stopping.is_set():
            raise self.stopped(folder)
        folder.mkdir(parents=True, exist_ok=True)
        key = None
        if self.store is not None:
            key = self.store.key(request, folder)
            entry = self.store.read(key, request)
            if entry is not None:
                return self.reuse(request, folder, entry, self.store.path(key))
        self.write_init(folder)
        guard = self.guard(request.kind)

        cpu_total = 0.0
        wall_total = 0.0
        steps = max_steps(request.kind)
        for reruns, max_step in enumerate(steps):
            deck = attempt_deck(request.deck, max_step, reruns)
            (folder / "deck.sp").write_text(deck)

            returncode, text, wall = self.launch(folder, guard)
            if self.stopping.is_set():
                self.record_stopped(request, wall, reruns, max_step)
                raise self.stopped(folder)
            # a hung run is never rerun, because a result must not depend on how long a run took
            if returncode is None:
                cpu_total += wall
                wall_total += wall
                self.record(request, "stall", wall, wall, reruns, max_step)
                message = (f"hung past its wall guard of {guard:g} s at a largest step of {max_step:g}p "
                           "and no value was recorded")
                return RunResult("error", {}, cpu_total, wall_total, reruns, max_step, folder, message)

            cpu = cpu_time(text)
            cpu = wall if cpu is None else cpu
            cpu_total += cpu
            wall_total += wall
            points = time_points(text)
            outcome, values, message = classify(request, returncode, text)
            # a time step collapse on a sharp edge is retried at the smaller steps, because the
            # same deck converges there, and the rerun is counted
            if outcome == "error" and TIMESTEP_TOO_SMALL in text and max_step != steps[-1]:
                self.record(request, "timestep", cpu, wall, reruns, max_step, points)
                self.notice(folder, "hit a time step too small", max_step, steps)
                continue
            self.record(request, outcome, cpu, wall, reruns, max_step, points)
            result = RunResult(outcome, values, cpu_total, wall_total, reruns, max_step, folder, message, points)
            if key is not None and outcome in REUSABLE:
                self.store.write(key, request, result)
                with self.lock:
                    self.stored += 1
            return result

    def reuse(self, request: RunRequest, folder: Path, entry: dict, source: Path) -> RunResult:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(attempt_deck(request.deck, entry["max_step_ps"], entry["reruns"]))
        (folder / "reused").write_text(f"{source}\n")
        with self.lock:
            self.reused += 1
        self.record(request, entry["outcome"], entry["cpu_seconds"], entry["wall_seconds"], entry["reruns"],
                    entry["max_step_ps"], entry["points"], reused=True)
        self.show_runs()
        values = {name.lower(): float(value) for name, value in entry["values"].items()}
        return RunResult(entry["outcome"], values, entry["cpu_seconds"], entry["wall_seconds"], entry["reruns"],
                         entry["max_step_ps"], folder, entry["message"], entry["points"])

    def notice(self, folder: Path, what: str, max_step: float, steps: tuple[float, ...]) -> None:
        if self.progress is None:
            return
        smaller = [step for step in steps if step < max_step]
        then = f"rerun at {smaller[0]:g}p" if smaller else "no smaller step is left"
        self.progress.notice(f"run {folder} {what} at {max_step:g}p, {then}")

    def show_runs(self) -> None:
        if self.progress is not None:
            self.progress.runs(self.started, self.reused)

    def sweep(self, request: RunRequest) -> Path:
        """A deck without a transient, such as a DC sweep that writes its own data file.

        There is no largest step to shrink, so a stall or an error ends it at once.
        """
        if request.kind != "table":
            raise HeldaError(f"run {request.name}: only table decks are swept, not '{request.kind}'")
        if not request.name or request.name in (".", "..") or "/" in request.name:
            raise HeldaError(f"run name '{request.name}' cannot be a folder name")
        folder = self.root / request.name
        folder.mkdir(parents=True, exist_ok=True)
        self.write_init(folder)
        (folder / "deck.sp").write_text(request.deck)
        guard = self.guard(request.kind)
        returncode, text, wall = self.launch(folder, guard)
        if self.stopping.is_set():
            self.record_stopped(request, wall, 0, 0.0)
            raise self.stopped(folder)
        if returncode is None:
            self.record(request, "stall", wall, wall, 0, 0.0)
            raise HeldaError(f"ngspice run {folder}: stalled past its guard of {guard:g} s")
        cpu = cpu_time(text)
        _, errors = parse_output(text)
        outcome = "error" if returncode != 0 or errors else "done"
        self.record(request, outcome, wall if cpu is None else cpu, wall, 0, 0.0, time_points(text))
        if outcome == "error":
            detail = errors[0] if errors else f"exit status {returncode}"
            raise HeldaError(f"ngspice run {folder}: {detail}")
        return folder

    def check(self, request: RunRequest) -> None:
        if request.kind not in KINDS:
            raise HeldaError(f"run {request.name}: unknown deck kind '{request.kind}'")
        if not request.name or request.name in (".", "..") or "/" in request.name:
            raise HeldaError(f"run name '{request.name}' cannot be a folder name")
        tran = [line for line in request.deck.splitlines() if line.strip().lower().startswith(".tran")]
        if not any("{max_step}" in line for line in tran):
            raise HeldaError(f"run {request.name}: the .tran line has no {{max_step}} placeholder")

    def write_init(self, folder: Path) -> None:
        lines = []
        if self.osdi is not None:
            lines.append(f"osdi {self.osdi}")
        lines.append("set num_threads=1")
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def launch(self, folder: Path, guard: float) -> tuple[int | None, str, float]:
        """Return code (None after a stall), output text and wall seconds."""
        env = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
        out_path = folder / "ngspice.out"
        err_path = folder / "ngspice.err"

        # stdout and stderr go to separate files because ngspice buffers stdout,
        # and one shared file can split a line of one stream with the other
        start = time.monotonic()
        with open(out_path, "w") as out, open(err_path, "w") as err:
            # started under the lock, so that a halt either refuses the run or finds it to kill
            with self.lock:
                if self.stopping.is_set():
                    raise self.stopped(folder)
                process = subprocess.Popen([self.ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                                           stdin=subprocess.DEVNULL, stdout=out, stderr=err,
                                           start_new_session=True)
                self.started += 1
                self.running.add(process)
            self.show_runs()
            try:
                returncode = process.wait(timeout=guard)
            except subprocess.TimeoutExpired:
                try:
                    os.killpg(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
                process.wait()
                returncode = None
            finally:
                with self.lock:
                    self.running.discard(process)
        wall = time.monotonic() - start

        text = out_path.read_text(errors="replace") + "\n" + err_path.read_text(errors="replace")
        return returncode, text, wall

    def record_stopped(self, request: RunRequest, wall: float, reruns: int, max_step: float) -> None:
        """A run that ended after a halt or an interrupt, killed or not; its result is not kept."""
        with self.lock:
            self.stopped_runs += 1
        self.record(request, "stopped", wall, wall, reruns, max_step)

    def record(self, request: RunRequest, outcome: str, cpu: float, wall: float,
               reruns: int, max_step: float, points: int | None = None, reused: bool = False) -> None:
        row = {"name": request.name, "kind": request.kind, "outcome": outcome,
               "cpu_seconds": round(cpu, 6), "wall_seconds": round(wall, 6),
               "reruns": reruns, "max_step_ps": max_step, "points": points}
        if reused:
            row["reused"] = True
        with self._ledger_lock, open(self.root / LEDGER, "a") as ledger:
            ledger.write(json.dumps(row) + "\n")
