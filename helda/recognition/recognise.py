from collections import deque
from dataclasses import dataclass, field

from helda.model import Circuit, HeldaError, StateGroup, Unsupported
from helda.recognition.logic import Expr
from helda.recognition.switch import X, SwitchModel

CONFIG_LIMIT = 4096


@dataclass
class Loop:
    nets: list[str]
    key: str                          # net whose value stands for the loop


@dataclass
class Config:
    key: tuple                        # (input levels, loop values)
    values: dict
    path: list[tuple[str, int]]       # single-pin edges from the power-up start


@dataclass
class Behaviour:
    circuit: Circuit
    model: SwitchModel
    loops: list[Loop]
    configs: dict[tuple, Config]
    transitions: dict[tuple, tuple]   # (config key, pin) -> config key
    start: tuple
    kind: str = ""                    # ff, latch or clock_gate
    clock: str = ""
    active: int = 1                   # ff: level after the capture edge; latch: transparent level
    state_loop: Loop | None = None
    polarity: int = 1                 # IQ = loop value when 1, its complement when 0
    master_loop: Loop | None = None
    data: Expr | None = None          # next_state or data_in over the inputs
    functions: dict[str, Expr] = field(default_factory=dict)
    state: StateGroup | None = None
    gating: str = ""                  # clock_gating_integrated_cell of a clock gate
    gate_pins: dict[str, str] = field(default_factory=dict)   # pin -> enable, test, clock or out

    def inputs(self, key: tuple) -> dict[str, int]:
        return dict(zip(self.model.inputs, key[0]))

    def loop_value(self, config: Config, loop: Loop):
        return config.values.get(loop.key, X)

    def iq(self, config: Config):
        value = self.loop_value(config, self.state_loop)
        if value == X:
            return X
        return value if self.polarity else 1 - value

    def known(self, config: Config) -> bool:
        return all(self.loop_value(config, loop) != X for loop in self.loops)


def find_loops(circuit: Circuit) -> list[Loop]:
    """Feedback loops of the gate-to-channel graph, with series stacks folded."""
    supplies = {circuit.power, circuit.ground}
    gates = {d.gate for d in circuit.devices}
    ports = set(circuit.ports)
    stack = {net for d in circuit.devices for net in (d.drain, d.source)
             if net not in supplies and net not in gates and net not in ports}
    channel: dict[str, set[str]] = {}
    for d in circuit.devices:
        channel.setdefault(d.drain, set()).add(d.source)
        channel.setdefault(d.source, set()).add(d.drain)

    def reached(start):
        seen, todo, ends = set(), [start], set()
        while todo:
            net = todo.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in supplies:
                continue
            if net in stack:
                todo.extend(channel.get(net, ()))
            else:
                ends.add(net)
        return ends

    edges: dict[str, set[str]] = {}
    for d in circuit.devices:
        if d.gate in supplies:
            continue
        for term in (d.drain, d.source):
            edges.setdefault(d.gate, set()).update(reached(term))

    index, low, onstack, order, found = {}, {}, set(), [], []
    counter = [0]

    def connect(node):
        index[node] = low[node] = counter[0]
        counter[0] += 1
        order.append(node)
        onstack.add(node)
        for nxt in sorted(edges.get(node, ())):
            if nxt not in index:
                connect(nxt)
                low[node] = min(low[node], low[nxt])
            elif nxt in onstack:
                low[node] = min(low[node], index[nxt])
        if low[node] == index[node]:
            group = []
            while True:
                top = order.pop()
                onstack.discard(top)
                group.append(top)
                if top == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            connect(node)
    loops = []
    for group in sorted(found):
        key = sorted(group, key=lambda n: (not n.isdigit(), int(n) if n.isdigit() else 0, n))[0]
        loops.append(Loop(group, key))
    return loops


def explore(circuit: Circuit, model: SwitchModel, loops: list[Loop]) -> Behaviour:
    inputs = model.inputs

    def key_of(values):
        return (tuple(values[p] for p in inputs), tuple(values.get(l.key, X) for l in loops))

    start_values = model.start({p: 0 for p in inputs})
    start = key_of(start_values)
    configs = {start: Config(start, start_values, [])}
    transitions = {}
    queue = deque([start])
    while queue:
        key = queue.popleft()
        config = configs[key]
        for pin in inputs:
            level = 1 - config.values[pin]
            after = model.apply(config.values, pin, level)
            new = key_of(after)
            transitions[(key, pin)] = new
            if new not in configs:
                if len(configs) >= CONFIG_LIMIT:
                    raise HeldaError(f"{circuit.name}: more than {CONFIG_LIMIT} states; recognition stopped")
                configs[new] = Config(new, after, config.path + [(pin, level)])
                queue.append(new)
    return Behaviour(circuit, model, loops, configs, transitions, start)


def _changes(behaviour: Behaviour, loop: Loop):
    """Every transition that changes a loop between known values: (pin, level after, config before)."""
    found = []
    for (key, pin), new in behaviour.transitions.items():
        before = behaviour.configs[key]
        after = behaviour.configs[new]
        a, b = behaviour.loop_value(before, loop), behaviour.loop_value(after, loop)
        if a != X and b != X and a != b:
            found.append((pin, after.values[pin], before))
    return found


def _captures(behaviour: Behaviour, loop: Loop):
    """(clock, level, follows) when the loop changes only in transitions that end with clock at level."""
    changes = _changes(behaviour, loop)
    if not changes:
        return None
    for clock in behaviour.model.inputs:
        for level in (0, 1):
            if all(behaviour.configs[_after_key(behaviour, before, pin)].values[clock] == level
                   for pin, _, before in changes):
                follows = any(pin != clock for pin, _, _ in changes)
                return clock, level, follows
    return None


def _after_key(behaviour, before, pin):
    return behaviour.transitions[(before.key, pin)]


def undriven_gates(circuit: Circuit) -> dict[str, list[str]]:
    """Gate nets that no pin, supply or device channel drives, with the devices on each."""
    driven = set(circuit.ports) | {circuit.power, circuit.ground}
    driven |= {net for d in circuit.devices for net in (d.drain, d.source)}
    found: dict[str, list[str]] = {}
    for device in circuit.devices:
        if device.gate not in driven:
            found.setdefault(device.gate, []).append(device.name)
    return found


def forcing_pins(behaviour: Behaviour, loop: Loop) -> list[tuple[str, int, int]]:
    """(pin, level, value) where the pin at that level holds the loop at one value while another pin toggles,
    and the same loop takes both values at the other level of the pin: what an asynchronous set or clear does."""
    inputs = behaviour.model.inputs
    found = []
    for pin in inputs:
        for level in (0, 1):
            for toggled in inputs:
                if toggled == pin:
                    continue
                rest = [p for p in inputs if p not in (pin, toggled)]
                seen: dict[tuple, tuple[set, set]] = {}
                for config in behaviour.configs.values():
                    if not behaviour.known(config):
                        continue
                    vector = (config.values[pin],) + tuple(config.values[p] for p in rest)
                    levels, values = seen.setdefault(vector, (set(), set()))
                    levels.add(config.values[toggled])
                    values.add(behaviour.loop_value(config, loop))
                held = None
                for vector, (levels, values) in sorted(seen.items()):
                    if vector[0] != level or len(levels) != 2 or len(values) != 1:
                        continue
                    other = seen.get((1 - level,) + vector[1:])
                    if other is not None and len(other[1]) == 2:
                        held = next(iter(values))
                        break
                if held is not None:
                    found.append((pin, level, held))
                    break
    return found


def output_table(behaviour: Behaviour, output: str, key) -> dict | None:
    """The output's value for each key of the known configurations, or None where one key gives two values."""
    table = {}
    for config in behaviour.configs.values():
        index, out = key(config), config.values.get(output, X)
        if out == X or X in (index if isinstance(index, tuple) else (index,)):
            continue
        if table.setdefault(index, out) != out:
            return None
    return table


def gating_input(behaviour: Behaviour, output: str):
    """(loop, pin) when the output is a function of one loop and one input together, as a clock gate's is."""
    for loop in behaviour.loops:
        for pin in behaviour.model.inputs:
            table = output_table(behaviour, output, lambda c: (behaviour.loop_value(c, loop), c.values[pin]))
            if table is None or len(table) != 4:
                continue
            on_loop = any(table[(0, l)] != table[(1, l)] for l in (0, 1))
            on_pin = any(table[(v, 0)] != table[(v, 1)] for v in (0, 1))
            if on_loop and on_pin:
                return loop, pin
    return None


def recognise(circuit: Circuit, resistance: dict[str, float]) -> Behaviour:
    floating = undriven_gates(circuit)
    if floating:
        net, devices = sorted(floating.items())[0]
        raise HeldaError(f"{circuit.name}: gate net {net} of {', '.join(devices)} is driven by nothing (no pin, "
                         "supply or device drain or source reaches it)")

    model = SwitchModel(circuit, resistance)
    loops = find_loops(circuit)
    if not loops:
        raise HeldaError(f"{circuit.name}: no storage loop found")
    behaviour = explore(circuit, model, loops)

    # a loop that a known state leaves at X is held only by charge, which no static cell relies on
    for (key, pin), new in behaviour.transitions.items():
        before, after = behaviour.configs[key], behaviour.configs[new]
        if behaviour.known(before) and not behaviour.known(after):
            lost = [l.nets for l in loops if behaviour.loop_value(after, l) == X]
            raise HeldaError(f"{circuit.name}: loop {lost[0]} loses its value when {pin} goes to "
                             f"{after.values[pin]} from {behaviour.inputs(key)}; it is held only by charge")

    if len(circuit.outputs) != 1:
        raise Unsupported(circuit.name, "more than one output", f"outputs {', '.join(circuit.outputs)}")
    output = circuit.outputs[0]

    gated = gating_input(behaviour, output)
    if gated is not None:
        _clock_gate(behaviour, output, *gated)
        return behaviour

    roles = {}
    for loop in loops:
        role = _captures(behaviour, loop)
        if role is None:
            forced = forcing_pins(behaviour, loop)
            if forced:
                pins = ", ".join(f"{pin} {'high' if level else 'low'} sets it to {value}" for pin, level, value in forced)
                raise Unsupported(circuit.name, "asynchronous pins", f"loop {','.join(loop.nets)} is held while another "
                                  f"pin toggles: {pins}")
            changes = len(_changes(behaviour, loop))
            if changes:
                raise HeldaError(f"{circuit.name}: loop {loop.nets} changes in {changes} transitions that no "
                                 "single clock level explains")
            raise HeldaError(f"{circuit.name}: loop {loop.nets} is never written from the inputs")
        roles[loop.key] = role

    state_loop = _output_loop(behaviour, loops, output)
    clock, level, follows = roles[state_loop.key]
    behaviour.clock = clock
    behaviour.active = level
    behaviour.state_loop = state_loop

    others = [l for l in loops if l is not state_loop]
    if not follows and len(others) == 1 and roles[others[0].key][0] == clock \
            and roles[others[0].key][1] != level and roles[others[0].key][2]:
        behaviour.kind = "ff"
        behaviour.master_loop = others[0]
    elif follows and not others:
        behaviour.kind = "latch"
    else:
        raise HeldaError(f"{circuit.name}: storage of loops {[l.nets for l in loops]} is neither a "
                         "flip-flop nor a latch of this release")

    _derive_data(behaviour)
    _derive_outputs(behaviour)
    _state_group(behaviour)
    return behaviour


# names that the field gives the scan or test enable of a clock gate
TEST_PIN_NAMES = ("SE", "TE", "SCE", "TEST")


def _clock_gate(behaviour: Behaviour, output: str, loop: Loop, clock: str) -> None:
    """A latch on the enable whose stored value is ANDed with the clock that closes it."""
    name = behaviour.circuit.name
    where = f"output {output} is input {clock} gated by loop {','.join(loop.nets)}"
    others = [l for l in behaviour.loops if l is not loop]
    if others:
        raise Unsupported(name, "a clock gate with further storage", f"{where}; loops "
                          f"{'; '.join(','.join(l.nets) for l in others)} besides it")
    role = _captures(behaviour, loop)
    if role is None or role[0] != clock or not role[2]:
        raise Unsupported(name, "a clock gate whose latch is not opened by its clock", where)
    behaviour.clock, behaviour.active = clock, role[1]
    behaviour.state_loop = loop
    behaviour.kind = "clock_gate"
    _derive_data(behaviour)

    # the output must be the clock ANDed with the stored value, with the latch closed while the clock is high
    table = output_table(behaviour, output, lambda c: (c.values[clock], behaviour.iq(c)))
    if behaviour.active != 0 or table != {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}:
        raise Unsupported(name, "a clock gate other than latch_posedge",
                          f"{where}; the latch is transparent while {clock} is {behaviour.active} and "
                          f"{output} over ({clock}, IQ) is {table}")

    enables = [p for p in behaviour.model.inputs if p in behaviour.data.support()]
    tests = [p for p in enables if p.upper() in TEST_PIN_NAMES]
    if len(enables) > 2 or len(tests) > 1 or (len(enables) == 2 and not tests):
        raise HeldaError(f"{name}: enable pins {enables} of the clock gate cannot be told apart as one enable "
                         f"and at most one test pin (named {', '.join(TEST_PIN_NAMES)})")
    behaviour.gating = "latch_posedge_precontrol" if tests else "latch_posedge"
    behaviour.gate_pins = {clock: "clock", output: "out"}
    behaviour.gate_pins.update({p: "test" if p in tests else "enable" for p in enables})
    behaviour.functions[output] = Expr.var(clock) & Expr.var("IQ")

    inputs = (clock, *enables)
    behaviour.state = StateGroup("statetable", ("IQ",), table_inputs=inputs,
                                 rows=statetable_rows(behaviour, inputs))


def statetable_rows(behaviour: Behaviour, inputs: tuple[str, ...]) -> list[tuple[str, str, str]]:
    """Rows of IQ over the inputs: L or H where the vector sets it, N where the vector holds it, merged
    over one input at a time where two rows agree."""
    name = behaviour.circuit.name
    found: dict[tuple, set] = {}
    for config in behaviour.configs.values():
        if behaviour.known(config):
            found.setdefault(tuple(config.values[p] for p in inputs), set()).add(behaviour.iq(config))
    held = set()
    for (key, pin), new in behaviour.transitions.items():
        before, after = behaviour.configs[key], behaviour.configs[new]
        if behaviour.known(before) and behaviour.known(after) and behaviour.iq(before) == behaviour.iq(after):
            held.add(tuple(after.values[p] for p in inputs))

    rows = {}
    for vector in _vectors(len(inputs)):
        values = found.get(vector)
        if not values:
            raise HeldaError(f"{name}: no known state has {dict(zip(inputs, vector))}")
        if len(values) == 2:
            if vector not in held:
                raise HeldaError(f"{name}: IQ takes both values at {dict(zip(inputs, vector))} but no edge holds it")
            rows[tuple("LH"[v] for v in vector)] = "N"
        else:
            rows[tuple("LH"[v] for v in vector)] = "LH"[next(iter(values))]

    # merge rows that differ in one input and agree on the next state
    merged = True
    while merged:
        merged = False
        for first in sorted(rows):
            for position in range(len(inputs)):
                if first[position] != "L":
                    continue
                second = first[:position] + ("H",) + first[position + 1:]
                if second in rows and rows[second] == rows[first]:
                    rows[first[:position] + ("-",) + first[position + 1:]] = rows.pop(first)
                    del rows[second]
                    merged = True
                    break
            if merged:
                break
    return [(" ".join(vector), "-", rows[vector]) for vector in sorted(rows, key=_row_order)]


def _row_order(vector):
    return tuple({"L": 0, "H": 1, "-": 2}[v] for v in vector)


def _output_loop(behaviour, loops, output):
    for loop in loops:
        table = output_table(behaviour, output, lambda c: behaviour.loop_value(c, loop))
        if table is not None and len(table) == 2 and table[0] != table[1]:
            return loop
    raise HeldaError(f"{behaviour.circuit.name}: output {output} is not a function of one storage loop")


def _data_table(behaviour: Behaviour):
    """Loop value reached from each vector of the non-clock inputs, as the clock makes it transparent."""
    clock, level = behaviour.clock, behaviour.active
    names = [p for p in behaviour.model.inputs if p != clock]
    rows = {}
    for (key, pin), new in behaviour.transitions.items():
        before = behaviour.configs[key]
        if pin != clock or before.values[clock] == level or not behaviour.known(before):
            continue
        after = behaviour.configs[new]
        value = behaviour.loop_value(after, behaviour.state_loop)
        if value == X:
            raise HeldaError(f"{behaviour.circuit.name}: {clock} edge from {behaviour.inputs(key)} leaves the state unknown")
        vector = tuple(before.values[p] for p in names)
        if rows.setdefault(vector, value) != value:
            raise HeldaError(f"{behaviour.circuit.name}: next state at {dict(zip(names, vector))} depends on the stored value")
    return names, rows


def _derive_data(behaviour: Behaviour):
    names, rows = _data_table(behaviour)
    full = {}
    for vector, value in rows.items():
        full[vector] = value
    if not full:
        raise HeldaError(f"{behaviour.circuit.name}: no clock edge writes the state")
    plain = Expr.from_minterms(names, [dict(zip(names, v)) for v, value in full.items() if value == 1])
    inverted = Expr.from_minterms(names, [dict(zip(names, v)) for v, value in full.items() if value == 0])
    if len(full) != 2 ** len(names):
        missing = [dict(zip(names, v)) for v in _vectors(len(names)) if v not in full]
        raise HeldaError(f"{behaviour.circuit.name}: next state not reached for {missing}")
    if inverted.to_liberty().count("!") < plain.to_liberty().count("!"):
        behaviour.polarity = 0
        behaviour.data = inverted
    else:
        behaviour.polarity = 1
        behaviour.data = plain


def _vectors(count):
    for number in range(2 ** count):
        yield tuple((number >> (count - 1 - i)) & 1 for i in range(count))


def _derive_outputs(behaviour: Behaviour):
    for output in behaviour.circuit.outputs:
        table = output_table(behaviour, output, behaviour.iq)
        if table is None:
            raise HeldaError(f"{behaviour.circuit.name}: {output} is not a function of the state")
        if table == {0: 0, 1: 1}:
            behaviour.functions[output] = Expr.var("IQ")
        elif table == {0: 1, 1: 0}:
            behaviour.functions[output] = Expr.var("IQN")
        else:
            raise HeldaError(f"{behaviour.circuit.name}: {output} takes {table} over the state")


def _state_group(behaviour: Behaviour):
    clock = Expr.var(behaviour.clock) if behaviour.active else ~Expr.var(behaviour.clock)
    if behaviour.kind == "ff":
        behaviour.state = StateGroup("ff", ("IQ", "IQN"), clocked_on=clock.to_liberty(),
                                     next_state=behaviour.data.to_liberty())
    else:
        behaviour.state = StateGroup("latch", ("IQ", "IQN"), enable=clock.to_liberty(),
                                     data_in=behaviour.data.to_liberty())


def describe(behaviour: Behaviour) -> str:
    state = behaviour.state
    lines = [f"cell {behaviour.circuit.name}",
             f"  inputs {' '.join(behaviour.circuit.inputs)}  outputs {' '.join(behaviour.circuit.outputs)}",
             "  storage loops " + "; ".join(",".join(l.nets) for l in behaviour.loops),
             f"  reachable states {len(behaviour.configs)}"]
    if state.kind == "ff":
        lines.append(f"  ff (IQ, IQN) clocked_on \"{state.clocked_on}\" next_state \"{state.next_state}\"")
    elif state.kind == "statetable":
        lines.append(f"  clock_gating_integrated_cell {behaviour.gating}")
        lines.append(f"  statetable (\"{' '.join(state.table_inputs)}\", \"IQ\")")
        lines += [f"    {inputs} : {current} : {after}" for inputs, current, after in state.rows]
        lines += [f"  pin {pin} clock_gate_{role}_pin" for pin, role in behaviour.gate_pins.items()]
    else:
        lines.append(f"  latch (IQ, IQN) enable \"{state.enable}\" data_in \"{state.data_in}\"")
    for output, function in behaviour.functions.items():
        attribute = "state_function" if state.kind == "statetable" else "function"
        lines.append(f"  pin {output} {attribute} \"{function.to_liberty()}\"")
    return "\n".join(lines)
