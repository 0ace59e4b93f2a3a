import shutil
from pathlib import Path

import pytest

from helda.checks.pending import check_pending, configuration_names, read_pending
from helda.model import HeldaError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    shutil.copy(PENDING, folder / "pending")
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, folder / path.name)
    return folder / "pending"


def with_row(path: Path, row: str) -> Path:
    path.write_text(path.read_text() + row + "\n")
    return path


def test_project_open_list_holds_no_accuracy_check():
    rows = check_pending(PENDING)
    assert rows


def test_configuration_names_leave_out_limits(copy):
    assert configuration_names(copy.parent) == {"helda_ci", "helda_library"}


@pytest.mark.parametrize("row", [
    "helda:cell:DFFHQNx2          model misses: CLK to QN rise delay 7.3% from ngspice at (40 ps, 2.9 fF)",
    "helda:arc:DHLx1/D/CLK/setup  model misses: 4.1 ps from ngspice at its middle entry",
    "helda:corner:ss              not built yet: the SS cards are not characterised",
    "helda:study:inversion        not built yet: no supply sweep",
    "helda:fault:inverted_shift   not built yet: needs the layout study",
    "helda_ci:liberty:DLLx1/tt/present  tool: signoff notes a missing arc as absent",
])
def test_row_of_an_open_kind_passes(copy, row):
    rows = check_pending(with_row(copy, row))
    assert rows[-1].key == row.split()[0]


@pytest.mark.parametrize("row", [
    "helda_ci:reference           figure not met: median 11.2% against the kit",
    "helda_ci:arcs:DFFHQNx1_ASAP7_75t_R/tt/delay  figure not met: 6% from ngspice",
    "helda*:arcs                  figure not met: 6% from ngspice",
    "helda:unseen_points:DHLx1    figure not met: 5.4% at an unseen point",
    "helda:timed-paths            figure not met: 12% from ngspice",
    "helda:solver:DHLx1           figure not met: slew 2.3 ps from ngspice",
    "helda:constraint_bound:DFFHQNx1  figure not met: 0.4 ps over",
    "helda:cell:paths             figure not met: 12% from ngspice",
])
def test_row_keying_an_accuracy_check_fails(copy, row):
    with pytest.raises(HeldaError, match="accuracy check"):
        check_pending(with_row(copy, row))


@pytest.mark.parametrize("row, message", [
    ("helda:cell:DFFHQNx2", "needs a key and a reason"),
    ("helda:cell DFFHQNx2 misses", "starts with none of"),
    ("helda::DFFHQNx2             not built yet: nothing", "is not NAME:CHECK"),
    ("helda:cell:a:b:c            not built yet: nothing", "is not NAME:CHECK"),
    ("helda:cel:DFFHQNx2          not built yet: nothing", "none of the project's row kinds"),
    ("helda:cell                  not built yet: nothing", "names its cell"),
    ("nokit_ci:liberty            tool: nothing", "neither helda nor a signoff configuration"),
    ("helda:cell:DFFHQNx2         model misses: some delays are off", "measured figure"),
    ("helda:cell:DFFHQNx2         not built yet:", "nothing after"),
])
def test_garbled_row_fails(copy, row, message):
    with pytest.raises(HeldaError, match=message):
        check_pending(with_row(copy, row))


def test_every_fault_of_a_list_is_named(copy):
    with_row(copy, "helda_ci:reference           figure not met: median 11.2%")
    with_row(copy, "helda:cel:X                  not built yet: nothing")
    with pytest.raises(HeldaError) as raised:
        check_pending(copy)
    assert "accuracy check reference" in str(raised.value) and "row kinds" in str(raised.value)


def test_missing_list_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        read_pending(tmp_path / "pending")


def test_blank_lines_are_not_rows(copy):
    count = len(read_pending(copy))
    copy.write_text(copy.read_text() + "\n\n")
    assert len(read_pending(copy)) == count
