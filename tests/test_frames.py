"""Crossing times used by the converter benches' post scripts."""
import numpy as np
import pytest

from pufcyc.frames import crossings, rising_edges


def test_crossings_both_directions():
    """pufcyc.frames.crossings: interpolated rises and falls of a triangle wave."""
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    up, down = crossings(t, v, 0.5)
    assert up.tolist() == pytest.approx([0.5, 2.5])
    assert down.tolist() == pytest.approx([1.5, 3.5])
    assert rising_edges(t, v, 0.5).tolist() == pytest.approx([0.5, 2.5])
