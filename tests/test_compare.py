import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, LIBERTY
from helda import cli
from helda.checks import compare
from helda.characterise.constraint import Probe
from helda.characterise.flow import group_when
from helda.checks.compare import (
    SolverRow, arc_fields, arcs_report, arcs_text, compare_cell, missing_edges, solver_plan, solver_text,
    solver_verdict, summary_merges)
from helda.config import load
from helda.kit import KitArc, read_arcs
from helda.model import HeldaError
from helda.recognition.arcs import discover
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


# the scan flop against its kit groups

SCAN = "SDFHx1_ASAP7_75t_R"
MERGED_CONSTRAINT = ("agree within 2% or 1 ps (whichever is larger) and are merged, so the largest is written "
                     "without when")


def scan_rows(scan_cells, scan_flop, written=None):
    return compare_cell(scan_cells["SDFHx1"], scan_flop, read_arcs(LIBERTY, "SDFHx1"), written)


def scan_written(tmp_path, source: str, old: str = "", new: str = "") -> list:
    text = (WRITTEN / source).read_text()
    if old:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / source
    path.write_text(text)
    return read_arcs(path, "SDFHx1")


def test_scan_rows_each_have_a_reason(scan_cells, scan_flop):
    rows = scan_rows(scan_cells, scan_flop, read_arcs(WRITTEN / "sdfh_merged.lib", "SDFHx1"))
    assert len(rows) == 20
    assert all(result for _, _, result in rows)
    same = sorted((ours.pin, ours.timing_type) for ours, theirs, result in rows if result == "same")
    assert same == [("D", "hold_rising"), ("D", "setup_rising"), ("QN", "rising_edge"), ("SE", "hold_rising"),
                    ("SE", "setup_rising"), ("SI", "hold_rising"), ("SI", "setup_rising")]

    # every kit when-group of the data, select and scan pins stands against the merged group
    merged = [(theirs, result) for ours, theirs, result in rows if ours is None]
    assert sorted((theirs.pin, theirs.timing_type) for theirs, _ in merged) == sorted(
        (pin, kind) for pin in ("D", "SE", "SI") for kind in ("setup_rising", "hold_rising") for _ in range(2))
    for theirs, result in merged:
        assert result.startswith("the flow runs every side-input group in ngspice at the four corner entries")
        assert f"The fall and rise groups {MERGED_CONSTRAINT}" in result
        assert arc_fields(None, theirs, result)[4:6] == ("(absent)", theirs.when)

    pulse = [result for ours, _, result in rows if ours is not None and ours.timing_type == "min_pulse_width"]
    assert len(pulse) == 1
    assert pulse[0].startswith("kit splits by when (") and "splits the pulse width by the next state" in pulse[0]


def test_scan_rows_from_discovery_name_both_outcomes(scan_cells, scan_flop):
    rows = scan_rows(scan_cells, scan_flop)
    assert len(rows) == 20
    left = [result for ours, _, result in rows if ours is None]
    assert len(left) == 12
    assert all("merges the groups of an edge when they agree within 2% or 1 ps" in result
               and "or else keeps them apart and writes each with its own when" in result for result in left)


def test_scan_rows_of_groups_kept_apart(scan_cells, scan_flop):
    rows = scan_rows(scan_cells, scan_flop, read_arcs(WRITTEN / "sdfh_split.lib", "SDFHx1"))
    assert len(rows) == 24
    assert all(result for _, _, result in rows)
    data = [(ours.when or "-", theirs.when or "-", result) for ours, theirs, result in rows if ours and ours.pin == "D"]
    assert sorted(data) == sorted([("-", "-", "same"), ("SI & !SE", "(!SE * SI)", "same"),
                                   ("!SI & !SE", "(!SE * !SI)", "same")] * 2)

    # the rise of QN kept apart under whens that the kit does not write, the fall merged
    apart = [(ours, theirs, result) for ours, theirs, result in rows if ours and ours.pin == "QN" and ours.when]
    assert len(apart) == 4
    for ours, theirs, result in apart:
        assert theirs is None and arc_fields(ours, theirs, result)[4:6] == (ours.when, "(absent)")
        assert result.startswith("the kit writes no group under this when. The flow runs every side-input group")
        assert "The fall groups agree within 2% and are merged, so the slowest is written without when" in result
        assert "The rise groups differ by more than 2% and are kept apart, each written with its own when (" in result


@pytest.mark.parametrize("when, same", [
    ("SI & !SE", True), ("!SE & SI", True), ("(SI) * (!SE)", True), ("!(!SI | SE)", True),
    ("SI & SE", False), ("SI | !SE", False),
])
def test_scan_when_compared_by_truth_table(tmp_path, scan_cells, scan_flop, when, same):
    text = (WRITTEN / "sdfh_split.lib").read_text()
    assert text.count('when : "SI & !SE";') == 2
    path = tmp_path / "written.lib"
    path.write_text(text.replace('when : "SI & !SE";', f'when : "{when}";'))
    rows = scan_rows(scan_cells, scan_flop, read_arcs(path, "SDFHx1"))
    setup = [(ours.when if ours else "(absent)", theirs.when if theirs else "(absent)", result)
             for ours, theirs, result in rows
             if (ours or theirs).pin == "D" and (ours or theirs).timing_type == "setup_rising"]
    if same:
        assert (when, "(!SE * SI)", "same") in setup
        assert len(setup) == 3
    else:
        kit_left = [result for ours, theirs, result in setup if ours == "(absent)"]
        assert len(kit_left) == 1 and "are kept apart, each written with its own when" in kit_left[0]
        assert [result for ours, _, result in setup if ours == when][0].startswith(
            "the kit writes no group under this when.")
        assert len(setup) == 4


def test_garbled_when_of_a_written_group_fails(tmp_path, scan_cells, scan_flop):
    written = scan_written(tmp_path, "sdfh_split.lib", 'when : "D & SE & !SI";', 'when : "D & (SE";')
    with pytest.raises(HeldaError, match=re.escape(f"{SCAN} pin QN timing group of CLK rising_edge: when 'D & (SE' "
                                                   "does not parse")):
        scan_rows(scan_cells, scan_flop, written)


def test_scan_group_that_times_one_edge_of_a_kit_group(tmp_path, scan_cells, scan_flop):
    old = ('        when : "SI & !SE";\n        rise_constraint (scalar) { values ("12"); }\n'
           '        fall_constraint (scalar) { values ("9"); }\n')
    written = scan_written(tmp_path, "sdfh_split.lib", old, old.split("        fall_constraint")[0])
    rows = scan_rows(scan_cells, scan_flop, written)
    result = [result for ours, theirs, result in rows if ours and ours.when == "SI & !SE"
              and ours.timing_type == "setup_rising"]
    assert result[0].startswith("same when, but HELDA times only the rise under it. The flow runs")


def scan_config(tmp_path) -> Path:
    config = tmp_path / "scan.toml"
    config.write_text('kit = "asap7"\nlibrary = "helda_scan"\ncells = ["SDFHx1"]\n\n'
                      '[[corner]]\nname = "tt"\nprocess = "TT"\nvdd = 0.70\ntemp = 25\n')
    return config


D_HOLD = '''        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-3"); }
        fall_constraint (scalar) { values ("-5"); }
'''
QN_FALL = '''        cell_fall (scalar) { values ("29"); }
        fall_transition (scalar) { values ("12"); }
'''


@pytest.mark.parametrize("source, old, new, missing", [
    ("sdfh_merged.lib", None, None, None),
    ("sdfh_split.lib", None, None, None),
    ("sdfh_merged.lib", D_HOLD, D_HOLD.replace('        fall_constraint (scalar) { values ("-5"); }\n', ""),
     "D CLK hold_rising fall"),
    # the groups under when still time the fall of D
    ("sdfh_split.lib", D_HOLD, D_HOLD.replace('        fall_constraint (scalar) { values ("-5"); }\n', ""), None),
    ("sdfh_merged.lib", QN_FALL, "", "QN CLK rising_edge fall"),
    # the groups under when time only the rise of QN
    ("sdfh_split.lib", QN_FALL, "", "QN CLK rising_edge fall"),
], ids=["merged", "split", "merged-no-data-hold-fall", "split-data-hold-fall-under-when", "merged-no-output-fall",
        "split-output-fall-under-when-of-rise-only"])
def test_scan_written_library_against_the_kit_edges(tmp_path, capsys, source, old, new, missing):
    text = (WRITTEN / source).read_text()
    if old:
        assert text.count(old) == 1
        text = text.replace(old, new)
    build = written_build(tmp_path, WRITTEN / source, "helda_scan", text)
    out = tmp_path / "arcs.md"
    code = cli.main(["compare", str(scan_config(tmp_path)), "--build", str(build), "--out", str(out)])
    err = capsys.readouterr().err.splitlines()
    report = out.read_text()
    if missing is None:
        assert (code, err) == (0, [])
        assert f"| {SCAN} | 16 | 16 | none |" in report
    else:
        assert code == 1
        assert err == [f"helda: {SCAN}: the written library does not time the kit's edge {missing}"]
        assert f"| {SCAN} | 16 | 15 | `{missing}` |" in report
    if source == "sdfh_merged.lib":
        assert f"| D | CLK | setup_rising | - | (absent) | (!SE * SI) | the flow runs every side-input group" in report


# the solver against the summary of a cell with side-input groups

SUMMARY = Path("build/reports/characterise_tt.json")


def scan_summary(arcs, split=(), held=None) -> tuple[dict, list]:
    """Table names and merge records as the flow writes them, for the edges given as split by when and
    the held (slowest or largest) group of each, 0 unless given."""
    held = held or {}
    tables, merges = {}, []
    for arc in arcs:
        label = f"{arc.pin} {arc.related_pin} {arc.timing_type}"
        delay = arc.timing_sense is not None
        for edge in sorted(arc.sequences):
            suffixes = (f"cell_{edge}", f"{edge}_transition") if delay else (f"{edge}_constraint",)
            count = len(arc.groups(edge))
            slowest = held.get((label, edge), 0)
            if arc.grouped(edge) or (delay and count > 1):
                merges.append({"arc": f"{label} {edge}", "quantity": "delay" if delay else "constraint",
                               "groups": [f"group {n}" for n in range(count)], "slowest": slowest,
                               "merged": (label, edge) not in split})
            names = []
            if (label, edge) not in split or delay:
                names += [f"{label} {suffix}" for suffix in suffixes]
            if (label, edge) in split:
                names += [f"{label} when {group_when(arc, edge, group)} {suffix}" for group in range(count)
                          if not (delay and group == slowest) for suffix in suffixes]
            tables.update({name: {"name": name} for name in names})
    return tables, merges


SPLIT = {("QN CLK rising_edge", "rise"), ("D CLK setup_rising", "rise"), ("D CLK setup_rising", "fall")}


def arc_named(arcs, pin, timing_type):
    return next(arc for arc in arcs if (arc.pin, arc.timing_type) == (pin, timing_type))


@pytest.mark.parametrize("held_qn, held_d", [(0, 1), (3, 0)])
def test_solver_plan_compares_each_group_for_its_own(scan_flop, held_qn, held_d):
    arcs = discover(scan_flop)
    held = {("QN CLK rising_edge", "rise"): held_qn, ("D CLK setup_rising", "rise"): held_d,
            ("D CLK setup_rising", "fall"): 1 - held_d}
    tables, merges = scan_summary(arcs, SPLIT, held)
    plan = solver_plan(arcs, tables, merges, SCAN, SUMMARY)
    groups = {(item.label, item.edge): item.group for item in plan}

    # the rise of QN: the held group without when, every other under its own
    flop = arc_named(arcs, "QN", "rising_edge")
    assert groups[("QN CLK rising_edge", "rise")] == held_qn
    for group in range(4):
        label = f"QN CLK rising_edge when {group_when(flop, 'rise', group)}"
        assert groups.get((label, "rise")) == (None if group == held_qn else group)
    assert groups[("QN CLK rising_edge", "fall")] == 0

    # the data setup: every group under its own when, none without
    setup = arc_named(arcs, "D", "setup_rising")
    for edge in ("rise", "fall"):
        assert ("D CLK setup_rising", edge) not in groups
        for group in range(2):
            assert groups[(f"D CLK setup_rising when {group_when(setup, edge, group)}", edge)] == group
    assert groups[("SE CLK hold_rising", "fall")] == 0
    assert groups[("CLK CLK min_pulse_width", "rise")] is None

    compared = {item.table for item in plan if item.table} | {
        f"{item.label} {suffix}" for item in plan if item.table is None
        for suffix in (f"cell_{item.edge}", f"{item.edge}_transition")}
    assert compared == set(tables)


def test_solver_plan_reads_a_when_in_another_literal_order(scan_flop):
    arcs = discover(scan_flop)
    tables, merges = scan_summary(arcs, SPLIT)
    assert tables.pop("D CLK setup_rising when !SE & SI rise_constraint")
    tables["D CLK setup_rising when SI & !SE rise_constraint"] = {}
    plan = solver_plan(arcs, tables, merges, SCAN, SUMMARY)
    setup = arc_named(arcs, "D", "setup_rising")
    item = next(item for item in plan if item.table == "D CLK setup_rising when SI & !SE rise_constraint")
    assert group_when(setup, "rise", item.group) == "!SE & SI"


def renamed(old, new):
    def change(tables, merges):
        assert tables.pop(old)
        tables[new] = {}
    return change


def removed(name):
    def change(tables, merges):
        assert tables.pop(name)
    return change


def added(name):
    def change(tables, merges):
        assert name not in tables
        tables[name] = {}
    return change


def merge_record(label, **fields):
    def change(tables, merges):
        record = next(merge for merge in merges if merge["arc"] == label)
        if fields:
            record.update(fields)
        else:
            merges.remove(record)
    return change


@pytest.mark.parametrize("change, message", [
    (renamed("D CLK setup_rising when !SE & SI rise_constraint", "D CLK setup_rising when SE & SI rise_constraint"),
     "table D CLK setup_rising when SE & SI rise_constraint names no side-input group of D CLK setup_rising rise"),
    (renamed("D CLK setup_rising when !SE & SI rise_constraint", "D CLK setup_rising when !SE & (SI rise_constraint"),
     "table D CLK setup_rising when !SE & (SI rise_constraint: logic"),
    (added("D CLK setup_rising when SI & !SE rise_constraint"), "are both group 2 of D CLK setup_rising rise"),
    (added("CLK CLK min_pulse_width when D rise_constraint"),
     "has a when, but CLK CLK min_pulse_width rise has no side-input groups"),
    (added("QN CLK falling_edge cell_rise"), "table QN CLK falling_edge cell_rise matches no discovered arc"),
    (removed("D CLK setup_rising when !SE & SI rise_constraint"), "D CLK setup_rising rise is split by when, but "
                                                                  "group 2 has no table"),
    (removed("D CLK setup_rising when !SE & !SI fall_constraint"), "D CLK setup_rising fall is split by when, but "
                                                                   "group 1 has no table"),
    (removed("QN CLK rising_edge when D & SE & !SI rise_transition"),
     "has QN CLK rising_edge when D & SE & !SI cell_rise but no QN CLK rising_edge when D & SE & !SI rise_transition"),
    (removed("SE CLK hold_rising fall_constraint"), f"has no table {SCAN} SE CLK hold_rising fall_constraint"),
    (merge_record("QN CLK rising_edge rise"), "has no merge records of QN CLK rising_edge rise"),
    (merge_record("SE CLK setup_rising fall"), "has no merge records of SE CLK setup_rising fall"),
    (merge_record("QN CLK rising_edge rise", groups=["a", "b", "c"]), "does not name one of its 4 groups"),
    (merge_record("QN CLK rising_edge rise", slowest=4), "does not name one of its 4 groups"),
    (merge_record("QN CLK rising_edge rise", slowest=True), "does not name one of its 4 groups"),
])
def test_solver_plan_fails_on_a_table_it_cannot_place(scan_flop, change, message):
    arcs = discover(scan_flop)
    tables, merges = scan_summary(arcs, SPLIT)
    solver_plan(arcs, dict(tables), [dict(merge) for merge in merges], SCAN, SUMMARY)
    change(tables, merges)
    with pytest.raises(HeldaError, match=re.escape(message)):
        solver_plan(arcs, tables, merges, SCAN, SUMMARY)


def test_garbled_merges_fail():
    summary = {"cells": {SCAN: {"tables": [], "merges": {"arc": "QN CLK rising_edge rise"}}}}
    with pytest.raises(HeldaError, match=f"the merges of {SCAN} are not a list of records"):
        summary_merges(summary, SCAN, SUMMARY)
    assert summary_merges({"cells": {SCAN: {"tables": []}}}, SCAN, SUMMARY) == []


class GroupJob:
    """Just enough of a cell job for the solver figure of one constraint entry: each group passes
    from its own offset on."""

    def __init__(self, passing_from):
        self.circuit = SimpleNamespace(name=SCAN)
        self.solver = object()
        self.passing_from = passing_from
        self.asked = []

    def probers(self, arc, edge, runner, group=None):
        assert runner is self.solver
        self.asked.append(group)
        return [group]

    def entry_probe(self, probers, pulse, x1, x2, counted=True):
        assert not counted and not pulse
        start = self.passing_from[probers[0]] + x1 / 100
        return lambda offset: Probe(offset, offset >= start)

    def solver_entry(self, arc, edge, x1, x2):
        return -99.0, 0


@pytest.mark.parametrize("passing_from", [(12.0, 7.0), (7.0, 12.0)])
def test_solver_constraint_figure_is_of_its_own_group(scan_flop, passing_from):
    setup = arc_named(discover(scan_flop), "D", "setup_rising")
    for group in (0, 1):
        job = GroupJob(passing_from)
        row, = compare._constraint_row(job, setup, "rise", group, "D CLK setup_rising when X rise_constraint",
                                       "setup", 40, 5, passing_from[group], "table entry")
        assert job.asked == [group]
        assert row.solver == pytest.approx(passing_from[group] + 0.4, abs=0.1)
        assert row.table == "D CLK setup_rising when X rise_constraint"
    assert compare.solver_entry(GroupJob(passing_from), setup, "rise", None, 40, 5) == -99.0


def test_solver_delay_rows_run_their_own_group(scan_flop):
    flop = arc_named(discover(scan_flop), "QN", "rising_edge")
    built_for = []

    class Built:
        def request(self, name):
            return name

        def read(self, result):
            return SimpleNamespace(delay_ps=result, slew_ps=result / 2)

    def build(sequence, **kw):
        built_for.append(sequence)
        return Built()

    job = SimpleNamespace(build=build, corner=SimpleNamespace(vdd=0.7), circuit=SimpleNamespace(name=SCAN),
                          runner=SimpleNamespace(run=lambda request: 30.0),
                          solver=SimpleNamespace(run=lambda request: 30.5))
    label = f"QN CLK rising_edge when {group_when(flop, 'rise', 2)}"
    rows = compare._delay_rows(job, flop, "rise", 2, label, 5, 0.72, "run_1")
    assert built_for == [flop.groups("rise")[2]]
    assert [(row.table, row.ngspice, row.solver) for row in rows] == [
        (f"{label} cell_rise", 30.0, 30.5), (f"{label} rise_transition", 15.0, 15.25)]
