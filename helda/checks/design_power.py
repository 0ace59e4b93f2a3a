import datetime
import math
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from helda.checks.bench import commit_state
from helda.checks.mapping import (
    FLOP_CELL, abc_environment, count_cells, liberty_cells, sequential_count, yosys_errors)
from helda.config import shown
from helda.files import package_file, read_text
from helda.kit import read_pin_power, read_pins
from helda.model import HeldaError
from helda.netlist import kit_paths
from helda.recognition.logic import Expr

TOP = "gcd"
TRANSITION_PS = 20.0
YOSYS_TIMEOUT_SECONDS = 300.0
STA_TIMEOUT_SECONDS = 300.0
VERSION_TIMEOUT_SECONDS = 30.0

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
COLUMNS = ("internal", "switching", "leakage", "total")

# report_power rounds every figure to its digits, so sums are checked to within this share
SUM_TOLERANCE = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PERCENT = r"[-+]?\d+(?:\.\d+)?%"
HEADER_LINE = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
UNIT_LINE = re.compile(r"^\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*$")
RULE_LINE = re.compile(r"^-{10,}\s*$")
ROW_LINE = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({PERCENT})\s*$")
SHARE_LINE = re.compile(rf"^\s+({PERCENT})\s+({PERCENT})\s+({PERCENT})\s*$")
INSTANCE_HEADER = re.compile(r"^\s*Internal\s+Switching\s+Leakage\s+Total\s*$")
INSTANCE_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s*$")
FLOPS_LINE = re.compile(r"^flops\s+(\S+)\s+(\d+)\s*(\S*)\s*$")
ACTIVITY_LINE = re.compile(rf"^activity\s+(input|clock)\s+(\S+)\s+({NUMBER})\s+({NUMBER})\s+(\w+)\s*$")
WARNING_CODE = re.compile(r"^Warning(?:\s+(\d+))?:\s*(\S+?)(?:\s+line\s+\d+)?,\s*(.*)$")


@dataclass(frozen=True)
class PowerRow:
    internal: float
    switching: float
    leakage: float
    total: float


@dataclass(frozen=True)
class Activity:
    kind: str                         # input or clock
    port: str
    density: float                    # transitions per second
    duty: float
    origin: str                       # as OpenSTA names it (input, clock, user)


@dataclass
class Synthesis:
    netlist: Path
    cells: dict[str, int]
    flops: int
    log: Path


@dataclass
class PowerRun:
    label: str                        # kit or helda
    library: Path
    library_name: str                 # as OpenSTA names the linked flop's library
    flops: int
    rows: dict[str, PowerRow]
    instances: dict[str, PowerRow]
    activities: list[Activity]
    library_warnings: list[str]       # printed while the sequential library was read
    other_warnings: list[str]
    folder: Path


@dataclass(frozen=True)
class PinEnergy:
    cell: str
    pin: str
    state: str                        # D=0 QN=1
    kit_vdd: tuple                    # (rise, fall) in fJ, None where no group covers the state
    kit_vss: tuple
    helda: tuple

    @staticmethod
    def cycle(pair) -> float | None:
        return None if pair is None else pair[0] + pair[1]


@dataclass
class DesignPower:
    synthesis: Synthesis
    runs: list[PowerRun]
    tools: dict[str, str]
    path: Path
    command: str
    made: str
    pins: list[PinEnergy] = None

    @property
    def ratio(self) -> float:
        kit, helda = self.runs
        return helda.rows["Sequential"].internal / kit.rows["Sequential"].internal


# input-pin energy against the kit

def _at(table, slew: float, where: str) -> float:
    index, values = table
    if not index:
        return values[0]
    for point, value in zip(index, values):
        if math.isclose(point, slew):
            return value
    raise HeldaError(f"{where}: {slew:g} ps is not a point of the index {index}")


def _covering(groups, levels: dict, where: str):
    """The (rise, fall) energies of the one group whose when holds at the levels, or None."""
    matching = [group for group in groups if group.when is None or Expr.parse(group.when).evaluate(levels) == 1]
    if len(matching) > 1:
        raise HeldaError(f"{where}: {len(matching)} groups cover {levels}")
    if not matching:
        return None
    tables = matching[0].tables
    return tuple(_at(tables[edge], TRANSITION_PS, f"{where} {edge}") if edge in tables else 0.0
                 for edge in ("rise_power", "fall_power"))


def pin_energies(kit_library: Path, library: Path, cell: str) -> list[PinEnergy]:
    """Rise and fall energy of every input pin at the 20 ps point in each state of the other pins,
    from the kit's VDD and VSS groups and from the HELDA groups."""
    pins = read_pins(library, cell)
    inputs = sorted(name for name, direction in pins.items() if direction == "input")
    outputs = sorted(name for name, direction in pins.items() if direction == "output")
    ours = read_pin_power(library, cell)
    theirs = read_pin_power(kit_library, cell)
    rows = []
    for pin in inputs:
        names = [name for name in inputs if name != pin] + outputs
        for bits in range(1 << len(names)):
            levels = {name: (bits >> position) & 1 for position, name in enumerate(names)}
            where = f"{cell} pin {pin}"
            found = [_covering([g for g in theirs if g.pin == pin and g.pg_pin == "VDD"], levels, f"kit {where}"),
                     _covering([g for g in theirs if g.pin == pin and g.pg_pin == "VSS"], levels, f"kit {where}"),
                     _covering([g for g in ours if g.pin == pin], levels, where)]
            if all(pair is None for pair in found):
                continue
            state = " ".join(f"{name}={levels[name]}" for name in names)
            rows.append(PinEnergy(cell, pin, state, *found))
    if not rows:
        raise HeldaError(f"{cell}: neither library has internal power on an input pin")
    return rows


# report_power

def number(text: str, line: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise HeldaError(f"report_power gave a value that is not a finite number: {line.strip()!r}")
    return value


def check_sum(row: PowerRow, name: str) -> None:
    parts = row.internal + row.switching + row.leakage
    if abs(parts - row.total) > SUM_TOLERANCE * max(abs(parts), abs(row.total)):
        raise HeldaError(f"report_power {name} row does not add up: internal {row.internal:.4e}, switching "
                         f"{row.switching:.4e} and leakage {row.leakage:.4e} W against a total of {row.total:.4e} W")


def _table_body(text: str, header: re.Pattern, what: str) -> list[str]:
    """The lines of a report_power table below its two heading lines and rule, blank lines left out."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise HeldaError(f"{what} printed no power table")
    for position, pattern in enumerate((header, UNIT_LINE, RULE_LINE)):
        if position >= len(lines):
            raise HeldaError(f"{what} table is cut short in its heading")
        if not pattern.match(lines[position]):
            raise HeldaError(f"{what} line does not parse: {lines[position].strip()!r}")
    return lines[3:]


def parse_power(text: str) -> dict[str, PowerRow]:
    """The group rows and the Total row of report_power, or an error on any line outside its table."""
    rows: dict[str, PowerRow] = {}
    stage = "groups"
    for line in _table_body(text, HEADER_LINE, "report_power"):
        if stage == "groups" and RULE_LINE.match(line):
            stage = "total"
            continue
        if stage in ("groups", "total"):
            match = ROW_LINE.match(line)
            name = match.group(1) if match else None
            wanted = name in GROUPS if stage == "groups" else name == "Total"
            if match is None or not wanted:
                raise HeldaError(f"report_power line does not parse: {line.strip()!r}")
            if name in rows:
                raise HeldaError(f"report_power printed the {name} row twice")
            rows[name] = PowerRow(*(number(match.group(k), line) for k in range(2, 6)))
            if stage == "total":
                stage = "shares"
            continue
        if stage == "shares" and SHARE_LINE.match(line):
            stage = "end"
            continue
        raise HeldaError(f"report_power line does not parse: {line.strip()!r}")

    if stage != "end":
        raise HeldaError("report_power table is cut short (no Total row and shares)")
    missing = [name for name in GROUPS if name not in rows]
    if missing:
        raise HeldaError("report_power has no " + ", ".join(missing) + " row")

    for name, row in rows.items():
        check_sum(row, name)
    for column in COLUMNS:
        groups = sum(getattr(rows[name], column) for name in GROUPS)
        total = getattr(rows["Total"], column)
        if abs(groups - total) > SUM_TOLERANCE * max(abs(groups), abs(total)):
            raise HeldaError(f"report_power groups give {groups:.4e} W of {column} power against a "
                             f"Total row of {total:.4e} W")
    return rows


def parse_instances(text: str) -> dict[str, PowerRow]:
    """Rows of report_power -instances by instance name."""
    rows: dict[str, PowerRow] = {}
    for line in _table_body(text, INSTANCE_HEADER, "report_power -instances"):
        match = INSTANCE_LINE.match(line)
        if match is None:
            raise HeldaError(f"report_power -instances line does not parse: {line.strip()!r}")
        name = match.group(5)
        if name in rows:
            raise HeldaError(f"report_power -instances printed {name} twice")
        rows[name] = PowerRow(*(number(match.group(k), line) for k in range(1, 5)))
        check_sum(rows[name], name)
    if not rows:
        raise HeldaError("report_power -instances printed no instance")
    return rows

# OpenSTA log

def read_log(text: str, flop_cell: str = FLOP_CELL) -> tuple[int, str, list[Activity], list[str], list[str]]:
    """Flop count, flop library, activities and the warnings inside and outside the sequential
    library read, or an error on any OpenSTA error."""
    flops, library = None, ""
    activities, inside, outside = [], [], []
    reading = False
    for line in text.splitlines():
        if line.startswith("Error"):
            raise HeldaError(f"OpenSTA reported an error: {line.strip()}")
        if line.startswith("begin sequential library"):
            reading = True
        elif line.startswith("end sequential library"):
            reading = False
        elif line.startswith("Warning"):
            (inside if reading else outside).append(line.strip())
        elif line.startswith("flops "):
            match = FLOPS_LINE.match(line)
            if match is None or match.group(1) != flop_cell:
                raise HeldaError(f"OpenSTA flop line does not parse: {line.strip()!r}")
            flops, library = int(match.group(2)), match.group(3)
        elif line.startswith("activity "):
            match = ACTIVITY_LINE.match(line)
            if match is None:
                raise HeldaError(f"OpenSTA activity line does not parse: {line.strip()!r}")
            activities.append(Activity(match.group(1), match.group(2), float(match.group(3)),
                                       float(match.group(4)), match.group(5)))
    if reading:
        raise HeldaError("OpenSTA stopped while it read the sequential library")
    if flops is None:
        raise HeldaError("OpenSTA printed no flop count")
    if {activity.kind for activity in activities} != {"input", "clock"}:
        raise HeldaError("OpenSTA printed no input and clock activity")
    return flops, library, activities, inside, outside


def warning_summary(lines: list[str]) -> list[str]:
    """Repeated warnings counted by code, file and message."""
    counts = Counter()
    for line in lines:
        match = WARNING_CODE.match(line)
        if match is None:
            counts[line] += 1
        else:
            code, source, message = match.groups()
            label = f"Warning {code}" if code else "Warning"
            counts[f"{label}: {Path(source).name}, {message}"] += 1
    return [f"{text} ({count} times)" if count > 1 else text for text, count in sorted(counts.items())]


# tools

def executable(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        raise HeldaError(f"{name} was not found on PATH")
    return found


def tool_version(command: list[str]) -> str:
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=VERSION_TIMEOUT_SECONDS)
    except (OSError, subprocess.SubprocessError) as error:
        raise HeldaError(f"{' '.join(command)} failed: {error}") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode != 0 or not lines:
        raise HeldaError(f"{' '.join(command)} exited with status {done.returncode}")
    return lines[0].strip()


def tcl_script(name: str) -> Path:
    return package_file("helda.checks", "tcl", name)


def flow_environment(flow_home: Path, **names) -> dict[str, str]:
    env = dict(os.environ, FLOW_HOME=str(flow_home))
    env.update({key: str(value) for key, value in names.items()})
    return env


def synthesise(folder: Path, flow_home: Path, seq_library: Path, yosys: str = "yosys") -> Synthesis:
    folder.mkdir(parents=True, exist_ok=True)
    netlist, generic, mapped = folder / "gcd.v", folder / "gcd_generic.json", folder / "gcd_mapped.json"
    log = folder / "yosys.log"
    for stale in (netlist, generic, mapped, log):
        stale.unlink(missing_ok=True)

    # own TMPDIR and a wide screen for the abc command echo, as helda/checks/mapping.py does
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    env = abc_environment(flow_environment(flow_home, HELDA_POWER_DIR=folder.resolve()), scratch.resolve())
    script = tcl_script("gcd_synth.tcl")
    try:
        done = subprocess.run([executable(yosys), "-q", "-l", str(log.resolve()), "-c", str(script)],
                              cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=YOSYS_TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise HeldaError(f"yosys did not finish {script.name} within {YOSYS_TIMEOUT_SECONDS:g} s") from None
    if done.returncode != 0:
        raise HeldaError(f"yosys failed with exit code {done.returncode} on {script.name}: "
                         f"{yosys_errors(done.stderr + done.stdout)}")
    for path in (netlist, generic, mapped):
        if not path.is_file() or path.stat().st_size == 0:
            raise HeldaError(f"yosys wrote no {path.name}, see {log}")

    cells = count_cells(mapped.read_text(), TOP)
    flops = judge_synthesis(count_cells(generic.read_text(), TOP), cells,
                            liberty_cells(seq_library.read_text(errors="replace"), str(seq_library)))
    return Synthesis(netlist, cells, flops, log)


def judge_synthesis(generic: dict[str, int], mapped: dict[str, int], seq_cells: set[str]) -> int:
    """The flop count, when every flop of the design sits on the flop cell and nothing is left unmapped."""
    flops, latches = sequential_count(generic)
    if flops == 0:
        raise HeldaError("gcd has no flip-flop after synthesis")
    if latches:
        raise HeldaError(f"gcd has {latches} latches after synthesis")
    internal = sorted(kind for kind in mapped if kind.startswith("$"))
    if internal:
        raise HeldaError("unmapped cells remain in gcd: " + ", ".join(internal))
    other = sorted(kind for kind in mapped if kind in seq_cells and kind != FLOP_CELL)
    if other:
        raise HeldaError("gcd uses sequential cells other than " + FLOP_CELL + ": " + ", ".join(other))
    if mapped.get(FLOP_CELL, 0) != flops:
        raise HeldaError(f"gcd has {mapped.get(FLOP_CELL, 0)} {FLOP_CELL} instances for its {flops} flip-flops")
    return flops


def run_sta(label: str, library: Path, netlist: Path, folder: Path, flow_home: Path, sta: str = "sta") -> PowerRun:
    if not library.is_file():
        raise HeldaError(f"Liberty file not found: {library}")
    folder.mkdir(parents=True, exist_ok=True)
    reports = {name: folder / f"{name}.rpt" for name in ("power", "flops", "activity")}
    for path in reports.values():
        path.unlink(missing_ok=True)

    env = flow_environment(flow_home, HELDA_SEQ_LIBERTY=library.resolve(), HELDA_NETLIST=netlist.resolve(),
                           HELDA_POWER_DIR=folder.resolve())
    # stderr joins stdout, so a warning stays between the markers of the library that raised it
    script = tcl_script("power.tcl")
    try:
        done = subprocess.run([executable(sta), "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise HeldaError(f"OpenSTA ran past {STA_TIMEOUT_SECONDS:g} s on {library}") from None
    log = folder / "sta.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        errors = [line.strip() for line in done.stdout.splitlines() if line.startswith("Error")]
        cause = f"{errors[0]}, " if errors else ""
        raise HeldaError(f"OpenSTA exited with status {done.returncode} on {library}: {cause}see {log}")

    flops, library_name, activities, inside, outside = read_log(done.stdout)
    for path in reports.values():
        if not path.is_file():
            raise HeldaError(f"OpenSTA wrote no {path.name} for {library}, see {log}")
    rows = parse_power(reports["power"].read_text())
    instances = parse_instances(reports["flops"].read_text())
    return PowerRun(label, library, library_name, flops, rows, instances, activities, inside, outside, folder)


def check_run(run: PowerRun, synthesis: Synthesis) -> None:
    if run.flops != synthesis.flops or len(run.instances) != synthesis.flops:
        raise HeldaError(f"OpenSTA linked {run.flops} {FLOP_CELL} and reported {len(run.instances)} of them "
                         f"with {run.library}, yosys mapped {synthesis.flops}")
    if run.rows["Sequential"].internal <= 0.0:
        raise HeldaError(f"the Sequential internal power with {run.library} is not positive")
    summed = sum(row.internal for row in run.instances.values())
    sequential = run.rows["Sequential"].internal
    if abs(summed - sequential) > SUM_TOLERANCE * sequential:
        raise HeldaError(f"the {FLOP_CELL} instances with {run.library} add up to {summed:.4e} W of internal "
                         f"power, the Sequential row gives {sequential:.4e} W")


# report

def shown_library(path: Path, flow_home: Path) -> str:
    path = Path(path).resolve()
    try:
        return "$FLOW_HOME/" + path.relative_to(flow_home.resolve()).as_posix()
    except ValueError:
        return shown(path)


def pin_section(rows: list[PinEnergy]) -> list[str]:
    def pair(values):
        return "-" if values is None else f"{values[0]:.4f} / {values[1]:.4f}"

    def cycle(values):
        return "-" if values is None else f"{PinEnergy.cycle(values):.4f}"

    lines = [
        "## Input-pin energy against the kit",
        "",
        f"Rise and fall energy (fJ) of each input pin at the {TRANSITION_PS:g} ps point, in each state of the other "
        "pins and the outputs, from the groups whose `when` holds there. The kit gives each state one group for "
        "VDD and one for VSS, while HELDA gives the energy drawn from VDD alone. OpenSTA adds every group of a pin "
        "whatever its `related_pg_pin` and takes the mean of rise and fall, so the cycle sum (rise plus fall) of "
        "the kit's two groups is the figure a design sees, and it is compared with HELDA's. A dash is a state "
        "that no group covers, and a 0 an edge that the library counts on an output arc.",
        "",
        "| cell | pin | state | kit VDD rise / fall | kit VSS rise / fall | HELDA rise / fall | kit cycle, VDD + VSS "
        "| HELDA cycle | HELDA over kit |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        kit = [PinEnergy.cycle(row.kit_vdd), PinEnergy.cycle(row.kit_vss)]
        kit_cycle = None if None in kit else sum(kit)
        ours = PinEnergy.cycle(row.helda)
        ratio = f"{ours / kit_cycle:.3f}" if kit_cycle and ours is not None else "-"
        lines.append(f"| {row.cell} | {row.pin} | {row.state} | {pair(row.kit_vdd)} | {pair(row.kit_vss)} | "
                     f"{pair(row.helda)} | {'-' if kit_cycle is None else f'{kit_cycle:.4f}'} | {cycle(row.helda)} "
                     f"| {ratio} |")
    return lines + [""]


def render(result: DesignPower, flow_home: Path) -> str:
    kit, helda = result.runs
    synthesis = result.synthesis
    gates = sum(count for kind, count in synthesis.cells.items() if kind != FLOP_CELL)
    lines = [
        "# gcd power with the kit's and HELDA's flip-flop library",
        "",
        f"Generated by `{result.command}` (`make power` copies it to `reports/power.md`) at {result.made}. "
        "Edits by hand are lost at the next run.",
        "",
        f"The ORFS design gcd ($FLOW_HOME/designs/src/gcd/gcd.v) is synthesised once in Yosys onto the kit's "
        f"RVT TT libraries, with all {synthesis.flops} flip-flops on {FLOP_CELL} and {gates} gates from "
        "abc. dfflibmap is offered that flip-flop alone, and abc keeps out the asap7 platform's DONT_USE_CELLS "
        "patterns (`*x1p*_ASAP7*`, `*xp*_ASAP7*`). The script is the project's own and not the ORFS synthesis "
        "step, so the gate count can differ from an ORFS run. "
        "The same netlist is then timed in OpenSTA twice with the gate libraries and one sequential "
        "library, the kit's and HELDA's. Both runs read $FLOW_HOME/designs/asap7/gcd/constraint.sdc (310 ps "
        f"clock) and set a {TRANSITION_PS:g} ps transition on the ideal clock and on every input. No wire "
        "load or parasitics are read, and the Clock group is empty because the clock is ideal.",
        "",
        "| library | file | flip-flops | Sequential internal (W) | Sequential switching (W) | "
        "Sequential leakage (W) | Sequential total (W) | design total (W) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run in result.runs:
        row = run.rows["Sequential"]
        lines.append(f"| {run.library_name} | {shown_library(run.library, flow_home)} | {run.flops} {FLOP_CELL} | "
                     f"{row.internal:.4e} | {row.switching:.4e} | {row.leakage:.4e} | {row.total:.4e} | "
                     f"{run.rows['Total'].total:.4e} |")
    lines += [
        "",
        f"HELDA's Sequential internal power is {result.ratio:.3f} of the kit's "
        f"({helda.rows['Sequential'].internal:.4e} W against {kit.rows['Sequential'].internal:.4e} W).",
        "",
        "## Activities",
        "",
        "No activity file is read and no activity is set, so OpenSTA's defaults are used. Every input other "
        "than the clock toggles 0.1 times per clock period with a duty of 0.5, the clock toggles twice per "
        "period, and OpenSTA propagates these through the gates and flip-flops. The seeds as OpenSTA gave them:",
        "",
        "| library | port | kind | transitions per second | duty | origin |",
        "|---|---|---|---|---|---|",
    ]
    for run in result.runs:
        for activity in run.activities:
            lines.append(f"| {run.library_name} | {activity.port} | {activity.kind} | {activity.density:.4e} | "
                         f"{activity.duty:.3f} | {activity.origin} |")
    lines += ["", "## OpenSTA warnings", ""]
    for run in result.runs:
        if run.library_warnings:
            lines.append(f"While reading {shown_library(run.library, flow_home)}, OpenSTA printed:")
            lines += [""] + [f"- {text}" for text in warning_summary(run.library_warnings)] + [""]
        else:
            lines += [f"OpenSTA printed no warning while reading {shown_library(run.library, flow_home)}.", ""]
    outside = [warning_summary(run.other_warnings) for run in result.runs]
    if outside[0] == outside[1]:
        if outside[0]:
            lines += ["Outside the sequential library, each run printed:", ""]
            lines += [f"- {text}" for text in outside[0]] + [""]
    else:
        for run, texts in zip(result.runs, outside):
            lines += [f"Outside the sequential library, the {run.label} run printed "
                      + ("no warning." if not texts else "these:"), ""]
            lines += [f"- {text}" for text in texts] + ([""] if texts else [])
    if result.pins:
        lines += pin_section(result.pins)
    lines += [
        "## Commands",
        "",
        "| step | command | output |",
        "|---|---|---|",
        f"| synthesis | `yosys -c helda/checks/tcl/gcd_synth.tcl` with HELDA_POWER_DIR={shown(synthesis.netlist.parent)} | "
        f"{shown(synthesis.netlist)}, {shown(synthesis.log)} |",
    ]
    for run in result.runs:
        lines.append(f"| power, {run.label} | `sta -no_init -no_splash -exit helda/checks/tcl/power.tcl` with "
                     f"HELDA_SEQ_LIBERTY={shown_library(run.library, flow_home)}, "
                     f"HELDA_NETLIST={shown(synthesis.netlist)}, HELDA_POWER_DIR={shown(run.folder)} | "
                     f"{shown(run.folder / 'power.rpt')}, {shown(run.folder / 'flops.rpt')}, "
                     f"{shown(run.folder / 'sta.log')} |")
    lines += ["", "Tools: " + ", ".join(f"{name} ({version})" for name, version in result.tools.items()) + "."]
    return "\n".join(lines) + "\n"


def design_power(library, build, yosys: str = "yosys", sta: str = "sta") -> DesignPower:
    library, build = Path(library), Path(build)
    cells = liberty_cells(read_text(library, "Liberty file"), str(library))
    kit = kit_paths()
    kit_library = kit.liberty("TT")
    folder = build / "power"
    report = folder / "power.md"
    report.unlink(missing_ok=True)
    tools = {"yosys": tool_version([executable(yosys), "-V"]), "OpenSTA": tool_version([executable(sta), "-version"])}

    synthesis = synthesise(folder / "synth", kit.flow_home, kit_library, yosys)
    runs = []
    for label, path in (("kit", kit_library), ("helda", library)):
        run = run_sta(label, path, synthesis.netlist, folder / label, kit.flow_home, sta)
        check_run(run, synthesis)
        runs.append(run)

    pins = []
    for cell in sorted(cells):
        pins += pin_energies(kit_library, library, cell)

    command = f"helda power {shown(library)} --build {shown(build)}"
    made = f"{commit_state()} on {datetime.date.today().isoformat()}"
    result = DesignPower(synthesis, runs, tools, report, command, made, pins)
    result.path.write_text(render(result, kit.flow_home))
    return result
