import subprocess
import sys
from pathlib import Path

import pytest

from helda.config import load
from helda.model import HeldaError, Unsupported
from helda.netlist import Netlist, kit_paths, read_cell
from helda.recognition.arcs import discover, format_arcs
from helda.recognition.recognise import forcing_pins, gating_input, recognise, undriven_gates
from helda.solver.devices import stored_resistance

from conftest import NETLIST

RESISTANCE = stored_resistance("TT")
ROOT = Path(__file__).resolve().parent.parent


def run_discover(*args):
    return subprocess.run([sys.executable, "-m", "helda.cli", "discover", *args],
                          capture_output=True, text=True, cwd=ROOT)


def floating_copy(tmp_path):
    text = NETLIST.read_text()
    start = text.lower().index(".subckt dhlx1")
    head, latch = text[:start], text[start:]
    old = "M3 N_M3_d N_M3_g N_M3_s VSS nmos_rvt"
    assert latch.count(old) == 1
    path = tmp_path / "floating.sp"
    path.write_text(head + latch.replace(old, old.replace("N_M3_g", "floating_gate")))
    return path


# refusals

def test_truncated_netlist_names_its_file(tmp_path):
    lines = NETLIST.read_text().splitlines()
    cut = max(number for number, line in enumerate(lines) if line.lower().startswith(".ends")) - 3
    path = tmp_path / "cut.sp"
    path.write_text("\n".join(lines[:cut]) + "\n")

    with pytest.raises(HeldaError, match=rf"{path} line \d+: \.subckt \S+ is not terminated.*cut short"):
        Netlist(path)
    result = run_discover("--netlist", str(path), "DFFHQNx1")
    assert result.returncode == 1
    assert str(path) in result.stderr and "cut short" in result.stderr
    assert result.stdout == ""


def test_floating_gate_names_net_and_device(tmp_path):
    path = floating_copy(tmp_path)
    circuit = read_cell(path, "DHLx1")
    assert undriven_gates(circuit) == {"floating_gate": ["M3"]}
    with pytest.raises(HeldaError, match="gate net floating_gate of M3 is driven by nothing"):
        recognise(circuit, RESISTANCE)

    result = run_discover("--netlist", str(path), "DHLx1", "DFFHQNx1")
    assert result.returncode == 1
    assert "refused DHLx1" in result.stderr and "floating_gate of M3" in result.stderr
    assert "cell DFFHQNx1_ASAP7_75t_R" in result.stdout
    assert "DHLx1" not in result.stdout


def test_unknown_cell_names_the_netlist_and_the_rest_are_tried():
    result = run_discover("--netlist", str(NETLIST), "DHLx1", "NOCELLx1", "DFFHQNx1")
    assert result.returncode == 1
    assert f"cell NOCELLx1 not found in {NETLIST}" in result.stderr
    assert "1 of 3 cells refused (NOCELLx1)" in result.stderr
    assert "cell DHLx1_ASAP7_75t_R" in result.stdout and "cell DFFHQNx1_ASAP7_75t_R" in result.stdout
    assert "NOCELLx1" not in result.stdout


def test_unknown_process_is_refused_without_advice():
    result = run_discover("--process", "QQ", "DHLx1")
    assert result.returncode == 1
    assert "unknown process 'QQ'" in result.stderr and "TT, FF, SS" in result.stderr
    assert "helda devices" not in result.stderr
    assert result.stdout == ""


def test_missing_netlist_file_fails(tmp_path):
    result = run_discover("--netlist", str(tmp_path / "absent.sp"), "DHLx1")
    assert result.returncode == 1
    assert "absent.sp" in result.stderr and result.stdout == ""


def test_asynchronous_pins_are_named():
    netlist = Netlist(kit_paths().netlist)
    with pytest.raises(Unsupported, match="asynchronous pins.*RESETN low sets it to 0, SETN low sets it to 1") as cell:
        recognise(netlist.read("DFFASRHQNx1"), RESISTANCE)
    assert cell.value.structure == "asynchronous pins"


@pytest.mark.parametrize("typed", ["DFFASRHQNx1", "DFFASRHQNx1_ASAP7_75t_R"])
def test_refusal_names_the_cell_once_by_its_full_name(typed):
    result = run_discover(typed)
    assert result.returncode == 1
    assert result.stderr.splitlines()[0] == (
        "helda: refused DFFASRHQNx1_ASAP7_75t_R: unsupported structure: asynchronous pins (loop 11,12 is held "
        "while another pin toggles: RESETN low sets it to 0, SETN low sets it to 1); cells with asynchronous "
        "pins are not built yet")
    assert result.stdout == ""


def test_scan_cell_is_discovered_with_its_groups():
    result = run_discover("SDFHx1")
    assert result.returncode == 0, result.stderr
    assert 'next_state "(D & !SE) | (SE & SI)"' in result.stdout
    assert "group D1SE0SI0" in result.stdout and "group D1SI0" in result.stdout


def test_plain_cells_have_no_forcing_pin_and_no_gated_output(fixture_cells):
    for name in ("DFFHQNx1", "DHLx1"):
        behaviour = recognise(fixture_cells[name], RESISTANCE)
        assert all(forcing_pins(behaviour, loop) == [] for loop in behaviour.loops)
        assert gating_input(behaviour, fixture_cells[name].outputs[0]) is None


# a user's own netlist

@pytest.mark.parametrize("cell", ["DFFHQNx1", "DHLx1"])
def test_kit_cdl_gives_the_same_behaviour_and_arcs(cell):
    kit = kit_paths()
    cdl = kit.netlist.with_suffix(".cdl")
    from_sp = recognise(read_cell(kit.netlist, cell), RESISTANCE)
    from_cdl = recognise(read_cell(cdl, cell), RESISTANCE)

    assert from_cdl.state == from_sp.state
    assert {o: f.to_liberty() for o, f in from_cdl.functions.items()} == \
           {o: f.to_liberty() for o, f in from_sp.functions.items()}
    assert len(from_cdl.configs) == len(from_sp.configs)
    assert format_arcs(discover(from_cdl)) == format_arcs(discover(from_sp))
    assert all(device.x is None for device in from_cdl.circuit.devices)


def test_configuration_netlist_is_found_beside_it(tmp_path):
    kit = kit_paths()
    (tmp_path / "cells.cdl").write_text(kit.netlist.with_suffix(".cdl").read_text())
    body = ('kit = "asap7"\nlibrary = "user"\ncells = ["DHLx1"]\nnetlist = "cells.cdl"\n'
            '[[corner]]\nname = "tt"\nprocess = "TT"\nvdd = 0.7\ntemp = 25\n')
    (tmp_path / "user.toml").write_text(body)
    config = load(tmp_path / "user.toml")
    assert config.netlist_file(kit) == tmp_path / "cells.cdl"

    (tmp_path / "missing.toml").write_text(body.replace("cells.cdl", "absent.cdl"))
    with pytest.raises(HeldaError, match="absent.cdl not found"):
        load(tmp_path / "missing.toml")

    (tmp_path / "default.toml").write_text(body.replace('netlist = "cells.cdl"\n', ""))
    assert load(tmp_path / "default.toml").netlist_file(kit) == kit.netlist


# strict configurations

@pytest.mark.parametrize("line", ['model = "7nm_QQ.pm"', "vddd = 0.7"])
def test_unknown_corner_key_is_refused(tmp_path, line):
    path = tmp_path / "bad.toml"
    path.write_text('kit = "asap7"\nlibrary = "x"\ncells = ["DHLx1"]\n'
                    f'[[corner]]\nname = "tt"\nprocess = "TT"\nvdd = 0.7\ntemp = 25\n{line}\n')
    key = line.split()[0]
    with pytest.raises(HeldaError, match=rf"unknown keys \['{key}'\] in corner tt"):
        load(path)
