import json
import re
from importlib import resources

import numpy as np
import pytest

from helda.files import package_file
from helda.model import HeldaError
from helda.netlist import kit_paths
from helda.solver.devices import (DeviceTable, device_table, read_sweep, resistance_file, stored_resistance,
                                  table_key)
from helda.spice.runner import RunRequest, Runner, count_runs, read_ledger

LENGTH = 2e-8
CURRENT = np.array([[1.0, 2.0, 4.0],
                    [3.0, 7.0, 5.0],
                    [6.0, 8.0, 13.0]]) * 1e-6
GATE_CHARGE = np.array([[2.0, 9.0, 3.0],
                        [5.0, 1.0, 8.0],
                        [4.0, 7.0, 6.0]]) * 1e-18


def synthetic(kind="nmos"):
    values = np.stack([CURRENT, GATE_CHARGE, -GATE_CHARGE / 2, -GATE_CHARGE / 3])
    return DeviceTable("synthetic", kind, 1, 0.0, 0.0, 0.01, values)


# interpolation on a 3 x 3 table

@pytest.mark.parametrize("gate, drain, current, charge", [
    # first cell, fg 0.6 and fd 0.7
    (0.006, 0.007,
     0.4 * 0.3 * 1 + 0.6 * 0.3 * 3 + 0.4 * 0.7 * 2 + 0.6 * 0.7 * 7,
     0.4 * 0.3 * 2 + 0.6 * 0.3 * 5 + 0.4 * 0.7 * 9 + 0.6 * 0.7 * 1),
    # last interval of both axes, fg 0.5 and fd 0.8
    (0.015, 0.018,
     0.5 * 0.2 * 7 + 0.5 * 0.2 * 8 + 0.5 * 0.8 * 5 + 0.5 * 0.8 * 13,
     0.5 * 0.2 * 1 + 0.5 * 0.2 * 7 + 0.5 * 0.8 * 8 + 0.5 * 0.8 * 6),
    # on a grid point
    (0.01, 0.02, 5.0, 8.0),
])
def test_bilinear_inside_cells(gate, drain, current, charge):
    value, _, _ = synthetic().evaluate([gate], [drain])
    assert value.shape == (4, 1)
    assert value[0, 0] == pytest.approx(current * 1e-6, rel=1e-9)
    assert value[1, 0] == pytest.approx(charge * 1e-18, rel=1e-9)


def test_linear_extension_past_last_point():
    # cell (1, 1) carried on to fg 1.5 and fd 1.4
    value, d_gate, d_drain = synthetic().evaluate([0.025], [0.024])
    assert value[0, 0] == pytest.approx((7 + 1.5 * (8 - 7) + 1.4 * (5 - 7) + 1.5 * 1.4 * (13 - 8 - 5 + 7)) * 1e-6,
                                        rel=1e-9)
    assert d_gate[0, 0] == pytest.approx((8 - 7 + 1.4 * (13 - 8 - 5 + 7)) / 0.01 * 1e-6, rel=1e-9)
    assert d_drain[0, 0] == pytest.approx((5 - 7 + 1.5 * (13 - 8 - 5 + 7)) / 0.01 * 1e-6, rel=1e-9)

    assert value[1, 0] == pytest.approx((1 + 1.5 * (7 - 1) + 1.4 * (8 - 1) + 1.5 * 1.4 * (6 - 7 - 8 + 1)) * 1e-18,
                                        rel=1e-9)
    assert d_gate[1, 0] == pytest.approx((7 - 1 + 1.4 * (6 - 7 - 8 + 1)) / 0.01 * 1e-18, rel=1e-9)
    assert d_drain[1, 0] == pytest.approx((8 - 1 + 1.5 * (6 - 7 - 8 + 1)) / 0.01 * 1e-18, rel=1e-9)


def test_pmos_table_reads_the_same():
    nmos, pmos = synthetic("nmos"), synthetic("pmos")
    assert (nmos.polarity, pmos.polarity) == (1, -1)
    gate, drain = [0.006, 0.015, 0.025], [0.007, 0.018, 0.024]
    for ours, theirs in zip(nmos.evaluate(gate, drain), pmos.evaluate(gate, drain)):
        assert np.array_equal(ours, theirs)


# real sweeps against an operating point

@pytest.fixture(scope="session")
def kit():
    return kit_paths()


@pytest.fixture(scope="session")
def table_root(tmp_path_factory):
    return tmp_path_factory.mktemp("tables")


@pytest.fixture(scope="session")
def tables(kit, table_root):
    return {kind: device_table(f"{kind}_rvt", kind, 1, LENGTH, "TT", 25, kit.model("TT"), kit.osdi, table_root)
            for kind in ("nmos", "pmos")}


def operating_point(kit, folder):
    deck = f"""operating point of one fin of each type
.include "{kit.model('TT')}"
.option num_threads=1
.temp 25
vgn gn 0 0.7
vdn dn 0 0.7
nn1 dn gn 0 0 nmos_rvt L={LENGTH:g} nfin=1
vsp sp 0 0.7
vgp gp 0 0
vdp dp 0 0
np1 dp gp sp sp pmos_rvt L={LENGTH:g} nfin=1
.control
op
print @nn1[ids] @nn1[qg] @nn1[qd] @nn1[qs] @np1[ids] @np1[qg] @np1[qd] @np1[qs]
.endc
.end
"""
    done = Runner(folder, kit.osdi, workers=1).sweep(RunRequest("table", deck, "op"))
    text = (done / "ngspice.out").read_text()
    found = dict(re.findall(r"^@(\w+\[\w+\])\s*=\s*(\S+)", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_sweep_matches_operating_point(kit, tables, tmp_path):
    point = operating_point(kit, tmp_path)
    assert len(point) == 8
    for kind, name in (("nmos", "nn1"), ("pmos", "np1")):
        table = tables[kind]
        value, _, _ = table.evaluate([0.7], [0.7])
        assert value[0, 0] > 0
        assert value[0, 0] == pytest.approx(table.polarity * point[f"{name}[ids]"], rel=1e-3)
        for row, charge in ((1, "qg"), (2, "qd"), (3, "qs")):
            assert value[row, 0] == pytest.approx(table.polarity * point[f"{name}[{charge}]"], rel=1e-3)
    assert tables["nmos"].evaluate([0.7], [0.7])[0][1, 0] > 0
    assert tables["pmos"].evaluate([0.7], [0.7])[0][1, 0] > 0


def test_cached_table_runs_no_ngspice(kit, tables, table_root):
    ledger = table_root / "runs"
    before = count_runs(ledger)
    again = device_table("nmos_rvt", "nmos", 1, LENGTH, "TT", 25, kit.model("TT"), kit.osdi, table_root)
    assert count_runs(ledger) == before
    assert np.array_equal(again.values, tables["nmos"].values)

    key = table_key(kit.model("TT"), "TT", 25, "nmos_rvt", 1, LENGTH)
    assert [row["name"] for row in read_ledger(ledger)].count(key) == 1
    assert table_key(kit.model("TT"), "TT", 25, "nmos_rvt", 1, 2.1e-8) != key
    assert table_key(kit.model("TT"), "TT", 100, "nmos_rvt", 1, LENGTH) != key
    assert table_key(kit.model("TT"), "TT", 25, "nmos_rvt", 2, LENGTH) != key


@pytest.mark.parametrize("kind, nfin", [("cmos", 1), ("nmos", 0)])
def test_bad_device_fails_before_ngspice(kit, tmp_path, kind, nfin):
    with pytest.raises(HeldaError):
        device_table("nmos_rvt", kind, nfin, LENGTH, "TT", 25, kit.model("TT"), kit.osdi, tmp_path)
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("shape, message", [
    ((4, 201, 101), None),
    ((4, 201, 100), "shape"),
    ((3, 201, 101), "shape"),
    (None, "cannot be read"),
])
def test_cache_of_wrong_shape_fails(kit, tmp_path, shape, message):
    key = table_key(kit.model("TT"), "TT", 25, "nmos_rvt", 1, LENGTH)
    cache = tmp_path / f"{key}.npz"
    if shape is None:
        cache.write_bytes(b"not an archive")
    else:
        np.savez(cache, values=np.zeros(shape))
    if message is None:
        table = device_table("nmos_rvt", "nmos", 1, LENGTH, "TT", 25, kit.model("TT"), kit.osdi, tmp_path)
        assert table.values.shape == shape
    else:
        with pytest.raises(HeldaError, match=message):
            device_table("nmos_rvt", "nmos", 1, LENGTH, "TT", 25, kit.model("TT"), kit.osdi, tmp_path)
    assert not (tmp_path / "runs").exists()


# wrdata files

def sweep_data(kind):
    """Columns as the table deck writes them, for a made-up device."""
    polarity = 1 if kind == "nmos" else -1
    gate = np.repeat(np.linspace(-1.0, 1.0, 201), 101)
    drain = np.tile(np.linspace(0.0, 1.0, 101), 201)
    current = 1e-5 * gate + 2e-6 * drain
    charges = [3e-17 * gate, -1e-17 * drain, -1e-17 * gate - 2e-17]
    columns = [polarity * drain, -polarity * current]
    for charge in charges:
        columns += [polarity * drain, polarity * charge]
    return np.stack(columns, axis=1)


def write(path, data):
    np.savetxt(path, data, fmt="%.8e")
    return path


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_read_sweep_normalises(tmp_path, kind):
    values = read_sweep(write(tmp_path / "table.txt", sweep_data(kind)), kind)
    assert values.shape == (4, 201, 101)

    # gate 0.7 V and drain 0.3 V, in the normalised frame
    assert values[:, 170, 30] == pytest.approx([1e-5 * 0.7 + 2e-6 * 0.3, 3e-17 * 0.7, -1e-17 * 0.3,
                                                -1e-17 * 0.7 - 2e-17], rel=1e-6)


def test_read_sweep_takes_small_drain_error(tmp_path):
    data = sweep_data("nmos")
    data[1234, 0] += 1e-7
    assert read_sweep(write(tmp_path / "table.txt", data), "nmos").shape == (4, 201, 101)


@pytest.mark.parametrize("change", ["rows", "line", "nan", "drain", "polarity"])
def test_read_sweep_failures(tmp_path, change):
    data = sweep_data("nmos")
    path = tmp_path / "table.txt"
    if change == "rows":
        write(path, data[:-101])
    elif change == "line":
        text = write(path, data).read_text()
        path.write_text(text[:-40])
    elif change == "nan":
        data[500, 3] = np.nan
        write(path, data)
    elif change == "drain":
        data[1234, 0] += 1e-3
        write(path, data)
    else:
        write(path, sweep_data("pmos"))
    with pytest.raises(HeldaError, match="device table"):
        read_sweep(path, "nmos")


# switch-resistance table: measured in the build folder, else packaged

def write_table(build, nmos, pmos):
    folder = build / "devices"
    folder.mkdir(parents=True)
    table = {"generator": "test", "process": {"TT": {"nmos": nmos, "pmos": pmos, "vdd": 0.7, "temp": 25.0}}}
    (folder / "switch_resistance.json").write_text(json.dumps(table))


def test_packaged_table_without_a_build_table(tmp_path):
    packaged = json.loads(resources.files("helda.solver").joinpath("switch_resistance.json").read_text())
    expected = {kind: packaged["process"]["TT"][kind] for kind in ("nmos", "pmos")}
    assert resistance_file(tmp_path / "build") == resistance_file(None)
    assert stored_resistance("TT", tmp_path / "build") == expected
    assert stored_resistance("TT") == expected


def test_build_table_is_preferred(tmp_path):
    write_table(tmp_path / "build", 1234.0, 5678.0)
    assert resistance_file(tmp_path / "build") == tmp_path / "build" / "devices" / "switch_resistance.json"
    assert stored_resistance("TT", tmp_path / "build") == {"nmos": 1234.0, "pmos": 5678.0}


@pytest.mark.parametrize("text, message", [
    ("{", "switch_resistance.json: no switch resistances for TT"),
    ('{"process": {"FF": {"nmos": 1, "pmos": 2}}}', "no switch resistances for TT"),
    ('{"process": {"TT": {"nmos": 1}}}', "no switch resistances for TT"),
])
def test_garbled_build_table_fails(tmp_path, text, message):
    (tmp_path / "build" / "devices").mkdir(parents=True)
    (tmp_path / "build" / "devices" / "switch_resistance.json").write_text(text)
    with pytest.raises(HeldaError, match=message):
        stored_resistance("TT", tmp_path / "build")


def test_build_table_for_another_process_fails(tmp_path):
    write_table(tmp_path / "build", 1234.0, 5678.0)
    with pytest.raises(HeldaError, match="no switch resistances for SS"):
        stored_resistance("SS", tmp_path / "build")


def test_missing_package_file_is_named():
    with pytest.raises(HeldaError, match="package file decks/none.sp of helda.spice is missing from the install"):
        package_file("helda.spice", "decks", "none.sp")
    with pytest.raises(HeldaError, match="package helda.absent is not installed"):
        package_file("helda.absent", "decks", "delay.sp")
    assert package_file("helda.spice", "decks", "delay.sp").read_text().startswith("HELDA delay and slew")
