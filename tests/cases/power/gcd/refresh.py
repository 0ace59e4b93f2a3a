#!/usr/bin/env python3
"""Copies the tool outputs of one `helda power` run into this folder.

`make power` calls it after the report is copied to reports/power.md, so the outputs here are
the ones that report was rendered from. The logs name the flow's files from $FLOW_HOME on and the
project's files from the project folder on.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parents[3]
RUNS = ("kit", "helda")
STA_FILES = ("sta.log", "power.rpt", "flops.rpt")
TOP = "gcd"


def version(command: list[str], target: Path) -> None:
    done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=30)
    if done.returncode != 0:
        sys.exit(f"{' '.join(command)} exited with status {done.returncode}")
    target.write_text(done.stdout + done.stderr)


def sta_output(source: Path, target: Path) -> None:
    text = source.read_text()
    home = os.environ.get("FLOW_HOME")
    if home:
        for prefix in {str(Path(home).resolve()), home.rstrip("/")}:
            text = text.replace(prefix + "/", "$FLOW_HOME/")
    text = text.replace(str(PROJECT) + "/", "")
    target.write_text(text)


def cell_types(source: Path, target: Path) -> None:
    # the mapped netlist is 0.5 MB, and the report needs only each cell's type
    netlist = json.loads(source.read_text())
    cells = netlist["modules"][TOP]["cells"]
    kept = {"creator": netlist.get("creator", ""),
            "modules": {TOP: {"cells": {name: {"type": cell["type"]} for name, cell in cells.items()}}}}
    target.write_text(json.dumps(kept, indent=1, sort_keys=True) + "\n")


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit("usage: refresh.py BUILD_POWER_FOLDER")
    build = Path(sys.argv[1])
    for run in RUNS:
        for name in STA_FILES:
            if not (build / run / name).is_file():
                sys.exit(f"{build / run / name} is missing, run helda power first")
    mapped = build / "synth" / "gcd_mapped.json"
    if not mapped.is_file():
        sys.exit(f"{mapped} is missing, run helda power first")

    for run in RUNS:
        (HERE / run).mkdir(exist_ok=True)
        for name in STA_FILES:
            sta_output(build / run / name, HERE / run / name)
    cell_types(mapped, HERE / "gcd_cells.json")
    version(["yosys", "-V"], HERE / "yosys_version.txt")
    version(["sta", "-version"], HERE / "sta_version.txt")


if __name__ == "__main__":
    main()
