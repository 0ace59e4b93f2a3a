import shutil
from pathlib import Path

import numpy as np
import pytest

from helda import cli
from helda.kit import read_pins
from helda.model import Corner, HeldaError
from helda.solver.devices import device_table, switch_resistance, table_key
from helda.spice.runner import fresh_run_folder

CASES = Path(__file__).parent / "cases" / "user_errors"
SAMPLE_LIBRARY = Path(__file__).resolve().parents[1] / "samples" / "helda_asap7_seq_rvt_tt.lib"


def fails(capsys, *argv) -> str:
    """Run the command in this process and return its one error line, after checking that it is the only one."""
    status = cli.main([str(arg) for arg in argv])
    err = capsys.readouterr().err
    assert status == 1, err
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("helda: error: "), err
    return lines[0]


# configuration

@pytest.mark.parametrize("name, cause", [
    ("vdd_text.toml", "corner tt vdd must be a finite number, not 'high'"),
    ("single_corner.toml", "each corner is written as [[corner]]"),
    ("no_corner.toml", "no [[corner]] table"),
    ("cells_text.toml", "cells must be a list of cell names"),
    ("corner_twice.toml", "corner tt appears twice"),
    ("library_name.toml", "library 'helda user' is not a Liberty identifier"),
    ("characterise_value.toml", "characterise must be a [characterise] table"),
    ("workers_text.toml", "[characterise] workers must be a whole number of at least 1, not 'all'"),
    ("latin1.toml", "is not UTF-8 text (byte 0xb0 at offset 15)"),
])
def test_garbled_configuration(capsys, tmp_path, name, cause):
    line = fails(capsys, "compare", CASES / name, "--out", tmp_path / "arcs.md")
    assert str(CASES / name) in line and cause in line
    assert not (tmp_path / "arcs.md").exists()


def test_configuration_that_is_a_folder(capsys, tmp_path):
    line = fails(capsys, "characterise", tmp_path, "--build", tmp_path / "build")
    assert line == f"helda: error: configuration {tmp_path} is a folder, not a file"


def test_unreadable_configuration(capsys, tmp_path, monkeypatch):
    config = tmp_path / "locked.toml"
    shutil.copy(CASES / "vdd_text.toml", config)

    # root reads a file whatever its mode, so the refusal is raised where the file is read
    read_text = Path.read_text

    def refused(path, *args, **kwargs):
        if path == config:
            raise PermissionError(13, "Permission denied", str(path))
        return read_text(path, *args, **kwargs)

    monkeypatch.setattr(Path, "read_text", refused)
    line = fails(capsys, "bench", config, "--build", tmp_path / "build")
    assert line == f"helda: error: configuration {config} cannot be read: permission denied"


# netlist

def test_netlist_without_cells(capsys):
    line = fails(capsys, "discover", "DFFHQNx1", "--netlist", CASES / "verilog_netlist.sp")
    assert f"netlist {CASES / 'verilog_netlist.sp'} holds no .subckt of a cell" in line


def test_netlist_that_is_a_folder(capsys):
    line = fails(capsys, "discover", "DFFHQNx1", "--netlist", CASES)
    assert line == f"helda: error: netlist {CASES} is a folder, not a file"


# Liberty

@pytest.mark.parametrize("command", ["verilog", "paths", "power"])
def test_liberty_that_is_not_utf8(capsys, tmp_path, command):
    option = "--out" if command == "verilog" else "--build"
    line = fails(capsys, command, CASES / "latin1.lib", option, tmp_path / "out")
    assert line == (f"helda: error: Liberty file {CASES / 'latin1.lib'} is not UTF-8 text "
                    f"(byte 0xb5 at offset 66)")


@pytest.mark.parametrize("name, cause", [
    ("unnamed_pin.lib", "cell flop: a pin group has no name"),
    ("load_unit_text.lib", "capacitive_load_unit size 'one' is not a number"),
])
def test_garbled_liberty_for_verilog(capsys, tmp_path, name, cause):
    line = fails(capsys, "verilog", CASES / name, "--out", tmp_path)
    assert str(CASES / name) in line and cause in line


def test_unnamed_pin_in_a_power_library():
    with pytest.raises(HeldaError, match="a pin group of flop has no name"):
        read_pins(CASES / "unnamed_pin.lib", "flop")


def test_verilog_out_is_a_file(capsys, tmp_path):
    (tmp_path / "verilog").write_text("")
    line = fails(capsys, "verilog", SAMPLE_LIBRARY, "--out", tmp_path / "verilog")
    assert line == f"helda: error: cannot make the Verilog folder {tmp_path / 'verilog'}: is a file, not a folder"


# CI log

@pytest.mark.parametrize("minutes", ["nan", "0", "-45"])
def test_ci_limit_that_is_not_positive(capsys, tmp_path, minutes):
    line = fails(capsys, "ci-budget", CASES / "ci.log", "--minutes", minutes, "--out", tmp_path / "ci.md")
    assert "the CI time limit must be a positive number of minutes" in line


def test_ci_log_that_is_a_folder(capsys, tmp_path):
    line = fails(capsys, "ci-budget", tmp_path, "--out", tmp_path / "ci.md")
    assert line == f"helda: error: CI log {tmp_path} is a folder, not a file"


def test_report_under_a_file(capsys, tmp_path):
    (tmp_path / "reports").write_text("")
    line = fails(capsys, "ci-budget", CASES / "ci.log", "--out", tmp_path / "reports" / "ci.md")
    assert line == (f"helda: error: cannot write the CI budget section {tmp_path / 'reports' / 'ci.md'}: lies "
                    f"under {tmp_path / 'reports'}, which is a file, not a folder")


# files left in the build folder

def test_summary_without_tables(capsys, tmp_path):
    summary = tmp_path / "build" / "reports" / "characterise_tt.json"
    summary.parent.mkdir(parents=True)
    shutil.copy(CASES / "summary_no_tables.json", summary)
    line = fails(capsys, "compare", "solver", "DFFHQNx1", "--build", tmp_path / "build", "--out", tmp_path / "s.md")
    assert line == f"helda: error: {summary}: DFFHQNx1_ASAP7_75t_R has no list of tables"


def test_cut_switch_resistance_cache(tmp_path):
    corner = Corner("tt", "TT", 0.7, 25.0)
    shutil.copy(CASES / "switch_cut.json", tmp_path / "switch_TT_0.700_25.json")
    with pytest.raises(HeldaError, match="switch_TT_0.700_25.json is not JSON .*; delete it to measure again"):
        switch_resistance(corner, tmp_path / "model.pm", None, tmp_path)


def test_cut_device_table_cache(tmp_path):
    model = tmp_path / "model.pm"
    model.write_text("* stand-in model card\n")
    cache = tmp_path / f"{table_key(model, 'TT', 25.0, 'nmos_rvt', 2, 2e-8)}.npz"
    np.savez_compressed(cache, values=np.zeros((4, 3, 3)))
    cache.write_bytes(cache.read_bytes()[:40])
    with pytest.raises(HeldaError, match="cannot be read .*; delete it to sweep the table again"):
        device_table("nmos_rvt", "nmos", 2, 2e-8, "TT", 25.0, model, None, tmp_path)


def test_run_folder_that_is_a_file(tmp_path):
    runs = tmp_path / "runs" / "tt"
    runs.parent.mkdir()
    runs.write_text("")
    with pytest.raises(HeldaError, match=f"^{runs} is a file, not a run folder$"):
        fresh_run_folder(runs)


def test_ci_runs_that_do_not_fit(capsys, tmp_path):
    # (20 min less 900 s of other parts) at 940 s over 4700 runs is 1500 runs, fewer than 4700
    line = fails(capsys, "ci-budget", CASES / "ci.log", "--minutes", "20", "--out", tmp_path / "ci.md")
    assert line == (f"helda: error: the 1500 runs that fit within 20 minutes are fewer than the runs of "
                    f"{CASES / 'ci.log'} (see {tmp_path / 'ci.md'})")
