import json
import math
from dataclasses import dataclass
from pathlib import Path

from helda import interrupt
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

PULSE_BY_DATA = ("the kit splits the pulse width by the level of D; HELDA times each pulse level in every state "
                 "that the pulse can change and writes the worst as one group without when, because pulse widths "
                 "are not yet grouped by side inputs")
ENABLE_ALONE = ("HELDA times ENA and SE each with the other enable low, the only state in which it reaches the "
                "latch, and writes no when, as on a latch's data arc")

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


def _when(text):
    return Expr.parse(text) if text else None


def compare_cell(circuit, behaviour, kit_arcs):
    ours = discover(behaviour)
    rows = []
    matched = set()
    for arc in ours:
        key = _key(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense)
        candidates = [k for k in kit_arcs if _key(k.pin, k.related_pin, k.base_type, k.timing_sense) == key]
        exact = [k for k in candidates if _when(k.when) == arc.when]
        if exact:
            matched.update(exact)
            rows.append((arc, exact[0], "same"))
        elif candidates:
            matched.update(candidates)
            whens = ", ".join(sorted(k.when or "-" for k in candidates))
            rows.append((arc, None, f"kit splits by when ({whens}); " +
                         REASONS.get((behaviour.kind, arc.timing_type), "discovery finds one switching-path group")))
        else:
            rows.append((arc, None, "not in the kit"))

    # a kit group left over beside a discovered arc of the same pins is a split by when
    found = {_key(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in ours}
    for kit_arc in kit_arcs:
        if kit_arc in matched:
            continue
        if _key(kit_arc.pin, kit_arc.related_pin, kit_arc.base_type, kit_arc.timing_sense) in found:
            reason = REASONS.get((behaviour.kind, kit_arc.timing_type), "discovery finds one switching-path group")
        else:
            reason = "not discovered"
        rows.append((None, kit_arc, reason))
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
    ours_when = (ours.when.to_liberty() if ours.when is not None else "-") if ours else "(absent)"
    kit_when = (theirs.when or "-") if theirs else ("(absent)" if result == "not in the kit" else "see result")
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
        rows = compare_cell(circuit, behaviour, kit_arcs)
        cells[circuit.name] = [arc_fields(*row) for row in rows]
        edges[circuit.name] = (len(timed_edges(kit_arcs)), missing_edges(kit_arcs, read_arcs(written, circuit.name)))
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

            # delay runs are named here in a fixed order, as job.name counts in whichever thread comes first
            number = 0
            for arc in discover(behaviour):
                label = f"{arc.pin} {arc.related_pin} {arc.timing_type}"
                for edge in sorted(arc.sequences):
                    if arc.timing_sense is not None:
                        for x1, x2 in table_points(template.indices[0], template.indices[1]):
                            number += 1
                            run_name = f"{circuit.name}_solver_{edge}_{number:05d}"
                            jobs.append(threads.submit(_delay_rows, job, arc, edge, label, x1, x2, run_name))
                    else:
                        name = f"{label} {edge}_constraint"
                        if name not in tables:
                            raise HeldaError(f"{summary_path} has no table {circuit.name} {name}")
                        table = tables[name]
                        if arc.mode == "mpw":
                            quantity = "pulse"
                            points = [(x1, None) for x1 in axis_points(table["index_1"])]
                        else:
                            quantity = "setup" if arc.timing_type.startswith("setup") else "hold"
                            points = table_points(table["index_1"], table["index_2"])
                        for x1, x2 in points:
                            ngspice = _entry(table, x1, x2)
                            jobs.append(threads.submit(_constraint_row, job, arc, edge, name, quantity, x1, x2,
                                                       ngspice, f"table entry, {made_by}"))
        for future in jobs:
            rows += future.result()
    for row in rows:
        row.error, row.bound, row.ok = solver_verdict(row.quantity, row.solver, row.ngspice)
    return rows, made_by


def row_order(row: SolverRow) -> tuple:
    return row.cell, row.table, row.quantity, row.x1, -math.inf if row.x2 is None else row.x2


def _delay_rows(job, arc, edge, label, slew, load, name) -> list[SolverRow]:
    from helda.characterise.flow import expected_delay

    built = job.build(arc.sequences[edge], slew_ps=slew, load_ff=load, kind="delay", measures=SCREEN_MEASURES,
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


def _constraint_row(job, arc, edge, name, quantity, x1, x2, ngspice, run) -> list[SolverRow]:
    solver, _ = job.solver_entry(arc, edge, x1, 0.0 if x2 is None else x2)
    return [SolverRow(job.circuit.name, name, quantity, x1, x2, ngspice, solver, run)]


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
             f"their one axis), and the bound is {CONSTRAINT_BOUND_PS:g} ps. The ngspice runs of the delay rows "
             "are kept under "
             f"`build/compare/{corner.name}/`.", ""]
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
