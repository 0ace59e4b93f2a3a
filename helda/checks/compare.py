import json
import math
from dataclasses import dataclass
from pathlib import Path

from helda import interrupt
from helda.characterise.constraint import search
from helda.characterise.flow import (
    CONSTRAINT_MERGE_PS, MERGE_PCT, PULSE_LEAST_PS, RELAXED_PS, coarse_bracket, group_when)
from helda.config import shown
from helda.files import read_text, writable, write_text
from helda.kit import read_arcs
from helda.model import HeldaError
from helda.netlist import kit_paths, read_cells
from helda.recognition.arcs import discover
from helda.recognition.logic import Expr
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

WRITTEN_CORNER = "tt"

PULSE_BY_DATA = ("the kit splits the pulse width by {split}; HELDA times each pulse level in every state "
                 "that the pulse can change and writes the worst as one group without when, because pulse widths "
                 "are not yet grouped by side inputs")
ENABLE_ALONE = ("HELDA times ENA and SE each with the other enable low, the only state in which it reaches the "
                "latch, and writes no when, as on a latch's data arc")
GROUPS_RUN = "the flow runs every side-input group in ngspice at the four corner entries of the table"

# why the kit's groups differ from the discovered ones, by kind of cell and the kit's timing_type
REASONS = {
    ("ff", "min_pulse_width"): PULSE_BY_DATA,
    ("latch", "min_pulse_width"): PULSE_BY_DATA,
    ("clock_gate", "min_pulse_width"): "the kit splits the pulse width by the enables; HELDA times each pulse "
                                       "level in every state where the pulse changes the enable latch or is "
                                       "passed on to GCLK and writes the worst as one group without when, "
                                       "because pulse widths are not yet grouped by side inputs",
    ("clock_gate", "combinational_fall"): "the kit splits the fall of GCLK by !ENA * !SE, a second "
                                          "switching-path group, which the flow runs in ngspice at the four "
                                          "corner entries of the table beside the enabled fall. The two are "
                                          "merged when they agree within 2% and the slower is characterised, "
                                          "so the fall is written without when",
    ("clock_gate", "setup_rising"): ENABLE_ALONE,
    ("clock_gate", "hold_rising"): ENABLE_ALONE,
}


def _key(pin, related, timing_type, sense):
    return (pin, related, timing_type, sense or "-")


def _group_key(group):
    """The key of a discovered arc or of a timing group read from Liberty."""
    return _key(group.pin, group.related_pin, getattr(group, "base_type", group.timing_type), group.timing_sense)


def _when(text):
    return Expr.parse(text) if text else None


def _group_when(circuit, group):
    if isinstance(group.when, Expr) or group.when is None:
        return group.when
    try:
        return _when(group.when)
    except HeldaError as error:
        raise HeldaError(f"{circuit.name} pin {group.pin} timing group of {group.related_pin} {group.timing_type}: "
                         f"when {group.when!r} does not parse ({error})") from None


def _listed(items) -> str:
    items = list(items)
    return " and ".join(items) if len(items) < 3 else ", ".join(items[:-1]) + " and " + items[-1]


def _sentence(text: str) -> str:
    return text[:1].upper() + text[1:]


def _kit_reason(behaviour, timing_type):
    reason = REASONS.get((behaviour.kind, timing_type))
    if reason == PULSE_BY_DATA:
        pins = sorted(behaviour.data.support()) if behaviour.data is not None else []
        reason = reason.format(split=f"the level of {pins[0]}" if len(pins) == 1 else "the next state")
    return reason


def group_reason(behaviour, arc, timing_type, written=None) -> str:
    """Why HELDA's groups of an arc differ from the kit's: the side-input groups that discovery found,
    merged or kept apart in ngspice as the written library shows, or else the kit's own split."""
    grouped = [edge for edge in sorted(arc.sequences) if arc.grouped(edge)] if arc is not None else []
    if not grouped:
        return _kit_reason(behaviour, timing_type) or "discovery finds one switching-path group"

    written = [] if written is None else written
    whens = sorted({group.when for group in written if group.when})
    split = [edge for edge in grouped if any(edge in group.edges for group in written if group.when)]
    merged = [edge for edge in grouped if edge not in split]
    if not split and _kit_reason(behaviour, timing_type):
        return _kit_reason(behaviour, timing_type)

    delay = arc.timing_sense is not None
    margin = f"{MERGE_PCT:g}%" if delay else f"{MERGE_PCT:g}% or {CONSTRAINT_MERGE_PS:g} ps (whichever is larger)"
    largest = "slowest" if delay else "largest"
    if not written:
        return (f"{GROUPS_RUN}, merges the groups of an edge when they agree within {margin} and writes the "
                f"{largest} without when, or else keeps them apart and writes each with its own when")
    sentences = [GROUPS_RUN]
    if merged:
        sentences.append(f"The {_listed(merged)} groups agree within {margin} and are merged, so the {largest} "
                         "is written without when")
    if split:
        sentences.append(f"The {_listed(split)} groups differ by more than {margin} and are kept apart, each "
                         f"written with its own when ({', '.join(whens)}) beside the {largest} without when")
    return ". ".join(sentences)


def compare_cell(circuit, behaviour, kit_arcs, written=None):
    """Rows of (HELDA group, kit group, result). HELDA's groups are those of the written library where
    it is given, else the discovered arcs."""
    discovered = discover(behaviour)
    arcs = {_group_key(arc): arc for arc in discovered}
    ours = discovered if written is None else written
    by_key = {}
    for group in ours:
        by_key.setdefault(_group_key(group), []).append(group)

    def reason(key, timing_type):
        return group_reason(behaviour, arcs.get(key), timing_type, None if written is None else by_key.get(key, []))

    rows = []
    matched = set()
    for group in ours:
        key = _group_key(group)
        when = _group_when(circuit, group)
        candidates = [k for k in kit_arcs if _group_key(k) == key]
        exact = [k for k in candidates if _group_when(circuit, k) == when]
        if exact:
            matched.update(exact)
            edges = set(getattr(group, "edges", ())) or set(exact[0].edges)
            if edges == set(exact[0].edges):
                rows.append((group, exact[0], "same"))
            else:
                rows.append((group, exact[0], f"same when, but HELDA times only the {_listed(sorted(edges))} under "
                                              f"it. {_sentence(reason(key, group.timing_type))}"))
        elif candidates and when is None:
            matched.update(candidates)
            whens = ", ".join(sorted(k.when or "-" for k in candidates))
            rows.append((group, None, f"kit splits by when ({whens}); {reason(key, group.timing_type)}"))
        elif candidates:
            rows.append((group, None, "the kit writes no group under this when. " +
                         _sentence(reason(key, group.timing_type))))
        else:
            rows.append((group, None, "not in the kit"))

    # a kit group left over beside a HELDA group of the same pins is a split by when
    for kit_arc in kit_arcs:
        if kit_arc in matched:
            continue
        key = _group_key(kit_arc)
        if key in by_key:
            result = reason(key, kit_arc.timing_type)
        elif key in arcs:
            result = "discovered but not written"
        else:
            result = "not discovered"
        rows.append((None, kit_arc, result))
    return rows


def timed_edges(arcs) -> set[tuple[str, str, str, str]]:
    return set().union(*(arc.timed for arc in arcs))


def missing_edges(kit_arcs, written_arcs) -> list[tuple[str, str, str, str]]:
    """Edges that the kit times and the written library does not, whatever the when of either."""
    return sorted(timed_edges(kit_arcs) - timed_edges(written_arcs))


def arc_fields(ours, theirs, result) -> tuple[str, ...]:
    """One row of the arc report: pin, related_pin, timing_type, timing_sense, both whens and the result."""
    source = ours or theirs
    sense = (ours.timing_sense if ours else theirs.timing_sense) or "-"
    if ours is None:
        ours_when = "(absent)"
    elif isinstance(ours.when, Expr):
        ours_when = ours.when.to_liberty()
    else:
        ours_when = ours.when or "-"
    kit_when = (theirs.when or "-") if theirs else ("see result" if result.startswith("kit splits by when")
                                                    else "(absent)")
    return source.pin, source.related_pin, source.timing_type, sense, ours_when, kit_when, result


def edge_text(edge: tuple[str, str, str, str]) -> str:
    return " ".join(edge)


def arcs_text(command: str, netlist: str, liberty: str, written: str, cells: dict[str, list[tuple[str, ...]]],
              edges: dict[str, tuple[int, list[tuple]]]) -> str:
    lines = ["# Arcs found from the netlist against the kit Liberty", "",
             f"Made by `{command}`. Discovery read only `{netlist}`, and the kit's `{liberty}` was read afterwards "
             "for this comparison. Arcs are matched on pin, related_pin, timing_type, timing_sense and `when` "
             "(compared as truth tables), and each difference is listed with its reason.", "",
             "Every edge that the kit times (pin, related_pin, timing_type and the edge of the output or "
             f"constrained pin) must be timed by the written library `{written}`, whatever the `when` of either "
             "group. A `combinational` group and a `combinational_rise` and `combinational_fall` pair of the "
             "same pins time the same edges.", "",
             "| cell | edges timed by the kit | timed by the written library | missing |", "|---|---|---|---|"]
    for cell, (count, missing) in sorted(edges.items()):
        absent = ", ".join(f"`{edge_text(edge)}`" for edge in sorted(missing)) or "none"
        lines.append(f"| {cell} | {count} | {count - len(missing)} | {absent} |")
    lines.append("")
    for cell, rows in sorted(cells.items()):
        lines += [f"## {cell}", "",
                  "| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |",
                  "|---|---|---|---|---|---|---|"]
        for fields in sorted(rows):
            lines.append("| " + " | ".join(fields) + " |")
        lines.append("")
    return "\n".join(lines)


def written_library(config, build: Path) -> Path:
    path = Path(build) / "lib" / WRITTEN_CORNER / f"{config.library}_{WRITTEN_CORNER}.lib"
    if not path.is_file():
        raise HeldaError(f"written library not found: {path} (helda characterise {shown(config.path)} writes it "
                         f"for the {WRITTEN_CORNER} corner)")
    return path


def arcs_report(config, out: Path, build: Path) -> tuple[Path, dict[str, list[tuple]]]:
    """Writes the arc report and returns, by cell, the kit's edges that the written library lacks."""
    kit = kit_paths(config.kit)
    liberty = kit.liberty("TT")
    written = written_library(config, build)
    circuits = read_cells(config.netlist_file(kit), config.cells)
    cells, edges = {}, {}
    for cell in config.cells:
        circuit = circuits[cell]
        behaviour = recognise(circuit, stored_resistance("TT", build))
        kit_arcs = read_arcs(liberty, circuit.name)
        if not timed_edges(kit_arcs):
            raise HeldaError(f"{liberty}: the kit times no edge of {circuit.name}, so there is nothing to compare")
        written_arcs = read_arcs(written, circuit.name)
        rows = compare_cell(circuit, behaviour, kit_arcs, written_arcs)
        cells[circuit.name] = [arc_fields(*row) for row in rows]
        edges[circuit.name] = (len(timed_edges(kit_arcs)), missing_edges(kit_arcs, written_arcs))
    text = arcs_text(f"helda compare {shown(config.path)}", config.netlist_file(kit).name, liberty.name,
                     written.name, cells, edges)
    path = write_text(out, text, "arc report")
    return path, {cell: missing for cell, (_, missing) in edges.items() if missing}


# solver against ngspice

DELAY_SHARE_PCT = 5.0
DELAY_FLOOR_PS = 2.0
CONSTRAINT_BOUND_PS = 3.0
SCREEN_MEASURES = ("delay", "slew", "final")


@dataclass
class SolverRow:
    cell: str
    table: str                        # QN CLK rising_edge cell_fall
    quantity: str                     # delay, slew, setup, hold or pulse
    x1: float
    x2: float | None                  # None on a one-axis table
    ngspice: float                    # ps
    solver: float
    run: str                          # what made the ngspice figure
    error: float = 0.0
    bound: float = 0.0
    ok: bool = True


def solver_verdict(quantity: str, solver: float, ngspice: float) -> tuple[float, float, bool]:
    """Error of a solver figure against ngspice, its bound, and whether it holds."""
    for name, value in (("solver", solver), ("ngspice", ngspice)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeldaError(f"solver comparison: the {name} {quantity} {value!r} is not a number")
    if quantity in ("delay", "slew"):
        bound = max(DELAY_SHARE_PCT / 100 * abs(ngspice), DELAY_FLOOR_PS)
    elif quantity in ("setup", "hold", "pulse"):
        bound = CONSTRAINT_BOUND_PS
    else:
        raise HeldaError(f"solver comparison has no bound for {quantity!r}")
    error = abs(solver - ngspice)
    return error, bound, error <= bound


def worst_row(rows: list[SolverRow]) -> SolverRow:
    """The row that uses the largest share of its bound."""
    if not rows:
        raise HeldaError("solver comparison has no rows")
    return max(rows, key=lambda row: row.error / row.bound)


def table_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """The four corner entries and the middle entry of a table."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise HeldaError("a table with fewer than two points on an axis has no corners to compare")
    middle_1, middle_2 = index_1[len(index_1) // 2], index_2[len(index_2) // 2]
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]),
            (index_1[-1], index_2[-1]), (middle_1, middle_2)]


def axis_points(index: list[float]) -> list[float]:
    """The first, middle and last entry of a one-axis table."""
    if len(index) < 2:
        raise HeldaError("a table with fewer than two points has no ends to compare")
    return [index[0], index[len(index) // 2], index[-1]]


def _entry(table: dict, x1: float, x2: float | None) -> float:
    try:
        i = table["index_1"].index(x1)
        j = 0 if x2 is None and table["index_2"] is None else table["index_2"].index(x2)
        value = table["values"][i][j]
    except (KeyError, ValueError, IndexError, TypeError, AttributeError):
        raise HeldaError(f"table {table.get('name')} of the characterisation summary has no entry "
                         f"at ({x1:g}, {x2})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeldaError(f"table {table.get('name')} holds {value!r} at ({x1:g}, {x2})")
    return float(value)


def read_summary(path: Path) -> dict:
    if not Path(path).exists():
        raise HeldaError(f"{path} is missing; run helda characterise first")
    try:
        summary = json.loads(read_text(path, "characterisation summary", errors="replace"))
    except ValueError as error:
        raise HeldaError(f"{path} is not JSON: {error}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("cells"), dict):
        raise HeldaError(f"{path} has no cells")
    return summary


def summary_tables(summary: dict, cell: str, path: Path) -> dict[str, dict]:
    """The tables of one cell in the characterisation summary, by name."""
    entry = summary["cells"].get(cell)
    if entry is None:
        raise HeldaError(f"{cell} is not in {path}")
    tables = entry.get("tables") if isinstance(entry, dict) else None
    if not isinstance(tables, list):
        raise HeldaError(f"{path}: {cell} has no list of tables")
    found = {}
    for number, table in enumerate(tables, 1):
        axes = (table.get("index_1"), table.get("index_2")) if isinstance(table, dict) else (None, None)
        if not (isinstance(table, dict) and isinstance(table.get("name"), str)
                and all(axis is None or _numbers(axis) for axis in axes) and axes[0] is not None
                and isinstance(table.get("values"), list)):
            raise HeldaError(f"{path}: table {number} of {cell} lacks a name, a numeric index_1 or its values")
        found[table["name"]] = table
    return found


def _numbers(values) -> bool:
    return isinstance(values, list) and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)


def summary_merges(summary: dict, cell: str, path: Path) -> list:
    """The side-input merges of one cell in the characterisation summary; a summary from before
    grouped arcs has none."""
    merges = summary["cells"][cell].get("merges", [])
    if not isinstance(merges, list) or not all(isinstance(merge, dict) for merge in merges):
        raise HeldaError(f"{path}: the merges of {cell} are not a list of records")
    return merges


@dataclass
class PlannedTable:
    arc: object
    edge: str
    group: int | None                 # side-input group; None where the entry is the worst over all states
    label: str                        # QN CLK rising_edge, with " when WHEN" for a group split by when
    table: str | None = None          # the summary's constraint table; delay rows are run afresh


def held_group(arc, edge: str, merges: list, cell: str, path: Path) -> int | None:
    """The group that the table without when holds: the slowest or largest of the merge record, the
    only group of an edge, or None for a constraint whose entry is the worst over states."""
    count = len(arc.groups(edge))
    if arc.timing_sense is not None and count == 1:
        return 0
    if arc.timing_sense is None and not arc.grouped(edge):
        return None
    label = f"{arc.pin} {arc.related_pin} {arc.timing_type} {edge}"
    records = [merge for merge in merges if merge.get("arc") == label]
    if len(records) != 1:
        raise HeldaError(f"{path}: {cell} has {len(records) or 'no'} merge records of {label}, so the group "
                         "that its table holds is not known")
    slowest, groups = records[0].get("slowest"), records[0].get("groups")
    if (isinstance(slowest, bool) or not isinstance(slowest, int) or not isinstance(groups, list)
            or len(groups) != count or not 0 <= slowest < count):
        raise HeldaError(f"{path}: the merge record of {cell} {label} does not name one of its {count} groups")
    return slowest


def _named_group(arc, edge: str, text: str, name: str, cell: str, path: Path) -> int:
    if not arc.grouped(edge):
        raise HeldaError(f"{path}: {cell} table {name} has a when, but {arc.pin} {arc.related_pin} "
                         f"{arc.timing_type} {edge} has no side-input groups")
    try:
        when = Expr.parse(text)
    except HeldaError as error:
        raise HeldaError(f"{path}: {cell} table {name}: {error}") from None
    found = [group for group in range(len(arc.groups(edge))) if Expr.parse(group_when(arc, edge, group)) == when]
    if not found:
        raise HeldaError(f"{path}: {cell} table {name} names no side-input group of {arc.pin} {arc.related_pin} "
                         f"{arc.timing_type} {edge}")
    return found[0]


def split_tables(arc, edge: str, suffixes: tuple[str, ...], tables: dict, cell: str, path: Path) -> dict[int, str]:
    """The groups of an edge that the summary holds under their own when, with the when of each."""
    opening = f"{arc.pin} {arc.related_pin} {arc.timing_type} when "
    found: dict[int, str] = {}
    for name in sorted(tables):
        if not (name.startswith(opening) and name.endswith(f" {suffixes[0]}")):
            continue
        text = name[len(opening):-len(suffixes[0]) - 1]
        group = _named_group(arc, edge, text, name, cell, path)
        if group in found:
            raise HeldaError(f"{path}: {cell} tables under when {found[group]} and when {text} are both "
                             f"group {group + 1} of {arc.pin} {arc.related_pin} {arc.timing_type} {edge}")
        for suffix in suffixes[1:]:
            if f"{opening}{text} {suffix}" not in tables:
                raise HeldaError(f"{path}: {cell} has {name} but no {opening}{text} {suffix}")
        found[group] = text
    return found


def solver_plan(arcs, tables: dict, merges: list, cell: str, path: Path) -> list[PlannedTable]:
    """Every table of a cell to compare, each with the group that it holds. A table of the summary
    that no discovered group accounts for fails, so that none is passed over."""
    plan, used = [], set()
    for arc in arcs:
        label = f"{arc.pin} {arc.related_pin} {arc.timing_type}"
        delay = arc.timing_sense is not None
        for edge in sorted(arc.sequences):
            suffixes = (f"cell_{edge}", f"{edge}_transition") if delay else (f"{edge}_constraint",)
            split = split_tables(arc, edge, suffixes, tables, cell, path)
            held = held_group(arc, edge, merges, cell, path)
            plain = f"{label} {suffixes[0]}"
            used |= {f"{label} {suffix}" for suffix in suffixes}
            used |= {f"{label} when {text} {suffix}" for text in split.values() for suffix in suffixes}

            # a split edge needs a table for every group, the held one under its when or without
            if split:
                covered = set(split) | ({held} if delay or plain in tables else set())
                lacking = [str(group + 1) for group in range(len(arc.groups(edge))) if group not in covered]
                if lacking:
                    raise HeldaError(f"{path}: {cell} {label} {edge} is split by when, but group "
                                     f"{', '.join(lacking)} has no table")
            if delay or plain in tables:
                plan.append(PlannedTable(arc, edge, held, label, None if delay else plain))
            elif not split:
                raise HeldaError(f"{path} has no table {cell} {plain}")
            for group, text in sorted(split.items()):
                named = f"{label} when {text}"
                plan.append(PlannedTable(arc, edge, group, named, None if delay else f"{named} {suffixes[0]}"))

    left = sorted(set(tables) - used)
    if left:
        raise HeldaError(f"{path}: {cell} table {left[0]} matches no discovered arc or group, so it cannot "
                         "be compared")
    return plan


def solver_rows(config, cells: list[str], build: Path, workers: int | None = None) -> tuple[list[SolverRow], str]:
    from concurrent.futures import ThreadPoolExecutor

    from helda.characterise.flow import Budget, CellJob
    from helda.spice.runner import Runner, available_cores
    from helda.kit import read_header
    from helda.solver.transient import SolverRunner, solver_pool

    kit = kit_paths(config.kit)
    corner = config.corners[0]
    summary_path = build / "reports" / f"characterise_{corner.name}.json"
    summary = read_summary(summary_path)
    made_by = f"helda characterise {summary.get('config', shown(config.path))}"
    header = read_header(kit.liberty(corner.process))
    model_file = kit.model(corner.process)
    workers = workers or available_cores()
    runs_root = build / "compare" / corner.name
    runner = Runner(runs_root, kit.osdi, workers=workers)
    circuits = read_cells(config.netlist_file(kit), cells)
    template = header.templates["delay_template_7x7"]

    rows: list[SolverRow] = []
    with solver_pool(workers) as pool, \
            ThreadPoolExecutor(max_workers=workers) as threads:
        jobs = []
        for cell in cells:
            circuit = circuits[cell]
            tables = summary_tables(summary, circuit.name, summary_path)
            behaviour = recognise(circuit, stored_resistance(corner.process, build))
            solver = SolverRunner(circuit, corner.process, kit.osdi, build / "devices", pool=pool)
            job = CellJob(circuit, behaviour, [], corner, model_file, header, runner, Budget(runner, 10 ** 9),
                          config.seed, 0, False, workers, solver)

            plan = solver_plan(discover(behaviour), tables, summary_merges(summary, circuit.name, summary_path),
                               circuit.name, summary_path)

            # delay runs are named here in a fixed order, as job.name counts in whichever thread comes first
            number = 0
            for item in plan:
                arc, edge = item.arc, item.edge
                if item.table is None:
                    for x1, x2 in table_points(template.indices[0], template.indices[1]):
                        number += 1
                        run_name = f"{circuit.name}_solver_{edge}_{number:05d}"
                        jobs.append(threads.submit(_delay_rows, job, arc, edge, item.group, item.label, x1, x2,
                                                   run_name))
                    continue
                table = tables[item.table]
                if arc.mode == "mpw":
                    quantity = "pulse"
                    points = [(x1, None) for x1 in axis_points(table["index_1"])]
                else:
                    quantity = "setup" if arc.timing_type.startswith("setup") else "hold"
                    points = table_points(table["index_1"], table["index_2"])
                for x1, x2 in points:
                    ngspice = _entry(table, x1, x2)
                    jobs.append(threads.submit(_constraint_row, job, arc, edge, item.group, item.table, quantity,
                                               x1, x2, ngspice, f"table entry, {made_by}"))
        for future in jobs:
            rows += future.result()
    for row in rows:
        row.error, row.bound, row.ok = solver_verdict(row.quantity, row.solver, row.ngspice)
    return rows, made_by


def row_order(row: SolverRow) -> tuple:
    return row.cell, row.table, row.quantity, row.x1, -math.inf if row.x2 is None else row.x2


def _delay_rows(job, arc, edge, group, label, slew, load, name) -> list[SolverRow]:
    from helda.characterise.flow import expected_delay

    built = job.build(arc.groups(edge)[group], slew_ps=slew, load_ff=load, kind="delay", measures=SCREEN_MEASURES,
                      expected_delay_ps=expected_delay(slew, load, job.corner.vdd))
    by_ngspice = built.read(job.runner.run(built.request(name)))
    by_solver = built.read(job.solver.run(built.request(name)))
    rows = []
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        value = {"delay": (by_ngspice.delay_ps, by_solver.delay_ps), "slew": (by_ngspice.slew_ps, by_solver.slew_ps)}
        ngspice, solver = value[quantity]
        if ngspice is None or solver is None:
            raise HeldaError(f"{job.circuit.name} {label} {edge} at ({slew:g}, {load:g}): the output did not "
                             f"switch in {'ngspice' if ngspice is None else 'the solver'}")
        rows.append(SolverRow(job.circuit.name, f"{label} {table}", quantity, slew, load, ngspice, solver,
                              f"run {name}"))
    return rows


def _constraint_row(job, arc, edge, group, name, quantity, x1, x2, ngspice, run) -> list[SolverRow]:
    solver = solver_entry(job, arc, edge, group, x1, 0.0 if x2 is None else x2)
    return [SolverRow(job.circuit.name, name, quantity, x1, x2, ngspice, solver, run)]


def solver_entry(job, arc, edge: str, group: int | None, x1: float, x2: float) -> float:
    """One constraint entry of one side-input group searched in the solver alone; without a group the
    entry holds in every state, as in the flow."""
    if group is None:
        return job.solver_entry(arc, edge, x1, x2)[0]
    pulse = arc.mode == "mpw"
    probe = job.entry_probe(job.probers(arc, edge, job.solver, group), pulse, x1, x2, counted=False)
    entry = (f"{job.circuit.name} {arc.pin} {arc.related_pin} {arc.timing_type} {edge} group {group + 1} "
             f"at ({x1:g}, {x2:g}) in the solver")
    low, high, _ = coarse_bracket(probe, PULSE_LEAST_PS if pulse else -RELAXED_PS / 2, RELAXED_PS, entry)
    return search(probe, low, high, entry=entry).offset


def solver_report(config, cells: list[str], build: Path, out: Path, workers: int | None = None) -> tuple[Path, list]:
    writable(out, "solver report")
    rows, made_by = solver_rows(config, cells, build, workers)
    interrupt.check()
    write_text(out, solver_text(config, cells, rows, made_by), "solver report")
    interrupt.wrote(out)
    return out, [row for row in rows if not row.ok]


def solver_text(config, cells: list[str], rows: list[SolverRow], made_by: str) -> str:
    rows = sorted(rows, key=row_order)
    corner = config.corners[0]
    command = f"helda compare solver {' '.join(cells)}"
    lines = ["# Solver against ngspice", "",
             f"Made by `{command}` on {shown(config.path)} at {corner.name}, after `{made_by}`. Each delay and "
             "slew row is one deck run in ngspice and in the solver at the four corner entries and the middle "
             f"entry of the table, and the bound is {DELAY_SHARE_PCT:g}% or {DELAY_FLOOR_PS:g} ps, whichever is "
             "larger. Each setup, hold and pulse-width row is the solver's own search at the same entry against "
             "the entry that ngspice found in the flow (pulse widths at the first, middle and last entry of "
             f"their one axis), and the bound is {CONSTRAINT_BOUND_PS:g} ps. A table written under a `when` is "
             "compared for its own side-input group, and a table without `when` of an edge whose groups were "
             "merged or split for the group that it holds (the slowest or largest in the summary's merge record). "
             f"The ngspice runs of the delay rows are kept under `build/compare/{corner.name}/`.", ""]
    lines += ["| cell | quantity | rows | within bound | worst error | at |", "|---|---|---|---|---|---|"]
    for cell in sorted({row.cell for row in rows}):
        for quantity in ("delay", "slew", "setup", "hold", "pulse"):
            picked = [row for row in rows if row.cell == cell and row.quantity == quantity]
            if not picked:
                continue
            worst = worst_row(picked)
            at = f"{worst.x1:g}" if worst.x2 is None else f"{worst.x1:g}, {worst.x2:g}"
            lines.append(f"| {cell} | {quantity} | {len(picked)} | {sum(r.ok for r in picked)} | "
                         f"{worst.error:.2f} ps of {worst.bound:.2f} | {worst.table} ({at}) |")
    lines += ["", "| cell | table | index_1 | index_2 | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | "
              "verdict | ngspice figure |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.table} | {row.x1:g} | {'-' if row.x2 is None else f'{row.x2:g}'} | {row.ngspice:.2f} | {row.solver:.2f} | "
                     f"{row.error:.2f} | {row.bound:.2f} | {'within' if row.ok else 'MISS'} | {row.run} |")
    lines.append("")
    return "\n".join(lines)
