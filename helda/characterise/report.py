import json
from dataclasses import replace
from pathlib import Path

from helda.config import shown
from helda.spice.runner import read_ledger


def _fmt(value) -> str:
    return "-" if value is None else f"{value:.3g}"


def in_order(results) -> list:
    """Results by cell and their tables by name, since cells and tables finish in any order."""
    return [replace(result, tables=sorted(result.tables, key=lambda table: (table.name, table.kind)),
                    misses=sorted(result.misses))
            for result in sorted(results, key=lambda result: result.name)]


def write_reports(folder: Path, config, corner, results, runs_root: Path, seconds: float, workers: int) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    results = in_order(results)
    rows = read_ledger(runs_root) if (runs_root / "ledger.jsonl").exists() else []
    ledger = [row for row in rows if not row.get("reused")]
    reused = len(rows) - len(ledger)
    attempts = len(ledger)
    reruns = sum(1 for row in ledger if row.get("reruns", 0) > 0)
    cpu = sum(float(row.get("cpu_seconds", 0.0)) for row in ledger)
    counted = [row["points"] for row in ledger
               if isinstance(row.get("points"), int) and not isinstance(row["points"], bool)]
    by_kind: dict[str, list[float]] = {}
    for row in ledger:
        by_kind.setdefault(row["kind"], []).append(float(row.get("cpu_seconds", 0.0)))

    summary = {
        "config": shown(config.path),
        "corner": corner.name,
        "ngspice_runs": attempts,
        "reused_runs": reused,
        "reruns": reruns,
        "cpu_seconds": round(cpu, 1),
        "time_points": sum(counted),
        "runs_with_time_points": len(counted),
        "wall_seconds": round(seconds, 1),
        "workers": workers,
        "arcs_key": None if config.arcs is None else [" ".join(entry) for entry in config.arcs],
        "cells": {},
    }
    for result in results:
        summary["cells"][result.name] = {
            "in_library": result.model is not None,
            "misses": result.misses,
            "dropped_by_solver": result.dropped,
            "screen_runs": result.screen_runs,
            "arcs_kept": result.selected,
            "merges": result.merges,
            "leakage_states": sorted(result.leakage, key=lambda state: state["when"]),
            "capacitance_ff": {pin: {edge: [{"state": state, "value": value} for state, value in listed]
                                     for edge, listed in sorted(edges.items())}
                               for pin, edges in sorted(result.capacitance.items())},
            "pin_energy_fj": {pin: [{"edge": s["edge"], "state": s["label"], "moves_output": s["moves"],
                                     "values": s["energies"]} for s in sorted(listed, key=lambda s: (s["edge"], s["label"]))]
                              for pin, listed in sorted(result.pin_energy.items())},
            "tables": [
                {"name": t.name, "kind": t.kind, "index_1": t.index_1, "index_2": t.index_2, "values": t.values,
                 "added_1": t.added_1, "added_2": t.added_2,
                 "refine_worst_ps": round(t.refine_worst, 3), "runs": t.runs,
                 "fill_runs": t.fill_runs, "bracket_runs": t.bracket_runs, "solver_runs": t.solver_runs,
                 "entries": t.entries,
                 "unseen": [{"x1": u[0], "x2": u[1], "table": u[2], "ngspice": u[3], "error": u[4],
                             "bound": u[5], "ok": u[6]} for u in t.unseen]}
                for t in result.tables],
        }
    (folder / f"characterise_{corner.name}.json").write_text(json.dumps(summary, indent=1) + "\n")

    command = f"helda characterise {shown(config.path)}"
    partial = []
    if config.arcs is not None:
        kept = "; ".join(f"{result.name} ({', '.join(result.selected)})" for result in results if result.selected)
        partial = [f"The library is partial. The arcs key of [characterise] kept only these arcs: {kept}.", ""]
    lines = [f"# Budget of {shown(config.path)} at {corner.name}", "",
             f"Made by `{command}` with {workers} workers.", "", *partial,
             "| figure | value |", "|---|---|",
             f"| ngspice runs started by this command, reruns included | {attempts} |",
             f"| results reused from earlier commands | {reused} |",
             f"| cap of the configuration | {config.max_runs} |",
             f"| runs that needed a rerun | {reruns} |",
             f"| accepted time points of the runs started by this command | {sum(counted)} |",
             f"| ngspice CPU seconds | {cpu:.0f} |",
             f"| wall seconds | {seconds:.0f} |", ""]
    lines += ["| deck kind | runs | median CPU s |", "|---|---|---|"]
    for kind, times in sorted(by_kind.items()):
        ordered = sorted(times)
        lines.append(f"| {kind} | {len(times)} | {ordered[len(ordered) // 2]:.2f} |")
    lines.append("")
    constraint = [t for r in results for t in r.tables if t.entries]
    if constraint:
        entries = sum(t.entries for t in constraint)
        fill = sum(t.fill_runs for t in constraint)
        bracket = sum(t.bracket_runs for t in constraint)
        solver = sum(t.solver_runs for t in constraint)
        source = (f"the solver's estimate ({solver} solver runs)" if config.solver
                  else f"a coarse bisection in ngspice ({bracket} runs)")
        lines += [f"Constraint and pulse-width entries took {(fill + bracket) / entries:.2f} ngspice runs each on "
                  f"average in their first fill ({fill + bracket} runs for {entries} entries). The bracket of "
                  f"each table's first entry came from {source}. Relaxed runs, middles and unseen points are "
                  "not counted here.", ""]
        lines += ["| table | ngspice runs | first fill | first bracket | solver runs |", "|---|---|---|---|---|"]
        for table in constraint:
            lines.append(f"| {table.cell} {table.name} | {table.runs} | {table.fill_runs} | {table.bracket_runs} "
                         f"| {table.solver_runs} |")
        lines.append("")
        screened = [(r.name, r.screen_runs, r.dropped) for r in results]
        lines += ["| cell | solver runs that screened its arcs | arcs dropped by the solver |", "|---|---|---|"]
        for name, runs, dropped in screened:
            lines.append(f"| {name} | {runs} | {'; '.join(dropped) if dropped else 'none'} |")
        lines.append("")
    (folder / f"budget_{corner.name}.md").write_text("\n".join(lines))

    lines = [f"# Accuracy of {shown(config.path)} at {corner.name}", "",
             f"Made by `{command}`. Each table was checked at the geometric middle of every interval "
             f"(delay and slew: interpolated against ngspice; constraints: two runs, pass at the interpolated "
             f"value plus the bound and fail at it less the bound) and at {config.unseen_per_table} unseen "
             f"points drawn with seed {config.seed} from its interior, simulated afresh. The bound is 5% or "
             "2 ps, whichever is larger.", "", *partial]
    for result in results:
        state = "written" if result.model is not None else "left out"
        lines += [f"## {result.name} ({state})", "",
                  "| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |",
                  "|---|---|---|---|---|"]
        for table in result.tables:
            unseen = f"{sum(1 for u in table.unseen if u[6])} of {len(table.unseen)}"
            worst = max((u[4] for u in table.unseen), default=0.0)
            added = f"{len(table.added_1)}+{len(table.added_2)}"
            if table.kind == "pulse":
                middle = "not checked"
            elif table.kind == "constraint":
                middle = "passed" if table.refined_ok else f"missed by {table.refine_worst:.2f}"
            else:
                middle = f"{table.refine_worst:.2f}"
            lines.append(f"| {table.name} | {added} | {middle} | {unseen} | {worst:.2f} |")
        lines.append("")
        for merge in result.merges:
            corners = ", ".join(f"({s:g}, {l:g})" for s, l in merge["corners"])
            largest = "slowest" if merge["quantity"] == "delay" else "largest"
            verdict = (f"merged, {largest} group {merge['slowest'] + 1} characterised" if merge["merged"]
                       else f"not merged, each group written with its when and the {largest} without one")
            if merge["proposed"] is not None:
                verdict += f" (the solver {'proposed' if merge['proposed'] else 'did not propose'} a merge)"
            lines += [f"Side-input groups of {merge['arc']}, {merge['quantity']} (ps) at the corner entries "
                      f"{corners}: largest difference from the {largest} {merge['spread']}, {verdict}.", "",
                      f"| group | sequence | {merge['quantity']} (ps) |", "|---|---|---|"]
            for number, (steps, values) in enumerate(zip(merge["groups"], merge["values"]), 1):
                lines.append(f"| {number} | {steps} | {', '.join(f'{v:.2f}' for v in values)} |")
            lines.append("")
        if result.leakage:
            lines += [f"Leakage of each state (pW): the written DC operating point and the abstol at which ngspice "
                      "found it, the operating point at the default abstol of 1e-12 A, and the quiescent power "
                      "of a 20 ps transient at the default tolerances, which the energy runs subtract.", "",
                      "| when | written (pW) | abstol (A) | at 1e-12 A (pW) | quiescent (pW) |", "|---|---|---|---|---|"]
            for state in sorted(result.leakage, key=lambda state: state["when"]):
                lines.append(f"| {state['when']} | {state['leakage_pw']:.2f} | {state['abstol']:g} | "
                             f"{state['default_abstol_pw']:.2f} | {state['quiescent_pw']:.2f} |")
            lines.append("")
        for miss in result.misses:
            lines.append(f"- miss: {miss}")
        if result.misses:
            lines.append("")
    (folder / f"accuracy_{corner.name}.md").write_text("\n".join(lines))
