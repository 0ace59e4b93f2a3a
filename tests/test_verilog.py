import re
import subprocess
from pathlib import Path

import pytest

from conftest import tool
from liberty.parser import parse_liberty

from helda.model import HeldaError
from helda.writers.verilog import model_text, write_models

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "verilog"
LIBRARY = Path("build/lib/tt/helda_asap7_seq_rvt_tt.lib")
CELLS = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]

_PATH = re.compile(r"\((?:(posedge|negedge) )?(\w+) => (?:\((\w+) : \w+\)|(\w+))\) = \(?([-\d.e]+)(?:, ([-\d.e]+))?\)?;")
_CHECK = re.compile(r"\$(setuphold|recrem)\((posedge|negedge) (\w+), (posedge|negedge) (\w+), ([-\d.e]+), ([-\d.e]+)\);")
_WIDTH = re.compile(r"\$width\((posedge|negedge) (\w+), ([-\d.e]+)\);")


@pytest.fixture
def sample(monkeypatch):
    monkeypatch.chdir(ROOT)
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run `make sample` first")
    return LIBRARY


# independent reading of the stated entries

def text(value):
    return str(getattr(value, "value", value))


def numbers(attribute):
    return [[float(item) for item in text(row).split(",")] for row in attribute[0]]


def stated_entry(table, templates, scale):
    template = templates[text(table.args[0])]
    values = numbers(table.get_attributes("values"))
    position = []
    for axis in (1, 2):
        variable = template.get_attributes(f"variable_{axis}")
        if not variable:
            break
        index = numbers(table.get_attributes(f"index_{axis}") or template.get_attributes(f"index_{axis}"))[0]
        point = 2.88 if text(variable[0]) == "total_output_net_capacitance" else 20.0
        position.append(index.index(point))
    if len(position) == 1:
        return values[0][position[0]] * scale
    return values[position[0]][position[1]] * scale


def expected_specify(lib_path, cell_name, scale=1e-3):
    library = parse_liberty(Path(lib_path).read_text())
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cell = next(group for group in library.get_groups("cell") if text(group.args[0]) == cell_name)
    paths, checks, widths = {}, {}, {}
    for pin in cell.get_groups("pin"):
        name = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = text(timing.get_attributes("related_pin")[0])
            kinds = timing.get_attributes("timing_type")
            kind = text(kinds[0]) if kinds else "combinational"

            def entry(table_name):
                tables = timing.get_groups(table_name)
                return stated_entry(tables[0], templates, scale) if tables else None

            if kind in ("rising_edge", "combinational"):
                edge = "posedge" if kind == "rising_edge" else None
                paths[(edge, related, name)] = (entry("cell_rise"), entry("cell_fall"))
            elif kind == "min_pulse_width":
                widths[("posedge", name)] = entry("rise_constraint")
                if timing.get_groups("fall_constraint"):
                    widths[("negedge", name)] = entry("fall_constraint")
            else:
                kind_name, edge = kind.split("_")
                clock = "posedge" if edge == "rising" else "negedge"
                for data_edge, table_name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    checks.setdefault(("setuphold", clock, related, data_edge, name), {})[kind_name] = entry(table_name)
    return paths, {key: (value["setup"], value["hold"]) for key, value in checks.items()}, widths


def written_specify(verilog):
    block = verilog.split("specify", 1)[1].split("endspecify", 1)[0]
    paths = {}
    for match in _PATH.finditer(block):
        edge, related, edge_out, level_out, rise, fall = match.groups()
        paths[(edge, related, edge_out or level_out)] = (float(rise), float(fall) if fall else None)
    checks = {(m[0], m[1], m[2], m[3], m[4]): (float(m[5]), float(m[6])) for m in _CHECK.findall(block)}
    widths = {(m[0], m[1]): float(m[2]) for m in _WIDTH.findall(block)}
    statements = [line for line in block.splitlines() if line.strip()]
    assert len(statements) == len(paths) + len(checks) + len(widths), block
    return paths, checks, widths


def assert_same(written, expected):
    assert written.keys() == expected.keys()
    for key, values in expected.items():
        assert written[key] == pytest.approx(values, rel=1e-6, abs=1e-12), key


# the sample library

def test_sample_models_simulate(sample, tmp_path):
    paths = write_models(sample, tmp_path, CELLS)
    assert [path.name for path in paths] == [f"{cell}.v" for cell in CELLS]

    simulation = tmp_path / "testbench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(simulation),
                               str(CASES / "testbench.v"), *map(str, paths)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    assert "PASS" in run.stdout, run.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_sample_specify_is_the_stated_entry(sample, cell):
    verilog = model_text(sample, cell)
    assert "`timescale 1ns/1ps" in verilog
    assert f"helda verilog {sample}" in verilog.splitlines()[0]
    assert f"module {cell} (" in verilog

    paths, checks, widths = written_specify(verilog)
    expected_paths, expected_checks, expected_widths = expected_specify(sample, cell)
    assert paths
    assert_same(paths, expected_paths)
    assert_same(checks, expected_checks)
    assert_same(widths, expected_widths)


def test_sample_rise_and_fall_differ(sample):
    # a swapped pair would go unseen if the stated entries were equal
    paths, _, _ = written_specify(model_text(sample, CELLS[0]))
    rise, fall = paths[("posedge", "CLK", "QN")]
    assert rise != fall


@pytest.mark.parametrize("cell", CELLS)
def test_committed_models_match_library(sample, cell):
    committed = ROOT / "verilog" / f"{cell}.v"
    assert committed.is_file(), f"{committed} is missing: run `helda verilog {sample}`"
    assert committed.read_text() == model_text(sample, cell), \
        f"verilog/{cell}.v is stale: run `helda verilog {sample}`"


@pytest.mark.parametrize("cell", ["DLLx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"])
def test_committed_library_models_match_the_library_sample(cell, monkeypatch):
    # make library-reports writes these two from the committed library, named relative to the checkout
    monkeypatch.chdir(ROOT)
    library = Path("samples") / "library" / "helda_asap7_seq_rvt_tt.lib"
    committed = ROOT / "verilog" / f"{cell}.v"
    assert committed.read_text() == model_text(library, cell), \
        f"verilog/{cell}.v is stale: run `make library-reports`"


# hand-made library: ns and pF units, swapped axes, stated point off the middle

def test_case_entries_follow_units_and_axes(tmp_path):
    verilog = write_models(CASES / "reset_flop.lib", tmp_path)[0].read_text()
    paths, checks, widths = written_specify(verilog)
    assert paths == {("posedge", "CLK", "Q"): (0.043, 0.053), (None, "RN", "Q"): (0.063, None)}
    assert checks == {("setuphold", "posedge", "CLK", "posedge", "D"): (0.014, -0.004),
                      ("setuphold", "posedge", "CLK", "negedge", "D"): (0.024, 0.004),
                      ("recrem", "posedge", "RN", "posedge", "CLK"): (0.074, 0.084)}
    assert widths == {("posedge", "CLK"): 0.033}


def test_setup_without_hold_is_written_alone(tmp_path):
    text = case_text()
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : hold_rising;")
    end = text.index("    pin (RN)")
    text = text[:start] + "    }\n" + text[end:]
    verilog = write_models(write_case(tmp_path, text), tmp_path / "out")[0].read_text()
    assert "$setup(posedge D, posedge CLK, 0.014);" in verilog
    assert "$setup(negedge D, posedge CLK, 0.024);" in verilog
    assert "$setuphold" not in verilog and "$hold" not in verilog


def test_case_reset_flop_simulates(tmp_path):
    model = write_models(CASES / "reset_flop.lib", tmp_path)[0]
    bench = CASES / "reset_bench.v"
    simulation = tmp_path / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-gspecify", "-o", str(simulation), str(bench), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert "DONE" in run.stdout and "FAIL" not in run.stdout, run.stdout


# limits and broken input

def case_text():
    return (CASES / "reset_flop.lib").read_text()


def write_case(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def test_stated_point_just_off_the_index_fails(tmp_path):
    text = case_text().replace('index_1 ("0.00288, 0.00576, 0.01152")', 'index_1 ("0.002881, 0.00576, 0.01152")')
    with pytest.raises(HeldaError, match="no entry at 0.00288"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_stated_point_within_rounding_passes(tmp_path):
    text = case_text().replace('index_1 ("0.00288, 0.00576, 0.01152")', 'index_1 ("0.0028800000001, 0.00576, 0.01152")')
    verilog = write_models(write_case(tmp_path, text), tmp_path / "out")[0].read_text()
    assert "= (0.043, 0.053);" in verilog


def test_unknown_time_unit_fails(tmp_path):
    text = case_text().replace('time_unit : "1ns";', 'time_unit : "1fortnight";')
    with pytest.raises(HeldaError, match="time_unit"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_two_hold_groups_fail(tmp_path):
    text = case_text().replace("timing_type : setup_rising;", "timing_type : hold_rising;", 1)
    with pytest.raises(HeldaError, match="two timing groups"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_short_values_fail(tmp_path):
    text = case_text().replace('values ("0.031, 0.032, 0.033");', 'values ("0.031, 0.032");')
    with pytest.raises(HeldaError, match="smaller than the index"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_garbled_number_fails(tmp_path):
    text = case_text().replace('"0.041, 0.042, 0.043"', '"0.041, 0.0x2, 0.043"')
    with pytest.raises(HeldaError, match="not a list of numbers"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_unwritten_timing_type_fails(tmp_path):
    text = case_text().replace("timing_type : clear;", "timing_type : three_state_enable;")
    with pytest.raises(HeldaError, match="three_state_enable"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_garbled_library_fails(tmp_path):
    text = case_text()
    with pytest.raises(HeldaError, match="does not parse"):
        write_models(write_case(tmp_path, text[: len(text) // 2]), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_library_fails(tmp_path):
    with pytest.raises(HeldaError, match="not found"):
        write_models(tmp_path / "nothing.lib", tmp_path / "out")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(HeldaError, match="nocell"):
        write_models(CASES / "reset_flop.lib", tmp_path, ["nocell"])


def test_when_conditions_compile(tmp_path):
    text = case_text().replace("timing_type : clear;", 'timing_type : clear;\n        when : "D";')
    text = text.replace("timing_type : setup_rising;", 'timing_type : setup_rising;\n        when : "!RN\'";')
    text = text.replace("timing_type : hold_rising;", 'timing_type : hold_rising;\n        when : "RN";')
    model = write_models(write_case(tmp_path, text), tmp_path / "out")[0]
    verilog = model.read_text()
    assert "if (D) (RN => Q) = 0.063;" in verilog
    assert "  wire check_condition_1 = RN;" in verilog
    assert "$setuphold(posedge CLK &&& check_condition_1, posedge D, 0.014, -0.004);" in verilog

    compiled = subprocess.run([tool("iverilog"), "-g2005", "-gspecify", "-o", str(tmp_path / "model.vvp"), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr


# clock gate and low-enable latch

def simulate(model, bench, tmp_path):
    simulation = tmp_path / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(simulation), str(bench), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout and "PASS" in run.stdout, run.stdout


def test_clock_gate_model(tmp_path):
    model = write_models(CASES / "clock_gate.lib", tmp_path)[0]
    verilog = model.read_text()
    assert "module clock_gate (GCLK, CLK, ENA, SE);" in verilog
    assert "input IQ" not in verilog and "output IQ" not in verilog
    assert ("  reg IQ;\n\n  always @* begin\n    if (!CLK) begin\n      IQ <= ENA | SE;\n"
            "    end\n  end\n") in verilog
    assert "  assign GCLK = CLK & IQ;" in verilog

    paths, checks, widths = written_specify(verilog)
    assert paths == {(None, "CLK", "GCLK"): (0.022, 0.024)}
    assert checks == {("setuphold", "posedge", "CLK", "posedge", "ENA"): (0.042, -0.002),
                      ("setuphold", "posedge", "CLK", "negedge", "ENA"): (0.046, -0.006),
                      ("setuphold", "posedge", "CLK", "posedge", "SE"): (0.052, 0.002),
                      ("setuphold", "posedge", "CLK", "negedge", "SE"): (0.056, 0.006)}
    assert widths == {("posedge", "CLK"): 0.031, ("negedge", "CLK"): 0.033}
    expected_paths, expected_checks, expected_widths = expected_specify(CASES / "clock_gate.lib", "clock_gate")
    assert_same(paths, expected_paths)
    assert_same(checks, expected_checks)
    assert_same(widths, expected_widths)


def test_clock_gate_simulates(tmp_path):
    simulate(write_models(CASES / "clock_gate.lib", tmp_path)[0], CASES / "clock_gate_bench.v", tmp_path)


def clock_gate_text():
    return (CASES / "clock_gate.lib").read_text()


KIT_TABLE = """table : "L L L : - : L , \\
                L L H : - : H ,\\
                L H L : - : H ,\\
                L H H : - : H ,\\
                H - - : - : N "; }"""


def clock_gate_table(rows):
    text = clock_gate_text()
    assert KIT_TABLE in text
    return text.replace(KIT_TABLE, f'table : "{rows}"; }}')


@pytest.mark.parametrize("rows", [
    "L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N",
    "L L L : - : L, L - H : - : H, L H - : - : H, H - - : L : L, H - - : H : H",
])
def test_clock_gate_rows_in_other_forms(tmp_path, rows):
    verilog = write_models(write_case(tmp_path, clock_gate_table(rows)), tmp_path / "out")[0].read_text()
    assert "    if (!CLK) begin\n      IQ <= ENA | SE;\n" in verilog


def test_statetable_open_while_high(tmp_path):
    rows = "H L L : - : L, H L H : - : H, H H - : - : H, L - - : - : N"
    verilog = write_models(write_case(tmp_path, clock_gate_table(rows)), tmp_path / "out")[0].read_text()
    assert "    if (CLK) begin\n      IQ <= ENA | SE;\n" in verilog


def test_internal_pin_named_apart_from_its_node(tmp_path):
    text = clock_gate_text().replace("pin (IQ) {", "pin (GATE) {").replace('"CLK & IQ"', '"CLK & GATE"')
    model = write_models(write_case(tmp_path, text), tmp_path / "out")[0]
    verilog = model.read_text()
    assert "  reg IQ;\n  wire GATE = IQ;\n" in verilog
    assert "  assign GCLK = CLK & GATE;" in verilog
    simulate(model, CASES / "clock_gate_bench.v", tmp_path)


@pytest.mark.parametrize("rows, message", [
    ("L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N", "is not written"),
    ("L L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N", "is not written"),
    ("L L L : - : L, L L H : - : H, L H - : - : H, R - - : - : N", "is not written"),
    ("L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : X", "is not written"),
    ("L L L : - : L, L L H : - : H, L H - : - : H, H - - : N : N", "is not written"),
    ("L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N, H - - - : N", "not 'inputs : current : next'"),
    ("L L L : - : L, L L H : - : H, L H - : - : H", "no statetable row covers CLK=1 ENA=0 SE=0 IQ=0"),
    ("L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N, L - H : - : L", "disagree"),
    ("L L L : - : L, L L H : - : H, L H - : - : H, H - - : L : H, H - - : H : L", "toggles IQ"),
    ("- - - : - : N", "never loads IQ"),
])
def test_garbled_statetable_fails(tmp_path, rows, message):
    with pytest.raises(HeldaError, match=message):
        write_models(write_case(tmp_path, clock_gate_table(rows)), tmp_path / "out")


@pytest.mark.parametrize("old, new, message", [
    ('statetable ("CLK ENA SE", "IQ")', 'statetable ("CLK ENA SE", "IQ IQN")', "only one internal node"),
    ('statetable ("CLK ENA SE", "IQ")', 'statetable ("CLK ENA TE", "IQ")', "TE is not an input pin"),
    ('statetable ("CLK ENA SE", "IQ")', 'statetable ("CLK ENA GCLK", "IQ")', "GCLK is not an input pin"),
    ('statetable ("CLK ENA SE", "IQ")', 'statetable ("CLK ENA SE", "GCLK")', "GCLK is also a port"),
    ('internal_node : "IQ";', 'internal_node : "IQN";', "IQN is not the statetable node IQ"),
    ('internal_node : "IQ";', "", "no internal_node"),
    ('state_function : "CLK & IQ";', "", "needs one function or state_function"),
    ('state_function : "CLK & IQ";', 'state_function : "CLK & IQ";\n      function : "CLK";',
     "needs one function or state_function"),
    ("  cell (clock_gate) {\n", '  cell (clock_gate) {\n    latch (IQ,IQN) {\n      data_in : "D";\n'
                                '      enable : "CLK";\n    }\n', "only one ff, latch or statetable"),
])
def test_garbled_clock_gate_cell_fails(tmp_path, old, new, message):
    text = clock_gate_text()
    assert old in text
    with pytest.raises(HeldaError, match=message):
        write_models(write_case(tmp_path, text.replace(old, new)), tmp_path / "out")


def test_internal_pin_without_statetable_fails(tmp_path):
    start = clock_gate_text().index("    statetable (")
    end = clock_gate_text().index("    pin (IQ)")
    text = clock_gate_text()[:start] + clock_gate_text()[end:]
    with pytest.raises(HeldaError, match="internal pin IQ without a statetable"):
        write_models(write_case(tmp_path, text), tmp_path / "out")


def test_low_latch_model(tmp_path):
    model = write_models(CASES / "low_latch.lib", tmp_path)[0]
    verilog = model.read_text()
    assert "    if (!CLK) begin\n      IQ <= D;\n      IQN <= !D;\n" in verilog
    paths, checks, widths = written_specify(verilog)
    assert paths == {("negedge", "CLK", "Q"): (0.022, 0.024), (None, "D", "Q"): (0.026, 0.028)}
    assert checks == {("setuphold", "posedge", "CLK", "posedge", "D"): (0.042, -0.002),
                      ("setuphold", "posedge", "CLK", "negedge", "D"): (0.046, -0.006)}
    assert widths == {("negedge", "CLK"): 0.033}
    simulate(model, CASES / "low_latch_bench.v", tmp_path)
