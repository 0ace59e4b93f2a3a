import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from helda.files import read_text
from helda.model import Header, HeldaError, Template
from helda.netlist import full_cell_name

UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
         "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
) + ("slew_derate_from_library",)
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

_FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)
_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)


# edge of the output or constrained pin that each table times
TABLE_EDGES = {"cell_rise": "rise", "rise_transition": "rise", "rise_constraint": "rise",
               "cell_fall": "fall", "fall_transition": "fall", "fall_constraint": "fall"}
SPLIT_TYPES = {"combinational_rise": "rise", "combinational_fall": "fall"}


@dataclass(frozen=True)
class KitArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    edges: frozenset[str] = frozenset()

    @property
    def base_type(self) -> str:
        return "combinational" if self.timing_type in SPLIT_TYPES else self.timing_type

    @property
    def timed(self) -> frozenset[tuple[str, str, str, str]]:
        """The edges that STA times through this group, as (pin, related_pin, timing_type, edge)."""
        return frozenset((self.pin, self.related_pin, self.base_type, edge) for edge in self.edges)


def _text(value) -> str:
    return str(getattr(value, "value", value))


def _name(group, path: Path, owner: str) -> str:
    if not group.args:
        raise HeldaError(f"{path}: a {group.group_name} group of {owner} has no name")
    return _text(group.args[0])


def _parse(text: str, path: Path):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise HeldaError(f"{path}: Liberty does not parse: {error}") from error


def _read(lib_path) -> tuple[Path, str]:
    path = Path(lib_path)
    return path, read_text(path, "Liberty file")


# header

def read_header(lib_path) -> Header:
    path, text = _read(lib_path)
    match = _FIRST_CELL.search(text)
    head = text[:match.start()] + "}\n" if match else text
    library = _parse(head, path)

    def single(name: str):
        values = library.get_attributes(name)
        if len(values) != 1:
            raise HeldaError(f"{path}: header attribute {name} is missing or repeated")
        return values[0]

    def number(name: str) -> float:
        value = single(name)
        try:
            return float(_text(value))
        except (TypeError, ValueError):
            raise HeldaError(f"{path}: header attribute {name} is not a number: {value}") from None

    units = {}
    for name in UNITS:
        value = single(name)
        if name == "capacitive_load_unit":
            if not isinstance(value, list) or len(value) != 2:
                raise HeldaError(f"{path}: capacitive_load_unit is garbled: {value}")
            units[name] = f"{_text(value[0])},{_text(value[1])}"
        else:
            units[name] = _text(value)
        if not re.fullmatch(r"[\d.]+,?[a-zA-Z]+", units[name]):
            raise HeldaError(f"{path}: {name} is garbled: {units[name]}")

    thresholds = {name: number(name) for name in THRESHOLDS}
    nominal = {name: number(name) for name in NOMINAL}

    templates = {}
    for kind in TEMPLATE_KINDS:
        for group in library.get_groups(kind):
            template = _template(group, kind, path)
            templates[template.name] = template

    return Header(_text(library.args[0]) if library.args else "", units, thresholds, nominal, templates)


def _template(group, kind: str, path: Path) -> Template:
    name = _text(group.args[0]) if group.args else ""
    if not name:
        raise HeldaError(f"{path}: {kind} without a name")
    variables, indices = [], []
    for number in (1, 2, 3):
        variable = group.get_attributes(f"variable_{number}")
        index = group.get_attributes(f"index_{number}")
        if not variable and not index:
            break
        if len(variable) != 1 or len(index) != 1:
            raise HeldaError(f"{path}: {kind} {name} needs exactly one variable_{number} and index_{number}")
        try:
            values = [float(item) for item in ",".join(_text(part) for part in index[0]).split(",")]
        except (TypeError, ValueError):
            raise HeldaError(f"{path}: {kind} {name} has a garbled index_{number}") from None
        if values != sorted(set(values)):
            raise HeldaError(f"{path}: {kind} {name} index_{number} does not rise")
        variables.append(_text(variable[0]))
        indices.append(values)
    if not variables:
        raise HeldaError(f"{path}: {kind} {name} has no variables")
    return Template(name, kind, variables, indices)


# cells

def _cell(lib_path, cell: str):
    path, text = _read(lib_path)
    starts = {match.group(1): match for match in _CELL.finditer(text)}
    name = full_cell_name(cell, starts, path)
    start = starts[name].start()
    end = _group_end(text, starts[name].end() - 1, path, name)
    library = _parse("library (cut) {\n" + text[start:end] + "\n}\n", path)
    return library.get_groups("cell")[0], path, name


def _group_end(text: str, brace: int, path: Path, name: str) -> int:
    # braces inside quoted strings and comments do not count
    depth = 0
    position = brace
    length = len(text)
    while position < length:
        character = text[position]
        if character == '"':
            close = text.find('"', position + 1)
            position = length if close < 0 else close
        elif text.startswith("/*", position):
            close = text.find("*/", position + 2)
            position = length if close < 0 else close + 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise HeldaError(f"{path}: cell {name} is not closed")


def read_cell(lib_path, cell: str):
    """The parsed cell group of a Liberty file, with its full name."""
    group, _, name = _cell(lib_path, cell)
    return group, name


def read_pins(lib_path, cell: str) -> dict[str, str]:
    group, path, name = _cell(lib_path, cell)
    pins = {}
    for pin in group.get_groups("pin"):
        direction = pin.get_attributes("direction")
        if len(direction) != 1:
            raise HeldaError(f"{path}: pin {_name(pin, path, name)} of {name} has no single direction")
        pins[_name(pin, path, name)] = _text(direction[0])
    return pins


def read_arcs(lib_path, cell: str) -> list[KitArc]:
    """The timing groups of a cell, in the kit's Liberty or a written one."""
    group, path, name = _cell(lib_path, cell)
    arcs = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = timing.get_attributes("related_pin")
            if len(related) != 1:
                raise HeldaError(f"{path}: a timing group of {name} pin {_name(pin, path, name)} has no related_pin")
            timing_type = timing.get_attributes("timing_type")
            sense = timing.get_attributes("timing_sense")
            when = timing.get_attributes("when")
            arc = KitArc(
                pin=_name(pin, path, name),
                related_pin=_text(related[0]),
                timing_type=_text(timing_type[0]) if timing_type else "combinational",
                timing_sense=_text(sense[0]) if sense else None,
                when=_text(when[0]) if when else None,
                edges=frozenset(TABLE_EDGES[table.group_name] for table in timing.groups
                                if table.group_name in TABLE_EDGES),
            )
            where = f"{path}: {name} pin {arc.pin} timing group of {arc.related_pin} {arc.timing_type}"
            if not arc.edges:
                raise HeldaError(f"{where} has no delay, transition or constraint table")
            if arc.timing_type in SPLIT_TYPES and arc.edges != {SPLIT_TYPES[arc.timing_type]}:
                raise HeldaError(f"{where} holds a table of the {'/'.join(sorted(arc.edges))} edge")
            arcs.append(arc)
    return arcs


def read_state(lib_path, cell: str) -> dict:
    group, path, name = _cell(lib_path, cell)
    for kind in ("ff", "latch"):
        found = group.get_groups(kind)
        if found:
            state = {"kind": kind, "names": tuple(_text(arg) for arg in found[0].args)}
            for attribute in found[0].attributes:
                state[attribute.name] = _text(attribute.value)
            return state
    return {}


# layout

def cell_area(lef_path, cell: str) -> float:
    path = Path(lef_path)
    if not path.is_file():
        raise HeldaError(f"LEF file not found: {path}")
    text = path.read_text()
    macros = {match.group(1): match for match in re.finditer(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)}
    name = full_cell_name(cell, macros)
    start = macros[name].end()
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.MULTILINE).search(text, start)
    if end is None:
        raise HeldaError(f"{path}: MACRO {name} is not closed")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text[start:end.start()], re.MULTILINE)
    if len(size) != 1:
        raise HeldaError(f"{path}: MACRO {name} has no single SIZE")
    try:
        width, height = float(size[0][0]), float(size[0][1])
    except ValueError:
        raise HeldaError(f"{path}: MACRO {name} SIZE does not parse") from None
    if width <= 0 or height <= 0:
        raise HeldaError(f"{path}: MACRO {name} SIZE is not positive")
    return round(width * height, 9)


@dataclass(frozen=True)
class PinPower:
    pin: str
    when: str | None
    pg_pin: str | None
    tables: dict                      # rise_power, fall_power -> (index_1, values); a scalar has no index


def read_pin_power(lib_path, cell: str) -> list[PinPower]:
    """The internal_power groups of the input pins (those without related_pin) of a cell."""
    group, path, name = _cell(lib_path, cell)
    found = []
    for pin in group.get_groups("pin"):
        pin_name = _name(pin, path, name)
        for power in pin.get_groups("internal_power"):
            if power.get_attributes("related_pin"):
                continue
            when = power.get_attributes("when")
            pg_pin = power.get_attributes("related_pg_pin")
            tables = {}
            for edge in ("rise_power", "fall_power"):
                listed = power.get_groups(edge)
                if len(listed) > 1:
                    raise HeldaError(f"{path}: {name} pin {pin_name} has two {edge} tables in one group")
                for table in listed:
                    try:
                        values = [float(v) for v in table.get_array("values").flatten()]
                        index = ([float(v) for v in table.get_array("index_1").flatten()]
                                 if table.get_attributes("index_1") else [])
                    except (ValueError, TypeError) as error:
                        raise HeldaError(f"{path}: {name} pin {pin_name} {edge} does not parse ({error})") from None
                    if len(values) != max(len(index), 1):
                        raise HeldaError(f"{path}: {name} pin {pin_name} {edge} has {len(values)} values for "
                                         f"{len(index)} index points")
                    tables[edge] = (index, values)
            if not tables:
                raise HeldaError(f"{path}: {name} pin {pin_name} has an internal_power group without tables")
            found.append(PinPower(pin_name, _text(when[0]) if when else None,
                                  _text(pg_pin[0]) if pg_pin else None, tables))
    return found
