import re
import sys
from pathlib import Path

import pytest

from helda.checks.design_power import (
    TOP, DesignPower, PowerRun, Synthesis, check_run, judge_synthesis, parse_instances, parse_power, pin_energies,
    pin_section, read_log, render, tool_version, warning_summary)
from helda.checks.mapping import FLOP_CELL, count_cells, liberty_cells
from helda.model import HeldaError
from helda.netlist import kit_paths

# gcd/ holds the Yosys and OpenSTA outputs of the `make power` run that wrote reports/power.md,
# copied there by gcd/refresh.py
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "power"
GCD = CASES / "gcd"
REPORT = (GCD / "kit" / "power.rpt").read_text()
INSTANCES = (GCD / "kit" / "flops.rpt").read_text()

LOG = """\
Warning 1212: /kit/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz line 13178, timing group from output port.
begin sequential library samples/helda_asap7_seq_rvt_tt.lib
end sequential library
flops DFFHQNx1_ASAP7_75t_R 35 helda_asap7_seq_rvt_tt
instances 295
activity input req_msg[0] 3.22581e+08 0.500 input
activity clock clk 6.45161e+09 0.500 clock
"""


def replaced(text: str, old: str, new: str) -> str:
    assert old in text
    return text.replace(old, new, 1)


# report_power

def test_real_report():
    rows = parse_power(REPORT)
    assert rows["Sequential"].internal == pytest.approx(1.8219e-04)
    assert rows["Sequential"].switching == pytest.approx(3.2582e-05)
    assert rows["Sequential"].leakage == pytest.approx(8.0207e-09)
    assert rows["Sequential"].total == pytest.approx(2.1478e-04)
    assert rows["Total"].total == pytest.approx(5.2069e-04)
    assert rows["Clock"].internal == 0.0


def test_missing_sequential_row_fails():
    lines = [line for line in REPORT.splitlines() if not line.startswith("Sequential")]
    with pytest.raises(HeldaError, match="no Sequential row"):
        parse_power("\n".join(lines))


@pytest.mark.parametrize("cut", ["\nCombinational", "\nTotal", "65.0%"])
def test_truncated_report_fails(cut):
    with pytest.raises(HeldaError, match="cut short"):
        parse_power(REPORT[:REPORT.index(cut)])


@pytest.mark.parametrize("old, new, message", [
    ("1.8219e-04 3.2582e-05", "1.82l9e-04 3.2582e-05", "does not parse"),
    ("1.8219e-04 3.2582e-05", "1.8219e-0 3.2582e-05", "Sequential row does not add up"),
    ("Combinational  ", "Combinatorial  ", "does not parse"),
    ("(Watts)", "(mW)", "does not parse"),
    ("2.1478e-04  41.2%", "2.1478e-04  nan%", "does not parse"),
    ("3.3834e-04", "3.3834e-05", "does not add up"),
])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(HeldaError, match=message):
        parse_power(replaced(REPORT, old, new))


def test_second_table_or_stray_line_fails():
    with pytest.raises(HeldaError, match="does not parse"):
        parse_power(REPORT + REPORT)
    with pytest.raises(HeldaError, match="does not parse"):
        parse_power("Warning: something\n" + REPORT)


def test_no_table_fails():
    with pytest.raises(HeldaError, match="no power table"):
        parse_power("")


# report_power -instances

def test_real_instances():
    rows = parse_instances(INSTANCES)
    assert len(rows) == 35
    assert rows["_556_"].internal == pytest.approx(5.9252e-06)


def test_truncated_instances_fail():
    with pytest.raises(HeldaError, match="does not parse"):
        parse_instances(INSTANCES[:INSTANCES.index("_556_") - 3])
    with pytest.raises(HeldaError, match="no instance"):
        parse_instances(INSTANCES[:INSTANCES.index("5.9252e-06")])


# OpenSTA log

def test_log():
    flops, library, activities, inside, outside = read_log(LOG)
    assert (flops, library) == (35, "helda_asap7_seq_rvt_tt")
    assert [(activity.kind, activity.density) for activity in activities] == [("input", 3.22581e8),
                                                                               ("clock", 6.45161e9)]
    assert inside == [] and len(outside) == 1
    assert warning_summary(outside * 2) == [
        "Warning 1212: asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz, timing group from output port. (2 times)"]


def test_warning_while_reading_the_library_is_kept():
    warning = "Warning 1110: samples/helda.lib line 12, unknown attribute.\n"
    *_, inside, outside = read_log(replaced(LOG, "end sequential", warning + "end sequential"))
    assert inside == [warning.strip()] and len(outside) == 1


@pytest.mark.parametrize("old, new, message", [
    ("instances 295", "Error: link_design: gcd not found", "reported an error"),
    ("end sequential library\n", "", "stopped while it read"),
    ("flops DFFHQNx1_ASAP7_75t_R 35 helda_asap7_seq_rvt_tt\n", "", "no flop count"),
    ("flops DFFHQNx1_ASAP7_75t_R 35", "flops DFFHQNx1_ASAP7_75t_R x", "does not parse"),
    ("activity clock clk 6.45161e+09 0.500 clock\n", "", "no input and clock activity"),
])
def test_bad_log_fails(old, new, message):
    with pytest.raises(HeldaError, match=message):
        read_log(replaced(LOG, old, new))


# synthesis

def test_synthesis_counts():
    generic = {"$_DFFE_PP_": 32, "$_DFF_P_": 3, "$_NAND_": 105}
    seq_cells = {FLOP_CELL, "DFFHQNx2_ASAP7_75t_R"}
    assert judge_synthesis(generic, {FLOP_CELL: 35, "INVx1_ASAP7_75t_R": 43}, seq_cells) == 35
    with pytest.raises(HeldaError, match="other than"):
        judge_synthesis(generic, {FLOP_CELL: 34, "DFFHQNx2_ASAP7_75t_R": 1}, seq_cells)
    with pytest.raises(HeldaError, match="34 DFFHQNx1_ASAP7_75t_R instances for its 35"):
        judge_synthesis(generic, {FLOP_CELL: 34}, seq_cells)
    with pytest.raises(HeldaError, match="unmapped"):
        judge_synthesis(generic, {FLOP_CELL: 35, "$_NAND_": 1}, seq_cells)


@pytest.mark.parametrize("mapped", [
    {FLOP_CELL: 33, "DFFHQNx2_ASAP7_75t_R": 1, "DFFHQNx3_ASAP7_75t_R": 1},
    {FLOP_CELL: 33, "DFFHQNx3_ASAP7_75t_R": 1, "DFFHQNx2_ASAP7_75t_R": 1},
])
def test_other_sequential_cells_are_listed_sorted(mapped):
    generic = {"$_DFFE_PP_": 32, "$_DFF_P_": 3}
    seq_cells = {FLOP_CELL, "DFFHQNx2_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"}
    with pytest.raises(HeldaError) as caught:
        judge_synthesis(generic, mapped, seq_cells)
    assert str(caught.value) == (f"gcd uses sequential cells other than {FLOP_CELL}: "
                                 "DFFHQNx2_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_R")


# input-pin energy against the kit

PIN_KIT = CASES / "pin_energy_kit.lib"
PIN_HELDA = CASES / "pin_energy_helda.lib"


def pin_rows(tmp_path, kit_text=None, helda_text=None):
    kit, helda = PIN_KIT, PIN_HELDA
    if kit_text is not None:
        kit = tmp_path / "kit.lib"
        kit.write_text(kit_text)
    if helda_text is not None:
        helda = tmp_path / "helda.lib"
        helda.write_text(helda_text)
    return {(row.pin, row.state): row for row in pin_energies(kit, helda, "DFFHQNx1_ASAP7_75t_R")}


def test_pin_energy_reads_the_twenty_picosecond_point_of_each_state(tmp_path):
    rows = pin_rows(tmp_path)
    # CLK with D=1 QN=1: the kit's (D * QN) groups and HELDA's D & QN group
    captured = rows[("CLK", "D=1 QN=1")]
    assert captured.kit_vdd == (0.0, 0.53) and captured.kit_vss == (0.0, 0.43) and captured.helda == (0.0, 0.97)
    # CLK with D=0: the kit's !D covers QN=0 and QN=1, HELDA only QN=1
    steady = rows[("CLK", "D=0 QN=1")]
    assert steady.kit_vdd == (0.23, 0.33) and steady.kit_vss == (0.13, 0.03) and steady.helda == (0.35, 0.36)
    assert rows[("CLK", "D=0 QN=0")].helda is None
    # D=1 QN=0 is covered by neither library, and D has no group at all
    assert ("CLK", "D=1 QN=0") not in rows
    assert not [key for key in rows if key[0] == "D"]


def test_pin_energy_section_sums_each_cycle(tmp_path):
    text = "\n".join(pin_section(sorted(pin_rows(tmp_path).values(), key=lambda row: row.state)))
    # kit cycle 0.23 + 0.33 + 0.13 + 0.03 = 0.72, HELDA 0.35 + 0.36 = 0.71
    assert "| 0.7200 | 0.7100 | 0.986 |" in text
    # kit cycle 0.53 + 0.43 = 0.96, HELDA 0.97
    assert "| 0.9600 | 0.9700 | 1.010 |" in text
    assert "| D=0 QN=0 | 0.2300 / 0.3300 | 0.1300 / 0.0300 | - | 0.7200 | - | - |" in text


def test_overlapping_whens_fail(tmp_path):
    with pytest.raises(HeldaError, match="2 groups cover"):
        pin_rows(tmp_path, helda_text=replaced(PIN_HELDA.read_text(), 'when : "D & QN"', 'when : "QN"'))


def test_an_index_without_the_twenty_picosecond_point_fails(tmp_path):
    text = PIN_HELDA.read_text().replace('"5, 10, 20, 40, 80, 160, 320"', '"5, 10, 25, 40, 80, 160, 320"')
    with pytest.raises(HeldaError, match="not a point of the index"):
        pin_rows(tmp_path, helda_text=text)


def test_garbled_or_short_pin_tables_fail(tmp_path):
    with pytest.raises(HeldaError, match="does not parse"):
        pin_rows(tmp_path, kit_text=replaced(PIN_KIT.read_text(), '"0.21, 0.22', '"0.21, x.22'))
    with pytest.raises(HeldaError, match="7 index points"):
        pin_rows(tmp_path, helda_text=replaced(PIN_HELDA.read_text(), '"0.9, 0.91, ', '"0.91, '))


# tool versions and the rendered report

def printed(path: Path) -> list[str]:
    return [sys.executable, "-c", "import sys; sys.stdout.write(open(sys.argv[1]).read())", str(path)]


def test_tool_version_is_the_first_line_of_the_tool_output():
    assert tool_version(printed(GCD / "yosys_version.txt")).startswith("Yosys 0.69")
    assert tool_version(printed(GCD / "sta_version.txt")) == "3.1.0"


@pytest.mark.parametrize("command, message", [
    ([sys.executable, "-c", "import sys; print('3.1.0'); sys.exit(1)"], "exited with status 1"),
    ([sys.executable, "-c", "pass"], "exited with status 0"),
    (["helda-no-such-tool"], "failed"),
])
def test_tool_version_fails_on_an_error_or_no_output(command, message):
    with pytest.raises(HeldaError, match=message):
        tool_version(command)


def sta_run(label: str, library: Path) -> PowerRun:
    flops, library_name, activities, inside, outside = read_log((GCD / label / "sta.log").read_text())
    return PowerRun(label, library, library_name, flops, parse_power((GCD / label / "power.rpt").read_text()),
                    parse_instances((GCD / label / "flops.rpt").read_text()), activities, inside, outside,
                    ROOT / "build" / "power" / label)


def test_render_on_the_committed_outputs_gives_the_committed_report(monkeypatch):
    monkeypatch.chdir(ROOT)
    committed = (ROOT / "reports" / "power.md").read_text()
    made = re.search(r"^Generated by `(helda power \S+ --build build)` .* at (.+)\. Edits", committed, re.MULTILINE)
    assert made, "reports/power.md has no line naming its command"
    command, library = made.group(1), ROOT / made.group(1).split()[2]
    kit = kit_paths()
    kit_library = kit.liberty("TT")

    runs = [sta_run("kit", kit_library), sta_run("helda", library)]
    synthesis = Synthesis(ROOT / "build" / "power" / "synth" / "gcd.v",
                          count_cells((GCD / "gcd_cells.json").read_text(), TOP), runs[0].flops,
                          ROOT / "build" / "power" / "synth" / "yosys.log")
    for run in runs:
        check_run(run, synthesis)
    pins = [row for cell in sorted(liberty_cells(library.read_text(), str(library)))
            for row in pin_energies(kit_library, library, cell)]
    tools = {"yosys": tool_version(printed(GCD / "yosys_version.txt")),
             "OpenSTA": tool_version(printed(GCD / "sta_version.txt"))}
    result = DesignPower(synthesis, runs, tools, ROOT / "build" / "power" / "power.md", command, made.group(2), pins)

    # the ratio recomputed from the Sequential rows of the two power.rpt files
    rows = [parse_power((GCD / label / "power.rpt").read_text())["Sequential"].internal for label in ("kit", "helda")]
    assert f"internal power is {rows[1] / rows[0]:.3f} of the kit's" in committed
    assert render(result, kit.flow_home) == committed, (
        "reports/power.md is not what its committed tool outputs render to; run make power")
