import json
from pathlib import Path
from string import Template

from .characterise.runner import Runner, RunRequest
from .model import Corner, HeldaError

DECKS = Path(__file__).resolve().parent.parent / "decks"


def switch_resistance(corner: Corner, model_file: Path, osdi: Path, root: Path) -> dict[str, float]:
    """On resistance of one fin of each device type at the corner, for the switch-level model.

    Taken from one ngspice point per type (gate and drain at the supply), so the
    ratio between the types follows the corner's models.
    """
    cache = root / f"switch_{corner.process}_{corner.vdd:.3f}_{corner.temp:g}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    text = Template((DECKS / "device_on.sp").read_text()).substitute(
        model=model_file, temp=corner.temp, vdd=corner.vdd)
    runner = Runner(root / "runs", osdi, workers=1)
    result = runner.run(RunRequest("probe", text, f"switch_{corner.name}", needs=["ion_n", "ion_p"]))
    ion_n, ion_p = abs(result.values["ion_n"]), abs(result.values["ion_p"])
    if ion_n <= 0 or ion_p <= 0:
        raise HeldaError(f"device on-current at {corner.name} is not positive: {ion_n}, {ion_p}")
    resistance = {"nmos": corner.vdd / ion_n, "pmos": corner.vdd / ion_p}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(resistance))
    return resistance


RESISTANCE_FILE = Path(__file__).resolve().parent.parent / "config" / "switch_resistance.json"


def stored_resistance(process: str) -> dict[str, float]:
    """Per-fin on resistances written by `helda devices`, read by discovery so that it runs no ngspice."""
    try:
        data = json.loads(RESISTANCE_FILE.read_text())
        return {kind: float(data["process"][process][kind]) for kind in ("nmos", "pmos")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HeldaError(f"{RESISTANCE_FILE.name}: no switch resistances for {process} ({error}); run `helda devices`")


def write_resistances(corners: list[Corner], model_files: dict[str, Path], osdi: Path, root: Path) -> Path:
    table = {}
    for corner in corners:
        if corner.process in table:
            continue
        table[corner.process] = switch_resistance(corner, model_files[corner.process], osdi, root)
        table[corner.process]["vdd"] = corner.vdd
        table[corner.process]["temp"] = corner.temp
    data = {"generator": "helda devices config/asap7_seq_r.toml (ngspice, one fin, gate and drain at the supply)",
            "process": table}
    RESISTANCE_FILE.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return RESISTANCE_FILE
