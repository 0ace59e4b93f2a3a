from dataclasses import dataclass, field

from helda.model import Arc, HeldaError, Sequence
from helda.recognition.recognise import Behaviour
from helda.recognition.switch import HIGH_READ, LOW_READ, X
from helda.spice import deck as decks

SCREEN_SLEW_PS = 20.0
SCREEN_LOAD_FF = 2.88
RELAXED_PS = 600.0
READ_BEFORE_PS = 1.0


@dataclass
class Screened:
    arcs: list[Arc]
    dropped: list[tuple[Arc, str]] = field(default_factory=list)
    runs: int = 0
    checked: int = 0                  # transitions confirmed


def _deck(behaviour: Behaviour, arc: Arc, sequence: Sequence, model_file, corner, thresholds):
    circuit = behaviour.circuit
    common = dict(slew_ps=SCREEN_SLEW_PS, load_ff=SCREEN_LOAD_FF, header_thresholds=thresholds)
    if arc.timing_sense is not None:
        return decks.build(circuit, model_file, corner.temp, corner.vdd, sequence, kind="delay",
                           measures=("delay", "final"), **common)
    if arc.mode == "mpw":
        return decks.build(circuit, model_file, corner.temp, corner.vdd, sequence, kind="pulse",
                           offset_ps=RELAXED_PS, measures=("final",), **common)
    return decks.build(circuit, model_file, corner.temp, corner.vdd, sequence, kind="constraint",
                       offset_ps=RELAXED_PS, related_slew_ps=SCREEN_SLEW_PS, measures=("final",), **common)


def _read(volts: float, vdd: float):
    share = volts / vdd
    return 0 if share < LOW_READ else 1 if share > HIGH_READ else X


def _walk(behaviour: Behaviour, sequence: Sequence) -> list:
    """The switch model's configuration after each step of a sequence from power-up."""
    config = behaviour.configs[behaviour.start]
    if any(config.values[pin] != level for pin, level in sequence.start.items()):
        raise HeldaError(f"{behaviour.circuit.name}: a sequence starts away from the power-up inputs")
    after = []
    for step in sequence.steps:
        config = behaviour.configs[behaviour.transitions[(config.key, step.pin)]]
        after.append(config)
    return after


def screen(behaviour: Behaviour, arcs: list[Arc], solver, model_file, corner, thresholds=None) -> Screened:
    """Run every sensitising sequence once in the solver.

    Each state that the switch model reaches along a sequence must be the
    one the solver settles in, or recognition fails with the vector named.
    A delay arc whose output does not move at the timed edge is dropped and
    listed instead.
    """
    circuit = behaviour.circuit
    result = Screened([])
    for arc in arcs:
        sequences = [(edge, sequence) for edge, sequence in sorted(arc.sequences.items())]
        sequences += [(edge, sequence) for edge, more in sorted(arc.alternatives.items()) for sequence in more]
        dropped = []
        for edge, sequence in sequences:
            built = _deck(behaviour, arc, sequence, model_file, corner, thresholds)
            _, waveform, inputs = solver.simulate(built.text)
            result.runs += 1
            expected = _walk(behaviour, sequence)
            before = behaviour.configs[behaviour.start]
            for number, (step, config) in enumerate(zip(sequence.steps, expected)):
                later = built.times.start(number + 1) if number + 1 < len(sequence.steps) else built.end_ps
                at = (later - READ_BEFORE_PS) * 1e-12
                nets = [(loop.key, config.values.get(loop.key, X)) for loop in behaviour.loops]
                nets += [(output, config.values.get(output, X)) for output in circuit.outputs]
                for net, value in nets:
                    if value == X:
                        continue
                    node = inputs.pins.get(net, net)
                    seen = _read(waveform.at(node, at), inputs.vdd)
                    if seen == value:
                        continue
                    timed_output = (arc.timing_sense is not None and number == sequence.timed
                                    and net in circuit.outputs and seen == before.values.get(net))
                    if timed_output:
                        dropped.append(f"{net} does not move at the {edge} edge of {arc.related_pin} in the solver")
                        continue
                    vector = {pin: before.values[pin] for pin in behaviour.model.inputs}
                    raise HeldaError(
                        f"{circuit.name}: the solver does not confirm {step.pin} going to {step.value} from "
                        f"inputs {vector}: {net} reads {seen} ({waveform.at(node, at):.3f} V) where the switch "
                        f"model has {value} (sequence of {arc.pin} {arc.related_pin} {arc.timing_type} {edge})")
                result.checked += 1
                before = config
        if dropped:
            result.dropped.append((arc, "; ".join(dropped)))
        else:
            result.arcs.append(arc)
    return result
