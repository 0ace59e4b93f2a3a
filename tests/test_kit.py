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


BOTH = frozenset({"rise", "fall"})


def test_dff_arcs():
    arcs = read_arcs(LIBERTY, "DFFHQNx1")
    assert KitArc("QN", "CLK", "rising_edge", "non_unate", None, BOTH) in arcs
    pulses = {arc.when for arc in arcs if arc.timing_type == "min_pulse_width"}
    assert pulses == {"D", "!D"}
    assert read_pins(LIBERTY, "DFFHQNx1") == {"QN": "output", "CLK": "input", "D": "input"}
    assert read_state(LIBERTY, "DFFHQNx1")["clocked_on"] == "CLK"


def test_latch_arcs():
    arcs = read_arcs(LIBERTY, "DHLx1_ASAP7_75t_R")
    assert KitArc("Q", "D", "combinational", "positive_unate", None, BOTH) in arcs
    assert [arc.edges for arc in arcs if arc.timing_type == "min_pulse_width"] == [{"rise"}, {"rise"}]
    state = read_state(LIBERTY, "DHLx1")
    assert (state["kind"], state["enable"], state["data_in"]) == ("latch", "CLK", "D")


def test_clock_gate_edges():
    arcs = read_arcs(LIBERTY, "ICGx1")
    gated = [(arc.timing_type, arc.when, arc.edges) for arc in arcs if arc.pin == "GCLK"]
    assert gated == [("combinational_fall", "(ENA) + (!ENA * SE)", {"fall"}),
                     ("combinational_fall", "(!ENA * !SE)", {"fall"}),
                     ("combinational", None, BOTH)]
    assert {edge for arc in arcs if arc.pin == "GCLK" for edge in arc.timed} == {
        ("GCLK", "CLK", "combinational", "rise"), ("GCLK", "CLK", "combinational", "fall")}
    pulses = {arc.when: arc.edges for arc in arcs if arc.timing_type == "min_pulse_width"}
    assert pulses == {"(ENA) + (!ENA * SE)": BOTH, "(!ENA * !SE)": {"fall"}}
    assert KitArc("SE", "CLK", "setup_rising", None, "!ENA", BOTH) in arcs
    assert KitArc("SE", "CLK", "setup_rising", None, None, BOTH) in arcs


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


DISABLED_FALL = '''        timing_type : combinational_fall;
        when : "(!ENA * !SE)";
        cell_fall (delay_template_7x7) {
        }
        fall_transition (delay_template_7x7) {
        }
'''


@pytest.mark.parametrize("new, message", [
    (DISABLED_FALL.replace("combinational_fall", "combinational_rise"), "combinational_rise holds a table of the fall"),
    (DISABLED_FALL.replace("cell_fall", "cell_rise"), "combinational_fall holds a table of the fall/rise"),
    (DISABLED_FALL.split("        cell_fall")[0], "combinational_fall has no delay, transition or constraint table"),
])
def test_garbled_timing_group_fails(tmp_path, new, message):
    with pytest.raises(HeldaError, match=f"ICGx1_ASAP7_75t_R pin GCLK timing group of CLK {message}"):
        read_arcs(garbled(tmp_path, DISABLED_FALL, new), "ICGx1")


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(HeldaError, match=f"NOCELLx1 not found in {LIBERTY}"):
        read_arcs(LIBERTY, "NOCELLx1")
    with pytest.raises(HeldaError, match="not found"):
        read_header(tmp_path / "absent.lib")
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(LIBERTY.read_text()[:-300])
    with pytest.raises(HeldaError, match="not closed"):
        read_pins(truncated, "ICGx1")
