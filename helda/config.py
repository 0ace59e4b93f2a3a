import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from helda.files import read_text
from helda.model import NAME, Corner, HeldaError
from helda.netlist import PROCESSES


@dataclass
class Config:
    path: Path
    kit: str
    library: str
    cells: list[str]
    corners: list[Corner]
    workers: int | None = None
    seed: int = 1
    unseen_per_table: int = 3
    max_runs: int = 5000
    refine: bool = True
    solver: bool = True
    arcs: list[tuple[str, ...]] | None = None     # (pin, related_pin, timing_type[, edge]); None keeps every arc
    netlist: Path | None = None
    extra: dict = field(default_factory=dict)

    def netlist_file(self, kit) -> Path:
        return self.netlist if self.netlist is not None else kit.netlist


def shown(path) -> str:
    """A path as reports print it, relative to the working folder where it lies inside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.name


def load(path) -> Config:
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise HeldaError(f"{path}: {error}")

    known = {"kit", "library", "cells", "corner", "characterise", "netlist"}
    unknown = set(data) - known
    if unknown:
        raise HeldaError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("kit", "library", "cells", "corner"):
        if key not in data:
            raise HeldaError(f"{path}: missing {key}")

    # names and cells
    for key in ("kit", "library"):
        if not isinstance(data[key], str):
            raise HeldaError(f"{path}: {key} must be a string, not {data[key]!r}")
    if not NAME.fullmatch(data["library"]):
        raise HeldaError(f"{path}: library {data['library']!r} is not a Liberty identifier")
    cells = data["cells"]
    if not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise HeldaError(f"{path}: cells must be a list of cell names, not {cells!r}")
    if not cells:
        raise HeldaError(f"{path}: cells is empty")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise HeldaError(f"{path}: cells {', '.join(repeated)} listed more than once")

    # a netlist is found from the folder of the configuration that names it
    netlist = None
    if "netlist" in data:
        if not isinstance(data["netlist"], str):
            raise HeldaError(f"{path}: netlist must be a path in a string, not {data['netlist']!r}")
        netlist = path.parent / Path(data["netlist"]).expanduser()
        if netlist.is_dir():
            raise HeldaError(f"{path}: netlist {netlist} is a folder, not a file")
        if not netlist.is_file():
            raise HeldaError(f"{path}: netlist {netlist} not found")

    # corners
    if isinstance(data["corner"], dict):
        raise HeldaError(f"{path}: corner is a single [corner] table; each corner is written as [[corner]]")
    if not isinstance(data["corner"], list):
        raise HeldaError(f"{path}: corner must be a list of [[corner]] tables, not {data['corner']!r}")
    if not data["corner"]:
        raise HeldaError(f"{path}: no [[corner]] table")
    corner_keys = {"name", "process", "vdd", "temp", "kit_table"}
    corners = []
    for entry in data["corner"]:
        if not isinstance(entry, dict):
            raise HeldaError(f"{path}: corner must be a [[corner]] table, not {entry!r}")
        if set(entry) - corner_keys:
            raise HeldaError(f"{path}: unknown keys {sorted(set(entry) - corner_keys)} in corner "
                             f"{entry.get('name', '?')}")
        missing = sorted({"name", "process", "vdd", "temp"} - set(entry))
        if missing:
            raise HeldaError(f"{path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise HeldaError(f"{path}: corner name {name!r} is not a Liberty identifier")
        if name in (corner.name for corner in corners):
            raise HeldaError(f"{path}: corner {name} appears twice")
        vdd = _number(entry["vdd"], f"{path}: corner {name} vdd")
        temp = _number(entry["temp"], f"{path}: corner {name} temp")
        if vdd <= 0:
            raise HeldaError(f"{path}: corner {name} vdd is {vdd:g} V, it must be positive")
        kit_table = _flag(entry.get("kit_table", True), f"{path}: corner {name} kit_table")
        corner = Corner(name, str(entry["process"]).upper(), vdd, temp, kit_table)
        if corner.process not in PROCESSES:
            raise HeldaError(f"{path}: corner {corner.name} has process {corner.process}, not one of {PROCESSES}")
        corners.append(corner)

    # run settings
    run = data.get("characterise", {})
    if not isinstance(run, dict):
        raise HeldaError(f"{path}: characterise must be a [characterise] table, not {run!r}")
    allowed = {"workers", "seed", "unseen_per_table", "max_runs", "refine", "solver", "arcs"}
    if set(run) - allowed:
        raise HeldaError(f"{path}: unknown [characterise] keys {sorted(set(run) - allowed)}")
    where = f"{path}: [characterise]"
    workers = run.get("workers")
    if workers is not None:
        workers = _count(workers, f"{where} workers", least=1)
    arcs = _arc_entries(run["arcs"], f"{where} arcs") if "arcs" in run else None
    return Config(path, data["kit"], data["library"], list(cells), corners,
                  workers=workers, seed=_count(run.get("seed", 1), f"{where} seed", least=0),
                  unseen_per_table=_count(run.get("unseen_per_table", 3), f"{where} unseen_per_table", least=0),
                  max_runs=_count(run.get("max_runs", 5000), f"{where} max_runs", least=1),
                  refine=_flag(run.get("refine", True), f"{where} refine"),
                  solver=_flag(run.get("solver", True), f"{where} solver"), arcs=arcs, netlist=netlist)


def _arc_entries(value, what: str) -> list[tuple[str, ...]]:
    if not isinstance(value, list) or not all(isinstance(entry, str) for entry in value):
        raise HeldaError(f"{what} must be a list of strings such as \"Q D combinational rise\", not {value!r}")
    if not value:
        raise HeldaError(f"{what} is empty, so no arc would be characterised")
    entries = []
    for text in value:
        words = tuple(text.split())
        if len(words) not in (3, 4):
            raise HeldaError(f"{what} entry {text!r} has {len(words)} words, not PIN RELATED_PIN TIMING_TYPE "
                             "and an optional rise or fall")
        if len(words) == 4 and words[3] not in ("rise", "fall"):
            raise HeldaError(f"{what} entry {text!r} ends in {words[3]!r}, not rise or fall")

        # an entry without an edge names both, so it overlaps any entry of the same arc
        for earlier in entries:
            if earlier[:3] == words[:3] and (len(earlier) == 3 or len(words) == 3 or earlier[3] == words[3]):
                raise HeldaError(f"{what} entry {text!r} repeats {' '.join(earlier)!r}")
        entries.append(words)
    return entries


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeldaError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def _count(value, what: str, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise HeldaError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def _flag(value, what: str) -> bool:
    if not isinstance(value, bool):
        raise HeldaError(f"{what} must be true or false, not {value!r}")
    return value
