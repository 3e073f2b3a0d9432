"""Pufcyc behavioural model.

One residue step of a flip-around set (Cs sampled with Cf, Cs to VR(D), Cf around the op-amp):

    OUT = (1 + Cs/Cf) Vs - (Cs/Cf) VR(D)                      ideal, VR(-1, 0, +1) = 0.3, 0.6, 0.9 V
    OUT = VR0 + (OUT_ideal - VR0) / (1 + 1/(A0 beta)) + c + k (VR(D) - Vs)
                                                              finite gain, the step's offset c,
                                                              and k of the Cs bottom's own step
    D   = +1 above VTH, -1 below VTL, else 0                  on VIN for D1, on OUT at 125 ns after

Set A serves steps 1, 3, 5, 7 and set B steps 2, 4, 6, 8, each with its own Cs/Cf. The offset c
is the first step's (after the op-amp's reset) or its set's, taken where VR(D) = Vs. k is how the
first step's error moves with VR(D) - Vs in circuit (the references' drop at the pins from the
ladder's current, capacitance on the summing node that follows OUT beyond Cf), applied to every
step: a changed digit moves the residue by k x 0.3 V, which the redundancy does not correct.
A step of error e0 slews at SR while |e| > SR tau, then decays as exp(-t/tau); it starts after
the phase chain and is read at the comparators' instant (CLK falling) and at the next sampling
instant.
Each sample carries the sampling network's kT/(Cs + Cf) and, from step 2 on, the op-amp's noise
at OUT (an estimate from .noise: ngspice has no periodic noise analysis), drawn from a seeded
numpy Generator. The digits merge as rtl/pufcyc_seq.sv does:

    S = sum_k D_k 2^(9-k),  code = clamp((S + 512) >> 2, 0, 255)
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, fields

import numpy as np

VR0, VR1, VR2 = 0.3, 0.6, 0.9
VR = np.array([VR0, VR1, VR2])          # indexed by D + 1
VTH, VTL = 0.675, 0.525                  # ladder taps, 5/8 and 3/8
FULL_SCALE = VR2 - VR0
LSB = FULL_SCALE / 256
T_CLK = 250e-9
T_CMP = 125e-9                           # comparators fire at CLK falling
T_CHAIN = 6e-9                           # edge to amplify switches closed (budget, row phase_chain)
K_B = 1.380649e-23
STEPS = 8
SEED = 4096                              # noise seed; a mismatch sample adds its own
SINE_N, SINE_CYCLES = 4096, 2039         # the bench's record: 199.1 kHz, where D1's early decision is widest


class FigureError(ValueError):
    """A block figure that the model needs is missing, garbled or not finite."""


# ---- block figures ----

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text: str, names) -> dict[str, float]:
    """The last 'name = number' of each name in text. Missing, garbled or non-finite raises."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
        if not hits:
            raise FigureError(f"figure {name!r} is missing")
        if not re.fullmatch(_NUMBER, hits[-1]):
            raise FigureError(f"figure {name!r} is garbled: {hits[-1]!r}")
        value = float(hits[-1])
        if not math.isfinite(value):
            raise FigureError(f"figure {name!r} is not finite: {hits[-1]!r}")
        found[name] = value
    return found


@dataclass(frozen=True)
class Params:
    """What the model uses, in SI units, from the block benches."""
    cs_cf_a: float      # Cs/Cf of set A
    cs_cf_b: float      # Cs/Cf of set B
    csum_a: float       # Cs + Cf of set A (F): kT/C
    csum_b: float
    a0: float           # op-amp DC gain (V/V)
    beta: float         # feedback factor of the flip-around loop
    tau: float          # closed-loop time constant (s)
    sr_up: float        # slew rate, rising and falling (V/s)
    sr_dn: float
    vth: float          # trip levels at OUT: ladder tap plus comparator offset (V)
    vtl: float
    ofs_first: float    # residue offset at OUT: step 1 (after reset), set A, set B (V)
    ofs_a: float
    ofs_b: float
    ref_k: float        # residue at OUT per volt of VR(D) - Vs, beyond the ideal (V/V)
    vn_amp: float       # op-amp and loop noise at OUT, rms (V), an estimate from .noise
    temp_k: float

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FigureError(f"parameter {f.name} is not a finite number: {value!r}")
        for name in ("cs_cf_a", "cs_cf_b", "csum_a", "csum_b", "a0", "beta", "tau", "sr_up",
                     "sr_dn", "temp_k"):
            if getattr(self, name) <= 0:
                raise FigureError(f"parameter {name} must be positive: {getattr(self, name)!r}")
        if not self.vtl < self.vth:
            raise FigureError(f"lower trip level {self.vtl} is not below the upper {self.vth}")

    # the printed figures that from_figures reads
    FIGURES = ("temp_c", "cs_cf_a_pct", "cs_cf_b_pct", "csum_a_ff", "csum_b_ff", "tap_n_v",
               "ofs_n_mv", "tap_p_v", "ofs_p_mv", "a0_db", "beta", "tau_ns", "sr_up_v_per_us",
               "sr_dn_v_per_us", "ofs_first_mv", "ofs_a_mv", "ofs_b_mv", "ref_k_mv_per_v",
               "noise_amp_uv_rms")

    @classmethod
    def from_figures(cls, fig: dict[str, float]) -> "Params":
        """From the printed figures (units in their names); a missing one raises."""
        def get(name):
            if name not in fig:
                raise FigureError(f"figure {name!r} is missing")
            value = fig[name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FigureError(f"figure {name!r} is not a finite number: {value!r}")
            return float(value)
        return cls(
            cs_cf_a=1 + get("cs_cf_a_pct") / 100, cs_cf_b=1 + get("cs_cf_b_pct") / 100,
            csum_a=get("csum_a_ff") * 1e-15, csum_b=get("csum_b_ff") * 1e-15,
            a0=10 ** (get("a0_db") / 20), beta=get("beta"), tau=get("tau_ns") * 1e-9,
            sr_up=get("sr_up_v_per_us") * 1e6, sr_dn=get("sr_dn_v_per_us") * 1e6,
            vth=get("tap_n_v") + get("ofs_n_mv") * 1e-3,
            vtl=get("tap_p_v") + get("ofs_p_mv") * 1e-3,
            ofs_first=get("ofs_first_mv") * 1e-3, ofs_a=get("ofs_a_mv") * 1e-3,
            ofs_b=get("ofs_b_mv") * 1e-3, ref_k=get("ref_k_mv_per_v") * 1e-3,
            vn_amp=get("noise_amp_uv_rms") * 1e-6,
            temp_k=get("temp_c") + 273.15)

    def ktc(self, s: str) -> float:
        """rms of kT/(Cs + Cf) sampled on set s ('a' or 'b'), V."""
        return math.sqrt(K_B * self.temp_k / (self.csum_a if s == "a" else self.csum_b))

    def noise_in(self) -> float:
        """Input-referred rms of the sampled noise of all steps (each step halves what follows)."""
        var = self.ktc("a") ** 2
        for k in range(2, STEPS + 1):
            var += (self.ktc("a" if k % 2 else "b") ** 2 + self.vn_amp ** 2) / 4 ** (k - 1)
        return math.sqrt(var)


# ---- one step ----

def residue(vs, d, cs_cf: float, a0: float, beta: float, ofs: float, ref_k: float = 0.0):
    """Settled OUT of one step: gain (1 + Cs/Cf), finite gain through beta, the step's offset,
    and ref_k times the step of the Cs bottom, VR(D) - Vs."""
    vr = VR[np.asarray(d) + 1]
    ideal = (1 + cs_cf) * vs - cs_cf * vr
    return VR0 + (ideal - VR0) / (1 + 1 / (a0 * beta)) + ofs + ref_k * (vr - vs)


def settle(v0, v1, t: float, tau: float, sr_up: float, sr_dn: float):
    """OUT a time t after a step from v0 toward v1: slew while |e| > SR tau, then exp(-t/tau)."""
    e0 = np.asarray(v1, dtype=float) - v0
    sr = np.where(e0 > 0, sr_up, sr_dn)
    v_lin = sr * tau
    t_slew = np.maximum(np.abs(e0) - v_lin, 0) / sr
    e = np.where(t < t_slew, np.abs(e0) - sr * t,
                 np.minimum(np.abs(e0), v_lin) * np.exp(-(t - t_slew) / tau))
    return v1 - np.sign(e0) * e


def settle_time(step: float, tol: float, tau: float, sr: float) -> float:
    """Time for a step of size step to come within tol, by the same slew-then-linear law."""
    v_lin = sr * tau
    if abs(step) <= tol:
        return 0.0
    if abs(step) <= v_lin:
        return tau * math.log(abs(step) / tol)
    return (abs(step) - v_lin) / sr + tau * math.log(v_lin / tol)


def digit(v, vth: float, vtl: float):
    """+1 above the upper trip level, -1 below the lower, else 0."""
    v = np.asarray(v)
    return np.where(v > vth, 1, np.where(v < vtl, -1, 0))


def merge(d) -> np.ndarray:
    """Codes from digits D1..D9 (shape (9, n)): S = sum D_k 2^(9-k), clamp((S + 512) >> 2)."""
    d = np.asarray(d, dtype=np.int64)
    if d.shape[0] != STEPS + 1:
        raise ValueError(f"{STEPS + 1} digits a sample, got {d.shape[0]}")
    weights = 2 ** np.arange(STEPS, -1, -1, dtype=np.int64)
    s = weights @ d
    return np.clip(np.right_shift(s + 512, 2), 0, 255)


# ---- the converter ----

def convert(vin, p: Params, rng: np.random.Generator | None, vin_d1=None) -> np.ndarray:
    """Codes of the samples vin (V). D1 is decided on vin_d1 (VIN at clock 0's CLK falling, 125 ns
    before the sampling instant; default vin). rng None: no noise."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    vin_d1 = vin if vin_d1 is None else np.atleast_1d(np.asarray(vin_d1, dtype=float))
    n = vin.size

    def noise(sigma):
        return 0.0 if rng is None else rng.normal(0.0, sigma, n)

    d = np.empty((STEPS + 1, n), dtype=np.int64)
    d[0] = digit(vin_d1, p.vth, p.vtl)
    vs = vin + noise(p.ktc("a"))
    out = np.full(n, VR0)                                    # op-amp in unity-gain reset
    for k in range(1, STEPS + 1):
        s = "a" if k % 2 else "b"
        cs_cf = p.cs_cf_a if s == "a" else p.cs_cf_b
        ofs = p.ofs_first if k == 1 else (p.ofs_a if s == "a" else p.ofs_b)
        target = residue(vs, d[k - 1], cs_cf, p.a0, p.beta, ofs, p.ref_k)
        d[k] = digit(settle(out, target, T_CMP - T_CHAIN, p.tau, p.sr_up, p.sr_dn), p.vth, p.vtl)
        out = settle(out, target, T_CLK - T_CHAIN, p.tau, p.sr_up, p.sr_dn)
        nxt = "b" if s == "a" else "a"                        # the other set samples OUT
        vs = out + noise(math.hypot(p.ktc(nxt), p.vn_amp))
    return merge(d)


def ideal_params(temp_c: float = 27.0) -> Params:
    """An ideal converter: ratios of one, gain near infinite, fast settling, no offsets; kT/C of
    400 fF."""
    return Params(cs_cf_a=1.0, cs_cf_b=1.0, csum_a=400e-15, csum_b=400e-15, a0=1e12, beta=0.5,
                  tau=1e-9, sr_up=1e12, sr_dn=1e12, vth=VTH, vtl=VTL, ofs_first=0.0, ofs_a=0.0,
                  ofs_b=0.0, ref_k=0.0, vn_amp=0.0, temp_k=temp_c + 273.15)


# ---- test signals and measures ----

def coherent_sine(n: int, cycles: int, dbfs: float = -1.0, delay: float = 0.0,
                  fs: float = 1 / (10 * T_CLK)) -> np.ndarray:
    """n samples of a sine of `cycles` whole periods, dbfs below full scale, about mid-scale,
    each taken `delay` seconds before its sampling instant."""
    if math.gcd(n, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {n} samples is not coherent with every code")
    amp = FULL_SCALE / 2 * 10 ** (dbfs / 20)
    t = np.arange(n) / fs - delay
    return VR1 + amp * np.sin(2 * np.pi * cycles * fs / n * t + 0.1)


def sine_codes(p: Params, rng: np.random.Generator | None, n: int = SINE_N,
               cycles: int = SINE_CYCLES) -> np.ndarray:
    """Codes of a -1 dBFS coherent sine, D1 decided on VIN T_CMP before each sampling instant."""
    x = coherent_sine(n, cycles)
    return convert(x, p, rng, coherent_sine(n, cycles, delay=T_CMP))


def sndr_db(x, cycles: int) -> float:
    """SNDR (dB) of a coherent record, no window: the signal bin against every other bin but DC."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if not 0 < cycles < n / 2:
        raise ValueError(f"signal bin {cycles} outside 1..{n // 2 - 1}")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[1:(n + 1) // 2] *= 2                               # one-sided; the Nyquist bin once
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not (signal > 0 and rest > 0):
        raise ValueError("no signal, or no noise: SNDR is undefined")
    return float(10 * np.log10(signal / rest))


@dataclass(frozen=True)
class Histogram:
    dnl: np.ndarray             # LSB, codes 1 .. n_codes - 2
    missing: list[int]
    counts: np.ndarray          # every code


def ramp_histogram(codes, n_codes: int = 256) -> Histogram:
    """DNL of a ramp's codes from their histogram; the end codes take the overrange and are left
    out. Missing codes are reported by number."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= n_codes:
        raise ValueError(f"codes outside 0..{n_codes - 1}, or none")
    counts = np.bincount(codes, minlength=n_codes)
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise ValueError("the ramp never leaves the end codes")
    dnl = inner / inner.mean() - 1
    missing = [int(c) + 1 for c in np.nonzero(inner == 0)[0]]
    return Histogram(dnl, missing, counts)


def transitions(vin, codes, n_codes: int = 256) -> np.ndarray:
    """Input level of each code transition 1 .. n_codes - 1 on a rising ramp: the first vin whose
    code reaches k (NaN where it never does)."""
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes)
    out = np.full(n_codes - 1, np.nan)
    for k in range(1, n_codes):
        hit = np.nonzero(codes >= k)[0]
        if hit.size:
            out[k - 1] = vin[hit[0]]
    return out


@dataclass(frozen=True)
class OffsetCheck:
    shift_lsb: float            # largest move of a code transition (LSB)
    lost: list[int]             # codes of the reference ramp that some variant never gives


def offset_check(p: Params, variants, per_code: int = 64) -> OffsetCheck:
    """Design review R1: noise off, a ramp of per_code points a code from 8 LSB below to 8 LSB
    above full scale (beyond the untrimmed offset), converted with p and with every variant of p
    (trip levels moved): how far each code transition moves, and which of the codes 1 .. 254 are
    lost. A code that is lost moves its transition onto the next one's."""
    vin = np.linspace(VR0 - 8 * LSB, VR2 + 8 * LSB, 272 * per_code + 1)
    ref = convert(vin, p, None)
    t_ref = transitions(vin, ref)
    present = set(ref.tolist()) & set(range(1, 255))
    shift, lost = 0.0, set()
    for q in variants:
        codes = convert(vin, q, None)
        lost |= present - set(codes.tolist())
        t = transitions(vin, codes)
        both = np.isfinite(t) & np.isfinite(t_ref)
        if both.any():
            shift = max(shift, float(np.max(np.abs(t[both] - t_ref[both]))) / LSB)
    return OffsetCheck(shift, sorted(lost))


def worst(values, sense: str) -> float:
    """The worst of several runs' figures: 'min' for a lower bound, 'max' for an upper bound."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0:
        raise FigureError("no figures to select from")
    if not np.all(np.isfinite(v)):
        raise FigureError(f"a figure is not finite: {v.tolist()}")
    if sense == "min":
        return float(v.min())
    if sense == "max":
        return float(v.max())
    raise ValueError(f"sense is 'min' or 'max', not {sense!r}")
