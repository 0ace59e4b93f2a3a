import os
import re
from dataclasses import dataclass
from pathlib import Path

from helda.files import read_text
from helda.model import Circuit, Device, HeldaError

PROCESSES = ("TT", "FF", "SS")
SUPPLIES = ("VDD", "VSS")
CELL_SUFFIX = "_ASAP7_75t_R"


# kit files

@dataclass(frozen=True)
class KitPaths:
    kit: str
    netlist: Path
    model_dir: Path
    osdi: Path
    flow_home: Path | None

    def model(self, process: str = "TT") -> Path:
        return _existing(self.model_dir / f"7nm_{process_name(process)}.pm")

    def liberty(self, process: str = "TT") -> Path:
        name = f"asap7sc7p5t_SEQ_RVT_{process_name(process)}_nldm_220123.lib"
        return _existing(self._platform() / "lib" / "NLDM" / name)

    @property
    def lef(self) -> Path:
        return _existing(self._platform() / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef")

    @property
    def gds(self) -> Path:
        return _existing(self._platform() / "gds" / "asap7sc7p5t_28_R_220121a.gds")

    def _platform(self) -> Path:
        if self.flow_home is None:
            raise HeldaError("$FLOW_HOME is not set, so the kit Liberty, LEF and GDS cannot be found")
        return self.flow_home / "platforms" / self.kit


def kit_paths(kit: str = "asap7") -> KitPaths:
    if kit != "asap7":
        raise HeldaError(f"unknown kit {kit!r}: only asap7 is installed")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HeldaError("$PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    flow_home = os.environ.get("FLOW_HOME")

    paths = KitPaths(
        kit=kit,
        netlist=_existing(root / "netlist" / "asap7sc7p5t_28_R.sp"),
        model_dir=root / "models" / "ngspice",
        osdi=_existing(root / "models" / "osdi" / "bsimcmg.osdi"),
        flow_home=Path(flow_home) if flow_home else None,
    )
    for process in PROCESSES:
        paths.model(process)
    return paths


def process_name(process: str) -> str:
    if process.upper() not in PROCESSES:
        raise HeldaError(f"unknown process {process!r}: expected one of {', '.join(PROCESSES)}")
    return process.upper()


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise HeldaError(f"kit file not found: {path}")
    return path


def full_cell_name(cell: str, names, source=None) -> str:
    names = set(names)
    if cell in names:
        return cell
    if cell + CELL_SUFFIX in names:
        return cell + CELL_SUFFIX
    raise HeldaError(f"cell {cell} not found" + (f" in {source}" if source else ""))


# values

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


def spice_value(text: str) -> float:
    match = _NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = _SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# file structure

@dataclass
class _Statement:
    line: int           # 1-based number of the first physical line
    text: str


@dataclass
class _Block:
    name: str
    ports: list[str]
    line: int
    statements: list[_Statement]
    raw: list[str]      # physical lines from .subckt to .ends


def _statements(lines: list[str], first: int, source: str) -> list[_Statement]:
    statements: list[_Statement] = []
    for offset, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise HeldaError(f"{source} line {first + offset}: continuation without a statement")
            statements[-1].text += " " + stripped[1:]
        else:
            statements.append(_Statement(first + offset, stripped))
    return statements


def _index(text: str, source: str) -> tuple[list[str], dict[str, tuple[int, int]]]:
    lines = text.splitlines()
    spans: dict[str, tuple[int, int]] = {}
    open_name = None
    start = 0
    for number, line in enumerate(lines):
        head = line.lstrip()[:7].lower()
        if head.startswith(".subckt"):
            if open_name is not None:
                raise HeldaError(f"{source} line {start + 1}: .subckt {open_name} is not terminated by .ends")
            fields = line.split()
            if len(fields) < 2:
                raise HeldaError(f"{source} line {number + 1}: .subckt without a name")
            open_name, start = fields[1], number
        elif head.startswith(".ends"):
            if open_name is None:
                raise HeldaError(f"{source} line {number + 1}: .ends without .subckt")
            spans[open_name] = (start, number)
            open_name = None
    if open_name is not None:
        raise HeldaError(f"{source} line {start + 1}: .subckt {open_name} is not terminated by .ends "
                         f"before the file ends at line {len(lines)}, so the netlist may be cut short")
    return lines, spans


def _block(lines: list[str], spans: dict[str, tuple[int, int]], name: str, source: str) -> _Block:
    start, end = spans[name]
    raw = lines[start:end + 1]
    statements = _statements(raw, start + 1, source)
    header = statements[0].text.split()
    return _Block(name, header[2:], start + 1, statements[1:-1], raw)


# union of nodes

class _Nets:
    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, node: str) -> str:
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a: str, b: str) -> None:
        self.parent[self.find(a)] = self.find(b)


# reading

class Netlist:
    """A SPICE file of cells, indexed once; each cell is read when asked for."""

    def __init__(self, path):
        self.path = Path(path)
        self.lines, self.spans = _index(read_text(self.path, "netlist", errors="replace"), str(self.path))
        self.cells = [name for name in self.spans if not name.upper().startswith("PM_")]
        if not self.cells:
            raise HeldaError(f"netlist {self.path} holds no .subckt of a cell, so it is not a SPICE or CDL "
                             f"netlist of cells")

    def read(self, cell: str) -> Circuit:
        return _read(self.lines, self.spans, full_cell_name(cell, self.cells, self.path), str(self.path))


def read_cell(sp_path, cell: str) -> Circuit:
    return read_cells(sp_path, [cell])[cell]


def read_cells(sp_path, cells) -> dict[str, Circuit]:
    netlist = Netlist(sp_path)
    return {cell: netlist.read(cell) for cell in cells}


def _read(lines, spans, name: str, source: str) -> Circuit:
    cell = _block(lines, spans, name, source)

    def fail(statement: _Statement, reason: str):
        raise HeldaError(f"{source} line {statement.line}: {reason}: {statement.text[:80]}")

    nets = _Nets()
    caps: list[tuple[str, str, float]] = []
    devices: list[tuple[_Statement, list[str], dict[str, str]]] = []
    parasitic_blocks: list[str] = []
    suffix_of: dict[str, str] = {}
    spelling: dict[str, str] = {}

    def element(statement: _Statement, fields: list[str], node):
        kind = fields[0][0].lower()
        if kind not in "rc" or len(fields) < 4:
            fail(statement, "unsupported element")
        try:
            value = spice_value(fields[3])
        except ValueError:
            fail(statement, "value does not parse")
        if kind == "r":
            nets.join(node(fields[1]), node(fields[2]))
        else:
            caps.append((node(fields[1]), node(fields[2]), value))

    for statement in cell.statements:
        fields = statement.text.split()
        kind = fields[0][0].lower()

        # parasitic network instance
        if kind == "x":
            model = fields[-1]
            if model not in spans or not model.upper().startswith("PM_"):
                fail(statement, f"instance of undefined PM_ subcircuit {model}")
            pm = _block(lines, spans, model, source)
            actual = fields[1:-1]
            if len(actual) != len(pm.ports):
                fail(statement, f"{len(actual)} nodes for the {len(pm.ports)} ports of {model}")
            ports = {port.lower(): node.lower() for port, node in zip(pm.ports, actual)}
            instance = fields[0].lower()

            def local(node, ports=ports, instance=instance):
                return ports.get(node.lower(), f"{instance}/{node.lower()}")

            for inner in pm.statements:
                element(inner, inner.text.split(), local)
            for node in actual:
                spelling.setdefault(node.lower(), node)
            for node in actual[1:]:
                suffix_of.setdefault(node.lower(), model.split("%", 1)[-1])
            if model not in parasitic_blocks:
                parasitic_blocks.append(model)

        elif kind == "m":
            if len(fields) < 6:
                fail(statement, "device line is incomplete")
            params = {}
            for field in fields[6:]:
                key, sep, value = field.partition("=")
                if not sep:
                    fail(statement, f"parameter {field} has no value")
                params[key.lower()] = value
            # $X and $Y place the device in the layout; a CDL netlist has none
            for key in ("nfin", "l"):
                if key not in params:
                    fail(statement, f"device has no {key}")
            for node in fields[1:5]:
                spelling.setdefault(node.lower(), node)
            devices.append((statement, fields, params))

        else:
            for node in fields[1:3]:
                spelling.setdefault(node.lower(), node)
            element(statement, fields, str.lower)

    # logical net names
    port_of = {port.lower(): port for port in cell.ports}
    for node in list(spelling) + list(port_of) + [end for cap in caps for end in cap[:2]]:
        nets.find(node)
    candidates: dict[str, list[tuple[int, str]]] = {}
    for node in list(nets.parent):
        root = nets.find(node)
        if node in port_of:
            rank = (0, port_of[node])
        elif node in suffix_of:
            rank = (1, suffix_of[node])
        elif "/" not in node:
            rank = (2, spelling.get(node, node))
        else:
            continue
        candidates.setdefault(root, []).append(rank)
    net_name: dict[str, str] = {}
    taken: dict[str, str] = {}
    for root in {nets.find(node) for node in nets.parent}:
        if root not in candidates:
            raise HeldaError(f"{source}: parasitic node {root} of {name} reaches no cell node")
        label = min(candidates[root])[1]
        if label in taken:
            raise HeldaError(f"{source}: two nets of {name} are both named {label}")
        taken[label] = root
        net_name[root] = label

    def logical(node: str) -> str:
        return net_name[nets.find(node)]

    power = _supply(cell.ports, "VDD", name, source)
    ground = _supply(cell.ports, "VSS", name, source)

    # devices
    circuit_devices = []
    nodes: dict[str, str] = {}
    for statement, fields, params in devices:
        model = fields[5]
        if model.lower().startswith("nmos"):
            device_kind = "nmos"
        elif model.lower().startswith("pmos"):
            device_kind = "pmos"
        else:
            fail(statement, f"unknown device model {model}")
        try:
            nfin = int(params["nfin"])
            length = spice_value(params["l"])
            x = float(params["$x"]) if "$x" in params else None
            y = float(params["$y"]) if "$y" in params else None
        except ValueError:
            fail(statement, "value does not parse")
        if nfin < 1:
            fail(statement, "nfin must be at least 1")
        drain, gate, source_net, bulk = (logical(node.lower()) for node in fields[1:5])
        for node, label in zip(fields[1:5], (drain, gate, source_net, bulk)):
            nodes.setdefault(label, node)
        circuit_devices.append(Device(fields[0], device_kind, drain, gate, source_net, bulk,
                                      nfin, length, model, x, y))

    # capacitance
    ground_cap = {label: 0.0 for label in net_name.values() if label not in (power, ground)}
    coupling: dict[tuple[str, str], float] = {}
    for a, b, value in caps:
        a, b = logical(a), logical(b)
        if a == b:
            continue
        if a in (power, ground) and b in (power, ground):
            continue
        if b in (power, ground):
            ground_cap[a] += value
        elif a in (power, ground):
            ground_cap[b] += value
        else:
            key = (min(a, b), max(a, b))
            coupling[key] = coupling.get(key, 0.0) + value

    # pin directions
    gates = {device.gate for device in circuit_devices}
    channels = {device.drain for device in circuit_devices} | {device.source for device in circuit_devices}
    inputs, outputs = [], []
    for port in cell.ports:
        if port in (power, ground):
            continue
        label = logical(port.lower())
        if label in channels:
            outputs.append(port)
        elif label in gates:
            inputs.append(port)
        else:
            raise HeldaError(f"{source}: port {port} of {name} reaches no device")

    spice = "\n\n".join(_spice_block(_block(lines, spans, block, source).raw)
                        for block in parasitic_blocks + [name]) + "\n"
    return Circuit(name, list(cell.ports), inputs, outputs, power, ground,
                   circuit_devices, ground_cap, coupling, spice, nodes)


def _supply(ports: list[str], supply: str, name: str, source: str) -> str:
    for port in ports:
        if port.upper() == supply:
            return port
    raise HeldaError(f"{source}: cell {name} has no {supply} port")


_WIDTH = re.compile(r"\s+W=\S+", re.IGNORECASE)


def _spice_block(raw: list[str]) -> str:
    # devices get an N prefix because ngspice passes only N instances to an OSDI model,
    # and W is dropped since BSIM-CMG is sized by nfin and L
    out = []
    in_device = False
    for line in raw:
        stripped = line.lstrip()
        if stripped.startswith("+"):
            out.append(_WIDTH.sub("", line) if in_device else line)
            continue
        if stripped.startswith("*") or not stripped:
            out.append(line)
            continue
        in_device = stripped[0] in "mM"
        if in_device:
            line = "N" + stripped
            line = _WIDTH.sub("", line)
        out.append(line)
    return "\n".join(out)
