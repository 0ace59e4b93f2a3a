import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from helda import interrupt
from helda.checks.mapping import liberty_cells
from helda.files import existing_file, package_file, read_text
from helda.kit import read_header
from helda.model import Circuit, Corner, HeldaError
from helda.netlist import CELL_SUFFIX, kit_paths, read_cells
from helda.spice import measure
from helda.spice.deck import pwl, template_path
from helda.spice.runner import Runner, RunRequest

DESIGN = "path"
SDF_NAME = "paths.sdf"

CORNER = Corner("tt", "TT", 0.70, 25.0)
CLOCK_SLEW_PS = 20.0
DATA_SLEW_PS = 20.0
EXTRA_LOAD_FF = 5.76
LIMIT_PCT = 10.0
RAIL_FRACTION = 0.1
STA_TIMEOUT_SECONDS = 300.0

CASES = ("real", "loaded")
EDGES = ("rise", "fall")
ROLES = ("setup", "hold")
LAUNCH_CELL = "DFFHQNx1"
LATCH_CELL = "DHLx1"
GATE_CELL = "ICGx1"
SCAN_CELL = "SDFHx1"


@dataclass(frozen=True)
class PathDesign:
    name: str                         # verilog module and stem of its netlist
    label: str                        # deck title prefix
    title: str                        # report heading
    cells: tuple[str, ...]
    instances: tuple                  # instance name, cell and pin to net, as in the netlist
    ties: tuple[str, ...]             # nets held at vdd
    middle_net: str                   # takes the extra load of the loaded case
    endpoint_net: str
    script: str
    description: str
    data_net: str = "d"               # driven by the data source of the ngspice view

    @property
    def netlist(self) -> Path:
        return package_file("helda.checks", "designs", "paths", f"{self.name}.v")


LATCH_PATH = PathDesign(
    name=DESIGN, label="", title="Latch path", cells=(LAUNCH_CELL, LATCH_CELL),
    instances=(
        ("launch", LAUNCH_CELL, {"CLK": "clk", "D": "d", "QN": "launch_qn"}),
        ("latch", LATCH_CELL, {"CLK": "hold", "D": "launch_qn", "Q": "latch_q"}),
        ("capture", LAUNCH_CELL, {"CLK": "clk", "D": "latch_q", "QN": "out"}),
    ),
    ties=("hold",), middle_net="launch_qn", endpoint_net="latch_q", script="paths.tcl",
    description="The path is DFFHQNx1 (launch) to QN, a transparent DHLx1 and the D pin of a capture "
                "DFFHQNx1. The arrival is timed from the launch clock at 50% to the capture D at 50%.")

GATED_PATH = PathDesign(
    name="gated_path", label="gated ", title="Gated clock path", cells=(GATE_CELL, LAUNCH_CELL),
    instances=(
        ("gate", GATE_CELL, {"CLK": "clk", "ENA": "ena", "SE": "0", "GCLK": "gclk"}),
        ("launch", LAUNCH_CELL, {"CLK": "gclk", "D": "d", "QN": "launch_qn"}),
        ("capture", LAUNCH_CELL, {"CLK": "clk", "D": "launch_qn", "QN": "out"}),
    ),
    ties=("ena",), middle_net="gclk", endpoint_net="launch_qn", script="gated_path.tcl",
    description="The clock drives CLK of an ICGx1 with ENA high and SE tied low. Its GCLK clocks a launch "
                "DFFHQNx1, whose QN drives the D pin of a capture DFFHQNx1 on the ungated clock. The clock "
                "is propagated in OpenSTA, so the arrival, timed from the clock at 50% to the capture D at "
                "50%, includes the CLK to GCLK delay of the gate.")

# with SE high the level of D moves the ngspice arrivals by under 0.05 ps, so D is simply tied low
SCAN_PATH = PathDesign(
    name="scan_path", label="scan ", title="Scan shift path", cells=(SCAN_CELL,),
    instances=(
        ("launch", SCAN_CELL, {"CLK": "clk", "SE": "se", "D": "0", "SI": "si", "QN": "launch_qn"}),
        ("capture", SCAN_CELL, {"CLK": "clk", "SE": "se", "D": "0", "SI": "launch_qn", "QN": "out"}),
    ),
    ties=("se",), middle_net="launch_qn", endpoint_net="launch_qn", script="scan_path.tcl", data_net="si",
    description="Two SDFHx1 shift on the same clock with SE tied high and D tied low. QN of the launch flop "
                "drives the SI pin of the capture flop. The arrival is timed from the launch clock at 50% to "
                "the capture SI at 50%.")

DESIGNS = (LATCH_PATH, GATED_PATH, SCAN_PATH)

# clock and data edges of the ngspice view, 50% points in ps
PRECONDITION_RISE_PS = 100.0
PRECONDITION_FALL_PS = 350.0
DATA_EDGE_PS = 475.0
LAUNCH_PS = 600.0
WINDOW_PS = 400.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ARRIVAL_LINE = re.compile(rf"^arrival\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$")
GATING_LINE = re.compile(rf"^gating\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+({NUMBER}))?\s*$")
COUNT_LINE = re.compile(r"^(.*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ALARM_WORD = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


def path_netlist() -> Path:
    return LATCH_PATH.netlist


@dataclass
class PathFigure:
    case: str                         # real or loaded
    edge: str                         # rise or fall at the endpoint D
    sta_ps: float
    spice_ps: float
    design: str = DESIGN

    @property
    def error_pct(self) -> float:
        return (self.sta_ps - self.spice_ps) / self.spice_ps * 100.0

    @property
    def within(self) -> bool:
        return abs(self.error_pct) <= LIMIT_PCT


@dataclass
class GatingCheck:
    role: str                         # setup or hold
    edge: str                         # rise or fall at ENA
    requirement_ps: float             # library setup or hold time that OpenSTA applied


@dataclass
class PathReport:
    figures: list[PathFigure]
    path: Path
    command: str
    sdf: Path | None = None
    gating: list[GatingCheck] = field(default_factory=list)


@dataclass
class SdfCount:
    total: int
    annotated: int
    unannotated: int


@dataclass
class SdfReport:
    delays: dict[str, SdfCount]       # row of report_annotated_delay, "total" for the sum
    checks: dict[str, SdfCount]       # row of report_annotated_check
    text: str


# comparison

def compare(sta: dict, spice: dict, design: str = DESIGN) -> list[PathFigure]:
    """Pair the STA and ngspice arrivals of every case and edge of one design."""
    figures = []
    for case in CASES:
        for edge in EDGES:
            key = (case, edge)
            if key not in sta:
                raise HeldaError(f"OpenSTA gave no arrival for the {case} {design}, {edge} edge")
            if key not in spice:
                raise HeldaError(f"ngspice gave no arrival for the {case} {design}, {edge} edge")
            sta_ps, spice_ps = float(sta[key]), float(spice[key])
            if not spice_ps > 0.0 or not sta_ps > 0.0:
                raise HeldaError(f"{design} {case} {edge}: arrival is not positive "
                                 f"(STA {sta_ps} ps, ngspice {spice_ps} ps)")
            figures.append(PathFigure(case, edge, sta_ps, spice_ps, design))
    return figures


def worst(figures: list[PathFigure]) -> PathFigure:
    if not figures:
        raise HeldaError("no path figures to judge")
    return max(figures, key=lambda figure: abs(figure.error_pct))


def judge(figures: list[PathFigure]) -> PathFigure:
    """The worst figure, or an error when it misses the limit."""
    figure = worst(figures)
    if not figure.within:
        raise HeldaError(f"{figure.design} {figure.case} {figure.edge}: OpenSTA {figure.sta_ps:.2f} ps against ngspice "
                         f"{figure.spice_ps:.2f} ps is {figure.error_pct:+.2f}%, beyond {LIMIT_PCT:g}%")
    return figure


# OpenSTA

def parse_sta(text: str) -> dict:
    arrivals = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise HeldaError(f"OpenSTA reported an error: {line.strip()}")
        if not line.startswith("arrival"):
            continue
        match = ARRIVAL_LINE.match(line)
        if match is None or match.group(1) not in CASES or match.group(2) not in EDGES:
            raise HeldaError(f"OpenSTA arrival line does not parse: {line.strip()!r}")
        key = (match.group(1), match.group(2))
        if key in arrivals:
            raise HeldaError(f"OpenSTA printed the {key[0]} {key[1]} arrival twice")
        arrivals[key] = float(match.group(3))

    missing = [f"{case} {edge}" for case in CASES for edge in EDGES if (case, edge) not in arrivals]
    if missing:
        raise HeldaError("OpenSTA printed no arrival for " + ", ".join(missing))
    return arrivals


def parse_gating(text: str) -> list[GatingCheck]:
    """Setup and hold of the clock-gating check on gate/ENA for both ENA edges, or an error when
    OpenSTA found no such check or did not take it as a clock-gating check."""
    checks = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise HeldaError(f"OpenSTA reported an error: {line.strip()}")
        if not line.startswith("gating"):
            continue
        match = GATING_LINE.match(line)
        if match is None or match.group(1) not in ROLES or match.group(2) not in EDGES:
            raise HeldaError(f"OpenSTA clock-gating line does not parse: {line.strip()!r}")
        role, edge, kind, value = match.groups()
        if (role, edge) in checks:
            raise HeldaError(f"OpenSTA printed the {role} {edge} clock-gating check twice")
        if kind == "none":
            raise HeldaError(f"OpenSTA found no {role} check on gate/ENA for a {edge} edge")
        if kind != "clock_gate":
            raise HeldaError(f"OpenSTA timed the {role} check on gate/ENA ({edge}) as an ordinary check, "
                             f"not as a clock-gating check")
        if value is None:
            raise HeldaError(f"OpenSTA clock-gating line has no requirement: {line.strip()!r}")
        checks[(role, edge)] = GatingCheck(role, edge, float(value))

    missing = [f"{role} {edge}" for role in ROLES for edge in EDGES if (role, edge) not in checks]
    if missing:
        raise HeldaError("OpenSTA printed no clock-gating check for " + ", ".join(missing))
    return [checks[(role, edge)] for role in ROLES for edge in EDGES]


def sta_executable(sta: str) -> str:
    executable = shutil.which(sta)
    if executable is None:
        raise HeldaError(f"OpenSTA executable '{sta}' was not found on PATH")
    return executable


def launch_sta(executable: str, script: Path, folder: Path, env: dict | None = None):
    """Run one script in its own folder and keep stdout and stderr in sta.log."""
    try:
        done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(Path(script).resolve())],
                              cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=STA_TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise HeldaError(f"OpenSTA ran past {STA_TIMEOUT_SECONDS:g} s on {script.name}") from None
    text = done.stdout + "\n" + done.stderr
    (folder / "sta.log").write_text(text)
    return done.returncode, text


def launch_design(design: PathDesign, lib_path, folder, sta: str, **variables) -> str:
    """Run the design's script on the library and return its output, or raise on a failed run."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise HeldaError(f"Liberty file not found: {lib_path}")
    executable = sta_executable(sta)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ,
               HELDA_LIBERTY=str(lib_path.resolve()),
               HELDA_CLOCK_SLEW=f"{CLOCK_SLEW_PS:g}",
               HELDA_EXTRA_LOAD=f"{EXTRA_LOAD_FF:g}",
               HELDA_NETLIST=str(design.netlist),
               **variables)
    status, text = launch_sta(executable, package_file("helda.checks", "tcl", design.script), folder, env)
    if status != 0:
        raise HeldaError(f"OpenSTA exited with status {status}, see {folder / 'sta.log'}")
    return text


def run_sta(lib_path, folder, sta: str = "sta", sdf=None) -> dict:
    """Arrivals of every case of the latch path; its SDF goes to sdf, or to paths.sdf in folder."""
    folder = Path(folder)
    sdf = Path(sdf) if sdf is not None else folder / SDF_NAME
    sdf.parent.mkdir(parents=True, exist_ok=True)
    sdf.unlink(missing_ok=True)

    text = launch_design(LATCH_PATH, lib_path, folder, sta, HELDA_SDF=str(sdf.resolve()))
    arrivals = parse_sta(text)
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise HeldaError(f"OpenSTA wrote no SDF to {sdf}, see {folder / 'sta.log'}")
    return arrivals


def run_gated_sta(lib_path, folder, sta: str = "sta") -> tuple[dict, list[GatingCheck]]:
    """Arrivals of every case of the gated clock path and the clock-gating check on ENA."""
    text = launch_design(GATED_PATH, lib_path, folder, sta, HELDA_DATA_SLEW=f"{DATA_SLEW_PS:g}")
    return parse_sta(text), parse_gating(text)


def run_scan_sta(lib_path, folder, sta: str = "sta") -> dict:
    """Arrivals of every case of the scan shift path."""
    missing = missing_cells(SCAN_PATH, lib_path)
    if missing:
        raise HeldaError(f"{lib_path} holds no {' or '.join(missing)}, so the scan shift path cannot be timed")
    return parse_sta(launch_design(SCAN_PATH, lib_path, folder, sta))


# SDF read back

def parse_annotation(text: str) -> SdfReport:
    """Counts of report_annotated_delay and report_annotated_check, or an error on any
    warning, error, missing table or arc left without an SDF value."""
    tables = {}
    current = None
    for line in text.splitlines():
        if ALARM_WORD.search(line):
            raise HeldaError(f"OpenSTA did not read the SDF cleanly: {line.strip()}")
        if line.startswith("Delay type"):
            current = tables.setdefault("delay", {})
            continue
        if line.startswith("Check type"):
            current = tables.setdefault("check", {})
            continue
        match = COUNT_LINE.match(line)
        if current is None or match is None:
            continue
        name = match.group(1).strip() or "total"
        count = SdfCount(*(int(match.group(k)) for k in (2, 3, 4)))
        if count.annotated + count.unannotated != count.total:
            raise HeldaError(f"OpenSTA annotation row does not add up: {line.strip()!r}")
        current[name] = count

    for kind in ("delay", "check"):
        rows = tables.get(kind)
        if not rows or "total" not in rows:
            raise HeldaError(f"OpenSTA printed no annotated {kind} table")
        if rows["total"].annotated == 0:
            raise HeldaError(f"the SDF annotated no {kind} arc")
        for name, count in rows.items():
            if count.unannotated:
                raise HeldaError(f"the SDF left {count.unannotated} of {count.total} {name} "
                                 f"({kind}) without a value")
    if tables["delay"].get("cell arcs", SdfCount(0, 0, 0)).annotated == 0:
        raise HeldaError("the SDF annotated no cell delay")
    return SdfReport(tables["delay"], tables["check"], text)


def read_sdf_clean(lib_path, verilog, sdf, folder, design: str = DESIGN, sta: str = "sta") -> SdfReport:
    """Read the SDF back in a fresh OpenSTA on the linked design and judge the annotation."""
    for kind, path in (("Liberty", lib_path), ("Verilog", verilog), ("SDF", sdf)):
        if not Path(path).is_file():
            raise HeldaError(f"{kind} file not found: {path}")
    executable = sta_executable(sta)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    script = folder / "read_sdf.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{Path(lib_path).resolve()}}}",
        f"read_verilog {{{Path(verilog).resolve()}}}",
        f"link_design {design}",
        f"read_sdf {{{Path(sdf).resolve()}}}",
        "report_annotated_delay",
        "report_annotated_check",
    ]) + "\n")
    status, text = launch_sta(executable, script, folder)

    if status != 0:
        alarms = [line.strip() for line in text.splitlines() if ALARM_WORD.search(line)]
        cause = alarms[0] if alarms else f"see {folder / 'sta.log'}"
        raise HeldaError(f"OpenSTA exited with status {status} reading {sdf}: {cause}")
    return parse_annotation(text)


# ngspice

def instance_lines(circuits: dict[str, Circuit], design: PathDesign = LATCH_PATH) -> list[str]:
    lines = []
    for name, cell, nets in design.instances:
        circuit = circuits[cell]
        nodes = []
        for port in circuit.ports:
            if port == circuit.power:
                nodes.append("vdd")
            elif port == circuit.ground:
                nodes.append("0")
            elif port in nets:
                nodes.append(nets[port])
            else:
                raise HeldaError(f"{circuit.name} port {port} has no net in the path")
        lines.append(f"X{name} {' '.join(nodes)} {circuit.name}")
    return lines


def path_deck(circuits: dict[str, Circuit], model_file, case: str, edge: str,
              corner: Corner = CORNER, design: PathDesign = LATCH_PATH) -> str:
    if case not in CASES:
        raise HeldaError(f"unknown path case {case!r}")
    if edge not in EDGES:
        raise HeldaError(f"edge must be rise or fall, not {edge!r}")
    model = Path(model_file)
    if not model.is_file():
        raise HeldaError(f"model file {model} is missing")

    levels = measure.thresholds()
    vdd = corner.vdd
    clock_ramp = levels.ramp(CLOCK_SLEW_PS, "rise")
    data_ramp = levels.ramp(DATA_SLEW_PS, "fall")

    # QN is the inverse of D and the latch passes QN, so the endpoint rises when 0 is launched
    data_start = 1 if edge == "rise" else 0
    clock = pwl("clk", 0, [(PRECONDITION_RISE_PS, clock_ramp, 1),
                           (PRECONDITION_FALL_PS, clock_ramp, 0),
                           (LAUNCH_PS, clock_ramp, 1)], vdd)
    data = pwl(design.data_net, data_start, [(DATA_EDGE_PS, data_ramp, 1 - data_start)], vdd)

    launch_start = LAUNCH_PS - clock_ramp / 2.0
    end = LAUNCH_PS + WINDOW_PS
    trigger = vdd * levels.input_pct["rise"] / 100.0
    target = vdd * levels.output_pct[edge] / 100.0
    measures = [
        f".meas tran arrival trig v(clk) val={trigger:.6g} rise=1 td={launch_start:.4f}p"
        f" targ v({design.endpoint_net}) val={target:.6g} {edge}=1 td={launch_start:.4f}p",
        f".meas tran before_q find v({design.endpoint_net}) at={launch_start:.4f}p",
        f".meas tran final_q find v({design.endpoint_net}) at={end - 1.0:.4f}p",
    ]

    subckt = "\n\n".join(circuits[cell].spice.strip() for cell in design.cells)
    load = f"CEXTRA {design.middle_net} 0 {EXTRA_LOAD_FF:g}f" if case == "loaded" else ""
    return Template(template_path("path").read_text()).substitute(
        name=f"{design.label}{case} {edge}",
        model=str(model),
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        subckt=subckt,
        ties="\n".join(f"V{net.upper()} {net} 0 'vdd'" for net in design.ties),
        instances="\n".join(instance_lines(circuits, design)),
        sources="\n".join([clock, data]),
        load=load,
        end=f"{end:g}p",
        measures="\n".join(measures),
    )


def run_spice(build_dir, designs=(LATCH_PATH,), workers: int | None = None,
              corner: Corner = CORNER) -> dict[str, dict]:
    """Arrivals of every case and edge, by design name, from one batch of ngspice runs."""
    kit = kit_paths("asap7")
    cells = sorted({cell for design in designs for cell in design.cells})
    circuits = read_cells(kit.netlist, cells)
    model = kit.model(corner.process)
    runner = Runner(Path(build_dir) / "runs" / "paths", kit.osdi, workers=workers)

    keys = [(design, case, edge) for design in designs for case in CASES for edge in EDGES]
    requests = [RunRequest(kind="delay", deck=path_deck(circuits, model, case, edge, corner, design),
                           name=f"{design.name}_{case}_{edge}", needs=["arrival", "before_q", "final_q"],
                           finals={"final_q": corner.vdd})
                for design, case, edge in keys]
    results = runner.run_all(requests)

    arrivals = {design.name: {} for design in designs}
    for (design, case, edge), result in zip(keys, results):
        if result.outcome != "done":
            raise HeldaError(f"ngspice path run {result.folder}: {result.outcome} {result.message}")
        check_swing(f"{design.label}{case} {edge}", edge, result.values["before_q"], result.values["final_q"],
                    corner.vdd, design.endpoint_net)
        arrivals[design.name][(case, edge)] = result.values["arrival"] * 1e12
    return arrivals


def check_swing(name: str, edge: str, before: float, final: float, vdd: float,
                net: str = LATCH_PATH.endpoint_net) -> None:
    """The endpoint must go from one rail to the other, or the arrival timed a wrong capture."""
    low, high = (before, final) if edge == "rise" else (final, before)
    if not (low <= RAIL_FRACTION * vdd and high >= (1.0 - RAIL_FRACTION) * vdd):
        raise HeldaError(f"ngspice path {name}: {net} went from {before:.3f} V "
                         f"to {final:.3f} V, not a full {edge}")


# report

def check_corner(lib_path, corner: Corner = CORNER) -> None:
    nominal = read_header(lib_path).nominal
    voltage, temperature = nominal.get("nom_voltage"), nominal.get("nom_temperature")
    if voltage is None or temperature is None or abs(voltage - corner.vdd) > 1e-6 \
            or abs(temperature - corner.temp) > 1e-6:
        raise HeldaError(f"{lib_path} is at {voltage} V and {temperature} C, the paths are "
                         f"simulated at {corner.vdd:g} V and {corner.temp:g} C")


def library_cells(lib_path) -> set[str]:
    return liberty_cells(read_text(lib_path, "Liberty file", errors="replace"), str(lib_path))


def missing_cells(design: PathDesign, lib_path, names: set[str] | None = None) -> list[str]:
    """Liberty names of the design's cells that the library lacks."""
    names = library_cells(lib_path) if names is None else names
    return [cell + CELL_SUFFIX for cell in design.cells if cell + CELL_SUFFIX not in names]


def held_designs(lib_path) -> list[PathDesign]:
    """The path designs whose cells are all in the library."""
    names = library_cells(lib_path)
    held = [design for design in DESIGNS if not missing_cells(design, lib_path, names)]
    if not held:
        sets = " nor ".join(" with ".join(design.cells) for design in DESIGNS)
        raise HeldaError(f"{lib_path} holds neither {sets}, so no path can be timed")
    return held


def render(figures: list[PathFigure], command: str, annotation: SdfReport | None = None,
           gating: list[GatingCheck] | None = None, left_out: list | None = None) -> str:
    """The report; left_out pairs each design that was not run with the Liberty names it lacks."""
    lines = [
        "# Timed paths against ngspice",
        "",
        f"Made by `{command}`.",
        "",
        f"Every path is timed in OpenSTA on the written library and simulated in ngspice on the transistors "
        f"of the kit netlist, with a clock slew of {CLOCK_SLEW_PS:g} ps. The loaded case of a path has an "
        f"extra {EXTRA_LOAD_FF:g} fF on one net. Every arrival must be within {LIMIT_PCT:g}% of ngspice.",
    ]
    if left_out:
        sentences = []
        for design, cells in left_out:
            short = " or ".join(cell.removesuffix(CELL_SUFFIX) for cell in cells)
            sentences.append(f"The library holds no {short}, so the {design.title.lower()} is not timed.")
        lines += ["", " ".join(sentences)]
    names = [design.name for design in DESIGNS]
    for name in sorted({figure.design for figure in figures}, key=names.index):
        design = DESIGNS[names.index(name)]
        lines += [
            "",
            f"## {design.title}",
            "",
            f"{design.description} The extra load of the loaded case is on {design.middle_net}.",
            "",
            "| path | edge | STA (ps) | ngspice (ps) | error (%) | within 10% |",
            "|---|---|---|---|---|---|",
        ]
        rows = sorted((figure for figure in figures if figure.design == name),
                      key=lambda figure: (CASES.index(figure.case), EDGES.index(figure.edge)))
        for figure in rows:
            lines.append(f"| {figure.case} | {figure.edge} | {figure.sta_ps:.2f} | {figure.spice_ps:.2f} | "
                         f"{figure.error_pct:+.2f} | {'yes' if figure.within else 'no'} |")
        if name == DESIGN and annotation is not None:
            delays, checks = annotation.delays["total"], annotation.checks["total"]
            lines += [
                "",
                f"The SDF of the real path is written next to this report as {SDF_NAME}. A fresh OpenSTA "
                f"reads it back without a warning and annotates {delays.annotated} of {delays.total} delay "
                f"arcs and {checks.annotated} of {checks.total} timing checks.",
            ]
        if name == GATED_PATH.name and gating:
            lines += [
                "",
                f"OpenSTA infers a clock-gating check on ENA of the ICGx1 from its "
                f"`clock_gating_integrated_cell` attribute and the setup and hold tables of ENA, and times it "
                f"against the rising CLK. ENA is driven from a port with a slew of {DATA_SLEW_PS:g} ps. The "
                f"requirements are the library times that OpenSTA applies (a negative hold lets ENA change "
                f"before CLK rises).",
                "",
                "| check | ENA edge | requirement (ps) |",
                "|---|---|---|",
            ]
            for check in sorted(gating, key=lambda check: (ROLES.index(check.role), EDGES.index(check.edge))):
                lines.append(f"| {check.role} | {check.edge} | {check.requirement_ps:.2f} |")
    return "\n".join(lines) + "\n"


def run_paths(lib_path, build_dir, workers: int | None = None) -> PathReport:
    lib_path, build_dir = existing_file(lib_path, "Liberty file"), Path(build_dir)
    check_corner(lib_path)
    designs = held_designs(lib_path)
    names = library_cells(lib_path)
    left_out = [(design, missing_cells(design, lib_path, names)) for design in DESIGNS if design not in designs]

    path = build_dir / "reports" / "paths.md"
    sdf = path.with_name(SDF_NAME)
    runs = build_dir / "runs" / "paths"
    sta, gating, annotation = {}, [], None
    if LATCH_PATH in designs:
        sta[LATCH_PATH.name] = run_sta(lib_path, runs / "sta", sdf=sdf)
        annotation = read_sdf_clean(lib_path, path_netlist(), sdf, runs / "sdf")
    else:
        sdf.unlink(missing_ok=True)
    if GATED_PATH in designs:
        sta[GATED_PATH.name], gating = run_gated_sta(lib_path, runs / "gated_sta")
    if SCAN_PATH in designs:
        sta[SCAN_PATH.name] = run_scan_sta(lib_path, runs / "scan_sta")
    spice = run_spice(build_dir, designs, workers)
    figures = [figure for design in designs for figure in compare(sta[design.name], spice[design.name], design.name)]

    command = f"helda paths {lib_path} --build {build_dir}"
    interrupt.check()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(figures, command, annotation, gating, left_out))
    interrupt.wrote(path)

    judge(figures)
    return PathReport(figures, path, command, sdf if annotation is not None else None, gating)
