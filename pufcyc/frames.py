"""Codes and timing of the converter benches, from their raw files."""
from __future__ import annotations

import numpy as np

from .rawfile import Plot


# the eight DC inputs of benches/dc_sweep.sp, one frame each (V)
DC_INPUTS = np.round(0.32 + 0.08 * np.arange(8), 2)


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """(rising, falling) times at which v crosses level, linearly interpolated.

    A segment rises through level when it starts below and ends at or above it, and falls when
    it starts above and ends at or below it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    a, b = v[:-1] - level, v[1:] - level
    up, down = (a < 0) & (b >= 0), (a > 0) & (b <= 0)
    hit = up | down
    tc = np.full(len(a), np.nan)
    tc[hit] = t[:-1][hit] + (t[1:] - t[:-1])[hit] * (-a[hit]) / (b[hit] - a[hit])
    return tc[up], tc[down]


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times at which v crosses level upwards, interpolated."""
    return crossings(t, v, level)[0]


def codes_at_valid(plot: Plot, level: float, delay: float = 30e-9) -> tuple[np.ndarray, np.ndarray]:
    """(times of valid's rises, codes read delay after each).

    Code and valid are registered together and reach the analog side through dac_bridges (0 or
    vdd); the code is read delay (30 ns) after valid rises.
    """
    t = plot["time"]
    tv = rising_edges(t, plot["v(valid)"], level)
    codes = np.zeros(len(tv), dtype=int)
    for bit in range(8):
        vb = np.interp(tv + delay, t, plot[f"v(c{bit})"])
        codes += (vb > level).astype(int) << bit
    return tv, codes


def average(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own points."""
    sel = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[sel], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[sel], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def ideal_code(vin: float, vr0: float = 0.3, vr2: float = 0.9) -> int:
    """Code of the ideal 1.5-bit-per-step converter: transitions 1/8 LSB low, clamped."""
    lsb = (vr2 - vr0) / 256
    return int(min(255, max(0, np.floor((vin - vr0) / lsb + 0.125))))
