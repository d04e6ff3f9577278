# Block fault patch tests

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = {"startup_removed": "xschem/fukrel_core.sch", "msb_half_width": "xschem/fukrel_iref.sch",
           "output_mirror_quarter": "xschem/fukrel_iref.sch"}


@pytest.mark.parametrize("name, target", PATCHES.items())
def test_the_patch_applies_to_the_committed_schematic(tmp_path, name, target):
    # every fault must still apply after the schematic is emitted again
    copy = tmp_path / target
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / target, copy)
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith(f"Deliberate test bug for the fault {name}:")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert copy.read_text() != (ROOT / target).read_text()


def test_the_block_patches_are_reproduced(tmp_path):
    # the generator writes the committed block patches again
    result = subprocess.run(["bash", str(FAULTS / "make_block_patches.sh"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("msb_half_width", "output_mirror_quarter"):
        assert (tmp_path / f"{name}.patch").read_text() == (FAULTS / f"{name}.patch").read_text(), name


def test_the_msb_patch_halves_exactly_the_msb_units():
    text = (FAULTS / "msb_half_width.patch").read_text()
    removed = [line for line in text.splitlines() if line.startswith("-C ")]
    added = [line for line in text.splitlines() if line.startswith("+C ")]
    assert len(removed) == len(added) == 32
    assert all("name=MD5" in line and " W=0.5 " in line for line in added)


def test_the_mirror_patch_quarters_every_mirror_device():
    text = (FAULTS / "output_mirror_quarter.patch").read_text()
    added = [line for line in text.splitlines() if line.startswith("+C ")]
    names = {line.split("name=")[1].split("_")[0].split()[0] for line in added}
    assert names == {"MNX", "MNO", "MNO1", "MNO2", "MNO3"}
    assert all(" L=0.5 W=2.5 " in line for line in added)
