import pytest

from helda.model import Corner, HeldaError
from helda.netlist import kit_paths
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance
from helda.solver.screen import _deck, screen
from helda.solver.transient import SolverRunner

CORNER = Corner("tt", "TT", 0.70, 25)
PS = 1e-12


@pytest.fixture(scope="session")
def kit():
    return kit_paths()


@pytest.fixture(scope="session")
def prepared(fixture_cells, kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("screen_devices")
    cells = {}
    for name, circuit in fixture_cells.items():
        behaviour = recognise(circuit, stored_resistance("TT"))
        cells[name] = (behaviour, discover(behaviour), SolverRunner(circuit, "TT", kit.osdi, root))
    return cells


class Edited:
    """The real solver, with the waveform of chosen decks changed after the run."""

    def __init__(self, solver, edits):
        self.solver = solver
        self.edits = edits            # deck text -> function of (waveform, inputs)

    def simulate(self, text):
        values, waveform, inputs = self.solver.simulate(text)
        if text in self.edits:
            self.edits[text](waveform, inputs)
        return values, waveform, inputs


def every_sequence(arc):
    return list(arc.sequences.values()) + [sequence for more in arc.alternatives.values() for sequence in more]


def clock_to_output(arcs):
    return next(arc for arc in arcs if (arc.pin, arc.related_pin, arc.timing_type) == ("QN", "CLK", "rising_edge"))


@pytest.mark.parametrize("cell", ["DFFHQNx1", "DHLx1"])
def test_screen_keeps_every_arc(prepared, kit, cell):
    behaviour, arcs, solver = prepared[cell]
    screened = screen(behaviour, arcs, solver, kit.model("TT"), CORNER)

    sequences = [sequence for arc in arcs for sequence in every_sequence(arc)]
    assert screened.arcs == arcs
    assert screened.dropped == []
    assert screened.runs == len(sequences)
    assert screened.checked == sum(len(sequence.steps) for sequence in sequences)


def freeze(pin, start):
    def edit(waveform, inputs):
        column = waveform.names.index(inputs.pins[pin])
        level = waveform.at(inputs.pins[pin], start)
        waveform.volts[waveform.times >= start, column] = level
    return edit


def test_output_that_stays_drops_its_arc(prepared, kit):
    behaviour, arcs, solver = prepared["DFFHQNx1"]
    arc = clock_to_output(arcs)

    # the output keeps its level from the start of the timed edge to the end of the deck. the
    # timed step is the last of each delay sequence, which leaves every other read as it was
    edits = {}
    for sequence in arc.sequences.values():
        assert sequence.timed == len(sequence.steps) - 1
        deck = _deck(behaviour, arc, sequence, kit.model("TT"), CORNER, None)
        edits[deck.text] = freeze("QN", deck.times.start(sequence.timed) * PS)
    screened = screen(behaviour, arcs, Edited(solver, edits), kit.model("TT"), CORNER)

    assert [dropped for dropped, _ in screened.dropped] == [arc]
    assert "QN" in screened.dropped[0][1]
    assert screened.arcs == [other for other in arcs if other is not arc]
    assert any(other.timing_type.startswith("setup") for other in screened.arcs)
    assert any(other.timing_type.startswith("hold") for other in screened.arcs)


def test_inverted_loop_net_names_pin_level_and_vector(prepared, kit):
    behaviour, arcs, solver = prepared["DFFHQNx1"]
    arc = clock_to_output(arcs)
    sequence = arc.sequences["fall"]
    key = behaviour.loops[0].key
    deck = _deck(behaviour, arc, sequence, kit.model("TT"), CORNER, None)

    def invert(waveform, inputs):
        after = waveform.times >= deck.times.finish(1) * PS
        column = waveform.names.index(key)
        waveform.volts[after, column] = inputs.vdd - waveform.volts[after, column]

    with pytest.raises(HeldaError) as caught:
        screen(behaviour, [arc], Edited(solver, {deck.text: invert}), kit.model("TT"), CORNER)

    # the first read after the inversion is the one of the second step
    first, second = sequence.steps[:2]
    vector = dict(sequence.start, **{first.pin: first.value})
    vector = {pin: vector[pin] for pin in behaviour.model.inputs}
    message = str(caught.value)
    assert f"{second.pin} going to {second.value} from inputs {vector}" in message
    assert f"{key} reads" in message


def test_discover_screen_confirms_in_the_solver(tmp_path, capsys):
    from helda import cli

    status = cli.main(["discover", "DHLx1", "--screen", "--build", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 0
    assert "solver confirmed 53 transitions in 10 runs at TT, 0.7 V, 25 C" in printed
    assert "dropped" not in printed
    assert len(list((tmp_path / "devices").glob("*.npz"))) == 6
