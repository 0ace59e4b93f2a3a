import argparse
import json
import shlex
import sys
from contextlib import ExitStack
from pathlib import Path

from helda import interrupt
from helda.buildlock import held
from helda.model import HeldaError


def _discover(args) -> int:
    from helda.recognition.arcs import discover, format_arcs
    from helda.solver.devices import stored_resistance
    from helda.netlist import Netlist, kit_paths, process_name
    from helda.recognition.recognise import describe, recognise

    process = process_name(args.process)
    kit = kit_paths(args.kit)
    netlist = Netlist(args.netlist or kit.netlist)
    resistance = stored_resistance(process, Path(args.build))

    solver_corner = None
    if args.screen:
        from helda.model import Corner

        solver_corner = Corner("screen", process, args.vdd, args.temp)

    # every cell is tried, and a refused one prints only its reason
    refused = []
    for cell in args.cells:
        name = cell
        try:
            circuit = netlist.read(cell)
            name = circuit.name
            behaviour = recognise(circuit, resistance)
            arcs = discover(behaviour)
            dropped, note = [], None
            if solver_corner is not None:
                from helda.solver.screen import screen
                from helda.solver.transient import SolverRunner

                # the solver's device tables are swept in ngspice the first time, which plain discovery never does
                solver = SolverRunner(circuit, process, kit.osdi, Path(args.build) / "devices")
                screened = screen(behaviour, arcs, solver, kit.model(process), solver_corner)
                arcs, dropped = screened.arcs, screened.dropped
                note = (f"  solver confirmed {screened.checked} transitions in {screened.runs} runs "
                        f"at {process}, {solver_corner.vdd:g} V, {solver_corner.temp:g} C")
        except HeldaError as error:
            # recognition errors open with the cell's own name, which the line already gives
            print(f"helda: refused {name}: {str(error).removeprefix(f'{name}: ')}", file=sys.stderr)
            refused.append(name)
            continue
        if note:
            print(note)
        print(describe(behaviour))
        print(format_arcs(arcs))
        for arc, why in dropped:
            print(f"  dropped {arc.pin} related_pin {arc.related_pin} {arc.timing_type}: {why}")

    if refused:
        raise HeldaError(f"{len(refused)} of {len(args.cells)} cells refused ({', '.join(refused)}) "
                         f"from {netlist.path}")
    return 0


def _characterise(args) -> int:
    from helda.characterise.flow import characterise
    from helda.config import load

    config = load(args.config)
    build = Path(args.build)
    names = [corner.name for corner in config.corners]
    if args.corner and args.corner not in names:
        raise HeldaError(f"{args.config} has no corner {args.corner} (its corners: {', '.join(names)})")
    with interrupt.deferred():
        characterise(config, build, workers=args.workers, only=args.corner)
    for corner in config.corners:
        if args.corner and corner.name != args.corner:
            continue
        summary = json.loads((build / "reports" / f"characterise_{corner.name}.json").read_text())
        print(f"{corner.name}: {summary['ngspice_runs']} ngspice runs of a cap of {config.max_runs} "
              f"with {summary['workers']} workers, {summary['time_points']} accepted time points")
        print(f"{corner.name}: {summary['reused_runs']} results reused from earlier commands "
              f"({build / 'reuse' / corner.name})")
    return 0


def _ci_budget(args) -> int:
    from helda.checks.cibudget import write_ci_budget

    path, record, cap = write_ci_budget(Path(args.log), Path(args.out), args.minutes)
    print(f"wrote {path}")
    print(f"wrote {record}")
    if not cap.fits:
        raise HeldaError(f"the {cap.cap} runs that fit within {args.minutes:g} minutes are fewer than the runs "
                         f"of {args.log} (see {path})")
    return 0


def _devices(args) -> int:
    from helda.config import load
    from helda.solver.devices import write_resistances
    from helda.netlist import kit_paths

    config = load(args.config)
    kit = kit_paths(config.kit)
    models = {c.process: kit.model(c.process) for c in config.corners}
    path = write_resistances(config.corners, models, kit.osdi, Path(args.build) / "devices",
                             shlex.join(["helda", "devices", args.config]))
    print(f"wrote {path}")
    return 0


def _compare(args) -> int:
    from helda.checks.compare import arcs_report, edge_text, solver_report
    from helda.config import load

    if args.subject and args.subject[0] == "solver":
        cells = args.subject[1:]
        if not cells:
            raise HeldaError("helda compare solver needs at least one cell")
        config = load(args.config or "config/ci_sample.toml")
        with interrupt.deferred():
            path, misses = solver_report(config, cells, Path(args.build),
                                         Path(args.out or "reports/solver_vs_ngspice.md"), workers=args.workers)
        print(f"wrote {path}")
        for row in misses:
            print(f"helda: solver misses {row.cell} {row.table} at ({row.x1:g}, {row.x2}) by {row.error:.2f} ps "
                  f"(bound {row.bound:.2f} ps)", file=sys.stderr)
        return 1 if misses else 0
    if len(args.subject) > 1:
        raise HeldaError(f"helda compare takes one configuration, not {' '.join(args.subject)}")
    config = load(args.subject[0] if args.subject else args.config or "config/ci_sample.toml")
    path, missing = arcs_report(config, Path(args.out or "reports/arcs_vs_kit.md"), Path(args.build))
    print(f"wrote {path}")
    for cell, edges in sorted(missing.items()):
        for edge in edges:
            print(f"helda: {cell}: the written library does not time the kit's edge {edge_text(edge)}",
                  file=sys.stderr)
    return 1 if missing else 0


def _bench(args) -> int:
    from helda.checks.bench import bench
    from helda.config import load

    with interrupt.deferred():
        results, path = bench(load(args.config), Path(args.build), workers=args.workers)
    for result in results:
        print(f"{result.cell}: solver {result.solver_seconds:.3f} s, ngspice {result.ngspice_seconds:.3f} s; "
              f"ngspice runs per constraint entry {result.with_solver.per_entry:.2f} with solver brackets, "
              f"{result.without_solver.per_entry:.2f} without")
    print(f"wrote {path}")
    return 0


def _paths(args) -> int:
    from helda.checks.paths import run_paths

    with interrupt.deferred():
        report = run_paths(Path(args.liberty), Path(args.build), workers=args.workers)
    print(f"wrote {report.path}")
    return 0


def _library_report(args) -> int:
    import datetime
    import subprocess

    from helda.checks.library_report import write_library_report

    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise HeldaError(f"the commit of the checkout is unknown: {done.stderr.strip() or 'git gave nothing'}")
    date = datetime.date.today().isoformat()
    path = write_library_report(Path(args.signoff), Path(args.summary), Path(args.out),
                                commit=done.stdout.strip(), date=date)
    print(f"wrote {path}")
    return 0


def _power(args) -> int:
    from helda.checks.design_power import design_power

    result = design_power(Path(args.liberty), Path(args.build))
    kit, helda = result.runs
    print(f"Sequential internal power: {helda.rows['Sequential'].internal:.4e} W with {args.liberty}, "
          f"{kit.rows['Sequential'].internal:.4e} W with the kit's library ({result.ratio:.3f} of it)")
    print(f"wrote {result.path}")
    return 0


def _verilog(args) -> int:
    from helda.writers.verilog import write_models

    for path in write_models(Path(args.liberty), Path(args.out), args.cells):
        print(f"wrote {path}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="helda", description="Liberty models of sequential cells from their transistors")
    commands = parser.add_subparsers(dest="command", required=True)

    discover = commands.add_parser("discover", help="print the recognised behaviour and arcs of cells; runs no ngspice")
    discover.add_argument("cells", nargs="+")
    discover.add_argument("--kit", default="asap7")
    discover.add_argument("--netlist", help="a SPICE or CDL file of the cells in the kit's dialect "
                                            "(default the kit's R netlist)")
    discover.add_argument("--process", default="TT")
    discover.add_argument("--screen", action="store_true",
                          help="confirm the transitions and arcs in the solver (sweeps device tables in ngspice once)")
    discover.add_argument("--vdd", type=float, default=0.70)
    discover.add_argument("--temp", type=float, default=25.0)
    discover.add_argument("--build", default="build")
    discover.set_defaults(run=_discover)

    characterise = commands.add_parser("characterise", help="characterise a configuration in ngspice and write Liberty")
    characterise.add_argument("config")
    characterise.add_argument("--build", default="build")
    characterise.add_argument("--workers", type=int)
    characterise.add_argument("--corner", help="only this corner")
    characterise.set_defaults(run=_characterise)

    devices = commands.add_parser("devices", help="measure the switch-level resistances and store them")
    devices.add_argument("config", nargs="?", default="config/asap7_seq_r.toml")
    devices.add_argument("--build", default="build")
    devices.set_defaults(run=_devices)

    compare = commands.add_parser("compare", help="write the arc list against the kit's and check that the written "
                                                  "tt library times every kit edge (compare [CONFIG]), or the "
                                                  "solver against ngspice (compare solver CELL...)")
    compare.add_argument("subject", nargs="*", help="a configuration, or solver followed by cells")
    compare.add_argument("--config", help="configuration of the solver comparison (default config/ci_sample.toml)")
    compare.add_argument("--build", default="build", help="build folder (the arc list reads its lib/tt/LIBRARY_tt.lib)")
    compare.add_argument("--workers", type=int)
    compare.add_argument("--out")
    compare.set_defaults(run=_compare)

    bench = commands.add_parser("bench", help="time the solver against ngspice and count runs per constraint "
                                              "entry with and without solver brackets")
    bench.add_argument("config", nargs="?", default="config/ci_sample.toml")
    bench.add_argument("--build", default="build")
    bench.add_argument("--workers", type=int)
    bench.set_defaults(run=_bench)

    paths = commands.add_parser("paths", help="time whole paths in OpenSTA and ngspice and compare them")
    paths.add_argument("liberty", nargs="?", default="build/lib/tt/helda_asap7_seq_rvt_tt.lib")
    paths.add_argument("--build", default="build")
    paths.add_argument("--workers", type=int)
    paths.set_defaults(run=_paths)

    power = commands.add_parser("power", help="gcd power in OpenSTA with the kit's sequential library and with a "
                                              "HELDA library")
    power.add_argument("liberty", nargs="?", default="samples/helda_asap7_seq_rvt_tt.lib")
    power.add_argument("--build", default="build")
    power.set_defaults(run=_power)

    library = commands.add_parser("library-report", help="record the last signoff run of the library in a report")
    library.add_argument("--signoff", default="build/signoff/helda_library/report.json")
    library.add_argument("--summary", default="build/library/reports/characterise_tt.json")
    library.add_argument("--out", default="reports/library.md")
    library.set_defaults(run=_library_report)

    budget = commands.add_parser("ci-budget", help="the run cap that keeps CI within a time limit and the time "
                                                   "points a run of its sample, from a .ci/run log")
    budget.add_argument("log")
    budget.add_argument("--minutes", type=float, default=45.0)
    budget.add_argument("--out", default="reports/ci_two_cores.md")
    budget.set_defaults(run=_ci_budget)

    verilog = commands.add_parser("verilog", help="write a Verilog model with a specify block for each cell of a library")
    verilog.add_argument("liberty")
    verilog.add_argument("--out", default="verilog")
    verilog.add_argument("--cell", dest="cells", action="append", help="only this cell; may be repeated")
    verilog.set_defaults(run=_verilog)

    args = parser.parse_args(argv)
    if getattr(args, "workers", None) is not None and args.workers < 1:
        parser.error(f"--workers must be a positive count, not {args.workers}")
    command = shlex.join(["helda", *(sys.argv[1:] if argv is None else argv)])

    with interrupt.installed():
        try:
            with ExitStack() as stack:
                if holds_build(args):
                    note = stack.enter_context(held(Path(args.build), command))
                    if note:
                        print(f"helda: note: {note}", file=sys.stderr)
                return args.run(args)
        except interrupt.Interrupted as stop:
            print(f"helda: stopped by {stop}: {stopped(command)}", file=sys.stderr)
            return stop.status
        except (HeldaError, OSError) as error:
            if interrupt.caught() is not None:
                print(f"helda: stopped by {interrupt.name()}: {stopped(command)}", file=sys.stderr)
                return 128 + interrupt.caught()
            print(f"helda: error: {error}", file=sys.stderr)
            return 1


def holds_build(args) -> bool:
    """Commands that write into the build folder, which one command at a time may hold."""
    if args.command in ("characterise", "devices", "bench", "paths", "power"):
        return True
    if args.command == "compare":
        return bool(args.subject) and args.subject[0] == "solver"
    return args.command == "discover" and args.screen


def plural(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def stopped(command: str) -> str:
    runners = interrupt.runners()
    stopped_runs = sum(runner.stopped_runs for runner in runners)
    kept = sum(runner.stored for runner in runners)
    stores = sorted({str(runner.store.folder) for runner in runners if runner.store is not None})
    text = (f"{command}; {plural(stopped_runs, 'ngspice run')} in flight killed and recorded as stopped, "
            "no queued run started")
    if stores:
        text += f", {plural(kept, 'run')} finished by this command kept in {', '.join(stores)}"
    written = interrupt.written()
    if written:
        return text + f"; written before the signal: {', '.join(written)}"
    return text + "; no library or report written"


if __name__ == "__main__":
    sys.exit(main())
