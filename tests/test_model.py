"""The model's measures: SNDR, ramp histogram, worst-case selection, block figures."""
import math

import numpy as np
import pytest

from pufcyc import model
from pufcyc.model import FigureError

FIGURES = {
    "cs_cf_a_pct": 0.1, "cs_cf_b_pct": -0.05, "csum_a_ff": 404.5, "csum_b_ff": 404.6,
    "a0_db": 70.7, "beta": 0.388, "tau_ns": 7.5, "sr_up_v_per_us": 26.0, "sr_dn_v_per_us": 26.5,
    "tap_n_v": 0.6747, "ofs_n_mv": 0.63, "tap_p_v": 0.5248, "ofs_p_mv": 1.67,
    "ofs_first_mv": -5.4, "ofs_a_mv": 2.4, "ofs_b_mv": 0.9, "ref_k_mv_per_v": 7.3,
    "noise_amp_uv_rms": 430.0,
    "temp_c": 27.0,
}


def test_sndr_of_sine_with_known_noise():
    n, cycles, amp, sigma = 4096, 1021, 0.25, 1e-3
    rng = np.random.default_rng(7)
    x = 0.6 + amp * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.3)
    noise = rng.normal(0, sigma, n)
    expected = 10 * math.log10((amp ** 2 / 2) / sigma ** 2)          # 44.95 dB
    assert model.sndr_db(x + noise, cycles) == pytest.approx(expected, abs=0.2)
    # the record's own noise power, not its nominal sigma: equal to within rounding
    exact = 10 * math.log10((amp ** 2 / 2) / np.var(noise))
    assert model.sndr_db(x + noise, cycles) == pytest.approx(exact, abs=0.05)


def test_sndr_of_ideal_converter_is_quantisation():
    p = model.ideal_params()
    x = model.coherent_sine(4096, 2039)
    codes = model.convert(x, p, None)
    # 6.02 N + 1.76 dB, less the 1 dB of back-off
    assert model.sndr_db(codes, 2039) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.5)


def test_sndr_needs_coherent_record():
    with pytest.raises(ValueError):
        model.coherent_sine(4096, 1024)
    with pytest.raises(ValueError):
        model.sndr_db(np.ones(64), 3)


def test_ramp_histogram_reports_removed_code():
    codes = np.repeat(np.arange(256), 40)
    hist = model.ramp_histogram(codes)
    assert hist.missing == [] and np.allclose(hist.dnl, 0)
    cut = codes[codes != 77]
    hist = model.ramp_histogram(cut)
    assert hist.missing == [77]
    assert hist.dnl[77 - 1] == pytest.approx(-1, abs=0.01)


def test_ramp_through_ideal_model_has_every_code():
    ramp = np.linspace(0.29, 0.91, 256 * 32)
    hist = model.ramp_histogram(model.convert(ramp, model.ideal_params(), None))
    assert hist.missing == []
    assert np.max(np.abs(hist.dnl)) < 0.1


def test_ramp_with_a_stuck_digit_misses_codes():
    """Set B's Cs/Cf far off (a ratio of 0.9): the model itself loses codes, and says which."""
    p = model.ideal_params()
    bad = model.Params(**{**p.__dict__, "cs_cf_b": 0.9})
    ramp = np.linspace(0.29, 0.91, 256 * 32)
    hist = model.ramp_histogram(model.convert(ramp, bad, None))
    assert hist.missing and all(1 <= c <= 254 for c in hist.missing)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_selection_either_order(order):
    runs = [48.2, 47.1, 49.0, 47.9][::order]
    assert model.worst(runs, "min") == 47.1
    assert model.worst(runs, "max") == 49.0


def test_worst_case_rejects_nan_and_empty():
    with pytest.raises(FigureError):
        model.worst([48.0, float("nan")], "min")
    with pytest.raises(FigureError):
        model.worst([], "max")
    with pytest.raises(ValueError):
        model.worst([1.0], "mean")


def test_figures_read_and_build_params():
    text = "\n".join(f"{k} = {v}" for k, v in FIGURES.items())
    fig = model.read_figures(text, FIGURES)
    p = model.Params.from_figures(fig)
    assert p.vth == pytest.approx(0.6747 + 0.63e-3)
    assert p.a0 == pytest.approx(10 ** (70.7 / 20))


@pytest.mark.parametrize("line", ["a0_db = ", "a0_db = 7O.7", "a0_db = nan", "a0_db = inf",
                                  "a0_db = 70.7dB"])
def test_garbled_figure_fails(line):
    text = "\n".join(f"{k} = {v}" for k, v in FIGURES.items() if k != "a0_db") + "\n" + line
    with pytest.raises(FigureError):
        model.read_figures(text, FIGURES)


def test_missing_figure_fails():
    text = "\n".join(f"{k} = {v}" for k, v in FIGURES.items() if k != "beta")
    with pytest.raises(FigureError, match="beta"):
        model.read_figures(text, FIGURES)
    with pytest.raises(FigureError, match="beta"):
        model.Params.from_figures({k: v for k, v in FIGURES.items() if k != "beta"})


def test_non_finite_parameter_fails():
    with pytest.raises(FigureError):
        model.Params.from_figures({**FIGURES, "tau_ns": float("nan")})
    with pytest.raises(FigureError):
        model.Params.from_figures({**FIGURES, "sr_up_v_per_us": -1.0})


def test_merge_matches_the_sequencer():
    # all -1: 0; all 0: 128; all +1: 255; hand-checked codes of the design review
    assert model.merge(-np.ones((9, 1))).tolist() == [0]
    assert model.merge(np.zeros((9, 1))).tolist() == [128]
    assert model.merge(np.ones((9, 1))).tolist() == [255]
    vin = [0.30, 0.32, 0.35, 0.5999, 0.6, 0.85, 0.88, 0.9]
    assert model.convert(vin, model.ideal_params(), None).tolist() == [0, 8, 21, 128, 128, 234,
                                                                       247, 255]


def test_offset_within_redundancy_moves_no_transition():
    """R1: trip levels moved by +-60 mV move each code transition by the last comparison's share
    only (60 mV / 256 at the input, 0.1 LSB); 80 mV, outside the +-75 mV window, loses codes."""
    p = model.ideal_params()
    vin = np.linspace(0.3, 0.9, 30001)
    ref = model.transitions(vin, model.convert(vin, p, None))
    for dv in (-0.06, 0.06):
        moved = model.Params(**{**p.__dict__, "vth": p.vth + dv, "vtl": p.vtl + dv})
        codes = model.convert(vin, moved, None)
        assert np.max(np.abs(model.transitions(vin, codes) - ref)) < 0.11 * model.LSB
    outside = model.Params(**{**p.__dict__, "vth": p.vth + 0.08, "vtl": p.vtl + 0.08})
    assert len(set(model.convert(vin, outside, None).tolist())) < 256


def test_settle_slews_then_decays():
    tau, sr = 5e-9, 25e6
    v = model.settle(0.3, 0.9, np.array([0.0, 10e-9, 1e-6]), tau, sr, sr)
    assert v[0] == pytest.approx(0.3)
    assert v[1] == pytest.approx(0.3 + sr * 10e-9)             # still slewing
    assert v[2] == pytest.approx(0.9, abs=1e-9)
    t1 = model.settle_time(0.6, 1e-3, tau, sr)
    assert model.settle(0.3, 0.9, t1, tau, sr, sr) == pytest.approx(0.9 - 1e-3, abs=1e-9)


def test_noise_is_seeded():
    p = model.Params.from_figures(FIGURES)
    x = model.coherent_sine(1024, 509)
    a = model.convert(x, p, np.random.default_rng([model.SEED, 3]))
    b = model.convert(x, p, np.random.default_rng([model.SEED, 3]))
    assert np.array_equal(a, b)


def four_corners(p, vth, vtl, dv=0.06):
    return [model.Params(**{**p.__dict__, "vth": vth + a, "vtl": vtl + b})
            for a in (-dv, dv) for b in (-dv, dv)]


def test_r1_check_inside_the_window():
    """Offsets of -60 and +60 mV, four combinations: an ideal converter moves its transitions by
    the last comparison's share only; with the first step's reference term (k = 7.3 mV/V) a
    changed digit moves the residue by 2.2 mV, and a transition by under 1 LSB; no code is lost."""
    ideal = model.ideal_params()
    r = model.offset_check(ideal, four_corners(ideal, model.VTH, model.VTL))
    assert r.lost == [] and 0 < r.shift_lsb < 0.11
    p = model.Params.from_figures(FIGURES)
    r = model.offset_check(p, four_corners(p, 0.675, 0.525))
    assert r.lost == [] and 0.3 < r.shift_lsb < 1


def test_r1_check_catches_the_published_tap():
    """VTH at 0.75 V (the published design's tap): +60 mV takes it outside the window."""
    p = model.Params.from_figures({**FIGURES, "tap_n_v": 0.75})
    r = model.offset_check(p, four_corners(p, 0.75, 0.525))
    assert r.shift_lsb > 10 and len(r.lost) > 10


def test_transitions_of_a_missing_code_are_nan():
    vin = np.linspace(0, 1, 11)
    t = model.transitions(vin, np.array([0, 0, 1, 1, 3, 3, 3, 3, 3, 3, 3]), n_codes=5)
    assert t[:3].tolist() == [0.2, 0.4, 0.4] and np.isnan(t[3])


def test_residue_reference_term():
    """k moves the residue by k (VR(D) - Vs): a changed digit moves it by k x 0.3 V more than the
    ideal 0.3 V."""
    args = dict(cs_cf=1.0, a0=1e12, beta=0.5, ofs=0.0, ref_k=0.01)
    assert model.residue(0.5, -1, **args) == pytest.approx(0.7 + 0.01 * (0.3 - 0.5))
    step = model.residue(0.5, 0, **args) - model.residue(0.5, -1, **args)
    assert step == pytest.approx(-0.3 + 0.01 * 0.3)
