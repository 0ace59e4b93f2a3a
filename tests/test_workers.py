import dataclasses
import json
from pathlib import Path

from helda import kit as kitlib
from helda.characterise.flow import Budget, CellJob
from helda.config import load
from helda.netlist import kit_paths, read_cells
from helda.recognition.arcs import discover
from helda.recognition.recognise import recognise
from helda.solver.devices import switch_resistance
from helda.spice.runner import Runner

CONFIG = Path(__file__).parent / "cases" / "workers" / "dhl.toml"


def delay_table(tmp_path: Path, workers: int) -> str:
    config = load(CONFIG)
    corner = config.corners[0]
    kit = kit_paths(config.kit)
    header = kitlib.read_header(kit.liberty(corner.process))
    model_file = kit.model(corner.process)
    resistance = switch_resistance(corner, model_file, kit.osdi, tmp_path / "devices")
    circuit = read_cells(config.netlist_file(kit), config.cells)[config.cells[0]]
    behaviour = recognise(circuit, resistance)
    arc = next(a for a in discover(behaviour) if (a.pin, a.related_pin, a.timing_type) == ("Q", "D", "combinational"))
    arc = dataclasses.replace(arc, sequences={"rise": arc.sequences["rise"]})

    # no reuse store, so that every value of both commands comes from its own ngspice run
    runner = Runner(tmp_path / f"runs_{workers}", kit.osdi, workers=workers)
    job = CellJob(circuit, behaviour, [arc], corner, model_file, header, runner, Budget(runner, config.max_runs),
                  config.seed, config.unseen_per_table, config.refine, workers)
    tables = job.delay_tables(arc)
    records = sorted(job.tables, key=lambda record: record.name)
    return json.dumps({"tables": {name: dataclasses.asdict(table) for name, table in sorted(tables.items())},
                       "records": [(r.name, r.index_1, r.index_2, r.values, r.added_1, r.added_2, r.unseen)
                                   for r in records]})


def test_one_table_is_the_same_with_one_worker_and_with_three(tmp_path):
    one = delay_table(tmp_path, 1)
    three = delay_table(tmp_path, 3)
    assert '"cell_rise"' in one and '"rise_transition"' in one
    assert one == three
