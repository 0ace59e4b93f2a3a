import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from helda.checks.paths import (
    CLOCK_SLEW_PS, PathFigure, SdfCount, parse_annotation, path_netlist, read_sdf_clean, render, run_sta)
from helda.interp import lookup
from helda.model import HeldaError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
FLOP = "DFFHQNx1_ASAP7_75t_R"

# the report and the SDF carry three decimals (ps, fF), so the hand lookup can differ by about 1 fs
REPORT_TOLERANCE_PS = 0.002
TABLE_TOLERANCE_PS = 0.05

TIMESCALE_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
NUMBER = r"[-+]?\d+(?:\.\d*)?"

CLEAN = """\
                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             4           4           0
internal net arcs                     2           2           0
----------------------------------------------------------------
                                      6           6           0
                                                          Not   
Check type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell setup arcs                       3           3           0
----------------------------------------------------------------
                                      3           3           0
"""


def library(path=LIBRARY):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make sample` first")
    return path


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths_sta")
    run_sta(library(), folder)
    return folder / "paths.sdf", (folder / "sta.log").read_text()


# judging the read-back output

def test_clean_output_passes():
    report = parse_annotation(CLEAN)
    assert report.delays["cell arcs"] == SdfCount(4, 4, 0)
    assert report.delays["total"] == SdfCount(6, 6, 0)
    assert report.checks["total"].annotated == 3


@pytest.mark.parametrize("text, message", [
    ("Warning 195: paths.sdf line 62, instance lunch not found.\n" + CLEAN, "did not read the SDF cleanly"),
    ("Error: 170 paths.sdf line 56, syntax error\n" + CLEAN, "did not read the SDF cleanly"),
    (CLEAN.replace("4           4           0", "4           3           1"), "1 of 4 cell arcs"),
    (CLEAN.replace("4           4           0", "4           4           1"), "does not add up"),
    (CLEAN.replace("4           4           0", "0           0           0")
     .replace("6           6           0", "2           2           0"), "no cell delay"),
    (CLEAN.replace("3           3           0", "0           0           0"), "no check arc"),
    (CLEAN.split("Check type")[0], "no annotated check table"),
    ("", "no annotated delay table"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(HeldaError, match=message):
        parse_annotation(text)


def test_one_annotated_cell_arc_passes():
    text = CLEAN.replace("4           4           0", "1           1           0") \
        .replace("6           6           0", "3           3           0")
    assert parse_annotation(text).delays["cell arcs"].annotated == 1


def test_report_names_the_sdf():
    figures = [PathFigure("real", "rise", 100.0, 100.0)]
    text = render(figures, "helda paths", parse_annotation(CLEAN))
    assert "paths.sdf" in text
    assert "6 of 6 delay arcs and 3 of 3 timing checks" in text
    assert "paths.sdf" not in render(figures, "helda paths")


# missing inputs

def test_missing_library_fails(tmp_path, written):
    sdf, _ = written
    with pytest.raises(pytest.fail.Exception, match="run `make sample` first"):
        library(tmp_path / "none.lib")
    with pytest.raises(HeldaError, match="Liberty file not found"):
        read_sdf_clean(tmp_path / "none.lib", path_netlist(), sdf, tmp_path)


def test_missing_sdf_or_sta_fails(tmp_path, written):
    sdf, _ = written
    with pytest.raises(HeldaError, match="SDF file not found"):
        read_sdf_clean(library(), path_netlist(), tmp_path / "none.sdf", tmp_path)
    with pytest.raises(HeldaError, match="was not found on PATH"):
        read_sdf_clean(library(), path_netlist(), sdf, tmp_path, sta="helda-no-such-sta")


# the written SDF

def test_written_sdf_reads_back_clean(tmp_path, written):
    sdf, _ = written
    report = read_sdf_clean(library(), path_netlist(), sdf, tmp_path)

    assert not re.search(r"warning|error", report.text, re.IGNORECASE)
    assert report.delays["cell arcs"] == SdfCount(4, 4, 0)
    assert report.delays["total"].unannotated == 0
    assert report.checks["total"].annotated > 0
    assert report.checks["total"].unannotated == 0


def test_truncated_sdf_fails(tmp_path, written):
    sdf, _ = written
    text = sdf.read_text()
    truncated = tmp_path / "truncated.sdf"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(HeldaError, match="syntax error"):
        read_sdf_clean(library(), path_netlist(), truncated, tmp_path / "sta")


def test_unknown_instance_fails(tmp_path, written):
    sdf, _ = written
    renamed = tmp_path / "renamed.sdf"
    renamed.write_text(sdf.read_text().replace("(INSTANCE launch)", "(INSTANCE nowhere)"))
    with pytest.raises(HeldaError, match="nowhere"):
        read_sdf_clean(library(), path_netlist(), renamed, tmp_path / "sta")


# one IOPATH by hand

def iopath_ps(text, instance, source, sink):
    """Rise and fall of one IOPATH in ps as (min, max), scaled by the file TIMESCALE."""
    scale = re.search(rf"\(TIMESCALE\s+({NUMBER})\s*(ps|ns|us)\)", text)
    assert scale, "SDF has no TIMESCALE"
    unit = float(scale.group(1)) * TIMESCALE_PS[scale.group(2)]

    blocks = [block for block in text.split("(CELL")[1:] if f"(INSTANCE {instance})" in block]
    assert len(blocks) == 1, f"SDF has {len(blocks)} cells for {instance}"
    match = re.search(rf"\(IOPATH {source} {sink} \(({NUMBER})::({NUMBER})\) \(({NUMBER})::({NUMBER})\)\)",
                      blocks[0])
    assert match, f"no IOPATH {source} {sink} in {instance}"
    values = [float(value) * unit for value in match.groups()]
    return {"rise": (values[0], values[1]), "fall": (values[2], values[3])}


def reported_arc(log, edge):
    """Clock slew, QN load and CLK->QN delay of the launch flop in the real path report."""
    section = log.split(f"arrival real {edge} ")[1]
    clock = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+{NUMBER} \^ launch/CLK ", section, re.MULTILINE)
    output = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+({NUMBER})\s+{NUMBER} [v^] launch/QN ", section, re.MULTILINE)
    assert clock and output, f"no launch arc in the real {edge} report"
    return float(clock.group(1)), float(output.group(1)), float(output.group(2))


def table_value(parsed, edge, slew, load):
    flop = next(cell for cell in parsed.get_groups("cell") if str(cell.args[0]).strip('"') == FLOP)
    qn = next(pin for pin in flop.get_groups("pin") if str(pin.args[0]).strip('"') == "QN")
    timing = next(group for group in qn.get_groups("timing")
                  if str(group.get("related_pin")).strip('"') == "CLK"
                  and str(group.get("timing_type")) == "rising_edge")
    table = timing.get_group(f"cell_{edge}")
    template = next(group for group in parsed.get_groups("lu_table_template")
                    if str(group.args[0]).strip('"') == str(table.args[0]).strip('"'))
    index_1 = [float(value) for value in table.get_array("index_1")[0]]
    index_2 = [float(value) for value in table.get_array("index_2")[0]]
    values = table.get_array("values").tolist()
    if str(template.get("variable_1")) == "input_net_transition":
        return lookup(index_1, index_2, values, slew, load)
    return lookup(index_1, index_2, values, load, slew)


def least_capacitance(parsed, cell, pin, edge):
    group = next(each for each in parsed.get_groups("cell") if str(each.args[0]).strip('"') == cell)
    pin_group = next(each for each in group.get_groups("pin") if str(each.args[0]).strip('"') == pin)
    ranges = pin_group.get_attributes(f"{edge}_capacitance_range")
    assert len(ranges) == 1, f"{cell} {pin} has no {edge}_capacitance_range"
    return float(list(ranges[0])[0])


def test_launch_iopath_against_library(written):
    sdf, log = written
    sdf_ps = iopath_ps(sdf.read_text(), "launch", "CLK", "QN")
    parsed = parse_liberty(library().read_text())

    for edge in ("rise", "fall"):
        slew, load, delay = reported_arc(log, edge)
        least, largest = sdf_ps[edge]
        assert slew == pytest.approx(CLOCK_SLEW_PS)
        assert largest == pytest.approx(delay, abs=REPORT_TOLERANCE_PS), edge
        assert largest == pytest.approx(table_value(parsed, edge, slew, load), abs=TABLE_TOLERANCE_PS), edge

        # the min delay drives the least capacitance of the latch's D, the only load of launch/QN
        load = least_capacitance(parsed, "DHLx1_ASAP7_75t_R", "D", edge)
        assert least == pytest.approx(table_value(parsed, edge, slew, load), abs=TABLE_TOLERANCE_PS), edge
        assert least < largest - 4 * TABLE_TOLERANCE_PS

    # a swap of rise and fall must land outside the tolerance
    assert abs(sdf_ps["rise"][1] - sdf_ps["fall"][1]) > 4 * TABLE_TOLERANCE_PS


def test_sta_runs_a_script_given_by_a_relative_path(tmp_path, monkeypatch):
    from helda.checks.paths import launch_sta, sta_executable

    monkeypatch.chdir(tmp_path)
    folder = Path("run")
    folder.mkdir()
    script = folder / "hello.tcl"
    script.write_text("puts relative_ok\n")
    status, text = launch_sta(sta_executable("sta"), script, folder)
    assert status == 0 and "relative_ok" in text
