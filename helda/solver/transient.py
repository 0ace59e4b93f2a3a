import math
import multiprocessing
import re
import signal
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from helda import interrupt
from helda.model import Circuit, HeldaError
from helda.netlist import spice_value
from helda.solver.devices import DeviceTable, bilinear, circuit_tables
from helda.spice.deck import INSTANCE
from helda.spice.runner import RunRequest, RunResult, Stopped, outcome_of

MIN_STEP = 0.1e-12
MAX_STEP = 5e-12
FIRST_STEP = 0.05e-12
NEWTON_LIMIT = 20
HALVINGS = 6
LTE_VOLTS = 1e-3
NEWTON_VOLTS = 1e-5
LARGEST_MOVE = 0.2


# network

@dataclass
class Network:
    """Nodal view of a circuit: unknown nodes first, then nodes whose voltage is given."""
    unknown: list[str]
    given: list[str]
    drain: np.ndarray                 # node numbers of every device terminal
    gate: np.ndarray
    source: np.ndarray
    polarity: np.ndarray
    table: np.ndarray                 # index into tables
    tables: np.ndarray                # (tables, gate points, drain points, 4)
    grid: tuple[float, float, float]  # gate start, drain start, step
    capacitance: np.ndarray           # (nodes, nodes) linear charge matrix
    conductance: np.ndarray           # (nodes, nodes) linear resistors

    @property
    def names(self) -> list[str]:
        return self.unknown + self.given


def build_network(unknown: list[str], given: list[str], devices: list[tuple[str, str, str, DeviceTable]],
                  capacitors: list[tuple[str, str, float]] = (),
                  resistors: list[tuple[str, str, float]] = ()) -> Network:
    """devices: (drain, gate, source, table); capacitors and resistors between two nodes, farads and ohms."""
    names = list(unknown) + list(given)
    if len(set(names)) != len(names):
        raise HeldaError("a node is named twice in the network")
    number = {name: i for i, name in enumerate(names)}

    def node(name):
        if name not in number:
            raise HeldaError(f"element reaches node {name}, which the network does not hold")
        return number[name]

    stacked, slot = [], {}
    grid = None
    for _, _, _, table in devices:
        if id(table) not in slot:
            here = (table.gate_start, table.drain_start, table.step)
            if grid is None:
                grid = here
            elif here != grid or table.values.shape != stacked[0].shape:
                raise HeldaError("device tables of one network must share their grid")
            slot[id(table)] = len(stacked)
            stacked.append(table.values)
    size = len(names)
    capacitance = np.zeros((size, size))
    for a, b, value in capacitors:
        if not math.isfinite(value) or value < 0:
            raise HeldaError(f"capacitor {a}-{b} of {value} F is not a capacitance")
        i, j = node(a), node(b)
        capacitance[i, i] += value
        capacitance[j, j] += value
        capacitance[i, j] -= value
        capacitance[j, i] -= value
    conductance = np.zeros((size, size))
    for a, b, value in resistors:
        if not math.isfinite(value) or value <= 0:
            raise HeldaError(f"resistor {a}-{b} of {value} ohm is not a resistance")
        i, j = node(a), node(b)
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    return Network(
        unknown=list(unknown), given=list(given),
        drain=np.array([node(d) for d, _, _, _ in devices], dtype=int),
        gate=np.array([node(g) for _, g, _, _ in devices], dtype=int),
        source=np.array([node(s) for _, _, s, _ in devices], dtype=int),
        polarity=np.array([t.polarity for _, _, _, t in devices], dtype=float),
        table=np.array([slot[id(t)] for _, _, _, t in devices], dtype=int),
        tables=np.ascontiguousarray(np.moveaxis(np.stack(stacked), 1, -1)) if stacked else np.zeros((0, 2, 2, 4)),
        grid=grid or (0.0, 0.0, 1.0),
        capacitance=capacitance, conductance=conductance)


GROUND = "0"
SUPPLY = "vdd"


def cell_network(circuit: Circuit, tables: dict[tuple, DeviceTable], pins: dict[str, str],
                 loads: dict[str, float]) -> Network:
    """The recognised cell with its parasitic resistors shorted: logical nets, lumped ground and
    coupling capacitance, and the loads given per output pin.

    pins maps each port to the node that drives or loads it in the deck.
    """
    rename = {circuit.power: SUPPLY, circuit.ground: GROUND}
    for port in circuit.ports:
        if port in (circuit.power, circuit.ground):
            continue
        if port not in pins:
            raise HeldaError(f"port {port} of {circuit.name} is not connected in the deck")
        rename[port] = pins[port]

    def net(name):
        return rename.get(name, name)

    given = [SUPPLY, GROUND] + [pins[p] for p in circuit.inputs]
    nets = {d.drain for d in circuit.devices} | {d.source for d in circuit.devices} | {d.gate for d in circuit.devices}
    nets |= set(circuit.ground_cap) | {n for pair in circuit.coupling for n in pair}
    unknown = sorted({net(n) for n in nets} - set(given))
    devices = []
    for device in circuit.devices:
        key = (device.model, device.nfin, device.length)
        if key not in tables:
            raise HeldaError(f"no device table for {device.model} nfin={device.nfin} of {circuit.name}")
        if tables[key].kind != device.kind:
            raise HeldaError(f"device table of {device.model} is for {tables[key].kind}, not {device.kind}")
        devices.append((net(device.drain), net(device.gate), net(device.source), tables[key]))
    capacitors = [(net(n), GROUND, c) for n, c in circuit.ground_cap.items() if c > 0]
    capacitors += [(net(a), net(b), c) for (a, b), c in circuit.coupling.items()]
    for pin, load in loads.items():
        if load > 0:
            capacitors.append((pins.get(pin, pin), GROUND, load))
    return build_network(unknown, given, devices, capacitors)


# sources

@dataclass
class Source:
    times: np.ndarray                 # seconds, increasing
    volts: np.ndarray

    def at(self, t: float) -> float:
        return float(np.interp(t, self.times, self.volts))


def constant(volts: float) -> Source:
    return Source(np.array([0.0]), np.array([float(volts)]))


# transient

@dataclass
class Waveform:
    names: list[str]
    times: np.ndarray
    volts: np.ndarray                 # (time points, nodes)
    steps: int
    rejected: int
    newton: int
    halvings: int

    def node(self, name: str) -> np.ndarray:
        try:
            return self.volts[:, self.names.index(name)]
        except ValueError:
            raise HeldaError(f"the solver has no node {name}") from None

    def at(self, name: str, t: float) -> float:
        return float(np.interp(t, self.times, self.node(name)))


class Transient:
    def __init__(self, network: Network, sources: dict[str, Source]):
        self.network = network
        missing = [name for name in network.given if name not in sources]
        if missing:
            raise HeldaError(f"no source for the given nodes {missing}")
        self.sources = [sources[name] for name in network.given]
        self.size = len(network.names)
        self.unknowns = len(network.unknown)
        self.newton = 0
        self.resistive = bool(np.any(network.conductance))

        # where each device adds into the residual, the charge and the Jacobian, laid end to end,
        # with its drain and source as wired and as swapped
        size = self.size
        self.total = 2 * size + size * size
        self.weights = np.empty((len(network.polarity), 20))

        def places(drain, source):
            gate = network.gate
            terminals = (gate, drain, source)
            columns = [drain, source] + [size + node for node in terminals]
            columns += [2 * size + row * size + column for row in (drain, source) for column in terminals]
            columns += [2 * size + row * size + column for row in terminals for column in terminals]
            return np.stack(columns, axis=1) if len(gate) else np.zeros((0, 20), dtype=np.intp)

        self.plain = places(network.drain, network.source)
        self.swapped = places(network.source, network.drain)

    def given_at(self, t: float) -> np.ndarray:
        return np.array([source.at(t) for source in self.sources])

    def devices(self, volts: np.ndarray, scale: float):
        """Currents and charges of every node, and the Jacobian of current plus scale times charge."""
        net = self.network
        size = self.size
        p = net.polarity
        vd, vg, vs = volts[net.drain], volts[net.gate], volts[net.source]
        swap = p * (vd - vs) < 0
        high, low = np.where(swap, vs, vd), np.where(swap, vd, vs)
        gate_start, drain_start, step = net.grid
        values, d_gate, d_drain = bilinear(net.tables, net.table, gate_start, drain_start, step,
                                           p * (vg - low), p * (high - low))
        d_source = -(d_gate + d_drain)

        # terminal values carry the polarity; their derivatives do not, since it enters twice
        weights = self.weights
        weights[:, 0] = p * values[:, 0]
        weights[:, 1] = -weights[:, 0]
        weights[:, 2:5] = p[:, None] * values[:, 1:]
        weights[:, 5], weights[:, 6], weights[:, 7] = d_gate[:, 0], d_drain[:, 0], d_source[:, 0]
        weights[:, 8:11] = -weights[:, 5:8]
        weights[:, 11:20] = (scale * np.stack([d_gate[:, 1:], d_drain[:, 1:], d_source[:, 1:]], axis=2)).reshape(-1, 9)
        places = np.where(swap[:, None], self.swapped, self.plain)
        summed = np.bincount(places.ravel(), weights.ravel(), self.total).astype(float)

        residual = summed[:size]
        charge = summed[size:2 * size] + net.capacitance @ volts
        jacobian = summed[2 * size:].reshape(size, size) + scale * net.capacitance
        if self.resistive:
            residual = residual + net.conductance @ volts
            jacobian = jacobian + net.conductance

        # one sum carries any NaN or infinity of the three
        if not math.isfinite(residual.sum() + charge.sum() + jacobian.sum()):
            return None
        return residual, charge, jacobian

    def solve_step(self, volts: np.ndarray, given: np.ndarray, h: float, charge_before: np.ndarray,
                   flow_before: np.ndarray | None):
        """Newton on one step; trapezoidal when the charge flow before is known, else backward Euler."""
        n = self.unknowns
        volts = volts.copy()
        volts[n:] = given
        scale = 1.0 / h if flow_before is None else 2.0 / h
        for _ in range(NEWTON_LIMIT):
            self.newton += 1
            evaluated = self.devices(volts, scale)
            if evaluated is None:
                return None
            residual, charge, jacobian = evaluated
            flow = scale * (charge - charge_before) - (0.0 if flow_before is None else flow_before)
            f = (residual + flow)[:n]
            try:
                move = np.linalg.solve(jacobian[:n, :n], -f)
            except np.linalg.LinAlgError:
                return None
            if not np.all(np.isfinite(move)):
                return None
            largest = np.max(np.abs(move)) if n else 0.0
            if largest > LARGEST_MOVE:
                move *= LARGEST_MOVE / largest
            volts[:n] += move

            # the last move is below 10 uV, so the charge before it stands for the charge after
            if largest < NEWTON_VOLTS:
                return volts, charge, flow
        return None

    def run(self, end: float) -> Waveform:
        if not math.isfinite(end) or end <= 0:
            raise HeldaError(f"transient end {end} s is not positive")
        n = self.unknowns
        stops = sorted({float(t) for source in self.sources for t in source.times if 0 < t < end} | {end})

        # every unknown node starts at 0 V, as ngspice's uic does without .ic
        volts = np.zeros(self.size)
        volts[n:] = self.given_at(0.0)
        evaluated = self.devices(volts, 0.0)
        if evaluated is None:
            raise HeldaError("device tables give no value at the start point")
        charge = evaluated[1]
        flow = None
        times, history = [0.0], [volts.copy()]
        t, h = 0.0, FIRST_STEP
        stop = 0
        steps = rejected = halvings = 0

        while t < end * (1 - 1e-12):
            while stops[stop] <= t * (1 + 1e-12) + 1e-18:
                stop += 1
            target = stops[stop]
            h = min(h, MAX_STEP, target - t)
            if target - (t + h) < 0.5 * MIN_STEP:
                h = target - t

            # Newton from a linear extrapolation, halving the step while it fails
            for tries in range(HALVINGS + 1):
                guess = history[-1]
                if len(times) >= 2 and flow is not None:
                    guess = history[-1] + (history[-1] - history[-2]) * (h / (times[-1] - times[-2]))
                solved = self.solve_step(guess, self.given_at(t + h), h, charge, flow)
                if solved is not None:
                    break
                if tries == HALVINGS:
                    raise HeldaError(f"the solver did not converge at {t * 1e12:.3f} ps: no Newton solution "
                                     f"in {NEWTON_LIMIT} iterations after {HALVINGS} halvings of the step "
                                     f"(last {h * 1e12:.4f} ps)")
                h /= 2.0
                halvings += 1
            new_volts, new_charge, new_flow = solved

            # local truncation error from a quadratic predictor through the last three points
            error = 0.0
            if flow is not None and len(times) >= 3:
                t0, t1, t2 = times[-3], times[-2], times[-1]
                x = t + h
                weights = ((x - t1) * (x - t2) / ((t0 - t1) * (t0 - t2)),
                           (x - t0) * (x - t2) / ((t1 - t0) * (t1 - t2)),
                           (x - t0) * (x - t1) / ((t2 - t0) * (t2 - t1)))
                predicted = weights[0] * history[-3] + weights[1] * history[-2] + weights[2] * history[-1]
                error = float(np.max(np.abs(new_volts[:n] - predicted[:n]))) / 12.0 if n else 0.0
                if error > 4 * LTE_VOLTS and h > MIN_STEP * 1.01:
                    h = max(MIN_STEP, h * max(0.25, 0.9 * (LTE_VOLTS / error) ** (1 / 3)))
                    rejected += 1
                    continue

            t += h
            steps += 1
            times.append(t)
            history.append(new_volts)
            charge = new_charge
            at_stop = abs(t - target) <= 1e-18 + 1e-12 * target
            if at_stop:
                # a corner of a source restarts the integration with one backward Euler step
                flow = None
                h = min(h, 0.25e-12) if t < end else h
            else:
                flow = new_flow
                grow = 2.0 if error == 0.0 else min(2.0, max(0.3, 0.9 * (LTE_VOLTS / error) ** (1 / 3)))
                h = min(MAX_STEP, max(MIN_STEP, h * grow))

        return Waveform(self.network.names, np.array(times), np.array(history), steps, rejected,
                        self.newton, halvings)


# decks

_PWL = re.compile(r"^V(\S+)\s+(\S+)\s+0\s+pwl\((.*)\)\s*$", re.IGNORECASE)
_FIXED = re.compile(r"^V(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE)
_LOAD = re.compile(r"^C(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE)
_TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
_VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
_INCLUDE = re.compile(r'^\.include\s+"([^"]+)"', re.IGNORECASE)
_INSTANCE = re.compile(r"^X1\s+(.*)\s+(\S+)\s*$")
_UNSUPPORTED = (".ic", ".nodeset", ".op", ".dc", ".ac")


@dataclass
class DeckInputs:
    model: Path
    temp: float
    vdd: float
    end: float
    pins: dict[str, str]              # port -> deck node
    sources: dict[str, Source]
    loads: dict[str, float]
    measures: list[str]


def _seconds(text: str) -> float:
    try:
        return spice_value(text)
    except ValueError:
        raise HeldaError(f"deck value {text!r} is not a number") from None


def read_deck(text: str, circuit: Circuit) -> DeckInputs:
    """The inputs of one deck from decks/ as the solver needs them."""
    model = temp = vdd = end = None
    instance = None
    sources: dict[str, Source] = {}
    loads: dict[str, float] = {}
    measures: list[str] = []
    inside = False
    for number, raw in enumerate(text.splitlines()[1:], 2):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()

        # the cell and its parasitic networks are taken from the recognised circuit
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if inside:
            continue
        if lower.split()[0] in _UNSUPPORTED:
            raise HeldaError(f"deck line {number}: the solver does not take {line.split()[0]}")
        if lower.startswith(".meas"):
            measures.append(line)
        elif (match := _INCLUDE.match(line)):
            model = Path(match.group(1))
        elif (match := _TEMP.match(line)):
            temp = float(match.group(1))
        elif (match := _VDD.match(line)):
            vdd = _seconds(match.group(1))
        elif (match := _TRAN.match(line)):
            end = _seconds(match.group(2))
        elif (match := _INSTANCE.match(line)):
            if match.group(2) != circuit.name:
                raise HeldaError(f"deck line {number}: instance of {match.group(2)}, not {circuit.name}")
            instance = match.group(1).split()
        elif (match := _PWL.match(line)):
            fields = match.group(3).split()
            if len(fields) % 2 or not fields:
                raise HeldaError(f"deck line {number}: pwl needs time and value pairs")
            times = np.array([_seconds(f) for f in fields[0::2]])
            volts = np.array([_seconds(f) for f in fields[1::2]])
            if np.any(np.diff(times) <= 0):
                raise HeldaError(f"deck line {number}: pwl times do not increase")
            sources[match.group(2)] = Source(times, volts)
        elif (match := _FIXED.match(line)):
            value = match.group(3).strip("'{}")
            sources[match.group(2)] = ("vdd" if value == "vdd" else _seconds(value))
        elif (match := _LOAD.match(line)):
            loads[match.group(2)] = loads.get(match.group(2), 0.0) + _seconds(match.group(3))
    for name, value in (("model include", model), (".temp", temp), (".param vdd", vdd), (".tran", end),
                        ("cell instance", instance)):
        if value is None:
            raise HeldaError(f"deck has no {name}")
    if len(instance) != len(circuit.ports):
        raise HeldaError(f"deck instance has {len(instance)} nodes for the {len(circuit.ports)} ports")
    pins = dict(zip(circuit.ports, instance))
    if pins[circuit.power] != SUPPLY or pins[circuit.ground] != GROUND:
        raise HeldaError(f"deck instance does not tie {circuit.power} to vdd and {circuit.ground} to 0")
    resolved = {SUPPLY: constant(vdd), GROUND: constant(0.0)}
    for node, source in sources.items():
        if node == SUPPLY:
            continue
        resolved[node] = constant(vdd) if source == "vdd" else source if isinstance(source, Source) else constant(source)
    return DeckInputs(model, temp, vdd, end, pins, resolved, loads, measures)


# measurements, with the meaning that ngspice gives them

_NODE = r"v\((\S+?)\)"
_TRIG = re.compile(rf"^trig\s+{_NODE}\s+val=(\S+)\s+(rise|fall|cross)=(\d+)\s+td=(\S+)\s+"
                   rf"targ\s+{_NODE}\s+val=(\S+)\s+(rise|fall|cross)=(\d+)\s+td=(\S+)$", re.IGNORECASE)
_WHEN = re.compile(rf"^when\s+{_NODE}=(\S+)\s+(rise|fall|cross)=(\d+|last)\s+td=(\S+)$", re.IGNORECASE)
_FIND = re.compile(rf"^find\s+{_NODE}\s+at=(\S+)$", re.IGNORECASE)
_EXTREME = re.compile(rf"^(max|min)\s+{_NODE}\s+from=(\S+)\s+to=(\S+)$", re.IGNORECASE)


def crossings(times: np.ndarray, volts: np.ndarray, level: float, direction: str, after: float) -> list[float]:
    """Times at which the waveform crosses level in one direction (rise, fall or cross), after a time."""
    above = volts >= level
    found = []
    for k in range(1, len(times)):
        if above[k] == above[k - 1]:
            continue
        rising = above[k]
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        v0, v1 = volts[k - 1], volts[k]
        t = times[k - 1] + (level - v0) / (v1 - v0) * (times[k] - times[k - 1])
        if t >= after:
            found.append(float(t))
    return found


def cell_nodes(circuit: Circuit, pins: dict[str, str]) -> dict[str, str]:
    """Solver node of every cell-level node of the deck's instance (x1.n_m5_g), keyed in lower case."""
    return {f"{INSTANCE}.{node}".lower(): pins.get(net, net) for net, node in circuit.nodes.items()}


def measure(waveform: Waveform, statement: str, vdd: float,
            nodes: dict[str, str] | None = None) -> tuple[str, float | None]:
    """One .meas statement on a solver waveform; nodes maps cell-level nodes to the solver's nets."""
    fields = statement.split(None, 3)
    if len(fields) < 4 or fields[1].lower() != "tran":
        raise HeldaError(f"the solver cannot read {statement!r}")
    name, body = fields[2].lower(), fields[3].strip()

    def volts(node):
        if "." in node and node not in waveform.names:
            if nodes is None or node.lower() not in nodes:
                raise HeldaError(f"the solver has no logical net for the cell node {node}")
            node = nodes[node.lower()]
        return waveform.node(node)

    def nth(node, value, direction, count, after):
        found = crossings(waveform.times, volts(node), _seconds(value), direction.lower(), _seconds(after))
        if count == "last":
            return found[-1] if found else None
        count = int(count)
        return found[count - 1] if len(found) >= count else None

    if (match := _TRIG.match(body)):
        start = nth(match.group(1), match.group(2), match.group(3), match.group(4), match.group(5))
        stop = nth(match.group(6), match.group(7), match.group(8), match.group(9), match.group(10))
        return name, None if start is None or stop is None else stop - start
    if (match := _WHEN.match(body)):
        return name, nth(match.group(1), match.group(2), match.group(3), match.group(4), match.group(5))
    if (match := _FIND.match(body)):
        return name, float(np.interp(_seconds(match.group(2)), waveform.times, volts(match.group(1))))
    if (match := _EXTREME.match(body)):
        kind, node = match.group(1).lower(), match.group(2)
        start, stop = _seconds(match.group(3)), _seconds(match.group(4))
        times, trace = waveform.times, volts(node)
        inside = trace[(times >= start) & (times <= stop)]
        ends = [float(np.interp(start, times, trace)), float(np.interp(stop, times, trace))]
        pool = np.concatenate([inside, ends])
        return name, float(pool.max() if kind == "max" else pool.min())
    raise HeldaError(f"the solver does not measure {statement!r}")


# a drop-in for the ngspice runner

def solver_pool(workers: int) -> ProcessPoolExecutor:
    """Worker processes for solver runs, which are Python, so threads of one interpreter would take
    them in turn.  The workers are spawned because a forked one can inherit a lock that another
    thread holds."""
    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"),
                               initializer=_ignore_interrupt)


def _ignore_interrupt() -> None:
    # Ctrl-C reaches the whole foreground process group, and the command, not its workers, answers it
    signal.signal(signal.SIGINT, signal.SIG_IGN)


_RUNNERS: dict[tuple, "SolverRunner"] = {}


def _simulate_in_worker(circuit: Circuit, process: str, osdi, root, deck: str):
    key = (circuit.name, process, str(root))
    if key not in _RUNNERS:
        _RUNNERS[key] = SolverRunner(circuit, process, osdi, root)
    return _RUNNERS[key].simulate(deck)


class SolverRunner:
    """Runs the decks of decks/ in the solver and answers as the ngspice runner does.

    With a process pool each run goes to a worker process, because solver
    runs are Python and threads of one interpreter do not run them side by
    side.
    """

    def __init__(self, circuit: Circuit, process: str, osdi: Path | None, root: Path, pool=None):
        self.circuit = circuit
        self.process = process
        self.osdi = osdi
        self.root = Path(root)
        self.pool = pool
        self.tables: dict[tuple, dict] = {}
        self.runs = 0

    def network(self, inputs: DeckInputs) -> Network:
        key = (str(inputs.model), inputs.temp)
        if key not in self.tables:
            self.tables[key] = circuit_tables(self.circuit, self.process, inputs.temp, inputs.model,
                                              self.osdi, self.root)
        return cell_network(self.circuit, self.tables[key], inputs.pins, inputs.loads)

    def simulate(self, deck: str) -> tuple[dict[str, float], Waveform, DeckInputs]:
        inputs = read_deck(deck, self.circuit)
        network = self.network(inputs)
        if self.pool is not None:
            # the tables are on disk now, so the worker only loads them
            values, waveform, inputs = self.pool.submit(
                _simulate_in_worker, self.circuit, self.process, self.osdi, self.root, deck).result()
        else:
            waveform = Transient(network, inputs.sources).run(inputs.end)
            values = {}
            nodes = cell_nodes(self.circuit, inputs.pins)
            for statement in inputs.measures:
                name, value = measure(waveform, statement, inputs.vdd, nodes)
                if value is not None and math.isfinite(value):
                    values[name] = value
        self.runs += 1
        return values, waveform, inputs

    def run(self, request: RunRequest) -> RunResult:
        if interrupt.caught() is not None:
            raise Stopped(f"solver run {request.name} was stopped by {interrupt.name()}")
        wall = time.monotonic()
        values, _, _ = self.simulate(request.deck)
        outcome, message = outcome_of(request, values)
        result = RunResult(outcome, values, 0.0, time.monotonic() - wall, 0, 0.0, self.root, message)
        if outcome == "error":
            raise HeldaError(f"solver run {request.name}: {message}")
        return result
