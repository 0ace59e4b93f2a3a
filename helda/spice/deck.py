import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

from helda.files import package_file
from helda.model import Circuit, HeldaError, Sequence
from helda.spice import measure


KINDS = ("delay", "constraint", "pulse", "leakage", "capacitance", "power")
DEFAULT_MEASURES = {
    "delay": ("delay", "slew", "final"),
    "constraint": ("delay", "final", "second", "glitch"),
    "pulse": ("delay", "final"),
    "leakage": ("leakage", "final"),
    "capacitance": ("capacitance",),
    "power": ("energy", "final", "glitch"),
}
MEASURES = ("delay", "slew", "final", "second", "glitch", "energy", "capacitance", "leakage", "watch", "pulse")

LEAD_PS = 100.0
PRECONDITION_SLEW_PS = 20.0
MIN_GAP_PS = 250.0
MIN_WINDOW_PS = 200.0
QUIET_PS = 2000.0
LEAKAGE_AVERAGE_PS = 200.0
FINAL_MARGIN_PS = 1.0
SUPPLY = "vvdd"
INSTANCE = "x1"


@dataclass
class StepTimes:
    centres: list[float]              # 50% points, ps
    slews: list[float]                # 10-90 times, ps
    ramps: list[float]                # full-swing times, ps
    end: float                        # window end, ps

    def start(self, index: int) -> float:
        return self.centres[index] - self.ramps[index] / 2.0

    def finish(self, index: int) -> float:
        return self.centres[index] + self.ramps[index] / 2.0


@dataclass
class Deck:
    kind: str
    text: str
    times: StepTimes
    end_ps: float
    needs: list[str]
    finals: dict[str, float]
    switch: tuple[str, float, float] | None
    measures: tuple[str, ...]
    vdd: float
    load_ff: float
    outputs: list[str]
    output: str
    edge: str
    reference: int                    # step the delay is measured from
    pin: str                          # pin of the reference step
    pin_edge: str
    energy_window: tuple[float, float] | None = None   # ps
    watched: tuple[str, ...] = ()                      # internal nets with a watch measure
    optional: tuple[str, ...] = ()                     # measures that a run may lack

    @property
    def energy_window_ps(self) -> float:
        if self.energy_window is None:
            raise HeldaError(f"{self.kind} deck has no energy window")
        return self.energy_window[1] - self.energy_window[0]

    def request(self, name: str):
        from helda.spice.runner import RunRequest
        return RunRequest(kind=self.kind, deck=self.text, name=name, needs=list(self.needs),
                          finals=dict(self.finals), switch=self.switch)

    def read(self, result) -> measure.Measurement:
        return measure.read(self, result.outcome, result.values)


# step times

def _levels(sequence: Sequence) -> list[tuple[str, int, str]]:
    """(pin, value, edge) of every step, checking that each one toggles its pin."""
    level = dict(sequence.start)
    edges = []
    for index, step in enumerate(sequence.steps):
        if step.pin not in level:
            raise HeldaError(f"step {index} names pin {step.pin}, which has no start level")
        if step.value not in (0, 1):
            raise HeldaError(f"step {index} sets {step.pin} to {step.value!r}, not 0 or 1")
        if level[step.pin] == step.value:
            raise HeldaError(f"step {index} sets {step.pin} to {step.value}, the level it already has")
        level[step.pin] = step.value
        edges.append((step.pin, step.value, "rise" if step.value else "fall"))
    return edges


def _pair(sequence: Sequence, kind: str, offset_ps: float | None) -> tuple[int, int, dict[int, float]] | None:
    """The two steps placed against each other and their times relative to the timed step."""
    count = len(sequence.steps)
    if kind in ("delay", "capacitance", "power"):
        if not 0 <= sequence.timed < count:
            raise HeldaError(f"timed step {sequence.timed} is not one of the {count} steps")
        return None
    if kind == "leakage":
        return None

    if offset_ps is None or not math.isfinite(offset_ps):
        raise HeldaError(f"a {kind} deck needs a finite offset, not {offset_ps!r}")
    timed = sequence.timed

    if kind == "pulse":
        if not 0 <= timed < count - 1:
            raise HeldaError(f"pulse needs steps {timed} and {timed + 1}, the sequence has {count}")
        opening, closing = sequence.steps[timed], sequence.steps[timed + 1]
        if opening.pin != closing.pin:
            raise HeldaError(f"pulse steps {timed} and {timed + 1} are on different pins")
        if offset_ps <= 0.0:
            raise HeldaError(f"pulse width {offset_ps} ps is not positive")
        return timed, timed + 1, {timed: 0.0, timed + 1: offset_ps}

    constrained = sequence.constrained
    if constrained is None or not 0 <= constrained < count or not 0 <= timed < count:
        raise HeldaError(f"constrained step {constrained} or timed step {timed} is not one of the {count} steps")
    if abs(constrained - timed) != 1:
        raise HeldaError(f"constrained step {constrained} and timed step {timed} are not adjacent")

    # setup and recovery put the data before the clock, hold and removal after it
    relative = -offset_ps if constrained < timed else offset_ps
    first, second = sorted((constrained, timed))
    return first, second, {timed: 0.0, constrained: relative}


def timing(sequence: Sequence, *, slews: dict[int, float], lead: float = LEAD_PS, kind: str = "delay",
           offset_ps: float | None = None, expected_delay_ps: float = 150.0,
           header_thresholds: dict[str, float] | None = None, quiet_ps: float = QUIET_PS) -> StepTimes:
    """Place every step of the sequence in time.

    slews gives the slew of the steps that carry an index value, every
    other step is a preconditioning edge at 20 ps.
    """
    if kind not in KINDS:
        raise HeldaError(f"unknown deck kind {kind!r}")
    if not math.isfinite(expected_delay_ps) or expected_delay_ps <= 0.0:
        raise HeldaError(f"expected delay {expected_delay_ps} ps is not positive")
    if not math.isfinite(lead) or lead <= 0.0:
        raise HeldaError(f"lead {lead} ps is not positive")
    if not math.isfinite(quiet_ps) or quiet_ps <= LEAKAGE_AVERAGE_PS:
        raise HeldaError(f"quiet interval {quiet_ps} ps is shorter than the {LEAKAGE_AVERAGE_PS} ps average")
    levels = measure.thresholds(header_thresholds)
    edges = _levels(sequence)
    count = len(edges)
    pair = _pair(sequence, kind, offset_ps)
    for index, slew in slews.items():
        if not 0 <= index < count:
            raise HeldaError(f"slew given for step {index}, the sequence has {count}")
        if slew is None or not math.isfinite(slew) or slew <= 0.0:
            raise HeldaError(f"slew {slew!r} ps of step {index} is not positive")

    step_slews = [float(slews.get(index, PRECONDITION_SLEW_PS)) for index in range(count)]
    ramps = [levels.ramp(slew, edges[index][2]) for index, slew in enumerate(step_slews)]

    def window(index: int) -> float:
        return max(MIN_WINDOW_PS, 3.0 * expected_delay_ps + ramps[index])

    # a preconditioning edge moves the loaded output too, so it waits as long as the delay it expects
    def gap(before: int, after: int) -> float:
        return max(MIN_GAP_PS, 1.5 * max(ramps[before], ramps[after]) + 150.0, 3.0 * expected_delay_ps - 200.0)

    # edges after the timed step or the pair wait for the output to settle
    settled = set()
    if kind in ("delay", "capacitance", "power"):
        settled.add(sequence.timed)
    elif pair is not None:
        settled.update(pair[:2])

    def earliest(index: int, previous: list[int]) -> float:
        if not previous:
            # a slow first ramp is pushed later so that it does not start before time zero
            return max(lead, ramps[index] / 2.0 + 50.0)
        bound = -math.inf
        for before in previous:
            spacing = gap(before, index)
            if before in settled:
                spacing = max(spacing, window(before))
            bound = max(bound, centres[before] + spacing)
        return bound

    centres = [0.0] * count
    previous: list[int] = []
    index = 0
    while index < count:
        if pair is not None and index == pair[0]:
            first, second, relative = pair
            shift = max(earliest(member, previous) - relative[member] for member in (first, second))
            for member in (first, second):
                centres[member] = relative[member] + shift
            previous = [first, second]
            index = second + 1
            continue
        centres[index] = earliest(index, previous)
        previous = [index]
        index += 1

    if kind == "leakage":
        end = (max(centres[i] + ramps[i] / 2.0 for i in range(count)) if count else lead) + quiet_ps
    elif count:
        end = max(centres[i] + window(i) for i in range(count))
    else:
        raise HeldaError(f"a {kind} deck needs at least one step")
    return StepTimes(centres=centres, slews=step_slews, ramps=ramps, end=end)


# sources

def pwl(pin: str, level: int, edges: list[tuple[float, float, int]], vdd: float) -> str:
    """Voltage source for one pin: straight ramps given as (50% time, full-swing time, new level).

    Two ramps that overlap are cut where they cross, which gives the runt
    pulse of a width shorter than its ramps.
    """
    points = [(0.0, level * vdd)]
    for centre, ramp, value in edges:
        if value == level or value not in (0, 1):
            raise HeldaError(f"edge of {pin} at {centre} ps does not toggle the pin")
        begin, stop = centre - ramp / 2.0, centre + ramp / 2.0
        if begin <= 0.0:
            raise HeldaError(f"edge of {pin} at {centre} ps starts before time zero")
        target = value * vdd
        if begin < points[-1][0]:
            # both ramps are lines v(t) through their own 50% points, so solve for the crossing
            (early_time, early_volts), (late_time, late_volts) = points[-2], points[-1]
            slope_before = (late_volts - early_volts) / (late_time - early_time)
            slope_after = (target - points[-1][1]) / ramp
            crossing = (early_volts - slope_before * early_time - (points[-1][1] - slope_after * begin)) / (
                slope_after - slope_before)
            if crossing <= early_time:
                raise HeldaError(f"edge of {pin} at {centre} ps overtakes the previous one")
            points[-1] = (crossing, early_volts + slope_before * (crossing - early_time))
        else:
            points.append((begin, level * vdd))
        points.append((stop, target))
        level = value

    text = " ".join(f"{time:.4f}p {volts:.6g}" for time, volts in points)
    return f"V{pin} {pin} 0 pwl({text})"


# decks

def _template(kind: str) -> Template:
    return Template(template_path(kind).read_text())


def template_path(kind: str) -> Path:
    return package_file("helda.spice", "decks", f"{kind}.sp")


def _check_circuit(circuit: Circuit, sequence: Sequence) -> None:
    if not circuit.spice.strip():
        raise HeldaError(f"circuit {circuit.name} has no ngspice text")
    pins = set(circuit.inputs)
    named = set(sequence.start)
    if named - pins:
        raise HeldaError(f"sequence names {sorted(named - pins)}, which {circuit.name} lacks")
    if pins - named:
        raise HeldaError(f"sequence gives no start level for {sorted(pins - named)} of {circuit.name}")
    for pin, value in sequence.start.items():
        if value not in (0, 1):
            raise HeldaError(f"start level of {pin} is {value!r}, not 0 or 1")
    for index, step in enumerate(sequence.steps):
        if step.pin not in pins:
            raise HeldaError(f"step {index} names {step.pin}, which is not an input of {circuit.name}")
    if sequence.output not in circuit.outputs:
        raise HeldaError(f"sequence output {sequence.output} is not an output of {circuit.name}")
    if sequence.edge not in measure.EDGES:
        raise HeldaError(f"sequence edge must be rise or fall, not {sequence.edge!r}")
    for port in (circuit.power, circuit.ground):
        if port not in circuit.ports:
            raise HeldaError(f"supply {port} is not a port of {circuit.name}")


def _number(name: str, value, *, positive: bool) -> float:
    if value is None:
        raise HeldaError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise HeldaError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value < 0.0 or (positive and value == 0.0):
        raise HeldaError(f"{name} is {value}, it must be {'positive' if positive else 'non-negative'}")
    return value


def build(circuit: Circuit, model_file, temp: float, vdd: float, sequence: Sequence, *, slew_ps: float,
          load_ff: float, related_slew_ps: float | None = None, offset_ps: float | None = None,
          expected_delay_ps: float = 150.0, measures: tuple[str, ...] | None = None, kind: str | None = None,
          delay_from: int | None = None, lead: float = LEAD_PS,
          header_thresholds: dict[str, float] | None = None, quiet_ps: float = QUIET_PS) -> Deck:
    """Fill the deck template of one run.

    Without kind, a deck with no offset is a delay deck, one with an offset
    is a constraint deck when the sequence has a constrained step and a
    pulse deck otherwise.
    """
    if kind is None:
        kind = "delay" if offset_ps is None else ("constraint" if sequence.constrained is not None else "pulse")
    if kind not in KINDS:
        raise HeldaError(f"unknown deck kind {kind!r}")
    measures = tuple(DEFAULT_MEASURES[kind] if measures is None else measures)
    unknown = set(measures) - set(MEASURES)
    if unknown:
        raise HeldaError(f"unknown measures {sorted(unknown)}")

    slew_ps = _number("slew", slew_ps, positive=True)
    load_ff = _number("load", load_ff, positive=False)
    vdd = _number("vdd", vdd, positive=True)
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise HeldaError(f"temperature is not a number: {temp!r}") from None
    if not math.isfinite(temp):
        raise HeldaError(f"temperature {temp} is not finite")
    model = Path(model_file)
    if not model.is_file():
        raise HeldaError(f"model file {model} is missing")
    _check_circuit(circuit, sequence)
    edges = _levels(sequence)

    # index slews
    timed = sequence.timed
    if kind == "constraint":
        related_slew_ps = _number("related slew", related_slew_ps, positive=True)
        if sequence.constrained is None:
            raise HeldaError("a constraint deck needs a constrained step")
        slews = {sequence.constrained: slew_ps, timed: related_slew_ps}
    elif kind == "pulse":
        slews = {timed: slew_ps, timed + 1: slew_ps}
    elif kind == "leakage":
        slews = {}
    else:
        slews = {timed: slew_ps}
    times = timing(sequence, slews=slews, lead=lead,
                   kind=kind, offset_ps=offset_ps, expected_delay_ps=expected_delay_ps,
                   header_thresholds=header_thresholds, quiet_ps=quiet_ps)
    levels = measure.thresholds(header_thresholds)
    end = times.end

    # reference edge of the delay and the windows
    reference = timed if delay_from is None else delay_from
    if kind == "leakage" and delay_from is None:
        reference = max(len(edges) - 1, 0)
    if edges and not 0 <= reference < len(edges):
        raise HeldaError(f"delay reference step {reference} is not one of the {len(edges)} steps")
    if not edges and set(measures) - {"final", "leakage"}:
        raise HeldaError(f"measures {sorted(measures)} need at least one step")
    pin, _, pin_edge = edges[reference] if edges else ("", 0, "")
    after = times.start(reference) if edges else 0.0
    if kind == "constraint":
        watch_from = times.centres[sequence.constrained]
    else:
        watch_from = times.centres[reference] if edges else 0.0
    later = [times.start(i) for i in range(len(edges)) if times.centres[i] > times.centres[reference]] if edges else []
    energy_window = (after, min([end, *later], default=end)) if edges else None

    # .meas statements
    output = sequence.output
    lines: list[str] = []
    needs: list[str] = []
    if "delay" in measures:
        lines += measure.delay_statements(pin, pin_edge, output, sequence.edge, after, vdd, levels)
        needs.append("delay")
    if "slew" in measures:
        lines += measure.slew_statements(output, sequence.edge, after, vdd, levels)
        needs.append("slew")
    if "second" in measures:
        lines += measure.crossing_statements(output, sequence.edge, after, vdd, levels)
        needs += ["cross_first", "cross_last"]
    finals: dict[str, float] = {}
    if "final" in measures:
        for name in circuit.outputs:
            # 1 ps inside the window, because a find at the last time point can fall out of interval
            lines += measure.final_statements(name, end - FINAL_MARGIN_PS)
            finals[f"final_{name.lower()}"] = vdd
        needs += list(finals)
    if "glitch" in measures:
        for name in circuit.outputs:
            lines += measure.glitch_statements(name, watch_from, end)
            needs += [f"glitch_max_{name.lower()}", f"glitch_min_{name.lower()}"]
    if "energy" in measures:
        lines += measure.energy_statements(SUPPLY, *energy_window)
        needs += ["supply_charge", "supply_energy"]
    if "capacitance" in measures:
        # the gates behind the pin move after its ramp and draw charge through it until they settle,
        # so the charge is taken to the end of the window and not to the end of the ramp
        lines += measure.capacitance_statements(f"v{pin}", times.start(reference), energy_window[1] - FINAL_MARGIN_PS)
        needs.append("pin_charge")
    if "leakage" in measures:
        lines += measure.leakage_statements(SUPPLY, end - LEAKAGE_AVERAGE_PS - FINAL_MARGIN_PS, end - FINAL_MARGIN_PS)
        needs.append("supply_current")

    # internal nets, from the timed step to the end of the window
    watched: tuple[str, ...] = ()
    if "watch" in measures:
        if not sequence.watch:
            raise HeldaError(f"a watch measure needs a sequence that names internal nets of {circuit.name}")
        if not 0 <= timed < len(edges):
            raise HeldaError(f"timed step {timed} is not one of the {len(edges)} steps")
        watched = tuple(sorted(sequence.watch))
        labels = [measure.watch_label(net) for net in watched]
        if len(set(labels)) != len(labels):
            raise HeldaError(f"watched nets {list(watched)} of {circuit.name} share a measure name")
        for net, label in zip(watched, labels):
            if net not in circuit.nodes:
                raise HeldaError(f"watched net {net} has no node in the ngspice view of {circuit.name}")
            lines += measure.watch_statements(net, f"{INSTANCE}.{circuit.nodes[net]}", times.centres[timed], end)
            needs += [f"watch_max_{label}", f"watch_min_{label}", f"watch_from_{label}"]

    # a passed-on pulse ends where it started, so only its peak is owed by every run
    passed_on = kind == "pulse" and sequence.pass_on
    optional: tuple[str, ...] = ()
    if passed_on and "delay" in needs:
        needs.remove("delay")
        optional = ("delay",)
    if "pulse" in measures:
        if not passed_on:
            raise HeldaError("only a pulse deck of a pulse that the output passes on measures the output pulse")
        closing = times.centres[timed + 1]
        later = [times.start(i) for i in range(len(edges)) if times.centres[i] > closing]
        lines += measure.pulse_statements(output, sequence.edge, times.start(timed), min([end, *later]), vdd, levels)
        needs.append("pulse_peak")

    switch = None
    if kind in ("constraint", "pulse"):
        if "final" not in measures:
            raise HeldaError(f"a {kind} deck needs the final value of {output}")
        if not passed_on:
            switch = (f"final_{output.lower()}", 0.0 if sequence.edge == "rise" else vdd, vdd)

    # sources, instance and load
    sources = []
    for name in circuit.inputs:
        pin_edges = [(times.centres[i], times.ramps[i], value) for i, (step_pin, value, _) in enumerate(edges)
                     if step_pin == name]
        sources.append(pwl(name, sequence.start[name], pin_edges, vdd))
    nodes = []
    for port in circuit.ports:
        nodes.append("vdd" if port == circuit.power else "0" if port == circuit.ground else port)
    load = f"CLOAD {output} 0 {load_ff:.6g}f" if load_ff > 0.0 else ""

    text = _template(kind).substitute(
        cell=circuit.name,
        model=str(model),
        temp=f"{temp:g}",
        vdd=f"{vdd:g}",
        subckt=circuit.spice.strip(),
        instance=f"{INSTANCE.upper()} {' '.join(nodes)} {circuit.name}",
        sources="\n".join(sources),
        load=load,
        end=f"{end:.4f}p",
        measures="\n".join(lines),
    )
    return Deck(kind=kind, text=text, times=times, end_ps=end, needs=needs, finals=finals, switch=switch,
                measures=measures, vdd=vdd, load_ff=load_ff, outputs=list(circuit.outputs), output=output,
                edge=sequence.edge, reference=reference, pin=pin, pin_edge=pin_edge, energy_window=energy_window,
                watched=watched, optional=optional)
