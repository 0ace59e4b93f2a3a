import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from helda.model import HeldaError

PROJECT = "helda"
PROJECT_KINDS = ("cell", "arc", "corner", "study", "fault", "budget", "bench", "refine", "flavour", "cluster",
                 "format")
OPENINGS = ("not built yet:", "not measured:", "figure not met:", "model misses:", "tool:")
MEASURED_OPENINGS = ("figure not met:", "model misses:")

# signoff's accuracy checks and the project's own; none of them may stand on the open list
ACCURACY_CHECKS = ("reference", "arcs", "unseen", "unseen_point", "unseen_points", "paths", "timed_path",
                   "timed_paths", "solver", "constraint_bound", "constraint_bounds", "accuracy", "kit_median")

ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")
MEASURED = re.compile(r"\d(\.\d+)?\s*(%|ps|fF|pW|fJ|ns|runs?\b|ngspice runs)")


@dataclass
class Row:
    line: int
    key: str
    name: str
    check: str
    item: str
    reason: str


def configuration_names(signoff_folder: Path) -> set[str]:
    """Names that signoff gives its configurations, from the file names of signoff/*.toml."""
    return {path.stem for path in Path(signoff_folder).glob("*.toml") if not path.name.endswith(".limits.toml")}


def read_pending(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise HeldaError(f"open list {path} not found")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        found = ROW.match(text)
        if found is None:
            raise HeldaError(f"{path}:{number}: a row needs a key and a reason: {text!r}")
        parts = found["key"].split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise HeldaError(f"{path}:{number}: key {found['key']!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        rows.append(Row(number, found["key"], parts[0], parts[1], parts[2] if len(parts) == 3 else "",
                        found["reason"].strip()))
    return rows


def normalised(check: str) -> str:
    return check.lower().replace("-", "_")


def row_faults(row: Row, configurations: set[str]) -> list[str]:
    faults = []
    where = f"line {row.line} ({row.key})"
    for part in (row.check, row.item):
        if normalised(part) in ACCURACY_CHECKS:
            faults.append(f"{where}: the accuracy check {part} may not stand on the open list; "
                          "leave the cell, arc or corner out of the library and list it by name")

    if row.name == PROJECT:
        if row.check not in PROJECT_KINDS:
            faults.append(f"{where}: {row.check!r} is none of the project's row kinds ({', '.join(PROJECT_KINDS)})")
        elif not row.item:
            faults.append(f"{where}: a {row.check} row names its {row.check}")
    elif not any(fnmatch.fnmatchcase(name, row.name) for name in configurations):
        faults.append(f"{where}: {row.name!r} is neither {PROJECT} nor a signoff configuration "
                      f"({', '.join(sorted(configurations)) or 'none found'})")

    opening = next((each for each in OPENINGS if row.reason.startswith(each)), None)
    if opening is None:
        faults.append(f"{where}: the reason starts with none of {', '.join(OPENINGS)}")
    elif not row.reason[len(opening):].strip():
        faults.append(f"{where}: the reason says nothing after {opening!r}")
    elif opening in MEASURED_OPENINGS and not MEASURED.search(row.reason):
        faults.append(f"{where}: a {opening.rstrip(':')} row gives its measured figure with its unit")
    return faults


def check_pending(path: Path, signoff_folder: Path | None = None) -> list[Row]:
    """Rows of the open list, or an error naming every row that is garbled or keys an accuracy check."""
    path = Path(path)
    configurations = configuration_names(signoff_folder if signoff_folder is not None else path.parent)
    rows = read_pending(path)
    faults = [fault for row in rows for fault in row_faults(row, configurations)]
    if faults:
        raise HeldaError(f"{path}:\n  " + "\n  ".join(faults))
    return rows
