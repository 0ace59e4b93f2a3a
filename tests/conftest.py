from pathlib import Path

import pytest

from helda.netlist import read_cells
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
NETLIST = FIXTURES / "asap7_DFFHQNx1_DHLx1.sp"
MORE_NETLIST = FIXTURES / "asap7_DLLx1_ICGx1.sp"
LIBERTY = FIXTURES / "seq_rvt_tt_arcs.lib"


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
