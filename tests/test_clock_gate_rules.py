import math
from pathlib import Path
from string import Template

import pytest

from conftest import RAMP_PS, DeckBench, bisect, measured, ramps
from helda.characterise.constraint import LIMIT, Prober, judge, pulse_floor, search
from helda.model import HeldaError, Sequence, Step
from helda.netlist import kit_paths
from helda.recognition.arcs import discover, stored_first
from helda.spice.runner import Runner

VDD = 0.7
GATES = ("cg_setup", "cg_hold")
BENCH = Path(__file__).parent / "cases" / "clock_gate" / "enable.sp"


def gate(mode="cg_setup", level=1, end=None, glitch=0.0, delay=50.0, relaxed=50.0, watch=None, held=None,
         **more):
    """A probe of a clock gate that ends enabled (level 1) or disabled (level 0), with net 8 as its stored node."""
    watch = {"8": 1 - level} if watch is None else watch
    held = {net: (rail * VDD, rail * VDD) for net, rail in watch.items()} if held is None else held
    arguments = dict(vdd=VDD, expect={"GCLK": level}, end={"GCLK": level * VDD if end is None else end},
                     glitch=glitch, delay=delay, relaxed=relaxed, output="GCLK", watch=watch, held=held)
    arguments.update(more)
    return judge(mode, 10.0, **arguments)


def passed_on(peak=0.7, width=20.0, offset=20.0, level=0, delay=50.0, **more):
    """A probe of a GCLK pulse passed on from a CLK pulse offset ps wide, ending at level."""
    arguments = dict(vdd=VDD, expect={"GCLK": level}, end={"GCLK": level * VDD}, delay=delay, relaxed=50.0,
                     output="GCLK", pass_on=True, peak=peak, width=width)
    arguments.update(more)
    return judge("mpw", offset, **arguments)


# clock gate enable

@pytest.mark.parametrize("mode", GATES)
def test_enabled_gate_pushout_limit(mode):
    inside, past = gate(mode, delay=54.99), gate(mode, delay=55.01)
    assert inside.passed and inside.pushout == pytest.approx(0.0998)
    assert not past.passed and "push-out" in past.reason


@pytest.mark.parametrize("mode", GATES)
def test_enabled_gate_without_its_edge_fails(mode):
    probe = gate(mode, delay=None)
    assert not probe.passed and "missing" in probe.reason


@pytest.mark.parametrize("mode", GATES)
def test_disabled_gate_glitch_limit(mode):
    assert gate(mode, level=0, glitch=0.0699).passed
    past = gate(mode, level=0, glitch=0.0701)
    assert not past.passed and "glitch" in past.reason


@pytest.mark.parametrize("mode", GATES)
def test_each_gate_state_is_judged_on_its_own_figure(mode):
    # GCLK moves when enabled, so its glitch is no figure, and a disabled gate has no edge to push out
    assert gate(mode, level=1, glitch=0.5).passed
    disabled = gate(mode, level=0, delay=None, relaxed=None)
    assert disabled.passed and disabled.pushout is None


@pytest.mark.parametrize("mode", GATES)
@pytest.mark.parametrize("level", [0, 1])
def test_gate_end_value_limit(mode, level):
    near = 0.0699 if level == 0 else VDD - 0.0699
    far = 0.0701 if level == 0 else VDD - 0.0701
    assert gate(mode, level=level, end=near).passed
    assert "GCLK ends" in gate(mode, level=level, end=far).reason


@pytest.mark.parametrize("rail", [0, 1])
def test_stored_node_limit(rail):
    # a move toward the other rail
    def held(departure):
        return {"8": (VDD - departure, VDD)} if rail else {"8": (0.0, departure)}

    level = 1 - rail
    assert gate("cg_hold", level=level, held=held(0.0699)).passed
    past = gate("cg_hold", level=level, held=held(0.0701))
    assert not past.passed and past.reason == "node 8 leaves its rail by 0.070 V"


@pytest.mark.parametrize("level", [0, 1])
def test_enable_setup_is_judged_at_the_gated_clock_alone(level):
    # a latch still resolving at the clock edge gives a correct gated clock, or shows as a GCLK pulse
    mid_rail = {"8": (0.2, 0.5)}
    assert gate("cg_setup", level=level, held=mid_rail).passed
    assert gate("cg_setup", level=level, watch={}, held={}).passed
    assert not gate("cg_hold", level=level, held=mid_rail).passed


@pytest.mark.parametrize("mode", GATES)
@pytest.mark.parametrize("rail", [0, 1])
def test_stored_node_past_its_own_rail_is_no_loss(mode, rail):
    # ICGx1's node 8 rises to 0.77 V at the CLK edge by coupling while it holds 0.7 V
    held = {"8": (VDD, VDD + 0.15)} if rail else {"8": (-0.15, 0.0)}
    assert gate(mode, level=1 - rail, held=held).passed


def test_stored_node_mid_rail_fails_while_gclk_stays_low():
    # the disabling hold of ICGx1 near its metastable point: the AND keeps GCLK down, the latch has moved
    probe = gate("cg_hold", level=0, end=0.0, glitch=0.004, held={"8": (0.35, 0.72)})
    assert not probe.passed
    assert probe.reason == "node 8 leaves its rail by 0.350 V"


@pytest.mark.parametrize("held, failing", [
    ({"8": (0.64, 0.70), "9": (0.30, 0.30)}, "9"),
    ({"8": (0.30, 0.70), "9": (0.00, 0.05)}, "8"),
])
def test_every_stored_node_is_judged(held, failing):
    probe = gate("cg_hold", level=0, watch={"8": 1, "9": 0}, held=held)
    assert not probe.passed and probe.reason.startswith(f"node {failing} ")


@pytest.mark.parametrize("change", [
    {"watch": {}},
    {"held": {}},
    {"held": {"9": (0.7, 0.7)}},
    {"held": {"8": (math.nan, 0.7)}},
    {"held": {"8": (0.7, math.inf)}},
    {"held": {"8": (0.7, 0.65)}},
    {"watch": {"8": 2}},
])
def test_hold_missing_or_garbled_stored_node_fails(change):
    with pytest.raises(HeldaError):
        gate("cg_hold", level=0, **change)


@pytest.mark.parametrize("mode", GATES)
@pytest.mark.parametrize("change", [{"output": None}, {"output": "Q"}])
def test_gate_without_its_gated_output_fails(mode, change):
    with pytest.raises(HeldaError):
        gate(mode, level=0, **change)


def test_hold_without_stored_node_measure_fails():
    with pytest.raises(HeldaError, match="no measure of stored node 8"):
        judge("cg_hold", 1.0, vdd=VDD, expect={"GCLK": 1}, end={"GCLK": VDD}, delay=50.0, relaxed=50.0,
              output="GCLK", watch={"8": 0})


@pytest.mark.parametrize("mode", GATES)
@pytest.mark.parametrize("level, change", [
    (0, {"glitch": None}),
    (0, {"glitch": math.nan}),
    (1, {"relaxed": None}),
    (1, {"delay": math.nan}),
    (1, {"end": math.nan}),
])
def test_gate_missing_or_garbled_figure_fails(mode, level, change):
    with pytest.raises(HeldaError):
        gate(mode, level=level, **change)


# pulse passed on

@pytest.mark.parametrize("level", [0, 1])
def test_runt_pulse_fails(level):
    # a high pulse must reach 0.63 V, a low one 0.07 V
    near, short = (0.6301, 0.6299) if level == 0 else (0.0699, 0.0701)
    assert passed_on(peak=near, level=level).passed
    runt = passed_on(peak=short, level=level)
    assert not runt.passed and runt.reason == f"GCLK pulse peaks at {short:.3f} V"


def test_runt_with_crossings_on_time_fails():
    # GCLK stops at 60% of the supply, so both 50% crossings and the end value look right
    probe = passed_on(peak=0.42, width=20.0, delay=50.0)
    assert not probe.passed and probe.pushout == 0.0 and "peaks at 0.420 V" in probe.reason


@pytest.mark.parametrize("width, passes", [(17.99, False), (18.01, True), (21.99, True), (22.01, False)])
def test_pulse_width_limit(width, passes):
    probe = passed_on(width=width)
    assert probe.passed == passes
    if not passes:
        assert probe.reason == f"GCLK pulse is {width:.2f} ps wide"


def test_absent_output_pulse_fails_without_an_error():
    probe = passed_on(peak=0.01, width=None, delay=None)
    assert not probe.passed
    assert "exercised edge missing" in probe.reason and "no whole GCLK pulse" in probe.reason


def test_pulse_push_out_still_judged():
    assert not passed_on(delay=55.01).passed
    assert passed_on(delay=54.99).passed


@pytest.mark.parametrize("change", [
    {"peak": None},
    {"peak": math.nan},
    {"width": math.nan},
    {"width": math.inf},
    {"offset": 0.0},
    {"output": None},
    {"output": "Q"},
])
def test_pulse_missing_or_garbled_figure_fails(change):
    with pytest.raises(HeldaError):
        passed_on(**change)


def test_pass_on_belongs_to_pulse_width_only():
    with pytest.raises(HeldaError):
        judge("ff_setup", 1.0, vdd=VDD, expect={"QN": 0}, end={"QN": 0.0}, glitch=0.0, delay=50.0, relaxed=50.0,
              second_crossing=False, output="QN", pass_on=True, peak=0.7, width=1.0)


def test_plain_pulse_width_ignores_pulse_figures():
    probe = judge("mpw", 20.0, vdd=VDD, expect={"GCLK": 0}, end={"GCLK": 0.0}, delay=50.0, relaxed=50.0,
                  output="GCLK", peak=0.3, width=5.0)
    assert probe.passed


# ngspice, ICGx1 at TT 0.7 V 25 C, 20 ps slews

NGSPICE_CASES = {
    "ENA setup_rising rise": ("ENA", "setup_rising", "rise", (40.0, 48.0), "pushout"),
    "ENA setup_rising fall": ("ENA", "setup_rising", "fall", (30.0, 38.0), "end"),
    "ENA hold_rising rise": ("ENA", "hold_rising", "rise", (-38.0, -28.0), "stored"),
    "ENA hold_rising fall": ("ENA", "hold_rising", "fall", (-30.0, -20.0), "pushout"),
    "CLK min_pulse_width rise": ("CLK", "min_pulse_width", "rise", (10.0, 20.0), "width"),
}

# slews of both pins; at 20 ps the high pulse would stop at its floor of 20 ps, below which the clock is a runt
SLEWS = {"CLK min_pulse_width rise": 5.0}

REASONS = {"end": "GCLK ends", "stored": "node 8 leaves", "pushout": "push-out", "glitch": "glitch",
           "peak": "peaks at", "width": "GCLK pulse"}


def arc_sequence(behaviour, pin, timing_type, edge):
    arc = next(a for a in discover(behaviour) if (a.pin, a.related_pin, a.timing_type) == (pin, "CLK", timing_type))
    return arc, arc.sequences[edge]


def broken(probe, sequence, mode):
    """The limits that a probe's own waveform figures break, worked out again from those figures."""
    output = sequence.output
    level = sequence.expect[output]
    found = set()
    if abs(probe.end[output] - level * VDD) > LIMIT * VDD:
        found.add("end")
    if probe.reason.startswith("no switch"):
        return found
    if probe.pushout is not None and probe.pushout > LIMIT:
        found.add("pushout")
    if mode in GATES:
        for net, rail in sequence.watch.items():
            low, high = probe.held[net]
            if max(abs(low - rail * VDD), abs(high - rail * VDD)) > LIMIT * VDD:
                found.add("stored")
        if level == 0 and probe.glitch > LIMIT * VDD:
            found.add("glitch")
    else:
        if abs(probe.peak - (1 - level) * VDD) > LIMIT * VDD:
            found.add("peak")
        if probe.width is None or abs(probe.width - probe.offset) > LIMIT * probe.offset:
            found.add("width")
    return found


@pytest.mark.parametrize("case", sorted(NGSPICE_CASES))
def test_ngspice_edge(case, clock_gate, tmp_path):
    pin, timing_type, edge, bracket, reason = NGSPICE_CASES[case]
    arc, sequence = arc_sequence(clock_gate, pin, timing_type, edge)
    kit = kit_paths()
    runner = Runner(tmp_path, kit.osdi, workers=1)
    prober = Prober(runner, clock_gate.circuit, kit.model("TT"), 25.0, VDD, sequence, arc.mode, load_ff=0.72,
                    name=case.replace(" ", "_"))
    slew = SLEWS.get(case, 20.0)
    probe = prober.probe(slew) if arc.mode == "mpw" else prober.probe(slew, slew)

    found = search(probe, *bracket, entry=case)
    relaxed_runs = 1 if "pushout" in prober.rules else 0
    assert found.runs <= 10 and prober.runs == found.runs + relaxed_runs
    assert found.offset - found.failing <= 0.1 + 1e-9

    # both sides of the edge, read from the waveform measures
    inside, outside = probe(found.offset), probe(found.offset - 0.1)
    assert inside.passed and broken(inside, sequence, arc.mode) == set()
    assert not outside.passed
    assert reason in broken(outside, sequence, arc.mode)
    for limit in broken(outside, sequence, arc.mode):
        # a run that ends on the rail it started from is named as no switch
        named = REASONS[limit] in outside.reason or (limit == "end" and outside.reason.startswith("no switch"))
        assert named, f"{limit} broken without being named: {outside.reason}"


# independent bisection of the ENA setup and hold entries

CLOCK_PS = 500.0
END_PS = 1100.0
# bisections from a 200 ps bracket to 0.1 ps
BISECTIONS = 11

# the deck with an earlier cycle, 50% points in ps
CYCLED = BENCH.with_name("cycled.sp")
EARLIER_RISE_PS = 300.0
EARLIER_FALL_PS = 550.0
ENABLE_FIRST_PS = 100.0
TESTED_PS = 1000.0
CYCLED_END_PS = 1600.0


class Bench(DeckBench):
    """ICGx1 in its own decks: enable.sp with one CLK rise at 500 ps, cycled.sp with a CLK cycle before it."""

    def __init__(self, folder: Path, circuit, kit):
        super().__init__(folder, kit)
        self.circuit = circuit
        self.template = Template(BENCH.read_text())
        self.cycled = Template(CYCLED.read_text())

    def run(self, enable_ps: float) -> dict[str, float]:
        first = min(enable_ps, CLOCK_PS) - RAMP_PS / 2
        text = self.template.substitute(
            model=self.model, cell=self.circuit.spice.strip(),
            ena_start=f"{enable_ps - RAMP_PS / 2:.4f}p", ena_stop=f"{enable_ps + RAMP_PS / 2:.4f}p",
            clk_start=f"{CLOCK_PS - RAMP_PS / 2:.4f}p", clk_stop=f"{CLOCK_PS + RAMP_PS / 2:.4f}p",
            clk_half=f"{CLOCK_PS:.4f}p", first=f"{first:.4f}p", end=f"{END_PS:.4f}p", last=f"{END_PS - 1:.4f}p")
        return self.simulate(text, ("clk_half", "gclk_end", "gclk_top", "stored_low", "stored_high",
                                    "stored_at_clock"))

    def cycle(self, level: int, setup_ps: float) -> dict[str, float]:
        """ENA moves to level setup_ps before the second CLK rise, after a first cycle that stored 1 - level."""
        moving = TESTED_PS - setup_ps
        ena = [(moving, 1)] if level else [(ENABLE_FIRST_PS, 1), (moving, 0)]
        clk = [(EARLIER_RISE_PS, 1), (EARLIER_FALL_PS, 0), (TESTED_PS, 1)]
        text = self.cycled.substitute(
            model=self.model, cell=self.circuit.spice.strip(), ena=ramps(ena), clk=ramps(clk),
            earlier=f"{EARLIER_FALL_PS + 150.0:.4f}p", clk_start=f"{TESTED_PS - RAMP_PS / 2:.4f}p",
            first=f"{min(moving, TESTED_PS) - RAMP_PS / 2:.4f}p", end=f"{CYCLED_END_PS:.4f}p",
            last=f"{CYCLED_END_PS - 1:.4f}p")
        values = self.simulate(text, ("gclk_earlier", "clk_half", "gclk_end", "gclk_top"))

        # the earlier cycle passes its clock pulse on only when it stored 1
        peak = values["gclk_earlier"]
        assert abs(peak - (1 - level) * VDD) <= 0.1 * VDD, f"GCLK peaks at {peak:.3f} V in the earlier cycle"
        return values


def stored_within(values, rail):
    # how far the node went toward the other rail; coupling past its own rail does not count
    lowest = min(values["stored_low"], values["stored_at_clock"])
    highest = max(values["stored_high"], values["stored_at_clock"])
    return (VDD - lowest if rail else highest) <= 0.1 * VDD


def independent_setup(bench, level):
    """ENA moving to level setup ps before CLK, judged at GCLK alone.

    An enabled gate must end high with its CLK-to-GCLK delay pushed out by at most 10% over the delay at a
    200 ps setup, a disabled one must end low and stay below 10% of the supply.
    """
    if level:
        relaxed = bench.cycle(1, 200.0)
        assert "gclk_half" in relaxed, "GCLK does not rise in the relaxed run"
        relaxed_delay = relaxed["gclk_half"] - relaxed["clk_half"]
        assert relaxed_delay > 0

    def passes(setup):
        values = bench.cycle(level, setup)
        if not level:
            return values["gclk_top"] <= 0.1 * VDD and values["gclk_end"] <= 0.1 * VDD
        if values["gclk_end"] < 0.9 * VDD or "gclk_half" not in values:
            return False
        return values["gclk_half"] - values["clk_half"] <= 1.1 * relaxed_delay

    return bisect(passes, -50.0, 150.0)


def independent_hold(bench, level):
    """ENA rising hold ps after CLK: GCLK must stay low and the stored node high."""
    assert level == 1

    def passes(hold):
        values = bench.run(CLOCK_PS + hold)
        return values["gclk_top"] <= 0.1 * VDD and values["gclk_end"] <= 0.1 * VDD and stored_within(values, VDD)

    return bisect(passes, -150.0, 50.0)


@pytest.mark.parametrize("timing_type, edge, bracket, independent, tolerance", [
    ("setup_rising", "rise", (42.0, 52.0), independent_setup, 3.0),
    ("setup_rising", "fall", (30.0, 38.0), independent_setup, 1.0),
    ("hold_rising", "rise", (-38.0, -28.0), independent_hold, 3.0),
])
def test_enable_entry_agrees_with_independent_bisection(timing_type, edge, bracket, independent, tolerance,
                                                        clock_gate, tmp_path):
    arc, sequence = arc_sequence(clock_gate, "ENA", timing_type, edge)
    kit = kit_paths()

    # only the hold watches the stored node, and both decks judge the same one
    assert sequence.watch == ({} if timing_type == "setup_rising" else {"8": 1})
    assert clock_gate.circuit.nodes["8"] == "N_M5_g"

    runner = Runner(tmp_path / "flow", kit.osdi, workers=1)
    prober = Prober(runner, clock_gate.circuit, kit.model("TT"), 25.0, VDD, sequence, arc.mode, load_ff=0.72,
                    name=f"icg_{timing_type}_{edge}")
    found = search(prober.probe(20.0, 20.0), *bracket, entry=f"ICGx1 ENA {timing_type} {edge}")

    bench = Bench(tmp_path / "bench", clock_gate.circuit, kit)
    own = independent(bench, 1 if edge == "rise" else 0)
    print(f"ICGx1 ENA {timing_type} {edge}: flow {found.offset:.2f} ps in {prober.runs} runs, "
          f"independent {own:.2f} ps in {bench.runs} runs, difference {found.offset - own:+.2f} ps")
    assert bench.runs <= 2 + BISECTIONS + 1
    assert abs(found.offset - own) <= tolerance, f"flow {found.offset:.2f} ps, independent bisection {own:.2f} ps"


# input pulses that the gated clock's width is judged against

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pulse_floor_is_where_the_cut_ramps_reach_the_far_threshold(edge):
    # 320 ps from 10% to 90% is a 400 ps ramp, and two such ramps 320 ps apart at 50% cross at 90%
    assert pulse_floor(320.0, edge) == pytest.approx(320.0)
    assert pulse_floor(20.0, edge) == pytest.approx(20.0)


def test_pulse_floor_follows_unequal_thresholds():
    # 20% to 70% makes a 100 ps ramp of a 50 ps slew; a rise must reach 70% (width 40 ps) and a fall 20% (60 ps)
    levels = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 70.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 70.0}
    assert pulse_floor(50.0, "rise", levels) == pytest.approx(40.0)
    assert pulse_floor(50.0, "fall", levels) == pytest.approx(60.0)


@pytest.mark.parametrize("slew, edge", [(0.0, "rise"), (-5.0, "fall"), (float("nan"), "rise"), (20.0, "up")])
def test_garbled_pulse_floor_fails(slew, edge):
    with pytest.raises(HeldaError):
        pulse_floor(slew, edge)


def test_pulse_below_its_floor_fails_without_a_run(clock_gate, tmp_path):
    arc = next(a for a in discover(clock_gate) if a.timing_type == "min_pulse_width")
    kit = kit_paths()
    prober = Prober(Runner(tmp_path, kit.osdi, workers=1), clock_gate.circuit, kit.model("TT"), 25.0, VDD,
                    arc.sequences["rise"], "mpw", load_ff=0.72, name="floor")
    probe = prober.probe(80.0)
    relaxed = prober.runs
    below, above = probe(79.9), probe(80.0)
    assert not below.passed and "slew threshold" in below.reason
    assert above.passed and prober.runs == relaxed + 1


# the enable hold from the weaker start

def written(sequence):
    return sequence.written()


def test_enable_hold_takes_the_weaker_start(clock_gate, tmp_path):
    arc, flow = arc_sequence(clock_gate, "ENA", "hold_rising", "rise")
    assert written(flow) == "ENA+ CLK+ ENA- CLK- CLK+ ENA+" and (flow.timed, flow.constrained) == (4, 5)

    # the kept value 0 stored at the first CLK rise, with ENA low from the start
    kept = Sequence(start=dict(flow.start), steps=[Step("CLK", 1), Step("CLK", 0), Step("CLK", 1), Step("ENA", 1)],
                    timed=2, constrained=3, output=flow.output, edge=flow.edge, expect=dict(flow.expect),
                    watch=dict(flow.watch))
    assert (stored_first(clock_gate, flow), stored_first(clock_gate, kept)) == (1, 0)

    kit = kit_paths()
    found = {}
    for name, sequence in (("flow", flow), ("kept", kept)):
        prober = Prober(Runner(tmp_path / name, kit.osdi, workers=1), clock_gate.circuit, kit.model("TT"), 25.0,
                        VDD, sequence, arc.mode, load_ff=0.72, name=f"icg_hold_{name}")
        found[name] = search(prober.probe(20.0, 20.0), -40.0, -26.0, entry=f"ICGx1 ENA hold_rising rise {name}")
        print(f"ICGx1 ENA hold_rising rise, {name} start: {found[name].offset:.2f} ps in {prober.runs} runs")
    assert found["flow"].offset >= found["kept"].offset - 0.1


def test_earlier_cycle_bench_without_a_measure_fails():
    text = "gclk_end            =  6.9e-01\ngclk_top failed\ngclk_half = nan\n"
    assert measured(text, ("gclk_end",))["gclk_end"] == pytest.approx(0.69)
    for name in ("gclk_top", "gclk_half", "clk_half"):
        with pytest.raises(AssertionError, match=f"no {name}"):
            measured(text, (name,))


def test_earlier_cycle_ramps_that_overlap_fail():
    assert ramps([(300.0, 1), (550.0, 0)]) == "0 0 287.5000p 0 312.5000p 0.7 537.5000p 0.7 562.5000p 0"
    with pytest.raises(AssertionError):
        ramps([(300.0, 1), (310.0, 0)])
    with pytest.raises(AssertionError):
        ramps([(300.0, 0)])
