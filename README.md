# HELDA

HELDA reads the transistor netlist of a flip-flop, latch or clock gate, finds what the cell stores and which timing arcs its pins have, characterises those arcs in ngspice and writes Liberty that OpenSTA and Yosys read. The library holds DFFHQNx1, DHLx1, DLLx1, ICGx1 and SDFHx1 of the ASAP7 R flavour at the tt corner (TT models, 0.70 V, 25 °C), and the CI sample holds the first two. The design is in `doc/` and the open items are in `signoff/pending`.

## Set-up on a fresh machine

Run the main job, the CI sample (DFFHQNx1 and DHLx1 at tt, written to `build/lib/tt/`):

    make sample

Pass the tests (this builds the sample first when it is missing, because several tests read it):

    make test

Both commands create `.venv` and install the package with its pinned dependencies from PyPI.

HELDA also installs on its own with `pip install .` from the checkout, or from a wheel, and then runs from any folder, because its deck templates, Tcl scripts, check designs and switch-resistance table are package data.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` |
| OpenSTA (`sta`) | reading the written Liberty, timed paths |
| Yosys | reading the written Liberty |
| `signoff` | the project's sign-off: `signoff run signoff/helda_ci.toml` on the CI sample and `signoff run signoff/helda_library.toml` on the library |
| the ASAP7 kit in `$PDK_ROOT/asap7` and ORFS in `$FLOW_HOME` | netlists, models, the Liberty header and LEF sizes |

`signoff` judges every written library. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` leaves the items of `signoff/pending` open, and no release is cut while that list holds a row.

## Commands

| command | what it does |
|---|---|
| `helda discover [--netlist FILE] CELL...` | prints the recognised behaviour and arcs of cells from the kit's R netlist or FILE; runs no ngspice and reads no Liberty, and exits 1 if any cell is refused |
| `helda discover --screen CELL...` | the same, with every transition and arc confirmed by the fast transient solver (sweeps the device tables in ngspice the first time) |
| `helda characterise config/NAME.toml` | characterises every cell at every corner of a configuration, writes `build/lib/CORNER/*.lib` and `build/reports/` |
| `helda compare [config]` | writes `reports/arcs_vs_kit.md` |
| `helda compare solver CELL...` | the solver against ngspice on every arc of the cells, after `helda characterise`; writes `reports/solver_vs_ngspice.md` and fails on a miss |
| `helda devices [config]` | measures the switch-level on-resistances and writes `build/devices/switch_resistance.json`, which commands with that build folder prefer over the packaged table; `make devices` copies it into `helda/solver/` |
| `make samples` | copies the tt library of the sample to `samples/` and renews `reports/budget.md` |
| `helda ci-budget LOG` | reads the part times, run count and accepted ngspice time points of a `.ci/run` log taken on two cores and writes the run cap that keeps CI within 45 minutes (`reports/ci_two_cores.md`, which `make samples` appends to `reports/budget.md`), with the time points per run in `reports/ci_two_cores.json`, which a test holds later samples to within 10% |
| `make bench` | times the solver against ngspice and counts ngspice runs per constraint entry with and without solver brackets in `build/bench/`. Its report names the commit and date of the run and is copied to `reports/bench.md`, which `make samples` appends to `reports/budget.md` |
| `make library` | every built cell of `config/asap7_seq_r.toml` at tt into `build/library/lib/tt/` (`LIBRARY_CORNER=NAME` for another corner) |
| `make library-signoff` | `signoff run signoff/helda_library.toml` on that library, then `helda library-report`, which records the run's date, commit, checks and median error against the kit in `reports/library.md` |
| `make library-reports` | copies the library to `samples/library/`, renews `reports/accuracy.md`, `reports/paths.md`, `reports/arcs_vs_kit.md` and `reports/solver_vs_ngspice.md` from it and writes the Verilog models of DLLx1, ICGx1 and SDFHx1 |
| `helda power [LIBERTY]`, `make power` | synthesises the ORFS design gcd with every flip-flop on DFFHQNx1 and compares its `report_power` in OpenSTA with the kit's sequential library and with a HELDA library (default `samples/`); `make power` copies the report to `reports/power.md` |
