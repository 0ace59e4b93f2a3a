import math
import re
from dataclasses import dataclass, field

from helda.model import HeldaError

KIT_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 1.0,
}

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Thresholds:
    input_pct: dict[str, float]
    output_pct: dict[str, float]
    lower_pct: dict[str, float]
    upper_pct: dict[str, float]

    def ramp(self, slew_ps: float, edge: str) -> float:
        """Full-swing time of a straight ramp whose slew is slew_ps."""
        return slew_ps * 100.0 / (self.upper_pct[edge] - self.lower_pct[edge])


def thresholds(header_thresholds: dict[str, float] | None = None) -> Thresholds:
    values = dict(KIT_THRESHOLDS)
    if header_thresholds is not None:
        values.update(header_thresholds)

    for name in KIT_THRESHOLDS:
        value = values.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeldaError(f"threshold {name} is missing or not a number: {value!r}")

    # slews are measured as the plain 10-90 time, so a derated library would need its own rule
    if values["slew_derate_from_library"] != 1.0:
        raise HeldaError(f"slew_derate_from_library {values['slew_derate_from_library']} is not supported, only 1")

    result = Thresholds(
        input_pct={edge: float(values[f"input_threshold_pct_{edge}"]) for edge in EDGES},
        output_pct={edge: float(values[f"output_threshold_pct_{edge}"]) for edge in EDGES},
        lower_pct={edge: float(values[f"slew_lower_threshold_pct_{edge}"]) for edge in EDGES},
        upper_pct={edge: float(values[f"slew_upper_threshold_pct_{edge}"]) for edge in EDGES},
    )
    for edge in EDGES:
        if not 0.0 <= result.lower_pct[edge] < result.upper_pct[edge] <= 100.0:
            raise HeldaError(f"slew thresholds of {edge} are out of order")
        for pct in (result.input_pct[edge], result.output_pct[edge]):
            if not 0.0 < pct < 100.0:
                raise HeldaError(f"delay threshold {pct}% of {edge} lies outside the swing")
    return result


# .meas statements

def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise HeldaError(f"edge must be rise or fall, not {edge!r}")


def _ps(value: float) -> str:
    return f"{value:.4f}p"


def _volts(value: float) -> str:
    return f"{value:.6g}"


def delay_statements(input_node: str, input_edge: str, output_node: str, output_edge: str,
                     after_ps: float, vdd: float, levels: Thresholds) -> list[str]:
    """Delay from the input crossing to the first output crossing, both counted from after_ps."""
    _check_edge(input_edge)
    _check_edge(output_edge)
    trigger = vdd * levels.input_pct[input_edge] / 100.0
    target = vdd * levels.output_pct[output_edge] / 100.0
    return [
        f".meas tran delay trig v({input_node}) val={_volts(trigger)} {input_edge}=1 td={_ps(after_ps)}"
        f" targ v({output_node}) val={_volts(target)} {output_edge}=1 td={_ps(after_ps)}"
    ]


def slew_statements(output_node: str, output_edge: str, after_ps: float, vdd: float,
                    levels: Thresholds) -> list[str]:
    _check_edge(output_edge)
    lower = vdd * levels.lower_pct[output_edge] / 100.0
    upper = vdd * levels.upper_pct[output_edge] / 100.0
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
    return [
        f".meas tran slew trig v({output_node}) val={_volts(first)} {output_edge}=1 td={_ps(after_ps)}"
        f" targ v({output_node}) val={_volts(second)} {output_edge}=1 td={_ps(after_ps)}"
    ]


def crossing_statements(output_node: str, output_edge: str, after_ps: float, vdd: float,
                        levels: Thresholds) -> list[str]:
    """First and last 50% crossings of the output after after_ps.

    A failed .meas prints an error line, so the second crossing is found by
    comparing the last crossing with the first instead of asking for one
    that is normally absent.
    """
    _check_edge(output_edge)
    level = vdd * levels.output_pct[output_edge] / 100.0
    return [
        f".meas tran cross_first when v({output_node})={_volts(level)} {output_edge}=1 td={_ps(after_ps)}",
        f".meas tran cross_last when v({output_node})={_volts(level)} cross=last td={_ps(after_ps)}",
    ]


def final_statements(node: str, at_ps: float) -> list[str]:
    return [f".meas tran final_{node.lower()} find v({node}) at={_ps(at_ps)}"]


def glitch_statements(node: str, from_ps: float, to_ps: float) -> list[str]:
    name = node.lower()
    return [
        f".meas tran glitch_max_{name} max v({node}) from={_ps(from_ps)} to={_ps(to_ps)}",
        f".meas tran glitch_min_{name} min v({node}) from={_ps(from_ps)} to={_ps(to_ps)}",
    ]


def watch_label(net: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", net.lower())


def watch_statements(net: str, node: str, from_ps: float, to_ps: float) -> list[str]:
    """Least and greatest voltage of an internal net, node being its name in the deck (x1.N_M5_g).

    The value where the window opens is found as well, because ngspice takes
    max and min over the time points inside the window only and a stored
    node can still be moving there.
    """
    label = watch_label(net)
    return [
        f".meas tran watch_max_{label} max v({node}) from={_ps(from_ps)} to={_ps(to_ps)}",
        f".meas tran watch_min_{label} min v({node}) from={_ps(from_ps)} to={_ps(to_ps)}",
        f".meas tran watch_from_{label} find v({node}) at={_ps(from_ps)}",
    ]


def pulse_statements(output_node: str, output_edge: str, after_ps: float, to_ps: float, vdd: float,
                     levels: Thresholds) -> list[str]:
    """Peak of an output pulse that opens in direction output_edge, and its two 50% crossings."""
    _check_edge(output_edge)
    back = "fall" if output_edge == "rise" else "rise"
    extreme = "max" if output_edge == "rise" else "min"
    opening = vdd * levels.output_pct[output_edge] / 100.0
    closing = vdd * levels.output_pct[back] / 100.0
    return [
        f".meas tran pulse_peak {extreme} v({output_node}) from={_ps(after_ps)} to={_ps(to_ps)}",
        f".meas tran pulse_open when v({output_node})={_volts(opening)} {output_edge}=1 td={_ps(after_ps)}",
        f".meas tran pulse_close when v({output_node})={_volts(closing)} {back}=1 td={_ps(after_ps)}",
    ]


def energy_statements(supply: str, from_ps: float, to_ps: float) -> list[str]:
    """Energy delivered by the supply source over the window, in joules."""
    return [
        f".meas tran supply_charge integ i({supply}) from={_ps(from_ps)} to={_ps(to_ps)}",
        ".meas tran supply_energy param='-vdd*supply_charge'",
    ]


def capacitance_statements(source: str, from_ps: float, to_ps: float) -> list[str]:
    return [f".meas tran pin_charge integ i({source}) from={_ps(from_ps)} to={_ps(to_ps)}"]


def leakage_statements(supply: str, from_ps: float, to_ps: float) -> list[str]:
    return [f".meas tran supply_current avg i({supply}) from={_ps(from_ps)} to={_ps(to_ps)}"]


# reading results

@dataclass
class Measurement:
    switched: bool
    delay_ps: float | None = None
    slew_ps: float | None = None
    second_crossing_ps: float | None = None   # last 50% crossing after the first one, None when there is one crossing
    finals: dict[str, float] = field(default_factory=dict)                 # volts by pin
    glitch: dict[str, tuple[float, float]] = field(default_factory=dict)   # (min, max) volts by pin
    supply_energy_fj: float | None = None
    capacitance_ff: float | None = None
    leakage_pw: float | None = None
    watched: dict[str, tuple[float, float]] = field(default_factory=dict)  # (min, max) volts by internal net
    pulse_peak: float | None = None           # volts, the extreme of an output pulse
    pulse_width_ps: float | None = None       # 50% to 50%, None when the output makes no whole pulse


def _value(values: dict[str, float], name: str, required: bool) -> float | None:
    value = values.get(name)
    if value is None:
        if required:
            raise HeldaError(f"measurement {name} is missing from the run")
        return None
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise HeldaError(f"measurement {name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise HeldaError(f"measurement {name} is not finite: {value}")
    return value


def read(deck, outcome: str, values: dict[str, float]) -> Measurement:
    """Convert the .meas results of a deck's run into ps, fF, fJ and pW."""
    if outcome == "error":
        raise HeldaError(f"{deck.kind} run ended in error, it has no values")
    if outcome not in ("done", "no_switch"):
        raise HeldaError(f"unknown run outcome {outcome!r}")
    values = {name.lower(): value for name, value in values.items()}
    done = outcome == "done"
    measures = deck.measures
    optional = deck.optional
    result = Measurement(switched=done)

    if "final" in measures:
        for pin in deck.outputs:
            result.finals[pin] = _value(values, f"final_{pin.lower()}", True)
    if not done:
        return result

    if "delay" in measures:
        delay = _value(values, "delay", "delay" not in optional)
        result.delay_ps = None if delay is None else delay * 1e12

    if "slew" in measures:
        slew = _value(values, "slew", True) * 1e12
        if slew <= 0.0:
            raise HeldaError(f"output slew {slew:.4g} ps is not positive")
        result.slew_ps = slew

    if "second" in measures:
        first = _value(values, "cross_first", True)
        last = _value(values, "cross_last", True)
        if last < first:
            raise HeldaError("last output crossing lies before the first one")
        if (last - first) * 1e12 > 1e-3:
            result.second_crossing_ps = (last - first) * 1e12

    if "glitch" in measures:
        for pin in deck.outputs:
            low = _value(values, f"glitch_min_{pin.lower()}", True)
            high = _value(values, f"glitch_max_{pin.lower()}", True)
            if low > high:
                raise HeldaError(f"glitch minimum of {pin} lies above its maximum")
            result.glitch[pin] = (low, high)

    if "watch" in measures:
        if not deck.watched:
            raise HeldaError(f"{deck.kind} deck measures no internal net")
        for net in deck.watched:
            label = watch_label(net)
            low = _value(values, f"watch_min_{label}", True)
            high = _value(values, f"watch_max_{label}", True)
            opening = _value(values, f"watch_from_{label}", True)
            if low > high:
                raise HeldaError(f"minimum of internal net {net} lies above its maximum")
            result.watched[net] = (min(low, opening), max(high, opening))

    if "pulse" in measures:
        result.pulse_peak = _value(values, "pulse_peak", True)
        opened = _value(values, "pulse_open", False)
        closed = _value(values, "pulse_close", False)
        if opened is not None and closed is not None:
            if closed <= opened:
                raise HeldaError(f"output pulse of {deck.output} closes before it opens")
            result.pulse_width_ps = (closed - opened) * 1e12

    if "energy" in measures:
        result.supply_energy_fj = _value(values, "supply_energy", True) * 1e15

    if "capacitance" in measures:
        # the source current is positive into its + terminal, so charge into the pin is its negative
        charge = -_value(values, "pin_charge", True)
        if deck.pin_edge == "fall":
            charge = -charge
        capacitance = charge / deck.vdd * 1e15
        if capacitance <= 0.0:
            raise HeldaError(f"pin capacitance of {deck.pin} {deck.pin_edge} is {capacitance:.4g} fF, not positive")
        result.capacitance_ff = capacitance

    if "leakage" in measures:
        power = -_value(values, "supply_current", True) * deck.vdd * 1e12
        if power < 0.0:
            raise HeldaError(f"leakage power {power:.4g} pW is negative, the supply is not quiet")
        result.leakage_pw = power

    return result


def internal_energy(supply_energy_fj: float, leakage_pw: float, window_ps: float, load_ff: float,
                    vdd: float, output_edge: str | None) -> float:
    """Internal energy of one edge in fJ, with output_edge None for an input edge that moves no output.

    The load's C V^2 is taken off only where the output rises, because a
    falling output returns to ground the charge that the supply gave on the
    rise and draws nothing from VDD for the load.
    """
    if output_edge is not None:
        _check_edge(output_edge)
    for name, value in (("supply energy", supply_energy_fj), ("leakage", leakage_pw), ("window", window_ps),
                        ("load", load_ff), ("vdd", vdd)):
        if value is None or not math.isfinite(value):
            raise HeldaError(f"{name} for internal energy is missing or not finite: {value!r}")
    if window_ps <= 0.0 or load_ff < 0.0 or vdd <= 0.0 or leakage_pw < 0.0:
        raise HeldaError("internal energy needs a positive window and vdd, and a non-negative load and leakage")

    # pW times ps is 1e-24 J, which is 1e-9 fJ
    energy = supply_energy_fj - leakage_pw * window_ps * 1e-9
    if output_edge == "rise":
        energy -= load_ff * vdd * vdd
    return energy
