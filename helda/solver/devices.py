import hashlib
import json
import math
import threading
import zipfile
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from helda.files import package_file, read_text, write_text
from helda.model import Corner, HeldaError
from helda.spice.deck import template_path
from helda.spice.runner import Runner, RunRequest



def switch_resistance(corner: Corner, model_file: Path, osdi: Path, root: Path) -> dict[str, float]:
    """On resistance of one fin of each device type at the corner, for the switch-level model.

    Taken from one ngspice point per type (gate and drain at the supply), so the
    ratio between the types follows the corner's models.
    """
    cache = root / f"switch_{corner.process}_{corner.vdd:.3f}_{corner.temp:g}.json"
    if cache.exists():
        return _cached_resistance(cache)
    text = Template(template_path("device_on").read_text()).substitute(
        model=model_file, temp=corner.temp, vdd=corner.vdd)
    runner = Runner(root / "runs", osdi, workers=1)
    result = runner.run(RunRequest("probe", text, f"switch_{corner.name}", needs=["ion_n", "ion_p"]))
    ion_n, ion_p = abs(result.values["ion_n"]), abs(result.values["ion_p"])
    if ion_n <= 0 or ion_p <= 0:
        raise HeldaError(f"device on-current at {corner.name} is not positive: {ion_n}, {ion_p}")
    resistance = {"nmos": corner.vdd / ion_n, "pmos": corner.vdd / ion_p}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(resistance))
    return resistance


def _cached_resistance(cache: Path) -> dict[str, float]:
    problem = None
    try:
        data = json.loads(read_text(cache, "switch resistance cache"))
    except ValueError as error:
        problem = f"is not JSON ({error})"
    else:
        if not isinstance(data, dict) or not all(
                isinstance(data.get(kind), (int, float)) and not isinstance(data.get(kind), bool)
                and math.isfinite(data[kind]) and data[kind] > 0 for kind in ("nmos", "pmos")):
            problem = "does not hold a positive nmos and pmos resistance"
    if problem:
        raise HeldaError(f"switch resistance cache {cache} {problem}; delete it to measure again")
    return {"nmos": float(data["nmos"]), "pmos": float(data["pmos"])}


RESISTANCE_NAME = "switch_resistance.json"


def resistance_file(build: Path | None = None) -> Path:
    """The table that `helda devices` wrote into BUILD/devices, else the one packaged with HELDA."""
    if build is not None:
        measured = Path(build) / "devices" / RESISTANCE_NAME
        if measured.exists():
            return measured
    return package_file("helda.solver", RESISTANCE_NAME)


def stored_resistance(process: str, build: Path | None = None) -> dict[str, float]:
    """Per-fin on resistances written by `helda devices`, read by discovery so that it runs no ngspice."""
    path = resistance_file(build)
    try:
        data = json.loads(read_text(path, "switch resistance table"))
        return {kind: float(data["process"][process][kind]) for kind in ("nmos", "pmos")}
    except (ValueError, KeyError, TypeError) as error:
        raise HeldaError(f"{path}: no switch resistances for {process} ({error}); run `helda devices`")


def write_resistances(corners: list[Corner], model_files: dict[str, Path], osdi: Path, root: Path,
                      command: str) -> Path:
    """Writes ROOT/switch_resistance.json, which `make devices` copies into the package for a commit."""
    table = {}
    for corner in corners:
        if corner.process in table:
            continue
        table[corner.process] = switch_resistance(corner, model_files[corner.process], osdi, root)
        table[corner.process]["vdd"] = corner.vdd
        table[corner.process]["temp"] = corner.temp
    data = {"generator": f"{command} (ngspice, one fin, gate and drain at the supply), copied by make devices",
            "process": table}
    return write_text(Path(root) / RESISTANCE_NAME, json.dumps(data, indent=2, sort_keys=True) + "\n",
                      "switch resistance table")


# device tables for the transient solver

GRID_STEP = 0.01
GATE_RANGE = (-1.0, 1.0)
DRAIN_RANGE = (0.0, 1.0)
QUANTITIES = ("current", "qg", "qd", "qs")
POLARITY = {"nmos": 1, "pmos": -1}


@dataclass
class DeviceTable:
    """Drain current and terminal charges of one device over a regular bias grid.

    The axes are the gate-source and drain-source voltages times the
    polarity (+1 for NMOS, -1 for PMOS), with the drain-source axis from 0
    up, because the devices are symmetric and a reversed device is read
    with drain and source swapped.  The values are the current into the
    drain and the gate, drain and source charges, each times the polarity.
    """
    device: str
    kind: str                         # nmos or pmos
    nfin: int
    gate_start: float                 # volts
    drain_start: float
    step: float
    values: np.ndarray                # (4, gate points, drain points): A, C, C, C

    @property
    def polarity(self) -> int:
        return POLARITY[self.kind]

    def evaluate(self, gate, drain):
        """Values and their derivatives along both axes at (gate, drain), each (4, points): bilinear
        inside a cell and extended linearly from the edge cells outside the grid."""
        gate = np.atleast_1d(np.asarray(gate, dtype=float))
        drain = np.atleast_1d(np.asarray(drain, dtype=float))
        stack = np.moveaxis(self.values, 0, -1)[None]
        slots = np.zeros(gate.shape, dtype=np.intp)
        value, d_gate, d_drain = bilinear(stack, slots, self.gate_start, self.drain_start, self.step, gate, drain)
        return value.T, d_gate.T, d_drain.T


def bilinear(stack: np.ndarray, slots: np.ndarray, gate_start: float, drain_start: float, step: float,
             gate: np.ndarray, drain: np.ndarray):
    """stack: (tables, gate points, drain points, quantities); one point per entry of slots, gate and
    drain.  Returns the value and its derivatives along the gate and drain axes, each (points, quantities)."""
    count_g, count_d, count_q = stack.shape[1], stack.shape[2], stack.shape[3]
    position_g = (gate - gate_start) / step
    position_d = (drain - drain_start) / step
    i = np.minimum(np.maximum(np.floor(position_g).astype(np.intp), 0), count_g - 2)
    j = np.minimum(np.maximum(np.floor(position_d).astype(np.intp), 0), count_d - 2)
    fg = (position_g - i)[:, None]
    fd = (position_d - j)[:, None]

    # the four corners of every cell in one gather from the flat table
    row = count_d * count_q
    corners = np.array([0, row, count_q, row + count_q])[:, None] + np.arange(count_q)[None, :]
    base = ((slots * count_g + i) * count_d + j) * count_q
    gathered = stack.reshape(-1)[base[:, None, None] + corners[None, :, :]]
    v00, v10, v01, v11 = gathered[:, 0], gathered[:, 1], gathered[:, 2], gathered[:, 3]
    along_g = v10 - v00
    along_d = v01 - v00
    twist = v11 - v10 - v01 + v00
    value = v00 + fg * along_g + fd * along_d + fg * fd * twist
    d_gate = (along_g + fd * twist) / step
    d_drain = (along_d + fg * twist) / step
    return value, d_gate, d_drain


def model_checksum(model_file: Path) -> str:
    try:
        return hashlib.sha256(Path(model_file).read_bytes()).hexdigest()[:16]
    except OSError as error:
        raise HeldaError(f"model file {model_file} cannot be read: {error}") from error


def _points(start: float, stop: float) -> int:
    return int(round((stop - start) / GRID_STEP)) + 1


def table_key(model_file: Path, process: str, temp: float, device: str, nfin: int, length: float) -> str:
    return (f"{model_checksum(model_file)}_{process}_{temp:g}C_{device}_nfin{nfin}"
            f"_L{length * 1e9:g}n")


def read_sweep(path: Path, kind: str) -> np.ndarray:
    """The wrdata file of one table deck as (4, gate points, drain points), normalised by polarity."""
    count_g, count_d = _points(*GATE_RANGE), _points(*DRAIN_RANGE)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise HeldaError(f"device table {path} cannot be read: {error}") from error
    if data.shape != (count_g * count_d, 2 * len(QUANTITIES)):
        raise HeldaError(f"device table {path} has shape {data.shape}, expected "
                         f"({count_g * count_d}, {2 * len(QUANTITIES)})")
    if not np.all(np.isfinite(data)):
        raise HeldaError(f"device table {path} holds values that are not finite")
    polarity = POLARITY[kind]

    # the sweep variable runs fastest, so rows go drain bias first within each gate bias
    drain = polarity * data[:, 0]
    expected = np.tile(np.linspace(DRAIN_RANGE[0], DRAIN_RANGE[1], count_d), count_g)
    if np.max(np.abs(drain - expected)) > 1e-6:
        raise HeldaError(f"device table {path}: the drain bias column is not the expected grid")

    # i(vd) flows into the source's + terminal, so the current into the drain is its negative
    current = -data[:, 1]
    columns = [current, data[:, 3], data[:, 5], data[:, 7]]
    values = np.stack([polarity * column.reshape(count_g, count_d) for column in columns])
    return values


_SWEEPS = threading.Lock()


def device_table(device: str, kind: str, nfin: int, length: float, process: str, temp: float,
                 model_file: Path, osdi: Path | None, root: Path) -> DeviceTable:
    # two cells that share a device must not sweep it into one run folder at once
    with _SWEEPS:
        return _device_table(device, kind, nfin, length, process, temp, model_file, osdi, root)


def _device_table(device: str, kind: str, nfin: int, length: float, process: str, temp: float,
                  model_file: Path, osdi: Path | None, root: Path) -> DeviceTable:
    if kind not in POLARITY:
        raise HeldaError(f"unknown device type {kind!r}")
    if nfin < 1:
        raise HeldaError(f"fin count {nfin} is not positive")
    key = table_key(model_file, process, temp, device, nfin, length)
    cache = Path(root) / f"{key}.npz"
    gate_start, drain_start = GATE_RANGE[0], DRAIN_RANGE[0]
    if cache.exists():
        try:
            stored = np.load(cache)
            values = stored["values"]
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise HeldaError(f"device table cache {cache} cannot be read ({error}); "
                             f"delete it to sweep the table again") from error
        if values.shape != (len(QUANTITIES), _points(*GATE_RANGE), _points(*DRAIN_RANGE)):
            raise HeldaError(f"device table cache {cache} has shape {values.shape}")
        return DeviceTable(device, kind, nfin, gate_start, drain_start, GRID_STEP, values)

    polarity = POLARITY[kind]
    gate = [polarity * v for v in GATE_RANGE]
    drain = [polarity * v for v in DRAIN_RANGE]
    text = Template(template_path("device_table").read_text()).substitute(
        device=device, nfin=nfin, model=model_file, temp=f"{temp:g}", length=f"{length:.6g}",
        drain_start=f"{drain[0]:g}", drain_stop=f"{drain[1]:g}", drain_step=f"{polarity * GRID_STEP:g}",
        gate_start=f"{gate[0]:g}", gate_stop=f"{gate[1]:g}", gate_step=f"{polarity * GRID_STEP:g}")
    runner = Runner(Path(root) / "runs", osdi, workers=1)
    folder = runner.sweep(RunRequest("table", text, key))
    values = read_sweep(folder / "table.txt", kind)
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(cache.stem + ".partial.npz")
    np.savez_compressed(partial, values=values)
    partial.replace(cache)
    return DeviceTable(device, kind, nfin, gate_start, drain_start, GRID_STEP, values)


def circuit_tables(circuit, process: str, temp: float, model_file: Path, osdi: Path | None,
                   root: Path) -> dict[tuple, DeviceTable]:
    """Tables for every (model, fin count, length) that the circuit's devices use."""
    tables = {}
    for device in circuit.devices:
        key = (device.model, device.nfin, device.length)
        if key not in tables:
            if not math.isfinite(device.length) or device.length <= 0:
                raise HeldaError(f"{circuit.name} {device.name}: length {device.length} is not positive")
            tables[key] = device_table(device.model, device.kind, device.nfin, device.length, process, temp,
                                       model_file, osdi, root)
    return tables
