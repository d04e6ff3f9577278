# Loop gain and phase margin

import numpy as np
import pytest

from fukrel import loopgain

FREQUENCY = np.logspace(-1, 9, 201)


def two_pole(dc_gain, first, second, sign=1):
    s = 2j * np.pi * FREQUENCY
    return sign * dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_a_single_pole_loop_has_ninety_degrees():
    s = 2j * np.pi * FREQUENCY
    result = loopgain.margin(FREQUENCY, 1000 / (1 + s / (2 * np.pi * 1e3)))
    assert result.dc_gain == pytest.approx(1000)
    assert result.unity_frequency == pytest.approx(1e6, rel=0.02)
    assert result.phase_margin == pytest.approx(90.06, abs=0.5)


def test_a_two_pole_loop_matches_the_hand_margin():
    # unity near 1 MHz with the second pole at 1 MHz gives about 52 degrees
    result = loopgain.margin(FREQUENCY, two_pole(1000, 1e3, 1e6))
    w = result.unity_frequency
    hand = 180 - np.degrees(np.arctan(w / 1e3) + np.arctan(w / 1e6))
    assert abs(np.abs(two_pole(1000, 1e3, 1e6)[np.argmin(abs(FREQUENCY - w))])) == pytest.approx(1, rel=0.1)
    assert result.phase_margin == pytest.approx(hand, abs=0.5)
    assert 45 < result.phase_margin < 60


def test_a_positive_loop_has_no_margin():
    result = loopgain.margin(FREQUENCY, two_pole(1000, 1e3, 1e6, sign=-1))
    assert result.dc_gain < 0
    assert result.phase_margin is None


def test_a_loop_below_unity_has_no_crossing():
    result = loopgain.margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    assert result.unity_frequency is None


@pytest.mark.parametrize("first_phase, second_phase, worst", [(-100, -150, 2), (-150, -100, 1)])
def test_the_smaller_margin_of_two_crossings_is_kept(first_phase, second_phase, worst):
    # fall through unity near 10 kHz, rise again, fall again near 10 MHz
    logf = np.log10(FREQUENCY)
    magnitude = np.interp(logf, [-1, 3, 5, 6, 8, 9], [1, 1, -1, 0.5, -1, -2])
    phase = np.interp(logf, [-1, 3, 4.5, 5.5, 7, 9], [0, first_phase, first_phase, second_phase, second_phase, -170])
    result = loopgain.margin(FREQUENCY, 10 ** magnitude * np.exp(1j * np.radians(phase)))
    expected = 180 + (first_phase if worst == 1 else second_phase)
    assert result.phase_margin == pytest.approx(expected, abs=0.5)
    assert (result.unity_frequency < 1e5) == (worst == 1)


@pytest.mark.parametrize("source, load", [(1e3, 9e3), (9e3, 1e3)])
def test_double_injection_recovers_a_known_loop(source, load):
    # an inverting gain of 10 driving its own input through the source and load impedances
    gain = 10.0
    ratio = source / load
    vy = 1 / (1 + gain + ratio)
    vx = vy - 1
    node = 1 / (1 / load + (gain + 1) / source)
    iy = node / load
    t = loopgain.combine(loopgain.voltage_ratio(vx, vy), loopgain.current_ratio(iy))
    assert t == pytest.approx(gain * load / (load + source))


@pytest.mark.parametrize("frequency, t", [
    ([1.0], [1.0]),
    ([1.0, 1.0], [2.0, 0.5]),
    ([1.0, 2.0], [2.0, np.nan]),
    ([0.0, 2.0], [2.0, 0.5]),
])
def test_bad_data_fails(frequency, t):
    with pytest.raises(loopgain.LoopGainError):
        loopgain.margin(np.array(frequency), np.array(t, dtype=complex))
