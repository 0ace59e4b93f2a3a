import re
from dataclasses import dataclass, field

# a Liberty identifier, with an optional bus index
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


class HeldaError(Exception):
    """An error that stops a command with a message and a non-zero exit."""


class Unsupported(HeldaError):
    """A cell whose structure is recognised as one that this release does not build."""

    def __init__(self, cell: str, structure: str, detail: str):
        self.cell, self.structure, self.detail = cell, structure, detail
        super().__init__(f"{cell}: unsupported structure: {structure} ({detail}); "
                         f"cells with {structure} are not built yet")


# circuit

@dataclass(frozen=True)
class Device:
    name: str           # as in the kit netlist (M4)
    kind: str           # "nmos" or "pmos"
    drain: str          # logical net names after the PM_ networks are merged
    gate: str
    source: str
    bulk: str
    nfin: int
    length: float       # metres
    model: str          # nmos_rvt
    x: float | None     # $X and $Y of the kit netlist, micrometres; a CDL netlist has none
    y: float | None


@dataclass
class Circuit:
    name: str                         # DFFHQNx1_ASAP7_75t_R
    ports: list[str]                  # in .subckt order
    inputs: list[str]                 # ports that reach only gates
    outputs: list[str]                # ports that reach a drain or source
    power: str                        # VDD
    ground: str                       # VSS
    devices: list[Device]
    ground_cap: dict[str, float]      # farads per logical net
    coupling: dict[tuple[str, str], float] = field(default_factory=dict)
    spice: str = ""                   # ngspice text: PM_ subcircuits and the cell, N prefix, no W
    nodes: dict[str, str] = field(default_factory=dict)    # logical net -> one cell-level node of the ngspice view


# sensitising sequences

@dataclass(frozen=True)
class Step:
    pin: str
    value: int                        # level after the edge, 0 or 1


@dataclass
class Sequence:
    """Input levels at the start, then single-pin edges in order.

    For a delay arc `timed` is the step whose edge starts the delay and
    `output` moves in direction `edge` in response.  For a constraint arc
    `constrained` is the data step and `timed` the reference (clock) step;
    the search moves the constrained edge in time against the timed one.
    For a pulse width, `timed` opens the pulse and `timed + 1` closes it.
    `measure_from` names the step whose edge starts the exercised delay
    where that is not `timed` (the data edge of a latch setup, the closing
    edge of a pulse that loads the master); a latch hold has none.
    """
    start: dict[str, int]
    steps: list[Step]
    timed: int
    output: str
    edge: str                         # "rise" or "fall" of output
    constrained: int | None = None
    expect: dict[str, int] = field(default_factory=dict)   # output levels after the last step
    measure_from: int | None = None   # step whose edge starts the exercised delay when it is not `timed`
    watch: dict[str, int] = field(default_factory=dict)    # internal nets that must stay at a level after the pair
    pass_on: bool = False             # a pulse that the output only passes on (a gated clock)
    # side-input vectors of the switching-path group that the sequence stands for, each as sorted
    # (pin, level) pairs; empty where the arc has one group
    vectors: tuple = ()

    def written(self) -> str:
        """The steps as CLK+ D- ..."""
        return " ".join(f"{step.pin}{'+' if step.value else '-'}" for step in self.steps)


# arcs

@dataclass
class Arc:
    pin: str                          # the pin whose group carries the timing (output, or constrained input)
    related_pin: str
    timing_type: str                  # Liberty name: rising_edge, combinational, setup_rising, min_pulse_width, ...
    timing_sense: str | None          # positive_unate, negative_unate, non_unate; None for constraints
    when: object = None               # helda.recognition.logic.Expr or None
    # delay arcs: "rise" and "fall" of the output; constraints: "rise" and "fall" of the constrained pin;
    # min_pulse_width: "rise" for the high pulse, "fall" for the low pulse
    sequences: dict[str, Sequence] = field(default_factory=dict)
    mode: str = ""                    # pass-rule mode: ff_setup, ff_hold, latch_setup, latch_hold, cg_setup, cg_hold, mpw
    # further sequences of an edge: side-input groups (their sequences carry vectors), merged or split by
    # when in ngspice, or else states whose worst the table holds (a pulse width)
    alternatives: dict[str, list[Sequence]] = field(default_factory=dict)
    note: str = ""

    def groups(self, edge: str) -> list[Sequence]:
        return [self.sequences[edge]] + list(self.alternatives.get(edge, []))

    def grouped(self, edge: str) -> bool:
        return any(sequence.vectors for sequence in self.groups(edge))

    @property
    def key(self) -> tuple:
        return (self.pin, self.related_pin, self.timing_type, str(self.when or ""))


# tables and cell models

@dataclass
class Table:
    template: str                     # delay_template_7x7, constraint_template_7x7, mpw_constraint_template_7x7, scalar
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]         # [index_1][index_2] in library units (ps, fF, fJ)


@dataclass
class TimingGroup:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None                  # Liberty expression text
    tables: dict[str, Table]          # cell_rise, rise_transition, cell_fall, fall_transition, rise_constraint, fall_constraint


@dataclass
class PowerGroup:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]          # rise_power, fall_power


@dataclass
class PinModel:
    name: str
    direction: str                    # input, output or internal
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None
    timings: list[TimingGroup] = field(default_factory=list)
    power: list[PowerGroup] = field(default_factory=list)
    rise_capacitance_range: tuple[float, float] | None = None    # least and largest over the states
    fall_capacitance_range: tuple[float, float] | None = None
    state_function: str | None = None                            # an output of a statetable cell
    internal_node: str | None = None                             # an internal pin
    clock_gate: str | None = None                                # enable, test, clock or out (clock_gate_*_pin)


@dataclass
class StateGroup:
    kind: str                         # ff, latch or statetable
    names: tuple[str, ...]            # (IQ, IQN); a statetable's internal nodes (IQ,)
    clocked_on: str | None = None     # ff
    next_state: str | None = None
    enable: str | None = None         # latch
    data_in: str | None = None
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None
    table_inputs: tuple[str, ...] = ()                          # statetable
    rows: list[tuple[str, str, str]] = field(default_factory=list)   # ("L L H", "-", "H")


@dataclass
class CellModel:
    name: str
    area: float
    pins: list[PinModel]
    state: StateGroup | None
    leakage: list[tuple[str | None, float]]   # (when, value in leakage_power_unit)
    clock_gating: str | None = None           # clock_gating_integrated_cell, as latch_posedge_precontrol


# kit header and corners

@dataclass
class Template:
    name: str                         # delay_template_7x7
    kind: str                         # lu_table_template or power_lut_template
    variables: list[str]              # variable_1, variable_2
    indices: list[list[float]]        # index_1, index_2


@dataclass
class Header:
    library: str                      # name of the kit library it was read from
    units: dict[str, str]             # time_unit: "1ps", capacitive_load_unit: "1,ff", voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit
    thresholds: dict[str, float]      # input_threshold_pct_rise ... slew_upper_threshold_pct_fall, slew_derate_from_library
    nominal: dict[str, float]         # nom_process, nom_temperature, nom_voltage
    templates: dict[str, Template]


@dataclass
class Corner:
    name: str                         # tt
    process: str                      # TT, FF or SS
    vdd: float                        # volts
    temp: float                       # degrees Celsius
    kit_table: bool = True            # the kit ships Liberty tables at this point
