# Bench test runner: one ngspice run in a folder of its own, and the figures that it prints

import os
import re
import shutil
import subprocess

import pytest

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def kit_lib(corner="tt"):
    """The .lib line of the kit's combined models at a corner."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("the bench test needs PDK_ROOT")
    return f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}"


def ngspice(folder, deck_text, timeout=600):
    """Run one deck on one thread in folder; return the exit code and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("the bench test needs ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result.returncode, result.stdout + result.stderr


def printed(log):
    """Every 'name = number' line of a log; a line whose value is no number is left out."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    return values


def run_deck(folder, title, body, cells, temperature=27, corner=None):
    """Run a bench body on the given cells, with the kit's models where a corner is given; return the log and
    every printed figure."""
    header = [f"* {title}", ".param vdd=1.2", f".temp {temperature}"]
    if corner:
        header.insert(1, kit_lib(corner))
    _, log = ngspice(folder, "\n".join(header) + "\n" + cells + body)
    return log, printed(log)
