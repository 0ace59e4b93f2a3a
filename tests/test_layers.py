import ast
import functools
import shutil
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "helda"

BOTTOM = {"model", "files", "interp", "netlist", "kit", "config", "buildlock", "interrupt"}
SUBPACKAGES = {
    "recognition": 2,
    "spice": 3,
    "solver": 4,
    "writers": 5,
    "characterise": 6,
    "checks": 7,
    "studies": 8,
}
TOP = 9


def layer_of(parts):
    if parts == ("__init__.py",):
        return 1
    if len(parts) == 1:
        stem = parts[0].removesuffix(".py")
        return TOP if stem == "cli" else 1 if stem in BOTTOM else None
    return SUBPACKAGES.get(parts[0])


def module_name(root, path):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(["helda", *parts])


def imported(node, name, is_package, modules):
    """Yield (line, target) for every helda module that the import node refers to."""
    if isinstance(node, ast.Import):
        for alias in node.names:
            if alias.name.split(".")[0] == "helda":
                yield node.lineno, alias.name
        return

    # relative imports resolve against the package of the importing module
    if node.level:
        package = name.split(".") if is_package else name.split(".")[:-1]
        if node.level > len(package):
            yield node.lineno, "." * node.level + (node.module or "")
            return
        base = ".".join(package[:len(package) - node.level + 1] + ([node.module] if node.module else []))
    elif node.module and node.module.split(".")[0] == "helda":
        base = node.module
    else:
        return

    # a name that is not itself a module belongs to the module it came from
    for alias in node.names:
        target = f"{base}.{alias.name}"
        yield node.lineno, target if target in modules else base


# parse each distinct source text once, because every case checks a fresh copy of the same package
@functools.cache
def import_nodes(source):
    return [node for node in ast.walk(ast.parse(source)) if isinstance(node, (ast.Import, ast.ImportFrom))]


def check_layers(root):
    root = Path(root)
    paths = sorted(root.rglob("*.py"))
    if not paths:
        return [f"no modules found under {root}"]

    layers = {module_name(root, path): layer_of(path.relative_to(root).parts) for path in paths}
    problems = []
    for path in paths:
        name = module_name(root, path)
        shown = path.relative_to(root.parent)
        layer = layers[name]
        if layer is None:
            problems.append(f"{name} ({shown}) is held by no layer")
        try:
            nodes = import_nodes(path.read_bytes())
        except SyntaxError as error:
            problems.append(f"{shown} does not parse: {error.msg} (line {error.lineno})")
            continue
        if layer is None:
            continue

        for node in nodes:
            for line, target in imported(node, name, path.name == "__init__.py", layers):
                if target not in layers:
                    problems.append(f"{name} imports {target}, which is no module of the package (line {line})")
                elif layers[target] is not None and layers[target] > layer:
                    problems.append(f"{name} imports {target} (layer {layers[target]}) from layer {layer} (line {line})")
    return list(dict.fromkeys(problems))


def failures(problems):
    return "\n".join(problems)


@pytest.fixture
def copy(tmp_path):
    root = tmp_path / "helda"
    shutil.copytree(PACKAGE, root, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def planted(root, relative, text):
    """Append text to a module of the copy and return the problems it adds."""
    before = set(check_layers(root))
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as handle:
        handle.write(text)
    return sorted(set(check_layers(root)) - before)


def last_line(root, relative):
    return len((root / relative).read_text().splitlines())


# real package

def test_package_follows_layers():
    problems = check_layers(PACKAGE)
    assert not problems, failures(problems)


def test_missing_root_fails(tmp_path):
    assert check_layers(tmp_path / "helda") == [f"no modules found under {tmp_path / 'helda'}"]


# upward imports

@pytest.mark.parametrize("relative, text, target, layers", [
    ("config.py", "\n\ndef planted():\n    from helda.writers.liberty import write_library\n",
     "helda.writers.liberty", "(layer 5) from layer 1"),
    ("recognition/logic.py", "\nfrom ..spice import measure\n",
     "helda.spice.measure", "(layer 3) from layer 2"),
    ("recognition/arcs.py", "\nfrom ..solver.devices import stored_resistance\n",
     "helda.solver.devices", "(layer 4) from layer 2"),
    ("recognition/__init__.py", "\nfrom ..writers.liberty import NAME\n",
     "helda.writers.liberty", "(layer 5) from layer 2"),
    ("spice/deck.py", "\nimport helda.characterise.flow\n",
     "helda.characterise.flow", "(layer 6) from layer 3"),
    ("writers/verilog.py", "\nfrom helda import checks\n",
     "helda.checks", "(layer 7) from layer 5"),
    ("checks/pending.py", "\nfrom helda.cli import main\n",
     "helda.cli", "(layer 9) from layer 7"),
    ("checks/pending.py", "\nfrom .. import cli\n",
     "helda.cli", "(layer 9) from layer 7"),
])
def test_upward_import_fails(copy, relative, text, target, layers):
    problems = planted(copy, relative, text)

    name = module_name(copy, copy / relative)
    assert problems == [f"{name} imports {target} {layers} (line {last_line(copy, relative)})"]


def test_problems_are_collected(copy):
    planted(copy, "model.py", "\nfrom helda.spice import runner\n")
    planted(copy, "files.py", "\nfrom helda.solver.screen import screen\n")

    problems = check_layers(copy)
    assert any(problem.startswith("helda.model imports helda.spice.runner") for problem in problems)
    assert any(problem.startswith("helda.files imports helda.solver.screen") for problem in problems)


def test_import_beyond_package_fails(copy):
    assert planted(copy, "kit.py", "\nfrom .. import other\n") == [
        f"helda.kit imports .., which is no module of the package (line {last_line(copy, 'kit.py')})"]


def test_missing_module_fails(copy):
    assert planted(copy, "solver/screen.py", "\nfrom helda.spice.missing import thing\n") == [
        f"helda.solver.screen imports helda.spice.missing, which is no module of the package"
        f" (line {last_line(copy, 'solver/screen.py')})"]


# broken or unplaced modules

def test_syntax_error_fails(copy):
    problems = planted(copy, "spice/measure.py", "\ndef broken(:\n")

    assert len(problems) == 1
    assert problems[0].startswith("helda/spice/measure.py does not parse:")


@pytest.mark.parametrize("relative, name", [
    ("extra.py", "helda.extra"),
    ("plugins/__init__.py", "helda.plugins"),
    ("plugins/x.py", "helda.plugins.x"),
])
def test_module_outside_layers_fails(copy, relative, name):
    assert planted(copy, relative, "VALUE = 1\n") == [f"{name} (helda/{relative}) is held by no layer"]


def test_studies_module_is_layer_8(copy):
    assert planted(copy, "studies/__init__.py", "") == []
    assert planted(copy, "studies/sweep.py", "from helda.checks.bench import bench\n") == []
    assert planted(copy, "checks/bench.py", "\nfrom helda.studies import sweep\n") == [
        f"helda.checks.bench imports helda.studies.sweep (layer 8) from layer 7"
        f" (line {last_line(copy, 'checks/bench.py')})"]


# allowed imports

@pytest.mark.parametrize("relative, text", [
    ("recognition/arcs.py", "\nfrom helda.recognition.switch import X\n"),
    ("recognition/arcs.py", "\nfrom . import switch\n"),
    ("solver/screen.py", "\nfrom helda.netlist import read_cells\n"),
    ("solver/devices.py", "\nfrom ..spice import deck\n"),
    ("checks/pending.py", "\nfrom helda import model\n"),
    ("writers/liberty.py", "\nimport helda.recognition.logic\n"),
    ("model.py", "\nfrom helda import files\n"),
    ("cli.py", "\nfrom helda.checks.pending import read_pending\n"),
    ("cli.py", "\nfrom .checks import mapping\n"),
])
def test_same_layer_and_downward_imports_pass(copy, relative, text):
    assert planted(copy, relative, text) == []


def test_foreign_imports_are_ignored(copy):
    assert planted(copy, "model.py", "\nimport numpy\nfrom liberty.parser import parse_liberty\n") == []
