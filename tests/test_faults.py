import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from helda.model import HeldaError

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
FIXTURE = Path("tests") / "fixtures" / "asap7_DFFHQNx1_DHLx1.sp"
LEFT_OUT = {".git", "build", ".venv", ".pytest_cache"}
RUN_LIMIT = 600


def copy_project(destination: Path) -> Path:
    def ignore(folder, names):
        skipped = LEFT_OUT if Path(folder) == ROOT else set()
        return [name for name in names if name in skipped or name == "__pycache__"]

    shutil.copytree(ROOT, destination, ignore=ignore, symlinks=True)
    return destination


def plant(patch: Path, tree: Path) -> None:
    if shutil.which("patch") is None:
        raise HeldaError("patch is not on PATH")

    # fuzz 0 so that a patch whose context has drifted is refused rather than placed nearby
    for trial in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", *trial, "-i", str(patch)],
                                cwd=tree, capture_output=True, text=True, timeout=RUN_LIMIT)
        if result.returncode != 0:
            raise HeldaError(f"{patch.name} does not apply to {tree}: {result.stdout}{result.stderr}")


def run_tests(tree: Path, test: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(tree))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=tree, env=environment, capture_output=True, text=True, timeout=RUN_LIMIT)


def test_removed_pullup_is_caught(tmp_path):
    test = "tests/test_recognise_fault.py"
    phrase = "a different function was found"

    clean = run_tests(copy_project(tmp_path / "clean"), test)
    assert clean.returncode == 0, clean.stdout + clean.stderr

    faulted = copy_project(tmp_path / "faulted")
    plant(FAULTS / "removed_pullup.patch", faulted)
    assert "M21 VDD" not in (faulted / FIXTURE).read_text()

    # exit code 1 is a failed test; 2 and above are collection errors or crashes, which catch nothing
    caught = run_tests(faulted, test)
    assert caught.returncode == 1, caught.stdout + caught.stderr
    assert phrase in caught.stdout


def _fixture_tree(tmp_path):
    tree = tmp_path / "tree"
    (tree / FIXTURE).parent.mkdir(parents=True)
    shutil.copy(ROOT / FIXTURE, tree / FIXTURE)
    return tree


@pytest.mark.parametrize("damage", ["stale context", "missing file", "applied twice"])
def test_patch_that_does_not_apply_fails(tmp_path, damage):
    tree = _fixture_tree(tmp_path)
    patch = tmp_path / "removed_pullup.patch"
    text = (FAULTS / "removed_pullup.patch").read_text()
    if damage == "stale context":
        patch.write_text(text.replace(" M22 N_M22_d", " M22 N_M99_d"))
    elif damage == "applied twice":
        patch.write_text(text)
        plant(patch, tree)

    before = (tree / FIXTURE).read_text()
    with pytest.raises(HeldaError, match="does not apply"):
        plant(patch, tree)
    assert (tree / FIXTURE).read_text() == before
