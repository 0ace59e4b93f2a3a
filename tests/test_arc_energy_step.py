"""The internal energy of an output arc against the same deck at a step where the energy has converged.

The written energy is supply energy over the edge, less leakage over the window, less the load's C V
squared where the output rises (the manual's characterisation table, internal power of an arc). Each
cell's arc is run at one entry, 40 ps and 5.76 fF, from the project's own delay deck twice: at the
characterisation step and with every largest step at 0.25 ps. The bound is the 5% of the statement of
work. ICGx1's GCLK rise is the smallest remainder after C V squared of these arcs (about 0.08 fJ after
2.8 fJ), so it is the one that a coarse step misses most.
"""
import dataclasses
from pathlib import Path

import pytest

from helda import kit as kitlib
from helda.characterise.flow import Budget, CellJob
from helda.config import load
from helda.netlist import kit_paths, read_cells
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import stored_resistance
from helda.spice import runner as runnerlib
from helda.spice.measure import internal_energy
from helda.spice.runner import Runner, max_steps

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "asap7_seq_r.toml"
LIBRARY = ROOT / "samples" / "library" / "helda_asap7_seq_rvt_tt.lib"
SLEW, LOAD = 40.0, 5.76
CONVERGED_STEPS_PS = (0.25,)
TOLERANCE = 0.05

# cell, output, related pin, timing type, edge of the output, and whether the written table is compared
ARCS = [
    ("ICGx1", "GCLK", "CLK", "combinational", "rise", True),
    ("DFFHQNx1", "QN", "CLK", "rising_edge", "fall", True),
    ("DHLx1", "Q", "CLK", "rising_edge", "rise", True),
    ("DLLx1", "Q", "CLK", "falling_edge", "fall", True),
    # SDFHx1's CLK to QN groups are merged on the slowest, which a run of one group does not name
    ("SDFHx1", "QN", "CLK", "rising_edge", "fall", False),
]


def written_entry(cell: str, output: str, related: str, edge: str) -> tuple[float, float]:
    """The written internal energy (fJ) of the arc at (SLEW, LOAD) in the table without when, and the
    cell's leakage without when (pW)."""
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing")
    group, _ = kitlib.read_cell(LIBRARY, cell)
    pins = [p for p in group.get_groups("pin") if str(p.args[0]) == output]
    tables = [power.get_groups(f"{edge}_power")[0] for power in pins[0].get_groups("internal_power")
              if power.get_attributes("related_pin") and not power.get_attributes("when")
              and str(power.get_attributes("related_pin")[0]).strip('"') == related]
    assert len(tables) == 1, f"{len(tables)} {edge}_power tables of {cell} {output} from {related} without when"
    index_1 = [float(v) for v in tables[0].get_array("index_1").flatten()]
    index_2 = [float(v) for v in tables[0].get_array("index_2").flatten()]
    values = tables[0].get_array("values")
    leakage = [float(str(g.get_attributes("value")[0])) for g in group.get_groups("leakage_power")
               if not g.get_attributes("when")]
    assert len(leakage) == 1
    return float(values[index_1.index(SLEW)][index_2.index(LOAD)]), leakage[0]


def energy(tmp_path: Path, cell: str, output: str, related: str, timing_type: str, edge: str, leakage_pw: float,
           monkeypatch, steps=None) -> float:
    """Internal energy (fJ) of the arc at (SLEW, LOAD) from the flow's delay run of its first group, at the
    characterisation step or, with steps, at those largest steps."""
    config = load(CONFIG)
    corner = config.corners[0]
    kit = kit_paths(config.kit)
    header = kitlib.read_header(kit.liberty(corner.process))
    circuit = read_cells(config.netlist_file(kit), [cell])[cell]
    behaviour = recognise(circuit, stored_resistance(corner.process))
    arc = next(a for a in discover(behaviour)
               if (a.pin, a.related_pin, a.timing_type) == (output, related, timing_type))
    arc = dataclasses.replace(arc, sequences={edge: arc.sequences[edge]})
    if steps is not None:
        monkeypatch.setitem(runnerlib.KIND_STEPS_PS, "delay", steps)
    folder = tmp_path / ("converged" if steps is not None else "characterised")
    runner = Runner(folder, kit.osdi, workers=1)
    job = CellJob(circuit, behaviour, [arc], corner, kit.model(corner.process), header, runner,
                  Budget(runner, 10), config.seed, 0, False, 1)
    point = job.delay_point(arc, edge, SLEW, LOAD, group=0)
    return internal_energy(point["energy"], leakage_pw, point["window"], LOAD, corner.vdd, edge)


def test_the_converged_step_is_finer_than_the_characterisation_step():
    assert max(CONVERGED_STEPS_PS) * 4 <= max_steps("delay")[0]


@pytest.mark.parametrize("cell, output, related, timing_type, edge, compared", ARCS, ids=[a[0] for a in ARCS])
def test_arc_energy_is_written_at_a_converged_step(tmp_path, monkeypatch, cell, output, related, timing_type,
                                                 edge, compared):
    name = f"{cell}_ASAP7_75t_R"
    written, leakage = written_entry(name, output, related, edge)
    characterised = energy(tmp_path, name, output, related, timing_type, edge, leakage, monkeypatch)
    converged = energy(tmp_path, name, output, related, timing_type, edge, leakage, monkeypatch,
                       CONVERGED_STEPS_PS)
    assert converged > 0, f"{name} {related} to {output} {edge}: internal energy {converged:.4f} fJ"
    step = abs(characterised - converged) / converged
    assert step <= TOLERANCE, (f"{name} {related} to {output} {edge}: {characterised:.4f} fJ at the "
                               f"characterisation step against {converged:.4f} fJ at 0.25 ps")
    if compared:
        error = abs(written - converged) / converged
        assert error <= TOLERANCE, (f"{name} {related} to {output} {edge}: written {written:.4f} fJ against "
                                    f"{converged:.4f} fJ at 0.25 ps ({100 * error:.1f}%)")
