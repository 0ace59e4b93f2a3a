import json
import math

import pytest

from helda.checks.compare import (
    SolverRow, _entry, axis_points, read_summary, solver_verdict, table_points, worst_row)
from helda.model import HeldaError
from helda.netlist import kit_paths
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance
from helda.solver.transient import SolverRunner
from helda.spice.deck import build
from helda.spice.runner import Runner

VDD = 0.70


# verdict bounds

@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_share_bound_on_a_large_value(quantity):
    assert solver_verdict(quantity, 104.99, 100.0)[2]
    assert not solver_verdict(quantity, 105.01, 100.0)[2]
    assert solver_verdict(quantity, 95.01, 100.0)[2]
    assert not solver_verdict(quantity, 94.99, 100.0)[2]


@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_floor_bound_on_a_small_value(quantity):
    assert solver_verdict(quantity, 11.99, 10.0)[2]
    assert not solver_verdict(quantity, 12.01, 10.0)[2]
    error, bound, _ = solver_verdict(quantity, 11.0, 10.0)
    assert (error, bound) == (pytest.approx(1.0), 2.0)


@pytest.mark.parametrize("quantity", ["setup", "hold"])
def test_constraint_bound_both_signs(quantity):
    assert solver_verdict(quantity, 52.99, 50.0)[2]
    assert not solver_verdict(quantity, 53.01, 50.0)[2]
    assert solver_verdict(quantity, 47.01, 50.0)[2]
    assert not solver_verdict(quantity, 46.99, 50.0)[2]
    assert solver_verdict(quantity, -12.99, -10.0)[2]
    assert not solver_verdict(quantity, -13.01, -10.0)[2]

    # a share of the value would pass this one
    assert not solver_verdict(quantity, 1004.0, 1000.0)[2]


def test_verdict_refuses_unknown_quantity_and_nan():
    with pytest.raises(HeldaError, match="power"):
        solver_verdict("power", 1.0, 1.0)
    with pytest.raises(HeldaError, match="solver"):
        solver_verdict("delay", math.nan, 10.0)
    with pytest.raises(HeldaError, match="ngspice"):
        solver_verdict("setup", 10.0, math.nan)


def test_verdict_refuses_text():
    with pytest.raises(HeldaError, match="not a number"):
        solver_verdict("delay", "12.0", 10.0)


# worst row

def row(error, bound):
    return SolverRow("DFFHQNx1", "QN CLK rising_edge cell_fall", "delay", 20.0, 2.88, 100.0, 100.0 + error,
                     "run", error, bound)


def test_worst_row_is_the_largest_share_in_either_order():
    tight, loose = row(1.0, 2.0), row(3.0, 10.0)
    assert worst_row([tight, loose]) is tight
    assert worst_row([loose, tight]) is tight


def test_worst_row_tie_in_error_picks_the_tighter_bound():
    tight, loose = row(1.5, 2.0), row(1.5, 5.0)
    assert worst_row([loose, tight]) is tight
    assert worst_row([tight, loose]) is tight


def test_worst_row_of_nothing_raises():
    with pytest.raises(HeldaError):
        worst_row([])


# table points

def test_table_points_of_a_7x7_table():
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    points = table_points(slews, loads)
    assert sorted(points) == sorted([(5.0, 0.72), (5.0, 46.08), (320.0, 0.72), (320.0, 46.08), (40.0, 5.76)])


def test_table_points_need_two_points_per_axis():
    with pytest.raises(HeldaError):
        table_points([20.0], [0.72, 1.44])
    with pytest.raises(HeldaError):
        table_points([5.0, 10.0], [2.88])


def test_axis_points_of_a_pulse_table():
    widths = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert axis_points(widths) == [5.0, 40.0, 320.0]
    with pytest.raises(HeldaError):
        axis_points([20.0])


def test_pulse_uses_the_constraint_bound():
    assert solver_verdict("pulse", 22.99, 20.0)[2]
    assert not solver_verdict("pulse", 23.01, 20.0)[2]
    assert not solver_verdict("pulse", 104.0, 100.0)[2]


# characterisation summary

TABLE = {"name": "D CLK setup_rising rise_constraint", "index_1": [5.0, 20.0], "index_2": [10.0, 40.0, 160.0],
         "values": [[11.25, 12.5, 13.75], [21.5, 22.125, 23.0]]}


def test_summary_missing_file(tmp_path):
    with pytest.raises(HeldaError, match="missing"):
        read_summary(tmp_path / "characterise_tt.json")


@pytest.mark.parametrize("data", [b'{"cells": {"DFFHQNx1": ', b"\xff\xfe\x00cells"])
def test_summary_not_json(tmp_path, data):
    path = tmp_path / "characterise_tt.json"
    path.write_bytes(data)
    with pytest.raises(HeldaError, match="not JSON"):
        read_summary(path)


@pytest.mark.parametrize("text", ['{"config": "config/ci_sample.toml"}', '{"cells": []}', "[]"])
def test_summary_without_cells(tmp_path, text):
    path = tmp_path / "characterise_tt.json"
    path.write_text(text)
    with pytest.raises(HeldaError, match="no cells"):
        read_summary(path)


def test_summary_entry_reads_back(tmp_path):
    path = tmp_path / "characterise_tt.json"
    path.write_text(json.dumps({"cells": {"DFFHQNx1": {"tables": [TABLE]}}}))
    table = read_summary(path)["cells"]["DFFHQNx1"]["tables"][0]
    assert _entry(table, 20.0, 10.0) == 21.5
    assert _entry(table, 5.0, 160.0) == 13.75


def test_pulse_entry_reads_its_one_axis():
    table = {"name": "CLK CLK min_pulse_width rise_constraint", "index_1": [5.0, 20.0, 80.0], "index_2": None,
             "values": [[17.5], [18.25], [21.0]]}
    assert _entry(table, 20.0, None) == 18.25
    with pytest.raises(HeldaError, match="no entry"):
        _entry(table, 20.0, 10.0)
    with pytest.raises(HeldaError, match="no entry"):
        _entry(TABLE, 20.0, None)


def test_summary_missing_entry():
    with pytest.raises(HeldaError, match="no entry"):
        _entry(TABLE, 40.0, 10.0)
    with pytest.raises(HeldaError, match="no entry"):
        _entry({**TABLE, "values": [[11.25, 12.5]]}, 5.0, 160.0)
    with pytest.raises(HeldaError, match="no entry"):
        _entry({key: value for key, value in TABLE.items() if key != "values"}, 5.0, 10.0)


@pytest.mark.parametrize("value", ["12.5", None, True, math.nan])
def test_summary_non_numeric_entry(value):
    table = {**TABLE, "values": [[value, 12.5, 13.75], [21.5, 22.125, 23.0]]}
    with pytest.raises(HeldaError):
        _entry(table, 5.0, 10.0)


# one delay deck of each edge in both simulators

@pytest.fixture(scope="module")
def clock_to_output(fixture_cells, tmp_path_factory):
    root = tmp_path_factory.mktemp("solver_compare")
    kit = kit_paths()
    circuit = fixture_cells["DFFHQNx1"]
    behaviour = recognise(circuit, stored_resistance("TT"))
    arc = next(a for a in discover(behaviour) if (a.pin, a.related_pin, a.timing_type) == ("QN", "CLK", "rising_edge"))
    ngspice = Runner(root / "runs", kit.osdi)
    solver = SolverRunner(circuit, "TT", kit.osdi, root / "devices")
    figures = {}
    for edge in ("rise", "fall"):
        deck = build(circuit, kit.model("TT"), 25, VDD, arc.sequences[edge], slew_ps=20.0, load_ff=2.88,
                     kind="delay", measures=("delay", "slew", "final"))
        figures[edge] = (deck.read(ngspice.run(deck.request(f"clk_qn_{edge}"))),
                         deck.read(solver.run(deck.request(f"clk_qn_{edge}"))))
    return figures


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_solver_figure_within_bound(clock_to_output, edge, quantity):
    ngspice, solver = clock_to_output[edge]
    theirs, ours = getattr(ngspice, f"{quantity}_ps"), getattr(solver, f"{quantity}_ps")
    assert 10.0 < theirs < 200.0
    error, bound, ok = solver_verdict(quantity, ours, theirs)
    assert ok, f"{edge} {quantity}: solver {ours:.2f} ps, ngspice {theirs:.2f} ps, bound {bound:.2f} ps"


def test_solver_edges_not_swapped(clock_to_output):
    # the two delays differ by well under 1 ps here, which a swap would not break. the final
    # level and the slew tell the edges apart instead
    for edge, level in (("rise", VDD), ("fall", 0.0)):
        for measured in clock_to_output[edge]:
            assert measured.finals["QN"] == pytest.approx(level, abs=0.1 * VDD)

    for edge, other in (("rise", "fall"), ("fall", "rise")):
        ours = clock_to_output[edge][1].slew_ps
        own, swapped = clock_to_output[edge][0].slew_ps, clock_to_output[other][0].slew_ps
        assert abs(ours - own) < abs(ours - swapped), f"{edge} slew {ours:.2f} ps is nearer the {other} edge"
