from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from helda.checks import paths
from helda.checks.paths import (
    CLOCK_SLEW_PS, EXTRA_LOAD_FF, PathFigure, check_corner, check_swing, compare, judge, parse_sta, path_deck,
    render, run_paths, run_sta, worst)
from helda.interp import lookup
from helda.model import HeldaError
from helda.netlist import kit_paths, read_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = ROOT / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
HAND_TOLERANCE_PS = 0.05

STA_TEXT = """\
arrival real rise 74.02
arrival real fall 76.45
arrival loaded rise 111.74
arrival loaded fall 113.71
"""


def arrivals(values):
    keys = [(case, edge) for case in paths.CASES for edge in paths.EDGES]
    return dict(zip(keys, values))


def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run `make sample` first")
    return LIBRARY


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


def test_missing_library_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        run_sta(tmp_path / "none.lib", tmp_path / "sta")
    with pytest.raises(HeldaError, match="not found"):
        run_paths(tmp_path / "none.lib", tmp_path)


def test_garbled_library_fails(tmp_path):
    with pytest.raises(HeldaError, match="OpenSTA"):
        run_sta(CASES / "garbled.lib", tmp_path / "sta")


def test_missing_sta_fails(tmp_path):
    with pytest.raises(HeldaError, match="was not found on PATH"):
        run_sta(CASES / "garbled.lib", tmp_path / "sta", sta="helda-no-such-sta")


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
    report = run_paths(library(), tmp_path)
    text = (tmp_path / "reports" / "paths.md").read_text()
    assert report.path == tmp_path / "reports" / "paths.md"
    assert "helda paths" in text
    assert len(report.figures) == 4
    assert all(figure.within for figure in report.figures)
    assert text.count("| yes |") == 4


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
