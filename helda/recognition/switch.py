from dataclasses import dataclass, field
from itertools import product

import numpy as np

from helda.model import Circuit, Device, HeldaError

X = "X"
LOW_READ = 0.4
HIGH_READ = 0.6
EXACT_UNKNOWN_GATES = 4


@dataclass
class Component:
    index: int
    nets: list[str]                   # nets driven through channels (no supplies, no inputs)
    devices: list[Device]
    gates: set[str] = field(default_factory=set)


class SwitchModel:
    """Resistive switch-level model of a cell.

    A conducting device is a resistance of r[kind] / nfin; the nodes of a
    channel-connected component take the voltages of the resulting divider
    against VDD and VSS, read as 0 below 40% of the supply and 1 above 60%.
    """

    def __init__(self, circuit: Circuit, resistance: dict[str, float]):
        self.circuit = circuit
        self.resistance = resistance
        self.supplies = {circuit.power: 1, circuit.ground: 0}
        self.inputs = list(circuit.inputs)
        self.components = self._components()
        self.driver = {net: comp for comp in self.components for net in comp.nets}
        self.fanout: dict[str, list[Component]] = {}
        for comp in self.components:
            for gate in comp.gates:
                self.fanout.setdefault(gate, []).append(comp)
        self.order = self._order()
        self.derived = self._derived()
        self.settle_limit = 4 * len(self.components)

    # structure

    def _components(self) -> list[Component]:
        fixed = set(self.supplies) | set(self.inputs)
        parent: dict[str, str] = {}

        def find(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for device in self.circuit.devices:
            for net in (device.drain, device.source):
                if net not in fixed:
                    parent.setdefault(net, net)
            if device.drain not in fixed and device.source not in fixed:
                a, b = find(device.drain), find(device.source)
                if a != b:
                    parent[b] = a
        groups: dict[str, list[str]] = {}
        for net in parent:
            groups.setdefault(find(net), []).append(net)
        components = []
        for root in sorted(groups, key=lambda r: sorted(groups[r])[0]):
            nets = sorted(groups[root])
            members = set(nets)
            devices = [d for d in self.circuit.devices if d.drain in members or d.source in members]
            comp = Component(len(components), nets, devices, {d.gate for d in devices})
            components.append(comp)
        return components

    def _order(self) -> list[Component]:
        """Components in an order where drivers come before their loads, loops broken arbitrarily."""
        placed: list[Component] = []
        done: set[int] = set()
        known = set(self.supplies) | set(self.inputs)
        remaining = list(self.components)
        while remaining:
            ready = [c for c in remaining if c.gates <= known]
            pick = ready[0] if ready else remaining[0]
            remaining.remove(pick)
            placed.append(pick)
            done.add(pick.index)
            known |= set(pick.nets)
        return placed

    def _derived(self) -> dict[str, list[Component]]:
        """Components whose nets are a static function of one input pin alone (clock inverters)."""
        derived: dict[str, list[Component]] = {}
        for pin in self.inputs:
            nets = {pin}
            chain: list[Component] = []
            changed = True
            while changed:
                changed = False
                for comp in self.order:
                    if comp in chain:
                        continue
                    gates = comp.gates - set(self.supplies)
                    if gates and gates <= nets and not (set(comp.nets) & gates):
                        chain.append(comp)
                        nets |= set(comp.nets)
                        changed = True
            derived[pin] = chain
        return derived

    # evaluation

    def conducts(self, device: Device, values: dict) -> object:
        gate = values.get(device.gate, X)
        if gate == X:
            return X
        return (gate == 1) if device.kind == "nmos" else (gate == 0)

    def evaluate(self, comp: Component, values: dict) -> dict[str, object]:
        unknown = [d for d in comp.devices if self.conducts(d, values) == X]
        if len(unknown) <= EXACT_UNKNOWN_GATES:
            cases = list(product((False, True), repeat=len(unknown)))
        else:
            cases = [(False,) * len(unknown), (True,) * len(unknown)]
        results = None
        for case in cases:
            forced = dict(zip((d.name for d in unknown), case))
            reading = self._solve(comp, values, forced)
            if results is None:
                results = reading
            else:
                results = {n: (v if results[n] == v else X) for n, v in reading.items()}
        return results

    def _solve(self, comp: Component, values: dict, forced: dict) -> dict[str, object]:
        index = {net: i for i, net in enumerate(comp.nets)}
        size = len(comp.nets)
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)
        driven = np.zeros(size, dtype=bool)
        links: list[tuple[str, str]] = []
        for device in comp.devices:
            on = forced.get(device.name)
            if on is None:
                on = self.conducts(device, values)
            if not on:
                continue
            conductance = device.nfin / self.resistance[device.kind]
            a, b = device.drain, device.source
            links.append((a, b))
            for near, far in ((a, b), (b, a)):
                if near not in index:
                    continue
                i = index[near]
                matrix[i, i] += conductance
                if far in index:
                    matrix[i, index[far]] -= conductance
                else:
                    level = self._fixed_level(far, values)
                    rhs[i] += conductance * level
                    driven[i] = True
        reach = self._reach(comp, links, driven, index)
        result: dict[str, object] = {}
        active = [i for i in range(size) if reach[i]]
        if active:
            sub = matrix[np.ix_(active, active)]
            try:
                volts = np.linalg.solve(sub, rhs[active])
            except np.linalg.LinAlgError:
                volts = np.full(len(active), 0.5)
            for k, i in enumerate(active):
                volt = volts[k]
                result[comp.nets[i]] = 0 if volt < LOW_READ else 1 if volt > HIGH_READ else X
        for i, net in enumerate(comp.nets):
            if not reach[i]:
                result[net] = None
        return result

    def _fixed_level(self, net: str, values: dict):
        if net in self.supplies:
            return self.supplies[net]
        level = values.get(net, X)
        if level == X:
            return 0.5
        return level

    def _reach(self, comp, links, driven, index):
        reach = driven.copy()
        changed = True
        while changed:
            changed = False
            for a, b in links:
                if a in index and b in index:
                    ia, ib = index[a], index[b]
                    if reach[ia] != reach[ib]:
                        reach[ia] = reach[ib] = True
                        changed = True
        return reach

    def apply(self, values: dict, pin: str, level: int) -> dict:
        """Change one input and settle; floating nodes keep charge while settling, then go to X."""
        values = dict(values)
        values[pin] = level
        for comp in self.derived.get(pin, []):
            values.update(self._update(comp, values, keep=True))
        values = self.settle(values, keep=True)
        floating = {net for comp in self.components for net, v in self.evaluate(comp, values).items() if v is None}
        if floating:
            for net in floating:
                values[net] = X
            values = self.settle(values, keep=False)
        return values

    def _update(self, comp, values, keep):
        new = {}
        for net, v in self.evaluate(comp, values).items():
            if v is None:
                new[net] = values.get(net, X) if keep else X
            else:
                new[net] = v
        return new

    def settle(self, values: dict, keep: bool) -> dict:
        values = dict(values)
        for _ in range(self.settle_limit):
            changed = False
            for comp in self.order:
                new = self._update(comp, values, keep)
                for net, v in new.items():
                    if values.get(net, X) != v:
                        values[net] = v
                        changed = True
            if not changed:
                return values
        raise HeldaError(f"{self.circuit.name}: no settled state after {self.settle_limit} passes "
                         f"(oscillation) at inputs {self.input_vector(values)}")

    def input_vector(self, values: dict) -> dict:
        return {pin: values.get(pin, X) for pin in self.inputs}

    def start(self, levels: dict[str, int]) -> dict:
        values = {net: X for comp in self.components for net in comp.nets}
        values.update(self.supplies)
        values.update(levels)
        return self.settle(values, keep=True)
