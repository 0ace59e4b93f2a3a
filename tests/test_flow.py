import dataclasses
import json
import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from helda import cli
from helda.characterise.flow import Budget, unseen_points
from helda.config import load
from helda.model import HeldaError
from helda.spice import deck as decks
from helda.spice.runner import RunRequest, Runner, read_ledger

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "config" / "ci_sample.toml"
BUILD = ROOT / "build"


def _pending_cells():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    cells = set()
    for row in rows:
        match = re.match(r"^(\S+)\s", row)
        if match:
            key = match.group(1)
            found = re.search(r"(?:cell:|liberty:)(\w+?)(?:_ASAP7_75t_R)?(?:/|$)", key)
            if found:
                cells.add(found.group(1))
    return cells


def _library_cells(path):
    return set(re.findall(r"^\s*cell \((\w+)\)", path.read_text(), re.MULTILINE))


def _built_library(corner="tt"):
    path = BUILD / "lib" / corner / f"helda_asap7_seq_rvt_{corner}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make sample` first")
    return path


def test_every_cell_is_in_its_library_or_pending():
    # design review 6: a cell leaves a library only by a listed row
    config = load(SAMPLE)
    written = {name.replace("_ASAP7_75t_R", "") for name in _library_cells(_built_library())}
    pending = _pending_cells()
    for cell in config.cells:
        assert cell in written or cell in pending, f"{cell} is neither in the library nor in signoff/pending"


def test_full_configuration_cells_are_built_or_pending():
    # the committed library of make library holds every cell of the full configuration or lists it
    config = load(ROOT / "config" / "asap7_seq_r.toml")
    library = ROOT / "samples" / "library" / "helda_asap7_seq_rvt_tt.lib"
    written = {name.replace("_ASAP7_75t_R", "") for name in _library_cells(library)}
    pending = _pending_cells()
    for cell in config.cells:
        assert cell in written or cell in pending, f"{cell} is neither in {library.name} nor in signoff/pending"

    # the six cells of the first library are configured or stand in the list
    for cell in ("DFFHQNx1", "DHLx1", "DLLx1", "ICGx1", "SDFHx1", "DFFASRHQNx1"):
        assert cell in config.cells or cell in pending, f"{cell} is neither configured nor in signoff/pending"


def test_rejected_deck_stops_characterise(monkeypatch, tmp_path):
    # design review 6: an ngspice error is never a value, the command exits non-zero naming the run
    original = decks.build

    def broken(*args, **kw):
        built = original(*args, **kw)
        built.text = built.text.replace(".tran", ".tran garbage", 1)
        return built

    monkeypatch.setattr(decks, "build", broken)
    config = tmp_path / "one.toml"
    config.write_text(SAMPLE.read_text().replace('cells = ["DFFHQNx1", "DHLx1"]', 'cells = ["DFFHQNx1"]'))
    status = cli.main(["characterise", str(config), "--build", str(tmp_path / "build")])
    assert status != 0


def test_budget_cap(tmp_path):
    ngspice = tmp_path / "replay.sh"
    ngspice.write_text((ROOT / "tests" / "cases" / "runner" / "replay.sh").read_text())
    ngspice.chmod(0o755)
    runner = Runner(tmp_path, None, ngspice=str(ngspice))
    deck = "replayed deck\n.tran 1p 1n 0 {max_step}\n*out   Measurements for Transient Analysis\n*out tdel = 1e-11\n"
    for index in range(11):
        runner.run(RunRequest("delay", deck, f"run{index}", needs=["tdel"]))
    Budget(runner, 11).check()
    with pytest.raises(HeldaError, match="exceed"):
        Budget(runner, 10).check()


def test_failed_cell_stops_the_other_cell(monkeypatch, tmp_path, capsys):
    # ngspice refuses the first capacitance deck of DFFHQNx1, and every run that ends after it must be
    # one that the failure killed
    original = Runner.execute
    refused = []
    lock = threading.Lock()

    # one deck only, because two refused decks in flight both end in error before either is killed
    def broken(self, request):
        with lock:
            first = request.name.startswith("DFFHQNx1") and request.kind == "capacitance" and not refused
            if first:
                refused.append(request.name)
        if first:
            request = dataclasses.replace(request, deck=request.deck.replace(".tran", ".tran garbage", 1))
        return original(self, request)

    monkeypatch.setattr(Runner, "execute", broken)
    build = tmp_path / "build"
    status = cli.main(["characterise", str(SAMPLE), "--build", str(build), "--workers", "2"])
    error = capsys.readouterr().err.splitlines()[-1]
    assert status == 1
    assert re.match(rf"helda: error: ngspice run {build}/runs/tt/DFFHQNx1_\w+_cap_\w+: ngspice", error), error
    assert not (build / "lib").exists()

    rows = read_ledger(build / "runs" / "tt")
    failed = next(number for number, row in enumerate(rows) if row["outcome"] == "error")
    assert rows[failed]["name"] == refused[0]
    later = rows[failed + 1:]
    assert len(later) <= 2 * 2 and all(row["outcome"] == "stopped" for row in later)


def test_sample_runs_fit_the_cap():
    # design review 9: the sample's counted runs, reruns included, stay under the cap, which the
    # two-core CI run of reports/budget.md set so that CI ends within 45 minutes
    config = load(SAMPLE)
    runs = len(read_ledger(BUILD / "runs" / "tt"))
    assert 0 < runs <= config.max_runs == 11700


def test_sample_time_points_per_run_stay_within_the_recorded_figure():
    # the two-core CI run records its accepted time points a run, which no machine changes
    from helda.checks.cibudget import check_points, points_per_run, read_points_record

    measured = points_per_run(read_ledger(BUILD / "runs" / "tt"))
    check_points(measured, read_points_record(ROOT / "reports" / "ci_two_cores.json"))


def test_no_table_equals_the_kit(tmp_path):
    from liberty.parser import parse_liberty
    from helda.netlist import kit_paths

    ours = parse_liberty(_built_library().read_text())
    theirs = parse_liberty(kit_paths().liberty("TT").read_text())

    def tables(library):
        found = {}
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    for table in timing.groups:
                        values = table.get_array("values") if "values" in [a.name for a in table.attributes] else None
                        if values is not None:
                            key = (str(cell.args[0]), str(pin.args[0]), str(timing["related_pin"]),
                                   str(timing["timing_type"]), table.group_name)
                            found[key] = values.tolist()
        return found

    kit_tables = tables(theirs)
    compared = 0
    for key, values in tables(ours).items():
        if key in kit_tables:
            compared += 1
            assert values != kit_tables[key], f"{key} equals the kit's table"
    assert compared > 0


def test_unseen_verdict_limits():
    from helda.characterise.flow import unseen_verdict

    assert unseen_verdict(104.99, 100.0)[2]
    assert not unseen_verdict(105.01, 100.0)[2]
    assert not unseen_verdict(94.99, 100.0)[2]
    assert unseen_verdict(11.99, 10.0)[2]
    assert not unseen_verdict(12.01, 10.0)[2]
    assert unseen_verdict(10.0, 12.0)[1] == 2.0
    for garbled in (float("nan"), None):
        with pytest.raises(HeldaError):
            unseen_verdict(garbled, 1.0)


def test_worst_probe_in_both_orders():
    from helda.characterise.constraint import Probe
    from helda.characterise.flow import worst_probe

    small = Probe(10.0, True, pushout=0.02)
    large = Probe(10.0, True, pushout=0.07)
    failing = Probe(10.0, False, pushout=0.3)
    assert worst_probe([small, large]) is large
    assert worst_probe([large, small]) is large
    assert worst_probe([small, failing]) is failing
    assert worst_probe([failing, small]) is failing
    with pytest.raises(HeldaError):
        worst_probe([])


def test_solver_key_of_a_configuration(tmp_path):
    assert load(SAMPLE).solver is True
    config = tmp_path / "bisection.toml"
    config.write_text(SAMPLE.read_text().replace("[characterise]\n", "[characterise]\nsolver = false\n"))
    assert load(config).solver is False
    config.write_text(SAMPLE.read_text().replace("[characterise]\n", "[characterise]\nsolvers = false\n"))
    with pytest.raises(HeldaError, match="solvers"):
        load(config)


SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def shares(values, index):
    counts = [0] * (len(index) - 1)
    for value in values:
        assert index[0] < value < index[-1]
        counts[next(i for i in range(len(index) - 1) if index[i] <= value < index[i + 1])] += 1
    return counts


def test_unseen_points_fill_every_interval_of_both_axes():
    count = 1200
    points = unseen_points("7:cell:tt:table", count, SLEWS, LOADS, SLEWS, LOADS)
    assert len(points) == count
    expected = count / (len(SLEWS) - 1)
    for axis, index in ((0, SLEWS), (1, LOADS)):
        counts = shares([point[axis] for point in points], index)
        # the last interval included
        assert all(0.75 * expected <= share <= 1.25 * expected for share in counts), (axis, counts)


def test_unseen_points_of_one_axis_fill_every_interval():
    points = unseen_points("7:cell:tt:pulse", 600, SLEWS, None, SLEWS, [])
    assert all(x2 is None for _, x2 in points)
    counts = shares([x1 for x1, _ in points], SLEWS)
    assert all(75 <= share <= 125 for share in counts), counts


def test_unseen_points_avoid_used_values_and_repeat_with_their_seed():
    first = unseen_points("7:cell:tt:table", 3, SLEWS, LOADS, SLEWS, LOADS)
    assert first == unseen_points("7:cell:tt:table", 3, SLEWS, LOADS, SLEWS, LOADS)
    assert first != unseen_points("8:cell:tt:table", 3, SLEWS, LOADS, SLEWS, LOADS)
    for x1, x2 in first:
        assert x1 not in SLEWS and x2 not in LOADS


def test_unseen_points_that_cannot_be_drawn_fail():
    # an axis of one interval whose only values are used
    with pytest.raises(HeldaError, match="unseen points"):
        unseen_points("7", 3, [1.0, 1.0 + 1e-9], None, [1.0, 1.0 + 1e-9, 1.0 + 5e-10], [])

