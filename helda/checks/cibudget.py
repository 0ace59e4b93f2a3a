import math
import re
from dataclasses import dataclass
from pathlib import Path

from helda.files import read_text, write_text
from helda.model import HeldaError

PARTS = ("install", "characterisation", "own_checks", "signoff", "tests")
CAP_STEP = 100

PART_LINE = re.compile(r"^ci time: (\S+) (\d+) s$")
RUNS_LINE = re.compile(r"^(\S+): (\d+) ngspice runs of a cap of (\d+) with (\d+) workers$")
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

    @property
    def total(self) -> int:
        return sum(self.parts.values())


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
    return CiLog(head[1], int(head[2]), parts, runs[1], int(runs[2]), int(runs[3]), int(runs[4]))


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
"""


def write_ci_budget(log_path: Path, out: Path, limit_minutes: float = 45.0) -> tuple[Path, Cap]:
    log_path = Path(log_path)
    log = read_ci_log(read_text(log_path, "CI log", errors="replace"), str(log_path))
    cap = run_cap(log, limit_minutes)
    return write_text(out, ci_budget_section(log, cap, log_path.name), "CI budget section"), cap
