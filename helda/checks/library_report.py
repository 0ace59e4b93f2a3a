import json
import math
from pathlib import Path

from helda.files import read_text, write_text
from helda.model import HeldaError

CHECK_STATES = ("pass", "fail", "open", "n/a", "error")


def _json(path: Path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise HeldaError(f"{path} is missing; the {what} has not been made")
    try:
        data = json.loads(read_text(path, what))
    except ValueError as error:
        raise HeldaError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise HeldaError(f"{path} holds no {what}")
    return data


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeldaError(f"{where} is {value!r}, not a number")
    return float(value)


def worst_unseen(summary: dict, where: str) -> tuple[float, str, int]:
    """The largest unseen-point error of every table of every written cell, the table it lies in, and the
    number of unseen points."""
    cells = summary.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise HeldaError(f"{where} has no cells")
    worst, name, count = -1.0, "", 0
    for cell, entry in sorted(cells.items()):
        tables = entry.get("tables") if isinstance(entry, dict) else None
        if not isinstance(tables, list) or not tables:
            raise HeldaError(f"{where}: {cell} has no tables")
        for table in tables:
            points = table.get("unseen") if isinstance(table, dict) else None
            if not isinstance(points, list):
                raise HeldaError(f"{where}: a table of {cell} has no unseen points")
            for point in points:
                error = _number(point.get("error") if isinstance(point, dict) else None,
                                f"{where}: unseen error of {cell} {table.get('name')}")
                count += 1
                if error > worst:
                    worst, name = error, f"{cell} {table.get('name')}"
    if count == 0:
        raise HeldaError(f"{where} holds no unseen point")
    return worst, name, count


def render(signoff: dict, summary: dict, *, commit: str, date: str, signoff_path: str, summary_path: str) -> str:
    verdict = signoff.get("verdict")
    checks = signoff.get("checks")
    if not isinstance(verdict, str) or not verdict or not isinstance(checks, dict) or not checks:
        raise HeldaError(f"{signoff_path} has no verdict or no checks")
    figures = signoff.get("figures")
    if not isinstance(figures, dict):
        raise HeldaError(f"{signoff_path} has no figures")
    medians = {name: _number(value, f"{signoff_path} figure {name}") for name, value in sorted(figures.items())
               if name.startswith("kit_median_error_")}
    if not medians:
        raise HeldaError(f"{signoff_path} has no median error against the kit")
    corner = summary.get("corner")
    if not isinstance(corner, str) or not corner:
        raise HeldaError(f"{summary_path} names no corner")
    cells = summary.get("cells") if isinstance(summary.get("cells"), dict) else {}
    written = sorted(cell for cell, entry in cells.items() if isinstance(entry, dict) and entry.get("in_library"))
    left = sorted(cell for cell in cells if cell not in written)
    worst, table, count = worst_unseen(summary, summary_path)
    runs = _number(summary.get("ngspice_runs"), f"{summary_path} ngspice_runs")
    reused = _number(summary.get("reused_runs"), f"{summary_path} reused_runs")

    lines = ["# Library sign-off", "",
             f"`signoff run signoff/helda_library.toml` (`make library-signoff`) ran on {date} at commit {commit} "
             f"on the library that `helda characterise {summary.get('config')} --build build/library --corner "
             f"{corner}` (`make library`) wrote. This file was rendered from `{signoff_path}` and `{summary_path}` "
             "by `helda library-report`.", "",
             f"Verdict: SIGNOFF {verdict}.", "",
             "| check | result | items passed | notes |", "|---|---|---|---|"]
    for name, check in checks.items():
        if not isinstance(check, dict) or check.get("status") not in CHECK_STATES:
            raise HeldaError(f"{signoff_path}: check {name} has no status")
        items = check.get("items") if isinstance(check.get("items"), list) else []
        passed = sum(1 for item in items if isinstance(item, dict) and item.get("status") == "pass")
        notes = "; ".join(str(note) for note in check.get("notes") or [])
        lines.append(f"| {name} | {check['status']} | {passed} of {len(items)} | {notes.replace('|', '/')} |")
    lines += ["", "| figure | value |", "|---|---|"]
    for name, value in medians.items():
        lines.append(f"| {name} | {value:.2f}% |")
    lines += ["", f"Cells written at {corner}: {', '.join(written) or 'none'}. "
              f"Left out: {', '.join(left) or 'none'}. The characterisation started {runs:.0f} ngspice runs and "
              f"reused {reused:.0f} finished ones from its store. The worst of its {count} unseen points is "
              f"{worst:.2f} ps off the table, in {table}.", ""]
    return "\n".join(lines)


def write_library_report(signoff_report: Path, summary_path: Path, out: Path, *, commit: str, date: str) -> Path:
    text = render(_json(signoff_report, "signoff report"), _json(summary_path, "characterisation summary"),
                  commit=commit, date=date, signoff_path=Path(signoff_report).as_posix(),
                  summary_path=Path(summary_path).as_posix())
    return write_text(out, text, "library report")
