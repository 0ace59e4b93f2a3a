import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from helda.checks import paths
from helda.checks.paths import (
    CLOCK_SLEW_PS, DATA_SLEW_PS, EXTRA_LOAD_FF, GATED_PATH, LATCH_PATH, SCAN_PATH, PathFigure, check_corner,
    check_swing, compare, held_designs, judge, missing_cells, parse_gating, parse_sta, path_deck, render,
    run_gated_sta, run_paths, run_scan_sta, run_sta, worst)
from helda.interp import lookup
from helda.model import HeldaError
from helda.netlist import kit_paths, read_cells
from helda.recognition.logic import Expr

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = ROOT / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
GATED_LIBRARY = ROOT / "samples" / "library" / "helda_asap7_seq_rvt_tt.lib"
HAND_TOLERANCE_PS = 0.05
WORKERS = 3
GATE = "ICGx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"

STA_TEXT = """\
arrival real rise 74.02
arrival real fall 76.45
arrival loaded rise 111.74
arrival loaded fall 113.71
"""


GATING_TEXT = """\
gating setup rise clock_gate 44.947
gating setup fall clock_gate 35.645
gating hold rise clock_gate -21.589
gating hold fall clock_gate -23.267
"""


def arrivals(values):
    keys = [(case, edge) for case in paths.CASES for edge in paths.EDGES]
    return dict(zip(keys, values))


def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run `make sample` first")
    return LIBRARY


def gated_library():
    if not GATED_LIBRARY.is_file():
        pytest.fail(f"{GATED_LIBRARY.relative_to(ROOT)} is missing: the library with ICGx1 is not committed")
    return GATED_LIBRARY


def scan_library():
    lib = gated_library()
    if missing_cells(SCAN_PATH, lib):
        pytest.fail(f"{lib.relative_to(ROOT)} holds no {SCAN}: the scan shift path needs the library sample "
                    f"with SDFHx1")
    return lib


def without_scan(tmp_path):
    """The library sample as it was before SDFHx1, whether or not the sample holds it."""
    text = gated_library().read_text()
    if f"cell ({SCAN})" in text:
        text = without_cell(text, SCAN)
    lib = tmp_path / "noscan.lib"
    lib.write_text(text)
    return lib


def group_end(text, start):
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return end + 1
    raise AssertionError("group has no closing brace")


def without_cell(text, cell):
    start = text.index(f"cell ({cell})")
    return text[:start] + text[group_end(text, start):]


def cell_span(text, cell):
    start = text.index(f"cell ({cell})")
    return start, group_end(text, start)


def without_pin_timing(text, cell, pin):
    """The library with every timing group of one pin removed."""
    first, last = cell_span(text, cell)
    start = text.index(f"pin ({pin})", first)
    assert start < last
    end = group_end(text, start)
    body, kept, position = text[start:end], [], 0
    for match in re.finditer(r"timing\s*\(\s*\)\s*\{", body):
        kept.append(body[position:match.start()])
        position = group_end(body, match.start())
    kept.append(body[position:])
    assert position > 0, f"{cell} {pin} has no timing group"
    return text[:start] + "".join(kept) + text[end:]


# comparison on hand values

@pytest.mark.parametrize("sta_ps, passes", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_limit(sta_ps, passes):
    sta = arrivals([100.0, 100.0, 100.0, sta_ps])
    figures = compare(sta, arrivals([100.0] * 4))
    if passes:
        assert judge(figures).sta_ps == pytest.approx(sta_ps)
    else:
        with pytest.raises(HeldaError, match="loaded fall"):
            judge(figures)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_miss_is_reported(order):
    values = [112.0, 85.0][::order] + [100.0, 100.0]
    figures = compare(arrivals(values), arrivals([100.0] * 4))
    assert worst(figures).sta_ps == 85.0
    with pytest.raises(HeldaError, match=r"-15\.00%"):
        judge(figures)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_pass_is_picked(order):
    values = [103.0, 95.0][::order] + [100.0, 100.0]
    figures = compare(arrivals(values), arrivals([100.0] * 4))
    assert worst(figures).sta_ps == 95.0
    assert judge(figures).error_pct == pytest.approx(-5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_design_is_reported(order):
    latch = compare(arrivals([100.0, 108.0, 100.0, 100.0]), arrivals([100.0] * 4))
    gated = compare(arrivals([100.0, 100.0, 100.0, 88.0]), arrivals([100.0] * 4), GATED_PATH.name)
    figures = (latch + gated)[::order]
    assert worst(figures).design == GATED_PATH.name
    with pytest.raises(HeldaError, match=r"gated_path loaded fall: .*-12\.00%"):
        judge(figures)


def test_error_sign_and_row():
    figure = PathFigure("real", "rise", 95.0, 100.0)
    assert figure.error_pct == pytest.approx(-5.0)
    assert figure.within
    assert not PathFigure("real", "rise", 100.0, 90.0).within


def test_missing_figures_fail():
    sta = arrivals([100.0] * 4)
    del sta[("real", "fall")]
    with pytest.raises(HeldaError, match="OpenSTA gave no arrival for the real path, fall"):
        compare(sta, arrivals([100.0] * 4))
    spice = arrivals([100.0] * 4)
    del spice[("loaded", "rise")]
    with pytest.raises(HeldaError, match="ngspice gave no arrival"):
        compare(arrivals([100.0] * 4), spice)
    with pytest.raises(HeldaError, match="not positive"):
        compare(arrivals([100.0] * 4), arrivals([100.0, 0.0, 100.0, 100.0]))
    with pytest.raises(HeldaError):
        judge([])


def test_report_sections_follow_the_designs():
    latch = compare(arrivals([74.0, 76.5, 111.7, 113.7]), arrivals([75.0, 77.0, 110.0, 112.0]))
    gated = compare(arrivals([64.3, 63.4, 100.9, 100.1]), arrivals([63.8, 62.8, 100.8, 99.9]), GATED_PATH.name)
    scan = compare(arrivals([60.0, 58.0, 90.0, 86.4]), arrivals([59.0, 59.0, 88.0, 90.0]), SCAN_PATH.name)
    gating = parse_gating(GATING_TEXT)
    texts = [render(figures, "helda paths x.lib", gating=checks)
             for figures, checks in ((latch + gated + scan, gating), (scan[::-1] + gated[::-1] + latch, gating[::-1]))]
    assert texts[0] == texts[1]

    text = texts[0]
    assert text.index("## Latch path") < text.index("| real | rise | 74.00") < text.index("## Gated clock path") \
        < text.index("| real | rise | 64.30") < text.index("| setup | rise | 44.95 |") \
        < text.index("## Scan shift path") < text.index("| real | rise | 60.00") \
        < text.index("| loaded | fall | 86.40 | 90.00 | -4.00 | yes |")
    assert "The extra load of the loaded case is on launch_qn." in text[text.index("## Scan shift path"):]
    rows = [line for line in text.splitlines() if line.startswith(("| setup", "| hold"))]
    assert rows == ["| setup | rise | 44.95 |", "| setup | fall | 35.65 |",
                    "| hold | rise | -21.59 |", "| hold | fall | -23.27 |"]

    alone = render(latch, "helda paths x.lib")
    assert "## Latch path" in alone and "Gated" not in alone and "| setup" not in alone and "Scan" not in alone
    assert "not timed" not in alone


def test_report_names_the_designs_left_out():
    latch = compare(arrivals([74.0, 76.5, 111.7, 113.7]), arrivals([75.0, 77.0, 110.0, 112.0]))
    left_out = [(GATED_PATH, [GATE]), (SCAN_PATH, [SCAN])]
    text = render(latch, "helda paths x.lib", left_out=left_out)
    assert "The library holds no ICGx1, so the gated clock path is not timed. The library holds no SDFHx1, " \
           "so the scan shift path is not timed." in text
    assert text.index("not timed") < text.index("## Latch path")
    assert "## Scan shift path" not in text


def test_report_rows_follow_path_and_edge():
    figures = compare(arrivals([74.0, 76.5, 111.7, 113.7]), arrivals([75.0, 77.0, 110.0, 112.0]))
    texts = [render(ordered, "helda paths x.lib") for ordered in (figures, figures[::-1])]
    assert texts[0] == texts[1]
    rows = [line.split(" | ")[:2] for line in texts[0].splitlines() if line.startswith(("| real", "| loaded"))]
    assert rows == [["| real", "rise"], ["| real", "fall"], ["| loaded", "rise"], ["| loaded", "fall"]]


# OpenSTA output

def test_sta_lines_parse():
    parsed = parse_sta("Startpoint: launch\n" + STA_TEXT)
    assert parsed[("real", "fall")] == 76.45
    assert parsed[("loaded", "rise")] == 111.74


@pytest.mark.parametrize("text, message", [
    (STA_TEXT.replace("arrival loaded fall 113.71\n", ""), "no arrival for loaded fall"),
    (STA_TEXT.replace("113.71", "NaN"), "does not parse"),
    (STA_TEXT.replace("loaded fall", "loaded sideways"), "does not parse"),
    (STA_TEXT + "arrival real rise 74.02\n", "twice"),
    ("Error: cannot open liberty\n" + STA_TEXT, "reported an error"),
    ("", "no arrival"),
])
def test_bad_sta_output_fails(text, message):
    with pytest.raises(HeldaError, match=message):
        parse_sta(text)


def test_gating_lines_parse():
    checks = parse_gating("Endpoint: gate (rising clock gating-check end-point clocked by clk)\n" + GATING_TEXT)
    assert [(check.role, check.edge) for check in checks] == [
        ("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
    assert checks[0].requirement_ps == 44.947
    assert checks[3].requirement_ps == -23.267


@pytest.mark.parametrize("text, message", [
    (GATING_TEXT.replace("gating hold fall clock_gate -23.267\n", ""), "no clock-gating check for hold fall"),
    (GATING_TEXT.replace("setup rise clock_gate 44.947", "setup rise none"), "found no setup check"),
    (GATING_TEXT.replace("hold fall clock_gate", "hold fall other"), "ordinary check"),
    (GATING_TEXT.replace("44.947", "NaN"), "does not parse"),
    (GATING_TEXT.replace("setup fall clock_gate 35.645", "setup fall clock_gate"), "no requirement"),
    (GATING_TEXT.replace("hold rise", "hold sideways"), "does not parse"),
    (GATING_TEXT + "gating setup rise clock_gate 44.947\n", "twice"),
    ("Error: ICGx1 not found\n" + GATING_TEXT, "reported an error"),
    ("", "no clock-gating check"),
])
def test_bad_gating_output_fails(text, message):
    with pytest.raises(HeldaError, match=message):
        parse_gating(text)


def test_missing_library_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        run_gated_sta(tmp_path / "none.lib", tmp_path / "sta")
    with pytest.raises(HeldaError, match="not found"):
        run_sta(tmp_path / "none.lib", tmp_path / "sta")
    with pytest.raises(HeldaError, match="not found"):
        run_scan_sta(tmp_path / "none.lib", tmp_path / "sta")
    with pytest.raises(HeldaError, match="not found"):
        run_paths(tmp_path / "none.lib", tmp_path)


def test_garbled_library_fails(tmp_path):
    with pytest.raises(HeldaError, match="OpenSTA"):
        run_sta(CASES / "garbled.lib", tmp_path / "sta")
    with pytest.raises(HeldaError, match="OpenSTA"):
        run_gated_sta(CASES / "garbled.lib", tmp_path / "gated")
    with pytest.raises(HeldaError, match="OpenSTA"):
        run_scan_sta(CASES / "garbled_scan.lib", tmp_path / "scan")


def test_library_without_scan_cell_fails(tmp_path):
    with pytest.raises(HeldaError, match=f"holds no {SCAN}, so the scan shift path cannot be timed"):
        run_scan_sta(library(), tmp_path / "sta")
    with pytest.raises(HeldaError, match=f"holds no {SCAN}"):
        run_scan_sta(CASES / "garbled.lib", tmp_path / "sta")
    assert not (tmp_path / "sta" / "sta.log").exists()


def test_missing_sta_fails(tmp_path):
    with pytest.raises(HeldaError, match="was not found on PATH"):
        run_sta(CASES / "garbled.lib", tmp_path / "sta", sta="helda-no-such-sta")
    with pytest.raises(HeldaError, match="was not found on PATH"):
        run_scan_sta(CASES / "garbled_scan.lib", tmp_path / "scan", sta="helda-no-such-sta")


def test_wrong_corner_fails():
    with pytest.raises(HeldaError, match="0.77"):
        check_corner(kit_paths().liberty("FF"))


# ngspice view

def test_deck():
    kit = kit_paths()
    circuits = read_cells(kit.netlist, ["DFFHQNx1", "DHLx1"])
    rise = path_deck(circuits, kit.model("TT"), "real", "rise")
    loaded = path_deck(circuits, kit.model("TT"), "loaded", "fall")

    assert rise.splitlines()[0] == "HELDA timed path real rise"
    assert "Xlaunch 0 vdd clk d launch_qn DFFHQNx1_ASAP7_75t_R" in rise
    assert "Xlatch 0 vdd hold launch_qn latch_q DHLx1_ASAP7_75t_R" in rise
    assert "Xcapture 0 vdd clk latch_q out DFFHQNx1_ASAP7_75t_R" in rise
    assert "VHOLD hold 0 'vdd'" in rise
    assert "CEXTRA" not in rise
    assert f"CEXTRA launch_qn 0 {EXTRA_LOAD_FF:g}f" in loaded

    # a rising endpoint launches 0 over a stored 1
    assert "Vd d 0 pwl(0.0000p 0.7" in rise
    assert "Vd d 0 pwl(0.0000p 0 " in loaded
    assert "targ v(latch_q) val=0.35 rise=1" in rise
    assert "targ v(latch_q) val=0.35 fall=1" in loaded
    assert "{max_step} uic" in rise

    with pytest.raises(HeldaError):
        path_deck(circuits, kit.model("TT"), "real", "up")
    with pytest.raises(HeldaError, match="missing"):
        path_deck(circuits, CASES / "none.pm", "real", "rise")


def test_gated_deck():
    kit = kit_paths()
    circuits = read_cells(kit.netlist, ["ICGx1", "DFFHQNx1"])
    rise = path_deck(circuits, kit.model("TT"), "real", "rise", design=GATED_PATH)
    loaded = path_deck(circuits, kit.model("TT"), "loaded", "fall", design=GATED_PATH)

    assert rise.splitlines()[0] == "HELDA timed path gated real rise"
    assert "Xgate 0 vdd ena 0 clk gclk ICGx1_ASAP7_75t_R" in rise
    assert "Xlaunch 0 vdd gclk d launch_qn DFFHQNx1_ASAP7_75t_R" in rise
    assert "Xcapture 0 vdd clk launch_qn out DFFHQNx1_ASAP7_75t_R" in rise
    assert "VENA ena 0 'vdd'" in rise and "VHOLD" not in rise
    assert ".subckt ICGx1_ASAP7_75t_R" in rise and ".subckt DHLx1_ASAP7_75t_R" not in rise
    assert "CEXTRA" not in rise
    assert f"CEXTRA gclk 0 {EXTRA_LOAD_FF:g}f" in loaded
    assert "targ v(launch_qn) val=0.35 rise=1" in rise
    assert "targ v(launch_qn) val=0.35 fall=1" in loaded


def test_scan_deck():
    kit = kit_paths()
    circuits = read_cells(kit.netlist, ["SDFHx1"])
    rise = path_deck(circuits, kit.model("TT"), "real", "rise", design=SCAN_PATH)
    loaded = path_deck(circuits, kit.model("TT"), "loaded", "fall", design=SCAN_PATH)

    assert rise.splitlines()[0] == "HELDA timed path scan real rise"
    assert "Xlaunch 0 vdd clk se 0 si launch_qn SDFHx1_ASAP7_75t_R" in rise
    assert "Xcapture 0 vdd clk se 0 launch_qn out SDFHx1_ASAP7_75t_R" in rise
    assert "VSE se 0 'vdd'" in rise and "VHOLD" not in rise and "VENA" not in rise
    assert rise.count(".subckt SDFHx1_ASAP7_75t_R ") == 1 and ".subckt DFFHQNx1_ASAP7_75t_R" not in rise
    assert "CEXTRA" not in rise
    assert f"CEXTRA launch_qn 0 {EXTRA_LOAD_FF:g}f" in loaded

    # the launch flop shifts SI, so the data source drives si and no d
    assert "Vsi si 0 pwl(0.0000p 0.7" in rise
    assert "Vsi si 0 pwl(0.0000p 0 " in loaded
    assert "Vd d" not in rise
    assert "targ v(launch_qn) val=0.35 rise=1" in rise
    assert "targ v(launch_qn) val=0.35 fall=1" in loaded


@pytest.mark.parametrize("edge, before, final, passes", [
    ("rise", 0.069, 0.631, True),
    ("rise", 0.071, 0.631, False),
    ("rise", 0.069, 0.629, False),
    ("fall", 0.631, 0.069, True),
    ("fall", 0.629, 0.069, False),
    ("fall", 0.631, 0.071, False),
    ("rise", 0.631, 0.069, False),
    ("rise", 0.0, float("nan"), False),
])
def test_endpoint_swing(edge, before, final, passes):
    if passes:
        check_swing("real rise", edge, before, final, 0.7)
    else:
        with pytest.raises(HeldaError, match="not a full"):
            check_swing("real rise", edge, before, final, 0.7)


# real library

def test_paths_within_limit(tmp_path):
    report = run_paths(library(), tmp_path, workers=WORKERS)
    text = (tmp_path / "reports" / "paths.md").read_text()
    assert report.path == tmp_path / "reports" / "paths.md"
    assert "helda paths" in text
    assert len(report.figures) == 4
    assert all(figure.within for figure in report.figures)
    assert text.count("| yes |") == 4
    assert "so the gated clock path is not timed" in text and "so the scan shift path is not timed" in text


def _cell(parsed, name):
    for cell in parsed.get_groups("cell"):
        if str(cell.args[0]).strip('"') == name:
            return cell
    raise AssertionError(f"no cell {name}")


def _pin(cell, name):
    for pin in cell.get_groups("pin"):
        if str(pin.args[0]).strip('"') == name:
            return pin
    raise AssertionError(f"no pin {name}")


def _load(pin, edge):
    value = pin.get(f"{edge}_capacitance") or pin.get("capacitance")
    return float(value)


def _lookup(parsed, timing, table_name, slew, load):
    table = timing.get_group(table_name)
    templates = {str(group.args[0]).strip('"'): group for group in parsed.get_groups("lu_table_template")}
    template = templates[str(table.args[0]).strip('"')]
    first = str(template.get("variable_1"))
    index_1 = [float(value) for value in table.get_array("index_1")[0]]
    index_2 = [float(value) for value in table.get_array("index_2")[0]]
    values = table.get_array("values").tolist()
    if first == "input_net_transition":
        return lookup(index_1, index_2, values, slew, load)
    assert first == "total_output_net_capacitance"
    return lookup(index_1, index_2, values, load, slew)


def _arc(parsed, pin, related, timing_type, table, slew, load):
    found = [_lookup(parsed, timing, table, slew, load) for timing in pin.get_groups("timing")
             if str(timing.get("related_pin")).strip('"') == related
             and str(timing.get("timing_type") or "combinational") == timing_type]
    assert found, f"no {timing_type} arc from {related}"
    return max(found)


def hand_arrival(parsed, edge, extra_ff):
    flop = _cell(parsed, "DFFHQNx1_ASAP7_75t_R")
    latch = _cell(parsed, "DHLx1_ASAP7_75t_R")
    qn, latch_d, latch_q, capture_d = _pin(flop, "QN"), _pin(latch, "D"), _pin(latch, "Q"), _pin(flop, "D")

    middle_load = _load(latch_d, edge) + extra_ff
    launch = _arc(parsed, qn, "CLK", "rising_edge", f"cell_{edge}", CLOCK_SLEW_PS, middle_load)
    qn_slew = _arc(parsed, qn, "CLK", "rising_edge", f"{edge}_transition", CLOCK_SLEW_PS, middle_load)
    through = _arc(parsed, latch_q, "D", "combinational", f"cell_{edge}", qn_slew, _load(capture_d, edge))
    return launch + through


def test_arrival_against_hand_calculation(tmp_path):
    lib = library()
    sta = run_sta(lib, tmp_path / "sta")
    parsed = parse_liberty(lib.read_text())

    hand = {(case, edge): hand_arrival(parsed, edge, EXTRA_LOAD_FF if case == "loaded" else 0.0)
            for case in paths.CASES for edge in paths.EDGES}
    for key, value in hand.items():
        assert sta[key] == pytest.approx(value, abs=HAND_TOLERANCE_PS), key

    # the tolerance must be finer than the gap between the edges and the cases
    assert abs(hand[("real", "rise")] - hand[("real", "fall")]) > 4 * HAND_TOLERANCE_PS
    assert abs(hand[("loaded", "rise")] - hand[("real", "rise")]) > 4 * HAND_TOLERANCE_PS


# which paths run

def test_sample_runs_the_latch_path_only():
    assert held_designs(library()) == [LATCH_PATH]


def test_gated_library_runs_both_paths(tmp_path):
    assert held_designs(without_scan(tmp_path)) == [LATCH_PATH, GATED_PATH]


def test_library_without_latch_runs_the_gated_path_only(tmp_path):
    partial = tmp_path / "nolatch.lib"
    partial.write_text(without_cell(without_scan(tmp_path).read_text(), "DHLx1_ASAP7_75t_R"))
    assert held_designs(partial) == [GATED_PATH]


def test_scan_library_runs_every_path():
    assert held_designs(scan_library()) == [LATCH_PATH, GATED_PATH, SCAN_PATH]


def test_scan_cell_alone_runs_the_scan_path_only(tmp_path):
    text = scan_library().read_text()
    for cell in ("DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", GATE):
        text = without_cell(text, cell)
    partial = tmp_path / "scan.lib"
    partial.write_text(text)
    assert held_designs(partial) == [SCAN_PATH]


def test_library_with_neither_set_fails(tmp_path):
    partial = tmp_path / "flop.lib"
    partial.write_text(without_cell(library().read_text(), "DHLx1_ASAP7_75t_R"))
    with pytest.raises(HeldaError, match="holds neither DFFHQNx1 with DHLx1 nor ICGx1 with DFFHQNx1 nor SDFHx1,"):
        held_designs(partial)
    with pytest.raises(HeldaError, match="holds neither"):
        run_paths(partial, tmp_path / "build")

    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    with pytest.raises(HeldaError, match="no cell group"):
        held_designs(empty)


# gated clock path on the library with ICGx1

def test_gated_paths_within_limit(tmp_path):
    report = run_paths(without_scan(tmp_path), tmp_path, workers=WORKERS)
    text = report.path.read_text()

    assert len(report.figures) == 8
    assert "The library holds no SDFHx1, so the scan shift path is not timed." in text
    assert all(figure.within for figure in report.figures)
    assert {figure.design for figure in report.figures} == {LATCH_PATH.name, GATED_PATH.name}
    assert text.count("| yes |") == 8
    assert "## Gated clock path" in text
    assert [(check.role, check.edge) for check in report.gating] == [
        ("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
    for check in report.gating:
        assert f"| {check.role} | {check.edge} | {check.requirement_ps:.2f} |" in text


def _constraint(parsed, pin, timing_type, table_name, data_slew, clock_slew):
    templates = {str(group.args[0]).strip('"'): group for group in parsed.get_groups("lu_table_template")}
    found = []
    for timing in pin.get_groups("timing"):
        if str(timing.get("related_pin")).strip('"') != "CLK" or str(timing.get("timing_type")) != timing_type:
            continue
        table = timing.get_group(table_name)
        template = templates[str(table.args[0]).strip('"')]
        slews = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew}
        first, second = (slews[str(template.get(f"variable_{k}"))] for k in (1, 2))
        index_1 = [float(value) for value in table.get_array("index_1")[0]]
        index_2 = [float(value) for value in table.get_array("index_2")[0]]
        found.append(lookup(index_1, index_2, table.get_array("values").tolist(), first, second))
    assert found, f"no {timing_type} {table_name} on {pin.args[0]}"
    return max(found)


def _gate_arc(parsed, gclk, table, slew, load):
    found = [_lookup(parsed, timing, table, slew, load) for timing in gclk.get_groups("timing")
             if str(timing.get("related_pin")).strip('"') == "CLK" and timing.get_groups(table)]
    assert found, f"no {table} from CLK to GCLK"
    return max(found)


def gated_hand_arrival(parsed, edge, extra_ff):
    gate, flop = _cell(parsed, GATE), _cell(parsed, "DFFHQNx1_ASAP7_75t_R")
    gclk, clock, qn, capture_d = _pin(gate, "GCLK"), _pin(flop, "CLK"), _pin(flop, "QN"), _pin(flop, "D")

    clock_load = _load(clock, "rise") + extra_ff
    gated = _gate_arc(parsed, gclk, "cell_rise", CLOCK_SLEW_PS, clock_load)
    gated_slew = _gate_arc(parsed, gclk, "rise_transition", CLOCK_SLEW_PS, clock_load)
    launch = _arc(parsed, qn, "CLK", "rising_edge", f"cell_{edge}", gated_slew, _load(capture_d, edge))
    return gated + launch


def test_gated_arrival_against_hand_calculation(tmp_path):
    lib = gated_library()
    sta, gating = run_gated_sta(lib, tmp_path / "sta")
    parsed = parse_liberty(lib.read_text())

    hand = {(case, edge): gated_hand_arrival(parsed, edge, EXTRA_LOAD_FF if case == "loaded" else 0.0)
            for case in paths.CASES for edge in paths.EDGES}
    for key, value in hand.items():
        assert sta[key] == pytest.approx(value, abs=HAND_TOLERANCE_PS), key
    assert abs(hand[("real", "rise")] - hand[("real", "fall")]) > 4 * HAND_TOLERANCE_PS
    assert abs(hand[("loaded", "rise")] - hand[("real", "rise")]) > 4 * HAND_TOLERANCE_PS

    # the clock-gating check applies the ENA tables at the port and clock slews
    enable = _pin(_cell(parsed, GATE), "ENA")
    for check in gating:
        table = f"{check.edge}_constraint"
        value = _constraint(parsed, enable, f"{check.role}_rising", table, DATA_SLEW_PS, CLOCK_SLEW_PS)
        assert check.requirement_ps == pytest.approx(value, abs=HAND_TOLERANCE_PS), (check.role, check.edge)
    setup = {check.edge: check.requirement_ps for check in gating if check.role == "setup"}
    hold = {check.edge: check.requirement_ps for check in gating if check.role == "hold"}
    assert all(setup[edge] > hold[edge] + 4 * HAND_TOLERANCE_PS for edge in paths.EDGES)


def test_missing_gating_check_fails(tmp_path):
    library_path = tmp_path / "noena.lib"
    library_path.write_text(without_pin_timing(gated_library().read_text(), GATE, "ENA"))
    with pytest.raises(HeldaError, match="found no setup check on gate/ENA"):
        run_gated_sta(library_path, tmp_path / "sta")


def test_gating_check_needs_the_clock_gate_attribute(tmp_path):
    text = gated_library().read_text()
    first, last = cell_span(text, GATE)
    cell = re.sub(r"\n\s*clock_gating_integrated_cell\s*:[^;]*;", "", text[first:last])
    assert cell != text[first:last]
    library_path = tmp_path / "nogate.lib"
    library_path.write_text(text[:first] + cell + text[last:])
    with pytest.raises(HeldaError, match="ordinary check"):
        run_gated_sta(library_path, tmp_path / "sta")


# scan shift path on the library with SDFHx1

def test_scan_paths_within_limit(tmp_path):
    report = run_paths(scan_library(), tmp_path, workers=WORKERS)
    text = report.path.read_text()

    assert len(report.figures) == 12
    assert all(figure.within for figure in report.figures)
    assert [figure.design for figure in report.figures].count(SCAN_PATH.name) == 4
    assert text.count("| yes |") == 12
    assert "## Scan shift path" in text and "not timed" not in text


def _enabled(timing, levels):
    """Whether a timing group can apply while the tied pins hold the given levels."""
    when = timing.get("when")
    return when is None or Expr.parse(str(when).strip('"')).restrict(levels) != Expr.const(0)


def scan_hand_arrival(parsed, edge, extra_ff):
    flop = _cell(parsed, SCAN)
    qn, scan_in = _pin(flop, "QN"), _pin(flop, "SI")
    load = _load(scan_in, edge) + extra_ff
    tied = {"SE": 1, "D": 0}
    found = [_lookup(parsed, timing, f"cell_{edge}", CLOCK_SLEW_PS, load) for timing in qn.get_groups("timing")
             if str(timing.get("related_pin")).strip('"') == "CLK"
             and str(timing.get("timing_type")) == "rising_edge" and _enabled(timing, tied)]
    assert found, "no rising_edge arc from CLK to QN with SE high and D low"
    return max(found)


def test_scan_arrival_against_hand_calculation(tmp_path):
    lib = scan_library()
    sta = run_scan_sta(lib, tmp_path / "sta")
    parsed = parse_liberty(lib.read_text())

    hand = {(case, edge): scan_hand_arrival(parsed, edge, EXTRA_LOAD_FF if case == "loaded" else 0.0)
            for case in paths.CASES for edge in paths.EDGES}
    for key, value in hand.items():
        assert sta[key] == pytest.approx(value, abs=HAND_TOLERANCE_PS), key
    assert abs(hand[("loaded", "rise")] - hand[("real", "rise")]) > 4 * HAND_TOLERANCE_PS
    assert abs(hand[("loaded", "fall")] - hand[("real", "fall")]) > 4 * HAND_TOLERANCE_PS
