import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from helda.checks import mapping
from helda.checks.mapping import (
    ABC_COLUMNS, ABC_PROMPT, FLOP_CELL, LATCH_CELL, LOW_LATCH_CELL, abc_environment, count_cells, expected_cells,
    judge, judge_levels, latch_levels, liberty_cells, low_latch_count, map_design, sequential_count)
from helda.model import HeldaError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
LOW_LATCH_LIBRARY = ROOT / "samples" / "library" / "helda_asap7_seq_rvt_tt.lib"
LOAD_DECK = ROOT / "tests" / "cases" / "map" / "load.sp"
REPEATS = 20

DESIGN = {"$_DFF_P_": 7, "$_DLATCH_P_": 1, "$_XOR_": 4, "$_NAND_": 3}
BOTH_LATCHES = {"$_DFF_P_": 7, "$_DLATCH_P_": 1, "$_DLATCH_N_": 1, "$_XOR_": 4}
HELDA = {FLOP_CELL, LATCH_CELL}
WITH_LOW = HELDA | {LOW_LATCH_CELL}
GATES = {"NAND2xp33_ASAP7_75t_R", "XOR2x2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"}
INVERTER = "INVx1_ASAP7_75t_R"


def written_library() -> Path:
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run `make sample` first")
    return LIBRARY


def low_latch_library() -> Path:
    if not LOW_LATCH_LIBRARY.is_file():
        pytest.fail(f"{LOW_LATCH_LIBRARY.relative_to(ROOT)} is missing: the library with DLLx1 is not committed")
    return LOW_LATCH_LIBRARY


def without_cell(text: str, cell: str) -> str:
    start = text.index(f"cell ({cell})")
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[:start] + text[end + 1:]
    raise AssertionError(f"cell {cell} has no closing brace")


def netlist(cells: dict[str, int], top: str = "pipe") -> str:
    instances = {f"{kind}_{index}": {"type": kind} for kind, count in cells.items() for index in range(count)}
    return json.dumps({"modules": {top: {"cells": instances}}})


def wired(latches: dict[str, tuple[str, int]]) -> str:
    """A mapped netlist whose latch behind each output has its enable on port en (bit 2) through
    the given number of inverters."""
    ports = {"en": {"direction": "input", "bits": [2]}, "bus": {"direction": "input", "bits": [3, 4]}}
    cells = {}
    bit = 10
    for output, (kind, inverters) in latches.items():
        enable = 2
        for index in range(inverters):
            cells[f"{output}_inv{index}"] = {"type": INVERTER, "connections": {"A": [enable], "Y": [bit]}}
            enable, bit = bit, bit + 1
        ports[output] = {"direction": "output", "bits": [bit]}
        cells[f"{output}_latch"] = {"type": kind, "connections": {"CLK": [enable], "D": [3], "Q": [bit]}}
        bit += 1
    return json.dumps({"modules": {"pipe": {"ports": ports, "cells": cells}}})


def enable_driver(report, output: str) -> str:
    """Cell type that drives the enable of the latch behind an output, or the port it comes from."""
    module = json.loads(report.netlist.read_text())["modules"]["pipe"]
    drivers = {bit: cell for cell in module["cells"].values()
               for pin, bits in cell["connections"].items() if pin in ("Q", "QN", "Y") for bit in bits}
    ports = {port["bits"][0]: name for name, port in module["ports"].items() if port["direction"] == "input"}
    enable = drivers[module["ports"][output]["bits"][0]]["connections"]["CLK"][0]
    return ports.get(enable) or drivers[enable]["type"]


# real map

def test_design_maps_onto_written_library(tmp_path):
    report = map_design(written_library(), tmp_path)

    assert (report.flops, report.latches, report.low_latches) == (7, 2, 1)
    assert report.cells[FLOP_CELL] == 7
    assert report.cells[LATCH_CELL] == 2
    assert not [kind for kind in report.cells if kind.startswith("$")]

    # without DLLx1 the latch transparent while low is a DHLx1 behind an inverter
    assert enable_driver(report, "held") == "en"
    assert enable_driver(report, "held_low").startswith("INVx")

    # sequential cells come only from the written library, gates only from the kit
    assert set(report.cells) - set(report.gates) == HELDA
    assert report.gates and not HELDA & set(report.gates)
    kit = set()
    for path in (tmp_path / "kit").glob("*.lib"):
        kit |= liberty_cells(path.read_text(), path.name)
    assert set(report.gates) <= kit


def test_library_without_latch_fails(tmp_path):
    library = tmp_path / "nolatch.lib"
    library.write_text(without_cell(written_library().read_text(), LATCH_CELL))

    with pytest.raises(HeldaError, match=r"yosys failed .*\(type \$_DLATCH_[NP]_\) cannot be legalized"):
        map_design(library, tmp_path / "run")


def test_low_latch_maps_onto_dllx1(tmp_path):
    report = map_design(low_latch_library(), tmp_path)

    assert (report.flops, report.latches, report.low_latches) == (7, 2, 1)
    assert report.cells[LOW_LATCH_CELL] == 1
    assert report.cells[LATCH_CELL] == 1
    assert enable_driver(report, "held_low") == "en"
    assert enable_driver(report, "held") == "en"


def test_low_latch_left_off_dllx1_fails(tmp_path):
    text = low_latch_library().read_text()
    opening = f"cell ({LOW_LATCH_CELL}) {{"
    library = tmp_path / "dont_use.lib"
    library.write_text(text.replace(opening, opening + "\n    dont_use : true;", 1))

    # yosys then takes an inverter and DHLx1, which is wrong when the library holds DLLx1
    with pytest.raises(HeldaError, match=f"0 {LOW_LATCH_CELL} instances for the design's 1 latches "
                                         f"transparent while low"):
        map_design(library, tmp_path / "run")


def test_gates_in_the_wrong_order_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "GATE_LIBRARIES", mapping.GATE_LIBRARIES[::-1])
    with pytest.raises(HeldaError, match="found no inverter"):
        map_design(written_library(), tmp_path)


def test_garbled_library_fails(tmp_path):
    text = written_library().read_text()
    library = tmp_path / "garbled.lib"
    library.write_text(text[:len(text) // 2])

    with pytest.raises(HeldaError, match="yosys failed"):
        map_design(library, tmp_path / "run")


def test_library_without_cells_fails(tmp_path):
    library = tmp_path / "empty.lib"
    library.write_text("library (empty) {\n}\n")

    with pytest.raises(HeldaError, match="no cell group"):
        map_design(library, tmp_path / "run")


def test_missing_library_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        map_design(tmp_path / "absent.lib", tmp_path / "run")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(HeldaError, match="yosys not found"):
        map_design(written_library(), tmp_path / "run")


def test_missing_design_fails(tmp_path):
    with pytest.raises(HeldaError, match="yosys failed"):
        map_design(written_library(), tmp_path / "run", design=tmp_path / "absent.v")


# terminal and load

def deep_folder(root: Path) -> Path:
    # longer than the 80 columns that readline assumes without a terminal
    folder = root / ("d" * 60) / "run"
    folder.mkdir(parents=True)
    return folder


@pytest.mark.parametrize("term", [None, "dumb", "xterm"])
def test_map_finishes_whatever_the_terminal(tmp_path, monkeypatch, term):
    for key in ("TERM", "COLUMNS", "LINES", "INPUTRC"):
        monkeypatch.delenv(key, raising=False)
    if term is not None:
        monkeypatch.setenv("TERM", term)

    report = map_design(written_library(), deep_folder(tmp_path))
    assert (report.flops, report.latches) == (7, 2)


def test_map_finishes_with_a_user_inputrc_that_scrolls(tmp_path, monkeypatch):
    inputrc = tmp_path / "inputrc"
    inputrc.write_text("set horizontal-scroll-mode on\n")
    monkeypatch.setenv("INPUTRC", str(inputrc))
    monkeypatch.setenv("TERM", "xterm")

    report = map_design(written_library(), deep_folder(tmp_path))
    assert (report.flops, report.latches) == (7, 2)


def test_map_repeats_under_ngspice_load(tmp_path, monkeypatch):
    monkeypatch.delenv("TERM", raising=False)
    cores = len(os.sched_getaffinity(0))
    load = [subprocess.Popen(["ngspice", "-b", str(LOAD_DECK)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                             stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
            for _ in range(cores)]
    try:
        counts = [map_design(written_library(), tmp_path / f"run{index}").cells for index in range(REPEATS)]
        running = sum(process.poll() is None for process in load)
    finally:
        for process in load:
            process.kill()
            process.wait()

    assert running == cores, f"only {running} of {cores} ngspice load runs lasted through the maps"
    assert len(counts) == REPEATS
    assert all(cells == counts[0] for cells in counts)


def test_abc_environment_overrides_the_terminal(tmp_path):
    base = {"PATH": "/bin", "TERM": "xterm", "COLUMNS": "80", "LINES": "24", "INPUTRC": "/home/user/.inputrc"}
    env = abc_environment(base, tmp_path)
    assert env["TERM"] == "dumb" and env["COLUMNS"] == str(ABC_COLUMNS) and env["INPUTRC"] == os.devnull
    assert env["TMPDIR"] == str(tmp_path) and env["PATH"] == "/bin" and "LINES" not in env


def test_abc_environment_refuses_a_scratch_folder_past_the_screen():
    fixed = len(ABC_PROMPT) + len("source /") + len("/yosys-abc-XXXXXX/abc.script")
    fits = Path("/" + "a" * (ABC_COLUMNS - fixed - 1))
    assert abc_environment({}, fits)["TMPDIR"] == str(fits)
    with pytest.raises(HeldaError, match="too long for ABC"):
        abc_environment({}, Path("/" + "a" * (ABC_COLUMNS - fixed)))


# judging

def test_full_map_passes():
    mapped = {FLOP_CELL: 7, LATCH_CELL: 1, "NAND2xp33_ASAP7_75t_R": 3, "XOR2x2_ASAP7_75t_R": 1}
    flops, latches, gates = judge(DESIGN, mapped, HELDA, GATES)
    assert (flops, latches) == (7, 1)
    assert gates == {"NAND2xp33_ASAP7_75t_R": 3, "XOR2x2_ASAP7_75t_R": 1}


@pytest.mark.parametrize("flops, latches", [(6, 1), (8, 1), (7, 0), (7, 2)])
def test_count_one_off_fails(flops, latches):
    mapped = {FLOP_CELL: flops, LATCH_CELL: latches, "NAND2xp33_ASAP7_75t_R": 3}
    with pytest.raises(HeldaError, match="instances for the design"):
        judge(DESIGN, mapped, HELDA, GATES)


@pytest.mark.parametrize("kind", ["$_DFF_P_", "$_DLATCH_P_", "$_NOT_", "$_AND_", "$dff"])
def test_internal_cell_fails(kind):
    mapped = {FLOP_CELL: 7, LATCH_CELL: 1, kind: 1}
    with pytest.raises(HeldaError, match="unmapped cells .*" + re.escape(f"{kind} (1)")):
        judge(DESIGN, mapped, HELDA, GATES)


def test_unknown_cell_fails():
    mapped = {FLOP_CELL: 7, LATCH_CELL: 1, "DFFHQNx2_ASAP7_75t_R": 1}
    with pytest.raises(HeldaError, match="DFFHQNx2_ASAP7_75t_R"):
        judge(DESIGN, mapped, HELDA, GATES)


@pytest.mark.parametrize("library, mapped", [
    (WITH_LOW, {FLOP_CELL: 7, LATCH_CELL: 1, LOW_LATCH_CELL: 1}),
    (HELDA, {FLOP_CELL: 7, LATCH_CELL: 2, INVERTER: 1}),
    ({FLOP_CELL, LOW_LATCH_CELL}, {FLOP_CELL: 7, LOW_LATCH_CELL: 2, INVERTER: 1}),
])
def test_latches_go_onto_the_cells_held(library, mapped):
    assert judge(BOTH_LATCHES, mapped, library, GATES)[:2] == (7, 2)


@pytest.mark.parametrize("mapped, message", [
    ({FLOP_CELL: 7, LATCH_CELL: 2, INVERTER: 1}, f"0 {LOW_LATCH_CELL} instances for the design's 1 latches "
                                                 f"transparent while low"),
    ({FLOP_CELL: 7, LOW_LATCH_CELL: 2, INVERTER: 1}, f"2 {LOW_LATCH_CELL} instances for the design's 1"),
    ({FLOP_CELL: 7, LATCH_CELL: 1}, f"0 {LOW_LATCH_CELL} instances"),
])
def test_latch_on_the_wrong_cell_fails(mapped, message):
    with pytest.raises(HeldaError, match=message):
        judge(BOTH_LATCHES, mapped, WITH_LOW, GATES)


def test_expected_cells_by_library():
    assert expected_cells(7, 3, 1, HELDA) == [(FLOP_CELL, 7, "flip-flops"), (LATCH_CELL, 3, "latches")]
    assert expected_cells(7, 3, 1, {FLOP_CELL, LOW_LATCH_CELL}) == [
        (FLOP_CELL, 7, "flip-flops"), (LOW_LATCH_CELL, 3, "latches")]
    assert expected_cells(7, 3, 1, WITH_LOW) == [
        (FLOP_CELL, 7, "flip-flops"), (LOW_LATCH_CELL, 1, "latches transparent while low"),
        (LATCH_CELL, 2, "latches transparent while high")]


def test_other_written_cell_fails():
    mapped = {FLOP_CELL: 7, LATCH_CELL: 1, "ICGx1_ASAP7_75t_R": 1}
    with pytest.raises(HeldaError, match="other than the flip-flop and latch"):
        judge(DESIGN, mapped, HELDA | {"ICGx1_ASAP7_75t_R"}, GATES)


def test_design_without_storage_fails():
    with pytest.raises(HeldaError, match="no flip-flop or latch"):
        judge({"$_XOR_": 2}, {"XOR2x2_ASAP7_75t_R": 2}, HELDA, GATES)


def test_sequential_count_by_kind():
    cells = {"$_DFF_P_": 2, "$_DFFE_PP_": 1, "$_SDFF_PP0_": 1, "$_DLATCH_P_": 1, "$_DLATCH_N_": 2,
             "$_SR_PP_": 1, "$_NOT_": 3, "$sub": 1}
    assert sequential_count(cells) == (4, 4)
    assert low_latch_count(cells) == 2
    assert low_latch_count({"$_DLATCH_NP0_": 1, "$_DLATCH_PN0_": 1, "$_DFF_N_": 1}) == 1


# latch enables

@pytest.mark.parametrize("latches, levels", [
    ({"held": (LATCH_CELL, 0), "held_low": (LATCH_CELL, 1)}, {"held": "high", "held_low": "low"}),
    ({"held": (LATCH_CELL, 0), "held_low": (LOW_LATCH_CELL, 0)}, {"held": "high", "held_low": "low"}),
    ({"held": (LOW_LATCH_CELL, 1), "held_low": (LOW_LATCH_CELL, 2)}, {"held": "high", "held_low": "low"}),
    ({"held": (LATCH_CELL, 0), "held_low": (LATCH_CELL, 0)}, {"held": "high", "held_low": "high"}),
])
def test_latch_levels_follow_the_inverters(latches, levels):
    assert latch_levels(wired(latches)) == levels


@pytest.mark.parametrize("latches", [
    {"held": (LATCH_CELL, 0), "held_low": (LATCH_CELL, 0)},
    {"held": (LOW_LATCH_CELL, 0), "held_low": (LOW_LATCH_CELL, 0)},
    {"held": (LATCH_CELL, 0), "held_low": (LATCH_CELL, 2)},
])
def test_wrong_enable_level_fails(latches):
    with pytest.raises(HeldaError, match="is transparent while its enable is"):
        judge_levels(latch_levels(wired(latches)))


def test_missing_latch_fails():
    with pytest.raises(HeldaError, match="no latch cell drives held_low"):
        judge_levels(latch_levels(wired({"held": (LATCH_CELL, 0)})))


def test_enable_through_other_gate_fails():
    text = json.loads(wired({"held": (LATCH_CELL, 0), "held_low": (LATCH_CELL, 1)}))
    cells = text["modules"]["pipe"]["cells"]
    cells["held_low_inv0"]["type"] = "NAND2xp33_ASAP7_75t_R"
    with pytest.raises(HeldaError, match="comes from NAND2xp33_ASAP7_75t_R"):
        latch_levels(json.dumps(text))


@pytest.mark.parametrize("text", ["{", "[]", "{\"modules\": {\"pipe\": {\"cells\": {}}}}",
                                  "{\"modules\": {\"pipe\": {\"ports\": {}, \"cells\": {\"u1\": {}}}}}"])
def test_garbled_enable_netlist_fails(text):
    with pytest.raises(HeldaError):
        latch_levels(text)


# netlist reading

def test_count_cells_reads_netlist():
    assert count_cells(netlist({FLOP_CELL: 2, "$_NOT_": 1})) == {FLOP_CELL: 2, "$_NOT_": 1}


@pytest.mark.parametrize("text", ["{\"modules\": {\"pipe\": {\"cells\": ", "[]", "{\"modules\": {}}",
                                  "{\"modules\": {\"pipe\": {}}}",
                                  "{\"modules\": {\"pipe\": {\"cells\": {\"u1\": {}}}}}"])
def test_garbled_netlist_fails(text):
    with pytest.raises(HeldaError):
        count_cells(text)


def test_other_top_fails():
    with pytest.raises(HeldaError, match="no module pipe"):
        count_cells(netlist({FLOP_CELL: 1}, top="other"))
