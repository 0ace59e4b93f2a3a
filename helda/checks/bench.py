import datetime
import statistics
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from helda import interrupt
from helda import kit as kitlib
from helda.characterise.flow import Budget, CellJob, expected_delay
from helda.config import shown
from helda.model import HeldaError
from helda.netlist import kit_paths, read_cells
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import switch_resistance
from helda.solver.screen import screen
from helda.solver.transient import SolverRunner, solver_pool
from helda.spice.runner import Runner, available_cores, read_ledger

BENCH_SLEW_PS = 20.0
BENCH_LOAD_FF = 2.88
TIMED_RUNS = 3
GIT_TIMEOUT_SECONDS = 30.0


@dataclass
class Brackets:
    entries: int = 0
    fill_runs: int = 0
    bracket_runs: int = 0
    solver_runs: int = 0
    tables: int = 0

    @property
    def per_entry(self) -> float:
        if not self.entries:
            raise HeldaError("no constraint entries were filled")
        return (self.fill_runs + self.bracket_runs) / self.entries


@dataclass
class CellBench:
    cell: str
    ngspice_seconds: float
    solver_seconds: float
    with_solver: Brackets = field(default_factory=Brackets)
    without_solver: Brackets = field(default_factory=Brackets)

    @property
    def ratio(self) -> float:
        return self.solver_seconds / self.ngspice_seconds


def _median_time(function, runs: int) -> float:
    times = []
    for _ in range(runs):
        started = time.perf_counter()
        function()
        times.append(time.perf_counter() - started)
    return statistics.median(times)


def _git(*args: str) -> str | None:
    try:
        done = subprocess.run(["git", *args], capture_output=True, text=True,
                              timeout=GIT_TIMEOUT_SECONDS)
    except (OSError, subprocess.SubprocessError):
        return None
    return done.stdout if done.returncode == 0 else None


def commit_state() -> str:
    """The commit the bench ran at, for its report. The bench never fails for want of git."""
    commit = _git("rev-parse", "--short", "HEAD")
    if commit is None or not commit.strip():
        return "an unknown commit (git could not name it)"
    status = _git("status", "--porcelain", "--untracked-files=no")
    if status is None:
        return f"commit {commit.strip()} (git could not tell whether it had uncommitted changes)"
    if status.strip():
        return f"commit {commit.strip()} with uncommitted changes"
    return f"commit {commit.strip()}"


def bench(config, build: Path, workers: int | None = None) -> tuple[list[CellBench], Path]:
    """Runs under BUILD/bench, with the report in BUILD/bench/bench.md."""
    devices = build / "devices"
    build = build / "bench"
    kit = kit_paths(config.kit)
    corner = config.corners[0]
    workers = workers or config.workers or available_cores()
    header = kitlib.read_header(kit.liberty(corner.process))
    model_file = kit.model(corner.process)
    resistance = switch_resistance(corner, model_file, kit.osdi, devices)
    circuits = read_cells(config.netlist_file(kit), config.cells)
    results = []

    with solver_pool(workers) as pool:
        for cell in config.cells:
            circuit = circuits[cell]
            behaviour = recognise(circuit, resistance)
            arcs = discover(behaviour)

            # one deck of the first delay arc at the middle of its table, timed in both
            arc = next(a for a in arcs if a.timing_sense is not None)
            edge = sorted(arc.sequences)[0]
            timing_root = build / "timing" / corner.name
            single = Runner(timing_root, kit.osdi, workers=1)
            local = SolverRunner(circuit, corner.process, kit.osdi, devices)
            job = CellJob(circuit, behaviour, arcs, corner, model_file, header, single,
                          Budget(single, 10 ** 9), config.seed, 0, False, 1, local)
            built = job.build(arc.sequences[edge], slew_ps=BENCH_SLEW_PS, load_ff=BENCH_LOAD_FF, kind="delay",
                              measures=("delay", "slew", "final"),
                              expected_delay_ps=expected_delay(BENCH_SLEW_PS, BENCH_LOAD_FF, corner.vdd))
            local.run(built.request("warm"))
            ngspice = _median_time(lambda: single.run(built.request(job.name("timed"))), TIMED_RUNS)
            solver = _median_time(lambda: local.run(built.request("timed")), TIMED_RUNS)
            result = CellBench(circuit.name, ngspice, solver)

            # the same constraint tables filled with each kind of first bracket
            for mode, tally in (("solver", result.with_solver), ("bisection", result.without_solver)):
                root = build / mode / corner.name
                runner = Runner(root, kit.osdi, workers=workers)
                solver_runner = None
                kept = arcs
                if mode == "solver":
                    solver_runner = SolverRunner(circuit, corner.process, kit.osdi, devices, pool=pool)
                    kept = screen(behaviour, arcs, solver_runner, model_file, corner, header.thresholds).arcs
                job = CellJob(circuit, behaviour, kept, corner, model_file, header, runner,
                              Budget(runner, config.max_runs * 4), config.seed, 0, False, workers, solver_runner)
                tables = [(a, e) for a in kept if a.timing_sense is None for e in sorted(a.sequences)]
                for record in job._parallel(lambda item: job.constraint_table(*item), tables):
                    tally.entries += record.entries
                    tally.fill_runs += record.fill_runs
                    tally.bracket_runs += record.bracket_runs
                    tally.solver_runs += record.solver_runs
                    tally.tables += 1
            results.append(result)

    interrupt.check()
    medians = _medians(build)
    path = build / "bench.md"
    made = f"{commit_state()} on {datetime.date.today().isoformat()}"
    path.write_text(_report(config, corner, results, medians, workers, made))
    interrupt.wrote(path)
    return results, path


def _medians(build: Path) -> dict[str, float]:
    times: dict[str, list[float]] = {}
    for folder in ("solver", "bisection", "timing"):
        for ledger in (build / folder).glob("*/ledger.jsonl"):
            for row in read_ledger(ledger.parent):
                if row["outcome"] in ("done", "no_switch"):
                    times.setdefault(row["kind"], []).append(float(row["cpu_seconds"]))
    if not times:
        raise HeldaError(f"the bench in {build} left no finished runs")
    return {kind: round(statistics.median(values), 4) for kind, values in times.items()}


def _report(config, corner, results: list[CellBench], medians: dict[str, float], workers: int, made: str) -> str:
    command = f"helda bench {shown(config.path)}"
    lines = ["## Bench", "",
             f"Made by `{command}` (`make bench`) at {made}, at corner {corner.name} with {workers} workers. "
             "The solver and ngspice "
             f"ran the same delay deck ({BENCH_SLEW_PS:g} ps slew, {BENCH_LOAD_FF:g} fF) of each cell "
             f"{TIMED_RUNS} times one after the other, and the median wall time of each is given. Every constraint "
             "and pulse-width table of each cell was then filled twice without middles or unseen points, once "
             "with the first entry bracketed by the solver and once by a coarse bisection in ngspice, and the "
             "ngspice runs of each fill, the first bracket included, are divided by the entries.", "",
             "| cell | ngspice run (s) | solver run (s) | solver over ngspice | ngspice runs per entry, solver "
             "bracket | ngspice runs per entry, bisection bracket | solver runs for the brackets |",
             "|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: result.cell):
        lines.append(f"| {result.cell} | {result.ngspice_seconds:.3f} | {result.solver_seconds:.3f} | "
                     f"{result.ratio:.2f} | {result.with_solver.per_entry:.2f} | "
                     f"{result.without_solver.per_entry:.2f} | {result.with_solver.solver_runs} |")
    lines += ["", "The median CPU seconds of one finished ngspice run of each deck kind are given for reference. "
              "They set no run guard and no largest step.", "", "| deck kind | median CPU s |", "|---|---|"]
    for kind, seconds in sorted(medians.items()):
        lines.append(f"| {kind} | {seconds:.3f} |")
    lines.append("")
    return "\n".join(lines)
