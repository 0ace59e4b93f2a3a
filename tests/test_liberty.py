import math
import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from helda.model import (CellModel, Corner, HeldaError, Header, PinModel, PowerGroup, StateGroup,
                         Table, Template, TimingGroup)
from helda.writers import liberty
from helda.writers.verilog import model_text

CASES = Path(__file__).parent / "cases" / "liberty"
LIBRARY = Path(__file__).resolve().parent.parent / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
TT = Corner("tt", "TT", 0.7, 25.0)


# loading the hand-made cases

def load_table(data):
    return Table(data["template"], data["index_1"], data["index_2"], data["values"])


def load_tables(data):
    return {key: load_table(value) for key, value in data.items()}


def load_cell(name):
    data = json.loads((CASES / f"{name}.json").read_text())
    pins = []
    for pin in data["pins"]:
        timings = [TimingGroup(group["related_pin"], group["timing_type"], group["timing_sense"],
                               group["when"], load_tables(group["tables"]))
                   for group in pin["timings"]]
        power = [PowerGroup(group["related_pin"], group["when"], load_tables(group["tables"]))
                 for group in pin["power"]]
        pins.append(PinModel(pin["name"], pin["direction"], pin.get("capacitance"),
                             pin.get("rise_capacitance"), pin.get("fall_capacitance"),
                             pin.get("clock", False), pin.get("function"), timings, power,
                             state_function=pin.get("state_function"), internal_node=pin.get("internal_node"),
                             clock_gate=pin.get("clock_gate")))
    state = dict(data["state"])
    kind, names = state.pop("kind"), tuple(state.pop("names"))
    if "table_inputs" in state:
        state["table_inputs"] = tuple(state["table_inputs"])
        state["rows"] = [tuple(row) for row in state["rows"]]
    leakage = [tuple(entry) for entry in data["leakage"]]
    return CellModel(data["name"], data["area"], pins, StateGroup(kind, names, **state), leakage,
                     clock_gating=data.get("clock_gating"))


def load_header():
    data = json.loads((CASES / "header.json").read_text())
    templates = {entry["name"]: Template(entry["name"], entry["kind"], entry["variables"], entry["indices"])
                 for entry in data["templates"]}
    return Header(data["library"], data["units"], data["thresholds"], data["nominal"], templates)


def render(cells=None, header=None, corner=TT, name="helda_test"):
    if cells is None:
        cells = [load_cell("dff"), load_cell("latch")]
    return liberty.render_library(name=name, header=header or load_header(), corner=corner,
                                  cells=cells, comment="written by helda.writers.liberty for its tests")


def pin_of(cell, name):
    return next(pin for pin in cell.pins if pin.name == name)


def parsed_pin(library, cell, pin):
    return library.get_group("cell", cell).get_group("pin", pin)


def text_of(value):
    return str(value).strip('"')


# readers

def test_opensta_and_yosys_read_without_warning(tmp_path):
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path / "helda_test.lib"
    liberty.write_library(path, name="helda_test", header=load_header(), corner=TT,
                          cells=[load_cell("dff"), load_cell("latch")], comment="helda.writers.liberty test")

    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        "foreach cell [get_lib_cells helda_test/*] { puts \"cell [get_name $cell]\" }\n"
        "report_lib_cell helda_test/TESTDFFRx1\n"
        "report_lib_cell helda_test/TESTDHLx1\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    listed = set(re.findall(r"^cell (\S+)$", output, re.MULTILINE))
    assert listed == {"TESTDFFRx1", "TESTDHLx1"}, output
    assert "Reg Clk to Q" in output and "setup" in output and "width" in output

    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


# reading back

def test_parse_back_pins_and_timing_groups():
    library = parse_liberty(render())
    assert library.args == ["helda_test"]
    for name in ("dff", "latch"):
        model = load_cell(name)
        cell = library.get_group("cell", model.name)
        assert [text_of(pin.args[0]) for pin in cell.get_groups("pin")] == [pin.name for pin in model.pins]
        for pin in model.pins:
            group = parsed_pin(library, model.name, pin.name)
            assert group["direction"] == pin.direction
            found = [(text_of(timing["related_pin"]), timing["timing_type"])
                     for timing in group.get_groups("timing")]
            assert found == [(timing.related_pin, timing.timing_type) for timing in pin.timings]
            assert len(group.get_groups("internal_power")) == len(pin.power)


def test_refined_table_keeps_its_own_index():
    library = parse_liberty(render())
    timing = parsed_pin(library, "TESTDFFRx1", "QN").get_groups("timing")[0]
    rise = timing.get_group("cell_rise")
    assert rise.args == ["delay_template_3x3"]
    assert list(rise.get_array("index_1")[0]) == [5, 10, 15, 20, 30, 40, 60, 80]
    assert rise.get_array("values").shape == (8, 3)
    assert list(timing.get_group("cell_fall").get_array("index_1")[0]) == [5, 20, 80]


def test_table_values_and_layout():
    text = render()
    assert ('          values ( \\\n'
            '            "30.1235, 40.3735, 50.6235", \\\n') in text
    assert '            "45.8735, 56.1235, 66.3735" \\\n          );\n' in text
    library = parse_liberty(text)
    fall = parsed_pin(library, "TESTDFFRx1", "QN").get_groups("timing")[0].get_group("cell_fall")
    expected = pin_of(load_cell("dff"), "QN").timings[0].tables["cell_fall"].values
    assert fall.get_array("values").tolist() == expected


def test_one_variable_table_is_one_row_in_either_shape():
    cell = load_cell("dff")
    table = pin_of(cell, "CLK").timings[0].tables["rise_constraint"]
    expected = render([cell])
    table.values = [[value] for value in table.values[0]]
    assert render([cell]) == expected
    assert 'values ("19, 21, 27");' in expected


def test_numpy_tables_are_written_alike():
    cell = load_cell("dff")
    for pin in cell.pins:
        for group in pin.timings + pin.power:
            for table in group.tables.values():
                table.index_1 = numpy.array(table.index_1)
                table.values = numpy.array(table.values)
    assert render([cell]) == render([load_cell("dff")])


def test_library_header():
    library = parse_liberty(render())
    assert library["delay_model"] == "table_lookup"
    assert text_of(library["time_unit"]) == "1ps"
    assert library.get_attributes("voltage_map") == [["VDD", 0.7], ["VSS", 0]]
    assert library["default_operating_conditions"] == "PVT_0P7V_25C"
    assert library.get_group("operating_conditions", "PVT_0P7V_25C")["process"] == 1
    assert library.get_group("input_voltage", "default_VDD_VSS_input")["vih"] == 0.7
    assert library.get_group("output_voltage", "default_VDD_VSS_output")["voh"] == 0.7
    names = sorted(group.args[0] for kind in ("lu_table_template", "power_lut_template")
                   for group in library.get_groups(kind))
    assert names == sorted(load_header().templates)
    assert render().startswith("/* written by helda.writers.liberty for its tests */\nlibrary (helda_test) {\n")


def test_templates_read_back_as_the_header_gives_them():
    header = load_header()
    assert {(template.kind, len(template.variables)) for template in header.templates.values()} == {
        (kind, count) for kind in liberty.TEMPLATE_KINDS for count in (1, 2)}
    library = parse_liberty(render())
    groups = {group.args[0]: group for kind in liberty.TEMPLATE_KINDS for group in library.get_groups(kind)}
    assert sorted(groups) == sorted(header.templates)
    for name, template in header.templates.items():
        group = groups[name]
        count = len(template.variables)
        assert group.group_name == template.kind
        assert [attribute.name for attribute in group.attributes] == (
            [f"variable_{n}" for n in range(1, count + 1)] + [f"index_{n}" for n in range(1, count + 1)]), name
        assert [group[f"variable_{n}"] for n in range(1, count + 1)] == template.variables, name
        for n, index in enumerate(template.indices, start=1):
            assert group.get_array(f"index_{n}").tolist() == [index], f"{name} index_{n}"


def test_corner_sets_nominal_conditions():
    header = load_header()
    text = render(corner=Corner("low", "TT", 0.55, -40.0), header=header)
    library = parse_liberty(text)
    assert library["nom_voltage"] == 0.55
    assert library["nom_temperature"] == -40
    assert library["nom_process"] == 1
    conditions = library.get_group("operating_conditions", "PVT_0P55V_M40C")
    assert conditions["voltage"] == 0.55 and conditions["temperature"] == -40
    assert library.get_attributes("voltage_map")[0] == ["VDD", 0.55]
    assert header.nominal["nom_voltage"] == 0.7


def test_cell_attributes():
    library = parse_liberty(render())
    cell = library.get_group("cell", "TESTDFFRx1")
    assert cell["area"] == 0.2916
    assert [group.args[0] for group in cell.get_groups("pg_pin")] == ["VDD", "VSS"]
    leakage = cell.get_groups("leakage_power")
    assert [text_of(group.get("when", "")) for group in leakage] == [
        "(CLK * D * RESETN * QN)", "(!CLK * D * RESETN * !QN)", "(!RESETN * QN)", ""]
    assert leakage[-1]["value"] == 209.583
    assert all(group["related_pg_pin"] == "VDD" for group in leakage)

    ff = cell.get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert text_of(ff["clocked_on"]) == "CLK" and text_of(ff["next_state"]) == "D"
    assert text_of(ff["clear"]) == "!RESETN"
    latch = library.get_group("cell", "TESTDHLx1").get_group("latch")
    assert text_of(latch["enable"]) == "CLK" and text_of(latch["data_in"]) == "D"

    clock = parsed_pin(library, "TESTDFFRx1", "CLK")
    assert clock["clock"] == "true"
    assert clock["max_transition"] == 80
    assert clock["related_power_pin"] == "VDD" and clock["related_ground_pin"] == "VSS"
    output = parsed_pin(library, "TESTDFFRx1", "QN")
    assert text_of(output["function"]) == "IQN"
    assert output["max_capacitance"] == 11.52
    assert "max_transition" not in output and "capacitance" not in output


def test_when_gets_sdf_cond_and_missing_sense_is_omitted():
    library = parse_liberty(render())
    preset = parsed_pin(library, "TESTDFFRx1", "QN").get_groups("timing")[1]
    assert text_of(preset["when"]) == "(CLK * D) + !CLK"
    assert text_of(preset["sdf_cond"]) == "(CLK & D) | ~CLK"
    assert preset["timing_sense"] == "negative_unate"
    pulses = parsed_pin(library, "TESTDHLx1", "CLK").get_groups("timing")
    assert [text_of(group["sdf_cond"]) for group in pulses] == ["D", "~D"]
    assert all("timing_sense" not in group for group in pulses)
    setup = parsed_pin(library, "TESTDFFRx1", "D").get_groups("timing")[0]
    assert "when" not in setup and "sdf_cond" not in setup


def test_internal_power_groups():
    library = parse_liberty(render())
    power = parsed_pin(library, "TESTDHLx1", "Q").get_groups("internal_power")
    assert [text_of(group["related_pin"]) for group in power] == ["CLK", "D"]
    assert power[0].get_group("rise_power").args == ["power_template_3x3"]
    assert power[0].get_group("fall_power").get_array("values").shape == (3, 3)
    passive = parsed_pin(library, "TESTDHLx1", "D").get_groups("internal_power")[0]
    assert "related_pin" not in passive
    assert text_of(passive["when"]) == "!CLK"


def test_output_is_deterministic(tmp_path):
    first = render()
    assert render() == first
    cell = load_cell("dff")
    timing = pin_of(cell, "QN").timings[0]
    timing.tables = dict(reversed(list(timing.tables.items())))
    header = load_header()
    header.templates = dict(reversed(list(header.templates.items())))
    assert render([cell, load_cell("latch")], header=header) == first
    path = tmp_path / "deep" / "out.lib"
    liberty.write_library(path, name="helda_test", header=load_header(), corner=TT,
                          cells=[load_cell("dff"), load_cell("latch")],
                          comment="written by helda.writers.liberty for its tests")
    assert path.read_text() == first


# numbers and expressions

@pytest.mark.parametrize("value, text", [
    (123456.4, "123456"),
    (1234567.0, "1.23457e+06"),
    (0.1234564, "0.123456"),
    (0.1234566, "0.123457"),
    (-0.0, "0"),
    (2, "2"),
])
def test_six_significant_digits(value, text):
    assert liberty._number(value, "test") == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0", None, True])
def test_bad_number_fails(value):
    with pytest.raises(HeldaError):
        liberty._number(value, "test")


@pytest.mark.parametrize("expression, sdf", [
    ("!D", "~D"),
    ("(CLK * SETN)", "(CLK & SETN)"),
    ("A B'", "A & ~B"),
    ("A & B | C", "A & B | C"),
    ("A ^ B * C", "(A ^ B) & C"),
    ("A + B ^ C", "A | B ^ C"),
    ("!(A + B)", "~(A | B)"),
    ("A * 1", "A & 1'b1"),
])
def test_sdf_condition(expression, sdf):
    assert liberty.sdf_condition(expression) == sdf


@pytest.mark.parametrize("expression", ["(A * B", "A * B)", "A * ", "A + + B", "A $ B", "", "A ! "])
def test_garbled_expression_fails(expression):
    with pytest.raises(HeldaError):
        liberty.sdf_condition(expression)


@pytest.mark.parametrize("vdd, temp, name", [
    (0.7, 25, "PVT_0P7V_25C"),
    (0.55, -40, "PVT_0P55V_M40C"),
    (0.9, 125, "PVT_0P9V_125C"),
    (0.77, 0, "PVT_0P77V_0C"),
])
def test_operating_conditions_name(vdd, temp, name):
    assert liberty.operating_conditions_name(vdd, temp) == name


# greatest values

@pytest.mark.parametrize("rise, fall, expected", [(0.4, 0.5, 0.5), (0.5, 0.4, 0.5)])
def test_input_capacitance_is_the_larger_edge(rise, fall, expected):
    cell = load_cell("dff")
    pin = pin_of(cell, "CLK")
    pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = None, rise, fall
    clock = parsed_pin(parse_liberty(render([cell])), "TESTDFFRx1", "CLK")
    assert clock["capacitance"] == expected
    assert clock["rise_capacitance"] == rise and clock["fall_capacitance"] == fall


@pytest.mark.parametrize("clock_slew, data_slew", [(100, 90), (90, 100)])
def test_limits_are_the_largest_table_indices(clock_slew, data_slew):
    cell = load_cell("dff")
    rise = pin_of(cell, "QN").timings[0].tables["cell_rise"]
    rise.index_1 = [5, 10, 15, 20, 30, 40, 60, clock_slew]
    setup = pin_of(cell, "D").timings[0].tables["rise_constraint"]
    setup.index_1 = [5, 20, data_slew]
    pin_of(cell, "QN").power[0].tables["fall_power"].index_2 = [0.72, 2.88, 12.5]
    library = parse_liberty(render([cell]))
    for name in ("CLK", "D", "RESETN"):
        assert parsed_pin(library, "TESTDFFRx1", name)["max_transition"] == 100
    assert parsed_pin(library, "TESTDFFRx1", "QN")["max_capacitance"] == 12.5


def test_limits_ignore_unused_templates():
    header = load_header()
    header.templates["waveform_template_name"] = Template(
        "waveform_template_name", "lu_table_template",
        ["input_net_transition", "normalized_voltage"], [[0, 1000, 6000], [0, 1, 2]])
    header.templates["wide_template"] = Template(
        "wide_template", "lu_table_template",
        ["input_net_transition", "total_output_net_capacitance"], [[5, 320], [0.72, 46.08]])
    library = parse_liberty(render([load_cell("dff")], header=header))
    assert parsed_pin(library, "TESTDFFRx1", "D")["max_transition"] == 80
    assert parsed_pin(library, "TESTDFFRx1", "QN")["max_capacitance"] == 11.52


def test_cell_without_load_axis_fails():
    cell = load_cell("dff")
    pin_of(cell, "QN").timings = []
    pin_of(cell, "QN").power = []
    with pytest.raises(HeldaError):
        render([cell])


# garbled input

def garble_dff(change):
    cell = load_cell("dff")
    change(cell)
    with pytest.raises(HeldaError) as error:
        render([cell])
    return str(error.value)


def test_values_with_a_missing_row_fail():
    def change(cell):
        pin_of(cell, "QN").timings[0].tables["cell_fall"].values.pop()
    assert "cell_fall" in garble_dff(change)


def test_values_with_a_missing_column_fail():
    def change(cell):
        pin_of(cell, "QN").timings[0].tables["cell_rise"].values[3].pop()
    assert "cell_rise" in garble_dff(change)


def test_refined_index_longer_than_values_fails():
    def change(cell):
        table = pin_of(cell, "QN").timings[0].tables["cell_fall"]
        table.index_1 = [5, 10, 20, 80]
    garble_dff(change)


def test_one_variable_table_of_wrong_length_fails():
    def change(cell):
        pin_of(cell, "CLK").timings[0].tables["rise_constraint"].values = [[19, 21]]
    garble_dff(change)


@pytest.mark.parametrize("direction", ["", None, "bidirectional"])
def test_pin_without_direction_fails(direction):
    def change(cell):
        pin_of(cell, "D").direction = direction
    assert "pin D" in garble_dff(change)


@pytest.mark.parametrize("index", [[5, 20, 20], [5, 80, 20], []])
def test_index_not_increasing_fails(index):
    def change(cell):
        table = pin_of(cell, "QN").timings[0].tables["cell_fall"]
        table.index_1 = index
        table.values = [[1.0, 2.0, 3.0]] * len(index)
    garble_dff(change)


def test_index_just_increasing_passes():
    cell = load_cell("dff")
    pin_of(cell, "QN").timings[0].tables["cell_fall"].index_1 = [5, 20, 20.001]
    assert 'index_1 ("5, 20, 20.001");' in render([cell])


@pytest.mark.parametrize("change", [
    lambda cell: pin_of(cell, "QN").timings[0].tables["cell_rise"].values[0].__setitem__(0, float("nan")),
    lambda cell: setattr(pin_of(cell, "QN").timings[0].tables["cell_rise"], "template", "unknown_template"),
    lambda cell: setattr(pin_of(cell, "QN").timings[0].tables["cell_rise"], "index_2", None),
    lambda cell: setattr(pin_of(cell, "QN").timings[0], "timing_type", "rising"),
    lambda cell: setattr(pin_of(cell, "QN").timings[0], "timing_sense", "unate"),
    lambda cell: setattr(pin_of(cell, "QN").timings[0], "related_pin", "CK"),
    lambda cell: setattr(pin_of(cell, "QN").timings[1], "when", "(CLK * D"),
    lambda cell: setattr(pin_of(cell, "QN").timings[1], "when", "CLK * SE"),
    lambda cell: pin_of(cell, "QN").timings[0].tables.__setitem__(
        "rise_constraint", pin_of(cell, "D").timings[0].tables["rise_constraint"]),
    lambda cell: pin_of(cell, "QN").timings[0].tables.clear(),
    lambda cell: pin_of(cell, "QN").power[0].tables.__setitem__(
        "cell_rise", pin_of(cell, "QN").timings[0].tables["cell_rise"]),
    lambda cell: setattr(pin_of(cell, "QN").power[0].tables["rise_power"], "template", "delay_template_3x3"),
    lambda cell: setattr(pin_of(cell, "CLK"), "capacitance", None) or setattr(pin_of(cell, "CLK"), "rise_capacitance", None),
    lambda cell: setattr(pin_of(cell, "D"), "function", "IQ"),
    lambda cell: setattr(pin_of(cell, "QN"), "function", "IQX"),
    lambda cell: setattr(pin_of(cell, "QN"), "clock", True),
    lambda cell: setattr(cell.pins[1], "name", "QN"),
    lambda cell: setattr(cell.pins[1], "name", "VDD"),
    lambda cell: cell.leakage.pop(),
    lambda cell: cell.leakage.append(("(!RESETN * QN)", 1.0)),
    lambda cell: setattr(cell, "area", 0.0),
    lambda cell: setattr(cell.state, "next_state", None),
    lambda cell: setattr(cell.state, "enable", "CLK"),
    lambda cell: setattr(cell.state, "kind", "flop"),
    lambda cell: setattr(cell.state, "clear_preset_var1", "L"),
    lambda cell: setattr(cell.state, "names", ("IQ", "D")),
    lambda cell: setattr(pin_of(cell, "QN").timings[0].tables["cell_rise"], "index_1", ["a"] * 8),
    lambda cell: setattr(pin_of(cell, "QN").timings[1], "when", 1),
], ids=[
    "nan", "unknown_template", "missing_index_2", "timing_type", "timing_sense", "related_pin",
    "unbalanced_when", "unknown_name_in_when", "constraint_on_delay", "no_tables", "delay_in_power",
    "power_on_delay_template", "no_capacitance", "function_on_input", "unknown_state_in_function",
    "clock_output", "duplicate_pin", "power_pin", "no_default_leakage", "duplicate_leakage_when",
    "zero_area", "ff_without_next_state", "ff_with_enable", "state_kind", "preset_var_without_preset",
    "state_name_is_pin", "text_in_index", "when_not_text",
])
def test_garbled_cell_fails(change):
    garble_dff(change)


@pytest.mark.parametrize("change", [
    lambda header: header.units.pop("leakage_power_unit"),
    lambda header: header.units.__setitem__("time_unit", "1ns"),
    lambda header: header.units.__setitem__("capacitive_load_unit", "1,pf"),
    lambda header: header.units.__setitem__("capacitive_load_unit", "ff"),
    lambda header: header.units.__setitem__("energy_unit", "1fJ"),
    lambda header: header.thresholds.pop("slew_derate_from_library"),
    lambda header: header.templates.__setitem__("other", header.templates["delay_template_3x3"]),
    lambda header: setattr(header.templates["delay_template_3x3"], "kind", "table_template"),
    lambda header: header.templates["delay_template_3x3"].indices.pop(),
    lambda header: header.templates.clear(),
], ids=["missing_unit", "time_unit", "cap_unit", "cap_unit_form", "unknown_unit", "missing_threshold",
        "template_key", "template_kind", "template_index", "no_templates"])
def test_garbled_header_fails(change):
    header = copy.deepcopy(load_header())
    change(header)
    with pytest.raises(HeldaError):
        render(header=header)


@pytest.mark.parametrize("corner", [Corner("bad", "TT", 0.0, 25.0), Corner("bad", "TT", float("nan"), 25.0),
                                    Corner("bad", "TT", 0.7, float("inf"))])
def test_bad_corner_fails(corner):
    with pytest.raises(HeldaError):
        render(corner=corner)


@pytest.mark.parametrize("name, comment", [("helda test", "ok"), ("helda_test", ""), ("helda_test", "a */ b")])
def test_bad_library_name_or_comment_fails(name, comment):
    with pytest.raises(HeldaError):
        liberty.render_library(name=name, header=load_header(), corner=TT, cells=[load_cell("dff")],
                               comment=comment)


@pytest.mark.parametrize("cells", [[], ["dff", "dff"]])
def test_empty_or_repeated_cells_fail(cells):
    with pytest.raises(HeldaError):
        render([load_cell(name) for name in cells])


def test_unwritable_path_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(HeldaError):
        liberty.write_library(blocker / "out.lib", name="helda_test", header=load_header(), corner=TT,
                              cells=[load_cell("dff")], comment="helda.writers.liberty test")


def test_scalar_table():
    cell = load_cell("dff")
    pin_of(cell, "RESETN").timings[0].tables["fall_constraint"] = Table("scalar", [], None, [[24.5]])
    text = render([cell])
    assert '        fall_constraint (scalar) {\n          values ("24.5");\n        }\n' in text
    pin_of(cell, "RESETN").timings[0].tables["fall_constraint"] = Table("scalar", [5], None, [[24.5]])
    with pytest.raises(HeldaError):
        render([cell])


def test_cell_without_pins_fails():
    cell = load_cell("dff")
    cell.pins = []
    with pytest.raises(HeldaError):
        render([cell])


# capacitance ranges

def ranged_cell(rise_range, fall_range, rise=0.5, fall=0.45):
    cell = load_cell("dff")
    pin = pin_of(cell, "D")
    pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = None, rise, fall
    pin.rise_capacitance_range, pin.fall_capacitance_range = rise_range, fall_range
    return cell


def test_ranges_are_written_and_parsed_back():
    text = render([ranged_cell((0.43, 0.5), (0.4, 0.45))])
    assert "rise_capacitance_range (0.43, 0.5);" in text
    assert "fall_capacitance_range (0.4, 0.45);" in text
    data = parsed_pin(parse_liberty(text), "TESTDFFRx1", "D")
    assert data["capacitance"] == 0.5
    assert data["rise_capacitance"] == 0.5 and data["fall_capacitance"] == 0.45


@pytest.mark.parametrize("rise_range, message", [
    ((0.5, 0.43), "down to"),
    ((0.43, 0.49), "outside its range"),
    ((0.51, 0.6), "outside its range"),
    ((0.43,), "not a pair"),
    ((0.43, math.inf), "not finite"),
    ((0.43, "0.5"), "not a number"),
])
def test_garbled_range_fails(rise_range, message):
    with pytest.raises(HeldaError, match=message):
        render([ranged_cell(rise_range, (0.4, 0.45))])


def test_opensta_reads_the_written_ranges_without_warning(tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.name} is missing: run `make sample` first")
    text = LIBRARY.read_text()
    library = parse_liberty(text)
    cells = [str(group.args[0]) for group in library.get_groups("cell")]
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {LIBRARY}\n"
                      + "".join(f"report_lib_cell {library.args[0]}/{cell}\n" for cell in cells))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output

    # report_lib_cell gives an input's least and largest capacitance over both ranges
    reported = {}
    for block in re.split(r"^Cell ", output, flags=re.MULTILINE)[1:]:
        cell = block.split()[0]
        for pin, least, largest in re.findall(r"^ (\w+) input ([0-9.]+)-([0-9.]+)$", block, re.MULTILINE):
            reported[(cell, pin)] = (float(least), float(largest))
    checked = 0
    for cell in cells:
        for group in library.get_group("cell", cell).get_groups("pin"):
            if str(group["direction"]) != "input":
                continue
            ranges = []
            for edge in ("rise", "fall"):
                attributes = group.get_attributes(f"{edge}_capacitance_range")
                assert len(attributes) == 1, f"{cell} {group.args[0]} has no {edge}_capacitance_range"
                ranges.append([float(value) for value in attributes[0]])
            least = min(span[0] for span in ranges)
            largest = max(span[1] for span in ranges)
            assert reported[(cell, str(group.args[0]))] == pytest.approx((least, largest), abs=0.006)
            checked += 1
    assert checked == 2 * len(cells)


# integrated clock gate

CLOCK_GATE_ROWS = [("L L L", "-", "L"), ("L L H", "-", "H"), ("L H -", "-", "H"), ("H - -", "-", "N")]


def table_rows(group):
    text = text_of(group["table"]).replace("\\\n", " ")
    return [tuple(" ".join(part.split()) for part in row.split(":")) for row in text.split(",")]


def test_clock_gate_parses_back():
    text = render([load_cell("clock_gate")])
    assert ('    statetable ("CLK ENA SE", "IQ") {\n'
            '      table : "L L L : - : L, \\\n'
            '               L L H : - : H, \\\n'
            '               L H - : - : H, \\\n'
            '               H - - : - : N";\n'
            '    }\n') in text
    cell = parse_liberty(text).get_group("cell", "TESTICGx1")
    assert cell["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    statetable = cell.get_group("statetable")
    assert [text_of(arg) for arg in statetable.args] == ["CLK ENA SE", "IQ"]
    assert table_rows(statetable) == CLOCK_GATE_ROWS

    roles = {}
    for pin in cell.get_groups("pin"):
        for attribute in pin.attributes:
            if attribute.name.startswith("clock_gate_"):
                assert attribute.value == "true"
                roles.setdefault(attribute.name, []).append(text_of(pin.args[0]))
    assert roles == {"clock_gate_out_pin": ["GCLK"], "clock_gate_clock_pin": ["CLK"],
                     "clock_gate_enable_pin": ["ENA"], "clock_gate_test_pin": ["SE"]}
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    gated = cell.get_group("pin", "GCLK")
    assert text_of(gated["state_function"]) == "CLK & IQ"
    assert "function" not in gated
    groups = gated.get_groups("timing")
    assert [(group["timing_type"], group["timing_sense"]) for group in groups] == [("combinational", "positive_unate")]

    node = cell.get_group("pin", "IQ")
    assert [attribute.name for attribute in node.attributes] == ["direction", "internal_node"]
    assert node["direction"] == "internal" and text_of(node["internal_node"]) == "IQ"
    assert not node.groups


def test_clock_gate_is_read_by_opensta_and_yosys(tmp_path):
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path / "clock_gate.lib"
    liberty.write_library(path, name="helda_test", header=load_header(), corner=TT,
                          cells=[load_cell("clock_gate")], comment="helda.writers.liberty test")

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell helda_test/TESTICGx1\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert re.search(r"^ IQ internal$", output, re.MULTILINE), output
    assert re.search(r"CLK -> GCLK\n\s+combinational", output), output

    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"error", output, re.IGNORECASE), output


def test_clock_gate_model_gives_the_verilog_latch(tmp_path):
    path = tmp_path / "clock_gate.lib"
    liberty.write_library(path, name="helda_test", header=load_header(), corner=TT,
                          cells=[load_cell("clock_gate")], comment="helda.writers.liberty test")
    verilog = model_text(path, "TESTICGx1")
    assert "    if (!CLK) begin\n      IQ <= ENA | SE;\n" in verilog
    assert "  assign GCLK = CLK & IQ;\n" in verilog


def test_cells_without_statetable_have_no_clock_gate_text():
    text = render()
    for word in ("statetable", "clock_gat", "state_function", "internal_node", "direction : internal"):
        assert word not in text


def test_expressions_may_name_the_internal_pin():
    cell = load_cell("clock_gate")
    pin_of(cell, "GCLK").timings[0].when = "IQ"
    pin_of(cell, "ENA").power[0].when = "!CLK * !IQ"
    library = parse_liberty(render([cell]))
    assert text_of(parsed_pin(library, "TESTICGx1", "GCLK").get_groups("timing")[0]["sdf_cond"]) == "IQ"


def test_row_whitespace_is_written_plainly():
    cell = load_cell("clock_gate")
    cell.state.rows[0] = (" L  L\tL ", " - ", "L ")
    assert table_rows(parse_liberty(render([cell])).get_group("cell", "TESTICGx1").get_group("statetable")) == \
        CLOCK_GATE_ROWS


def test_clock_gate_without_test_pin_is_a_plain_latch_gate():
    cell = load_cell("clock_gate")
    cell.clock_gating = "latch_posedge"
    pin_of(cell, "SE").clock_gate = None
    assert "clock_gate_test_pin" not in render([cell])
    cell.clock_gating = "latch_posedge_precontrol"
    with pytest.raises(HeldaError, match="no clock_gate_test_pin"):
        render([cell])


def garble_clock_gate(change):
    cell = load_cell("clock_gate")
    change(cell)
    with pytest.raises(HeldaError) as error:
        render([cell])
    return str(error.value)


def set_row(number, row):
    return lambda cell: cell.state.rows.__setitem__(number, row)


@pytest.mark.parametrize("change, message", [
    (set_row(1, ("L L", "-", "H")), "2 input values for 3"),
    (set_row(1, ("L L H L", "-", "H")), "4 input values for 3"),
    (set_row(1, ("L L H", "- -", "H")), "2 current state values for 1"),
    (set_row(1, ("L L H", "-", "")), "0 next state values for 1"),
    (set_row(1, ("L L R", "-", "H")), "'R' in its input"),
    (set_row(1, ("L L H", "N", "H")), "'N' in its current state"),
    (set_row(1, ("L L H", "-", "-")), "'-' in its next state"),
    (set_row(1, ("L L H", "-", "X")), "'X' in its next state"),
    (set_row(1, ("L L H", "-")), "not (inputs, current, next)"),
    (set_row(1, "L L H : - : H"), "not (inputs, current, next)"),
    (set_row(1, ("L L H", "-", 1)), "not (inputs, current, next)"),
    (lambda cell: cell.state.rows.append(("L L H", "-", "L")), "disagree"),
    (set_row(1, ("L L -", "-", "H")), "disagree"),
    (lambda cell: cell.state.rows.pop(), "no row covers"),
    (lambda cell: setattr(cell.state, "rows", []), "no rows"),
    (lambda cell: setattr(cell.state, "table_inputs", ("CLK", "ENA", "ENA")), "repeat"),
    (lambda cell: setattr(cell.state, "table_inputs", ("CLK", "ENA", "GCLK")), "table input GCLK"),
    (lambda cell: setattr(cell.state, "table_inputs", ("CLK", "ENA", "TE")), "table input TE"),
    (lambda cell: setattr(cell.state, "names", ()), "not a list of names"),
    (lambda cell: setattr(cell.state, "names", ("GCLK",)), "clashes with a pin"),
    (lambda cell: setattr(cell.state, "next_state", "ENA"), "next_state does not belong"),
    (lambda cell: setattr(cell.state, "kind", "latch"), "rows belong to a statetable"),
    (lambda cell: setattr(cell, "clock_gating", "latch_sideways"), "is not written"),
    (lambda cell: setattr(cell, "clock_gating", None), "without clock_gating_integrated_cell"),
    (lambda cell: setattr(pin_of(cell, "CLK"), "clock_gate", "out"), "both clock_gate_out_pin"),
    (lambda cell: setattr(pin_of(cell, "SE"), "clock_gate", "enable"), "both clock_gate_enable_pin"),
    (lambda cell: setattr(pin_of(cell, "SE"), "clock_gate", "observe"), "role 'observe'"),
    (lambda cell: setattr(pin_of(cell, "ENA"), "clock_gate", None), "no clock_gate_enable_pin"),
    (lambda cell: setattr(pin_of(cell, "SE"), "clock_gate", None) or cell.pins.append(
        PinModel("TE", "input", 0.4, clock_gate="test")), "TE is not an input of the statetable"),
    (lambda cell: setattr(pin_of(cell, "CLK"), "clock", False), "clock : true"),
    (lambda cell: setattr(pin_of(cell, "ENA"), "clock", True), "clock : true"),
    (lambda cell: setattr(pin_of(cell, "GCLK"), "state_function", "CLK & IQX"), "IQX"),
    (lambda cell: setattr(pin_of(cell, "GCLK"), "state_function", "CLK &"), "ends early"),
    (lambda cell: setattr(pin_of(cell, "GCLK"), "state_function", None), "output with a state_function"),
    (lambda cell: setattr(pin_of(cell, "GCLK"), "function", "CLK"), "both a function and a state_function"),
    (lambda cell: setattr(pin_of(cell, "ENA"), "state_function", "CLK"), "not an output"),
    (lambda cell: setattr(pin_of(cell, "IQ"), "internal_node", "IQN"), "not a node"),
    (lambda cell: setattr(pin_of(cell, "IQ"), "internal_node", None), "not a node"),
    (lambda cell: setattr(pin_of(cell, "GCLK"), "internal_node", "IQ"), "not internal"),
    (lambda cell: setattr(pin_of(cell, "IQ"), "capacitance", 0.1), "no capacitance"),
    (lambda cell: setattr(pin_of(cell, "IQ"), "timings", pin_of(cell, "GCLK").timings), "no clock, timing"),
    (lambda cell: cell.pins.remove(pin_of(cell, "IQ")), "node IQ has no internal pin"),
    (lambda cell: setattr(pin_of(cell, "GCLK").timings[0], "related_pin", "IQ"), "related_pin is an internal"),
    (lambda cell: setattr(pin_of(cell, "GCLK").power[0], "related_pin", "IQ"), "related_pin is an internal"),
], ids=[
    "row_with_two_inputs", "row_with_four_inputs", "two_current_values", "no_next_value", "edge_letter",
    "hold_as_current", "dash_as_next", "unknown_next", "row_pair", "row_text", "row_number",
    "rows_clash_one_point", "rows_overlap", "row_missing", "no_rows", "repeated_input", "output_as_input",
    "unknown_input", "no_node", "node_is_pin", "ff_field", "latch_kind", "gating_kind", "no_gating_kind",
    "two_out_pins", "two_enable_pins", "unknown_role", "no_enable_pin", "test_pin_off_table", "clock_pin_not_clock",
    "enable_pin_is_clock", "state_function_unknown_pin", "state_function_garbled", "out_pin_without_state_function",
    "function_and_state_function", "state_function_on_input", "internal_node_unknown", "internal_node_missing",
    "internal_node_on_output", "internal_pin_capacitance", "internal_pin_timing", "no_internal_pin",
    "related_pin_internal", "power_related_pin_internal",
])
def test_garbled_clock_gate_fails(change, message):
    assert message in garble_clock_gate(change)


@pytest.mark.parametrize("change", [
    lambda cell: setattr(cell.state, "rows", [("L", "-", "H")]),
    lambda cell: setattr(cell.state, "table_inputs", ("CLK",)),
    lambda cell: cell.pins.append(PinModel("IQ2", "internal", internal_node="IQ")),
    lambda cell: setattr(pin_of(cell, "QN"), "state_function", "IQ"),
    lambda cell: setattr(pin_of(cell, "D"), "clock_gate", "enable"),
], ids=["rows_on_ff", "table_inputs_on_ff", "internal_pin_on_ff", "state_function_on_ff", "clock_gate_role_on_ff"])
def test_statetable_fields_on_a_flip_flop_fail(change):
    garble_dff(change)
