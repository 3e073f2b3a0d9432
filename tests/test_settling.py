"""The settling finder on exponentials of known time constant, from above and from below."""
import math

import numpy as np
import pytest

from pufcyc.settling import NotSettled, settling_time

TAU = 10e-9
TOL = 1e-3


def exp_step(v_final, amplitude, n=20001, t_end=250e-9):
    t = np.linspace(0.0, t_end, n)
    return t, v_final + amplitude * np.exp(-t / TAU)


@pytest.mark.parametrize("amplitude", [0.6, -0.6, 0.3, -0.05])
def test_exponential_known_tau(amplitude):
    """v = vf + A exp(-t/tau) leaves the band for the last time at tau ln(|A|/tol)."""
    t, v = exp_step(0.9, amplitude)
    got = settling_time(t, v, 0.0, t[-1], TOL, v_final=0.9)
    want = TAU * math.log(abs(amplitude) / TOL)
    assert got == pytest.approx(want, rel=1e-4)


def test_from_above_and_below_agree():
    t, up = exp_step(0.9, -0.6)
    _, down = exp_step(0.3, 0.6)
    a = settling_time(t, up, 0.0, t[-1], TOL, v_final=0.9)
    b = settling_time(t, down, 0.0, t[-1], TOL, v_final=0.3)
    assert a == pytest.approx(b, rel=1e-6)


def test_final_value_from_window_end():
    """Without v_final the end of the window is the final value (here within 1e-12 of it)."""
    t, v = exp_step(0.6, 0.3)
    assert settling_time(t, v, 0.0, t[-1], TOL) == pytest.approx(TAU * math.log(0.3 / TOL), rel=1e-3)


def test_step_start_offset():
    t, v = exp_step(0.6, 0.3)
    t = t + 50e-9
    assert settling_time(t, v, 50e-9, t[-1], TOL, v_final=0.6) == pytest.approx(
        TAU * math.log(0.3 / TOL), rel=1e-4)


def test_ringing_counts_last_exit():
    """An underdamped step is judged by its last exit from the band, not its first entry."""
    t = np.linspace(0, 400e-9, 40001)
    v = 0.6 - 0.3 * np.exp(-t / 40e-9) * np.cos(2 * np.pi * t / 50e-9)
    got = settling_time(t, v, 0.0, t[-1], TOL, v_final=0.6)
    env = 40e-9 * math.log(0.3 / TOL)
    assert env - 50e-9 < got <= env


def test_not_settled_raises():
    t, v = exp_step(0.9, 0.6, t_end=30e-9)
    with pytest.raises(NotSettled):
        settling_time(t, v, 0.0, t[-1], TOL, v_final=0.9)


def test_already_settled_is_zero():
    t = np.linspace(0, 1e-7, 11)
    assert settling_time(t, np.full_like(t, 0.5), 0.0, t[-1], TOL) == 0.0

