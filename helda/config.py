import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .model import Corner, HeldaError
from .netlist import PROCESSES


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
    netlist: Path | None = None
    extra: dict = field(default_factory=dict)

    def netlist_file(self, kit) -> Path:
        return self.netlist if self.netlist is not None else kit.netlist


ROOT = Path(__file__).resolve().parent.parent


def shown(path) -> str:
    """A configuration path as reports print it, relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def load(path) -> Config:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise HeldaError(f"{path}: no such configuration")
    except tomllib.TOMLDecodeError as error:
        raise HeldaError(f"{path}: {error}")

    known = {"kit", "library", "cells", "corner", "characterise", "netlist"}
    unknown = set(data) - known
    if unknown:
        raise HeldaError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("kit", "library", "cells", "corner"):
        if key not in data:
            raise HeldaError(f"{path}: missing {key}")

    # a netlist is found from the folder of the configuration that names it
    netlist = None
    if "netlist" in data:
        netlist = path.parent / Path(str(data["netlist"])).expanduser()
        if not netlist.is_file():
            raise HeldaError(f"{path}: netlist {netlist} not found")

    corner_keys = {"name", "process", "vdd", "temp", "kit_table"}
    corners = []
    for entry in data["corner"]:
        if not isinstance(entry, dict):
            raise HeldaError(f"{path}: corner must be a [[corner]] table, not {entry!r}")
        if set(entry) - corner_keys:
            raise HeldaError(f"{path}: unknown keys {sorted(set(entry) - corner_keys)} in corner "
                             f"{entry.get('name', '?')}")
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]).upper(), float(entry["vdd"]),
                            float(entry["temp"]), bool(entry.get("kit_table", True)))
        except KeyError as error:
            raise HeldaError(f"{path}: corner {entry.get('name', '?')} lacks {error}")
        if corner.process not in PROCESSES:
            raise HeldaError(f"{path}: corner {corner.name} has process {corner.process}, not one of {PROCESSES}")
        corners.append(corner)

    run = data.get("characterise", {})
    allowed = {"workers", "seed", "unseen_per_table", "max_runs", "refine", "solver"}
    if set(run) - allowed:
        raise HeldaError(f"{path}: unknown [characterise] keys {sorted(set(run) - allowed)}")
    return Config(path, data["kit"], data["library"], list(data["cells"]), corners,
                  workers=run.get("workers"), seed=int(run.get("seed", 1)),
                  unseen_per_table=int(run.get("unseen_per_table", 3)),
                  max_runs=int(run.get("max_runs", 5000)), refine=bool(run.get("refine", True)),
                  solver=bool(run.get("solver", True)), netlist=netlist)
