import re
import subprocess

import pytest

from conftest import CASES, NETLIST
from helda.model import HeldaError
from helda.netlist import kit_paths, read_cell, read_cells, spice_value


# kit fixture cells

def test_dff_pins_and_devices(fixture_cells):
    dff = fixture_cells["DFFHQNx1"]
    assert dff.name == "DFFHQNx1_ASAP7_75t_R"
    assert len(dff.devices) == 24
    assert set(dff.inputs) == {"CLK", "D"}
    assert dff.outputs == ["QN"]
    assert (dff.power, dff.ground) == ("VDD", "VSS")


def test_dff_logical_nets(fixture_cells):
    dff = fixture_cells["DFFHQNx1"]
    nets = set(dff.ground_cap) | {dff.power, dff.ground}
    assert {"CLK", "D", "QN"} <= nets
    assert any(net.isdigit() for net in nets)
    for device in dff.devices:
        assert {device.gate, device.drain, device.source} <= nets
    assert dff.ground_cap["QN"] > 0
    for a, b in dff.coupling:
        assert a < b
        assert {a, b} <= nets


def test_dff_spice_view(fixture_cells):
    spice = fixture_cells["DFFHQNx1"].spice
    assert re.search(r"^NM0 ", spice, re.MULTILINE)
    assert " W=" not in spice
    assert len(re.findall(r"^NM\d+ ", spice, re.MULTILINE)) == 24
    assert spice.count(".subckt") == spice.count(".ends")


def test_short_and_full_names_agree(fixture_cells):
    full = read_cell(NETLIST, "DHLx1_ASAP7_75t_R")
    short = fixture_cells["DHLx1"]
    assert full.devices == short.devices
    assert full.outputs == ["Q"]


def test_dff_runs_in_ngspice(tmp_path, fixture_cells):
    kit = kit_paths()
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\nset rndseed=1\n")
    (tmp_path / "capture.sp").write_text(f"""dffhqnx1 capture of D=1
.include {kit.model("TT")}
{fixture_cells["DFFHQNx1"].spice}
.option num_threads=1
vdd vdd 0 0.7
vss vss 0 0
vclk clk 0 pwl(0 0 100p 0 105p 0.7 200p 0.7 205p 0 300p 0 305p 0.7 400p 0.7 405p 0)
vd d 0 pwl(0 0 150p 0 155p 0.7)
x1 vss vdd clk d qn DFFHQNx1_ASAP7_75t_R
c1 qn 0 1f
.tran 1p 450p 0 5p uic
.meas tran before find v(qn) at=295p
.meas tran after find v(qn) at=440p
.meas tran falls when v(qn)=0.35 fall=1
.end
""")
    run = subprocess.run(["ngspice", "-b", "capture.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    measured = dict(re.findall(r"^(before|after|falls)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert set(measured) == {"before", "after", "falls"}, run.stdout
    assert float(measured["before"]) > 0.63
    assert float(measured["after"]) < 0.07
    assert 305e-12 < float(measured["falls"]) < 400e-12


# project-written buffer

def test_buffer_nets_and_capacitance():
    buffer = read_cell(CASES / "buffer.sp", "BUFt")
    assert buffer.inputs == ["A"] and buffer.outputs == ["Y"]
    assert {device.source for device in buffer.devices} >= {"N_M2_s"}
    assert buffer.devices[2].gate == "5"
    assert buffer.ground_cap == pytest.approx({"A": 0.3e-15, "5": 0.05e-15, "N_M2_s": 0.0, "Y": 0.34e-15})
    assert buffer.coupling == pytest.approx({("5", "A"): 0.05e-15})


def test_buffer_spice_keeps_parasitics():
    spice = read_cell(CASES / "buffer.sp", "BUFt").spice
    assert "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=1 $X=0.1\n+ $Y=0.216" in spice
    assert "r1 1 4 10" in spice and "cc_4 Y N_M2_d 0.5f" in spice


def test_spice_values():
    assert spice_value("0.05f") == pytest.approx(5e-17)
    assert spice_value("9.89305e-20") == pytest.approx(9.89305e-20)
    assert spice_value("2MEG") == pytest.approx(2e6)
    for text in ("0.1x", "1.2.3", "f", ""):
        with pytest.raises(ValueError):
            spice_value(text)


# errors

def garbled(tmp_path, old, new):
    text = (CASES / "buffer.sp").read_text()
    assert old in text
    path = tmp_path / "buffer.sp"
    path.write_text(text.replace(old, new))
    return path


def test_device_without_nfin_fails():
    with pytest.raises(HeldaError, match="line 25.*nfin"):
        read_cell(CASES / "garbled_netlist.sp", "BUFt")


@pytest.mark.parametrize("old, new, message", [
    ("c2 3 vss 0.2f", "c2 3 vss 0.2x", "value does not parse"),
    ("nfin=2 $X=0.2 $Y=0.216", "nfin=0 $X=0.2 $Y=0.216", "nfin"),
    ("nfin=2 $X=0.2 $Y=0.216", "nfin=2.5 $X=0.2 $Y=0.216", "value does not parse"),
    ("N_M3_g PM_BUFt%5\n", "N_M3_g PM_BUFt%6\n", "undefined PM_"),
    ("N_M3_g PM_BUFt%5\n", "PM_BUFt%5\n", "ports of"),
    ("r3 2 4 1\n.ends", "r3 2 4 1\n", "not terminated"),
    ("cc_5 vdd VSS 1f", "L5 vdd VSS 1n", "unsupported"),
])
def test_garbled_buffer_fails(tmp_path, old, new, message):
    with pytest.raises(HeldaError, match=message):
        read_cell(garbled(tmp_path, old, new), "BUFt")


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(HeldaError, match="NOCELLx1"):
        read_cells(NETLIST, ["DFFHQNx1", "NOCELLx1"])
    with pytest.raises(HeldaError, match="not found"):
        read_cell(tmp_path / "absent.sp", "DFFHQNx1")


def test_kit_paths_errors(monkeypatch, tmp_path):
    with pytest.raises(HeldaError, match="nokit"):
        kit_paths("nokit")
    with pytest.raises(HeldaError, match="process"):
        kit_paths().model("XX")

    monkeypatch.delenv("FLOW_HOME", raising=False)
    kit = kit_paths()
    assert kit.netlist.is_file()
    with pytest.raises(HeldaError, match="FLOW_HOME"):
        kit.lef

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(HeldaError, match="not found"):
        kit_paths()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(HeldaError, match="PDK_ROOT"):
        kit_paths()
