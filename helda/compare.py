from pathlib import Path

from .arcs import discover
from .config import shown
from .devices import stored_resistance
from .kit import read_arcs
from .logic import Expr
from .netlist import kit_paths, read_cells
from .recognise import recognise

# why the kit lists an arc that discovery does not, or the other way round, by timing_type
REASONS = {
    ("kit", "min_pulse_width"): "the kit splits the pulse width by the level of D; HELDA times each pulse level in "
                                "every state that the pulse can change and writes the worst as one group without "
                                "when, because pulse widths are not yet grouped by side inputs",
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
        candidates = [k for k in kit_arcs if _key(k.pin, k.related_pin, k.timing_type, k.timing_sense) == key]
        exact = [k for k in candidates if _when(k.when) == arc.when]
        if exact:
            matched.update(exact)
            rows.append((arc, exact[0], "same"))
        elif candidates:
            matched.update(candidates)
            whens = ", ".join(sorted(k.when or "-" for k in candidates))
            rows.append((arc, None, f"kit splits by when ({whens}); " +
                         REASONS.get(("kit", arc.timing_type), "discovery finds one switching-path group")))
        else:
            rows.append((arc, None, "not in the kit"))
    for kit_arc in kit_arcs:
        if kit_arc not in matched:
            rows.append((None, kit_arc, REASONS.get(("kit", kit_arc.timing_type), "not discovered")))
    return rows


def arcs_report(config, out: Path) -> Path:
    kit = kit_paths(config.kit)
    liberty = kit.liberty("TT")
    circuits = read_cells(kit.netlist, config.cells)
    lines = ["# Arcs found from the netlist against the kit Liberty", "",
             f"Made by `helda compare {shown(config.path)}`. Discovery read only `{kit.netlist.name}`; the kit's "
             f"`{liberty.name}` was read afterwards for this comparison. Arcs are matched on pin, related_pin, "
             "timing_type, timing_sense and `when` (compared as truth tables).", ""]
    for cell in config.cells:
        circuit = circuits[cell]
        behaviour = recognise(circuit, stored_resistance("TT"))
        rows = compare_cell(circuit, behaviour, read_arcs(liberty, circuit.name))
        lines += [f"## {circuit.name}", "",
                  "| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |",
                  "|---|---|---|---|---|---|---|"]
        for ours, theirs, result in rows:
            source = ours or theirs
            sense = (ours.timing_sense if ours else theirs.timing_sense) or "-"
            ours_when = (ours.when.to_liberty() if ours and ours.when is not None else "-") if ours else "(absent)"
            kit_when = (theirs.when or "-") if theirs else ("(absent)" if result == "not in the kit" else "see result")
            lines.append(f"| {source.pin} | {source.related_pin} | {source.timing_type} | {sense} | "
                         f"{ours_when} | {kit_when} | {result} |")
        lines.append("")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
