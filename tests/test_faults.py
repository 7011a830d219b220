import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_patch_applies_to_a_copy(patch, tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is needed to apply the fault patches")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sunlay", copy / "sunlay")
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), "a fault's first line says it is a deliberate test bug"
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_m3p_wide_fault_widens_only_the_main_core(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sunlay", copy / "sunlay")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "m3p_wide.patch")], cwd=copy, check=True)
    count = ("from sunlay.blocks.ota import bias\n"
             "c = bias.circuit()\n"
             "main = sum(d.nf for d in c.devices if d.name.split('_')[0] == 'M3p')\n"
             "replica = sum(d.nf for d in c.devices if d.name.split('_')[0] == 'RM3p')\n"
             "print(main, replica)\n")
    clean = subprocess.run([sys.executable, "-c", count], cwd=ROOT, capture_output=True, text=True, check=True)
    faulted = subprocess.run([sys.executable, "-c", count], cwd=copy, capture_output=True, text=True,
                             check=True)
    main, replica = map(int, clean.stdout.split())
    assert faulted.stdout.split() == [str(4 * main), str(replica)]
