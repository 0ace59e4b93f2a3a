import math
import os
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from itertools import product
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from helda.checks.design_power import parse_instances
from helda.checks.paths import sta_executable
from helda.model import HeldaError
from helda.recognition.logic import Expr

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(__file__).parent / "cases" / "power" / "flop.tcl"
LIBRARY = ROOT / "build" / "lib" / "tt" / "helda_asap7_seq_rvt_tt.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
INSTANCE = "flop"

PERIOD_PS = 1000.0
CLOCK_DUTY = 0.5
CLOCK_SLEW_PS = 20.0
DATA_SLEW_PS = 20.0
LOAD_FF = 2.88
DATA_TOGGLES = 0.5
DATA_DUTY = 0.5
LIMIT_PCT = 5.0
STA_TIMEOUT_SECONDS = 60.0

# report_power -digits 6 and the activity property print six or more significant digits
RATE_TOLERANCE = 1e-4
DUTY_TOLERANCE = 1e-3

COLUMNS = ("internal", "switching", "leakage", "total")
PINS = ("flop/CLK", "flop/D", "flop/QN")
POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
FEMTO = 1e-15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ACTIVITY_LINE = re.compile(rf"activity (\S+) ({NUMBER}) ({NUMBER}) ([a-z]+)\Z")

REPORT = """\
activity flop/CLK 2.00000e+09 0.500 clock
activity flop/D 5.00000e+08 0.500 propagated
activity flop/QN 5.00000e+08 0.500 propagated
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.697076e-06 3.528000e-07 1.678095e-10 2.050044e-06 flop
"""


def text_of(value):
    return str(value).strip('"')


# library

@dataclass
class Flop:
    cell: object
    templates: dict
    vdd: float
    leakage_w: float       # watts per leakage_power unit


def read_flop(path) -> Flop:
    path = Path(path)
    if not path.is_file():
        raise HeldaError(f"{path} is missing: run `make sample` first")
    library = parse_liberty(path.read_text())

    # tables read in fJ need ps, fF and V
    units = (text_of(library["time_unit"]), library.get_attributes("capacitive_load_unit"),
             text_of(library["voltage_unit"]))
    if units != ("1ps", [[1, "ff"]], "1V"):
        raise HeldaError(f"{path.name}: units {units} are not 1ps, 1ff and 1V")
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([munpf]?W)", text_of(library["leakage_power_unit"]))
    if match is None:
        raise HeldaError(f"{path.name}: leakage_power_unit {library['leakage_power_unit']} does not parse")
    supplies = {text_of(name): float(value) for name, value in library.get_attributes("voltage_map")}
    if "VDD" not in supplies:
        raise HeldaError(f"{path.name}: no voltage_map for VDD")

    templates = {text_of(group.args[0]): group for group in library.get_groups("power_lut_template")}
    cell = library.get_group("cell", CELL)
    return Flop(cell, templates, supplies["VDD"], float(match.group(1)) * POWER_UNITS[match.group(2)])


def grid_value(flop: Flop, group, name: str, slew: float, load: float | None = None) -> float:
    """Table entry at a slew (and load) that must lie on the table's index, so nothing is interpolated."""
    table = group.get_group(name)
    values = table.get_array("values")
    if [text_of(arg) for arg in table.args] == ["scalar"]:
        if values.shape != (1, 1):
            raise HeldaError(f"{name}: a scalar table holds {values.shape} values")
        return float(values[0][0])

    template = flop.templates.get(text_of(table.args[0]))
    names = [attribute.name for attribute in table.attributes]

    def index(key):
        if key in names:
            return [float(x) for x in table.get_array(key)[0]]
        if template is None:
            raise HeldaError(f"{name}: no {key} and no template {table.args[0]}")
        return [float(x) for x in template.get_array(key)[0]]

    index_1 = index("index_1")
    if slew not in index_1:
        raise HeldaError(f"{name}: slew {slew:g} ps is not a grid point of {index_1}")
    row = index_1.index(slew)
    if load is None:
        if values.shape != (1, len(index_1)):
            raise HeldaError(f"{name}: {values.shape} values for a {len(index_1)}-point slew index")
        return float(values[0][row])
    index_2 = index("index_2")
    if load not in index_2:
        raise HeldaError(f"{name}: load {load:g} fF is not a grid point of {index_2}")
    if values.shape != (len(index_1), len(index_2)):
        raise HeldaError(f"{name}: {values.shape} values for a {len(index_1)}x{len(index_2)} index")
    return float(values[row][index_2.index(load)])


def is_zero_scalar(group, name: str) -> bool:
    table = group.get_group(name)
    return [text_of(arg) for arg in table.args] == ["scalar"] and table.get_array("values").tolist() == [[0.0]]


def pin_groups(flop: Flop, pin: str) -> list:
    groups = flop.cell.get_group("pin", pin).get_groups("internal_power")
    own = [group for group in groups if group["related_pin"] is None]
    if not own:
        raise HeldaError(f"{CELL} pin {pin} has no internal_power group without a related_pin")
    return own


def output_arc(flop: Flop):
    groups = [group for group in flop.cell.get_group("pin", "QN").get_groups("internal_power")
              if text_of(group["related_pin"]) == "CLK"]
    if len(groups) != 1 or groups[0]["when"] is not None:
        raise HeldaError(f"{CELL} QN has {len(groups)} CLK internal_power groups, one without a when is expected")
    return groups[0]


def state_group(groups: list, levels: dict, where: str):
    """The one group whose when holds at the levels; a group without a when holds everywhere."""
    held = [group for group in groups
            if group["when"] is None or Expr.parse(text_of(group["when"])).evaluate(levels)]
    if len(held) != 1:
        whens = [text_of(group["when"]) for group in held]
        raise HeldaError(f"{where}: {len(held)} groups hold at {levels} {whens}")
    return held[0]


# event model

@dataclass
class Event:
    name: str
    per_cycle: float
    energy_fj: float


def probability(level: int, duty: float) -> float:
    return duty if level else 1.0 - duty


def hand_sum(flop: Flop) -> tuple[dict, list[Event], dict]:
    """Power of the flop from its events, in watts per column, with the events and the toggle rates.

    D toggles DATA_TOGGLES times a clock cycle, high DATA_DUTY of the time,
    and its level is taken as independent of the clock phase and of the
    stored bit IQ, so IQ is also high DATA_DUTY of the time. Each cycle has
    one CLK rise and one CLK fall, each from the four (D, IQ) states in
    proportion to their probabilities. A CLK rise with D != IQ moves QN, so
    that event costs the CLK->QN arc energy (QN rises when IQ was 1) and
    CLK's own rise_power must read 0 there. The other CLK rises cost CLK's
    rise_power, and every CLK fall costs CLK's fall_power. D rises and falls
    DATA_TOGGLES / 2 times a cycle each, from the four (CLK, IQ) states, and
    never moves QN. QN toggles once for every CLK rise that moves it, and
    each toggle also charges or discharges the load (half C V^2 a toggle on
    average). Leakage is the mean of the state leakages over the minterms
    of CLK, D and QN, weighted by their probabilities.

    The independence gives QN 2 p (1 - p) toggles a cycle for a D duty p,
    while OpenSTA gives QN the toggle rate of D. The two agree only at the
    chosen activity and duty (0.5 each), so check_rates compares them.
    """
    clock_groups = pin_groups(flop, "CLK")
    data_groups = pin_groups(flop, "D")
    arc = output_arc(flop)
    events = []
    qn_toggles = 0.0

    # clock edges
    for data, stored in product((0, 1), repeat=2):
        share = probability(data, DATA_DUTY) * probability(stored, DATA_DUTY)
        levels = {"D": data, "QN": 1 - stored}
        label = f"D={data} IQ={stored}"
        group = state_group(clock_groups, levels, f"CLK rise at {label}")
        if data != stored:
            if not is_zero_scalar(group, "rise_power"):
                raise HeldaError(f"CLK rise at {label} moves QN, yet the pin's rise_power is not a scalar 0")
            edge = "rise" if stored else "fall"
            energy = grid_value(flop, arc, f"{edge}_power", CLOCK_SLEW_PS, LOAD_FF)
            events.append(Event(f"CLK rise {label} (QN {edge})", share, energy))
            qn_toggles += share
        else:
            events.append(Event(f"CLK rise {label}", share, grid_value(flop, group, "rise_power", CLOCK_SLEW_PS)))
        group = state_group(clock_groups, levels, f"CLK fall at {label}")
        if is_zero_scalar(group, "fall_power"):
            raise HeldaError(f"CLK fall at {label} moves no output, yet the pin's fall_power is a scalar 0")
        events.append(Event(f"CLK fall {label}", share, grid_value(flop, group, "fall_power", CLOCK_SLEW_PS)))

    # data edges
    for clock, stored in product((0, 1), repeat=2):
        share = probability(clock, CLOCK_DUTY) * probability(stored, DATA_DUTY)
        levels = {"CLK": clock, "QN": 1 - stored}
        label = f"CLK={clock} IQ={stored}"
        for edge in ("rise", "fall"):
            group = state_group(data_groups, levels, f"D {edge} at {label}")
            if is_zero_scalar(group, f"{edge}_power"):
                raise HeldaError(f"D {edge} at {label} moves no output, yet the pin's {edge}_power is a scalar 0")
            energy = grid_value(flop, group, f"{edge}_power", DATA_SLEW_PS)
            events.append(Event(f"D {edge} {label}", DATA_TOGGLES / 2 * share, energy))

    # leakage states
    leakage_groups = [group for group in flop.cell.get_groups("leakage_power") if group["when"] is not None]
    leakage = 0.0
    for clock, data, output in product((0, 1), repeat=3):
        share = (probability(clock, CLOCK_DUTY) * probability(data, DATA_DUTY)
                 * probability(output, 1.0 - DATA_DUTY))
        levels = {"CLK": clock, "D": data, "QN": output}
        leakage += share * float(state_group(leakage_groups, levels, "leakage_power")["value"])

    period_s = PERIOD_PS * 1e-12
    power = {
        "internal": sum(event.per_cycle * event.energy_fj for event in events) * FEMTO / period_s,
        "switching": qn_toggles * 0.5 * LOAD_FF * FEMTO * flop.vdd ** 2 / period_s,
        "leakage": leakage * flop.leakage_w,
    }
    power["total"] = sum(power.values())
    rates = {"flop/CLK": (2.0 / period_s, CLOCK_DUTY),
             "flop/D": (DATA_TOGGLES / period_s, DATA_DUTY),
             "flop/QN": (qn_toggles / period_s, 1.0 - DATA_DUTY)}
    return power, events, rates


# OpenSTA

def parse_report(text: str) -> tuple[dict, dict]:
    """Activities and the flop's power row; every line must be one of these."""
    activities = {}
    table = []
    for line in text.splitlines():
        activity = ACTIVITY_LINE.match(line)
        if activity and not table:
            pin = activity.group(1)
            if pin in activities:
                raise HeldaError(f"OpenSTA printed the activity of {pin} twice")
            activities[pin] = (float(activity.group(2)), float(activity.group(3)))
        else:
            table.append(line)

    rows = parse_instances("\n".join(table))
    if set(activities) != set(PINS):
        raise HeldaError(f"OpenSTA printed activities for {sorted(activities)}, not {list(PINS)}")
    if set(rows) != {INSTANCE}:
        raise HeldaError(f"OpenSTA reported instances {sorted(rows)}, not {INSTANCE}")
    row = rows[INSTANCE]
    return activities, {column: getattr(row, column) for column in COLUMNS}


def run_flop(lib_path, folder, sta: str = "sta") -> tuple[dict, dict]:
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise HeldaError(f"Liberty file not found: {lib_path}")
    executable = sta_executable(sta)
    env = dict(os.environ,
               HELDA_LIBERTY=str(lib_path.resolve()),
               HELDA_PERIOD=f"{PERIOD_PS:g}",
               HELDA_CLOCK_SLEW=f"{CLOCK_SLEW_PS:g}",
               HELDA_DATA_SLEW=f"{DATA_SLEW_PS:g}",
               HELDA_LOAD=f"{LOAD_FF:g}",
               HELDA_DATA_ACTIVITY=f"{DATA_TOGGLES:g}",
               HELDA_DATA_DUTY=f"{DATA_DUTY:g}")
    try:
        done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=STA_TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise HeldaError(f"OpenSTA ran past {STA_TIMEOUT_SECONDS:g} s on {SCRIPT.name}") from None
    (Path(folder) / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise HeldaError(f"OpenSTA exited with status {done.returncode}: {(done.stdout + done.stderr)[-400:]}")
    if done.stderr.strip():
        raise HeldaError(f"OpenSTA wrote to stderr: {done.stderr.strip()[:400]}")
    return parse_report(done.stdout)


# comparison

def compare(sta: dict, hand: dict, limit: float = LIMIT_PCT) -> dict:
    errors = {}
    for column in COLUMNS:
        if not hand[column] > 0:
            raise HeldaError(f"hand {column} power {hand[column]!r} W is not positive")
        errors[column] = (sta[column] - hand[column]) / hand[column] * 100
    misses = [f"{column} {errors[column]:+.2f}%" for column in COLUMNS if not abs(errors[column]) <= limit]
    if misses:
        raise HeldaError(f"OpenSTA differs from the hand sum by more than {limit:g}%: " + ", ".join(misses))
    return errors


def check_rates(activities: dict, rates: dict):
    for pin, (density, duty) in rates.items():
        sta_density, sta_duty = activities[pin]
        if abs(sta_density - density) > RATE_TOLERANCE * density or abs(sta_duty - duty) > DUTY_TOLERANCE:
            raise HeldaError(f"{pin}: OpenSTA has {sta_density:.6e} toggles/s at duty {sta_duty:.3f}, "
                             f"the event model {density:.6e} at {duty:.3f}")


@lru_cache(maxsize=1)
def written_flop() -> Flop:
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run `make sample` first")
    return read_flop(LIBRARY)


def pin_span(text: str, pin: str) -> tuple[int, int]:
    """Start and end of a DFF pin group in the library text."""
    cell = text.index(f"cell ({CELL})")
    start = text.index(f"pin ({pin})", cell)
    end = closing(text, start)
    if end > closing(text, cell):
        raise HeldaError(f"pin {pin} not found inside {CELL}")
    return start, end


def closing(text: str, start: int) -> int:
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return position + 1
    raise HeldaError("unbalanced braces")


def without_pin_power(text: str, pin: str) -> str:
    start, end = pin_span(text, pin)
    body = text[start:end]
    while "internal_power ()" in body:
        group = body.index("internal_power ()")
        line = body.rindex("\n", 0, group) + 1
        body = body[:line] + body[closing(body, group) + 1:]
    return text[:start] + body + text[end:]


def table_row(name, sta, hand, error):
    return f"{name:<10} {sta:>14.6e} {hand:>14.6e} {error:>+8.3f}"


# flop against the hand sum

def test_flop_power_matches_hand_sum(tmp_path):
    flop = written_flop()
    hand, events, rates = hand_sum(flop)
    activities, sta = run_flop(LIBRARY, tmp_path)
    check_rates(activities, rates)
    errors = compare(sta, hand)

    print(f"\n{'event':<28} {'per cycle':>9} {'fJ':>10}")
    for event in events:
        print(f"{event.name:<28} {event.per_cycle:>9.4f} {event.energy_fj:>10.6f}")
    print(f"{'column':<10} {'OpenSTA (W)':>14} {'hand (W)':>14} {'error %':>8}")
    for column in COLUMNS:
        print(table_row(column, sta[column], hand[column], errors[column]))


def test_missing_clock_pin_power_is_caught(tmp_path):
    hand, _, _ = hand_sum(written_flop())
    stripped = tmp_path / "stripped.lib"
    stripped.write_text(without_pin_power(LIBRARY.read_text(), "CLK"))
    flop = read_flop(stripped)
    assert flop.cell.get_group("pin", "CLK").get_groups("internal_power") == []
    assert len(flop.cell.get_group("pin", "D").get_groups("internal_power")) > 0

    _, sta = run_flop(stripped, tmp_path)
    with pytest.raises(HeldaError, match=r"internal [-+]\d+\.\d+%"):
        compare(sta, hand)
    with pytest.raises(HeldaError, match="no internal_power group"):
        hand_sum(flop)


def test_overlapping_whens_fail(tmp_path):
    written_flop()
    text = LIBRARY.read_text()
    start, end = pin_span(text, "CLK")
    body = text[start:end].replace('when : "!D & QN";', 'when : "QN";')
    assert body != text[start:end]
    overlapping = tmp_path / "overlapping.lib"
    overlapping.write_text(text[:start] + body + text[end:])
    with pytest.raises(HeldaError, match="2 groups hold"):
        hand_sum(read_flop(overlapping))


def test_off_grid_slew_and_load_fail():
    flop = written_flop()
    clock = pin_groups(flop, "CLK")[1]
    assert grid_value(flop, clock, "fall_power", CLOCK_SLEW_PS) > 0
    with pytest.raises(HeldaError, match="not a grid point"):
        grid_value(flop, clock, "fall_power", CLOCK_SLEW_PS + 1)
    with pytest.raises(HeldaError, match="not a grid point"):
        grid_value(flop, output_arc(flop), "rise_power", CLOCK_SLEW_PS, LOAD_FF * 1.01)


def test_missing_inputs_fail(tmp_path):
    written_flop()
    with pytest.raises(HeldaError, match="not found on PATH"):
        run_flop(LIBRARY, tmp_path, sta="sta-not-installed")
    with pytest.raises(HeldaError, match="Liberty file not found"):
        run_flop(tmp_path / "none.lib", tmp_path)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:4000])
    with pytest.raises(HeldaError, match="exited with status"):
        run_flop(garbled, tmp_path)


# report parser

def test_report_parses():
    activities, power = parse_report(REPORT)
    assert activities["flop/QN"] == (5e8, 0.5)
    assert power == {"internal": 1.697076e-06, "switching": 3.528e-07, "leakage": 1.678095e-10,
                     "total": 2.050044e-06}


@pytest.mark.parametrize("text, message", [
    ("Warning: flop.tcl line 1, unused\n" + REPORT, "does not parse"),
    (REPORT.replace(" flop\n", " other\n"), "not flop"),
    (REPORT.replace("1.697076e-06", "NaN"), "does not parse"),
    (REPORT.replace("1.697076e-06", "1.797076e-06"), "does not add up"),
    (REPORT + " 1.697076e-06 3.528000e-07 1.678095e-10 2.050044e-06 flop\n", "printed flop twice"),
    (REPORT.replace("activity flop/D 5.00000e+08 0.500 propagated\n", ""), "activities"),
    (REPORT.replace("(Watts)", "(mW)"), "does not parse"),
    ("\n".join(REPORT.splitlines()[:-1]), "no instance"),
    (REPORT.replace("-" * 52 + "\n", ""), "does not parse"),
    (REPORT[:len(REPORT) // 2], "does not parse"),
    ("", "no power table"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(HeldaError, match=message):
        parse_report(text)


# limits

@pytest.mark.parametrize("scale, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_limit(scale, passes):
    hand = {"internal": 1.0, "switching": 1.0, "leakage": 1.0, "total": 3.0}
    sta = dict(hand, leakage=scale)
    if passes:
        assert compare(sta, hand)["leakage"] == pytest.approx((scale - 1) * 100)
    else:
        with pytest.raises(HeldaError, match="leakage"):
            compare(sta, hand)


@pytest.mark.parametrize("density, duty, passes", [
    (1.0 + 0.99 * RATE_TOLERANCE, 0.5, True), (1.0 + 1.01 * RATE_TOLERANCE, 0.5, False),
    (1.0, 0.5 + 0.99 * DUTY_TOLERANCE, True), (1.0, 0.5 - 1.01 * DUTY_TOLERANCE, False),
])
def test_rate_limit(density, duty, passes):
    rates = {"flop/QN": (1e9, 0.5)}
    activities = {"flop/QN": (density * 1e9, duty)}
    if passes:
        check_rates(activities, rates)
    else:
        with pytest.raises(HeldaError, match="flop/QN"):
            check_rates(activities, rates)
