HELDA reference manual
======================

HELDA reads the SPICE netlist of a sequential standard cell, recognises what it stores and how its pins act on it, finds the timing arcs and the input sequences that sensitise them, measures every arc in ngspice, and writes a Liberty library per corner. This release covers DFFHQNx1, DHLx1, DLLx1, ICGx1 and SDFHx1 of the ASAP7 R flavour at the tt corner, of which the CI sample holds the first two. Everything the architecture names and this release lacks is listed in ``signoff/pending``.

Flow
----

.. list-table::
   :header-rows: 1

   * - step
     - module
     - result
   * - read
     - ``helda/netlist.py``
     - a ``Circuit``: devices on logical nets (parasitic resistors shorted), ground and coupling capacitance, and the ngspice view of the cell (device names with an ``N`` prefix, no ``W``)
   * - recognise
     - ``helda/recognition/switch.py``, ``helda/recognition/recognise.py``
     - storage loops, the reachable state machine, the ``ff`` or ``latch`` group and each output's function
   * - discover
     - ``helda/recognition/arcs.py``
     - arcs with ``related_pin``, ``timing_type``, ``timing_sense`` and a sensitising sequence per edge
   * - screen
     - ``helda/solver/transient.py``, ``helda/solver/devices.py``, ``helda/solver/screen.py``
     - every transition that a sequence relies on confirmed by the fast transient solver, arcs whose output does not move dropped, and the first bracket of each constraint search
   * - characterise
     - ``helda/characterise/``
     - delay, slew, constraint, pulse-width, capacitance, leakage and internal-power tables from ngspice
   * - write
     - ``helda/writers/liberty.py``
     - ``build/lib/CORNER/helda_asap7_seq_rvt_CORNER.lib``
   * - compare
     - ``helda/checks/compare.py``, ``helda/checks/paths.py``
     - ``reports/arcs_vs_kit.md``, ``reports/solver_vs_ngspice.md`` and the timed-path check

Package layers
--------------

The package is layered in the order of the flow, with layer 1 at the bottom. A module imports only from its own layer and the lower-numbered ones, and ``helda/cli.py`` alone imports from every layer. ``tests/test_layers.py`` walks the imports of every module with ``ast`` and fails on an import from a higher layer, on a module that does not parse and on a module that no layer holds.

.. list-table::
   :header-rows: 1

   * - layer
     - package
     - modules
   * - 1
     - ``helda/``
     - ``model`` (with the Liberty name pattern), ``files``, ``interp``, ``netlist``, ``kit``, ``config``, ``buildlock``, ``interrupt``
   * - 2
     - ``helda/recognition/``
     - ``switch``, ``logic``, ``recognise``, ``arcs``
   * - 3
     - ``helda/spice/``
     - ``deck`` and the deck templates in ``decks/``, ``runner`` (the run pool, its reuse store and ledger), ``measure``
   * - 4
     - ``helda/solver/``
     - ``devices`` (device tables and switch resistances), ``transient``, ``screen``, and the packaged ``switch_resistance.json``
   * - 5
     - ``helda/writers/``
     - ``liberty``, ``verilog``
   * - 6
     - ``helda/characterise/``
     - ``flow``, ``constraint``, ``refine``, ``report``, ``progress``
   * - 7
     - ``helda/checks/``
     - ``compare``, ``paths``, ``mapping``, ``bench``, ``cibudget``, ``pending``, ``design_power``, with the Tcl scripts in ``tcl/`` and the designs in ``designs/``
   * - 8
     - ``helda/studies/``
     - none yet (the studies are listed in ``signoff/pending``)
   * - 9
     - ``helda/cli.py``
     - the command line

Installation
------------

HELDA installs with pip from the checkout (``pip install .``) or from a wheel built there (``pip wheel --no-deps .``). The deck templates, the Tcl scripts, the designs that ``helda paths``, the mapping check and ``helda power`` read, and the switch-resistance table are package data, read through ``importlib.resources``, so an installed HELDA runs from any folder and needs no checkout. A package file missing from an install stops the command with ``package file NAME of PACKAGE is missing from the install``. ``helda devices`` writes its table to ``BUILD/devices/switch_resistance.json``, which commands with that build folder prefer over the packaged one, and ``make devices`` copies it into ``helda/solver/`` for a commit. Paths in reports are shown relative to the working folder.

``tests/test_wheel.py`` builds the wheel from a copy of the sources, installs it with its dependencies into a fresh virtual environment outside the checkout, and starts from an empty folder each command that reads package data: ``helda discover DFFHQNx1`` (whose output must equal the checkout's), the one-table configuration ``tests/cases/wheel/one_table.toml``, and ``helda paths`` and ``helda power`` on the committed sample library. A copy of the install with one deck template removed must fail with that file named.

Recognition
-----------

Each channel-connected component is solved as a resistive divider. A conducting device is a resistance of ``r / nfin``, with ``r`` per device type taken from one ngspice point per corner (``build/devices/switch_resistance.json`` where ``helda devices`` has written one, else the packaged ``helda/solver/switch_resistance.json``, which ``make devices`` renews). A node reads 0 below 40% of the supply, 1 above 60% and X between. Components whose nets follow one input pin alone (the clock inverters) are updated with that pin before the rest settle. After a vector settles, every node that no conducting path drives is set to X and the cell is settled again, so a node held only by charge is not taken for storage. The settle loop runs at most four times the number of components, and a vector that does not settle is an error.

Storage loops are the cycles of the graph from each gate to the nets its channel reaches, with series stacks folded. The state machine is explored from power-up (all inputs low, every net X) by toggling one input at a time. A loop that changes only in transitions ending with the clock at one level and never while the clock stays there is an edge-triggered slave. Two loops of opposite levels of one clock make a flip-flop, and one loop that follows data while the clock holds one level makes a latch. ``next_state`` and ``data_in`` are the truth tables of the values captured over the other inputs, written as minimal sums of products (``helda/recognition/logic.py``).

Clock gates
~~~~~~~~~~~

A cell whose only output is a function of one storage loop and one input together is a clock gate. The loop must be a latch opened by that input (the clock) and closed at its other level, the output must be the clock ANDed with the stored value, and no other loop may exist, or the cell is refused with the form found. A latch transparent while the clock is low under an AND is ``latch_posedge``. The enable pins are the support of the latch's ``data_in``. One of two enable pins must be named as a test pin (``SE``, ``TE``, ``SCE`` or ``TEST``), which makes the cell ``latch_posedge_precontrol``. Two enables that no name tells apart are an error.

The cell is written with ``clock_gating_integrated_cell``, a ``statetable`` over the clock and the enables with the internal node ``IQ``, the internal pin ``IQ`` (``internal_node``), ``clock_gate_enable_pin``, ``clock_gate_test_pin``, ``clock_gate_clock_pin`` with ``clock : true``, and ``clock_gate_out_pin`` with ``state_function : "CLK & IQ"``. The statetable rows come from the state machine. A vector at which every known state has the same ``IQ`` sets it (``L`` or ``H``), and a vector at which ``IQ`` takes both values and some edge keeps it is ``N``. Rows that differ in one input and agree on the next state are merged into ``-``. ICGx1 gives::

    statetable ("CLK ENA SE", "IQ")
      L L L : - : L
      L L H : - : H
      L H - : - : H
      H - - : - : N

Netlists
~~~~~~~~

The kit's R netlist (``asap7sc7p5t_28_R.sp``) is read unless ``helda discover --netlist FILE`` or a ``netlist`` key in a configuration names another file. A relative ``netlist`` path is taken from the folder of the configuration. Any SPICE file in the kit's dialect is read, with or without ``PM_`` parasitic networks, so the kit's CDL (``asap7sc7p5t_28_R.cdl``) gives the same cells without parasitics. Device positions (``$X``, ``$Y``) are kept where the file has them and are left empty otherwise. A cell is found by its full name or by the name without ``_ASAP7_75t_R``.

Refusals
~~~~~~~~

A cell that this release cannot build is refused with its cause, and nothing of it is printed on standard output. ``helda discover`` tries every cell it is given, prints a line ``helda: refused CELL: REASON`` on standard error for each refused cell and exits with status 1 if any cell was refused. An error in the file itself (a missing netlist, a ``.subckt`` that the file ends before its ``.ends``, an unknown process or kit) stops the command before any cell is read. Every message names the netlist file.

.. list-table::
   :header-rows: 1

   * - cause
     - what is found
     - message
   * - undriven gate net
     - a device gate on a net that no pin, supply or device drain or source reaches
     - the net and every device on it
   * - clock gate of another form
     - a gated output whose latch is not opened by the gating input, that is not the clock ANDed with a latch closed while the clock is high, or beside a second loop
     - ``unsupported structure: a clock gate ...``, with the output, the input and the loop
   * - asynchronous pins
     - a loop that no single clock level explains, held at one value by a pin at one level while another pin toggles, and taking both values at the other level of that pin
     - ``unsupported structure: asynchronous pins``, with each pin, its level and the value it sets
   * - overlapping switching-path groups
     - an arc edge whose switching-path groups share some side-input vectors but not all, so that no ``when`` tells them apart
     - ``unsupported structure: overlapping switching-path groups``, with the arc and the number of groups
   * - more than one output
     - two or more output pins
     - ``unsupported structure: more than one output``
   * - charge storage
     - a known state whose loop goes to X after one input edge
     - the loop, the pin and the input vector

A loop that changes in transitions that no clock level explains and that no pin forces is reported with the number of such transitions. A loop that never changes is reported as never written from the inputs.

Arcs
----

A delay arc exists where one input edge from a known state moves an output. The clock of a flip-flop or latch gives ``rising_edge`` or ``falling_edge``, any other pin ``combinational``. The sense follows from the directions seen. The sensitising sequence of a flip-flop is the shortest path of single-pin edges from power-up to the source state, then the timed edge. Data pins in the support of ``next_state`` get setup and hold against the capture edge of a flip-flop or the closing edge of a latch, for the data rising (``rise_constraint``) and falling (``fall_constraint``). The clock gets ``min_pulse_width`` for every level whose pulse can change the output; each pulse is judged on the output edge it causes, and the table holds the worst over every state the pulse can change.

Side-input groups
~~~~~~~~~~~~~~~~~

The side-input vectors of a delay arc edge are grouped by the devices that conduct after the edge in every channel-connected component whose nets moved. A constraint arc takes every vector of the other data pins in which the constrained pin decides the stored value, grouped by the devices that the pin's own rise and fall turn on. SDFHx1 (``next_state`` ``(D & !SE) | (SE & SI)``) has four groups on each edge of CLK to QN, one per vector of D, SE and SI, and two on each of its setups and holds: SE low with SI low or high for D, SE high with D low or high for SI, and D and SI apart for SE, which is therefore judged storing either level. Each group gets the shortest sequence to one of its states.

Every group is run in ngspice at the four corner entries of its table (the first and last index of each axis). A delay arc's groups merge when each lies within 2% of the slowest at every corner. Constraint groups merge when each lies within 2% of the largest, or 1 ps where that is more, because constraints lie near zero. Where the solver is used it runs the delay groups at the same corners first and its proposal is recorded beside the ngspice verdict, which alone decides. Merged groups are written as one timing group without ``when``, filled with the sequence of the slowest (largest) group. Where an edge's groups stay apart, each group is characterised in full and written as its own timing group whose ``when`` is the minimal sum of products of its vectors, with the same ``sdf_cond``, and the group without ``when`` holds the largest value of the groups at every entry, as Liberty readers expect. The group that is largest at the corner entries need not be largest everywhere: SE's hold rise of SDFHx1 with D low and SI high lies 2 ps above the other group at a CLK slew of 5 ps and an SE slew of 80 ps, and signoff found the cell failing there when the table held the group chosen at the corners. A constraint arc with one edge apart is split on both edges, so each ``when`` group holds a rise and a fall constraint. Groups whose vectors are all the same can only merge, and a spread above the margin is then a miss. The accuracy report lists every group's values at the corners with the verdict.

A flip-flop sequence captures in a clock pulse before its tested edge, so its keeper is written before it is tested. A latch or clock gate has no such pulse, and after power-up the internal nodes of its keeper still hold the charge that ``uic`` gave them, which favours capturing a 0 (DHLx1's D-fall setup at 20 ps slews read 13.52 ps from power-up, and the library of ``make library`` at 7f00e75 holds 14.08 ps after a closing phase that stores 1). Every sequence of a latch or clock gate (setup, hold, pulse width, delay, internal power and pin capacitance) therefore begins with a full clock cycle: the clock opens the latch where power-up left it closed, the data pins move to the levels nearest the tested state that store the chosen value, and the clock closes it. The latch opens before the data moves, because data that moved into a DHLx1 still closed from power-up made ngspice take up to 15 times longer over the rest of the deck for the same delay. The shortest path from there to the source state follows. The closing phase stores the opposite of the value that the tested closing edge must leave, which is the old value for a setup and the late data's value for a hold, so every check starts from its weak state. For a delay arc or a pulse width it stores the value that the tested edge replaces, and for an input pin's capacitance and energy the value that the state holds. ``check_start`` in ``helda/recognition/arcs.py`` replays each sequence on the state machine and stops recognition when no closing phase precedes the tested edge or the first one stores another value.

A clock gate's output is ``combinational`` and ``positive_unate`` from the clock, with both edges. Its fall has two switching-path groups, the enabled fall and the fall with every enable low, where the opening latch loads 0 as the clock falls. Both groups are merged or split as every side-input group is (see Side-input groups).

The enables get ``setup_rising`` and ``hold_rising`` against the clock, the edge that closes the latch, with the other enable held low, the only state in which each reaches the latch. For ENA falling before CLK rises ICGx1 takes the sequence ``ENA+ CLK+ CLK- ENA- CLK+``, whose first closing edge stores the enabled state that the setup must replace. The clock gets ``min_pulse_width`` for a high pulse, which the enabled gate passes on to its output, and for a low pulse, which either loads a new value into the latch or is passed on while the gate stays enabled. The table of each level holds the worst over those sequences.

Fast transient solver
---------------------

The solver integrates the recognised cell on tables of its own devices. ``helda/solver/devices.py`` sweeps each device that a cell uses (model, fin count and length) in ngspice once per process corner and temperature with ``helda/spice/decks/device_table.sp``. The drain current and the gate, drain and source charges (the BSIM-CMG ``qg``, ``qd`` and ``qs`` of the OSDI model) are taken on a 10 mV grid, with the gate-source voltage from -1.0 V to 1.0 V and the drain-source voltage from 0 to 1.0 V. PMOS tables are stored with both voltages and every value multiplied by -1, so one table form serves both types, and a device whose drain lies below its source is read with the two swapped. The tables are cached in ``build/devices/`` under the checksum of the model file, the process, the temperature, the device, the fin count and the length. The sweeps keep their own ledger in ``build/devices/runs/`` and are not counted against a configuration's run cap (six sweeps serve both sample cells at one corner). The bulk is tied to the source in the sweep, while the cell ties it to the rail, so a stacked device has no body effect in the solver.

The circuit is the recognised netlist with the parasitic resistors shorted, the ground capacitance of each logical net, the coupling capacitors and the output load. Every node starts at 0 V, as ngspice does with ``uic`` and no ``.ic``, and the first step and the step after every corner of a source are backward Euler. Every other step is trapezoidal on the node charges, with the step taken from a local truncation error of at most 1 mV against a quadratic predictor, between 0.1 ps and 5 ps, and landing on every corner of the sources. Newton takes at most 20 iterations a step, moves no node by more than 0.2 V an iteration and stops when the largest move is below 10 uV. A step that does not converge is halved, at most six times, and then the run fails with the time named.

The solver reads the same deck text that ngspice runs: the ``pwl`` sources, the load, ``.temp``, ``.param vdd``, the end of ``.tran`` and the ``.meas`` statements of ``helda/spice/measure.py`` (``trig``/``targ``, ``when`` with ``cross=last``, ``find at``, ``max`` and ``min``). Any other statement stops it. A run is done, did not switch or is an error by the same rules as an ngspice run.

The solver has three uses. During ``helda characterise`` (and ``helda discover --screen``) every sensitising sequence of every arc is run once at 20 ps and 2.88 fF, and after each step the value of every storage loop and output, read just before the next step, must be the one the switch-level model reached, or recognition fails with the pin, the level and the input vector named. A delay arc whose output does not move at the timed edge is dropped and listed in the budget report. The first entry of every constraint and pulse-width table is then bracketed by the solver: a coarse bisection in the solver to 1.6 ps, widened by 3 ps on each side, whose two ends are run in ngspice and must give opposite outcomes before the search (the bracket is doubled at most four times otherwise). The other entries take their bracket from the entries already found in ngspice. Final values always come from ngspice. A configuration with ``solver = false`` under ``[characterise]`` skips the screening and brackets each first entry by a coarse bisection in ngspice instead. The third use, the first bracket of the inversion search, waits for the inversion study.

``helda compare solver CELL...`` runs each delay arc of the cells at the four corner entries and the middle entry of its table in both ngspice and the solver, from one deck text, and searches each setup and hold entry there, and each pulse width at the first, middle and last entry of its one axis, in the solver alone against the value that ngspice found in the last ``helda characterise`` (``build/reports/characterise_CORNER.json``). Delays and slews must agree within 5% or 2 ps, whichever is larger, and setup, hold and pulse width within 3 ps. The command writes ``reports/solver_vs_ngspice.md`` and exits non-zero on any miss. ``helda bench`` (``make bench``) times one solver run against one ngspice run of the same deck for each cell and fills every constraint table twice, once with solver brackets and once with a coarse bisection in ngspice, to count ngspice runs per entry. It writes ``build/bench/bench.md``, which ``make bench`` copies to the committed ``reports/bench.md`` with the commit and date of the run and ``make samples`` appends to ``reports/budget.md``. The median run time per deck kind is reported there and sets neither the run guard nor a largest step.

Configurations
--------------

A configuration is a TOML file (``config/ci_sample.toml``, ``config/asap7_seq_r.toml``). A key that is not in the table below, at the top, in a ``[[corner]]`` table or under ``[characterise]``, stops the command with the key named.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``kit``, ``library``, ``cells``
     - the kit (``asap7``), the library name and the cells, by full name or without ``_ASAP7_75t_R``
   * - ``netlist``
     - the netlist to read instead of the kit's R netlist, relative to the configuration's folder
   * - ``[[corner]]`` ``name``, ``process``, ``vdd``, ``temp``
     - one corner: its name, the kit model card (``TT``, ``FF`` or ``SS``), supply in volts and temperature in degrees Celsius
   * - ``[[corner]]`` ``kit_table``
     - ``false`` where the kit ships no Liberty at this point (default ``true``)
   * - ``[characterise]`` ``workers``, ``seed``, ``unseen_per_table``, ``max_runs``, ``refine``, ``solver``
     - ngspice runs at a time, the seed of the unseen points, unseen points per table, the cap of ngspice runs, middle refinement on or off, solver screening and brackets on or off
   * - ``[characterise]`` ``arcs``
     - only these arcs are characterised, each given as ``PIN RELATED_PIN TIMING_TYPE`` with an optional ``rise`` or ``fall`` for one output or constrained edge (for example ``"Q D combinational rise"``)

The ``arcs`` key serves debugging and the install test. Capacitance, leakage and input-pin power are still measured, so each cell stays a complete Liberty cell, but the library lacks every arc that the key leaves out. Its header comment and both characterisation reports say so and list the kept arcs. An entry that matches no discovered (and, with the solver on, screened) arc of any cell stops the command before its first run, and so does a repeated or garbled entry.

Characterisation
----------------

Every run is a deck from ``helda/spice/decks/`` in its own folder under ``build/runs/CORNER/``, with ``num_threads=1`` and a 5 ps largest step. A delay run takes 1 ps, because the internal energy of an arc, integrated from the same run, is a small remainder after the load's C V squared: ICGx1's GCLK rise at 40 ps and 5.76 fF took 0.1093 fJ at 5 ps against 0.0818 fJ at 0.25 ps, and at the five cells' points tried a 1 ps step lay within 0.8% of 0.5 ps (``tests/test_arc_energy_step.py``). An input pin's energy takes 2 ps, because its supply charge moved by up to 3% between a 5 ps and a 2 ps step. A run that ngspice stops with ``Timestep too small`` is rerun at 4 ps and then 3 ps (0.75 ps and 0.5 ps for a delay run, 1.5 ps and 1 ps for an input pin's energy), each rerun counted in the ledger, and is an error after that. A result never depends on wall time, so a run that is merely slow is waited for. Every run has a wall guard of 15 minutes, which only stops a hung run. Such a run is an error that names its folder, records no value and starts no rerun. A run is done when every value asked for was measured, did not switch when its output ended within 10% of the rail it started from, and is an error otherwise. An error stops ``helda characterise`` with the run folder named.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay, slew
     - 50% of the timed input to 50% of the output, and the output's 10% to 90% time, on a straight input ramp whose 10% to 90% time is the index slew
   * - grids
     - the kit header's ``delay_template_7x7``, ``constraint_template_7x7`` and ``mpw_constraint_template_7x7``; a delay or slew table whose interpolated geometric middle misses ngspice by more than 5% or 2 ps gains that middle, at most three points per axis
   * - setup, hold
     - the least offset at which the stored value and output end within 10% of the right rail, no standing output moves by more than 10% of the swing, the exercised edge is pushed out by at most 10% over a relaxed offset of 600 ps, and (flip-flops) the output crosses 50% only once; 0.1 ps resolution, output load 0.72 fF
   * - clock-gate enable setup
     - the least offset before the clock edge that closes the latch at which the gated clock ends within 10% of its rail, the clock-to-gated-clock edge is pushed out by at most 10% where the gate ends enabled, and the gated clock stays within 10% of the swing from ground where it ends disabled. Only the gated clock is judged, because a latch that is still resolving at the clock edge but resolves correctly gives a correct gated clock, and one that resolves wrongly shows as a gated-clock pulse
   * - clock-gate enable hold
     - the rules of the enable setup, and the latch's stored node (the output of the latch's inverter, net 8 of the kit's ICGx1 netlist, on the gates of M5 and M18) moves by at most 10% of the swing toward the other rail from the 50% point of the clock edge to the end of the window, because the AND hides a disturbed latch while the clock is high (coupling past its own rail at the clock edge is no loss of state and is not counted)
   * - pulse width
     - the least width at which the same end-value and push-out rules hold for the edge the pulse causes. A pulse that the output only passes on (the gated clock) must also take the output within 10% of the rail it moves to, with the output's width between its 50% crossings within 10% of the input pulse's. Such a pulse is never narrower than its own slew, because a narrower one does not reach the slew thresholds, so its table holds the slew wherever a narrower pulse would pass.
   * - pin capacitance
     - charge into the pin from the start of a 20 ps edge to the end of its window (at least 450 ps after the edge, when the gates behind the pin have settled), over the swing, rise and fall separately; the standing current of the pin over that window is included (about 0.3% of DFFHQNx1's D). Each edge is measured in every reachable state of the other pins and the stored values. Where an edge of the same pin reaches the state, the pin makes that opposite edge just before, because a node that a closed path cuts off from the pin keeps the charge of its last connection. A state that only another pin reaches (D moved while the clock is high, or while a latch is closed) is measured after its own shortest path. The largest value is written as ``rise_capacitance`` and ``fall_capacitance``, the larger of these as ``capacitance``, and the least and largest as ``rise_capacitance_range`` and ``fall_capacitance_range``
   * - leakage
     - power from every source at the free DC operating point of each held state, seeded on every net by a first run that holds the loop nets with ``.ic``; ``gmin`` 1e-15 S, KLU, and the sparse solver on a rerun after ``Timestep too small`` (a smaller step changes nothing in an operating point). The operating point is solved at ``abstol`` 1e-15 A, because a state draws a few hundred pA and at the default of 1e-12 A some SDFHx1 operating points stop up to 14% from it. Where ngspice finds no operating point of the state there (none in either solver, or one whose output lies more than 10% of the supply from the state's level), it is asked again at 1e-14, 1e-13 and 1e-12 A, and the cell fails after the last. The characterisation report lists each state's abstol beside its operating point at 1e-12 A. The group without ``when`` holds the mean. A second run of each state, a 20 ps transient seeded the same way at the default tolerances, gives the state's quiescent power, the supply current averaged from 5 to 15 ps: this is what the energy runs draw, and it lies up to 18% under the operating point in clock-low states
   * - internal power of an arc
     - supply energy over the edge, less leakage over the window (the mean quiescent power of the cell's states, see leakage), less the load's C V squared where the output rises; on the output pin with ``related_pin``, over the input transition and the load
   * - internal power of an input pin
     - supply energy over an edge of the pin that moves no output, from the start of its ramp to the end of its window, less the leakage of the state after the edge over the window (its quiescent power, see leakage; SDFHx1's states lie up to a few hundred pA from the cell's mean, which over a 500 ps window is as large as the energy of an SI edge), with the output unloaded and watched to stay within 10% of its rail. Each edge is measured at every slew of ``passive_power_template_7x1`` in every reachable state, placed as for pin capacitance. The ``when`` of a group names the other inputs and the outputs before the edge. An edge that moves an output in a group's states is written as a scalar 0 there, and levels where neither edge counts get no group. Levels whose rise and fall tables both lie within 2% of each other share one ``when`` and the mean of their tables; levels that a ``when`` cannot tell apart must agree within 2% or the cell fails

The two kinds of group divide the events between them. An input edge that moves an output is counted once, on the output pin's group of that arc, and every other input edge on the input pin's own groups. For DFFHQNx1 the CLK rise that captures a new value is counted on QN, while the CLK rise that captures the stored value, every CLK fall and every D edge are counted on CLK and D. For DHLx1 a D edge while CLK is high and a CLK rise that opens onto a new value are counted on Q.

Each delay, slew and constraint table is checked at three points drawn with a fixed seed from its interior, never a grid point or a checked middle. Each point takes an interval of each axis with equal chance, the last one included, and lies log-uniformly inside it. A table whose interpolation misses a direct ngspice value there by more than 5% or 2 ps leaves its cell out of the library, and the cell must then stand in ``signoff/pending``.

Progress
~~~~~~~~

``helda characterise`` reports its progress on stderr, so stdout keeps only the summary lines. The tables of a cell are counted once its arcs are found and screened: two (delay and slew) for each edge of a delay arc and one for each edge of a constraint or pulse-width arc. Power tables of arcs come from the delay runs and the pin-energy runs are not tables of their own, so neither is counted. The total is shown as ``?`` until every cell has been counted. Runs are those that this command started, against the configuration's cap, and results taken from the reuse store are shown apart.

.. list-table::
   :header-rows: 1

   * - stderr
     - output
   * - terminal
     - one line, redrawn at every run and table (``tt: 12/23 tables, 1834/9900 runs, 812 reused``)
   * - anything else (a CI log)
     - one line when the total is known (``tt: 23 tables in 2 cells``) and one line for each finished table (``tt: DHLx1_ASAP7_75t_R Q CLK rising_edge cell_fall finished, 1/23 tables, 264/9900 runs``)

Every time step too small prints a line of its own with the run folder and the largest step of the rerun, on a terminal as well (``tt: run build/runs/tt/NAME hit a time step too small at 5p, rerun at 4p``).

Failures
~~~~~~~~

The first run that ends in an error stops the whole command, and so does any other error in the job of a cell. Queued runs of every cell are then refused, the runs in flight are killed and recorded in the ledger as ``stopped``, and the command exits with status 1 naming the folder and message of the first failure, never of a stopped run. No library and no report is written. A cell that is inside a solver bracket when the stop comes finishes that bracket first, so the command can take a few seconds to exit.

A mistake that a user can make, such as a missing or garbled file, an unknown corner or a build folder that cannot be made, ends the command with one line ``helda: error:`` and its cause, and status 1. A usage error of the command line ends with argparse's usage line and status 2.

SIGINT (Ctrl-C) and SIGTERM stop ``helda characterise``, ``helda bench``, ``helda paths`` and ``helda compare solver`` in the same way as a failure: queued runs are refused, the runs in flight are killed and recorded as ``stopped``, and runs that finished stay in the reuse store for the next command. No library or report is written, and the command exits with status 130 for SIGINT and 143 for SIGTERM after one line that names what was stopped::

    helda: stopped by SIGINT: helda characterise config/ci_sample.toml --workers 4; 5 ngspice runs in flight killed and recorded as stopped, no queued run started, 166 runs finished by this command kept in build/reuse/tt; no library or report written

A signal that arrives while a library or report is being written lets that file finish, so nothing is left half written, and the line names the files written before the command stopped. Ctrl-C reaches the solver's worker processes as well, which ignore it, and the command shuts them down. Other commands stop at once with the same line and status.

The build folder
~~~~~~~~~~~~~~~~

Every command that writes into the build folder (``characterise``, ``devices``, ``bench``, ``paths``, ``power``, ``compare solver`` and ``discover --screen``) holds it for its whole length, through an ``flock`` on ``BUILD/helda.lock``. The file names the holding process, its command line, host and start time. A second command on a held folder is refused at once and touches nothing in it::

    helda: error: build folder build is held by process 25089 (helda characterise config/ci_sample.toml, since 2026-12-20 14:35:07 UTC on vm); nothing in it was touched

The holder removes the file when it ends. A process that is killed outright leaves it behind, but the kernel drops its ``flock``, so the next command takes the folder over and prints ``helda: note: took over the lock of build left by process N (...), which no longer runs``. Two commands that need to run at once take two build folders. The result never depends on the worker count. One DHLx1 delay table characterised with 1 and with 3 workers (91 ngspice runs each) gives the same values and unseen points to the last bit (``tests/test_workers.py``).

Reuse of finished runs
~~~~~~~~~~~~~~~~~~~~~~

``build/runs/CORNER/`` is emptied at the start of every ``helda characterise`` and run names restart at ``_00001``. Every run that ends done or did not switch is also stored in ``build/reuse/CORNER/``, which is kept, as one JSON file named by the SHA-256 of the inputs below. A later command with the same build folder takes the stored values instead of running ngspice when the hash matches, so a command that failed is resumed by running it again. Errors, stalls and killed runs are never stored.

.. list-table::
   :header-rows: 1

   * - hashed input
     - taken from
   * - deck text
     - the request, before the largest step is substituted
   * - model files
     - the contents of every file named by ``.include``, ``.inc`` or ``.lib``, nested files included
   * - device model
     - the contents of the OSDI library named in ``.spiceinit``
   * - simulator
     - the whole output of ``ngspice --version``
   * - checks
     - the deck kind, the values needed, the final and switch checks and the list of largest steps

A change of one character in any of these gives another hash, and the deck is run again. Unseen points are drawn from a generator seeded for each table by the configuration's seed, the cell, the corner and the table name, so a second command builds the same decks as the first in whatever order its tables finish. A reused result is written to the ledger with ``"reused": true``, and its run folder holds ``deck.sp`` and a file ``reused`` that names the store entry. A store entry that cannot be read, lacks a field, holds a value that is not a finite number or whose values do not give its stated outcome stops the command with the entry named. Deleting that entry makes its deck run again, and deleting ``build/reuse/CORNER/`` makes the next command start from nothing. Only ``helda characterise`` uses the store. ``helda bench``, ``helda compare``, ``helda paths`` and ``helda devices`` always run ngspice.

The run cap counts the ngspice runs that this command starts, reruns included. Reused results and the ledger of an earlier command never count. The summary line ``tt: N ngspice runs of a cap of M with W workers, P accepted time points`` gives the runs started and the sum of ngspice's ``No. of Data Rows`` over them, and the line after it the results reused. ``build/reports/characterise_CORNER.json`` holds these as ``ngspice_runs``, ``time_points`` and ``reused_runs``, and the budget report has a row for each. A run cap alone does not bound CI time once slow runs are waited for, so ``helda ci-budget`` also records the accepted time points per run of the two-core CI run in ``reports/ci_two_cores.json``, a count that does not change with the machine, and ``tests/test_flow.py`` fails when the sample's time points per run exceed it by more than 10%.

Verification
------------

``signoff run signoff/helda_ci.toml`` judges the written library of the CI sample, and only its last line ``SIGNOFF PASS`` signs it off. The project's own checks are the arc list against the kit (``reports/arcs_vs_kit.md``), the unseen points above, the solver against ngspice (``reports/solver_vs_ngspice.md``), and whole timed paths: OpenSTA on the written library against ngspice of the same transistors (``helda paths``), within 10%. CI runs the sample, its paths, the solver comparison and ``signoff run`` in that order.

The CI sample holds DFFHQNx1 and DHLx1. ICGx1 took 3,891 stored ngspice results and SDFHx1 12,488 in the library of ``make library`` at 9707822, so SDFHx1 does not fit beside the sample's 4,883 runs under its cap of 11,700 (``reports/ci_two_cores.md``). ICGx1 would fit under that cap, which the two-core run at 4b7da11 raised from 5,300, but the sample has not been widened to it. DLLx1, ICGx1 and SDFHx1 are judged with the other built cells in the library (``make library`` into ``build/library/``, ``make library-signoff``). ``signoff/helda_library.toml`` holds every built cell at tt, and ``helda library-report`` records its last run, with the date, the commit, every check and the median error against the kit, in ``reports/library.md``. The enable setups of ICGx1 are judged at the gated clock alone, as signoff judges a setup, so that configuration declares no definition of its own and signoff checks every setup of the library both ways. signoff does not simulate the high pulse width of ICGx1 (no input sequence that it allows shows it), so ``tests/test_clock_gate_rules.py::test_ngspice_edge`` and the three unseen points of that table stand for it. ``make library-reports`` copies the library to ``samples/library/`` and renews ``reports/accuracy.md``, ``reports/paths.md``, ``reports/arcs_vs_kit.md`` and ``reports/solver_vs_ngspice.md`` from it.

``helda compare CONFIG`` also reads the written tt library of the configuration (``BUILD/lib/tt/``) and fails, naming each, on every edge that the kit times and the library does not, whatever the ``when`` of either group. An edge is the pin, the ``related_pin``, the ``timing_type`` and the edge of the output or constrained pin, taken from the tables that a group holds, and a ``combinational`` group and a ``combinational_rise`` and ``combinational_fall`` pair of the same pins time the same edges.

Two path designs are timed. The latch path runs a DFFHQNx1 through a transparent DHLx1 into a capture DFFHQNx1. The gated clock path clocks a launch DFFHQNx1 from the GCLK of an ICGx1 (ENA high, SE low) into a capture DFFHQNx1 on the ungated clock, with the clock propagated, and OpenSTA's clock-gating check on ENA must be found with its setup and hold (``helda/checks/tcl/gated_path.tcl``). ``helda paths`` times every design whose cells the library holds. Every report lists its rows by cell, table and point, and names its runs in that order, so a second run of the same commit writes the same report apart from times, CPU seconds and reruns.

Every row of ``signoff/pending`` is a key ``NAME:CHECK`` or ``NAME:CHECK:ITEM`` and a reason that opens with ``not built yet:``, ``not measured:``, ``figure not met:``, ``model misses:`` or ``tool:``. The project's own rows have the name ``helda`` and the kinds cell, arc, corner, study, fault, budget, bench, refine, flavour, cluster and format, and a row that reports a figure not met or a model miss gives the measured figure with its unit. Accuracy checks never stand on that list: a row keyed by signoff's ``reference`` or ``arcs``, or by the project's unseen points, timed paths, solver comparison or constraint bounds, fails the tests (``helda/checks/pending.py``, ``tests/test_pending.py``), and so does a row that cannot be read.

The tests also map a small design (``helda/checks/designs/map/``) onto the written flip-flop and latches and the kit's gates in Yosys and count every mapped cell. A latch transparent while its enable is low must land on DLLx1 where the library holds it, and on DHLx1 behind an inverter otherwise, and the enable level of every mapped latch is checked. The kit's SIMPLE gate library is read before INVBUF, because abc reads only the SIMPLE cells from the other order, finds no inverter and turns every inversion into a wire with no more than a log line ("cannot detect the invertor gate"), which now fails the map. Yosys hands the gate mapping to ``yosys-abc``, which reads its commands through readline, and yosys waits for the echo of each command. Without a terminal readline takes the screen as 80 columns and redraws a longer line from its far end, so the echo of ``source <TMPDIR>/yosys-abc-XXXXXX/abc.script`` came back cut and yosys waited for ever, with ``TERM`` unset or ``dumb`` and a ``TMPDIR`` of 36 characters or more, and also with an ``inputrc`` that sets ``horizontal-scroll-mode``. Each map therefore runs yosys with ``TERM=dumb``, ``COLUMNS=4096`` and ``INPUTRC=/dev/null``, refuses a scratch folder too long for that line, and keeps its 300 s time-out, after which the map fails.

Design power
------------

``make power`` runs ``helda power`` and copies its report ``build/power/power.md`` to ``reports/power.md``. The ORFS design gcd is synthesised by ``yosys -c helda/checks/tcl/gcd_synth.tcl`` onto the kit's RVT TT gate libraries with every flip-flop on DFFHQNx1, and ``helda/checks/tcl/power.tcl`` runs ``report_power`` in OpenSTA on that netlist twice, once with the kit's sequential library and once with a HELDA library (``samples/helda_asap7_seq_rvt_tt.lib`` unless ``helda power LIBERTY`` names another). Both runs use the design's ``constraint.sdc``, 20 ps clock and input transitions and OpenSTA's default activities. The report gives the Sequential row of each run and the ratio of HELDA's Sequential internal power to the kit's, with the commit, the commands and every warning OpenSTA printed. It also lists the rise and fall energy of every input pin of the HELDA library at 20 ps, in each state of the other pins and the outputs, beside the kit's. The kit splits each state between a VDD and a VSS group, which OpenSTA adds, so the cycle sums (rise plus fall, both groups) are compared. A failed tool, a missing library, a flip-flop left off DFFHQNx1 or a ``report_power`` table that does not parse stops the command with an error, and no report is written.

``make power`` also copies the run's OpenSTA logs and reports, the cell types of the mapped netlist and the tool versions into ``tests/cases/power/gcd/`` (``tests/cases/power/gcd/refresh.py``). ``tests/test_design_power.py`` renders the report again from these outputs and the committed sample library and compares it with ``reports/power.md``, so a sample library changed without a new ``make power`` fails the tests.
