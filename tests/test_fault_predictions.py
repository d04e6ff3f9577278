# Fault prediction script tests

import importlib.util
from pathlib import Path

import pytest

from fukrel import FukrelError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fault_predictions", ROOT / "scripts" / "fault_predictions.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


@pytest.mark.parametrize("code, units", [(0, 0), (31, 31), (32, 16), (47, 31), (63, 47)])
def test_the_half_msb_loses_sixteen_units_from_code_32(code, units):
    assert script.faulted_code(code) == units


def test_the_best_code_in_both_orders():
    # unequal distances from 10 uA, given in either order
    low, high = {3: 9.7e-6, 4: 10.2e-6}, {4: 10.2e-6, 3: 9.7e-6}
    assert script.best_code(low) == (4, 10.2e-6)
    assert script.best_code(high) == (4, 10.2e-6)


def test_a_faulted_dac_runs_out_of_codes():
    # clean codes reach 10 uA at code 40, the faulted ones stop at the current of code 47 - 16
    currents = {code: (8.0 + code * 0.05) * 1e-6 for code in range(64)}
    clean, _ = script.best_code(currents)
    fault, current = script.best_code(currents, script.faulted_code)
    print(f"check clean code {clean}, faulted code {fault} at {current * 1e6:.3f} uA")
    assert clean == 40 and fault == 56 and current == pytest.approx(currents[40])
    short = {code: (8.0 + code * 0.03) * 1e-6 for code in range(64)}
    fault, current = script.best_code(short, script.faulted_code)
    assert fault == 63 and current == pytest.approx(short[47])


def test_no_code_fails():
    with pytest.raises(FukrelError, match="no code"):
        script.best_code({})


def test_the_quarter_mirror_halves_w_and_l():
    text = '[mirror_unit]\nmodel = "sky130_fd_pr__nfet_01v8_lvt"\nw = 5.0\nl = 1.0\n'
    assert script.quarter_mirror(text) == '[mirror_unit]\nmodel = "sky130_fd_pr__nfet_01v8_lvt"\nw = 2.5\nl = 0.5\n'
    with pytest.raises(FukrelError, match="no \\[mirror_unit\\]"):
        script.quarter_mirror('[mirror_unit]\nw = 5.0\nl = 1.0\n')
