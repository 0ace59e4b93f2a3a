import itertools
import math
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from helda.files import make_folder, read_text, write_text
from helda.model import HeldaError
from helda.recognition.logic import Expr

DELAY_SLEW_PS = 20.0
DELAY_LOAD_FF = 2.88
CHECK_SLEW_PS = 20.0

EDGE_DELAYS = {"rising_edge": "posedge", "falling_edge": "negedge"}
LEVEL_DELAYS = {"combinational", "combinational_rise", "combinational_fall", "preset", "clear"}
CHECK_PAIRS = {
    "setup_rising": ("$setuphold", "posedge", "hold_rising"),
    "setup_falling": ("$setuphold", "negedge", "hold_falling"),
    "recovery_rising": ("$recrem", "posedge", "removal_rising"),
    "recovery_falling": ("$recrem", "negedge", "removal_falling"),
}
SECOND_CHECKS = {second: first for first, (_, _, second) in CHECK_PAIRS.items()}

TRANSITION_VARIABLES = {"input_net_transition", "input_transition_time", "constrained_pin_transition",
                        "related_pin_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}

_TIME_UNIT = re.compile(r"\s*(1|10|100)\s*(ps|ns|us)\s*\Z")
_SECONDS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
_FARADS = {"ff": 1e-15, "pf": 1e-12}


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip()


def _name(group, where) -> str:
    if not group.args:
        raise HeldaError(f"{where}: a {group.group_name} group has no name")
    return _text(group.args[0])


def _single(group, name, where, default=None):
    values = group.get_attributes(name)
    if not values:
        if default is not None:
            return default
        raise HeldaError(f"{where}: no {name}")
    if len(values) > 1:
        raise HeldaError(f"{where}: {len(values)} {name} attributes")
    return _text(values[0])


def _numbers(values, where) -> list[list[float]]:
    if len(values) != 1:
        raise HeldaError(f"{where}: {len(values)} lists of values where one is expected")
    items = values[0] if isinstance(values[0], list) else [values[0]]
    rows = []
    for value in items:
        text = _text(value)
        try:
            rows.append([float(item) for item in text.split(",") if item.strip()])
        except ValueError as error:
            raise HeldaError(f"{where}: {text!r} is not a list of numbers") from error
    if not rows or any(not row for row in rows):
        raise HeldaError(f"{where}: empty table")
    return rows


def verilog_expression(text: str) -> str:
    written = Expr.parse(text).to_liberty()
    return {"0": "1'b0", "1": "1'b1"}.get(written, written)


def _inverse(text: str) -> str:
    written = (~Expr.parse(text)).to_liberty()
    return {"0": "1'b0", "1": "1'b1"}.get(written, written)


# library units

def _time_scale(library, where) -> float:
    text = _single(library, "time_unit", where)
    match = _TIME_UNIT.match(text.strip('"'))
    if not match:
        raise HeldaError(f"{where}: time_unit {text!r} is not understood")
    return int(match.group(1)) * _SECONDS[match.group(2)] / 1e-9


def _load_unit(library, where) -> float:
    values = library.get_attributes("capacitive_load_unit")
    if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 2:
        raise HeldaError(f"{where}: no single capacitive_load_unit")
    size, unit = values[0]
    unit = _text(unit).lower()
    if unit not in _FARADS:
        raise HeldaError(f"{where}: capacitive_load_unit {unit!r} is not understood")
    try:
        size = float(_text(size))
    except ValueError:
        raise HeldaError(f"{where}: capacitive_load_unit size {_text(size)!r} is not a number") from None
    if not math.isfinite(size) or size <= 0:
        raise HeldaError(f"{where}: capacitive_load_unit size {size:g} is not positive")
    return size * _FARADS[unit]


class _Library:
    def __init__(self, lib_path):
        self.path = Path(lib_path)
        text = read_text(self.path, "Liberty file")
        try:
            self.group = parse_liberty(text)
        except Exception as error:
            raise HeldaError(f"{self.path}: Liberty does not parse: {error}") from error
        if self.group.group_name != "library":
            raise HeldaError(f"{self.path}: top group is {self.group.group_name}, not library")

        where = str(self.path)
        self.name = _text(self.group.args[0]) if self.group.args else self.path.stem
        self.time_scale = _time_scale(self.group, where)
        self.load_point = DELAY_LOAD_FF * 1e-15 / _load_unit(self.group, where)
        self.slew_point = DELAY_SLEW_PS * 1e-12 / (self.time_scale * 1e-9)
        self.check_point = CHECK_SLEW_PS * 1e-12 / (self.time_scale * 1e-9)

        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.get_groups(kind):
                self.templates[_name(template, where)] = template

        self.cells = {}
        for cell in self.group.get_groups("cell"):
            self.cells[_name(cell, where)] = cell

    # one stated table entry

    def entry(self, table, where) -> float:
        template_name = _text(table.args[0]) if table.args else ""
        template = self.templates.get(template_name)
        if template is None:
            raise HeldaError(f"{where}: template {template_name!r} is not in the library")

        values = _numbers(table.get_attributes("values"), where)
        position = []
        for axis in (1, 2):
            variable = template.get_attributes(f"variable_{axis}")
            if not variable:
                break
            variable = _text(variable[0])
            index = table.get_attributes(f"index_{axis}") or template.get_attributes(f"index_{axis}")
            index = _numbers(index, f"{where} index_{axis}")
            if len(index) != 1:
                raise HeldaError(f"{where}: index_{axis} has {len(index)} rows")
            if variable in LOAD_VARIABLES:
                point = self.load_point
            elif variable in TRANSITION_VARIABLES:
                point = self.slew_point if variable.startswith("input") else self.check_point
            else:
                raise HeldaError(f"{where}: table variable {variable} has no stated point")
            matches = [number for number, item in enumerate(index[0]) if abs(item - point) <= 1e-6 * abs(point)]
            if not matches:
                raise HeldaError(f"{where}: index_{axis} {index[0]} has no entry at {point:g}")
            position.append(matches[0])

        if not position:
            raise HeldaError(f"{where}: table without variables")
        if len(position) == 1:
            rows = [[value] for value in values[0]] if len(values) == 1 else values
            row, column = position[0], 0
        else:
            rows, (row, column) = values, position
        if row >= len(rows) or column >= len(rows[row]):
            raise HeldaError(f"{where}: values are smaller than the index")
        return rows[row][column] * self.time_scale


# functional model

def _state_names(cell, kind, where):
    names = [_text(arg) for arg in cell.args]
    if len(names) != 2:
        raise HeldaError(f"{where}: {kind} group must name two state variables")
    return names


def _asynchronous(group, where):
    terms = []
    for name, value in (("clear", "0"), ("preset", "1")):
        condition = group.get_attributes(name)
        if not condition:
            continue
        text = _text(condition[0])
        expression = Expr.parse(text)
        support = expression.support()
        if len(support) != 1:
            raise HeldaError(f"{where}: {name} {text!r} is not a single pin")
        pin = support[0]
        edge = "posedge" if expression.evaluate({pin: 1}) else "negedge"
        terms.append((name, value, verilog_expression(text), f"{edge} {pin}"))
    return terms


def _both_levels(group, clear_preset, where):
    levels = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}
    written = []
    for key in ("clear_preset_var1", "clear_preset_var2"):
        level = _single(group, key, where, default="X")
        if level not in levels:
            raise HeldaError(f"{where}: {key} {level} is not written")
        written.append(levels[level])
    conditions = " && ".join(f"({condition})" for _, _, condition, _ in clear_preset)
    return conditions, written


def _state_block(cell, ports, internal, where) -> list[str]:
    flops = cell.get_groups("ff")
    latches = cell.get_groups("latch")
    tables = cell.get_groups("statetable")
    if len(flops) + len(latches) + len(tables) > 1:
        raise HeldaError(f"{where}: only one ff, latch or statetable group is written as Verilog")
    if tables:
        return _statetable_block(tables[0], ports, internal, where)
    if internal:
        raise HeldaError(f"{where}: internal pin {internal[0][0]} without a statetable")
    if not flops and not latches:
        return []

    kind = "ff" if flops else "latch"
    group = (flops or latches)[0]
    true_name, false_name = _state_names(group, kind, where)
    lines = [f"  reg {true_name};", f"  reg {false_name};", ""]

    asynchronous = _asynchronous(group, where)
    branches = []
    if len(asynchronous) == 2:
        conditions, (true_level, false_level) = _both_levels(group, asynchronous, where)
        branches.append((conditions, true_level, false_level))
    for _, value, condition, _ in asynchronous:
        branches.append((condition, f"1'b{value}", f"1'b{1 - int(value)}"))

    if kind == "ff":
        clock = Expr.parse(_single(group, "clocked_on", where))
        if len(clock.support()) != 1:
            raise HeldaError(f"{where}: clocked_on is not a single pin")
        clock_pin = clock.support()[0]
        edge = "posedge" if clock.evaluate({clock_pin: 1}) else "negedge"
        events = " or ".join([f"{edge} {clock_pin}"] + [event for *_, event in asynchronous])
        data = _single(group, "next_state", where)
        lines.append(f"  always @({events}) begin")
        final = None
    else:
        final = verilog_expression(_single(group, "enable", where))
        data = _single(group, "data_in", where)
        lines.append("  always @* begin")

    for number, (condition, true_level, false_level) in enumerate(branches):
        keyword = "if" if number == 0 else "end else if"
        lines += [f"    {keyword} ({condition}) begin",
                  f"      {true_name} <= {true_level};",
                  f"      {false_name} <= {false_level};"]
    if final is not None:
        keyword = "if" if not branches else "end else if"
        lines.append(f"    {keyword} ({final}) begin")
    elif branches:
        lines.append("    end else begin")
    indent = "    " if final is None and not branches else "      "
    lines += [f"{indent}{true_name} <= {verilog_expression(data)};",
              f"{indent}{false_name} <= {_inverse(data)};"]
    if branches or final is not None:
        lines.append("    end")
    lines += ["  end", ""]
    return lines


def _statetable_rows(group, where):
    if len(group.args) != 2:
        raise HeldaError(f"{where}: statetable must name its inputs and its nodes")
    inputs, nodes = (_text(arg).split() for arg in group.args)
    if not inputs or not nodes:
        raise HeldaError(f"{where}: statetable without inputs or nodes")
    if len(nodes) != 1:
        raise HeldaError(f"{where}: statetable with nodes {' '.join(nodes)}, only one internal node is written")
    if len(set(inputs)) != len(inputs):
        raise HeldaError(f"{where}: statetable inputs {' '.join(inputs)} repeat a name")

    rows = []
    for row in _single(group, "table", where).replace("\\\n", " ").split(","):
        fields = [part.split() for part in row.split(":")]
        if len(fields) != 3:
            raise HeldaError(f"{where}: statetable row {row.strip()!r} is not 'inputs : current : next'")
        for part, count, letters in ((fields[0], len(inputs), "LH-"), (fields[1], 1, "LH-"), (fields[2], 1, "LHN")):
            if len(part) != count or any(letter not in letters for letter in part):
                raise HeldaError(f"{where}: statetable row {row.strip()!r} is not written, which takes one "
                                 f"letter per name, L, H or - on the inputs and the node and L, H or N next")
        rows.append((fields[0] + fields[1], fields[2][0]))
    return inputs, nodes[0], rows


def _statetable_block(group, ports, internal, where) -> list[str]:
    inputs, node, rows = _statetable_rows(group, where)
    if node in ports:
        raise HeldaError(f"{where}: statetable node {node} is also a port")
    for name in inputs:
        if name != node and ports.get(name) != "input":
            raise HeldaError(f"{where}: statetable input {name} is not an input pin")
    if not internal:
        raise HeldaError(f"{where}: statetable node {node} has no internal pin")
    aliases = []
    for name, target in internal:
        if target != node:
            raise HeldaError(f"{where} pin {name}: internal_node {target} is not the statetable node {node}")
        if name != node:
            aliases.append(f"  wire {name} = {node};")

    # The next state at each level of the inputs and the node comes from the rows, which must agree.
    # Inputs that give the node's own level back at both node levels hold, those that give one level
    # at both load it, and anything else (a toggle) is no latch.
    columns = inputs + [node]
    others = [name for name in dict.fromkeys(inputs) if name != node]
    loads, highs = [], []
    for values in itertools.product((0, 1), repeat=len(others)):
        point = dict(zip(others, values))
        following = []
        for level in (0, 1):
            levels = {**point, node: level}
            letters = ["LH"[levels[name]] for name in columns]
            found = {next_state for pattern, next_state in rows
                     if all(want in ("-", have) for want, have in zip(pattern, letters))}
            if len(found) != 1:
                label = " ".join(f"{name}={value}" for name, value in levels.items())
                problem = "no statetable row covers" if not found else "statetable rows disagree at"
                raise HeldaError(f"{where}: {problem} {label}")
            letter = found.pop()
            following.append(level if letter == "N" else "LH".index(letter))
        if following == [1, 0]:
            label = " ".join(f"{name}={value}" for name, value in point.items())
            raise HeldaError(f"{where}: statetable toggles {node} at {label}, which is not a latch")
        if following == [0, 1]:
            continue
        loads.append(point)
        if following[0]:
            highs.append(point)

    if not loads:
        raise HeldaError(f"{where}: statetable never loads {node}")
    enable = Expr.from_minterms(others, loads)
    data = Expr.from_minterms(others, highs)

    # drop the literals that the enable already fixes
    for name in enable.support():
        for value in (0, 1):
            if enable.restrict({name: 1 - value}) == Expr.const(0):
                data = data.restrict({name: value})

    return [f"  reg {node};", *aliases, "",
            "  always @* begin",
            f"    if ({verilog_expression(enable.to_liberty())}) begin",
            f"      {node} <= {verilog_expression(data.to_liberty())};",
            "    end",
            "  end", ""]


# specify

def _format(value_ns: float) -> str:
    text = f"{value_ns:.7g}"
    return "0" if text == "-0" else text


def _pair(library, timing, names, where):
    written = []
    for name in names:
        tables = timing.get_groups(name)
        if len(tables) > 1:
            raise HeldaError(f"{where}: {len(tables)} {name} tables")
        written.append(library.entry(tables[0], f"{where} {name}") if tables else None)
    return written


def _delay_values(values, where) -> str:
    present = [value for value in values if value is not None]
    if not present:
        raise HeldaError(f"{where}: delay arc without cell_rise or cell_fall")
    if len(present) == 1:
        return _format(present[0])
    return "(" + ", ".join(_format(value) for value in present) + ")"


def _specify_block(library, cell, data, where) -> list[str]:
    paths = []
    checks = []
    widths = []
    conditions = []
    pending_checks = {}

    for pin in cell.get_groups("pin"):
        pin_name = _name(pin, where)
        timings = pin.get_groups("timing")
        keys = [(_single(t, "related_pin", f"{where} pin {pin_name}"),
                 _single(t, "timing_type", f"{where} pin {pin_name}", default="combinational")) for t in timings]
        for timing, (related, timing_type) in zip(timings, keys):
            arc = f"{where} pin {pin_name} from {related} ({timing_type})"
            if len(related.split()) != 1:
                raise HeldaError(f"{arc}: one related_pin per timing group is written")
            when = timing.get_attributes("when")
            when = verilog_expression(_text(when[0])) if when else None
            has_siblings = sum(1 for key in keys if key == (related, timing_type)) > 1

            if timing_type in EDGE_DELAYS or timing_type in LEVEL_DELAYS:
                values = _delay_values(_pair(library, timing, ("cell_rise", "cell_fall"), arc), arc)
                if timing_type in EDGE_DELAYS:
                    path = f"({EDGE_DELAYS[timing_type]} {related} => ({pin_name} : {data or related})) = {values};"
                else:
                    path = f"({related} => {pin_name}) = {values};"
                if when:
                    path = f"if ({when}) {path}"
                elif has_siblings and timing_type in LEVEL_DELAYS:
                    path = f"ifnone {path}"
                paths.append(path)

            elif timing_type in CHECK_PAIRS or timing_type in SECOND_CHECKS:
                first = timing_type if timing_type in CHECK_PAIRS else SECOND_CHECKS[timing_type]
                rise, fall = _pair(library, timing, ("rise_constraint", "fall_constraint"), arc)
                slot = pending_checks.setdefault((pin_name, related, first, when), {})
                if timing_type in slot:
                    raise HeldaError(f"{arc}: two timing groups of this kind")
                slot[timing_type] = (rise, fall)

            elif timing_type == "min_pulse_width":
                high, low = _pair(library, timing, ("rise_constraint", "fall_constraint"), arc)
                for edge, value in (("posedge", high), ("negedge", low)):
                    if value is not None:
                        widths.append(f"$width({edge} {pin_name}, {_format(value)});")

            else:
                raise HeldaError(f"{arc}: timing_type {timing_type} has no Verilog form here")

    for (pin_name, related, first, when), slot in pending_checks.items():
        task, clock_edge, second = CHECK_PAIRS[first]
        clock = f"{clock_edge} {related}"
        if when:
            name = f"check_condition_{len(conditions) + 1}"
            conditions.append(f"  wire {name} = {when};")
            clock += f" &&& {name}"
        for number, data_edge in enumerate(("posedge", "negedge")):
            data_event = f"{data_edge} {pin_name}"
            limits = {kind: values[number] for kind, values in slot.items() if values[number] is not None}
            if not limits:
                continue

            # the release edge of an asynchronous pin is the reference of $recrem, the clock that of $setuphold
            events = f"{data_event}, {clock}" if task == "$recrem" else f"{clock}, {data_event}"
            if len(limits) == 2:
                checks.append(f"{task}({events}, {_format(limits[first])}, {_format(limits[second])});")
            elif first in limits and task == "$setuphold":
                checks.append(f"$setup({data_event}, {clock}, {_format(limits[first])});")
            else:
                kind = next(iter(limits))
                single = {"hold": "$hold", "recovery": "$recovery", "removal": "$removal"}[kind.split("_")[0]]
                checks.append(f"{single}({events}, {_format(limits[kind])});")

    if not (paths or checks or widths):
        return []
    lines = conditions + ([""] if conditions else [])
    lines.append("  specify")
    lines += [f"    {line}" for line in paths + checks + widths]
    lines.append("  endspecify")
    return lines


# module text

def _source_name(lib_path: Path) -> str:
    path = Path(os.path.abspath(lib_path))
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return path.name


def _model_text(library: _Library, cell_name: str) -> str:
    if cell_name not in library.cells:
        raise HeldaError(f"{library.path}: cell {cell_name} is not in the library")
    cell = library.cells[cell_name]
    where = f"{library.path} cell {cell_name}"

    pins = []
    internal = []
    for pin in cell.get_groups("pin"):
        name = _name(pin, where)
        direction = _single(pin, "direction", f"{where} pin {name}")
        if direction == "internal":
            if pin.get_groups("timing"):
                raise HeldaError(f"{where} pin {name}: timing on an internal pin is not written")
            internal.append((name, _single(pin, "internal_node", f"{where} pin {name}")))
            continue
        if direction not in ("input", "output"):
            raise HeldaError(f"{where} pin {name}: direction {direction} is not written")
        if direction == "output" and pin.get_attributes("three_state"):
            raise HeldaError(f"{where} pin {name}: three-state outputs are not written")
        pins.append((name, direction, pin))
    if cell.get_groups("bus") or cell.get_groups("bundle"):
        raise HeldaError(f"{where}: buses and bundles are not written")
    if not pins:
        raise HeldaError(f"{where}: no pins")

    flops = cell.get_groups("ff") + cell.get_groups("latch")
    data = None
    if flops:
        key = "next_state" if cell.get_groups("ff") else "data_in"
        data = verilog_expression(_single(flops[0], key, where))

    source = _source_name(library.path)
    lines = [
        f"// generated by helda verilog {source} from library {library.name}",
        f"// delays are the table entries at {DELAY_SLEW_PS:g} ps input slew and {DELAY_LOAD_FF:g} fF load,",
        f"// timing checks the entries at {CHECK_SLEW_PS:g} ps on both pins, values in ns",
        "`timescale 1ns/1ps",
        "",
        f"module {cell_name} ({', '.join(name for name, _, _ in pins)});",
    ]
    lines += [f"  {direction} {name};" for name, direction, _ in pins]
    lines.append("")
    lines += _state_block(cell, {name: direction for name, direction, _ in pins}, internal, where)

    for name, direction, pin in pins:
        if direction != "output":
            continue
        function = pin.get_attributes("function") + pin.get_attributes("state_function")
        if len(function) != 1:
            raise HeldaError(f"{where} pin {name}: output needs one function or state_function, "
                             f"it has {len(function)}")
        lines.append(f"  assign {name} = {verilog_expression(_text(function[0]))};")
    lines.append("")

    specify = _specify_block(library, cell, data, where)
    if specify:
        lines += specify + [""]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def model_text(lib_path, cell_name: str) -> str:
    return _model_text(_Library(lib_path), cell_name)


def write_models(lib_path, out_dir, cells=None) -> list[Path]:
    library = _Library(lib_path)
    names = list(library.cells) if cells is None else list(cells)
    if not names:
        raise HeldaError(f"{library.path}: no cells to write")

    texts = {name: _model_text(library, name) for name in names}
    out = make_folder(out_dir, "Verilog")
    return [write_text(out / f"{name}.v", text, "Verilog model") for name, text in texts.items()]
