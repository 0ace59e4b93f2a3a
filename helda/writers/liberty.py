import itertools
import math
import numbers
import re
from pathlib import Path

from helda.model import NAME, CellModel, Corner, HeldaError, Header, PinModel, StateGroup, Table, Template

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")

DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_disable",
}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
    "skew_rising", "skew_falling", "min_pulse_width", "minimum_period",
    "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low",
}
SENSES = {"positive_unate", "negative_unate", "non_unate"}
DIRECTIONS = {"input", "output", "inout", "internal"}
TEMPLATE_KINDS = {"lu_table_template", "power_lut_template"}
CLEAR_PRESET_VALUES = {"L", "H", "N", "T", "X"}
STATE_KINDS = ("ff", "latch", "statetable")

# statetable letters: levels and don't care on the inputs and the current state, levels and hold on the next
TABLE_INPUT_VALUES = {"L", "H", "-"}
TABLE_NEXT_VALUES = {"L", "H", "N"}

CLOCK_GATE_ROLES = ("enable", "test", "clock", "out")
CLOCK_GATING_KINDS = {f"latch_{edge}{control}" for edge in ("posedge", "negedge")
                      for control in ("", "_precontrol", "_postcontrol")}

SLEW_VARIABLES = {
    "input_net_transition", "input_transition_time",
    "constrained_pin_transition", "related_pin_transition",
}
LOAD_VARIABLES = {"total_output_net_capacitance"}

POWER_PIN = "VDD"
GROUND_PIN = "VSS"
INPUT_LEVELS = "default_VDD_VSS_input"
OUTPUT_LEVELS = "default_VDD_VSS_output"


def write_library(path, *, name: str, header: Header, corner: Corner,
                  cells: list[CellModel], comment: str) -> None:
    text = render_library(name=name, header=header, corner=corner, cells=cells, comment=comment)
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
    except OSError as error:
        raise HeldaError(f"cannot write {path}: {error}") from error


def render_library(*, name: str, header: Header, corner: Corner,
                   cells: list[CellModel], comment: str) -> str:
    _check_name(name, "library name")
    if not comment or not comment.strip():
        raise HeldaError("library comment is empty: it must name the generator")
    if "*/" in comment:
        raise HeldaError("library comment contains '*/'")
    _check_units(header.units)
    for key in THRESHOLDS:
        if key not in header.thresholds:
            raise HeldaError(f"header has no {key}")
    for key in header.thresholds:
        if key not in THRESHOLDS:
            raise HeldaError(f"header threshold {key} is not a Liberty threshold attribute")
    if not header.templates:
        raise HeldaError("header has no table templates")
    for key, template in header.templates.items():
        _check_template(key, template)
    vdd = _number(corner.vdd, f"corner {corner.name} supply")
    temperature = _number(corner.temp, f"corner {corner.name} temperature")
    if corner.vdd <= 0:
        raise HeldaError(f"corner {corner.name} supply {vdd} V is not positive")

    if not cells:
        raise HeldaError(f"library {name} has no cells")
    seen = set()
    for cell in cells:
        if cell.name in seen:
            raise HeldaError(f"cell {cell.name} appears twice")
        seen.add(cell.name)

    out = _Writer()
    for line in comment.strip().splitlines():
        out.line(f"/* {line.rstrip()} */")
    out.open(f"library ({name})")
    out.attr("delay_model", "table_lookup")

    # units
    for key in UNITS:
        if key == "capacitive_load_unit":
            value, unit = _capacitance_unit(header.units[key])
            out.line(f"capacitive_load_unit ({value},{unit});")
        else:
            out.attr(key, _quote(header.units[key]))
    out.line(f"voltage_map ({POWER_PIN}, {vdd});")
    out.line(f"voltage_map ({GROUND_PIN}, 0);")

    # thresholds
    for key in THRESHOLDS:
        out.attr(key, _number(header.thresholds[key], key))

    # conditions
    conditions = operating_conditions_name(corner.vdd, corner.temp)
    out.attr("nom_process", "1")
    out.attr("nom_temperature", temperature)
    out.attr("nom_voltage", vdd)
    out.open(f"operating_conditions ({conditions})")
    out.attr("process", "1")
    out.attr("temperature", temperature)
    out.attr("voltage", vdd)
    out.close()
    out.attr("default_operating_conditions", conditions)
    out.open(f"input_voltage ({INPUT_LEVELS})")
    out.attr("vil", "0")
    out.attr("vih", vdd)
    out.attr("vimin", "0")
    out.attr("vimax", vdd)
    out.close()
    out.open(f"output_voltage ({OUTPUT_LEVELS})")
    out.attr("vol", "0")
    out.attr("voh", vdd)
    out.attr("vomin", "0")
    out.attr("vomax", vdd)
    out.close()

    # templates
    for key in sorted(header.templates):
        template = header.templates[key]
        out.open(f"{template.kind} ({template.name})")
        for position, variable in enumerate(template.variables, start=1):
            out.attr(f"variable_{position}", variable)
        for position, index in enumerate(template.indices, start=1):
            out.line(f"index_{position} ({_row(index, template.name)});")
        out.close()

    for cell in cells:
        _write_cell(out, cell, header)

    out.close()
    return out.text()


def operating_conditions_name(vdd: float, temp: float) -> str:
    volts = _number(vdd, "supply").replace("-", "M").replace(".", "P")
    degrees = _number(temp, "temperature").replace("-", "M").replace(".", "P")
    return f"PVT_{volts}V_{degrees}C"


def sdf_condition(expression: str) -> str:
    tree, _ = _parse_expression(expression)
    return _emit_sdf(tree, 0)


# cells

def _write_cell(out, cell: CellModel, header: Header):
    where = f"cell {cell.name}"
    _check_name(cell.name, "cell name")
    area = _number(cell.area, f"{where} area")
    if cell.area <= 0:
        raise HeldaError(f"{where} area {area} is not positive")
    if not cell.pins:
        raise HeldaError(f"{where} has no pins")

    pin_names = []
    for pin in cell.pins:
        if not isinstance(pin.name, str) or not pin.name:
            raise HeldaError(f"{where} has a pin without a name")
        _check_name(pin.name, f"{where} pin name")
        if pin.name in pin_names:
            raise HeldaError(f"{where} pin {pin.name} appears twice")
        if pin.name in (POWER_PIN, GROUND_PIN):
            raise HeldaError(f"{where} pin {pin.name} clashes with its pg_pin")
        pin_names.append(pin.name)
    state_names = _check_state(cell.state, cell.pins, where)
    known = set(pin_names) | set(state_names)
    _check_internal_pins(cell, where)
    _check_clock_gate(cell, where)

    slews, loads = _axis_values(header, cell)

    out.open(f"cell ({cell.name})")
    out.attr("area", area)
    if cell.clock_gating is not None:
        out.attr("clock_gating_integrated_cell", cell.clock_gating)
    out.open(f"pg_pin ({POWER_PIN})")
    out.attr("pg_type", "primary_power")
    out.attr("voltage_name", _quote(POWER_PIN))
    out.close()
    out.open(f"pg_pin ({GROUND_PIN})")
    out.attr("pg_type", "primary_ground")
    out.attr("voltage_name", _quote(GROUND_PIN))
    out.close()

    _write_leakage(out, cell, set(pin_names), where)

    statetable = cell.state is not None and cell.state.kind == "statetable"
    internal = {pin.name for pin in cell.pins if pin.direction == "internal"}
    for pin in cell.pins:
        _write_pin(out, pin, header, set(pin_names), known, slews, loads, where, statetable, internal)

    if cell.state is not None:
        _write_state(out, cell.state, known)
    out.close()


def _write_leakage(out, cell: CellModel, pins: set, where: str):
    seen = set()
    default = None
    for entry in cell.leakage:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise HeldaError(f"{where} leakage entry {entry!r} is not (when, value)")
        when, value = entry
        value = _number(value, f"{where} leakage")
        if when is None:
            if default is not None:
                raise HeldaError(f"{where} has two leakage values without when")
            default = value
            continue
        _check_expression(when, pins, f"{where} leakage when")
        if when in seen:
            raise HeldaError(f"{where} leakage when {when!r} appears twice")
        seen.add(when)
        out.open("leakage_power ()")
        out.attr("value", value)
        out.attr("when", _quote(when))
        out.attr("related_pg_pin", POWER_PIN)
        out.close()
    if default is None:
        raise HeldaError(f"{where} has no leakage value without when")
    out.open("leakage_power ()")
    out.attr("value", default)
    out.attr("related_pg_pin", POWER_PIN)
    out.close()


def _write_pin(out, pin: PinModel, header, pins, known, slews, loads, cell_where, statetable, internal):
    where = f"{cell_where} pin {pin.name}"
    if not pin.direction:
        raise HeldaError(f"{where} has no direction")
    if pin.direction not in DIRECTIONS:
        raise HeldaError(f"{where} direction {pin.direction!r} is not input, output, inout or internal")
    drives = pin.direction in ("output", "inout")
    receives = pin.direction in ("input", "inout")
    if pin.clock and not receives:
        raise HeldaError(f"{where} is a clock but not an input")
    if pin.function is not None and not drives:
        raise HeldaError(f"{where} is an input with a function")
    if pin.state_function is not None:
        if not drives:
            raise HeldaError(f"{where} has a state_function but is not an output")
        if not statetable:
            raise HeldaError(f"{where} has a state_function but the cell has no statetable")
        if pin.function is not None:
            raise HeldaError(f"{where} has both a function and a state_function")

    out.open(f"pin ({pin.name})")
    out.attr("direction", pin.direction)
    if pin.direction == "internal":
        out.attr("internal_node", _quote(pin.internal_node))
        out.close()
        return
    if pin.clock:
        out.attr("clock", "true")
    if pin.clock_gate is not None:
        out.attr(f"clock_gate_{pin.clock_gate}_pin", "true")
    if pin.function is not None:
        _check_expression(pin.function, known, f"{where} function")
        out.attr("function", _quote(pin.function))
    if pin.state_function is not None:
        _check_expression(pin.state_function, known, f"{where} state_function")
        out.attr("state_function", _quote(pin.state_function))
    out.attr("related_power_pin", POWER_PIN)
    out.attr("related_ground_pin", GROUND_PIN)

    if receives:
        out.attr("input_voltage", INPUT_LEVELS)
        if not slews:
            raise HeldaError(f"{where} has no slew index to set max_transition from")
        out.attr("max_transition", _number(max(slews), f"{where} max_transition"))
        capacitance = pin.capacitance
        if capacitance is None:
            if pin.rise_capacitance is None or pin.fall_capacitance is None:
                raise HeldaError(f"{where} is an input without capacitance")
            capacitance = max(pin.rise_capacitance, pin.fall_capacitance)
        out.attr("capacitance", _number(capacitance, f"{where} capacitance"))
        for edge, value, span in (("rise", pin.rise_capacitance, pin.rise_capacitance_range),
                                  ("fall", pin.fall_capacitance, pin.fall_capacitance_range)):
            if value is not None:
                out.attr(f"{edge}_capacitance", _number(value, f"{where} {edge}_capacitance"))
            if span is not None:
                out.line(f"{edge}_capacitance_range ({_capacitance_range(value, span, f'{where} {edge}')});")
    if drives:
        out.attr("output_voltage", OUTPUT_LEVELS)
        if not loads:
            raise HeldaError(f"{where} has no load index to set max_capacitance from")
        out.attr("max_capacitance", _number(max(loads), f"{where} max_capacitance"))
        if not receives and pin.capacitance is not None:
            out.attr("capacitance", _number(pin.capacitance, f"{where} capacitance"))

    for timing in pin.timings:
        label = f"{where} timing {timing.related_pin} {timing.timing_type}"
        if timing.related_pin not in pins:
            raise HeldaError(f"{label}: related_pin is not a pin of the cell")
        if timing.related_pin in internal:
            raise HeldaError(f"{label}: related_pin is an internal pin")
        if timing.timing_type in DELAY_TYPES:
            allowed = DELAY_TABLES
        elif timing.timing_type in CONSTRAINT_TYPES:
            allowed = CONSTRAINT_TABLES
        else:
            raise HeldaError(f"{label}: unknown timing_type")
        if timing.timing_sense is not None and timing.timing_sense not in SENSES:
            raise HeldaError(f"{label}: unknown timing_sense {timing.timing_sense!r}")
        out.open("timing ()")
        out.attr("related_pin", _quote(timing.related_pin))
        out.attr("timing_type", timing.timing_type)
        if timing.timing_sense is not None:
            out.attr("timing_sense", timing.timing_sense)
        if timing.when is not None:
            _check_expression(timing.when, pins, f"{label} when")
            out.attr("when", _quote(timing.when))
            out.attr("sdf_cond", _quote(sdf_condition(timing.when)))
        _write_tables(out, timing.tables, allowed, "lu_table_template", header, label)
        out.close()

    for power in pin.power:
        label = f"{where} internal_power {power.related_pin or ''}".rstrip()
        out.open("internal_power ()")
        if power.related_pin is not None:
            if power.related_pin not in pins:
                raise HeldaError(f"{label}: related_pin is not a pin of the cell")
            if power.related_pin in internal:
                raise HeldaError(f"{label}: related_pin is an internal pin")
            out.attr("related_pin", _quote(power.related_pin))
        if power.when is not None:
            _check_expression(power.when, pins, f"{label} when")
            out.attr("when", _quote(power.when))
        out.attr("related_pg_pin", POWER_PIN)
        _write_tables(out, power.tables, POWER_TABLES, "power_lut_template", header, label)
        out.close()
    out.close()


def _write_tables(out, tables: dict, allowed: tuple, kind: str, header: Header, label: str):
    if not tables:
        raise HeldaError(f"{label}: no tables")
    for key in tables:
        if key not in allowed:
            raise HeldaError(f"{label}: table {key} does not belong here (expected {', '.join(allowed)})")
    for key in allowed:
        if key not in tables:
            continue
        where = f"{label} {key}"
        table = _plain_table(tables[key], where)
        _check_table(table, header, kind, where)
        out.open(f"{key} ({table.template})")
        if table.template != "scalar":
            out.line(f"index_1 ({_row(table.index_1, where)});")
            if table.index_2 is not None:
                out.line(f"index_2 ({_row(table.index_2, where)});")
        rows = table.values
        if table.template != "scalar" and table.index_2 is None and len(rows) > 1:
            rows = [[row[0] for row in rows]]
        if len(rows) == 1:
            out.line(f"values ({_row(rows[0], where)});")
        else:
            out.line("values ( \\")
            for position, row in enumerate(rows):
                tail = ", \\" if position < len(rows) - 1 else " \\"
                out.line(f"  {_row(row, where)}{tail}")
            out.line(");")
        out.close()


def _write_state(out, state: StateGroup, known: set):
    if state.kind == "statetable":
        _write_statetable(out, state)
        return
    out.open(f"{state.kind} ({state.names[0]},{state.names[1]})")
    if state.kind == "ff":
        fields = ("clocked_on", "next_state")
    else:
        fields = ("enable", "data_in")
    for key in fields + ("clear", "preset"):
        value = getattr(state, key)
        if value is not None:
            out.attr(key, _quote(value))
    for key in ("clear_preset_var1", "clear_preset_var2"):
        value = getattr(state, key)
        if value is not None:
            out.attr(key, value)
    out.close()


def _write_statetable(out, state: StateGroup):
    out.open(f'statetable ("{" ".join(state.table_inputs)}", "{" ".join(state.names)}")')
    rows = [" : ".join(" ".join(part.split()) for part in row) for row in state.rows]
    lead = 'table : "'
    for position, row in enumerate(rows):
        head = lead if position == 0 else " " * len(lead)
        tail = '";' if position == len(rows) - 1 else ", \\"
        out.line(head + row + tail)
    out.close()


# checks

def _check_name(name, what):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise HeldaError(f"{what} {name!r} is not a Liberty identifier")


def _check_units(units: dict):
    for key in UNITS:
        if not units.get(key):
            raise HeldaError(f"header has no {key}")
    for key in units:
        if key not in UNITS:
            raise HeldaError(f"header unit {key} is not a Liberty unit attribute")

    # Tables arrive in ps and fF, and a header with another scale would mislabel every value.
    if units["time_unit"].strip() != "1ps":
        raise HeldaError(f"time_unit is {units['time_unit']!r}, tables are written in 1ps")
    if _capacitance_unit(units["capacitive_load_unit"]) != ("1", "ff"):
        raise HeldaError(
            f"capacitive_load_unit is {units['capacitive_load_unit']!r}, tables are written in 1,ff")


def _capacitance_unit(text: str) -> tuple[str, str]:
    parts = [part.strip() for part in text.strip().strip("()").split(",")]
    if len(parts) != 2 or not parts[0] or not parts[1]:
        raise HeldaError(f"capacitive_load_unit {text!r} is not 'value,unit'")
    return parts[0], parts[1].lower()


def _check_template(key: str, template: Template):
    where = f"template {key}"
    _check_name(template.name, where)
    if template.name != key:
        raise HeldaError(f"{where} is named {template.name}")
    if template.kind not in TEMPLATE_KINDS:
        raise HeldaError(f"{where} kind {template.kind!r} is not lu_table_template or power_lut_template")
    if not 1 <= len(template.variables) <= 2:
        raise HeldaError(f"{where} has {len(template.variables)} variables, 1 or 2 are written")
    if len(template.indices) != len(template.variables):
        raise HeldaError(f"{where} has {len(template.variables)} variables and {len(template.indices)} indices")
    for variable in template.variables:
        _check_name(variable, f"{where} variable")
    for index in template.indices:
        _check_index(index, where)


def _check_index(index, where):
    if not isinstance(index, (list, tuple)) or not index:
        raise HeldaError(f"{where}: index is empty")
    values = [float(_number(value, where)) for value in index]
    for low, high in zip(values, values[1:]):
        if not low < high:
            raise HeldaError(f"{where}: index {values} is not strictly increasing")


def _plain_table(table, where: str) -> Table:
    if not isinstance(table, Table):
        raise HeldaError(f"{where}: not a table")
    return Table(table.template, _plain(table.index_1), _plain(table.index_2), _plain(table.values))


def _plain(value):
    return value.tolist() if hasattr(value, "tolist") else value


def _check_table(table: Table, header: Header, kind: str, where: str):
    rows = table.values
    if not isinstance(rows, (list, tuple)) or not all(isinstance(row, (list, tuple)) for row in rows):
        raise HeldaError(f"{where}: values are not a list of rows")
    for row in rows:
        for value in row:
            _number(value, where)

    if table.template == "scalar":
        if table.index_1 or table.index_2 or len(rows) != 1 or len(rows[0]) != 1:
            raise HeldaError(f"{where}: a scalar table holds exactly one value and no index")
        return

    template = header.templates.get(table.template)
    if template is None:
        raise HeldaError(f"{where}: template {table.template} is not in the header")
    if template.kind != kind:
        raise HeldaError(f"{where}: template {table.template} is a {template.kind}, not a {kind}")
    _check_index(table.index_1, where)
    columns = len(table.index_1)
    if len(template.variables) == 1:
        if table.index_2 is not None:
            raise HeldaError(f"{where}: template {table.template} has one variable but the table has index_2")

        # One row of values or one value per row are both read as index_1 order.
        shape = [len(row) for row in rows]
        if shape != [columns] and shape != [1] * columns:
            raise HeldaError(f"{where}: values of shape {shape} do not fit index_1 of {columns} points")
        return

    if table.index_2 is None:
        raise HeldaError(f"{where}: template {table.template} has two variables but the table has no index_2")
    _check_index(table.index_2, where)
    if len(rows) != columns or any(len(row) != len(table.index_2) for row in rows):
        shape = [len(row) for row in rows]
        raise HeldaError(
            f"{where}: values of shape {shape} do not fit index_1 of {columns} "
            f"and index_2 of {len(table.index_2)} points")


def _check_state(state: StateGroup | None, cell_pins: list, where: str) -> tuple:
    if state is None:
        return ()
    label = f"{where} {state.kind}"
    if state.kind not in STATE_KINDS:
        raise HeldaError(f"{where} state kind {state.kind!r} is not ff, latch or statetable")
    if state.kind == "statetable":
        _check_statetable(state, cell_pins, label)

        # expressions name the internal pins, not the nodes
        return ()
    if state.table_inputs or state.rows:
        raise HeldaError(f"{label}: table inputs and rows belong to a statetable")
    pins = [pin.name for pin in cell_pins]
    if len(state.names) != 2:
        raise HeldaError(f"{label}: state names {state.names!r} are not a pair")
    for name in state.names:
        _check_name(name, f"{label} state name")
        if name in pins:
            raise HeldaError(f"{label}: state name {name} clashes with a pin")
    if state.names[0] == state.names[1]:
        raise HeldaError(f"{label}: both state names are {state.names[0]}")
    if state.kind == "ff":
        needed, foreign = ("clocked_on", "next_state"), ("enable", "data_in")
    else:
        needed, foreign = ("enable", "data_in"), ("clocked_on", "next_state")
    for key in needed:
        if getattr(state, key) is None:
            raise HeldaError(f"{label}: no {key}")
    for key in foreign:
        if getattr(state, key) is not None:
            raise HeldaError(f"{label}: {key} does not belong to a {state.kind}")
    known = set(pins) | set(state.names)
    for key in needed + ("clear", "preset"):
        value = getattr(state, key)
        if value is not None:
            _check_expression(value, known, f"{label} {key}")
    for key in ("clear_preset_var1", "clear_preset_var2"):
        value = getattr(state, key)
        if value is None:
            continue
        if state.clear is None or state.preset is None:
            raise HeldaError(f"{label}: {key} needs both clear and preset")
        if value not in CLEAR_PRESET_VALUES:
            raise HeldaError(f"{label}: {key} {value!r} is not one of L, H, N, T, X")
    return tuple(state.names)


def _check_statetable(state: StateGroup, cell_pins: list, label: str):
    for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                "clear_preset_var1", "clear_preset_var2"):
        if getattr(state, key) is not None:
            raise HeldaError(f"{label}: {key} does not belong to a statetable")
    nodes = _name_list(state.names, f"{label} node")
    inputs = _name_list(state.table_inputs, f"{label} input")
    directions = {pin.name: pin.direction for pin in cell_pins}
    for node in nodes:
        if directions.get(node, "internal") != "internal":
            raise HeldaError(f"{label}: node {node} clashes with a pin")
    for name in inputs:
        if name not in nodes and directions.get(name) not in ("input", "inout"):
            raise HeldaError(f"{label}: table input {name} is neither an input pin nor a node of the table")

    if not isinstance(state.rows, (list, tuple)) or not state.rows:
        raise HeldaError(f"{label}: no rows")
    patterns = []
    for row in state.rows:
        if not isinstance(row, (list, tuple)) or len(row) != 3 or not all(isinstance(part, str) for part in row):
            raise HeldaError(f"{label}: row {row!r} is not (inputs, current, next)")
        fields = [part.split() for part in row]
        for part, names, letters, what in ((fields[0], inputs, TABLE_INPUT_VALUES, "input"),
                                           (fields[1], nodes, TABLE_INPUT_VALUES, "current state"),
                                           (fields[2], nodes, TABLE_NEXT_VALUES, "next state")):
            if len(part) != len(names):
                raise HeldaError(f"{label}: row {row!r} has {len(part)} {what} values for {len(names)} names")
            for letter in part:
                if letter not in letters:
                    raise HeldaError(f"{label}: row {row!r} has {letter!r} in its {what} values, "
                                     f"where only {', '.join(sorted(letters))} are written")
        patterns.append((list(zip(inputs, fields[0])) + list(zip(nodes, fields[1])), fields[2]))

    # Every level of the inputs and nodes must meet rows that agree, because a gap or a clash
    # leaves the state unknown to every reader. A table input may be a node, so names are shared.
    names = list(dict.fromkeys(inputs + nodes))
    for levels in itertools.product("LH", repeat=len(names)):
        point = dict(zip(names, levels))
        matched = [(pattern, next_state) for pattern, next_state in patterns
                   if all(letter in ("-", point[name]) for name, letter in pattern)]
        if not matched:
            raise HeldaError(f"{label}: no row covers {' '.join(f'{n}={v}' for n, v in point.items())}")
        if any(next_state != matched[0][1] for _, next_state in matched):
            raise HeldaError(f"{label}: rows disagree at {' '.join(f'{n}={v}' for n, v in point.items())}")


def _name_list(names, what) -> list:
    if not isinstance(names, (list, tuple)) or not names:
        raise HeldaError(f"{what}s {names!r} are not a list of names")
    for name in names:
        _check_name(name, what)
    if len(set(names)) != len(names):
        raise HeldaError(f"{what}s {' '.join(names)} repeat a name")
    return list(names)


def _check_internal_pins(cell: CellModel, where: str):
    state = cell.state
    nodes = list(state.names) if state is not None and state.kind == "statetable" else []
    named = {}
    for pin in cell.pins:
        label = f"{where} pin {pin.name}"
        if pin.direction != "internal":
            if pin.internal_node is not None:
                raise HeldaError(f"{label}: internal_node on a pin that is not internal")
            continue
        if pin.internal_node not in nodes:
            raise HeldaError(f"{label}: internal_node {pin.internal_node!r} is not a node of a statetable")
        if pin.internal_node in named:
            raise HeldaError(f"{label}: node {pin.internal_node} is already pin {named[pin.internal_node]}")
        named[pin.internal_node] = pin.name
        if pin.name in nodes and pin.name != pin.internal_node:
            raise HeldaError(f"{label}: pin name is another node of the statetable")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                    "fall_capacitance_range", "function", "state_function", "clock_gate"):
            if getattr(pin, key) is not None:
                raise HeldaError(f"{label}: an internal pin has no {key}")
        if pin.clock or pin.timings or pin.power:
            raise HeldaError(f"{label}: an internal pin has no clock, timing or power")
    for node in nodes:
        if node not in named:
            raise HeldaError(f"{where} statetable node {node} has no internal pin")


def _check_clock_gate(cell: CellModel, where: str):
    roles = {}
    for pin in cell.pins:
        role = pin.clock_gate
        if role is None:
            continue
        label = f"{where} pin {pin.name}"
        if role not in CLOCK_GATE_ROLES:
            raise HeldaError(f"{label}: clock gate role {role!r} is not one of {', '.join(CLOCK_GATE_ROLES)}")
        if role in roles:
            raise HeldaError(f"{where}: pins {roles[role]} and {pin.name} are both clock_gate_{role}_pin")
        roles[role] = pin.name
        if role == "out":
            if pin.direction != "output" or pin.state_function is None:
                raise HeldaError(f"{label}: a clock gate output must be an output with a state_function")
        elif pin.direction != "input":
            raise HeldaError(f"{label}: a clock gate {role} pin must be an input")
        elif pin.clock != (role == "clock"):
            raise HeldaError(f"{label}: clock : true belongs to the clock gate clock pin alone")

    if cell.clock_gating is None:
        if roles:
            raise HeldaError(f"{where}: clock gate pins without clock_gating_integrated_cell")
        return
    if cell.clock_gating not in CLOCK_GATING_KINDS:
        raise HeldaError(f"{where}: clock_gating_integrated_cell {cell.clock_gating!r} is not written")
    if cell.state is None or cell.state.kind != "statetable":
        raise HeldaError(f"{where}: an integrated clock gate is written with a statetable")
    for role in ("enable", "test", "clock"):
        if role in roles and roles[role] not in cell.state.table_inputs:
            raise HeldaError(f"{where}: clock_gate_{role}_pin {roles[role]} is not an input of the statetable")

    # a precontrol or postcontrol gate has a test pin, a plain latch gate has none
    needed = {"enable", "clock", "out"} | ({"test"} if "control" in cell.clock_gating else set())
    for role in CLOCK_GATE_ROLES:
        if role in needed and role not in roles:
            raise HeldaError(f"{where}: {cell.clock_gating} has no clock_gate_{role}_pin")
        if role in roles and role not in needed:
            raise HeldaError(f"{where}: {cell.clock_gating} has no use for clock_gate_{role}_pin {roles[role]}")


def _check_expression(text, names: set, where: str):
    if not isinstance(text, str):
        raise HeldaError(f"{where} {text!r} is not Liberty expression text")
    if not text.strip():
        raise HeldaError(f"{where} is empty")
    _, used = _parse_expression(text, where)
    unknown = sorted(used - set(names))
    if unknown:
        raise HeldaError(f"{where} {text!r} names {', '.join(unknown)}, which the cell does not have")


def _axis_values(header: Header, cell: CellModel) -> tuple[list, list]:
    slews, loads = [], []

    def collect(variables, indices):
        for variable, index in zip(variables, indices):
            index = _plain(index)
            if not isinstance(index, (list, tuple)):
                continue
            values = [float(_number(value, f"{cell.name} table index")) for value in index]
            if variable in SLEW_VARIABLES:
                slews.extend(values)
            elif variable in LOAD_VARIABLES:
                loads.extend(values)

    # Only the tables the cell carries count, because a kit header also holds driver waveform
    # templates whose input_net_transition axis runs to thousands of ps.
    for pin in cell.pins:
        groups = [timing.tables for timing in pin.timings] + [power.tables for power in pin.power]
        for tables in groups:
            for table in tables.values():
                template = header.templates.get(getattr(table, "template", None))
                if template is not None:
                    collect(template.variables, [table.index_1, table.index_2])
    return slews, loads


# expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])\b|([!'*&+|^()]))")


def _tokens(text: str, where: str) -> list:
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise HeldaError(f"{where} {text!r}: cannot read from {text[position:]!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


def _parse_expression(text: str, where: str = "expression"):
    tokens = _tokens(text, where)
    position = 0
    used = set()

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def fail(message):
        raise HeldaError(f"{where} {text!r}: {message}")

    # Liberty binds ! and ' first, then ^, then AND (* & or a space), then OR (+ |).
    def parse_or():
        terms = [parse_and()]
        while peek() in (("op", "+"), ("op", "|")):
            take()
            terms.append(parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_and():
        factors = [parse_xor()]
        while True:
            kind, value = peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                take()
                factors.append(parse_xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                factors.append(parse_xor())
            else:
                break
        return factors[0] if len(factors) == 1 else ("and", factors)

    def parse_xor():
        operands = [parse_unary()]
        while peek() == ("op", "^"):
            take()
            operands.append(parse_unary())
        return operands[0] if len(operands) == 1 else ("xor", operands)

    def parse_unary():
        if peek() == ("op", "!"):
            take()
            return ("not", parse_unary())
        node = parse_primary()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def parse_primary():
        kind, value = take()
        if kind == "name":
            used.add(value)
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            inner = parse_or()
            if take() != ("op", ")"):
                fail("unbalanced parentheses")
            return ("paren", inner)
        if kind is None:
            fail("ends early")
        fail(f"unexpected {value!r}")

    if not tokens:
        fail("is empty")
    tree = parse_or()
    if position != len(tokens):
        fail(f"unexpected {peek()[1]!r}")
    return tree, used


# SDF and Verilog bind ~ first, then &, then ^, then |.
SDF_OPERATORS = {"or": (" | ", 1), "xor": (" ^ ", 2), "and": (" & ", 3)}


def _emit_sdf(node, context: int) -> str:
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "paren":
        return f"({_emit_sdf(node[1], 0)})"
    if kind == "not":
        return "~" + _emit_sdf(node[1], 4)
    joiner, level = SDF_OPERATORS[kind]
    text = joiner.join(_emit_sdf(child, level + 1) for child in node[1])
    return f"({text})" if level < context else text


# text

def _number(value, where: str) -> str:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise HeldaError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise HeldaError(f"{where}: {value!r} is not finite")
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def _capacitance_range(value, span, where: str) -> str:
    try:
        least, largest = span
    except (TypeError, ValueError):
        raise HeldaError(f"{where}_capacitance_range is not a pair: {span!r}") from None
    least, largest = _number(least, f"{where} least capacitance"), _number(largest, f"{where} largest capacitance")
    if float(least) > float(largest):
        raise HeldaError(f"{where}_capacitance_range runs from {least} down to {largest}")
    if value is not None and not float(least) <= float(_number(value, where)) <= float(largest):
        raise HeldaError(f"{where}_capacitance {value} lies outside its range ({least}, {largest})")
    return f"{least}, {largest}"


def _row(values, where: str) -> str:
    return '"' + ", ".join(_number(value, where) for value in values) + '"'


def _quote(text: str) -> str:
    if '"' in text or "\n" in text:
        raise HeldaError(f"{text!r} cannot be written as a Liberty string")
    return f'"{text}"'


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attr(self, key, value):
        self.line(f"{key} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"
