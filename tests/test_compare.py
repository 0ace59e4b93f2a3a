from pathlib import Path

import pytest

from conftest import CASES, LIBERTY
from helda import cli
from helda.checks import compare
from helda.checks.compare import (
    SolverRow, arcs_report, arcs_text, compare_cell, missing_edges, solver_text, solver_verdict)
from helda.config import load
from helda.kit import KitArc, read_arcs
from helda.model import HeldaError
from helda.recognition.logic import Expr
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

ROOT = Path(__file__).resolve().parent.parent
WRITTEN = CASES / "compare"


def written_build(tmp_path, source: Path, library: str, text=None) -> Path:
    """A build folder whose written tt library is SOURCE, or TEXT where given."""
    folder = tmp_path / "build" / "lib" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{library}_tt.lib").write_text(source.read_text() if text is None else text)
    return tmp_path / "build"


def test_committed_report_is_current(tmp_path):
    build = written_build(tmp_path, ROOT / "samples" / "library" / "helda_asap7_seq_rvt_tt.lib", "helda_asap7_seq_rvt")
    fresh, missing = arcs_report(load(ROOT / "config" / "asap7_seq_r.toml"), tmp_path / "arcs_vs_kit.md", build)
    assert missing == {}
    assert fresh.read_text() == (ROOT / "reports" / "arcs_vs_kit.md").read_text(), \
        "reports/arcs_vs_kit.md is stale: run `make library-reports`"


def test_every_difference_has_a_reason(fixture_cells):
    behaviour = recognise(fixture_cells["DFFHQNx1"], stored_resistance("TT"))
    kit = [KitArc("QN", "CLK", "rising_edge", "non_unate", None),
           KitArc("CLK", "CLK", "min_pulse_width", None, "D"),
           KitArc("CLK", "CLK", "min_pulse_width", None, "!D"),
           KitArc("D", "CLK", "setup_rising", None, None),
           KitArc("QN", "D", "combinational", "negative_unate", None)]
    rows = compare_cell(fixture_cells["DFFHQNx1"], behaviour, kit)
    results = {(ours.timing_type if ours else theirs.timing_type, ours is None): result
               for ours, theirs, result in rows}
    assert results[("rising_edge", False)] == "same"
    assert results[("setup_rising", False)] == "same"
    assert results[("hold_rising", False)] == "not in the kit"
    assert "kit splits by when" in results[("min_pulse_width", False)]
    assert results[("combinational", True)] == "not discovered"
    assert all(result for result in results.values())


def test_when_compared_as_truth_tables(fixture_cells):
    behaviour = recognise(fixture_cells["DHLx1"], stored_resistance("TT"))
    kit = [KitArc("Q", "D", "combinational", "positive_unate", None)]
    rows = compare_cell(fixture_cells["DHLx1"], behaviour, kit)
    assert any(ours is not None and ours.timing_type == "combinational" and result == "same"
               for ours, _, result in rows)
    assert Expr.parse("(CLK * D) + (CLK * !D)") == Expr.parse("CLK")


# the clock gate against its kit groups

def test_clock_gate_rows(clock_gate, more_cells):
    rows = compare_cell(more_cells["ICGx1"], clock_gate, read_arcs(LIBERTY, "ICGx1"))
    results = {(ours.timing_type if ours else theirs.timing_type, (ours or theirs).pin, theirs and theirs.when): result
               for ours, theirs, result in rows}
    assert results[("combinational", "GCLK", None)] == "same"
    assert "second switching-path group" in results[("combinational_fall", "GCLK", "(!ENA * !SE)")]
    assert "second switching-path group" in results[("combinational_fall", "GCLK", "(ENA) + (!ENA * SE)")]
    for pin, other in (("ENA", "!SE"), ("SE", "!ENA")):
        for timing_type in ("setup_rising", "hold_rising"):
            assert results[(timing_type, pin, None)] == "same"
            assert "the other enable low" in results[(timing_type, pin, other)]
    assert "splits the pulse width by the enables" in results[("min_pulse_width", "CLK", None)]
    assert len(rows) == 12


def test_kit_fall_groups_covered_by_one_combinational_arc():
    kit = read_arcs(LIBERTY, "ICGx1")
    written = read_arcs(WRITTEN / "icg_combinational.lib", "ICGx1")
    assert [arc.timing_type for arc in written if arc.pin == "GCLK"] == ["combinational"]
    assert missing_edges(kit, written) == []
    assert missing_edges([arc for arc in kit if arc.timing_type == "combinational_fall"], written) == []


def test_rise_fall_pair_covers_a_combinational_group():
    kit = read_arcs(LIBERTY, "ICGx1")
    combinational = [arc for arc in kit if arc.timing_type == "combinational"]
    written = read_arcs(WRITTEN / "icg_rise_fall.lib", "ICGx1")
    assert [arc.timing_type for arc in written if arc.pin == "GCLK"] == ["combinational_rise", "combinational_fall"]
    assert len(combinational) == 1
    assert missing_edges(combinational, written) == []
    assert missing_edges(kit, written) == []


@pytest.mark.parametrize("kept, lost", [("combinational_rise", "fall"), ("combinational_fall", "rise")])
def test_half_a_pair_misses_an_edge(kept, lost):
    combinational = [arc for arc in read_arcs(LIBERTY, "ICGx1") if arc.timing_type == "combinational"]
    pair = read_arcs(WRITTEN / "icg_rise_fall.lib", "ICGx1")
    half = [arc for arc in pair if arc.timing_type != "combinational_" + lost]
    assert kept in [arc.timing_type for arc in half]
    assert missing_edges(combinational, half) == [("GCLK", "CLK", "combinational", lost)]


# the command against a written library

SE_HOLD = '''        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-4"); }
        fall_constraint (scalar) { values ("-7"); }
'''


def clock_gate_config(tmp_path) -> Path:
    config = tmp_path / "icg.toml"
    config.write_text('kit = "asap7"\nlibrary = "helda_icg"\ncells = ["ICGx1"]\n\n'
                      '[[corner]]\nname = "tt"\nprocess = "TT"\nvdd = 0.70\ntemp = 25\n')
    return config


def test_written_library_with_every_kit_edge_passes(tmp_path, capsys):
    build = written_build(tmp_path, WRITTEN / "icg_combinational.lib", "helda_icg")
    out = tmp_path / "arcs.md"
    assert cli.main(["compare", str(clock_gate_config(tmp_path)), "--build", str(build), "--out", str(out)]) == 0
    assert capsys.readouterr().err == ""
    assert "| ICGx1_ASAP7_75t_R | 12 | 12 | none |" in out.read_text()


def test_written_library_without_a_kit_edge_fails(tmp_path, capsys):
    text = (WRITTEN / "icg_combinational.lib").read_text()
    assert text.count(SE_HOLD) == 1
    without = SE_HOLD.replace('        rise_constraint (scalar) { values ("-4"); }\n', "")
    build = written_build(tmp_path, WRITTEN / "icg_combinational.lib", "helda_icg", text.replace(SE_HOLD, without))
    out = tmp_path / "arcs.md"
    assert cli.main(["compare", str(clock_gate_config(tmp_path)), "--build", str(build), "--out", str(out)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err == ["helda: ICGx1_ASAP7_75t_R: the written library does not time the kit's edge SE CLK hold_rising rise"]
    assert "| ICGx1_ASAP7_75t_R | 12 | 11 | `SE CLK hold_rising rise` |" in out.read_text()


def test_missing_written_library_fails(tmp_path):
    config = load(clock_gate_config(tmp_path))
    with pytest.raises(HeldaError, match=f"written library not found: {tmp_path / 'lib' / 'tt' / 'helda_icg_tt.lib'}"):
        arcs_report(config, tmp_path / "arcs.md", tmp_path)
    assert not (tmp_path / "arcs.md").exists()


def test_kit_cell_without_edges_fails(tmp_path, monkeypatch):
    build = written_build(tmp_path, WRITTEN / "icg_combinational.lib", "helda_icg")
    monkeypatch.setattr(compare, "read_arcs", lambda path, cell: [])
    with pytest.raises(HeldaError, match="the kit times no edge of ICGx1_ASAP7_75t_R"):
        arcs_report(load(clock_gate_config(tmp_path)), tmp_path / "arcs.md", build)


@pytest.mark.parametrize("old, new, message", [
    ("    pin (SE) {", "    pin (SE) {{", "does not parse"),
    ("cell (ICGx1_ASAP7_75t_R)", "cell (ICGx2_ASAP7_75t_R)", "ICGx1_ASAP7_75t_R not found in"),
    (SE_HOLD, "        timing_type : hold_rising;\n", "SE timing group of CLK hold_rising has no"),
])
def test_garbled_written_library_fails(tmp_path, old, new, message):
    text = (WRITTEN / "icg_combinational.lib").read_text()
    assert text.count(old) == 1
    build = written_build(tmp_path, WRITTEN / "icg_combinational.lib", "helda_icg", text.replace(old, new))
    with pytest.raises(HeldaError, match=message):
        arcs_report(load(clock_gate_config(tmp_path)), tmp_path / "arcs.md", build)
    assert not (tmp_path / "arcs.md").exists()


# rows in any order give the same report

def test_arc_rows_are_sorted():
    flop = [("QN", "CLK", "rising_edge", "non_unate", "-", "-", "same"),
            ("D", "CLK", "setup_rising", "-", "-", "-", "same"),
            ("CLK", "CLK", "min_pulse_width", "-", "-", "see result", "kit splits by when (!D, D)")]
    latch = [("Q", "D", "combinational", "positive_unate", "-", "-", "same"),
             ("D", "CLK", "hold_falling", "-", "-", "-", "same")]
    lost = [("Q", "D", "combinational", "rise"), ("D", "CLK", "hold_falling", "fall")]
    texts = [arcs_text("helda compare x.toml", "cells.sp", "kit.lib", "written.lib", cells, edges)
             for cells, edges in (({"DFF": flop, "DHL": latch}, {"DFF": (8, []), "DHL": (9, lost)}),
                                  ({"DHL": latch[::-1], "DFF": flop[::-1]}, {"DHL": (9, lost[::-1]), "DFF": (8, [])}))]
    assert texts[0] == texts[1]
    assert texts[0].index("| DFF | 8 | 8 | none |") < texts[0].index(
        "| DHL | 9 | 7 | `D CLK hold_falling fall`, `Q D combinational rise` |")
    assert texts[0].index("## DFF") < texts[0].index("## DHL")
    assert texts[0].index("| CLK | CLK |") < texts[0].index("| D | CLK | setup") < texts[0].index("| QN | CLK |")


def solver_row(cell, table, quantity, x1, x2, ngspice, solver, run):
    row = SolverRow(cell, table, quantity, x1, x2, ngspice, solver, run)
    row.error, row.bound, row.ok = solver_verdict(quantity, solver, ngspice)
    return row


def test_solver_rows_are_sorted():
    config = load(ROOT / "config" / "ci_sample.toml")
    rows = [solver_row("DFF", "QN CLK rising_edge cell_rise", "delay", 5, 2.88, 30.0, 30.5, "run DFF_solver_rise_1"),
            solver_row("DFF", "QN CLK rising_edge cell_rise", "delay", 5, 0.72, 20.0, 20.5, "run DFF_solver_rise_2"),
            solver_row("DFF", "QN CLK rising_edge rise_transition", "slew", 5, 0.72, 10.0, 11.0,
                       "run DFF_solver_rise_2"),
            solver_row("DFF", "CLK CLK min_pulse_width rise_constraint", "pulse", 40, None, 50.0, 51.0, "table entry"),
            solver_row("DFF", "CLK CLK min_pulse_width rise_constraint", "pulse", 5, None, 40.0, 42.0, "table entry"),
            solver_row("DHL", "D CLK setup_falling rise_constraint", "setup", 5, 5, 12.0, 13.0, "table entry"),
            solver_row("DHL", "D CLK setup_falling rise_constraint", "setup", 5, 40, 14.0, 13.0, "table entry")]
    texts = [solver_text(config, ["DFF", "DHL"], ordered, "helda characterise x.toml")
             for ordered in (rows, rows[::-1])]
    assert texts[0] == texts[1]
    lines = texts[0].splitlines()
    first = [line.split(" | ")[1:4] for line in lines if line.startswith("| DFF | ")][-5:]
    assert first == [["CLK CLK min_pulse_width rise_constraint", "5", "-"],
                     ["CLK CLK min_pulse_width rise_constraint", "40", "-"],
                     ["QN CLK rising_edge cell_rise", "5", "0.72"],
                     ["QN CLK rising_edge cell_rise", "5", "2.88"],
                     ["QN CLK rising_edge rise_transition", "5", "0.72"]]
