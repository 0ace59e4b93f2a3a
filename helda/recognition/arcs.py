from collections import deque
from dataclasses import dataclass, replace

from helda.model import Arc, HeldaError, Sequence, Step, Unsupported
from helda.recognition.recognise import Behaviour, Config
from helda.recognition.switch import X

EDGE = {1: "rise", 0: "fall"}


def _path(config: Config) -> list[Step]:
    return [Step(pin, level) for pin, level in config.path]


def _after(behaviour: Behaviour, config: Config, pin: str) -> Config:
    return behaviour.configs[behaviour.transitions[(config.key, pin)]]


def _output_moves(behaviour: Behaviour):
    """(input pin, input level after, output, output level after, config before, config after)."""
    moves = []
    for (key, pin), new in sorted(behaviour.transitions.items(), key=lambda item: (item[0][1], str(item[0][0]))):
        before, after = behaviour.configs[key], behaviour.configs[new]
        if not behaviour.known(before):
            continue
        for output in behaviour.circuit.outputs:
            a, b = before.values.get(output, X), after.values.get(output, X)
            if X in (a, b) or a == b:
                continue
            moves.append((pin, after.values[pin], output, b, before, after))
    return moves


def _switching_path(behaviour: Behaviour, before: Config, after: Config) -> frozenset:
    """Devices that conduct after the edge in every component whose nets moved."""
    model = behaviour.model
    moved = {net for net, value in after.values.items() if before.values.get(net) != value}
    path = set()
    for comp in model.components:
        if moved & set(comp.nets):
            path |= {d.name for d in comp.devices if model.conducts(d, after.values) is True}
    return frozenset(path)


def _side_vector(behaviour: Behaviour, config: Config, pin: str) -> dict:
    return {p: config.values[p] for p in behaviour.model.inputs if p != pin}


def _sense(directions: set[tuple[int, int]]) -> str:
    if directions <= {(1, 1), (0, 0)}:
        return "positive_unate"
    if directions <= {(1, 0), (0, 1)}:
        return "negative_unate"
    return "non_unate"


def delay_arcs(behaviour: Behaviour) -> list[Arc]:
    arcs: dict[tuple, dict] = {}
    clock = behaviour.clock
    for pin, level, output, out_level, before, after in _output_moves(behaviour):
        if pin == clock and behaviour.kind != "clock_gate":
            timing_type = "rising_edge" if level == 1 else "falling_edge"
        else:
            timing_type = "combinational"
        entry = arcs.setdefault((output, pin, timing_type), {"directions": set(), "edges": {}})
        entry["directions"].add((level, out_level))
        edge = EDGE[out_level]
        group = entry["edges"].setdefault(edge, {})
        path = _switching_path(behaviour, before, after)
        group.setdefault(path, []).append((before, pin, level, after))

    result = []
    for (output, pin, timing_type), entry in sorted(arcs.items()):
        arc = Arc(output, pin, timing_type, _sense(entry["directions"]))
        for edge, groups in sorted(entry["edges"].items()):
            vectors = {path: _vector_set(behaviour, [b for b, _, _, _ in members], pin)
                       for path, members in groups.items()}
            split = _splittable(behaviour, f"{pin} -> {output} {edge}", list(vectors.values()))

            # one sequence per group, shortest first
            firsts = sorted(((sorted(members, key=lambda m: (len(m[0].path), str(m[0].key)))[0], path)
                             for path, members in groups.items()),
                            key=lambda item: (len(item[0][0].path), str(item[0][0].key)))
            sequences = []
            for (before, _, level, after), path in firsts:
                stored = 1 - behaviour.iq(after)
                steps = _cycled(behaviour, before, stored)
                sequences.append(Sequence(
                    start={p: 0 for p in behaviour.model.inputs},
                    steps=steps + [Step(pin, level)],
                    timed=len(steps),
                    output=output,
                    edge=edge,
                    expect={o: after.values[o] for o in behaviour.circuit.outputs},
                    vectors=vectors[path] if split else (),
                ))
                check_start(behaviour, sequences[-1], stored)
            arc.sequences[edge] = sequences[0]
            if len(sequences) > 1:
                arc.alternatives[edge] = sequences[1:]
        result.append(arc)
    return result


def _vector_set(behaviour: Behaviour, configs: list[Config], pin: str) -> tuple:
    return tuple(sorted({tuple(sorted(_side_vector(behaviour, c, pin).items())) for c in configs}))


def _splittable(behaviour: Behaviour, label: str, vector_sets: list[tuple]) -> bool:
    """Whether the groups of an edge can each take a when: one group needs none, groups with the same
    vectors can only merge, and groups that share some vectors but not all cannot be told apart."""
    if len(vector_sets) < 2 or len(set(vector_sets)) == 1:
        return False
    seen = set()
    for vectors in vector_sets:
        if seen & set(vectors):
            raise Unsupported(behaviour.circuit.name, "overlapping switching-path groups",
                              f"{label} has {len(vector_sets)} groups that share side-input vectors, "
                              "so no when tells them apart")
        seen |= set(vectors)
    return True


def _find(behaviour: Behaviour, predicate) -> Config:
    matches = [c for c in behaviour.configs.values() if behaviour.known(c) and predicate(c)]
    if not matches:
        raise HeldaError(f"{behaviour.circuit.name}: no reachable state sensitises the arc")
    return sorted(matches, key=lambda c: (len(c.path), str(c.key)))[0]


def _walk(behaviour: Behaviour, config: Config, pins: list[tuple[str, int]]) -> Config:
    for pin, level in pins:
        if config.values[pin] != level:
            config = _after(behaviour, config, pin)
    return config


def _shortest(behaviour: Behaviour, config: Config, target: tuple) -> list[Step]:
    """Single-pin edges that lead from a state to the state with the target key."""
    paths = {config.key: []}
    queue = deque([config.key])
    while queue:
        key = queue.popleft()
        if key == target:
            return paths[key]
        for pin in behaviour.model.inputs:
            new = behaviour.transitions[(key, pin)]
            if new not in paths:
                paths[new] = paths[key] + [Step(pin, behaviour.configs[new].values[pin])]
                queue.append(new)
    raise HeldaError(f"{behaviour.circuit.name}: no path from a stored value to the state {target}")


def _cycled(behaviour: Behaviour, target: Config, stored: int, moving: str = "") -> list[Step]:
    """Steps from power-up to the target state of a latch or clock gate, led by a clock cycle whose closing
    phase stores `stored`.

    Power-up leaves the keeper's internal nodes with the charge that uic gave them, which favours one
    value, so every state of these cells is reached through a closing phase first. A flip-flop captures
    in a clock pulse before its tested edge already and keeps its shortest path.
    """
    if behaviour.kind not in ("latch", "clock_gate"):
        return _path(target)
    clock, active = behaviour.clock, behaviour.active
    others = [p for p in behaviour.model.inputs if p != clock]
    goal = {p: target.values[p] for p in others}

    # the data levels nearest the target's that store the value, moving the pin under test rather than
    # a side input where both would do
    vectors = []
    for bits in range(2 ** len(others)):
        levels = {p: (bits >> i) & 1 for i, p in enumerate(others)}
        if behaviour.data.evaluate(levels) == stored:
            moved = [p for p in others if levels[p] != goal[p]]
            vectors.append((len(moved), len([p for p in moved if p != moving]), bits, levels))
    if not vectors:
        raise HeldaError(f"{behaviour.circuit.name}: no data levels store {stored}")
    levels = min(vectors, key=lambda item: item[:3])[3]

    config = behaviour.configs[behaviour.start]
    # the latch opens before the data moves: data that moves into a latch still closed from power-up
    # left ngspice taking 15 times longer over the rest of a DHLx1 deck, for the same delay
    pins = [(clock, active)] + [(p, levels[p]) for p in others] + [(clock, 1 - active)]
    steps = []
    for pin, level in pins:
        if config.values[pin] != level:
            config = _after(behaviour, config, pin)
            steps.append(Step(pin, level))
    if not behaviour.known(config) or behaviour.iq(config) != stored:
        raise HeldaError(f"{behaviour.circuit.name}: the clock cycle before a tested edge does not store {stored}")
    return steps + _shortest(behaviour, config, target.key)


def stored_first(behaviour: Behaviour, sequence: Sequence):
    """The value that the first closing edge of a sequence stores before its tested edges, or None when
    no closing edge comes first."""
    tested = min(index for index in (sequence.timed, sequence.constrained, sequence.measure_from)
                 if index is not None)
    config = behaviour.configs[behaviour.start]
    for index, step in enumerate(sequence.steps[:tested]):
        if config.values[step.pin] != step.value:
            closing = step.pin == behaviour.clock and step.value != behaviour.active
            config = _after(behaviour, config, step.pin)
            if closing and behaviour.known(config):
                return behaviour.iq(config)
    return None


def check_start(behaviour: Behaviour, sequence: Sequence, stored: int) -> None:
    """A latch or clock-gate sequence must store `stored` in a closing phase before its tested edge."""
    if behaviour.kind not in ("latch", "clock_gate"):
        return
    first = stored_first(behaviour, sequence)
    steps = sequence.written()
    if first is None:
        raise HeldaError(f"{behaviour.circuit.name}: sequence {steps} has no closing phase before its tested edge")
    if first != stored:
        raise HeldaError(f"{behaviour.circuit.name}: sequence {steps} stores {first} before its tested edge, "
                         f"not {stored}")


def constraint_arcs(behaviour: Behaviour) -> list[Arc]:
    clock, active = behaviour.clock, behaviour.active
    output = behaviour.circuit.outputs[0]
    names = [p for p in behaviour.model.inputs if p != clock]
    arcs = []
    if behaviour.kind == "ff":
        reference = active                          # capture edge ends at the active level
        edge_name = "rising" if active else "falling"
        setup_mode, hold_mode = "ff_setup", "ff_hold"
    else:
        reference = 1 - active                      # the closing edge
        edge_name = "falling" if active else "rising"
        setup_mode, hold_mode = "latch_setup", "latch_hold"
        if behaviour.kind == "clock_gate":
            setup_mode, hold_mode = "cg_setup", "cg_hold"

    for pin in names:
        if pin not in behaviour.data.support():
            continue
        setup = Arc(pin, clock, f"setup_{edge_name}", None, mode=setup_mode)
        hold = Arc(pin, clock, f"hold_{edge_name}", None, mode=hold_mode)

        # side vectors in which the pin reaches the state, grouped by the devices that its edges turn on
        groups: dict[tuple, list[dict]] = {}
        for sides in _sensitising_sides(behaviour, pin, names):
            starts = [_constraint_start(behaviour, pin, level, sides) for level in (1, 0)]
            path = tuple(_switching_path(behaviour, start, _after(behaviour, start, pin)) for start in starts)
            groups.setdefault(path, []).append(sides)
        listed = list(groups.values())
        for level in (1, 0):
            edge = EDGE[level]
            for arc, kind in ((setup, "setup"), (hold, "hold")):
                sequences = []
                for members in listed:
                    vectors = tuple(sorted(tuple(sorted(sides.items())) for sides in members))
                    sequence = _constraint_sequence(behaviour, pin, level, reference, kind, output, members[0])
                    sequences.append(replace(sequence, vectors=vectors if len(listed) > 1 else ()))
                arc.sequences[edge] = sequences[0]
                if len(sequences) > 1:
                    arc.alternatives[edge] = sequences[1:]
        arcs += [setup, hold]
    return arcs


def _sensitising_sides(behaviour: Behaviour, pin: str, names: list[str]) -> list[dict]:
    """Every vector of the other data pins in which the pin decides the stored value."""
    others = [p for p in names if p != pin]
    found = []
    for bits in range(2 ** len(others)):
        sides = {p: (bits >> i) & 1 for i, p in enumerate(others)}
        if behaviour.data.evaluate({**sides, pin: 1}) != behaviour.data.evaluate({**sides, pin: 0}):
            found.append(sides)
    if not found:
        raise HeldaError(f"{behaviour.circuit.name}: {pin} never reaches the state")
    return found


def _constraint_start(behaviour, pin, level, sides) -> Config:
    """The state that a data edge to `level` starts from before a setup: a flip-flop before its capture
    edge holding the value that the edge replaces, a latch open and following the data."""
    clock = behaviour.clock
    if behaviour.kind == "ff":
        captured = behaviour.data.evaluate({**sides, pin: level})

        def wanted(c):
            return (c.values[clock] == 1 - behaviour.active and behaviour.iq(c) == 1 - captured
                    and c.values[pin] == (1 - level) and all(c.values[p] == v for p, v in sides.items()))
    else:
        def wanted(c):
            start_data = 1 - level
            return (c.values[clock] == behaviour.active and c.values[pin] == start_data
                    and behaviour.iq(c) == behaviour.data.evaluate({**sides, pin: start_data})
                    and all(c.values[p] == v for p, v in sides.items()))
    return _find(behaviour, wanted)


def _constraint_sequence(behaviour, pin, level, reference, kind, output, sides) -> Sequence:
    clock = behaviour.clock
    captured = behaviour.data.evaluate({**sides, pin: level if kind == "setup" else 1 - level})
    other = 1 - captured

    if behaviour.kind == "ff":
        # the data edge meets the capture edge; the state starts opposite to what is captured
        def wanted(c):
            return (c.values[clock] == 1 - reference and behaviour.iq(c) == other
                    and c.values[pin] == (1 - level) and all(c.values[p] == v for p, v in sides.items()))

        config = _find(behaviour, wanted)
    else:
        # the latch is open, holding the value it must lose, when the data moves before the closing edge
        config = _constraint_start(behaviour, pin, level, sides)
    steps = _cycled(behaviour, config, other, pin)
    data_step, clock_step = Step(pin, level), Step(clock, reference)
    if kind == "setup":
        order = [data_step, clock_step]
        constrained, timed = len(steps), len(steps) + 1
    else:
        order = [clock_step, data_step]
        timed, constrained = len(steps), len(steps) + 1
    end = _walk(behaviour, config, [(s.pin, s.value) for s in order])
    if behaviour.iq(end) != captured:
        raise HeldaError(f"{behaviour.circuit.name}: {kind} sequence on {pin} does not store {captured}")
    expect = {o: end.values[o] for o in behaviour.circuit.outputs}
    out_edge = EDGE[expect[output]]
    measure_from = None
    if behaviour.kind == "latch" and kind == "setup":
        measure_from = constrained

    # the enable latch of a clock gate must hold its node through the high phase after a late enable,
    # whatever the AND shows
    watch = {}
    if behaviour.kind == "clock_gate" and kind == "hold":
        loop = behaviour.state_loop
        watch = {loop.key: behaviour.loop_value(end, loop)}
    sequence = Sequence(start={p: 0 for p in behaviour.model.inputs}, steps=steps + order, timed=timed,
                        output=output, edge=out_edge, constrained=constrained, expect=expect,
                        measure_from=measure_from, watch=watch)
    check_start(behaviour, sequence, other)
    return sequence


def pulse_arcs(behaviour: Behaviour) -> list[Arc]:
    clock = behaviour.clock
    output = behaviour.circuit.outputs[0]
    arc = Arc(clock, clock, "min_pulse_width", None, mode="mpw")
    for level in (1, 0):
        sequences = _pulse_sequences(behaviour, clock, level, output)
        if sequences:
            arc.sequences[EDGE[level]] = sequences[0]
            arc.alternatives[EDGE[level]] = sequences[1:]
    return [arc] if arc.sequences else []


def _pulse_sequences(behaviour, clock, level, output) -> list[Sequence]:
    """Pulses of `level` on the clock after which the output has moved, one for each value it ends at.

    A pulse width must hold in every state that a pulse can change, so the
    table takes the worst of these (a low pulse that loads a 0 into the
    master needs a different width from one that loads a 1).
    """
    chosen: dict[tuple, tuple] = {}
    for config in behaviour.configs.values():
        if not behaviour.known(config) or config.values[clock] != 1 - level:
            continue
        opened = _after(behaviour, config, clock)
        closed = _after(behaviour, opened, clock)
        start_out, open_out, end_out = (c.values.get(output, X) for c in (config, opened, closed))
        if X in (start_out, open_out, end_out):
            continue

        # a clock gate passes a pulse on without storing anything, and that pulse is timed too
        passed = behaviour.kind == "clock_gate" and start_out == end_out != open_out
        if start_out == end_out and not passed:
            continue
        group = (passed, end_out)
        rank = (len(config.path), str(config.key))
        if group not in chosen or rank < chosen[group][0]:
            chosen[group] = (rank, config, opened, closed)
    sequences = []
    for passed, end_out in sorted(chosen):
        _, config, opened, closed = chosen[(passed, end_out)]
        stored = 1 - behaviour.iq(closed)
        steps = _cycled(behaviour, config, stored)
        timed = len(steps)
        steps = steps + [Step(clock, level), Step(clock, 1 - level)]
        measure_from = timed if opened.values[output] != config.values[output] else timed + 1
        expect = {o: closed.values[o] for o in behaviour.circuit.outputs}
        edge = EDGE[opened.values[output]] if passed else EDGE[expect[output]]
        sequences.append(Sequence(start={p: 0 for p in behaviour.model.inputs}, steps=steps, timed=timed,
                                  output=output, edge=edge, expect=expect,
                                  measure_from=measure_from, pass_on=passed))
        check_start(behaviour, sequences[-1], stored)
    return sequences


def state_label(behaviour: Behaviour, config: Config, pin: str) -> str:
    """The other pins and the stored values of a state, as CLK=1 IQ=0 (loops other than the output's by net)."""
    parts = [f"{p}={config.values[p]}" for p in behaviour.model.inputs if p != pin]
    for loop in behaviour.loops:
        if loop is behaviour.state_loop:
            parts.append(f"IQ={behaviour.iq(config)}")
        else:
            parts.append(f"loop {loop.key}={behaviour.loop_value(config, loop)}")
    return " ".join(parts)


def _pin_edges(behaviour: Behaviour, pin: str) -> dict[str, list[tuple[Config, list[Step]]]]:
    """For each edge of the pin, every reachable state that the edge starts from, with the steps that
    lead to it.

    Where the state can be reached by an edge of the same pin in the same
    state of the other pins, that edge comes first, because a node that a
    closed path cuts off from the pin keeps the charge of its last
    connection. A state that only an edge of another pin reaches (the data
    moving while a latch is closed) is measured after its own shortest path.
    """
    if pin not in behaviour.model.inputs:
        raise HeldaError(f"{behaviour.circuit.name}: {pin} is not an input")
    found: dict[str, dict[tuple, tuple]] = {"rise": {}, "fall": {}}
    for config in behaviour.configs.values():
        if not behaviour.known(config):
            continue
        level = config.values[pin]
        before = _after(behaviour, config, pin)
        if not behaviour.known(before):
            continue
        # the earlier state nearest the stored value's clock cycle, so the deck stays short
        chosen = found[EDGE[level]]
        steps = _cycled(behaviour, config, behaviour.iq(before)) + [Step(pin, 1 - level)]
        rank = (0, len(steps), str(config.key))
        if before.key not in chosen or rank < chosen[before.key][0]:
            chosen[before.key] = (rank, before, steps)
    for config in behaviour.configs.values():
        if not behaviour.known(config):
            continue
        chosen = found[EDGE[1 - config.values[pin]]]
        if config.key not in chosen:
            steps = _cycled(behaviour, config, behaviour.iq(config))
            chosen[config.key] = ((1, len(steps), str(config.key)), config, steps)

    edges = {}
    for edge, chosen in found.items():
        if not chosen:
            raise HeldaError(f"{behaviour.circuit.name}: no reachable state gives {pin} a {edge} edge")
        edges[edge] = [(before, steps) for _, before, steps in sorted(chosen.values(), key=lambda item: item[0])]
    return edges


def _edge_sequence(behaviour: Behaviour, before: Config, steps: list[Step], pin: str) -> Sequence:
    steps = steps + [Step(pin, 1 - before.values[pin])]
    return Sequence(start={p: 0 for p in behaviour.model.inputs}, steps=steps, timed=len(steps) - 1,
                    output=behaviour.circuit.outputs[0], edge="rise")


def capacitance_sequences(behaviour: Behaviour, pin: str) -> dict[str, list[tuple[str, Sequence]]]:
    """For each edge of the pin, one sequence for every reachable state that the edge starts from."""
    return {edge: [(state_label(behaviour, before, pin), _edge_sequence(behaviour, before, steps, pin))
                   for before, steps in listed]
            for edge, listed in _pin_edges(behaviour, pin).items()}


@dataclass
class PinState:
    edge: str                         # rise or fall of the pin
    label: str                        # CLK=1 IQ=0, as state_label
    levels: dict                      # other input pins and outputs before the edge, the when's variables
    moves: bool                       # the edge moves an output
    sequence: Sequence                # the path to the state, then the measured edge


def pin_states(behaviour: Behaviour, pin: str) -> list[PinState]:
    """Every reachable state that an edge of the pin starts from, with the levels that a when names
    (the other inputs and the outputs) and whether the edge moves an output."""
    outputs = behaviour.circuit.outputs
    states = []
    for edge, listed in _pin_edges(behaviour, pin).items():
        for before, steps in listed:
            after = _after(behaviour, before, pin)
            ends = [(before.values.get(o, X), after.values.get(o, X)) for o in outputs]
            if any(X in pair for pair in ends):
                raise HeldaError(f"{behaviour.circuit.name}: {pin} {edge} from {state_label(behaviour, before, pin)} "
                                 f"leaves an output unknown")
            levels = {p: before.values[p] for p in behaviour.model.inputs if p != pin}
            levels.update({o: before.values[o] for o in outputs})
            states.append(PinState(edge, state_label(behaviour, before, pin), levels,
                                   any(a != b for a, b in ends), _edge_sequence(behaviour, before, steps, pin)))
    return states


def discover(behaviour: Behaviour) -> list[Arc]:
    return delay_arcs(behaviour) + constraint_arcs(behaviour) + pulse_arcs(behaviour)


def format_arcs(arcs: list[Arc]) -> str:
    lines = []
    for arc in arcs:
        sense = arc.timing_sense or "-"
        when = arc.when.to_liberty() if arc.when is not None else "-"
        lines.append(f"  {arc.pin:<4} related_pin {arc.related_pin:<4} {arc.timing_type:<16} {sense:<15} when {when}")
        listed = [(edge, seq) for edge, seq in sorted(arc.sequences.items())]
        listed += [(edge, seq) for edge, more in sorted(arc.alternatives.items()) for seq in more]
        for edge, seq in listed:
            steps = seq.written()
            marks = f"timed {seq.timed}"
            if seq.constrained is not None:
                marks += f" constrained {seq.constrained}"
            if seq.measure_from is not None:
                marks += f" from {seq.measure_from}"
            if seq.watch:
                marks += " holds " + " ".join(f"{net}={value}" for net, value in sorted(seq.watch.items()))
            if seq.pass_on:
                marks += " passed on"
            if seq.vectors:
                marks += " group " + " + ".join("".join(f"{p}{v}" for p, v in vector) for vector in seq.vectors)
            lines.append(f"      {edge:<4} {steps}  ({marks}; {seq.output} {seq.edge})")
    return "\n".join(lines)
