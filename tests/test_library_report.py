import json

import pytest

from helda.checks.library_report import render, worst_unseen, write_library_report
from helda.model import HeldaError


def signoff_report():
    return {"verdict": "PASS",
            "figures": {"kit_median_error_tt_plain_pct": 4.0352, "kit_median_error_tt_constraints_pct": 21.6715},
            "checks": {"liberty": {"status": "pass", "items": [{"status": "pass"}, {"status": "pass"}], "notes": []},
                       "arcs": {"status": "pass", "items": [{"status": "pass"}, {"status": "fail"}],
                                "notes": ["setup was only checked for being long enough", "second note"]},
                       "goals": {"status": "n/a", "items": [], "notes": ["no [[goal]] has a bound"]}}}


def summary(first=0.5, second=1.3):
    table = lambda name, error: {"name": name, "unseen": [{"error": 0.1}, {"error": error}]}
    return {"config": "config/asap7_seq_r.toml", "corner": "tt", "ngspice_runs": 786, "reused_runs": 10388,
            "cells": {"DLLx1_ASAP7_75t_R": {"in_library": True, "tables": [table("Q D combinational cell_rise", first)]},
                      "ICGx1_ASAP7_75t_R": {"in_library": False, "tables": [table("GCLK CLK combinational cell_fall",
                                                                                      second)]}}}


def test_report_names_run_verdict_and_figures():
    text = render(signoff_report(), summary(), commit="abc1234", date="2026-12-20", signoff_path="report.json",
                  summary_path="characterise_tt.json")
    assert "ran on 2026-12-20 at commit abc1234" in text
    assert "Verdict: SIGNOFF PASS." in text
    assert "| arcs | pass | 1 of 2 | setup was only checked for being long enough; second note |" in text
    assert "| kit_median_error_tt_plain_pct | 4.04% |" in text
    assert "| kit_median_error_tt_constraints_pct | 21.67% |" in text
    assert "Cells written at tt: DLLx1_ASAP7_75t_R. Left out: ICGx1_ASAP7_75t_R." in text
    assert "started 786 ngspice runs and reused 10388" in text


@pytest.mark.parametrize("first, second, table", [(0.5, 1.3, "ICGx1_ASAP7_75t_R GCLK CLK combinational cell_fall"),
                                                  (1.3, 0.5, "DLLx1_ASAP7_75t_R Q D combinational cell_rise")])
def test_worst_unseen_point_in_either_order(first, second, table):
    worst, name, count = worst_unseen(summary(first, second), "summary")
    assert worst == 1.3 and name == table and count == 4


@pytest.mark.parametrize("change", [
    lambda s, r: r.pop("verdict"),
    lambda s, r: r["figures"].clear(),
    lambda s, r: r["figures"].update(kit_median_error_tt_plain_pct=float("nan")),
    lambda s, r: r["checks"]["arcs"].update(status="maybe"),
    lambda s, r: s["cells"]["DLLx1_ASAP7_75t_R"]["tables"][0]["unseen"][1].update(error="1.3"),
    lambda s, r: s["cells"]["DLLx1_ASAP7_75t_R"]["tables"][0].pop("unseen"),
    lambda s, r: s.pop("corner"),
    lambda s, r: s.update(ngspice_runs=None),
    lambda s, r: s["cells"].clear(),
])
def test_garbled_inputs_fail(change):
    report, made = signoff_report(), summary()
    change(made, report)
    with pytest.raises(HeldaError):
        render(report, made, commit="abc1234", date="2026-12-20", signoff_path="report.json",
               summary_path="characterise_tt.json")


def test_missing_or_unreadable_input_fails(tmp_path):
    good = tmp_path / "report.json"
    good.write_text(json.dumps(signoff_report()))
    with pytest.raises(HeldaError, match="missing"):
        write_library_report(good, tmp_path / "absent.json", tmp_path / "library.md", commit="a", date="d")
    broken = tmp_path / "summary.json"
    broken.write_text("{not json")
    with pytest.raises(HeldaError, match="not JSON"):
        write_library_report(good, broken, tmp_path / "library.md", commit="a", date="d")
    assert not (tmp_path / "library.md").exists()
