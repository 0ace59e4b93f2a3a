import pytest

from conftest import CASES, LIBERTY
from helda.kit import KitArc, cell_area, read_arcs, read_header, read_pins, read_state
from helda.model import HeldaError
from helda.netlist import kit_paths


def test_header():
    header = read_header(LIBERTY)
    assert header.library == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert header.units["time_unit"] == "1ps"
    assert header.units["capacitive_load_unit"] == "1,ff"
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 90
    assert header.nominal == {"nom_process": 1, "nom_temperature": 25, "nom_voltage": 0.7}
    delay = header.templates["delay_template_7x7"]
    assert delay.indices == [[5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]]
    assert header.templates["mpw_constraint_template_7x7"].variables == ["constrained_pin_transition"]
    assert header.templates["power_template_7x7"].kind == "power_lut_template"


def test_dff_arcs():
    arcs = read_arcs(LIBERTY, "DFFHQNx1")
    assert KitArc("QN", "CLK", "rising_edge", "non_unate", None) in arcs
    pulses = {arc.when for arc in arcs if arc.timing_type == "min_pulse_width"}
    assert pulses == {"D", "!D"}
    assert read_pins(LIBERTY, "DFFHQNx1") == {"QN": "output", "CLK": "input", "D": "input"}
    assert read_state(LIBERTY, "DFFHQNx1")["clocked_on"] == "CLK"


def test_latch_arcs():
    arcs = read_arcs(LIBERTY, "DHLx1_ASAP7_75t_R")
    assert KitArc("Q", "D", "combinational", "positive_unate", None) in arcs
    state = read_state(LIBERTY, "DHLx1")
    assert (state["kind"], state["enable"], state["data_in"]) == ("latch", "CLK", "D")


def test_cell_area():
    assert cell_area(kit_paths().lef, "DFFHQNx1") == pytest.approx(0.2916)
    assert cell_area(CASES / "macros.lef", "SIZEDt") == pytest.approx(0.135)
    with pytest.raises(HeldaError, match="SIZE"):
        cell_area(CASES / "macros.lef", "NOSIZEt")
    with pytest.raises(HeldaError, match="DFFHQNx1"):
        cell_area(CASES / "macros.lef", "DFFHQNx1")


# errors

def test_missing_threshold_fails():
    with pytest.raises(HeldaError, match="slew_upper_threshold_pct_fall"):
        read_header(CASES / "garbled_header.lib")


def garbled(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('    index_1 ("5, 10, 20, 40, 80, 160, 320");\n    index_2 ("0.72', '    index_2 ("0.72', "index_1"),
    ('index_2 ("0.72, 1.44,', 'index_2 ("1.44, 0.72,', "does not rise"),
    ('index_2 ("0.72, 1.44,', 'index_2 ("0.72, x,', "garbled index_2"),
    ("nom_voltage : 0.7;", "nom_voltage : high;", "nom_voltage"),
    ('time_unit : "1ps";', 'time_unit : "ps 1";', "time_unit"),
    ("capacitive_load_unit (1,ff);", "", "capacitive_load_unit"),
    ("  cell (DFFHQNx1_ASAP7_75t_R) {", "  lu_table_template (broken {\n  cell (DFFHQNx1_ASAP7_75t_R) {", "parse"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    with pytest.raises(HeldaError, match=message):
        read_header(garbled(tmp_path, old, new))


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(HeldaError, match="NOCELLx1"):
        read_arcs(LIBERTY, "NOCELLx1")
    with pytest.raises(HeldaError, match="not found"):
        read_header(tmp_path / "absent.lib")
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(LIBERTY.read_text()[:-300])
    with pytest.raises(HeldaError, match="not closed"):
        read_pins(truncated, "DHLx1")
