import json
from pathlib import Path

from helda.characterise.flow import CellResult, TableRecord
from helda.characterise.report import write_reports
from helda.config import load

ROOT = Path(__file__).resolve().parent.parent
FILES = ("budget_tt.md", "accuracy_tt.md", "characterise_tt.json")


def table(cell, name, kind, entries=0, runs=0):
    pulse = kind == "pulse"
    record = TableRecord(cell, name, kind, [5.0, 40.0], None if pulse else [5.0, 40.0],
                         [[1.0], [2.0]] if pulse else [[1.0, 2.0], [3.0, 4.0]])
    record.entries, record.runs, record.fill_runs = entries, runs, runs
    record.unseen = [(10.0, 20.0, 1.5, 1.6, 0.1, 2.0, True)]
    return record


def results():
    flop = "DFFHQNx1_ASAP7_75t_R"
    latch = "DHLx1_ASAP7_75t_R"
    return [
        CellResult(flop, None, [table(flop, "QN CLK rising_edge cell_rise", "delay"),
                                table(flop, "D CLK setup_rising rise_constraint", "constraint", 4, 20),
                                table(flop, "CLK CLK min_pulse_width rise_constraint", "pulse", 2, 9)],
                   ["QN CLK rising_edge cell_rise: middle misses by 2.50 ps",
                    "D CLK setup_rising rise_constraint: unseen point (10, 20) off by 3.10 ps"]),
        CellResult(latch, None, [table(latch, "Q D combinational cell_fall", "delay"),
                                 table(latch, "D CLK hold_falling fall_constraint", "constraint", 4, 18)], []),
    ]


def reversed_results():
    return [CellResult(result.name, result.model, result.tables[::-1], result.misses[::-1])
            for result in results()[::-1]]


def test_reports_do_not_follow_the_order_of_cells_and_tables(tmp_path):
    config = load(ROOT / "config" / "ci_sample.toml")
    corner = config.corners[0]
    for folder, given in (("first", results()), ("second", reversed_results())):
        write_reports(tmp_path / folder, config, corner, given, tmp_path / "no_runs", 12.0, 4)

    for name in FILES:
        assert (tmp_path / "first" / name).read_text() == (tmp_path / "second" / name).read_text(), name

    summary = json.loads((tmp_path / "first" / "characterise_tt.json").read_text())
    assert list(summary["cells"]) == ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]
    assert [t["name"] for t in summary["cells"]["DFFHQNx1_ASAP7_75t_R"]["tables"]] == [
        "CLK CLK min_pulse_width rise_constraint", "D CLK setup_rising rise_constraint",
        "QN CLK rising_edge cell_rise"]
    budget = (tmp_path / "first" / "budget_tt.md").read_text()
    assert budget.index("DFFHQNx1_ASAP7_75t_R CLK CLK") < budget.index("DFFHQNx1_ASAP7_75t_R D CLK") \
        < budget.index("DHLx1_ASAP7_75t_R D CLK")


def test_accuracy_report_lists_each_leakage_state_with_its_abstol(tmp_path):
    config = load(ROOT / "config" / "ci_sample.toml")
    given = results()
    given[1].leakage = [
        {"when": "CLK & D & Q", "leakage_pw": 140.1, "abstol": 1e-12, "default_abstol_pw": 140.1, "quiescent_pw": 139.0},
        {"when": "!CLK & !D & !Q", "leakage_pw": 148.28, "abstol": 1e-15, "default_abstol_pw": 148.3,
         "quiescent_pw": 121.39},
    ]
    write_reports(tmp_path, config, config.corners[0], given, tmp_path / "no_runs", 12.0, 4)
    text = (tmp_path / "accuracy_tt.md").read_text()
    first = "| !CLK & !D & !Q | 148.28 | 1e-15 | 148.30 | 121.39 |"
    second = "| CLK & D & Q | 140.10 | 1e-12 | 140.10 | 139.00 |"
    assert first in text and second in text and text.index(first) < text.index(second)
    assert text.index("## DHLx1_ASAP7_75t_R") < text.index(first)
    summary = json.loads((tmp_path / "characterise_tt.json").read_text())
    assert [s["abstol"] for s in summary["cells"]["DHLx1_ASAP7_75t_R"]["leakage_states"]] == [1e-15, 1e-12]
