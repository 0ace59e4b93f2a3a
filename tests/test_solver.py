import math
import re
from pathlib import Path

import numpy as np
import pytest

from helda.model import HeldaError, Sequence, Step
from helda.netlist import kit_paths
from helda.solver.devices import DeviceTable, device_table
from helda.solver.transient import (
    Source, Transient, Waveform, build_network, constant, crossings, measure, read_deck)
from helda.spice.deck import build
from helda.spice.runner import RunRequest, Runner

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "decks" / "no_devices.pm"
PS = 1e-12
R, C = 1e3, 100e-15
TAU = R * C
VDD = 0.7
LOAD = 10e-15

# an all-zero device, for networks that must hold one table
IDLE = DeviceTable("idle", "nmos", 1, 0.0, 0.0, 1.0, np.zeros((4, 2, 2)))


@pytest.fixture(scope="session")
def kit():
    return kit_paths()


@pytest.fixture(scope="session")
def inverter_tables(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("tables")
    nmos = device_table("nmos_rvt", "nmos", 1, 2e-8, "TT", 25, kit.model("TT"), kit.osdi, root)
    pmos = device_table("pmos_rvt", "pmos", 3, 2e-8, "TT", 25, kit.model("TT"), kit.osdi, root)
    return nmos, pmos


def ramp(*points):
    """pwl corners given as (ps, volts)."""
    times, volts = zip(*points)
    return Source(np.array(times) * PS, np.array(volts, dtype=float))


# rc step

def rc_run(source, end, devices=()):
    network = build_network(["out"], ["in", "0"], list(devices), [("out", "0", C)], [("in", "out", R)])
    return Transient(network, {"in": source, "0": constant(0.0)}).run(end)


def test_rc_rising_step_matches_hand_value():
    waveform = rc_run(ramp((0, 0), (10, 0), (11, 1)), 1e-9)
    delay = crossings(waveform.times, waveform.node("out"), 0.5, "rise", 0.0)[0] - 10.5 * PS
    assert delay == pytest.approx(TAU * math.log(2), rel=0.01)
    assert waveform.at("out", 110.5 * PS) == pytest.approx(1 - math.exp(-100 * PS / TAU), rel=0.01)
    assert crossings(waveform.times, waveform.node("out"), 0.5, "fall", 0.0) == []


def test_rc_falling_step_matches_hand_value():
    # the output starts at 0 V, so it is charged for ten time constants before the edge
    waveform = rc_run(ramp((0, 1), (1000, 1), (1001, 0)), 2e-9)
    assert waveform.at("out", 999 * PS) > 0.999
    delay = crossings(waveform.times, waveform.node("out"), 0.5, "fall", 1000 * PS)[0] - 1000.5 * PS
    assert delay == pytest.approx(TAU * math.log(2), rel=0.01)
    assert waveform.at("out", 1100.5 * PS) == pytest.approx(math.exp(-100 * PS / TAU), rel=0.01)
    assert crossings(waveform.times, waveform.node("out"), 0.5, "rise", 1000 * PS) == []


def test_rc_step_matches_ngspice(kit, tmp_path):
    request = RunRequest("delay", (CASES / "runner" / "rc_step.sp").read_text(), "rc_step", needs=["tdel"])
    theirs = Runner(tmp_path, kit.osdi).run(request).values

    waveform = rc_run(ramp((0, 0), (10, 0), (11, 1)), 1e-9)
    ours = measure(waveform, ".meas tran tdel trig v(in) val=0.5 rise=1 td=0p targ v(out) val=0.5 rise=1 td=0p", 1.0)
    assert ours[1] == pytest.approx(theirs["tdel"], rel=0.01)
    assert waveform.at("out", 110.5 * PS) == pytest.approx(theirs["vtau"], rel=0.01)


@pytest.mark.parametrize("network", ["rc", "empty"])
def test_network_without_devices_runs(network):
    if network == "rc":
        waveform = rc_run(ramp((0, 0), (10, 0), (11, 1)), 1e-9, devices=())
        delay = crossings(waveform.times, waveform.node("out"), 0.5, "rise", 0.0)[0] - 10.5 * PS
        assert delay == pytest.approx(TAU * math.log(2), rel=0.01)
    else:
        waveform = Transient(build_network([], ["0"], []), {"0": constant(0.0)}).run(1 * PS)
        assert waveform.times[-1] == pytest.approx(1 * PS)


# inverter

FALL = ".meas tran fall trig v(in) val=0.35 rise=1 td=0p targ v(out) val=0.35 fall=1 td=0p"
RISE = ".meas tran rise trig v(in) val=0.35 fall=1 td=400p targ v(out) val=0.35 rise=1 td=400p"


def inverter_run(tables):
    nmos, pmos = tables
    network = build_network(["out"], ["in", "vdd", "0"], [("out", "in", "0", nmos), ("out", "in", "vdd", pmos)],
                            [("out", "0", LOAD)])
    source = ramp((0, 0), (200, 0), (210, VDD), (600, VDD), (610, 0))
    waveform = Transient(network, {"in": source, "vdd": constant(VDD), "0": constant(0.0)}).run(900 * PS)
    return measure(waveform, FALL, VDD)[1], measure(waveform, RISE, VDD)[1], waveform


def test_inverter_matches_hand_value(inverter_tables):
    fall, rise, waveform = inverter_run(inverter_tables)
    assert waveform.at("out", 199 * PS) > 0.99 * VDD

    # the pull-down current averaged over the first half of the swing
    current, _, _ = inverter_tables[0].evaluate([VDD, VDD], [VDD, VDD / 2])
    hand = LOAD * (VDD / 2) / current[0].mean()
    assert fall == pytest.approx(hand, rel=0.2)
    assert 0 < 2 * rise < fall


def test_inverter_matches_ngspice(kit, inverter_tables, tmp_path):
    deck = f"""inverter of one n fin and three p fins
.include "{kit.model('TT')}"
.option num_threads=1
.temp 25
vin in 0 pwl(0 0 200p 0 210p {VDD} 600p {VDD} 610p 0)
vvdd vdd 0 {VDD}
nn out in 0 0 nmos_rvt L=2e-08 nfin=1
np out in vdd vdd pmos_rvt L=2e-08 nfin=3
cload out 0 {LOAD * 1e15:g}f
.tran 1p 900p 0 {{max_step}} uic
{FALL}
{RISE}
.end
"""
    theirs = Runner(tmp_path, kit.osdi).run(RunRequest("delay", deck, "inverter", needs=["fall", "rise"])).values
    fall, rise, _ = inverter_run(inverter_tables)
    assert abs(fall - theirs["fall"]) <= max(0.05 * theirs["fall"], 2 * PS)
    assert abs(rise - theirs["rise"]) <= max(0.05 * theirs["rise"], 2 * PS)


# failures

def nan_table():
    """A pull-down whose current is missing from a gate bias of 0.5 V up."""
    gate = np.linspace(-1.0, 1.0, 201)
    drain = np.linspace(0.0, 1.0, 101)
    values = np.zeros((4, 201, 101))
    values[0] = 1e-5 * np.clip(gate, 0.0, None)[:, None] * drain[None, :]
    values[0][gate > 0.495] = np.nan
    return DeviceTable("broken", "nmos", 1, -1.0, 0.0, 0.01, values)


def pull_down_run(top):
    network = build_network(["out"], ["in", "vdd", "0"], [("out", "in", "0", nan_table())],
                            [("out", "0", 1e-15)], [("vdd", "out", 1e4)])
    sources = {"in": ramp((0, 0), (100, 0), (110, top)), "vdd": constant(VDD), "0": constant(0.0)}
    return Transient(network, sources).run(200 * PS)


def test_missing_current_is_not_converged():
    # the cell below 0.5 V reaches the missing row from 0.49 V, which the 1 V ramp passes at 104.9 ps
    with pytest.raises(HeldaError, match="did not converge") as failure:
        pull_down_run(1.0)
    at = float(re.search(r"at ([\d.]+) ps", str(failure.value)).group(1))
    assert 104.8 <= at <= 105.0
    assert "6 halvings" in str(failure.value)


def test_ramp_below_missing_current_runs():
    waveform = pull_down_run(0.48)
    assert waveform.halvings == 0
    assert waveform.times[-1] == pytest.approx(200 * PS)


@pytest.mark.parametrize("change, message", [
    ("ground", "does not hold"),
    ("twice", "named twice"),
    ("capacitor", "not a capacitance"),
    ("resistor", "not a resistance"),
    ("grid", "share their grid"),
])
def test_garbled_network_fails(change, message):
    unknown, given = ["out"], ["in", "0"]
    devices = [("out", "0", "0", IDLE)]
    capacitors, resistors = [("out", "0", C)], [("in", "out", R)]
    if change == "ground":
        given = ["in"]
    elif change == "twice":
        given = ["in", "0", "out"]
    elif change == "capacitor":
        capacitors = [("out", "0", -C)]
    elif change == "resistor":
        resistors = [("in", "out", 0.0)]
    else:
        devices.append(("out", "in", "0", DeviceTable("coarse", "nmos", 1, 0.0, 0.0, 2.0, np.zeros((4, 2, 2)))))
    with pytest.raises(HeldaError, match=message):
        build_network(unknown, given, devices, capacitors, resistors)


@pytest.mark.parametrize("end", [0.0, -1 * PS, math.nan])
def test_end_must_be_positive(end):
    network = build_network([], ["0"], [])
    with pytest.raises(HeldaError, match="not positive"):
        Transient(network, {"0": constant(0.0)}).run(end)


def test_floating_node_keeps_its_charge(inverter_tables):
    pmos = inverter_tables[1]
    network = build_network(["x"], ["g", "0"], [("x", "g", "x", pmos)], [("x", "0", 0.1e-15)])
    waveform = Transient(network, {"g": ramp((0, 0), (10, 0), (20, VDD)), "0": constant(0.0)}).run(50 * PS)

    def charge(gate, node):
        value, _, _ = pmos.evaluate([pmos.polarity * (gate - node)], [0.0])
        return pmos.polarity * (value[2, 0] + value[3, 0]) + 0.1e-15 * node

    # the gate couples the node up by roughly 0.28 V
    node = waveform.at("x", 50 * PS)
    assert node > 0.1
    assert charge(VDD, node) == pytest.approx(charge(0.0, 0.0), abs=1e-20)


def test_given_node_needs_a_source():
    network = build_network(["out"], ["in", "0"], [("out", "0", "0", IDLE)], [("out", "0", C)], [("in", "out", R)])
    with pytest.raises(HeldaError, match="no source"):
        Transient(network, {"0": constant(0.0)})


# measurements

TIMES = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
DIP = np.array([1.0, 1.0, 0.2, 0.2, 1.0])


def hand_waveform():
    return Waveform(["a", "b"], TIMES, np.stack([TRIANGLE, DIP], axis=1), 4, 0, 0, 0)


@pytest.mark.parametrize("direction, after, expected", [
    ("rise", 0.0, [0.5, 2.5]),
    ("fall", 0.0, [1.5, 3.5]),
    ("cross", 0.0, [0.5, 1.5, 2.5, 3.5]),
    ("rise", 1.6, [2.5]),
    ("rise", 2.5, [2.5]),
    ("rise", 2.51, []),
])
def test_crossings(direction, after, expected):
    assert crossings(np.arange(5.0), TRIANGLE, 0.5, direction, after) == expected


def test_crossing_between_samples():
    assert crossings(TIMES, DIP, 0.5, "fall", 0.0) == pytest.approx([1.625 * PS], rel=1e-9)
    assert crossings(TIMES, DIP, 0.5, "rise", 0.0) == pytest.approx([3.375 * PS], rel=1e-9)


@pytest.mark.parametrize("statement, expected", [
    (".meas tran delay trig v(a) val=0.5 rise=2 td=0p targ v(b) val=0.5 rise=1 td=0p", (3.375 - 2.5) * PS),
    (".meas tran delay trig v(a) val=0.5 rise=1 td=1p targ v(b) val=0.5 fall=1 td=0p", (1.625 - 2.5) * PS),
    (".meas tran late when v(a)=0.5 fall=2 td=0p", 3.5 * PS),
    (".meas tran after when v(a)=0.5 rise=1 td=1p", 2.5 * PS),
    (".meas tran third when v(a)=0.5 cross=3 td=0p", 2.5 * PS),
    (".meas tran last when v(a)=0.5 cross=last td=0p", 3.5 * PS),
    (".meas tran last when v(b)=0.5 cross=last td=0p", 3.375 * PS),
    (".meas tran level find v(b) at=1.5p", 0.6),
    (".meas tran top max v(a) from=1.25p to=2.75p", 0.75),
    (".meas tran bottom min v(a) from=1.25p to=2.75p", 0.0),
    (".meas tran bottom min v(b) from=0.5p to=1.5p", 0.6),
])
def test_measure_forms(statement, expected):
    name, value = measure(hand_waveform(), statement, 1.0)
    assert name == statement.split()[2]
    assert value == pytest.approx(expected, rel=1e-9, abs=1e-21)


@pytest.mark.parametrize("statement", [
    ".meas tran never when v(a)=2 rise=1 td=0p",
    ".meas tran never when v(a)=0.5 rise=3 td=0p",
    ".meas tran never when v(a)=0.5 cross=last td=3.6p",
    ".meas tran never trig v(a) val=0.5 rise=1 td=0p targ v(b) val=0.1 fall=1 td=0p",
])
def test_measure_without_crossing_is_none(statement):
    assert measure(hand_waveform(), statement, 1.0)[1] is None


@pytest.mark.parametrize("statement", [
    ".meas tran supply_charge integ i(vvdd) from=1p to=2p",
    ".meas tran supply_current avg i(vvdd) from=1p to=2p",
    ".meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1",
    ".meas dc level find v(a) at=1p",
])
def test_unknown_measure_fails(statement):
    with pytest.raises(HeldaError):
        measure(hand_waveform(), statement, 1.0)


# decks

def flop_deck(fixture_cells):
    circuit = fixture_cells["DFFHQNx1"]
    steps = [Step("CLK", 1), Step("CLK", 0), Step("D", 1), Step("CLK", 1)]
    sequence = Sequence(start={"CLK": 0, "D": 0}, steps=steps, timed=3, output="QN", edge="fall")
    return circuit, build(circuit, MODEL, 25, VDD, sequence, slew_ps=10.0, load_ff=2.88)


def test_read_deck_of_flop(fixture_cells):
    circuit, deck = flop_deck(fixture_cells)
    inputs = read_deck(deck.text, circuit)

    assert inputs.model == MODEL and inputs.temp == 25 and inputs.vdd == VDD
    assert inputs.end == pytest.approx(1312.5 * PS)
    assert inputs.pins == {"VSS": "0", "VDD": "vdd", "CLK": "CLK", "D": "D", "QN": "QN"}
    assert inputs.loads == {"QN": pytest.approx(2.88e-15)}
    assert set(inputs.sources) == {"CLK", "D", "vdd", "0"}
    assert inputs.sources["vdd"].at(500 * PS) == VDD
    assert inputs.sources["0"].at(500 * PS) == 0.0

    # clock high from 112.5 ps, low from 362.5 ps, and halfway up at 850 ps
    clock = inputs.sources["CLK"]
    assert [clock.at(t * PS) for t in (80, 100, 200, 400, 850, 1300)] == pytest.approx([0, 0.35, VDD, 0, 0.35, VDD])
    data = inputs.sources["D"]
    assert [data.at(t * PS) for t in (500, 600, 700)] == pytest.approx([0, 0.35, VDD])
    assert [line.split()[2] for line in inputs.measures] == ["delay", "slew", "final_qn"]


@pytest.mark.parametrize("change, message", [
    (".ic", "does not take .ic"),
    (".op", "does not take .op"),
    ("no .tran", "no .tran"),
])
def test_read_deck_refuses(fixture_cells, change, message):
    circuit, deck = flop_deck(fixture_cells)
    lines = deck.text.splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith(".tran"))
    if change == "no .tran":
        del lines[tran]
    else:
        lines.insert(tran, ".ic v(QN)=0.7" if change == ".ic" else ".op")
    with pytest.raises(HeldaError, match=re.escape(message)):
        read_deck("\n".join(lines), circuit)


# cell-level nodes of the deck's instance

@pytest.mark.parametrize("statement, expected", [
    (".meas tran held max v(x1.N_M5_g) from=0.5p to=1.5p", 1.0),
    (".meas tran held min v(X1.n_m5_g) from=0.5p to=1.5p", 0.6),
    (".meas tran opening find v(x1.N_M5_g) at=1.5p", 0.6),
    (".meas tran falls when v(x1.N_M5_g)=0.5 fall=1 td=0p", 1.625 * PS),
])
def test_measure_maps_cell_nodes_to_nets(statement, expected):
    name, value = measure(hand_waveform(), statement, 1.0, {"x1.n_m5_g": "b"})
    assert value == pytest.approx(expected, rel=1e-9, abs=1e-21)


@pytest.mark.parametrize("nodes", [None, {}, {"x1.n_m4_g": "b"}])
def test_measure_of_unmapped_cell_node_fails(nodes):
    with pytest.raises(HeldaError, match="N_M5_g"):
        measure(hand_waveform(), ".meas tran held max v(x1.N_M5_g) from=0.5p to=1.5p", 1.0, nodes)


def test_cell_nodes_of_the_clock_gate(clock_gate):
    from helda.solver.transient import cell_nodes

    circuit = clock_gate.circuit
    pins = {"VSS": "0", "VDD": "vdd", "ENA": "ENA", "SE": "SE", "CLK": "CLK", "GCLK": "GCLK"}
    nodes = cell_nodes(circuit, pins)
    assert nodes["x1.n_m5_g"] == "8"
    assert nodes[f"x1.{circuit.nodes['GCLK']}".lower()] == "GCLK"
    assert nodes[f"x1.{circuit.nodes['VDD']}".lower()] == "vdd"


@pytest.fixture(scope="module")
def gate_runs(clock_gate, kit, tmp_path_factory):
    """A disabling ENA hold deck and a passed-on CLK pulse deck of ICGx1, in ngspice and in the solver."""
    from helda.recognition.arcs import discover
    from helda.solver.transient import SolverRunner

    root = tmp_path_factory.mktemp("gate_solver")
    circuit = clock_gate.circuit
    arcs = {(a.pin, a.timing_type): a for a in discover(clock_gate)}
    hold = arcs["ENA", "hold_rising"].sequences["rise"]
    pulse = arcs["CLK", "min_pulse_width"].sequences["rise"]
    decks = {
        "hold": build(circuit, kit.model("TT"), 25, VDD, hold, slew_ps=20.0, related_slew_ps=20.0, load_ff=0.72,
                      offset_ps=-20.0, kind="constraint", measures=("final", "glitch", "watch")),
        "pulse": build(circuit, kit.model("TT"), 25, VDD, pulse, slew_ps=20.0, load_ff=0.72, offset_ps=40.0,
                       kind="pulse", measures=("delay", "final", "pulse")),
    }
    ngspice = Runner(root / "runs", kit.osdi, workers=1)
    solver = SolverRunner(circuit, "TT", kit.osdi, root / "devices")
    return {name: (deck.read(ngspice.run(deck.request(name))), deck.read(solver.run(deck.request(name))))
            for name, deck in decks.items()}


def test_solver_reads_the_stored_node(gate_runs):
    theirs, ours = gate_runs["hold"]
    for measured in (theirs, ours):
        low, high = measured.watched["8"]
        assert low > 0.63 and high < 0.77
    assert ours.watched["8"] == pytest.approx(theirs.watched["8"], abs=0.02)


def test_solver_reads_the_passed_on_pulse(gate_runs):
    theirs, ours = gate_runs["pulse"]
    for measured in (theirs, ours):
        assert measured.pulse_peak > 0.63 and measured.finals["GCLK"] < 0.07
    assert ours.pulse_width_ps == pytest.approx(theirs.pulse_width_ps, abs=2.0)
    assert ours.delay_ps == pytest.approx(theirs.delay_ps, abs=2.0)
