import re
import subprocess
from pathlib import Path

import pytest

from helda.kit import read_cell, read_pin_power
from helda.netlist import kit_paths
from helda.recognition.logic import Expr

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
CASES = ROOT / "tests" / "cases" / "second"
NETLIST = ROOT / "tests" / "fixtures" / "asap7_DFFHQNx1_DHLx1.sp"
CELL = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
VDD = 0.7

CAPACITANCE_TOLERANCE = 0.03
# The flow takes the operating point at abstol 1e-15 A and this deck at the default of 1e-12 A, which
# differed by 0.19% in this state (146.19 against 146.47 pW, helda characterise config/ci_sample.toml).
# The input-current term is 1.3% of this state, so a bound of 0.8% fails if that term is lost or doubled.
LEAKAGE_TOLERANCE = 0.008
# a when shared by several states may sit 2% from this state's own table, and leakage is under 1% of each edge
ENERGY_TOLERANCE = 0.03
ENERGY_SLEW = 20.0


def ngspice_netlist(text: str) -> str:
    """The kit netlist as ngspice takes it with the OSDI model: devices named N..., no W, no layout positions."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^M\S+\s", line):
            line = "N" + line
            line = re.sub(r"\s+W=\S+", "", line)
            line = re.sub(r"\s+\$[XY]=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder: Path, case: str) -> str:
    kit = kit_paths()
    netlist = folder / "cell.sp"
    netlist.write_text(ngspice_netlist(NETLIST.read_text()))
    deck = folder / case
    deck.write_text((CASES / case).read_text().replace("$model", str(kit.model("TT"))).replace("$netlist", str(netlist)))
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise AssertionError(f"second simulation {case} failed: {done.stdout[-800:]}{done.stderr[-800:]}")
    return done.stdout


def values(text: str, names: tuple[str, ...], pattern: str) -> dict[str, float]:
    found = {name: float(value) for name, value in re.findall(pattern, text, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"second simulation printed no {', '.join(missing)}")
    return found


def written_cell(cell=CELL):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run `make sample` first")
    group, _ = read_cell(LIBRARY, cell)
    return group


def single(group, attribute: str) -> str:
    values = group.get_attributes(attribute)
    if len(values) != 1:
        raise AssertionError(f"{len(values)} {attribute} attributes in one group of {CELL}")
    return str(getattr(values[0], "value", values[0]))


def written_capacitance(pin: str, cell=CELL) -> dict[str, float]:
    pins = [group for group in written_cell(cell).get_groups("pin") if str(group.args[0]) == pin]
    if len(pins) != 1:
        raise AssertionError(f"pin {pin} of {cell} not found")
    return {edge: float(single(pins[0], f"{edge}_capacitance")) for edge in ("rise", "fall")}


def written_leakage(when: str) -> float:
    matching = [float(single(group, "value")) for group in written_cell().get_groups("leakage_power")
                if group.get_attributes("when") and single(group, "when") == when]
    if len(matching) != 1:
        raise AssertionError(f"{len(matching)} leakage groups of {CELL} with when \"{when}\"")
    return matching[0]


def test_pin_capacitance_matches_a_second_simulation(tmp_path):
    written = written_capacitance("D")
    charges = values(simulate(tmp_path, "dffhqn_capacitance_d.sp"), ("q_rise", "q_fall"),
                     r"^(q_rise|q_fall)\s*=\s*([0-9.eE+-]+)")
    # charge into the pin is the negative of the source current
    second = {"rise": -charges["q_rise"] / VDD * 1e15, "fall": charges["q_fall"] / VDD * 1e15}

    for edge in ("rise", "fall"):
        error = abs(written[edge] - second[edge]) / second[edge]
        assert error <= CAPACITANCE_TOLERANCE, (
            f"D {edge}: written {written[edge]:.4f} fF, second simulation {second[edge]:.4f} fF")


def test_latch_data_capacitance_is_the_transparent_one(tmp_path):
    written = written_capacitance("D", LATCH)
    found = values(simulate(tmp_path, "dhl_capacitance_d.sp"), ("q_rise", "q_fall", "q_end"),
                   r"^(q_rise|q_fall|q_end)\s*=\s*([0-9.eE+-]+)")
    assert found["q_end"] > 0.9 * VDD, "Q did not follow D, so the latch was not transparent"
    second = {"rise": -found["q_rise"] / VDD * 1e15, "fall": found["q_fall"] / VDD * 1e15}

    for edge in ("rise", "fall"):
        error = abs(written[edge] - second[edge]) / second[edge]
        assert error <= CAPACITANCE_TOLERANCE, (
            f"DHLx1 D {edge}: written {written[edge]:.4f} fF, second simulation {second[edge]:.4f} fF")


def test_leakage_with_input_currents_matches_a_second_simulation(tmp_path):
    written = written_leakage("CLK & D & !QN")
    currents = values(simulate(tmp_path, "dffhqn_leakage_clk_d_high.sp"), ("vvdd", "vd", "vclk", "qn"),
                      r"^[iv]\((vvdd|vd|vclk|qn)\) = ([0-9.eE+-]+)")
    assert currents["qn"] < 0.1 * VDD, "the second simulation did not hold QN low"

    # every source delivers -i v; the clock and data drivers feed gate leakage into the cell
    second = -(currents["vvdd"] + currents["vd"] + currents["vclk"]) * VDD * 1e12
    inputs = -(currents["vd"] + currents["vclk"]) * VDD * 1e12
    assert inputs > LEAKAGE_TOLERANCE * second, "the input term is too small for this state to test it"
    error = abs(written - second) / second
    assert error <= LEAKAGE_TOLERANCE, f"written {written:.3f} pW, second simulation {second:.3f} pW"


# The leakage of a state is its DC operating point (the manual's characterisation table, row leakage),
# here found by a deck of its own that holds the state by its inputs and nodesets on its nets, at the
# default abstol. The bound is the 5% of the statement of work. In these clock-low states a transient's
# average current lies 13% to 18% under the operating point, so the test fails if it is written instead.
OPERATING_POINT_TOLERANCE = 0.05
COMMITTED = ROOT / "samples" / "library" / "helda_asap7_seq_rvt_tt.lib"
CLOCK_LOW_STATES = [
    (LATCH, "!CLK & !D & !Q", "dhl_leakage_clk_low.sp", "q", 0.0),
    (CELL, "!CLK & !D & QN", "dffhqn_leakage_clk_low.sp", "qn", VDD),
]


def operating_point_leakage(power, vdd=VDD) -> float:
    """Leakage (pW) from the printed branch currents of an operating point with both inputs low: the supply
    delivers -i vdd, and a driver at 0 V delivers nothing."""
    return -power["vvdd"] * vdd * 1e12


def test_operating_point_leakage_by_hand():
    # 200 pA drawn from a 0.7 V supply is 140 pW; a driver at 0 V adds nothing
    assert operating_point_leakage({"vvdd": -2e-10, "vd": 3e-12, "vclk": -1e-12}) == pytest.approx(140.0)


@pytest.mark.parametrize("library", [LIBRARY, COMMITTED], ids=["sample", "committed"])
@pytest.mark.parametrize("cell, when, case, output, level", CLOCK_LOW_STATES, ids=["DHLx1", "DFFHQNx1"])
def test_clock_low_leakage_is_the_operating_point(tmp_path, library, cell, when, case, output, level):
    if not library.is_file():
        pytest.fail(f"{library.relative_to(ROOT)} is missing")
    group, _ = read_cell(library, cell)
    matching = [float(single(g, "value")) for g in group.get_groups("leakage_power")
                if g.get_attributes("when") and single(g, "when") == when]
    assert len(matching) == 1, f"{len(matching)} leakage groups of {cell} with when \"{when}\""
    found = values(simulate(tmp_path, case), ("vvdd", "vd", "vclk", output),
                   rf"^[iv]\((vvdd|vd|vclk|{output})\) = ([0-9.eE+-]+)")
    assert abs(found[output] - level) < 0.1 * VDD, f"the operating point did not hold {output} at {level} V"
    second = operating_point_leakage(found)
    error = abs(matching[0] - second) / second
    assert error <= OPERATING_POINT_TOLERANCE, (
        f"{cell} {when}: written {matching[0]:.2f} pW, DC operating point {second:.2f} pW ({100 * error:.1f}%)")


def written_energy(cell: str, pin: str, levels: dict[str, int], edge: str) -> float:
    """Energy per edge in fJ at ENERGY_SLEW from the one group of the pin whose when holds at the levels."""
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run `make sample` first")
    state = ", ".join(f"{name}={level}" for name, level in levels.items())
    groups = [group for group in read_pin_power(LIBRARY, cell) if group.pin == pin
              and (group.when is None or Expr.parse(group.when).evaluate(levels))]
    if len(groups) != 1 or f"{edge}_power" not in groups[0].tables:
        raise AssertionError(f"{len(groups)} groups of {cell} pin {pin} cover {state}, or the one has no {edge}_power")
    index, row = groups[0].tables[f"{edge}_power"]
    if not index:
        pytest.fail(f"{cell} pin {pin} {edge} in {state} is written as a scalar, "
                    f"but that edge moves no output and was expected to be measured")
    if ENERGY_SLEW not in index:
        raise AssertionError(f"{cell} pin {pin} {edge}: no value at {ENERGY_SLEW:g} ps in index {index}")
    return row[index.index(ENERGY_SLEW)]


def second_energy(text: str) -> dict[str, float]:
    """Energy per edge in fJ: supply charge over each window less the quiet current of the state after it."""
    found = values(text, ("q_rise", "q_fall", "i_rise", "i_fall"),
                   r"^(q_rise|q_fall|i_rise|i_fall)\s*=\s*([0-9.eE+-]+)")
    windows = {name: float(stop) - float(start) for name, start, stop in
               re.findall(r"^(q_rise|q_fall)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", text, re.M)}
    if set(windows) != {"q_rise", "q_fall"}:
        raise AssertionError("second simulation printed no window for q_rise or q_fall")
    return {edge: -VDD * (found[f"q_{edge}"] - found[f"i_{edge}"] * windows[f"q_{edge}"]) * 1e15
            for edge in ("rise", "fall")}


@pytest.mark.parametrize("case, cell, pin, levels, output", [
    ("dffhqn_energy_clk.sp", CELL, "CLK", {"D": 0, "QN": 1}, "QN"),
    ("dhl_energy_d.sp", LATCH, "D", {"CLK": 0, "Q": 1}, "Q"),
], ids=["clock_with_qn_steady", "closed_latch_data"])
def test_pin_energy_matches_a_second_simulation(tmp_path, case, cell, pin, levels, output):
    text = simulate(tmp_path, case)
    name = f"{output.lower()}_min"
    level = values(text, (name,), rf"^({name})\s*=\s*([0-9.eE+-]+)")
    assert level[name] > 0.9 * VDD, f"{output} left its high rail, so the second simulation was not in {levels}"
    second = second_energy(text)

    for edge in ("rise", "fall"):
        written = written_energy(cell, pin, levels, edge)
        error = abs(written - second[edge]) / abs(second[edge])
        assert error <= ENERGY_TOLERANCE, (
            f"{cell} {pin} {edge} at {levels}: written {written:.5f} fJ, second simulation {second[edge]:.5f} fJ")
