import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from helda.netlist import read_cells
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
NETLIST = FIXTURES / "asap7_DFFHQNx1_DHLx1.sp"
MORE_NETLIST = FIXTURES / "asap7_DLLx1_ICGx1.sp"
SCAN_NETLIST = FIXTURES / "asap7_SDFHx1.sp"
LIBERTY = FIXTURES / "seq_rvt_tt_arcs.lib"
RAMP_PS = 25.0                        # 20 ps from 10% to 90%
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)")


def ramps(edges, vdd=0.7):
    """PWL points of straight 25 ps ramps through the given 50% points, from 0 V at time zero, for the
    decks that tests write apart from the project's deck builder."""
    points = ["0 0"]
    level, previous = 0, 0.0
    for centre, value in edges:
        start, stop = centre - RAMP_PS / 2, centre + RAMP_PS / 2
        assert value != level and start > previous, f"edge at {centre} ps overlaps or does not toggle"
        points += [f"{start:.4f}p {level * vdd:g}", f"{stop:.4f}p {value * vdd:g}"]
        level, previous = value, stop
    return " ".join(points)


class DeckBench:
    """A folder of ngspice decks that a test writes apart from the project's deck builder, run one by one."""

    def __init__(self, folder: Path, kit):
        self.folder = folder
        self.model = kit.model("TT")
        self.ngspice = shutil.which("ngspice")
        assert self.ngspice, "ngspice is not on the path"
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
        self.runs = 0

    def simulate(self, text: str, names, stem: str = "probe") -> dict[str, float]:
        self.runs += 1
        deck = self.folder / f"{stem}_{self.runs:03d}.sp"
        deck.write_text(text)
        done = subprocess.run([self.ngspice, "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                              env=dict(os.environ, HOME=str(self.folder), OMP_NUM_THREADS="1"))
        assert done.returncode == 0, done.stderr[-2000:]
        return measured(done.stdout, names, deck.name)


def bisect(passes, low, high, resolution=0.1):
    """The passing end of a bracket halved until it is no wider than the resolution."""
    assert not passes(low), f"passes at {low} ps"
    assert passes(high), f"fails at {high} ps"
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def measured(text, names, deck="deck"):
    """The named measures that ngspice printed, each one present and finite."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    for name in names:
        assert name in values and math.isfinite(values[name]), f"{deck}: no {name}"
    return values


@pytest.fixture(scope="session")
def fixture_cells():
    return read_cells(NETLIST, ["DFFHQNx1", "DHLx1"])


@pytest.fixture(scope="session")
def flop(fixture_cells):
    return recognise(fixture_cells["DFFHQNx1"], stored_resistance("TT"))


@pytest.fixture(scope="session")
def latch(fixture_cells):
    return recognise(fixture_cells["DHLx1"], stored_resistance("TT"))



@pytest.fixture(scope="session")
def more_cells():
    return read_cells(MORE_NETLIST, ["DLLx1", "ICGx1"])


@pytest.fixture(scope="session")
def clock_gate(more_cells):
    return recognise(more_cells["ICGx1"], stored_resistance("TT"))


@pytest.fixture(scope="session")
def low_latch(more_cells):
    return recognise(more_cells["DLLx1"], stored_resistance("TT"))


@pytest.fixture(scope="session")
def scan_cells():
    return read_cells(SCAN_NETLIST, ["SDFHx1"])


@pytest.fixture(scope="session")
def scan_flop(scan_cells):
    return recognise(scan_cells["SDFHx1"], stored_resistance("TT"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path
