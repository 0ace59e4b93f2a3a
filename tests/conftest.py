from pathlib import Path

import pytest

from helda.netlist import read_cells

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
NETLIST = FIXTURES / "asap7_DFFHQNx1_DHLx1.sp"
LIBERTY = FIXTURES / "seq_rvt_tt_arcs.lib"


@pytest.fixture(scope="session")
def fixture_cells():
    return read_cells(NETLIST, ["DFFHQNx1", "DHLx1"])
