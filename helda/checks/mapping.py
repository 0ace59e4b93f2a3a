import gzip
import json
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from helda.files import package_file
from helda.model import HeldaError
from helda.netlist import kit_paths

TOP = "pipe"

FLOP_CELL = "DFFHQNx1_ASAP7_75t_R"
LATCH_CELL = "DHLx1_ASAP7_75t_R"
LOW_LATCH_CELL = "DLLx1_ASAP7_75t_R"
# abc refuses INVBUF alone (two cell classes), so SIMPLE is added. SIMPLE must come first, because
# with INVBUF first the library that abc reads holds only the SIMPLE cells, and abc then maps every
# inversion to a plain wire.
GATE_LIBRARIES = ("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
                  "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
NO_INVERTER = "cannot detect the invertor gate"
YOSYS_TIMEOUT_SECONDS = 300.0
ABC_COLUMNS = 4096
ABC_PROMPT = "abc 01> "

# yosys internal cell types, by prefix
FLOP_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF", "$_FF_", "$dff", "$adff", "$sdff", "$aldff", "$ff")
LATCH_PREFIXES = ("$_DLATCH", "$_SR_", "$dlatch", "$adlatch", "$sr")
LOW_LATCH_PREFIXES = ("$_DLATCH_N",)

# enable level of each latch of designs/map/design.v, by the output it drives
LATCH_LEVELS = {"held": "high", "held_low": "low"}
CELL_LEVELS = {LATCH_CELL: "high", LOW_LATCH_CELL: "low"}
INVERTER_PREFIX = "INVx"
FLIPPED = {"high": "low", "low": "high"}

CELL_LINE = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)


@dataclass
class MapReport:
    library: Path
    flops: int                        # flip-flops and latches of the design before mapping
    latches: int
    cells: dict[str, int]             # cell type -> instances in the mapped netlist
    gates: dict[str, int] = field(default_factory=dict)    # the kit gate cells among them
    netlist: Path | None = None
    log: Path | None = None
    low_latches: int = 0              # of the latches, those transparent while the enable is low


# netlist

def count_cells(text: str, top: str = TOP) -> dict[str, int]:
    """Instances per cell type in the top module of a yosys JSON netlist."""
    try:
        netlist = json.loads(text)
    except json.JSONDecodeError as error:
        raise HeldaError(f"yosys JSON netlist does not parse: {error}") from None
    module = netlist.get("modules", {}).get(top) if isinstance(netlist, dict) else None
    if not isinstance(module, dict) or not isinstance(module.get("cells"), dict):
        raise HeldaError(f"yosys JSON netlist has no module {top} with a cell list")

    counts = Counter()
    for name, cell in module["cells"].items():
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str):
            raise HeldaError(f"cell {name} of the yosys netlist has no type")
        counts[cell["type"]] += 1
    return dict(counts)


def latch_levels(text: str, top: str = TOP) -> dict[str, str]:
    """Enable level of the latch behind every output port that a latch drives, following
    its enable back through kit inverters to an input port."""
    try:
        module = json.loads(text)["modules"][top]
        ports, cells = module["ports"], module["cells"]
        inputs = {port["bits"][0]: name for name, port in ports.items()
                  if port["direction"] == "input" and len(port["bits"]) == 1}
        drivers = {}
        for name, cell in cells.items():
            for pin, bits in cell["connections"].items():
                if pin in ("Q", "QN", "Y"):
                    for bit in bits:
                        drivers[bit] = name
    except (json.JSONDecodeError, KeyError, TypeError, IndexError, AttributeError) as error:
        raise HeldaError(f"yosys JSON netlist of {top} lacks ports, cells or connections ({error!r})") from None

    levels = {}
    for port, entry in ports.items():
        if entry.get("direction") != "output" or len(entry.get("bits", [])) != 1:
            continue
        latch = cells.get(drivers.get(entry["bits"][0]), {})
        if latch.get("type") not in CELL_LEVELS:
            continue
        level = CELL_LEVELS[latch["type"]]
        bit = latch["connections"]["CLK"][0]
        for _ in range(len(cells) + 1):
            if bit in inputs:
                break
            gate = cells.get(drivers.get(bit), {})
            if not str(gate.get("type", "")).startswith(INVERTER_PREFIX):
                raise HeldaError(f"the enable of the latch behind {port} comes from "
                                 f"{gate.get('type', 'no cell')}, not from an input port through inverters")
            level = FLIPPED[level]
            bit = gate["connections"]["A"][0]
        else:
            raise HeldaError(f"the enable of the latch behind {port} runs through a loop of inverters")
        levels[port] = level
    return levels


def judge_levels(levels: dict[str, str], wanted: dict[str, str] = LATCH_LEVELS) -> None:
    for port, level in wanted.items():
        if port not in levels:
            raise HeldaError(f"no latch cell drives {port} in the mapped netlist")
        if levels[port] != level:
            raise HeldaError(f"the latch behind {port} is transparent while its enable is {levels[port]}, "
                             f"not {level}")


def liberty_cells(text: str, source: str) -> set[str]:
    names = set(CELL_LINE.findall(text))
    if not names:
        raise HeldaError(f"{source} holds no cell group")
    return names


def sequential_count(cells: dict[str, int]) -> tuple[int, int]:
    flops = sum(count for kind, count in cells.items() if kind.startswith(FLOP_PREFIXES))
    latches = sum(count for kind, count in cells.items() if kind.startswith(LATCH_PREFIXES))
    return flops, latches


def low_latch_count(cells: dict[str, int]) -> int:
    return sum(count for kind, count in cells.items() if kind.startswith(LOW_LATCH_PREFIXES))


def expected_cells(flops: int, latches: int, low_latches: int, library: set[str]) -> list[tuple[str, int, str]]:
    """Written library cell, instance count and what they hold. A latch goes onto the cell of its
    own enable level when the library holds it, and onto the other one behind an inverter when not."""
    high_latches = latches - low_latches
    wanted = [(FLOP_CELL, flops, "flip-flops")]
    if LOW_LATCH_CELL not in library:
        wanted.append((LATCH_CELL, latches, "latches"))
    elif LATCH_CELL not in library:
        wanted.append((LOW_LATCH_CELL, latches, "latches"))
    else:
        wanted += [(LOW_LATCH_CELL, low_latches, "latches transparent while low"),
                   (LATCH_CELL, high_latches, "latches transparent while high")]
    return wanted


def judge(design: dict[str, int], mapped: dict[str, int], library: set[str], gates: set[str]) -> tuple[int, int, dict]:
    """Design flip-flop and latch counts and the gate cells used, or an error for any unmapped cell."""
    flops, latches = sequential_count(design)
    if flops + latches == 0:
        raise HeldaError("the design has no flip-flop or latch to map")

    internal = {kind: count for kind, count in mapped.items() if kind.startswith("$")}
    if internal:
        listed = ", ".join(f"{kind} ({count})" for kind, count in sorted(internal.items()))
        raise HeldaError(f"unmapped cells remain after mapping: {listed}")

    unknown = sorted(kind for kind in mapped if kind not in library and kind not in gates)
    if unknown:
        raise HeldaError("cells from neither the written library nor the kit gates: " + ", ".join(unknown))

    own_cells = (FLOP_CELL, LATCH_CELL, LOW_LATCH_CELL)
    stray = sorted(kind for kind in mapped if kind in library and kind not in own_cells)
    if stray:
        raise HeldaError("written library cells other than the flip-flop and latches were used: " + ", ".join(stray))

    for cell, wanted, what in expected_cells(flops, latches, low_latch_count(design), library):
        found = mapped.get(cell, 0)
        if found != wanted:
            raise HeldaError(f"{found} {cell} instances for the design's {wanted} {what}")

    used_gates = {kind: count for kind, count in mapped.items() if kind not in library}
    return flops, latches, used_gates


# yosys

def unpack_gates(folder: Path) -> list[Path]:
    """Kit gate libraries, unzipped into the run folder."""
    source = kit_paths().liberty("TT").parent
    folder.mkdir(parents=True, exist_ok=True)
    unpacked = []
    for name in GATE_LIBRARIES:
        packed = source / name
        if not packed.is_file():
            raise HeldaError(f"kit gate library not found: {packed}")
        target = folder / name.removesuffix(".gz")
        with gzip.open(packed, "rb") as stream:
            target.write_bytes(stream.read())
        unpacked.append(target)
    return unpacked


def yosys_errors(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
    return "; ".join(lines) if lines else text.strip()[-500:]


def abc_environment(base, scratch: Path) -> dict[str, str]:
    """The environment of a yosys run whose ABC can't stall on its own command echo."""
    # yosys-abc reads its commands through readline and yosys waits for their echo. Without
    # a terminal readline takes the screen as 80 columns and scrolls a longer line sideways,
    # so "source <TMPDIR>/yosys-abc-XXXXXX/abc.script" comes back redrawn and yosys never
    # sees the run end. The screen is made wide and any user inputrc is kept out.
    longest = len(ABC_PROMPT) + len(f"source {scratch}/yosys-abc-XXXXXX/abc.script")
    if longest >= ABC_COLUMNS:
        raise HeldaError(f"yosys scratch folder {scratch} is too long for ABC's command line "
                         f"({longest} of {ABC_COLUMNS} columns)")
    env = {key: value for key, value in base.items() if key not in ("LINES", "COLUMNS", "INPUTRC", "TERM")}
    env.update(TMPDIR=str(scratch), TERM="dumb", COLUMNS=str(ABC_COLUMNS), INPUTRC=os.devnull)
    return env


def map_design(lib_path, out_dir, design=None, top: str = TOP, yosys: str = "yosys") -> MapReport:
    """Map the design onto the written library and the kit gates, and raise on any unmapped cell."""
    library = Path(lib_path)
    if not library.is_file():
        raise HeldaError(f"written library not found: {library}")
    folder = Path(out_dir)
    folder.mkdir(parents=True, exist_ok=True)
    library_names = liberty_cells(library.read_text(errors="replace"), str(library))

    executable = shutil.which(yosys)
    if executable is None:
        raise HeldaError(f"{yosys} not found on PATH, so the design cannot be mapped")

    gate_files = unpack_gates(folder / "kit")
    gate_names = set()
    for path in gate_files:
        gate_names |= liberty_cells(path.read_text(), path.name)

    generic = folder / "generic.json"
    mapped = folder / "mapped.json"
    log = folder / "yosys.log"
    for stale in (generic, mapped, log):
        stale.unlink(missing_ok=True)
    own_design = design is None
    if own_design:
        design = package_file("helda.checks", "designs", "map", "design.v")
    script = Template(package_file("helda.checks", "designs", "map", "map.ys").read_text()).substitute(
        design=Path(design).resolve(), top=top, generic=generic.resolve(), mapped=mapped.resolve(),
        library=library.resolve(), gate_options=" ".join(f'-liberty "{path.resolve()}"' for path in gate_files))
    script_path = folder / "map.ys"
    script_path.write_text(script)

    # Each run gets its own TMPDIR because yosys caches the converted gate libraries there,
    # and concurrent runs sharing one cache were seen to collide on it.
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    env = abc_environment(os.environ, scratch.resolve())
    try:
        done = subprocess.run([executable, "-q", "-l", str(log.resolve()), "-s", str(script_path.resolve())],
                              cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=YOSYS_TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise HeldaError(f"yosys did not finish mapping within {YOSYS_TIMEOUT_SECONDS:g} s") from None
    if done.returncode != 0:
        raise HeldaError(f"yosys failed with exit code {done.returncode} on {library}: "
                         f"{yosys_errors(done.stderr + done.stdout)}")
    for path in (generic, mapped):
        if not path.is_file():
            raise HeldaError(f"yosys wrote no {path.name}")

    if NO_INVERTER in log.read_text(errors="replace"):
        raise HeldaError(f"abc found no inverter among the kit gates, so the mapped netlist has lost its "
                         f"inversions, see {log}")

    text = mapped.read_text()
    cells = count_cells(text, top)
    design_cells = count_cells(generic.read_text(), top)
    flops, latches, gates = judge(design_cells, cells, library_names, gate_names)
    if own_design:
        judge_levels(latch_levels(text, top))
    return MapReport(library, flops, latches, cells, gates, mapped, log, low_latch_count(design_cells))
