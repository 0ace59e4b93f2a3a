import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import tool
from liberty.parser import parse_liberty

from helda.checks.paths import SdfCount, launch_sta, read_sdf_clean, sta_executable
from helda.model import CellModel, Corner, HeldaError, Header, PinModel, StateGroup, Table, Template, TimingGroup
from helda.recognition.logic import Expr
from helda.writers import liberty
from helda.writers.verilog import write_models

CASES = Path(__file__).parent / "cases"
CASE = CASES / "sdf"
NETLIST = CASE / "scan_pair.v"
BENCH = CASE / "scan_bench.v"
DESIGN = "scan_pair"
CELL = "SDFHx1_ASAP7_75t_R"
TT = Corner("tt", "TT", 0.7, 25.0)

CHECK_WHEN = "!SE & SI"
DELAY_WHEN = "!D & SE & !SI"
NUMBER = r"[-+]?\d+(?:\.\d*)?"
ALARM = re.compile(r"warning|error", re.IGNORECASE)

# The clock and data slews are 20 ps and launch/QN drives only capture/D (0.72 fF), the first index
# of every table in the case, so the SDF of launch carries the first table entries unchanged.
SLEW_PS = 20.0


# the case library, written by the project's own writer

def table(data):
    return Table(data["template"], data["index_1"], data["index_2"], data["values"])


def case_data():
    return json.loads((CASE / "sdfh_cond.json").read_text())


def case_cell(data):
    pins = []
    for pin in data["pins"]:
        timings = [TimingGroup(group["related_pin"], group["timing_type"], group["timing_sense"], group["when"],
                               {key: table(value) for key, value in group["tables"].items()})
                   for group in pin["timings"]]
        pins.append(PinModel(pin["name"], pin["direction"], pin.get("capacitance"), clock=pin.get("clock", False),
                             function=pin.get("function"), timings=timings))
    state = dict(data["state"])
    kind, names = state.pop("kind"), tuple(state.pop("names"))
    return CellModel(data["name"], data["area"], pins, StateGroup(kind, names, **state),
                     [tuple(entry) for entry in data["leakage"]])


def case_header():
    data = json.loads((CASES / "liberty" / "header.json").read_text())
    templates = {entry["name"]: Template(entry["name"], entry["kind"], entry["variables"], entry["indices"])
                 for entry in data["templates"]}
    return Header(data["library"], data["units"], data["thresholds"], data["nominal"], templates)


def first_entry(data, pin, timing_type, when, key):
    group = next(timing for each in data["pins"] if each["name"] == pin for timing in each["timings"]
                 if timing["timing_type"] == timing_type and timing["when"] == when)
    return float(group["tables"][key]["values"][0][0])


@dataclass
class Written:
    library: Path
    sdf: Path
    model: Path


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdf_cond")
    library = folder / "sdfh_cond.lib"
    liberty.write_library(library, name="helda_sdf_cond", header=case_header(), corner=TT,
                          cells=[case_cell(case_data())], comment="written by helda.writers.liberty for its tests")

    sdf = folder / f"{DESIGN}.sdf"
    script = folder / "write_sdf.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{library}}}",
        f"read_verilog {{{NETLIST.resolve()}}}",
        f"link_design {DESIGN}",
        "set_cmd_units -time ps -capacitance fF",
        "create_clock -name clk -period 1000 [get_ports clk]",
        f"set_clock_transition {SLEW_PS:g} [get_clocks clk]",
        f"set_input_transition {SLEW_PS:g} [all_inputs]",
        f"write_sdf -no_timestamp -no_version -digits 3 {{{sdf}}}",
    ]) + "\n")
    status, text = launch_sta(sta_executable("sta"), script, folder)
    assert status == 0, text
    assert not ALARM.search(text), text
    assert sdf.is_file(), text

    model = write_models(library, folder / "model", [CELL])[0]
    return Written(library, sdf, model)


def cell_block(text, instance):
    blocks = [block for block in text.split("(CELL")[1:] if f"(INSTANCE {instance})" in block]
    assert len(blocks) == 1, f"SDF has {len(blocks)} cells for {instance}"
    return blocks[0]


def pair(value):
    return f"({value:.3f}::{value:.3f})"


# the library and the SDF from OpenSTA

def test_library_has_sdf_cond_beside_each_when(written):
    cell = parse_liberty(written.library.read_text()).get_group("cell", CELL)
    conditions = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if "when" in timing:
                key = (str(pin.args[0]).strip('"'), str(timing["timing_type"]))
                conditions[key] = (str(timing["when"]).strip('"'), str(timing["sdf_cond"]).strip('"'))
    assert conditions == {
        ("QN", "rising_edge"): (DELAY_WHEN, "~D & SE & ~SI"),
        ("D", "setup_rising"): (CHECK_WHEN, "~SE & SI"),
        ("D", "hold_rising"): (CHECK_WHEN, "~SE & SI"),
    }


def test_sdf_holds_cond_of_the_conditional_checks(written):
    data = case_data()
    launch = cell_block(written.sdf.read_text(), "launch")
    cond = liberty.sdf_condition(CHECK_WHEN)
    for check, timing_type in (("SETUP", "setup_rising"), ("HOLD", "hold_rising")):
        for edge, key in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            conditional = first_entry(data, "D", timing_type, CHECK_WHEN, key)
            plain = first_entry(data, "D", timing_type, None, key)
            assert f"({check} (COND {cond} ({edge} D)) (COND {cond} (posedge CLK)) {pair(conditional)})" in launch
            assert f"({check} ({edge} D) (posedge CLK) {pair(plain)})" in launch


def test_sdf_holds_cond_of_the_conditional_delay(written):
    data = case_data()
    launch = cell_block(written.sdf.read_text(), "launch")
    rise = first_entry(data, "QN", "rising_edge", DELAY_WHEN, "cell_rise")
    match = re.search(rf"\(COND ([^(]+?)\s+\(IOPATH CLK QN \(({NUMBER})::({NUMBER})\)\)\)", launch)
    assert match, launch
    assert match.group(1) == liberty.sdf_condition(DELAY_WHEN)
    assert float(match.group(2)) == float(match.group(3)) == rise
    plain = (first_entry(data, "QN", "rising_edge", None, "cell_rise"),
             first_entry(data, "QN", "rising_edge", None, "cell_fall"))
    assert f"(IOPATH CLK QN {pair(plain[0])} {pair(plain[1])})" in launch


def test_opensta_reads_the_conditions_back(written, tmp_path):
    report = read_sdf_clean(written.library, NETLIST, written.sdf, tmp_path, design=DESIGN)
    assert report.delays["cell arcs"] == SdfCount(4, 4, 0)
    assert report.checks["cell setup arcs"] == SdfCount(8, 8, 0)
    assert report.checks["cell hold arcs"] == SdfCount(8, 8, 0)


@pytest.mark.parametrize("old, new, message", [
    ("(COND ~SE & SI (posedge D))", "(COND ~SE & ~SI (posedge D))", "D -> CLK hold check not found"),
    ("(COND ~D & SE & ~SI", "(COND D & SE & ~SI", "IOPATH CLK -> QN not found"),
])
def test_cond_that_matches_no_arc_fails_in_opensta(written, tmp_path, old, new, message):
    text = written.sdf.read_text()
    assert old in text
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(HeldaError, match=message):
        read_sdf_clean(written.library, NETLIST, garbled, tmp_path / "sta", design=DESIGN)


# the Verilog model

def test_cond_and_specify_condition_are_one_function(written):
    model = written.model.read_text()
    sdf = written.sdf.read_text()
    check = re.search(r"^  wire (check_condition_\d+) = (.+);$", model, re.MULTILINE)
    path = re.search(r"^    if \((.+)\) \(posedge CLK => \(QN : ", model, re.MULTILINE)
    assert check and path, model
    assert f"$setuphold(posedge CLK &&& {check.group(1)}, posedge D," in model

    for when, condition in ((CHECK_WHEN, check.group(2)), (DELAY_WHEN, path.group(1))):
        sdf_cond = liberty.sdf_condition(when)
        assert re.search(rf"\(COND {re.escape(sdf_cond)}\s", sdf), sdf_cond
        assert Expr.parse(sdf_cond.replace("~", "!")) == Expr.parse(condition), (sdf_cond, condition)


# gate-level simulation with Icarus Verilog

@pytest.fixture(scope="module")
def simulation(written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdf_cond_vvp")
    compiled = folder / "bench.vvp"

    # OpenSTA leaves the typical slot of every triple empty, so the maximum is chosen
    done = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-o", str(compiled),
                           str(BENCH), str(NETLIST), str(written.model)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return compiled


def annotate(simulation, sdf_text, folder):
    """Alarm lines of one run and the CLK to QN rise of launch in ps, or None."""
    folder.mkdir(parents=True)
    (folder / f"{DESIGN}.sdf").write_text(sdf_text)

    # vvp prints SDF warnings only with -sdf-warn and exits 0 after an SDF error, so the transcript decides
    run = subprocess.run([tool("vvp"), "-n", str(simulation), "-sdf-warn"], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    text = run.stdout + run.stderr
    alarms = [line for line in text.splitlines() if ALARM.search(line)]
    rise = re.search(rf"^rise ({NUMBER}) ps$", text, re.MULTILINE)
    return alarms, float(rise.group(1)) if rise else None


def stated_rise_ps(model):
    match = re.search(r"^    if \(.+\) \(posedge CLK => \(QN : .+\)\) = ([\d.]+);$", model, re.MULTILINE)
    assert match, model
    return float(match.group(1)) * 1e3


@pytest.mark.xfail(strict=True, reason=(
    "Icarus Verilog 13.0 annotates no SDF COND. It drops a COND with 'COND not supported', warns "
    "'TIMINGCHECK not supported' on every TIMINGCHECK, takes the ~ and & that OpenSTA writes in a COND "
    "as a syntax error that ends the file, and reads every SDF value in the model's ns whatever the TIMESCALE."))
def test_icarus_annotates_the_conditions_without_warning(written, simulation, tmp_path):
    alarms, rise = annotate(simulation, written.sdf.read_text(), tmp_path / "run")
    assert not alarms, "\n".join(alarms)

    # both paths are active in this state and Verilog takes the smaller delay, the conditional one
    expected = first_entry(case_data(), "QN", "rising_edge", DELAY_WHEN, "cell_rise")
    assert rise == pytest.approx(expected, abs=0.5)
    assert abs(rise - stated_rise_ps(written.model.read_text())) > 1.0


def test_icarus_flags_a_cond_that_matches_no_path(written, simulation, tmp_path):
    text = written.sdf.read_text()
    old = f"(COND {liberty.sdf_condition(DELAY_WHEN)}"
    assert old in text

    # a condition that no specify path carries, in the form that Icarus parses
    garbled = text.replace(old, "(COND SE && SI")
    line = garbled[:garbled.index("(COND SE && SI")].count("\n") + 1

    alarms, _ = annotate(simulation, garbled, tmp_path / "run")
    assert any(f"{DESIGN}.sdf:{line}:" in alarm for alarm in alarms), "\n".join(alarms)
