import json
from pathlib import Path

import pytest

from helda import cli
from helda.characterise.flow import CellResult, select_arcs
from helda.characterise.report import write_reports
from helda.config import load
from helda.model import HeldaError
from helda.recognition.arcs import discover
from helda.solver.devices import stored_resistance
from helda.spice.runner import Runner

ROOT = Path(__file__).resolve().parent.parent
ONE_TABLE = ROOT / "tests" / "cases" / "wheel" / "one_table.toml"
FLOP = "DFFHQNx1"
LATCH = "DHLx1"


def configuration(tmp_path: Path, arcs: str) -> Path:
    text = ONE_TABLE.read_text().replace('arcs = ["Q D combinational rise"]\n', "")
    path = tmp_path / "arcs.toml"
    path.write_text(text + f"arcs = {arcs}\n")
    return path


@pytest.fixture(scope="module")
def arcs(flop, latch):
    return {FLOP: discover(flop), LATCH: discover(latch)}


def kept(selected: dict) -> dict:
    return {cell: sorted((arc.pin, arc.related_pin, arc.timing_type, tuple(sorted(arc.sequences))) for arc in listed)
            for cell, listed in selected.items()}


# the key in a configuration

def test_one_table_configuration_names_one_edge():
    config = load(ONE_TABLE)
    assert config.arcs == [("Q", "D", "combinational", "rise")]
    assert (config.solver, config.refine, config.unseen_per_table) == (False, False, 0)


def test_configuration_without_the_key_keeps_every_arc():
    assert load(ROOT / "config" / "ci_sample.toml").arcs is None


def test_entries_with_and_without_an_edge(tmp_path):
    config = load(configuration(tmp_path, '["Q D combinational rise", " D  CLK setup_falling "]'))
    assert config.arcs == [("Q", "D", "combinational", "rise"), ("D", "CLK", "setup_falling")]


@pytest.mark.parametrize("arcs, message", [
    ('["Q D"]', "'Q D' has 2 words"),
    ('["Q D combinational rise now"]', "has 5 words"),
    ('["Q D combinational up"]', "ends in 'up', not rise or fall"),
    ('["Q D combinational rise", "Q  D combinational rise"]', "repeats 'Q D combinational rise'"),
    ('["Q D combinational", "Q D combinational fall"]', "repeats 'Q D combinational'"),
    ('"Q D combinational rise"', "must be a list of strings"),
    ('[["Q", "D", "combinational"]]', "must be a list of strings"),
    ("[]", "is empty"),
])
def test_garbled_key_names_the_file_and_entry(tmp_path, arcs, message):
    path = configuration(tmp_path, arcs)
    with pytest.raises(HeldaError, match="arcs") as error:
        load(path)
    assert str(error.value).startswith(f"{path}: [characterise] arcs")
    assert message in str(error.value)


# selection on the discovered arcs

def test_rise_only(arcs):
    selected = select_arcs(arcs, [("Q", "D", "combinational", "rise")], "test")
    assert kept(selected) == {FLOP: [], LATCH: [("Q", "D", "combinational", ("rise",))]}


def test_fall_only(arcs):
    selected = select_arcs(arcs, [("Q", "D", "combinational", "fall")], "test")
    assert kept(selected) == {FLOP: [], LATCH: [("Q", "D", "combinational", ("fall",))]}
    arc = selected[LATCH][0]
    original = next(a for a in arcs[LATCH] if a.key == arc.key)
    assert arc.sequences["fall"] is original.sequences["fall"]


def test_entry_without_an_edge_keeps_both(arcs):
    selected = select_arcs(arcs, [("QN", "CLK", "rising_edge"), ("D", "CLK", "hold_falling", "rise")], "test")
    assert kept(selected) == {FLOP: [("QN", "CLK", "rising_edge", ("fall", "rise"))],
                              LATCH: [("D", "CLK", "hold_falling", ("rise",))]}


def test_alternatives_follow_the_kept_edge(arcs):
    pulse = next(a for a in arcs[FLOP] if a.timing_type == "min_pulse_width")
    assert sorted(pulse.alternatives) == ["fall", "rise"]
    selected = select_arcs(arcs, [("CLK", "CLK", "min_pulse_width", "fall")], "test")
    assert [sorted(a.alternatives) for a in selected[FLOP]] == [["fall"]]
    assert [sorted(a.sequences) for a in selected[LATCH]] == []


def test_entry_that_matches_nothing_fails(arcs):
    with pytest.raises(HeldaError) as error:
        select_arcs(arcs, [("Q", "D", "combinational", "rise"), ("Q", "CLK", "setup_rising")], "where")
    assert str(error.value) == "where: arcs entry 'Q CLK setup_rising' matches no discovered arc of DFFHQNx1, DHLx1"


def test_edge_that_the_arc_lacks_fails(arcs):
    # the latch has a high pulse only
    with pytest.raises(HeldaError, match="'CLK CLK min_pulse_width fall' matches no discovered arc of DHLx1"):
        select_arcs({LATCH: arcs[LATCH]}, [("CLK", "CLK", "min_pulse_width", "fall")], "where")


def test_characterise_stops_on_an_unmatched_entry_before_any_ngspice_run(tmp_path, monkeypatch, capsys):
    def refused(self, request):
        raise AssertionError(f"ngspice run {request.name} started")

    monkeypatch.setattr(Runner, "execute", refused)

    # a switch resistance cache, so the fresh build folder needs no device run either
    devices = tmp_path / "build" / "devices"
    devices.mkdir(parents=True)
    (devices / "switch_TT_0.700_25.json").write_text(json.dumps(stored_resistance("TT")))
    path = configuration(tmp_path, '["Q D combinational rise", "QN D combinational"]')
    status = cli.main(["characterise", str(path), "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err.splitlines()[-1]
    assert status == 1
    assert error == f"helda: error: {path} at tt: arcs entry 'QN D combinational' matches no discovered arc of DHLx1"
    assert not (tmp_path / "build" / "lib").exists()


# the report of a partial library

def test_report_names_the_kept_arcs(tmp_path):
    config = load(ONE_TABLE)
    latch = "DHLx1_ASAP7_75t_R"
    result = CellResult(latch, None, [], [], selected=["Q D combinational rise"])
    write_reports(tmp_path, config, config.corners[0], [result], tmp_path / "no_runs", 1.0, 1)
    summary = json.loads((tmp_path / "characterise_tt.json").read_text())
    assert summary["arcs_key"] == ["Q D combinational rise"]
    assert summary["cells"][latch]["arcs_kept"] == ["Q D combinational rise"]
    line = ("The library is partial. The arcs key of [characterise] kept only these arcs: "
            f"{latch} (Q D combinational rise).")
    for name in ("budget_tt.md", "accuracy_tt.md"):
        assert line in (tmp_path / name).read_text().splitlines(), name
