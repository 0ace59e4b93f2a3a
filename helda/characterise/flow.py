import math
from string import Template
import random
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from helda import interrupt
from helda import kit as kitlib
from helda.characterise.constraint import Prober, fill, search
from helda.characterise.progress import Progress
from helda.characterise.refine import refine, refine_constraint
from helda.config import shown
from helda.interp import lookup
from helda.model import Arc, CellModel, Corner, HeldaError, PinModel, PowerGroup, Table, TimingGroup
from helda.netlist import kit_paths, read_cells
from helda.recognition.arcs import capacitance_sequences, discover, pin_states
from helda.recognition.logic import Expr
from helda.recognition.recognise import recognise
from helda.solver.devices import switch_resistance
from helda.solver.screen import screen
from helda.solver.transient import SolverRunner, solver_pool
from helda.spice import deck as decks
from helda.spice.measure import internal_energy
from helda.spice.runner import TIMESTEP_TOO_SMALL, Runner, RunRequest, available_cores, fresh_run_folder
from helda.writers.liberty import write_library

CONSTRAINT_LOAD_FF = 0.72
RELAXED_PS = 600.0
CAPACITANCE_SLEW_PS = 20.0
LOCATE_RESOLUTION_PS = 1.6
LOCATE_RUNS = 12
SOLVER_WIDEN_PS = 3.0
PULSE_LEAST_PS = 1.0
UNSEEN_TOLERANCE_PCT = 5.0
UNSEEN_TOLERANCE_PS = 2.0
PIN_POWER_TEMPLATE = "passive_power_template_7x1"
POWER_MERGE_PCT = 2.0
MERGE_PCT = 2.0
CONSTRAINT_MERGE_PS = 1.0
INTERNAL_STATE = "IQ"
STEADY_FRACTION = 0.1


@dataclass
class TableRecord:
    cell: str
    name: str                         # QN CLK rising_edge cell_fall
    kind: str                         # delay, slew, constraint, pulse
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]
    added_1: list[float] = field(default_factory=list)
    added_2: list[float] = field(default_factory=list)
    refine_worst: float = 0.0
    refined_ok: bool = True
    runs: int = 0
    fill_runs: int = 0                # runs of the first fill, bracket runs included
    bracket_runs: int = 0             # ngspice runs that bracketed the first entry before its search
    solver_runs: int = 0
    entries: int = 0
    unseen: list[tuple] = field(default_factory=list)   # (x1, x2, table, direct, error, bound, ok)


@dataclass
class CellResult:
    name: str
    model: CellModel | None
    tables: list[TableRecord]
    misses: list[str]
    dropped: list[str] = field(default_factory=list)
    screen_runs: int = 0
    capacitance: dict[str, dict[str, list]] = field(default_factory=dict)   # pin -> edge -> (state, fF)
    pin_energy: dict[str, list[dict]] = field(default_factory=dict)         # pin -> measured states
    selected: list[str] | None = None                                       # arcs kept by the arcs key
    merges: list[dict] = field(default_factory=list)                        # side-input groups run at the corners
    leakage: list[dict] = field(default_factory=list)                       # each state's leakage figures


class Budget:
    def __init__(self, runner: Runner, cap: int):
        self.runner = runner
        self.cap = cap

    def check(self):
        # runs started by this runner only, so neither reused results nor an earlier command's ledger count
        used = self.runner.started
        if used > self.cap:
            raise HeldaError(f"{used} ngspice runs started by this command exceed the configuration's cap "
                             f"of {self.cap}")


def unseen_verdict(table: float, direct: float) -> tuple[float, float, bool]:
    """Error of an interpolated value against a direct ngspice one, its bound, and whether it holds."""
    for name, value in (("table", table), ("ngspice", direct)):
        if value is None or not math.isfinite(value):
            raise HeldaError(f"unseen point: the {name} value {value!r} is not a number")
    error = abs(table - direct)
    limit = max(UNSEEN_TOLERANCE_PCT / 100 * abs(direct), UNSEEN_TOLERANCE_PS)
    return error, limit, error <= limit


def unseen_points(seed: str, count: int, index_1, index_2, used_1, used_2) -> list[tuple]:
    """Points drawn evenly over the intervals of each axis, and log-uniform inside an interval, that
    lie on no grid point or middle already used."""
    draw = random.Random(seed)
    points = []
    tries = 0
    while len(points) < count and tries < 1000 * max(count, 1):
        tries += 1
        i = draw.randrange(len(index_1) - 1)
        x1 = math.exp(draw.uniform(math.log(index_1[i]), math.log(index_1[i + 1])))
        if index_2 is None:
            x2 = None
        else:
            j = draw.randrange(len(index_2) - 1)
            x2 = math.exp(draw.uniform(math.log(index_2[j]), math.log(index_2[j + 1])))
        if any(abs(x1 - u) < 1e-6 for u in used_1) or (x2 is not None and any(abs(x2 - u) < 1e-6 for u in used_2)):
            continue
        points.append((x1, x2))
    if len(points) < count:
        raise HeldaError(f"only {len(points)} of {count} unseen points were drawn in {tries} tries")
    return points


def worst_probe(results: list):
    """One verdict for an offset that must hold in several sensitising states: a failing state, or the
    passing state pushed out the most."""
    if not results:
        raise HeldaError("no probe results to combine")
    failed = [r for r in results if not r.passed]
    if failed:
        return failed[0]
    return max(results, key=lambda r: r.pushout if r.pushout is not None else -1.0)


def capacitance_figures(states: dict[str, list[tuple[str, float]]], where: str) -> dict[str, tuple]:
    """The largest capacitance of each edge over its states, with the least and largest as its range."""
    figures = {}
    for edge in ("rise", "fall"):
        listed = states.get(edge)
        if not listed:
            raise HeldaError(f"{where}: no {edge} capacitance was measured")
        for label, value in listed:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0.0:
                raise HeldaError(f"{where}: {edge} capacitance in state {label} is {value!r}, not a positive number")
        values = [value for _, value in listed]
        figures[edge] = (max(values), (min(values), max(values)))
    return figures


def within(first: list[float], second: list[float], percent: float) -> bool:
    """Every entry of two tables within percent of the larger magnitude of the pair."""
    return len(first) == len(second) and all(
        abs(a - b) <= percent / 100 * max(abs(a), abs(b)) for a, b in zip(first, second))


def _energy_values(values, count: int, where: str) -> list[float]:
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise HeldaError(f"{where}: {values!r} is not a table of {count} energies")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeldaError(f"{where}: energy {value!r} is not a number")
    return [float(value) for value in values]


def power_groups(states: list[dict], names: list[str], count: int, where: str,
                 percent: float = POWER_MERGE_PCT) -> list[tuple[str | None, dict]]:
    """Input-pin power groups as (when, {"rise": energies or None, "fall": ...}).

    Each state gives the levels of the when's names before the edge, the
    edge, whether it moves an output, and the energies over the slew index.
    An edge that moves an output, or never starts from the levels, is None
    in that group, and levels where neither edge counts get no group. Levels
    whose tables lie within percent of each other, both edges alike, share
    one when and the mean of their tables.
    """
    levels: dict[tuple, dict] = {}
    for state in states:
        label = f"{where} {state.get('edge')} in state {state.get('label')}"
        if state.get("edge") not in ("rise", "fall"):
            raise HeldaError(f"{label}: the edge is not rise or fall")
        given = state.get("levels") or {}
        if sorted(given) != sorted(names):
            raise HeldaError(f"{label}: levels {given} do not name exactly {sorted(names)}")
        key = tuple(sorted(given.items()))
        entry = levels.setdefault(key, {"rise": [], "fall": []})
        entry[state["edge"]].append(None if state.get("moves") else
                                    _energy_values(state.get("energies"), count, label))

    # states that a when cannot tell apart must agree
    rows = []
    for key, entry in sorted(levels.items()):
        row = {}
        for edge in ("rise", "fall"):
            listed = entry[edge]
            counted = [values for values in listed if values is not None]
            if counted and len(counted) != len(listed):
                raise HeldaError(f"{where} {edge} at {dict(key)}: the edge moves an output in one state and not "
                                 "in another, and a when cannot tell them apart")
            for values in counted[1:]:
                if not within(counted[0], values, percent):
                    raise HeldaError(f"{where} {edge} at {dict(key)}: states that a when cannot tell apart differ "
                                     f"by more than {percent:g}%")
            row[edge] = [sum(column) / len(counted) for column in zip(*counted)] if counted else None
        if row["rise"] is not None or row["fall"] is not None:
            rows.append((key, row))

    def size(item):
        key, row = item
        return (sum(sum(values) for values in row.values() if values is not None), key)

    groups: list[list] = []
    for key, row in sorted(rows, key=size):
        for group in groups:
            if all(_alike(row, other, percent) for _, other in group):
                group.append((key, row))
                break
        else:
            groups.append([(key, row)])

    result = []
    for group in groups:
        when = Expr.from_minterms(names, [dict(key) for key, _ in group]).to_liberty()
        merged = {}
        for edge in ("rise", "fall"):
            tables = [row[edge] for _, row in group]
            merged[edge] = None if tables[0] is None else [sum(column) / len(tables) for column in zip(*tables)]
        result.append((None if when == "1" else when, merged))
    return sorted(result, key=lambda item: item[0] or "")


def _alike(first: dict, second: dict, percent: float) -> bool:
    for edge in ("rise", "fall"):
        a, b = first[edge], second[edge]
        if (a is None) != (b is None):
            return False
        if a is not None and not within(a, b, percent):
            return False
    return True


def merge_verdict(delays: list[list[float]], percent: float | None = None) -> dict:
    """The slowest of several side-input groups, each a list of delays at the same points, and whether every
    group lies within percent of the slowest at every point."""
    percent = MERGE_PCT if percent is None else percent
    if len(delays) < 2 or len({len(row) for row in delays}) != 1 or not delays[0]:
        raise HeldaError(f"a merge needs two or more groups with delays at the same points, not {delays!r}")
    for row in delays:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0.0:
                raise HeldaError(f"merge: delay {value!r} ps is not a positive number")
    slowest = max(range(len(delays)), key=lambda group: (sum(delays[group]), -group))
    spread = max((delays[slowest][point] - row[point]) / delays[slowest][point] * 100.0
                 if delays[slowest][point] >= row[point] else
                 (row[point] - delays[slowest][point]) / row[point] * 100.0
                 for row in delays for point in range(len(row)))
    return {"slowest": slowest, "spread_pct": spread, "merged": spread < percent}


def constraint_merge_verdict(values: list[list[float]], percent: float | None = None,
                             least_ps: float = CONSTRAINT_MERGE_PS) -> dict:
    """The largest of several side-input groups of a constraint, each a list of values at the same
    entries, and whether every group lies within percent of it, or least_ps where that is more, at
    every entry; constraints can be near zero or negative, where a share alone never merges."""
    percent = MERGE_PCT if percent is None else percent
    if len(values) < 2 or len({len(row) for row in values}) != 1 or not values[0]:
        raise HeldaError(f"a merge needs two or more groups with values at the same entries, not {values!r}")
    for row in values:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HeldaError(f"merge: constraint {value!r} ps is not a number")
    largest = max(range(len(values)), key=lambda group: (sum(values[group]), -group))
    spread_ps, over = 0.0, 0.0
    for row in values:
        for point, value in enumerate(row):
            gap = abs(values[largest][point] - value)
            spread_ps = max(spread_ps, gap)
            top = max(abs(values[largest][point]), abs(value))
            over = max(over, gap / max(percent / 100.0 * top, least_ps))
    return {"slowest": largest, "spread_ps": spread_ps, "merged": over <= 1.0}


def group_when(arc: Arc, edge: str, group: int) -> str:
    """The when of one side-input group, the minimal sum of products of its vectors."""
    sequence = arc.groups(edge)[group]
    if not sequence.vectors:
        raise HeldaError(f"{arc.pin} {arc.related_pin} {arc.timing_type} {edge}: group {group + 1} has no vectors")
    names = [pin for pin, _ in sequence.vectors[0]]
    return Expr.from_minterms(names, [dict(vector) for vector in sequence.vectors]).to_liberty()


def source_power(values: dict[str, float], supply: str, inputs: str, levels: dict, vdd: float, where: str) -> float:
    """Power (pW) from every source of a held state: the supply's measure `supply` and, for each input pin
    in `levels`, its driver's measure `inputs`_pin times its level, because gate leakage into a high input
    is drawn from its driver. `levels` holds the input pins alone."""
    names = [supply] + [f"{inputs}_{pin.lower()}" for pin in sorted(levels)]
    missing = [name for name in names if name not in values]
    if missing:
        raise HeldaError(f"{where}: {', '.join(missing)} was not measured")
    power = -values[supply] * vdd * 1e12
    for pin in sorted(levels):
        power -= values[f"{inputs}_{pin.lower()}"] * levels[pin] * vdd * 1e12
    if not math.isfinite(power) or power < 0:
        raise HeldaError(f"{where} is negative or not a number ({power:.4g} pW)")
    return power


# the abstol of the operating point, loosened in turn where ngspice finds none of the state (a time step
# too small in both solvers, or a point in the other stored state); the default of 1e-12 A is the last
OPERATING_ABSTOLS = (1e-15, 1e-14, 1e-13, 1e-12)


def operating_point(runner, request_at, off_state, where: str) -> tuple[object, float]:
    """The first operating point of the state that ngspice finds along OPERATING_ABSTOLS, and its abstol.
    `request_at` makes the run of one abstol, and `off_state` names what a found point has of another
    state, or is empty. Only a point not found or off the state steps on; any other error stops."""
    failures = []
    for abstol in OPERATING_ABSTOLS:
        result = runner.execute(request_at(abstol))
        if result.outcome == "done":
            off = off_state(result)
            if not off:
                return result, abstol
            failures.append(f"{abstol:g} A ({off}, {result.folder})")
            continue
        if result.outcome != "error" or TIMESTEP_TOO_SMALL.lower() not in result.message.lower():
            raise HeldaError(f"{where}: the operating point at abstol {abstol:g} A ended {result.outcome}: "
                             f"{result.message} ({result.folder})")
        failures.append(f"{abstol:g} A (not found, {result.folder})")
    raise HeldaError(f"{where}: ngspice found no operating point of the state at abstol {'; '.join(failures)}")


def leakage_after(state_power: dict[tuple, float], levels: dict, pin: str, edge: str, where: str) -> float:
    """The quiescent power (pW) of the state that an input edge leaves, the one over most of its energy
    window, from the states' quiescent powers."""
    after = tuple(sorted({**levels, pin: 1 if edge == "rise" else 0}.items()))
    if after not in state_power:
        raise HeldaError(f"{where}: no leakage was measured in the state after the edge ({dict(after)})")
    return state_power[after]


def worst_table(tables: list[Table]) -> Table:
    """The largest value of several groups' tables at every point of the union of their indices, since
    the table without when must hold the slowest or largest group at each entry, not only where the
    corner entries chose it."""
    if not tables:
        raise HeldaError("a worst table needs one or more tables")
    first = tables[0]
    if any(t.template != first.template or (t.index_2 is None) != (first.index_2 is None) for t in tables):
        raise HeldaError("tables of one edge have different templates")
    index_1 = sorted({x for t in tables for x in t.index_1})
    index_2 = None if first.index_2 is None else sorted({x for t in tables for x in t.index_2})
    values = [[max(lookup(t.index_1, t.index_2, t.values, x1, x2) for t in tables) for x2 in (index_2 or [None])]
              for x1 in index_1]
    return Table(first.template, index_1, index_2, values)


def _group_labels(arc: Arc, edge: str) -> list[str]:
    labels = []
    for sequence in arc.groups(edge):
        steps = sequence.written()
        if sequence.vectors:
            steps += " (" + " + ".join(" ".join(f"{p}={v}" for p, v in vector) for vector in sequence.vectors) + ")"
        labels.append(steps)
    return labels


def arc_edges(arc: Arc) -> list[str]:
    return [f"{arc.pin} {arc.related_pin} {arc.timing_type} {edge}" for edge in sorted(arc.sequences)]


def select_arcs(arcs: dict[str, list[Arc]], entries: list[tuple[str, ...]], where: str,
                kind: str = "discovered") -> dict[str, list[Arc]]:
    """The arcs of each cell that the entries of the arcs key name, cut to the edges they name."""
    used = set()
    selected = {}
    for cell, listed in arcs.items():
        selected[cell] = []
        for arc in listed:
            edges = set()
            for entry in entries:
                if entry[:3] == (arc.pin, arc.related_pin, arc.timing_type):
                    named = set(entry[3:] or arc.sequences) & set(arc.sequences)
                    if named:
                        used.add(entry)
                        edges |= named
            if edges:
                selected[cell].append(replace(
                    arc, sequences={edge: arc.sequences[edge] for edge in sorted(edges)},
                    alternatives={edge: arc.alternatives[edge] for edge in sorted(edges) if edge in arc.alternatives}))

    # an entry that names nothing would leave its arc out without a word
    unused = [repr(" ".join(entry)) for entry in entries if entry not in used]
    if len(unused) == 1:
        raise HeldaError(f"{where}: arcs entry {unused[0]} matches no {kind} arc of {', '.join(arcs)}")
    if unused:
        raise HeldaError(f"{where}: arcs entries {', '.join(unused)} match no {kind} arc of {', '.join(arcs)}")
    return selected


def solver_bracket(below: float, above: float, pulse: bool) -> tuple[float, float]:
    """The middle of the solver's coarse bracket, widened by the solver's bound on each side; a pulse
    width stays positive."""
    if not (math.isfinite(below) and math.isfinite(above) and below < above):
        raise HeldaError(f"solver bracket ({below}, {above}) is not an interval")
    estimate = 0.5 * (below + above)
    low = estimate - SOLVER_WIDEN_PS
    if pulse:
        low = max(low, PULSE_LEAST_PS / 2)
    return low, estimate + SOLVER_WIDEN_PS


def expected_delay(slew_ps: float, load_ff: float, vdd: float) -> float:
    scale = (0.7 / vdd) ** 2
    return scale * (60.0 + 6.0 * load_ff + 0.5 * slew_ps)


def coarse_bracket(probe, low: float, high: float, entry: str) -> tuple[float, float, int]:
    """Coarse bisection for an entry that has no neighbour to start from, and the runs it took."""
    if not probe(high).passed:
        raise HeldaError(f"{entry}: fails even at the relaxed offset {high:g} ps")
    if probe(low).passed:
        raise HeldaError(f"{entry}: passes even at {low:g} ps; no failing end")
    runs = 2
    while high - low > LOCATE_RESOLUTION_PS:
        if runs >= LOCATE_RUNS:
            raise HeldaError(f"{entry}: coarse bracket still {high - low:.1f} ps wide after {runs} runs")
        middle = 0.5 * (low + high)
        runs += 1
        if probe(middle).passed:
            high = middle
        else:
            low = middle
    return low, high, runs


class CellJob:
    def __init__(self, circuit, behaviour, arcs, corner: Corner, model_file, header, runner: Runner,
                 budget: Budget, seed: int, unseen: int, refine_tables: bool, workers: int, solver=None,
                 progress: Progress | None = None):
        self.circuit = circuit
        self.behaviour = behaviour
        self.arcs = arcs
        self.corner = corner
        self.model_file = model_file
        self.header = header
        self.runner = runner
        self.budget = budget
        self.seed = seed
        self.unseen = unseen
        self.refine_tables = refine_tables
        self.workers = workers
        self.solver = solver
        self.progress = progress
        self.delay_template = header.templates["delay_template_7x7"]
        self.constraint_template = header.templates["constraint_template_7x7"]
        self.pulse_template = header.templates["mpw_constraint_template_7x7"]
        self.cache: dict[tuple, dict] = {}
        self.lock = threading.Lock()
        self.counter = 0
        self.tables: list[TableRecord] = []
        self.misses: list[str] = []
        self.capacitance_states: dict[str, dict[str, list]] = {}
        self.pin_energy_states: dict[str, list[dict]] = {}
        self.chosen: dict[tuple, object] = {}         # (arc key, edge) -> the sequence of the slowest group
        self.split: set[tuple] = set()                 # (arc key, edge) whose groups each take a when
        self.state_quiescent: dict[tuple, float] = {}  # sorted (pin, level) of inputs and outputs -> quiescent pW
        self.leakage_states: list[dict] = []            # each state's figures, for the report
        self.merges: list[dict] = []

    def name(self, stem: str) -> str:
        with self.lock:
            self.counter += 1
            return f"{self.circuit.name}_{stem}_{self.counter:05d}"

    def build(self, sequence, **kw):
        return decks.build(self.circuit, self.model_file, self.corner.temp, self.corner.vdd, sequence,
                           header_thresholds=self.header.thresholds, **kw)

    # delay and slew

    def delay_point(self, arc: Arc, edge: str, slew: float, load: float, group: int | None = None) -> dict:
        """One delay run; group numbers the side-input groups of the edge (0 the first, None the chosen)."""
        group = self.group_index(arc, edge, group)
        sequence = arc.groups(edge)[group]
        key = (arc.pin, arc.related_pin, arc.timing_type, edge, group, round(slew, 6), round(load, 6))
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        self.budget.check()
        built = self.build(sequence, slew_ps=slew, load_ff=load, kind="delay",
                           measures=("delay", "slew", "final", "energy"),
                           expected_delay_ps=expected_delay(slew, load, self.corner.vdd))
        result = self.runner.run(built.request(self.name("delay")))
        measured = built.read(result)
        if result.outcome != "done" or measured.delay_ps is None:
            raise HeldaError(f"{self.circuit.name} {arc.related_pin}->{arc.pin} {edge} at slew {slew:g} ps, "
                             f"load {load:g} fF: the output did not switch ({result.folder})")
        window = built.energy_window[1] - built.energy_window[0]
        point = {"delay": measured.delay_ps, "slew": measured.slew_ps, "energy": measured.supply_energy_fj,
                 "window": window}
        with self.lock:
            self.cache[key] = point
        return point

    def merge_groups(self, arc: Arc, edge: str) -> None:
        """Run every side-input group of an edge at the table's four corner entries; the groups merge
        when each lies within 2% of the slowest at every corner, and the slowest is characterised.
        Groups that stay apart each take a when where their vectors tell them apart."""
        count = len(arc.groups(edge))
        if count == 1:
            return
        index_1, index_2 = self.delay_template.indices
        corners = [(s, l) for s in (index_1[0], index_1[-1]) for l in (index_2[0], index_2[-1])]
        jobs = [(group, s, l) for group in range(count) for s, l in corners]

        # the solver proposes; ngspice decides
        proposed = None
        if self.solver is not None:
            solved = self._parallel(lambda job: self.solver_delay(arc, edge, *job), jobs)
            table = dict(zip(jobs, solved))
            proposed = merge_verdict([[table[(group, s, l)] for s, l in corners] for group in range(count)])

        delays = self._parallel(lambda job: self.delay_point(arc, edge, job[1], job[2], job[0])["delay"], jobs)
        table = dict(zip(jobs, delays))
        verdict = merge_verdict([[table[(group, s, l)] for s, l in corners] for group in range(count)])
        sequences = arc.groups(edge)
        self.chosen[(arc.key, edge)] = sequences[verdict["slowest"]]
        label = f"{arc.pin} {arc.related_pin} {arc.timing_type} {edge}"
        self.merges.append({"arc": label, "quantity": "delay", "groups": _group_labels(arc, edge),
                            "corners": corners,
                            "values": [[table[(group, s, l)] for s, l in corners] for group in range(count)],
                            "slowest": verdict["slowest"], "spread": f"{verdict['spread_pct']:.2f}%",
                            "merged": verdict["merged"],
                            "proposed": None if proposed is None else proposed["merged"]})
        if verdict["merged"]:
            return
        if arc.grouped(edge):
            self.split.add((arc.key, edge))
        else:
            self.misses.append(f"{label}: groups that no when tells apart differ by {verdict['spread_pct']:.2f}% "
                               f"at a corner entry, above the {MERGE_PCT:g}% merge margin")

    def solver_delay(self, arc: Arc, edge: str, group: int, slew: float, load: float) -> float:
        built = self.build(arc.groups(edge)[group], slew_ps=slew, load_ff=load, kind="delay",
                           measures=("delay", "final"), expected_delay_ps=expected_delay(slew, load, self.corner.vdd))
        result = self.solver.run(built.request(self.name("solver_delay")))
        measured = built.read(result)
        if result.outcome != "done" or measured.delay_ps is None:
            raise HeldaError(f"{self.circuit.name} {arc.related_pin}->{arc.pin} {edge} group {group + 1} at slew "
                             f"{slew:g} ps, load {load:g} fF: the output did not switch in the solver")
        return measured.delay_ps

    def merge_constraint(self, arc: Arc) -> None:
        """Search every side-input group of a constraint at the four corner entries of each edge; the
        groups merge when every value lies within 2% or 1 ps of the largest, and the largest is
        characterised. Where an edge stays apart, every edge of the arc is split by when."""
        edges = [edge for edge in sorted(arc.sequences) if arc.grouped(edge)]
        if not edges:
            return
        index_1, index_2 = self.constraint_template.indices
        corners = [(a, b) for a in (index_1[0], index_1[-1]) for b in (index_2[0], index_2[-1])]
        jobs = [(edge, group, a, b) for edge in edges for group in range(len(arc.groups(edge)))
                for a, b in corners]
        values = dict(zip(jobs, self._parallel(lambda job: self.entry_value(arc, *job), jobs)))
        apart = False
        for edge in edges:
            count = len(arc.groups(edge))
            rows = [[values[(edge, group, a, b)] for a, b in corners] for group in range(count)]
            verdict = constraint_merge_verdict(rows)
            self.chosen[(arc.key, edge)] = arc.groups(edge)[verdict["slowest"]]
            self.merges.append({"arc": f"{arc.pin} {arc.related_pin} {arc.timing_type} {edge}",
                                "quantity": "constraint", "groups": _group_labels(arc, edge), "corners": corners,
                                "values": rows, "slowest": verdict["slowest"],
                                "spread": f"{verdict['spread_ps']:.2f} ps", "merged": verdict["merged"],
                                "proposed": None})
            apart = apart or not verdict["merged"]
        if apart:
            self.split |= {(arc.key, edge) for edge in edges}

    def entry_value(self, arc: Arc, edge: str, group: int, x1: float, x2: float) -> float:
        """One constraint entry of one group searched in ngspice from its own bracket."""
        probers = self.probers(arc, edge, self.runner, group)
        probe = self.entry_probe(probers, False, x1, x2)
        entry = f"{self.circuit.name} {arc.pin} {arc.related_pin} {arc.timing_type} {edge} group {group + 1} at ({x1:g}, {x2:g})"
        if self.solver is not None:
            solver_probe = self.entry_probe(self.probers(arc, edge, self.solver, group), False, x1, x2, counted=False)
            below, above, _ = coarse_bracket(solver_probe, -RELAXED_PS / 2, RELAXED_PS, entry + " in the solver")
            low, high = solver_bracket(below, above, False)
        else:
            low, high, _ = coarse_bracket(probe, -RELAXED_PS / 2, RELAXED_PS, entry)
        return search(probe, low, high, entry=entry).offset

    def group_index(self, arc: Arc, edge: str, group: int | None) -> int:
        sequences = arc.groups(edge)
        if group is None:
            return sequences.index(self.chosen.get((arc.key, edge), sequences[0]))
        return group

    def delay_tables(self, arc: Arc, edges: list[str] | None = None, group: int | None = None,
                     when: str | None = None) -> dict[str, Table]:
        """Delay and slew tables of the chosen group of each edge, or of one group under its when."""
        index_1, index_2 = self.delay_template.indices
        edges = sorted(arc.sequences) if edges is None else edges
        points = [(edge, s, l) for edge in edges for s in index_1 for l in index_2]
        self._parallel(lambda p: self.delay_point(arc, *p, group), points)
        tables = {}
        label = f"{arc.pin} {arc.related_pin} {arc.timing_type}" + (f" when {when}" if when else "")
        for edge in edges:
            def point(x1, x2, e=edge):
                return self.delay_point(arc, e, x1, x2, group)

            for quantity, table_name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                values = [[point(s, l)[quantity] for l in index_2] for s in index_1]
                record = TableRecord(self.circuit.name, f"{label} {table_name}", quantity,
                                     list(index_1), list(index_2), values)
                if self.refine_tables:
                    middles = [(math.sqrt(a * b), math.sqrt(c * d))
                               for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]
                    self._parallel(lambda p: point(*p), middles)
                    refined = refine(index_1, index_2, values, lambda x1, x2, q=quantity: point(x1, x2)[q],
                                     name=f"{self.circuit.name} {record.name}")
                    record.index_1, record.index_2, record.values = refined.index_1, refined.index_2, refined.values
                    record.added_1, record.added_2 = refined.added_1, refined.added_2
                    record.refine_worst, record.refined_ok = max(refined.worst, refined.largest), refined.passed
                    if not refined.passed:
                        self.misses.append(f"{record.name}: middle misses by {refined.worst:.2f} ps after "
                                           f"{len(refined.added_1)}+{len(refined.added_2)} added points")
                self._unseen_delay(point, quantity, record)
                tables[table_name] = Table(self.delay_template.name, record.index_1, record.index_2, record.values)
                self.tables.append(record)
                self.finished(record)
        return tables

    def power_tables(self, arc: Arc, leakage_pw: float) -> dict[str, Table]:
        index_1, index_2 = self.delay_template.indices
        tables = {}
        for edge in sorted(arc.sequences):
            values = []
            for s in index_1:
                row = []
                for l in index_2:
                    point = self.delay_point(arc, edge, s, l)
                    row.append(internal_energy(point["energy"], leakage_pw, point["window"], l,
                                               self.corner.vdd, edge))
                values.append(row)
            tables[f"{edge}_power"] = Table("power_template_7x7", list(index_1), list(index_2), values)
        return tables

    def _unseen_points(self, index_1, index_2, used_1, used_2, table: str):
        # a generator of its own for each table, because tables finish in a different order on every
        # command and one shared generator would draw other points, which the reuse store cannot serve
        return unseen_points(f"{self.seed}:{self.circuit.name}:{self.corner.name}:{table}", self.unseen,
                             index_1, index_2, used_1, used_2)

    def _middles(self, index):
        return [math.sqrt(a * b) for a, b in zip(index, index[1:])]

    def _unseen_delay(self, point, quantity, record: TableRecord):
        used_1 = record.index_1 + self._middles(record.index_1)
        used_2 = record.index_2 + self._middles(record.index_2)
        for x1, x2 in self._unseen_points(record.index_1, record.index_2, used_1, used_2, record.name):
            direct = point(x1, x2)[quantity]
            table = lookup(record.index_1, record.index_2, record.values, x1, x2)
            error, limit, ok = unseen_verdict(table, direct)
            record.unseen.append((x1, x2, table, direct, error, limit, ok))
            if not ok:
                self.misses.append(f"{record.name}: unseen point ({x1:.3g}, {x2:.3g}) off by {error:.2f} ps "
                                   f"(table {table:.2f}, ngspice {direct:.2f})")

    # constraints and pulse widths

    def probers(self, arc: Arc, edge: str, runner, group: int | None = None) -> list[Prober]:
        """One prober for the chosen or named side-input group, or one for every state whose worst the
        entry holds."""
        sequences = arc.groups(edge)
        if arc.grouped(edge):
            sequences = [sequences[self.group_index(arc, edge, group)]]
        return [Prober(runner, self.circuit, self.model_file, self.corner.temp, self.corner.vdd, each,
                       arc.mode, load_ff=CONSTRAINT_LOAD_FF, name=self.name(f"{arc.timing_type}_{edge}_{number}"),
                       relaxed_ps=RELAXED_PS,
                       expected_delay_ps=expected_delay(20, CONSTRAINT_LOAD_FF, self.corner.vdd))
                for number, each in enumerate(sequences)]

    def entry_probe(self, probers: list[Prober], pulse: bool, x1: float, x2: float, counted: bool = True):
        if counted:
            self.budget.check()
        singles = [p.probe(x1) if pulse else p.probe(x1, x2) for p in probers]
        if len(singles) == 1:
            return singles[0]

        # the entry must hold in every sensitising state, so one failing state fails the offset
        def every(offset):
            return worst_probe([single(offset) for single in singles])

        return every

    def solver_entry(self, arc: Arc, edge: str, x1: float, x2: float) -> tuple[float, int]:
        """One constraint entry searched in the solver alone to the flow's resolution, and its runs."""
        pulse = arc.mode == "mpw"
        probers = self.probers(arc, edge, self.solver)
        probe = self.entry_probe(probers, pulse, x1, x2, counted=False)
        entry = f"{self.circuit.name} {arc.pin} {arc.related_pin} {arc.timing_type} {edge} at ({x1:g}, {x2:g}) in the solver"
        low, high, _ = coarse_bracket(probe, PULSE_LEAST_PS if pulse else -RELAXED_PS / 2, RELAXED_PS, entry)
        found = search(probe, low, high, entry=entry)
        return found.offset, sum(p.runs for p in probers)

    def constraint_table(self, arc: Arc, edge: str, group: int | None = None, when: str | None = None) -> TableRecord:
        pulse = arc.mode == "mpw"
        template = self.pulse_template if pulse else self.constraint_template
        index_1 = list(template.indices[0])
        index_2 = None if pulse else list(template.indices[1])
        label = f"{arc.pin} {arc.related_pin} {arc.timing_type}" + (f" when {when}" if when else "") + \
            f" {edge}_constraint"
        probers = self.probers(arc, edge, self.runner, group)
        solver_probers = self.probers(arc, edge, self.solver, group) if self.solver is not None else []

        def probe_at(x1, x2, using=None):
            return self.entry_probe(using or probers, pulse, x1, x2, counted=using is None)

        low = PULSE_LEAST_PS if pulse else -RELAXED_PS / 2
        axis_2 = index_2 if index_2 is not None else [0.0]

        # the solver's estimate widened by its bound, or without it a coarse bisection in ngspice;
        # the search then runs both ends in ngspice and widens them until they differ
        def bracket(x1, x2) -> tuple[float, float, int]:
            entry = f"{self.circuit.name} {label} at ({x1:g}, {x2:g})"
            if not solver_probers:
                return coarse_bracket(probe_at(x1, x2), low, RELAXED_PS, entry)
            below, above, _ = coarse_bracket(probe_at(x1, x2, solver_probers), low, RELAXED_PS, entry + " in the solver")
            return (*solver_bracket(below, above, pulse), 0)

        *first, bracket_runs = bracket(index_1[0], axis_2[0])
        filled = fill(lambda i, j: probe_at(index_1[i], axis_2[j]), index_1, axis_2, tuple(first),
                      name=f"{self.circuit.name} {label}")
        values = filled.values
        record = TableRecord(self.circuit.name, label, "pulse" if pulse else "constraint",
                             index_1, index_2, values)
        record.fill_runs = sum(sum(row) for row in filled.runs)
        record.bracket_runs = bracket_runs
        record.entries = len(index_1) * len(axis_2)

        def direct(x1, x2):
            guess = lookup(record.index_1, record.index_2, record.values, x1, x2 if record.index_2 else None)
            try:
                return search(probe_at(x1, x2), guess - 3.0, guess + 3.0, entry=f"{label} at ({x1:g}, {x2:g})").offset
            except HeldaError:
                return search(probe_at(x1, x2), *bracket(x1, x2)[:2], entry=f"{label} at ({x1:g}, {x2:g})").offset

        if self.refine_tables and not pulse:
            refined = refine_constraint(index_1, index_2, values, direct,
                                        lambda x1, x2, v: probe_at(x1, x2)(v).passed,
                                        name=f"{self.circuit.name} {label}")
            record.index_1, record.index_2, record.values = refined.index_1, refined.index_2, refined.values
            record.added_1, record.added_2 = refined.added_1, refined.added_2
            record.refine_worst, record.refined_ok = max(refined.worst, refined.largest), refined.passed
            if not refined.passed:
                self.misses.append(f"{label}: middle misses by {refined.worst:.2f} ps after refinement")

        # unseen points by direct search
        used_1 = record.index_1 + self._middles(record.index_1)
        used_2 = (record.index_2 + self._middles(record.index_2)) if record.index_2 else []
        for x1, x2 in self._unseen_points(record.index_1, record.index_2, used_1, used_2, label):
            value = direct(x1, x2 if x2 is not None else 0.0)
            table = lookup(record.index_1, record.index_2, record.values, x1, x2 if record.index_2 else None)
            error, limit, ok = unseen_verdict(table, value)
            record.unseen.append((x1, x2, table, value, error, limit, ok))
            if not ok:
                self.misses.append(f"{label}: unseen point ({x1:.3g}, {x2 if x2 is None else round(x2, 3)}) "
                                   f"off by {error:.2f} ps (table {table:.2f}, ngspice {value:.2f})")
        record.runs = sum(p.runs for p in probers)
        record.solver_runs = sum(p.runs for p in solver_probers)
        with self.lock:
            self.tables.append(record)
        self.finished(record)
        return record

    def finished(self, record: TableRecord) -> None:
        if self.progress is not None:
            self.progress.table(self.circuit.name, record.name)

    def table_count(self) -> int:
        """Tables of the cell: delay and slew for each edge of a delay arc, one for each edge of a
        constraint, and as many again for each side-input group split by when."""
        count = 0
        for arc in self.arcs:
            for edge in arc.sequences:
                groups = len(arc.groups(edge)) if (arc.key, edge) in self.split else 1
                count += groups * (2 if arc.timing_sense is not None else 1)
        return count

    # capacitance and leakage

    def capacitances(self) -> dict[str, dict]:
        """Rise and fall capacitance of every input pin in every reachable state, after one earlier edge
        of the pin."""
        jobs = [(pin, edge, label, sequence, self.name(f"cap_{pin}_{edge}")) for pin in self.circuit.inputs
                for edge, states in capacitance_sequences(self.behaviour, pin).items()
                for label, sequence in states]

        def one(job):
            pin, edge, label, sequence, name = job
            self.budget.check()
            built = self.build(sequence, slew_ps=CAPACITANCE_SLEW_PS, load_ff=0.0, kind="capacitance")
            return built.read(self.runner.run(built.request(name))).capacitance_ff

        values = self._parallel(one, jobs)
        measured: dict[str, dict[str, list]] = {pin: {} for pin in self.circuit.inputs}
        for (pin, edge, label, _, _), value in zip(jobs, values):
            measured[pin].setdefault(edge, []).append((label, value))
        self.capacitance_states = measured
        return {pin: capacitance_figures(states, f"{self.circuit.name} pin {pin}")
                for pin, states in measured.items()}

    def pin_power(self) -> dict[str, list[PowerGroup]]:
        """Internal power of every input pin over its transition, in each state where its edge moves
        no output; the edges that move an output are counted on their arcs."""
        template = self.header.templates.get(PIN_POWER_TEMPLATE)
        if template is None:
            raise HeldaError(f"the header has no {PIN_POWER_TEMPLATE}")
        slews = list(template.indices[0])
        states = {pin: pin_states(self.behaviour, pin) for pin in self.circuit.inputs}
        jobs = [(pin, number, slew, self.name(f"power_{pin}_{state.edge}"))
                for pin in self.circuit.inputs for number, state in enumerate(states[pin]) if not state.moves
                for slew in slews]
        vdd = self.corner.vdd

        def one(job):
            pin, number, slew, name = job
            state = states[pin][number]
            self.budget.check()
            built = self.build(state.sequence, slew_ps=slew, load_ff=0.0, kind="power")
            result = self.runner.run(built.request(name))
            where = f"{self.circuit.name} {pin} {state.edge} in state {state.label} at {slew:g} ps ({result.folder})"
            if result.outcome != "done":
                raise HeldaError(f"{where}: the run ended {result.outcome}")
            measured = built.read(result)

            # the switch model says no output moves; the run must agree
            for output in self.circuit.outputs:
                low, high = measured.glitch[output]
                rail = state.levels[output] * vdd
                if max(abs(low - rail), abs(high - rail)) > STEADY_FRACTION * vdd:
                    raise HeldaError(f"{where}: {output} leaves {rail:g} V (between {low:.3f} and {high:.3f} V), "
                                     "so the edge is not one that moves no output")
            quiet = leakage_after(self.state_quiescent, state.levels, pin, state.edge, where)
            return internal_energy(measured.supply_energy_fj, quiet, built.energy_window_ps, 0.0, vdd, None)

        energies = self._parallel(one, jobs)
        by_state: dict[tuple, list[float]] = {}
        for (pin, number, _, _), energy in zip(jobs, energies):
            by_state.setdefault((pin, number), []).append(energy)

        groups = {}
        for pin in self.circuit.inputs:
            listed = [{"edge": s.edge, "label": s.label, "levels": s.levels, "moves": s.moves,
                       "energies": by_state.get((pin, number))} for number, s in enumerate(states[pin])]
            self.pin_energy_states[pin] = listed
            names = sorted(listed[0]["levels"]) if listed else []
            groups[pin] = []
            for when, tables in power_groups(listed, names, len(slews), f"{self.circuit.name} pin {pin}"):
                written = {}
                for edge, values in tables.items():
                    written[f"{edge}_power"] = (Table("scalar", [], None, [[0.0]]) if values is None
                                                else Table(PIN_POWER_TEMPLATE, slews, None, [values]))
                groups[pin].append(PowerGroup(None, when, written))
        return groups

    def leakage(self) -> list[tuple[str | None, float]]:
        """The leakage (pW) of every reachable state under its when, and their mean without one. Each state
        takes three kinds of run: one that holds its loop nets while its operating point is found, which
        selects the state; a quiescent transient seeded on every net by the first, whose power the energy
        runs subtract; and the DC operating point seeded the same way, which is written."""
        behaviour = self.behaviour
        states = {}
        for config in behaviour.configs.values():
            if not behaviour.known(config):
                continue
            levels = {p: config.values[p] for p in behaviour.model.inputs}
            for output in self.circuit.outputs:
                levels[output] = config.values[output]
            key = tuple(sorted(levels.items()))
            if key not in states or len(config.path) < len(states[key].path):
                states[key] = config
        transient = Template(decks.template_path("leakage_tran").read_text())
        operating = Template(decks.template_path("leakage_op").read_text())
        vdd = self.corner.vdd

        ports = ["vdd" if p == self.circuit.power else "0" if p == self.circuit.ground else p
                 for p in self.circuit.ports]
        nets = sorted(n for n in self.circuit.nodes if n not in (self.circuit.power, self.circuit.ground)
                      and n not in self.circuit.inputs)
        inputs = [p.lower() for p in self.circuit.inputs]
        outputs = [o.lower() for o in self.circuit.outputs]

        def deck(template, levels, hold, measures, **extra):
            sources = [f"V{p} {p} 0 {levels[p] * vdd:g}" for p in self.circuit.inputs]
            return template.substitute(cell=self.circuit.name, model=self.model_file, temp=f"{self.corner.temp:g}",
                                       vdd=f"{vdd:g}", subckt=self.circuit.spice.strip(),
                                       instance=f"X1 {' '.join(ports)} {self.circuit.name}",
                                       sources="\n".join(sources), hold="\n".join(hold),
                                       measures="\n".join(measures), **extra)

        def transient_run(levels, hold, probes=()):
            measures = [f".meas tran final_{o} find v({o}) at=15p" for o in outputs]
            measures += [f".meas tran input_quiescent_{p} avg i(V{p}) from=5p to=15p" for p in inputs]
            measures += [f".meas tran input_default_{p} find i(V{p}) at=0" for p in inputs]
            measures += [f".meas tran net_{i} find v(X1.{self.circuit.nodes[n]}) at=15p" for i, n in enumerate(probes)]
            return RunRequest("leakage", deck(transient, levels, hold, measures), self.name("leakage"),
                              needs=["quiescent_current", "default_current"] + [f"final_{o}" for o in outputs]
                              + [f"input_{kind}_{p}" for p in inputs for kind in ("quiescent", "default")]
                              + [f"net_{i}" for i in range(len(probes))],
                              finals={f"final_{o}": vdd for o in outputs})

        def operating_run(levels, hold, abstol):
            measures = [f".meas tran final_{o} find v({o}) at=0" for o in outputs]
            measures += [f".meas tran input_current_{p} find i(V{p}) at=0" for p in inputs]
            return RunRequest("leakage", deck(operating, levels, hold, measures, abstol=f"{abstol:g}"),
                              self.name("leakage"),
                              needs=["supply_current"] + [f"final_{o}" for o in outputs]
                              + [f"input_current_{p}" for p in inputs])

        def off_state(result, levels) -> str:
            """The outputs of a run that lie more than 10% of the supply from the state's level, or ''."""
            return ", ".join(f"{output} at {result.values[f'final_{output.lower()}']:.3f} V"
                             for output in self.circuit.outputs
                             if abs(result.values[f"final_{output.lower()}"] - levels[output] * vdd) > 0.1 * vdd)

        def one(item):
            key, config = item
            levels = dict(key)
            held_levels = {pin: levels[pin] for pin in self.circuit.inputs}

            # first the loop nets are held while the operating point is found, which selects the state
            loop_nets = {net for loop in self.behaviour.loops for net in loop.nets}
            hold = []
            for net in sorted(loop_nets):
                node = self.circuit.nodes.get(net)
                value = config.values.get(net)
                if node is None or value not in (0, 1):
                    raise HeldaError(f"{self.circuit.name}: loop net {net} has no node or no value in state {levels}")
                hold.append(f".ic v(X1.{node})={value * vdd:g}")
            held = self.runner.run(transient_run(levels, hold, nets))

            # then every net starts from there and the state is solved free, as the held point keeps the
            # loop nets exactly at the rails and the stack nodes away from their balance
            nodesets = [f".nodeset v(X1.{self.circuit.nodes[n]})={held.values[f'net_{i}']:.9g}"
                        for i, n in enumerate(nets)]
            quiet = self.runner.run(transient_run(levels, nodesets))
            if off_state(quiet, levels):
                raise HeldaError(f"{self.circuit.name}: the quiescent transient of state {levels} settles with "
                                 f"{off_state(quiet, levels)} ({quiet.folder})")
            where = f"{self.circuit.name}: state {levels}"
            quiescent = source_power(quiet.values, "quiescent_current", "input_quiescent", held_levels, vdd,
                                     f"{where}, quiescent power ({quiet.folder})")
            default = source_power(quiet.values, "default_current", "input_default", held_levels, vdd,
                                   f"{where}, operating point at the default abstol ({quiet.folder})")

            point, abstol = operating_point(self.runner, lambda tolerance: operating_run(levels, nodesets, tolerance),
                                            lambda result: off_state(result, levels), where)
            power = source_power(point.values, "supply_current", "input_current", held_levels, vdd,
                                 f"{where}, leakage ({point.folder})")
            names = [name for name, _ in key]
            when = Expr.from_minterms(names, [levels]).to_liberty()
            with self.lock:
                self.state_quiescent[key] = quiescent
                self.leakage_states.append({"when": when, "leakage_pw": power, "abstol": abstol,
                                            "default_abstol_pw": default, "quiescent_pw": quiescent})
            return when, power

        results = self._parallel(one, sorted(states.items()))
        average = sum(v for _, v in results) / len(results)
        return results + [(None, average)]

    def quiescent_mean(self) -> float:
        """The mean quiescent power (pW) of the leakage states, the leakage that an arc's energy run draws."""
        if not self.state_quiescent:
            raise HeldaError(f"{self.circuit.name}: no quiescent power was measured")
        return sum(self.state_quiescent.values()) / len(self.state_quiescent)

    def _parallel(self, function, items):
        return self.runner.map(function, items, self.workers)

    # the whole cell

    def constraint_timings(self, constraint_arcs: list[Arc]) -> list[tuple[Arc, list[TimingGroup]]]:
        """The timing groups of each constraint arc: the largest group of each edge without a when, then
        each group under its own when where the groups of an edge stay apart."""
        self._parallel(self.merge_constraint, constraint_arcs)
        jobs = []
        for arc in constraint_arcs:
            for edge in sorted(arc.sequences):
                if (arc.key, edge) in self.split:
                    jobs += [(arc, edge, group, group_when(arc, edge, group)) for group in range(len(arc.groups(edge)))]
                else:
                    jobs.append((arc, edge, None, None))
        if self.progress is not None and self.split:
            self.progress.expect(self.circuit.name, self.table_count())
        records = dict(zip([(id(job[0]), job[1], job[2]) for job in jobs],
                           self._parallel(lambda job: self.constraint_table(*job), jobs)))

        def written(arc, record):
            template = self.pulse_template.name if arc.mode == "mpw" else self.constraint_template.name
            values = [[row[0] for row in record.values]] if arc.mode == "mpw" else record.values
            return Table(template, record.index_1, record.index_2, values)

        result = []
        for arc in constraint_arcs:
            tables, split = {}, {}
            for edge in sorted(arc.sequences):
                if (arc.key, edge) in self.split:
                    groups = range(len(arc.groups(edge)))
                    tables[f"{edge}_constraint"] = worst_table([written(arc, records[(id(arc), edge, group)])
                                                                for group in groups])
                    for group in groups:
                        split.setdefault(group_when(arc, edge, group), {})[f"{edge}_constraint"] = \
                            written(arc, records[(id(arc), edge, group)])
                else:
                    tables[f"{edge}_constraint"] = written(arc, records[(id(arc), edge, None)])
            when = arc.when.to_liberty() if arc.when is not None else None
            timings = [TimingGroup(arc.related_pin, arc.timing_type, None, when, tables)]
            timings += [TimingGroup(arc.related_pin, arc.timing_type, None, text, group_tables)
                        for text, group_tables in sorted(split.items())]
            result.append((arc, timings))
        return result

    def delay_timings(self, arc: Arc, leakage_pw: float) -> tuple[list[TimingGroup], PowerGroup]:
        """The timing groups of a delay arc: the slowest group of each edge without a when, then each
        group that stays apart under its own when, and the internal power of the first."""
        for edge in sorted(arc.sequences):
            self.merge_groups(arc, edge)
        tables = self.delay_tables(arc)
        when = arc.when.to_liberty() if arc.when is not None else None
        timings = [TimingGroup(arc.related_pin, arc.timing_type, arc.timing_sense, when, tables)]
        power = PowerGroup(arc.related_pin, when, self.power_tables(arc, leakage_pw))

        split: dict[str, dict[str, Table]] = {}
        for edge in sorted(arc.sequences):
            if (arc.key, edge) not in self.split:
                continue
            chosen = self.group_index(arc, edge, None)
            names = (f"cell_{edge}", f"{edge}_transition")
            for group in range(len(arc.groups(edge))):
                text = group_when(arc, edge, group)
                if group == chosen:
                    found = {name: tables[name] for name in names}
                else:
                    found = self.delay_tables(arc, [edge], group, text)
                split.setdefault(text, {}).update(found)
            for name in names:
                tables[name] = worst_table([group_tables[name] for group_tables in split.values()
                                            if name in group_tables])
        for text, group_tables in sorted(split.items()):
            timings.append(TimingGroup(arc.related_pin, arc.timing_type, arc.timing_sense, text, group_tables))
        return timings, power

    def run(self) -> CellModel:
        circuit, behaviour = self.circuit, self.behaviour
        delay_arcs = [a for a in self.arcs if a.timing_sense is not None]
        constraint_arcs = [a for a in self.arcs if a.timing_sense is None]

        leakage = self.leakage()
        quiescent = self.quiescent_mean()

        pins = {p: PinModel(p, "input") for p in circuit.inputs}
        gate = behaviour.kind == "clock_gate"
        for output in circuit.outputs:
            text = behaviour.functions[output].to_liberty()
            pins[output] = (PinModel(output, "output", state_function=text) if gate
                            else PinModel(output, "output", function=text))
        pins[behaviour.clock].clock = True
        for pin, role in behaviour.gate_pins.items():
            pins[pin].clock_gate = role
        for pin, figures in self.capacitances().items():
            pins[pin].rise_capacitance, pins[pin].rise_capacitance_range = figures["rise"]
            pins[pin].fall_capacitance, pins[pin].fall_capacitance_range = figures["fall"]
            pins[pin].capacitance = max(figures["rise"][0], figures["fall"][0])
        for pin, groups in self.pin_power().items():
            pins[pin].power.extend(groups)

        for arc in delay_arcs:
            timings, power = self.delay_timings(arc, quiescent)
            pins[arc.pin].timings.extend(timings)
            pins[arc.pin].power.append(power)

        for arc, timings in self.constraint_timings(constraint_arcs):
            pins[arc.pin].timings.extend(timings)

        area = kitlib.cell_area(kit_paths().lef, circuit.name)
        written = [pins[p] for p in circuit.inputs + circuit.outputs]
        if gate:
            written.append(PinModel(INTERNAL_STATE, "internal", internal_node=INTERNAL_STATE))
        return CellModel(circuit.name, area, written, behaviour.state, leakage, clock_gating=behaviour.gating or None)


def characterise(config, build: Path, workers: int | None = None, only: str | None = None) -> list[Path]:
    kit = kit_paths(config.kit)
    workers = workers or config.workers or available_cores()
    written = []
    for corner in config.corners:
        if only and corner.name != only:
            continue
        interrupt.check()
        started = time.time()
        header = kitlib.read_header(kit.liberty(corner.process))
        model_file = kit.model(corner.process)
        runs_root = fresh_run_folder(build / "runs" / corner.name)
        progress = Progress(corner.name, config.max_runs, len(config.cells))
        runner = Runner(runs_root, kit.osdi, workers=workers, store=build / "reuse" / corner.name,
                        progress=progress)
        budget = Budget(runner, config.max_runs)
        resistance = switch_resistance(corner, model_file, kit.osdi, build / "devices")
        circuits = read_cells(config.netlist_file(kit), config.cells)

        def prepare(cell):
            circuit = circuits[cell]
            behaviour = recognise(circuit, resistance)
            arcs = discover(behaviour)
            solver, dropped, screen_runs = None, [], 0
            if config.solver:
                solver = SolverRunner(circuit, corner.process, kit.osdi, build / "devices", pool=processes)
                screened = screen(behaviour, arcs, solver, model_file, corner, header.thresholds)
                arcs = screened.arcs
                dropped = [f"{arc.pin} {arc.related_pin} {arc.timing_type}: {why}" for arc, why in screened.dropped]
                screen_runs = screened.runs
            return circuit, behaviour, arcs, solver, dropped, screen_runs

        def one(cell):
            circuit, behaviour, arcs, solver, dropped, screen_runs = prepared[cell]
            job = CellJob(circuit, behaviour, arcs, corner, model_file, header, runner, budget,
                          config.seed, config.unseen_per_table, config.refine, workers, solver, progress)
            progress.expect(circuit.name, job.table_count())
            model = job.run()
            selected = None if config.arcs is None else [label for arc in arcs for label in arc_edges(arc)]
            return CellResult(circuit.name, model if not job.misses else None, job.tables, job.misses,
                              dropped, screen_runs, job.capacitance_states, job.pin_energy_states, selected,
                              job.merges, sorted(job.leakage_states, key=lambda state: state["when"]))

        # cells run side by side, because each keeps only a few searches busy at a time
        with solver_pool(workers) as processes:
            try:
                # every cell is recognised and screened before any runs, because an arcs entry may name any cell
                prepared = dict(zip(config.cells, runner.map(prepare, config.cells, len(config.cells))))
                if config.arcs is not None:
                    chosen = select_arcs({cell: prepared[cell][2] for cell in config.cells}, config.arcs,
                                         f"{config.path} at {corner.name}",
                                         "discovered and screened" if config.solver else "discovered")
                    prepared = {cell: (*prepared[cell][:2], chosen[cell], *prepared[cell][3:]) for cell in config.cells}
                results: list[CellResult] = runner.map(one, config.cells, len(config.cells))
            finally:
                progress.finish()

        interrupt.check()
        kept = [r.model for r in results if r.model is not None]
        lib_path = build / "lib" / corner.name / f"{config.library}_{corner.name}.lib"
        if kept:
            comment = (f"generated by helda characterise {shown(config.path)} (corner {corner.name}) from "
                       f"ngspice runs of {config.netlist_file(kit).name}; make samples copies the CI sample to "
                       "samples/ and make library-reports the library to samples/library/")
            if config.arcs is not None:
                comment += "; partial, with only the arcs that its arcs key names"
            write_library(lib_path, name=f"{config.library}_{corner.name}", header=header, corner=corner,
                          cells=kept, comment=comment)
            written.append(lib_path)
            interrupt.wrote(lib_path)
        from helda.characterise.report import write_reports
        write_reports(build / "reports", config, corner, results, runs_root, time.time() - started, workers)
        interrupt.wrote(f"the {corner.name} reports in {build / 'reports'}")
    return written
