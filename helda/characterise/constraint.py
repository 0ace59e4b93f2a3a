import math
from dataclasses import dataclass, field
from typing import Callable

from helda.model import HeldaError

LIMIT = 0.10
MODES = ("ff_setup", "ff_hold", "latch_setup", "latch_hold", "cg_setup", "cg_hold", "mpw")
GATE_MODES = ("cg_setup", "cg_hold")

# which figures each mode is judged by
_RULES = {
    "ff_setup": {"glitch", "pushout", "second"},
    "ff_hold": {"glitch", "pushout", "second"},
    "latch_setup": {"pushout"},
    "latch_hold": {"glitch"},
    "cg_setup": set(),
    "cg_hold": {"watch"},
    "mpw": {"pushout"},
}


def rules(mode: str, expect: dict[str, int] | None = None, output: str | None = None,
          pass_on: bool = False) -> set[str]:
    """The figures a probe of this mode and sequence is judged by."""
    if mode not in _RULES:
        raise HeldaError(f"unknown constraint mode {mode!r}")
    chosen = set(_RULES[mode])

    # a gate left enabled passes the clock edge on, a disabled one must keep its output still
    if mode in GATE_MODES:
        if not expect or output not in expect:
            raise HeldaError(f"{mode} needs the expected end level of the gated output {output!r}")
        chosen.add("pushout" if expect[output] == 1 else "glitch")
    if pass_on:
        if mode != "mpw":
            raise HeldaError(f"only a pulse width can be passed on, not a {mode} probe")
        if not expect or output not in expect:
            raise HeldaError(f"a passed-on pulse needs the expected end level of {output!r}")
        chosen.add("pass_on")
    return chosen


@dataclass
class Probe:
    offset: float                                   # ps
    passed: bool
    end: dict[str, float] = field(default_factory=dict)   # volts at the end of the run
    glitch: float | None = None                     # volts, largest move of an output that should stand
    delay: float | None = None                      # ps, the edge the mode exercises
    second_crossing: bool | None = None
    pushout: float | None = None                    # delay over the relaxed delay, less one
    reason: str = ""
    held: dict[str, tuple[float, float]] = field(default_factory=dict)   # (min, max) volts of watched nets
    peak: float | None = None                       # volts, extreme of a passed-on output pulse
    width: float | None = None                      # ps, 50% width of that pulse


def _finite(name: str, value: float) -> None:
    if value is None or not math.isfinite(value):
        raise HeldaError(f"{name} is missing or not finite ({value})")


def judge(mode: str, offset: float, *, vdd: float, expect: dict[str, int],
          end: dict[str, float], glitch: float | None = None,
          delay: float | None = None, relaxed: float | None = None,
          second_crossing: bool | None = None, output: str | None = None,
          watch: dict[str, int] | None = None, held: dict[str, tuple[float, float]] | None = None,
          pass_on: bool = False, peak: float | None = None, width: float | None = None) -> Probe:
    chosen = rules(mode, expect, output, pass_on)
    _finite("supply", vdd)
    if vdd <= 0:
        raise HeldaError(f"supply {vdd} V is not positive")
    if not expect:
        raise HeldaError(f"{mode} probe at {offset} ps has no expected end levels")

    probe = Probe(offset, True, dict(end), glitch, delay, second_crossing,
                  held=dict(held or {}), peak=peak, width=width)
    reasons = []

    # end values
    for name, level in expect.items():
        if level not in (0, 1):
            raise HeldaError(f"expected level of {name} is {level}, not 0 or 1")
        if name not in end:
            raise HeldaError(f"{mode} probe at {offset} ps has no end value of {name}")
        _finite(f"end value of {name}", end[name])
        if abs(end[name] - level * vdd) > LIMIT * vdd:
            reasons.append(f"{name} ends at {end[name]:.3f} V")

    # standing outputs
    if "glitch" in chosen:
        if glitch is None:
            raise HeldaError(f"{mode} probe at {offset} ps has no glitch measure")
        _finite("glitch", glitch)
        if glitch > LIMIT * vdd:
            reasons.append(f"glitch of {glitch:.3f} V")

    # push-out of the exercised edge
    if "pushout" in chosen:
        if relaxed is None:
            raise HeldaError(f"{mode} probe at {offset} ps has no relaxed delay")
        _finite("relaxed delay", relaxed)
        if relaxed <= 0:
            raise HeldaError(f"relaxed delay {relaxed} ps is not positive")
        if delay is None:
            reasons.append("exercised edge missing")
        else:
            _finite("delay", delay)
            probe.pushout = delay / relaxed - 1
            if probe.pushout > LIMIT:
                reasons.append(f"push-out of {100 * probe.pushout:.1f}%")

    # a capture that crosses and then returns
    if "second" in chosen:
        if second_crossing is None:
            raise HeldaError(f"{mode} probe at {offset} ps has no second-crossing measure")
        if second_crossing:
            reasons.append("second 50% crossing")

    # stored nodes, which the AND of a clock gate can hide from its output
    if "watch" in chosen:
        if not watch:
            raise HeldaError(f"{mode} probe at {offset} ps watches no stored node")
        for net, level in sorted(watch.items()):
            if level not in (0, 1):
                raise HeldaError(f"watched level of {net} is {level}, not 0 or 1")
            if not held or net not in held:
                raise HeldaError(f"{mode} probe at {offset} ps has no measure of stored node {net}")
            low, high = held[net]
            _finite(f"minimum of {net}", low)
            _finite(f"maximum of {net}", high)
            if low > high:
                raise HeldaError(f"minimum of {net} lies above its maximum")
            # coupling lifts a held node past its own rail at the clock edge, which is no loss of state,
            # so only the move toward the other rail counts
            departure = vdd - low if level else high
            if departure > LIMIT * vdd:
                reasons.append(f"node {net} leaves its rail by {departure:.3f} V")

    # an output that only passes the pulse on must make the whole pulse
    if "pass_on" in chosen:
        _finite("pulse width", offset)
        if offset <= 0:
            raise HeldaError(f"pulse width {offset} ps is not positive")
        if peak is None:
            raise HeldaError(f"{mode} probe at {offset} ps has no peak of the {output} pulse")
        _finite(f"peak of {output}", peak)
        rail = (1 - expect[output]) * vdd
        if abs(peak - rail) > LIMIT * vdd:
            reasons.append(f"{output} pulse peaks at {peak:.3f} V")
        if width is None:
            reasons.append(f"no whole {output} pulse")
        else:
            _finite(f"width of the {output} pulse", width)
            if abs(width - offset) > LIMIT * offset:
                reasons.append(f"{output} pulse is {width:.2f} ps wide")

    probe.passed = not reasons
    probe.reason = ", ".join(reasons)
    return probe


@dataclass
class Search:
    offset: float                       # least passing offset, ps
    runs: int                           # probes run, bracket ends included
    bracket: tuple[float, float]        # the confirmed bracket the search started from
    widenings: int
    failing: float                      # greatest failing offset run


def _secant(low: float, at_low: Probe, high: float, at_high: Probe) -> float | None:
    if at_low.pushout is None or at_high.pushout is None:
        return None
    if at_low.pushout <= at_high.pushout or at_low.pushout <= LIMIT:
        return None
    x = low + (at_low.pushout - LIMIT) / (at_low.pushout - at_high.pushout) * (high - low)
    if not low < x < high:
        return None
    return x


def search(probe: Callable[[float], Probe], low: float, high: float, *, entry: str,
           resolution: float = 0.1, widenings: int = 4, runs: int = 8) -> Search:
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise HeldaError(f"{entry}: bracket ({low}, {high}) is not an interval")

    def run(offset: float) -> Probe:
        result = probe(offset)
        if not isinstance(result, Probe):
            raise HeldaError(f"{entry}: probe at {offset} ps returned {result!r}")
        return result

    # bracket ends
    at_low, at_high = run(low), run(high)
    count = 2
    span = high - low
    base_low, base_high = low, high
    widened = 0
    while at_low.passed == at_high.passed:
        if widened == widenings:
            outcome = "pass" if at_low.passed else "fail"
            raise HeldaError(f"{entry}: both ends {outcome} after {widenings} widenings, "
                             f"last bracket ({low:.2f}, {high:.2f}) ps")
        span *= 2
        widened += 1
        if at_low.passed:
            high, at_high = low, at_low
            low = base_high - span
            at_low = run(low)
        else:
            low, at_low = high, at_high
            high = base_low + span
            at_high = run(high)
        count += 1
    if at_low.passed:
        raise HeldaError(f"{entry}: passes at {low:.2f} ps and fails at {high:.2f} ps, "
                         f"so the outcome does not rise with the offset")
    bracket = (low, high)

    # secant, one resolution step past it, then bisection
    used = 0
    last_secant = None
    while high - low > resolution * (1 + 1e-9):
        if used == runs:
            raise HeldaError(f"{entry}: bracket ({low:.2f}, {high:.2f}) ps still wider than "
                             f"{resolution} ps after {runs} search runs")
        x = None
        if used == 0:
            x = _secant(low, at_low, high, at_high)
        elif last_secant is not None:
            x = last_secant - resolution if last_secant == high else last_secant + resolution
            if not low < x < high:
                x = None

        # a guided step is taken only while bisection could still finish after it
        left = runs - used - 1
        if x is not None and max(x - low, high - x) > resolution * 2 ** left:
            x = None
        last_secant = x if used == 0 else None
        if x is None:
            x = 0.5 * (low + high)

        result = run(x)
        used += 1
        if result.passed:
            high, at_high = x, result
        else:
            low, at_low = x, result

    return Search(high, count + used, bracket, widened, low)


@dataclass
class Filled:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]
    runs: list[list[int]]

    @property
    def mean_runs(self) -> float:
        counts = [count for row in self.runs for count in row]
        return sum(counts) / len(counts)


def _predict(values: list[list[float | None]], index_1: list[float], index_2: list[float],
             i: int, j: int) -> tuple[float, float]:
    def along(a: float, b: float, xa: float, xb: float, x: float) -> float:
        return b + (b - a) * (x - xb) / (xb - xa)

    # plane through three found neighbours, else a line along the row or column
    if i > 0 and j > 0:
        left, up, corner = values[i][j - 1], values[i - 1][j], values[i - 1][j - 1]
        guess = left + up - corner
        spread = max(abs(up - corner), abs(left - corner))
    elif j > 0:
        left = values[i][j - 1]
        if j > 1:
            guess = along(values[i][j - 2], left, index_2[j - 2], index_2[j - 1], index_2[j])
        else:
            guess = left
        spread = abs(guess - left)
    else:
        up = values[i - 1][j]
        if i > 1:
            guess = along(values[i - 2][j], up, index_1[i - 2], index_1[i - 1], index_1[i])
        else:
            guess = up
        spread = abs(guess - up)
    return guess, spread


def fill(entry_probe: Callable[[int, int], Callable[[float], Probe]],
         index_1: list[float], index_2: list[float], first: tuple[float, float], *,
         name: str, least: float = 0.4, most: float = 1.6, share: float = 0.25, recent: int = 3,
         resolution: float = 0.1) -> Filled:
    values = [[None] * len(index_2) for _ in index_1]
    runs = [[0] * len(index_2) for _ in index_1]
    misses = {"plane": [], "line": []}

    # row by row, each entry bracketed by a guess from the entries already found
    for i in range(len(index_1)):
        for j in range(len(index_2)):
            guess = None
            if i == 0 and j == 0:
                low, high = first
            else:
                guess, spread = _predict(values, index_1, index_2, i, j)
                kind = "plane" if i and j else "line"
                if misses[kind]:
                    half = 1.5 * max(misses[kind][-recent:])
                else:
                    half = share * spread
                half = min(most, max(least, half))
                low, high = guess - half, guess + half
            entry = f"{name} at ({index_1[i]:g}, {index_2[j]:g})"
            found = search(entry_probe(i, j), low, high, entry=entry, resolution=resolution)
            values[i][j] = found.offset
            runs[i][j] = found.runs
            if guess is not None:
                misses[kind].append(abs(found.offset - guess))

    return Filled(list(index_1), list(index_2), values, runs)


def pulse_floor(slew_ps: float, edge: str, header_thresholds: dict[str, float] | None = None) -> float:
    """The least 50% width at which a pulse of two straight ramps of this slew, cut where they cross, still
    reaches the far slew threshold of its opening edge.

    The width of a gated clock is judged against the width of the clock
    pulse, and a narrower clock pulse is a runt whose width says nothing
    about the pulse that the output makes of it.
    """
    from helda.spice import measure

    _finite("pulse slew", slew_ps)
    if slew_ps <= 0:
        raise HeldaError(f"pulse slew {slew_ps} ps is not positive")
    levels = measure.thresholds(header_thresholds)
    if edge not in ("rise", "fall"):
        raise HeldaError(f"pulse edge must be rise or fall, not {edge!r}")
    far = levels.upper_pct[edge] if edge == "rise" else 100.0 - levels.lower_pct[edge]
    return 2.0 * levels.ramp(slew_ps, edge) * (far / 100.0 - 0.5)


# probes from ngspice runs

_MEASURES = {
    "ff_setup": ("delay", "final", "second", "glitch"),
    "ff_hold": ("delay", "final", "second", "glitch"),
    "latch_setup": ("delay", "final"),
    "latch_hold": ("final", "glitch"),
    "cg_setup": ("final",),
    "cg_hold": ("final", "watch"),
    "mpw": ("delay", "final"),
}

# measures of the rules that the sequence adds to its mode
_ADDED = {"pushout": "delay", "glitch": "glitch", "pass_on": "pulse"}


class Prober:
    def __init__(self, runner, circuit, model_file, temp: float, vdd: float, sequence, mode: str, *,
                 load_ff: float, name: str, relaxed_ps: float = 200.0, expected_delay_ps: float = 150.0):
        from helda.spice import deck

        if mode not in _RULES:
            raise HeldaError(f"unknown constraint mode {mode!r}")
        if mode != "mpw" and sequence.constrained is None:
            raise HeldaError(f"{name}: a {mode} sequence needs a constrained step")
        if not sequence.expect:
            raise HeldaError(f"{name}: the sequence has no expected end levels")
        self.rules = rules(mode, sequence.expect, sequence.output, sequence.pass_on)
        if "watch" in self.rules and not sequence.watch:
            raise HeldaError(f"{name}: a {mode} sequence needs the stored node it must hold")
        if sequence.pass_on and sequence.edge != ("fall" if sequence.expect[sequence.output] else "rise"):
            raise HeldaError(f"{name}: a passed-on pulse of {sequence.output} must leave the level it ends at")
        added = sorted(self.rules - _RULES[mode])
        self.measures = _MEASURES[mode] + tuple(_ADDED[rule] for rule in added if _ADDED[rule] not in _MEASURES[mode])
        self.deck = deck
        self.runner = runner
        self.circuit = circuit
        self.model_file = model_file
        self.temp = temp
        self.vdd = vdd
        self.sequence = sequence
        self.mode = mode
        self.load_ff = load_ff
        self.name = name
        self.relaxed_ps = relaxed_ps
        self.expected_delay_ps = expected_delay_ps
        self.kind = "pulse" if mode == "mpw" else "constraint"
        self.relaxed: dict[float, float] = {}
        self.runs = 0

    def _run(self, slew_ps: float, related_ps: float | None, offset: float):
        built = self.deck.build(self.circuit, self.model_file, self.temp, self.vdd, self.sequence,
                                slew_ps=slew_ps, load_ff=self.load_ff,
                                related_slew_ps=None if self.mode == "mpw" else related_ps,
                                offset_ps=offset, kind=self.kind, measures=self.measures,
                                delay_from=self.sequence.measure_from,
                                expected_delay_ps=self.expected_delay_ps)
        self.runs += 1
        result = self.runner.run(built.request(f"{self.name}_{self.runs:05d}"))
        return built, result

    def _glitch(self, measured) -> float:
        # the output that the mode switches is judged by its end value and crossings instead
        still = self.mode == "latch_hold" or self.mode in GATE_MODES
        standing = [pin for pin in self.sequence.expect if still or pin != self.sequence.output]
        worst = 0.0
        for pin in standing:
            if pin not in measured.glitch:
                raise HeldaError(f"{self.name}: no glitch measure of {pin}")
            low, high = measured.glitch[pin]
            level = self.sequence.expect[pin] * self.vdd
            worst = max(worst, abs(high - level), abs(low - level))
        return worst

    def _relaxed_delay(self, slew_ps: float, related_ps: float | None) -> float | None:
        if "pushout" not in self.rules:
            return None

        # the exercised edge depends on one slew only at a relaxed offset
        key = slew_ps if self.mode in ("latch_setup", "mpw") else related_ps
        if key not in self.relaxed:
            built, result = self._run(slew_ps, related_ps, self.relaxed_ps)
            measured = built.read(result)
            if result.outcome != "done" or measured.delay_ps is None:
                raise HeldaError(f"{self.name}: the relaxed run at {self.relaxed_ps} ps did not switch "
                                 f"({result.message or result.outcome})")
            self.relaxed[key] = measured.delay_ps
        return self.relaxed[key]

    def probe(self, slew_ps: float, related_ps: float | None = None) -> Callable[[float], Probe]:
        relaxed = self._relaxed_delay(slew_ps, related_ps)
        floor = None
        if self.sequence.pass_on:
            opening = self.sequence.steps[self.sequence.timed]
            floor = pulse_floor(slew_ps, "rise" if opening.value else "fall")

        def run(offset: float) -> Probe:
            if floor is not None and offset < floor:
                return Probe(offset, False, reason=f"input pulse narrower than {floor:.2f} ps does not reach "
                                                   "the slew threshold")
            built, result = self._run(slew_ps, related_ps, offset)
            measured = built.read(result)
            end = {pin: measured.finals[pin] for pin in self.sequence.expect if pin in measured.finals}
            if result.outcome == "no_switch":
                return Probe(offset, False, end, reason=f"no switch ({result.message})")
            glitch = self._glitch(measured) if "glitch" in self.rules else None
            second = measured.second_crossing_ps is not None if "second" in self.rules else None
            return judge(self.mode, offset, vdd=self.vdd, expect=self.sequence.expect, end=end,
                         glitch=glitch, delay=measured.delay_ps, relaxed=relaxed,
                         second_crossing=second, output=self.sequence.output, watch=self.sequence.watch,
                         held=measured.watched, pass_on=self.sequence.pass_on, peak=measured.pulse_peak,
                         width=measured.pulse_width_ps)

        return run
