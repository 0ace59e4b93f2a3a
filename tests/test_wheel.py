import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ONE_TABLE = ROOT / "tests" / "cases" / "wheel" / "one_table.toml"
SAMPLE = ROOT / "samples" / "helda_asap7_seq_rvt_tt.lib"
RUN_LINE = re.compile(r"^tt: (\d+) ngspice runs of a cap of (\d+) with (\d+) workers, \d+ accepted time points$",
                      re.MULTILINE)

# a hang guard only, far above the slowest step; running into it fails the test
COMMAND_LIMIT_SECONDS = 900


@dataclass
class Install:
    venv: Path
    python: Path
    helda: Path
    site_packages: Path


def environment(**extra) -> dict:
    # PYTHONPATH would let the checkout shadow the installed package
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    env.update(extra)
    return env


def run(command: list, cwd: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    """A command that must exit 0, else an AssertionError with its status and stderr."""
    command = [str(part) for part in command]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=cwd, env=env or environment(), capture_output=True, text=True,
                                timeout=COMMAND_LIMIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise AssertionError(f"{' '.join(command)} (in {cwd}) still running after {error.timeout} s") from None
    print(f"{time.monotonic() - started:6.1f} s  {' '.join(command)}")
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(command)} (in {cwd}) exited {result.returncode}:\n{result.stderr}")
    return result


@pytest.fixture(scope="module")
def install(tmp_path_factory) -> Install:
    base = tmp_path_factory.mktemp("wheel")
    env = environment(PIP_CACHE_DIR=str(base / "pip_cache"))
    quiet = ["--disable-pip-version-check", "-q"]

    # setuptools writes build/ and an egg-info into the source folder, so the wheel is built from a copy
    source = base / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy2(ROOT / name, source / name)
    shutil.copytree(ROOT / "helda", source / "helda", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    wheels = base / "wheels"
    run([sys.executable, "-m", "pip", "wheel", *quiet, "--no-deps", "-w", wheels, source], base, env)
    built = sorted(wheels.glob("helda-*.whl"))
    assert len(built) == 1, f"expected one HELDA wheel in {wheels}, found {[path.name for path in built]}"

    venv = base / "venv"
    run([sys.executable, "-m", "venv", venv], base, env)
    python = venv / "bin" / "python"
    run([python, "-m", "pip", "install", *quiet, built[0]], base, env)

    site = run([python, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"], base).stdout.strip()
    return Install(venv, python, venv / "bin" / "helda", Path(site))


def test_installed_package_is_the_one_imported(install, tmp_path):
    found = Path(run([install.python, "-c", "import helda; print(helda.__file__)"], tmp_path).stdout.strip())
    assert found.is_relative_to(install.site_packages), found
    assert not found.is_relative_to(ROOT), found
    assert install.helda.is_file()


def test_discover_matches_the_checkout(install, tmp_path_factory):
    folder = tmp_path_factory.mktemp("discover")
    installed = run([install.helda, "discover", "DFFHQNx1"], folder).stdout

    # a build folder of the checkout may hold a measured switch-resistance table, so the checkout is
    # pointed at an empty one and reads the packaged table as the installed command does
    unused = tmp_path_factory.mktemp("checkout_build") / "build"
    checkout = run([sys.executable, "-m", "helda.cli", "discover", "DFFHQNx1", "--build", unused], ROOT).stdout
    assert "DFFHQNx1" in installed
    assert installed == checkout


def test_one_table_library_from_an_empty_folder(install, tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    output = run([install.helda, "characterise", ONE_TABLE], folder).stdout

    # run count line of the command
    lines = RUN_LINE.findall(output)
    assert len(lines) == 1, f"no single run count line in the output of helda characterise:\n{output}"
    runs, cap, workers = (int(value) for value in lines[0])
    assert cap == tomllib.loads(ONE_TABLE.read_text())["characterise"]["max_runs"]
    assert 0 < runs <= cap, output
    assert workers >= 1

    # one timing group, rise edge only
    library = folder / "build" / "lib" / "tt" / "helda_wheel_test_tt.lib"
    assert library.is_file(), f"{library} was not written"
    text = library.read_text()
    assert len(re.findall(r"^\s*timing \(\) \{", text, re.MULTILINE)) == 1
    for group in ("cell_rise", "rise_transition"):
        assert re.search(rf"^\s*{group} \(", text, re.MULTILINE), f"{library} has no {group}"
    for group in ("cell_fall", "fall_transition"):
        assert not re.search(rf"^\s*{group} \(", text, re.MULTILINE), f"{library} has {group}"


def test_paths_and_power_from_an_empty_folder(install, tmp_path_factory):
    folder = tmp_path_factory.mktemp("checks")
    assert SAMPLE.is_file(), f"{SAMPLE} is missing"
    run([install.helda, "paths", SAMPLE, "--build", "build"], folder)
    assert (folder / "build" / "reports" / "paths.md").is_file()
    run([install.helda, "power", SAMPLE, "--build", "build"], folder)
    assert (folder / "build" / "power" / "power.md").is_file()


def test_missing_deck_template_is_named(install, tmp_path_factory):
    copy = tmp_path_factory.mktemp("broken_install")
    shutil.copytree(install.site_packages / "helda", copy / "helda", ignore=shutil.ignore_patterns("__pycache__"))
    missing = copy / "helda" / "spice" / "decks" / "device_on.sp"
    missing.unlink()

    folder = tmp_path_factory.mktemp("broken_characterise")
    start = f"import sys; sys.path.insert(0, {str(copy)!r}); from helda.cli import main; sys.exit(main(sys.argv[1:]))"
    with pytest.raises(AssertionError) as failure:
        run([install.python, "-c", start, "characterise", ONE_TABLE], folder)
    assert f"package file decks/device_on.sp of helda.spice is missing from the install ({missing})" \
        in str(failure.value)
