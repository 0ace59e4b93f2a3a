from pathlib import Path

from helda.checks.compare import SolverRow, arcs_report, arcs_text, compare_cell, solver_text, solver_verdict
from helda.config import load
from helda.kit import KitArc
from helda.recognition.logic import Expr
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

ROOT = Path(__file__).resolve().parent.parent


def test_committed_report_is_current(tmp_path):
    fresh = arcs_report(load(ROOT / "config" / "ci_sample.toml"), tmp_path / "arcs_vs_kit.md")
    assert fresh.read_text() == (ROOT / "reports" / "arcs_vs_kit.md").read_text(), \
        "reports/arcs_vs_kit.md is stale: run `helda compare`"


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


# rows in any order give the same report

def test_arc_rows_are_sorted():
    flop = [("QN", "CLK", "rising_edge", "non_unate", "-", "-", "same"),
            ("D", "CLK", "setup_rising", "-", "-", "-", "same"),
            ("CLK", "CLK", "min_pulse_width", "-", "-", "see result", "kit splits by when (!D, D)")]
    latch = [("Q", "D", "combinational", "positive_unate", "-", "-", "same"),
             ("D", "CLK", "hold_falling", "-", "-", "-", "same")]
    texts = [arcs_text("helda compare x.toml", "cells.sp", "kit.lib", cells)
             for cells in ({"DFF": flop, "DHL": latch}, {"DHL": latch[::-1], "DFF": flop[::-1]})]
    assert texts[0] == texts[1]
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
