from pathlib import Path

from helda.compare import arcs_report, compare_cell
from helda.devices import stored_resistance
from helda.kit import KitArc
from helda.logic import Expr
from helda.recognise import recognise

ROOT = Path(__file__).resolve().parent.parent


def test_committed_report_is_current(tmp_path):
    from helda.config import load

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
