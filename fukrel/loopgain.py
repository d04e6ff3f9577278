# Loop gain from double injection

from dataclasses import dataclass

import numpy as np


class LoopGainError(Exception):
    """Loop gain data that cannot give a phase margin."""


@dataclass
class Margin:
    dc_gain: float
    unity_frequency: float | None
    phase_margin: float | None


def voltage_ratio(vx, vy):
    """Tv from the voltage injection, v(y) = v(x) + vi."""
    return -np.asarray(vx) / np.asarray(vy)


def current_ratio(iy):
    """Ti from 1 A injected into x, of which iy flows through the probe to y."""
    iy = np.asarray(iy)
    return (1 - iy) / iy


def combine(tv, ti):
    """Return ratio T from Middlebrook's double injection (Tian's form)."""
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, t):
    """Return the DC gain, unity-gain frequency and phase margin of T.

    T has 0 degrees at DC for negative feedback. A loop that is positive at
    DC or never falls through |T| = 1 has no phase margin (None). With
    several crossings the smallest margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != t.shape or len(frequency) < 2:
        raise LoopGainError("frequency and T must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(t))):
        raise LoopGainError("non-finite loop gain data")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopGainError("frequencies must be positive and rising")

    dc_gain = float(np.real(t[0]))
    if dc_gain <= 0:
        return Margin(dc_gain, None, None)

    # find each fall through unity
    magnitude = np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    logf = np.log10(frequency)
    best = None
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        unity = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
        pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if best is None or pm < best[1]:
            best = (unity, pm)
    if best is None:
        return Margin(dc_gain, None, None)
    return Margin(dc_gain, float(best[0]), float(best[1]))
