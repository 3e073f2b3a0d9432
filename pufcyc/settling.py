"""Settling time: when a waveform last leaves a band around its final value."""
from __future__ import annotations

import numpy as np


class NotSettled(ValueError):
    """The waveform does not stay within the band before the window ends."""


def settling_time(t: np.ndarray, v: np.ndarray, t0: float, t1: float, tol: float,
                  v_final: float | None = None) -> float:
    """Time from t0 until v stays within tol of v_final, over the window [t0, t1].

    The last instant at which |v - v_final| equals tol, interpolated linearly; v_final is the
    value at the window's end unless given. Still outside the band at the end raises NotSettled,
    never a number.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be one-dimensional and of equal length")
    if not t1 > t0:
        raise ValueError("empty window")
    if tol <= 0:
        raise ValueError("tolerance must be positive")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise ValueError(f"fewer than two samples in the window [{t0}, {t1}]")
    tw, vw = t[sel], v[sel]
    vf = vw[-1] if v_final is None else float(v_final)
    err = np.abs(vw - vf)
    outside = np.nonzero(err > tol)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == len(vw) - 1:
        raise NotSettled(f"still {err[-1]:.3g} from the final value at the window's end")
    # err[k] > tol >= err[k+1]: interpolate the crossing of the band's edge.
    frac = (err[k] - tol) / (err[k] - err[k + 1])
    return float(tw[k] + frac * (tw[k + 1] - tw[k]) - t0)


def first_overshoot(t: np.ndarray, v: np.ndarray, t0: float, t1: float,
                    v_start: float, v_final: float | None = None) -> float:
    """First overshoot past v_final, as a fraction of the step from v_start (0 if none).

    The peak of the first excursion beyond v_final, from the first crossing of v_final to the
    next crossing back, over the window [t0, t1].
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise ValueError(f"fewer than two samples in the window [{t0}, {t1}]")
    vw = v[sel]
    vf = vw[-1] if v_final is None else float(v_final)
    step = vf - v_start
    if step == 0:
        raise ValueError("no step: the start and final values are equal")
    past = (vw - vf) * np.sign(step)
    over = np.nonzero(past > 0)[0]
    if over.size == 0:
        return 0.0
    k0 = over[0]
    back = np.nonzero(past[k0:] <= 0)[0]
    k1 = k0 + back[0] if back.size else len(vw)
    return float(past[k0:k1].max() / abs(step))
