import json
import math
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from helda.files import read_text, write_text
from helda.model import HeldaError

PARTS = ("install", "characterisation", "own_checks", "signoff", "tests")
CAP_STEP = 100
# a later sample may accept at most this many times the recorded time points a run
POINTS_LIMIT = 1.10
FINISHED = ("done", "no_switch")

PART_LINE = re.compile(r"^ci time: (\S+) (\d+) s$")
RUNS_LINE = re.compile(r"^(\S+): (\d+) ngspice runs of a cap of (\d+) with (\d+) workers(?:, (\d+) accepted time points)?$")
HEAD_LINE = re.compile(r"^ci: commit (\S+) on (\d+) cores$")


@dataclass
class CiLog:
    commit: str
    cores: int
    parts: dict[str, int]           # seconds
    corner: str
    runs: int
    cap: int
    workers: int
    points: int                     # accepted time points of every run

    @property
    def total(self) -> int:
        return sum(self.parts.values())

    @property
    def points_per_run(self) -> float:
        return round(self.points / self.runs, 1)


@dataclass
class Cap:
    limit_s: int
    fixed_s: int                    # every part but the characterisation
    seconds_per_run: float
    cap: int                        # runs that fit, rounded down to CAP_STEP
    fits: bool                      # the runs used today fit under it


def read_ci_log(text: str, source: str = "CI log") -> CiLog:
    parts: dict[str, int] = {}
    runs = head = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("ci time:"):
            found = PART_LINE.match(line)
            if found is None:
                raise HeldaError(f"{source}: unreadable part time {line!r}")
            if found[1] in parts:
                raise HeldaError(f"{source}: part {found[1]} is timed twice")
            parts[found[1]] = int(found[2])
        elif line.startswith("ci: commit"):
            head = HEAD_LINE.match(line)
            if head is None:
                raise HeldaError(f"{source}: unreadable head line {line!r}")
        elif "ngspice runs of a cap of" in line:
            if runs is not None:
                raise HeldaError(f"{source}: more than one characterised corner; the CI sample has one")
            runs = RUNS_LINE.match(line)
            if runs is None:
                raise HeldaError(f"{source}: unreadable run count {line!r}")

    missing = [part for part in PARTS if part not in parts]
    if missing:
        raise HeldaError(f"{source}: no time for {', '.join(missing)}, so CI did not run to its end")
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        raise HeldaError(f"{source}: unknown parts {', '.join(unknown)}")
    if runs is None or head is None:
        raise HeldaError(f"{source}: no {'run count' if runs is None else 'commit line'}")
    if int(runs[2]) == 0 or parts["characterisation"] == 0:
        raise HeldaError(f"{source}: the characterisation ran no ngspice run or took no time")
    if runs[5] is None:
        raise HeldaError(f"{source}: the run count line gives no accepted time points")
    if int(runs[5]) == 0:
        raise HeldaError(f"{source}: the runs of the characterisation accepted no time point")
    return CiLog(head[1], int(head[2]), parts, runs[1], int(runs[2]), int(runs[3]), int(runs[4]), int(runs[5]))


def run_cap(log: CiLog, limit_minutes: float) -> Cap:
    """Runs that fit in the limit when the characterisation grows in proportion to its runs and the rest stays."""
    if not math.isfinite(limit_minutes) or limit_minutes <= 0:
        raise HeldaError(f"the CI time limit must be a positive number of minutes, not {limit_minutes:g}")
    limit_s = int(round(limit_minutes * 60))
    fixed = log.total - log.parts["characterisation"]
    per_run = log.parts["characterisation"] / log.runs
    room = limit_s - fixed
    # whole seconds and runs, so that a run that just fits is not lost to rounding
    cap = room * log.runs // (log.parts["characterisation"] * CAP_STEP) * CAP_STEP if room > 0 else 0
    return Cap(limit_s, fixed, per_run, cap, cap >= log.runs)


def ci_budget_section(log: CiLog, cap: Cap, source: str) -> str:
    rows = "\n".join(f"| {part.replace('_', ' ')} | {log.parts[part]} |" for part in PARTS)
    verdict = (f"The run cap of `config/ci_sample.toml` is set to {cap.cap}." if cap.fits else
               f"The {log.runs} runs of today do not fit: at most {cap.cap} would.")
    return f"""## CI on two cores

`.ci/run` on a clean clone of {log.commit} with an empty HOME, pinned with `taskset -c 0,1` ({log.cores} cores seen, {log.workers} workers). Written by `helda ci-budget` from that run's log ({source}, which is not committed).

| part | wall seconds |
|---|---|
{rows}
| whole run | {log.total} |

The characterisation of corner {log.corner} took {log.runs} ngspice runs under a cap of {log.cap}, so {cap.seconds_per_run:.3f} s a run. The other parts took {cap.fixed_s} s and do not grow with the runs. Within {cap.limit_s} s the characterisation may take {cap.limit_s} - {cap.fixed_s} = {cap.limit_s - cap.fixed_s} s, which is {(cap.limit_s - cap.fixed_s) / cap.seconds_per_run:.0f} runs, rounded down to {cap.cap}. {verdict}

The runs accepted {log.points} time points, {log.points_per_run:.1f} a run. This count does not change with the machine, so it bounds the time of a later sample where the run cap alone does not, and a sample that accepts more than {POINTS_LIMIT:.2f} times as many points a run fails `tests/test_flow.py`.
"""


def points_record(log: CiLog) -> dict:
    return {"commit": log.commit, "cores": log.cores, "runs": log.runs, "cap": log.cap,
            "points_per_run": log.points_per_run, "limit": POINTS_LIMIT}


def write_ci_budget(log_path: Path, out: Path, limit_minutes: float = 45.0) -> tuple[Path, Path, Cap]:
    """The budget section at OUT and the points record beside it, with the same stem and .json."""
    log_path = Path(log_path)
    out = Path(out)
    if out.suffix == ".json":
        raise HeldaError(f"the CI budget section {out} would be overwritten by its own points record")
    log = read_ci_log(read_text(log_path, "CI log", errors="replace"), str(log_path))
    cap = run_cap(log, limit_minutes)
    section = write_text(out, ci_budget_section(log, cap, log_path.name), "CI budget section")
    record = write_text(out.with_suffix(".json"), json.dumps(points_record(log), indent=1) + "\n",
                        "CI points record")
    return section, record, cap


def _count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def points_per_run(rows: list[dict], source: str = "run ledger") -> float:
    """Accepted time points over every run of a ledger, counting a run without a count as none."""
    if not rows:
        raise HeldaError(f"{source} holds no run")
    total = counted = 0
    for row in rows:
        points = row.get("points")
        if points is None:
            if row.get("outcome") in FINISHED:
                raise HeldaError(f"{source}: run {row.get('name')} ended {row['outcome']} without a count of "
                                 "accepted time points")
            continue
        if not _count(points) or points < 0:
            raise HeldaError(f"{source}: run {row.get('name')} has {points!r} accepted time points")
        total += points
        counted += 1
    if not counted:
        raise HeldaError(f"{source}: no run has a count of accepted time points")
    return total / len(rows)


def read_points_record(path: Path) -> dict:
    path = Path(path)
    text = read_text(path, "CI points record")
    try:
        record = json.loads(text)
    except ValueError as error:
        raise HeldaError(f"CI points record {path} is not JSON: {error}") from None
    problem = record_problem(record)
    if problem:
        raise HeldaError(f"CI points record {path} {problem}")
    return record


def record_problem(record) -> str:
    """What is wrong with a points record, or nothing."""
    if not isinstance(record, dict):
        return "is not a JSON object"
    missing = [name for name in ("commit", "cores", "runs", "cap", "points_per_run", "limit") if name not in record]
    if missing:
        return "lacks " + ", ".join(missing)
    if not isinstance(record["commit"], str) or not record["commit"]:
        return f"names no commit ({record['commit']!r})"
    for name in ("cores", "runs", "cap"):
        if not _count(record[name]) or record[name] <= 0:
            return f"has {name} {record[name]!r}"
    figure = record["points_per_run"]
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not 0 < figure < math.inf:
        return f"has {figure!r} points a run"
    if record["limit"] != POINTS_LIMIT:
        return f"has the limit {record['limit']!r}, not {POINTS_LIMIT}; write it again with helda ci-budget"
    return ""


def check_points(measured_per_run: float, recorded: dict) -> None:
    """Fails when a sample accepts more time points a run than the recorded CI run allows."""
    problem = record_problem(recorded)
    if problem:
        raise HeldaError(f"the CI points record {problem}")
    if isinstance(measured_per_run, bool) or not isinstance(measured_per_run, (int, float)) \
            or not 0 <= measured_per_run < math.inf:
        raise HeldaError(f"the measured points a run must be a finite number, not {measured_per_run!r}")

    # compared as the decimals written, so that a sample at exactly the limit is not failed by rounding
    limit = Fraction(repr(recorded["points_per_run"])) * Fraction(repr(POINTS_LIMIT))
    if Fraction(repr(measured_per_run)) > limit:
        raise HeldaError(f"the sample accepted {measured_per_run:.1f} time points a run, more than "
                         f"{POINTS_LIMIT:.2f} times the {recorded['points_per_run']:g} of the CI run at "
                         f"{recorded['commit']} ({float(limit):.2f})")
