import itertools
import threading

import pytest

from helda.characterise.flow import CellJob, constraint_merge_verdict, group_when, leakage_after, worst_table
from helda.model import Arc, Corner, HeldaError, Sequence, Step, Table, Template, Unsupported
from helda.netlist import Netlist, kit_paths
from helda.recognition.arcs import _splittable, discover
from helda.recognition.logic import Expr
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance

DELAY_INDEX = [[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]]
CONSTRAINT_INDEX = [[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]]


@pytest.fixture(scope="module")
def scan():
    return recognise(Netlist(kit_paths().netlist).read("SDFHx1"), stored_resistance("TT"))


def arc_named(arcs, pin, timing_type):
    return next(a for a in arcs if (a.pin, a.timing_type) == (pin, timing_type))


def vectors(sequence):
    return [dict(vector) for vector in sequence.vectors]


# discovery

def test_scan_next_state_and_clock_groups(scan):
    assert scan.data.to_liberty() == "(D & !SE) | (SE & SI)"
    arcs = discover(scan)
    clock = arc_named(arcs, "QN", "rising_edge")
    for edge, stored in (("rise", 0), ("fall", 1)):
        groups = clock.groups(edge)
        assert len(groups) == 4
        seen = [tuple(sorted(v.items())) for g in groups for v in vectors(g)]
        assert len(seen) == len(set(seen)) == 4
        for vector in seen:
            assert scan.data.evaluate(dict(vector)) == stored


@pytest.mark.parametrize("pin, sides", [
    ("D", [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]),
    ("SI", [{"D": 0, "SE": 1}, {"D": 1, "SE": 1}]),
    ("SE", [{"D": 1, "SI": 0}, {"D": 0, "SI": 1}]),
])
def test_constraint_groups_are_the_vectors_where_the_pin_decides(scan, pin, sides):
    arcs = discover(scan)
    for timing_type in ("setup_rising", "hold_rising"):
        arc = arc_named(arcs, pin, timing_type)
        for edge in ("rise", "fall"):
            found = sorted((vectors(g) for g in arc.groups(edge)), key=str)
            assert found == sorted(([s] for s in sides), key=str)


def test_select_pin_is_judged_storing_either_level(scan):
    arc = arc_named(discover(scan), "SE", "setup_rising")
    for edge in ("rise", "fall"):
        ends = {g.expect["QN"] for g in arc.groups(edge)}
        assert ends == {0, 1}


def test_flop_without_side_pins_keeps_one_group(flop):
    for arc in discover(flop):
        for edge in arc.sequences:
            assert not arc.grouped(edge)


@pytest.mark.parametrize("sets, split", [
    ([(("D", 0),), (("D", 1),)], True),
    ([(("D", 0), ("D", 1)), (("D", 0), ("D", 1))], False),
    ([(("D", 0),)], False),
])
def test_groups_split_only_where_a_when_tells_them_apart(scan, sets, split):
    assert _splittable(scan, "test", sets) is split


def test_groups_that_share_some_vectors_are_refused(scan):
    with pytest.raises(Unsupported, match="share side-input vectors"):
        _splittable(scan, "test", [(("D", 0), ("D", 1)), (("D", 1),)])


# when of a group

def test_when_of_a_group_that_is_not_a_cube_matches_its_vectors():
    members = [{"D": 1, "SE": 0, "SI": 0}, {"D": 1, "SE": 0, "SI": 1}, {"D": 0, "SE": 1, "SI": 1},
               {"D": 1, "SE": 1, "SI": 1}]
    sequence = Sequence(start={}, steps=[Step("CLK", 1)], timed=0, output="QN", edge="fall",
                        vectors=tuple(tuple(sorted(m.items())) for m in members))
    other = Sequence(start={}, steps=[Step("CLK", 1)], timed=0, output="QN", edge="fall",
                     vectors=((("D", 0), ("SE", 0), ("SI", 0)),))
    arc = Arc("QN", "CLK", "rising_edge", "non_unate", sequences={"fall": sequence}, alternatives={"fall": [other]})
    text = group_when(arc, "fall", 0)
    assert text.count("|") == 1, text
    expression = Expr.parse(text)
    for bits in itertools.product((0, 1), repeat=3):
        vector = dict(zip(("D", "SE", "SI"), bits))
        assert expression.evaluate(vector) == (1 if vector in members else 0), vector


def test_group_without_vectors_has_no_when():
    sequence = Sequence(start={}, steps=[Step("CLK", 1)], timed=0, output="QN", edge="fall")
    with pytest.raises(HeldaError, match="no vectors"):
        group_when(Arc("QN", "CLK", "rising_edge", "non_unate", sequences={"fall": sequence}), "fall", 0)


# constraint merges

@pytest.mark.parametrize("order", [0, 1])
def test_constraint_groups_half_a_picosecond_apart_near_zero_merge_on_the_larger(order):
    low, high = [0.2, -0.3, 0.1, 0.4], [0.7, 0.2, 0.6, 0.9]
    verdict = constraint_merge_verdict([low, high] if order == 0 else [high, low])
    assert verdict["merged"] and verdict["slowest"] == 1 - order
    assert verdict["spread_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("gap, merged", [(0.99, True), (1.01, False)])
def test_constraint_margin_is_one_picosecond_near_zero(gap, merged):
    assert constraint_merge_verdict([[3.0, 4.0], [3.0 + gap, 4.0]])["merged"] is merged


@pytest.mark.parametrize("gap, merged", [(1.99, True), (2.06, False)])
def test_constraint_margin_is_two_percent_of_large_values(gap, merged):
    # 2% of 102.06 is 2.04 ps, so a 2.06 ps gap is just past it
    assert constraint_merge_verdict([[100.0, 50.0], [100.0 + gap, 50.0]])["merged"] is merged


@pytest.mark.parametrize("values", [[[1.0, 2.0]], [[1.0, 2.0], [1.0]], [[1.0, float("nan")], [1.0, 2.0]],
                                    [[1.0, None], [1.0, 2.0]], [[True, 1.0], [1.0, 2.0]], [[], []]])
def test_garbled_constraint_merge_fails(values):
    with pytest.raises(HeldaError):
        constraint_merge_verdict(values)


# the flow on made-up group values

class FakeJob(CellJob):
    """A cell job whose ngspice and solver values come from tables given by the test."""

    def __init__(self, arcs, delays=None, solver=None, constraints=None):
        self.circuit = type("C", (), {"name": "SDFHx1_ASAP7_75t_R"})()
        self.arcs = arcs
        self.corner = Corner("tt", "TT", 0.7, 25.0)
        self.seed, self.unseen, self.refine_tables, self.workers = 7, 0, False, 1
        self.delay_template = Template("delay_template_7x7", "lu_table_template", [], DELAY_INDEX)
        self.constraint_template = Template("constraint_template_7x7", "lu_table_template", [], CONSTRAINT_INDEX)
        self.pulse_template = Template("mpw_constraint_template_7x7", "lu_table_template", [], CONSTRAINT_INDEX[:1])
        self.lock = threading.Lock()
        self.cache, self.chosen, self.split = {}, {}, set()
        self.tables, self.misses, self.merges = [], [], []
        self.progress = None
        self.solver = object() if solver else None
        self.delays, self.solver_delays, self.constraints = delays, solver, constraints

    def _parallel(self, function, items):
        return [function(item) for item in items]

    def delay_point(self, arc, edge, slew, load, group=None):
        group = self.group_index(arc, edge, group)
        value = self.delays[group] * (1 + slew / 1000 + load / 100)
        return {"delay": value, "slew": value / 2, "energy": 1.0, "window": 100.0}

    def solver_delay(self, arc, edge, group, slew, load):
        return self.solver_delays[group] * (1 + slew / 1000 + load / 100)

    def power_tables(self, arc, leakage_pw):
        return {}

    def entry_value(self, arc, edge, group, x1, x2):
        return self.constraints[group] + x1 / 100

    def constraint_table(self, arc, edge, group=None, when=None):
        group = self.group_index(arc, edge, group)
        slope = self.slopes[group] if getattr(self, "slopes", None) else 1 / 100
        values = [[self.constraints[group] + a * slope for _ in CONSTRAINT_INDEX[1]] for a in CONSTRAINT_INDEX[0]]
        return type("R", (), {"index_1": CONSTRAINT_INDEX[0], "index_2": CONSTRAINT_INDEX[1], "values": values})()


def two_groups(pin, timing_type, sense, edges, first, second):
    def sequence(vector):
        return Sequence(start={}, steps=[Step("CLK", 1)], timed=0, output="QN", edge="rise",
                        vectors=(tuple(sorted(vector.items())),))
    return Arc(pin, "CLK", timing_type, sense, sequences={e: sequence(first) for e in edges},
               alternatives={e: [sequence(second)] for e in edges})


def test_merge_that_the_solver_proposes_and_ngspice_refuses_stays_apart():
    arc = two_groups("QN", "rising_edge", "non_unate", ["rise"], {"D": 0, "SE": 0, "SI": 0}, {"D": 0, "SE": 1, "SI": 0})
    job = FakeJob([arc], delays=[30.0, 33.6], solver=[30.0, 30.3])
    timings, _ = job.delay_timings(arc, 0.0)

    merge = job.merges[0]
    assert merge["proposed"] is True and merge["merged"] is False and merge["slowest"] == 1
    assert [t.when for t in timings] == [None, "!D & !SE & !SI", "!D & SE & !SI"]
    plain, first, second = (t.tables["cell_rise"].values for t in timings)
    assert plain == second and first != second
    assert plain[0][0] == pytest.approx(33.6 * (1 + 5 / 1000 + 0.72 / 100))


def test_merge_that_ngspice_confirms_writes_one_group_of_the_slowest():
    arc = two_groups("QN", "rising_edge", "non_unate", ["rise"], {"D": 0, "SE": 0, "SI": 0}, {"D": 0, "SE": 1, "SI": 0})
    job = FakeJob([arc], delays=[30.2, 30.0], solver=[30.0, 33.6])
    timings, _ = job.delay_timings(arc, 0.0)
    assert job.merges[0]["proposed"] is False and job.merges[0]["merged"] is True
    assert [t.when for t in timings] == [None]
    assert timings[0].tables["cell_rise"].values[0][0] == pytest.approx(30.2 * (1 + 5 / 1000 + 0.72 / 100))


def test_merged_constraint_groups_write_the_larger():
    arc = two_groups("SI", "setup_rising", None, ["rise", "fall"], {"D": 0, "SE": 1}, {"D": 1, "SE": 1})
    job = FakeJob([arc], constraints=[0.2, 0.7])
    (found, timings), = job.constraint_timings([arc])
    assert [t.when for t in timings] == [None]
    assert timings[0].tables["rise_constraint"].values[0][0] == pytest.approx(0.7 + 0.05)


def test_constraint_groups_that_stay_apart_take_their_whens():
    arc = two_groups("SI", "setup_rising", None, ["rise", "fall"], {"D": 0, "SE": 1}, {"D": 1, "SE": 1})
    job = FakeJob([arc], constraints=[12.0, 9.0])
    (found, timings), = job.constraint_timings([arc])
    assert [t.when for t in timings] == [None, "!D & SE", "D & SE"]
    for edge in ("rise", "fall"):
        plain, first, second = (t.tables[f"{edge}_constraint"].values[0][0] for t in timings)
        assert (plain, first, second) == (pytest.approx(12.05), pytest.approx(12.05), pytest.approx(9.05))


def test_table_without_when_holds_the_larger_group_at_every_entry():
    # the first group is larger at the corners' sum, the second at the slow end of the related slew
    arc = two_groups("SE", "hold_rising", None, ["rise"], {"D": 1, "SI": 0}, {"D": 0, "SI": 1})
    job = FakeJob([arc], constraints=[10.0, 4.0])
    job.slopes = [-0.05, 0.0]
    (found, timings), = job.constraint_timings([arc])
    plain = timings[0].tables["rise_constraint"].values
    assert plain[0][0] == pytest.approx(10.0 - 0.25) and plain[-1][0] == pytest.approx(4.0)
    assert [t.when for t in timings] == [None, "!D & SI", "D & !SI"]


def test_worst_table_off_both_grids_in_both_orders():
    first = Table("t", [1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 9.0], [5.0, 6.0]])
    second = Table("t", [1.0, 3.0, 4.0], [10.0, 30.0], [[0.5, 7.0], [8.0, 1.0], [2.0, 4.0]])
    for tables in ([first, second], [second, first]):
        worst = worst_table(tables)
        assert worst.index_1 == [1.0, 2.0, 3.0, 4.0] and worst.index_2 == [10.0, 20.0, 30.0]
        # (2, 20) is a grid point of the first only (9.0), where the second is the mean of its corners (4.125)
        assert worst.values[1][1] == pytest.approx(9.0)
        # (2, 10) the first 3.0, the second halfway between 0.5 and 8.0
        assert worst.values[1][0] == pytest.approx(4.25)
        # (3, 30) is a grid point of the second (1.0) and past the first's last interval in index_2, where
        # the first runs on to 15.0 at index_1 2 and 7.0 at 4, so 11.0
        assert worst.values[2][2] == pytest.approx(11.0)


@pytest.mark.parametrize("tables", [[], [Table("a", [1.0], [1.0], [[1.0]]), Table("b", [1.0], [1.0], [[1.0]])]])
def test_garbled_worst_table_fails(tables):
    with pytest.raises(HeldaError):
        worst_table(tables)


def test_pin_energy_takes_the_leakage_of_the_state_after_the_edge():
    measured = {(("CLK", 1), ("QN", 0), ("SI", 1)): 300.0, (("CLK", 1), ("QN", 0), ("SI", 0)): 500.0}
    levels = {"CLK": 1, "QN": 0}
    assert leakage_after(measured, levels, "SI", "rise", "SI") == 300.0
    assert leakage_after(measured, levels, "SI", "fall", "SI") == 500.0
    with pytest.raises(HeldaError, match="no leakage was measured"):
        leakage_after(measured, {"CLK": 0, "QN": 0}, "SI", "rise", "SI")
