"""Pufcyc model bench

    python3 benches/model.py          bench model: SNDR of a -1 dBFS coherent sine
    python3 benches/model.py --dc     bench model_dc: dc_sweep's eight inputs, model against transistors

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The capacitor array is the first
instance of every deck that holds it, so that each draws the mismatch of caps_ratio.sp at the
same seed (ngspice draws in instance order).
"""
from __future__ import annotations

import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pufcyc import model  # noqa: E402
from pufcyc.frames import DC_INPUTS as DC_VINS, codes_at_valid  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402
from pufcyc.settling import settling_time  # noqa: E402

EDGES = (50e-9, 300e-9, 550e-9, 800e-9, 1050e-9)   # model_step: clock edges (the operating
END = 1300e-9                                       # point is the settled reset), and its end
# Noise: a current into the summing node charges Cf only over one step (the tops are refreshed at
# each sampling), which the continuous-time .noise cannot show: below F_SPLIT, 1/(2 pi T_CLK), it
# would count the integrated leakage noise of the off devices on INN (a millivolt at ff_hot). There
# the op-amp's own input noise over beta is taken instead; above it, the closed loop at OUT.
F_SPLIT = 1 / (2 * math.pi * 250e-9)
OFS_R1, R1_PER_CODE = 0.060, 64          # R1: forced comparator offset (V); ramp points a code
T_OPEN_T, T_OPEN_O, T_CLOSE, T_EDGE = 1.0e-9, 2.5e-9, 4.0e-9, 0.2e-9   # chain after an edge

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"meas\w*\s+\w+\s+\S+.*failed!|^Too (few|many) parameters for subcircuit", re.M)


def env(name: str) -> str:
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"model: {name} is not set (run by signoff)")
    return value


def flatten(path: Path) -> list[str]:
    """A deck's lines with the project's .include files written in, and $ROOT resolved."""
    lines = []
    for line in path.read_text().split("\n"):
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if m and not m[1].startswith("/"):
            lines += flatten((path.parent / m[1]).resolve())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def with_header(title: str, body: list[str]) -> str:
    return "\n".join([title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
                      *body, ".end", ""])


def ngspice(name: str, text: str, minutes: float = 5) -> str:
    """Runs one deck in $SIGNOFF_DIR; any error, time-out or failed measure exits non-zero."""
    work = Path(env("SIGNOFF_DIR"))
    deck, log = work / f"{name}.sp", work / f"{name}.log"
    deck.write_text(text)
    t0 = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        sys.exit(f"model: {name} took more than {minutes} min")
    out = done.stdout + done.stderr
    log.write_text(out)
    bad = [m.group(0) for m in _ERROR.finditer(out)]
    if done.returncode != 0 or bad:
        sys.exit(f"model: ngspice failed on {name} (exit {done.returncode}): "
                 f"{'; '.join(bad[:3]) or 'no message'}; see {log}")
    print(f"deck {name}: {time.monotonic() - t0:.1f} s")
    return out


def project_deck(rel: str) -> str:
    """A bench deck of benches/ as it is, after the header and the netlist."""
    lines = flatten(ROOT / rel)
    return with_header(lines[0], lines[1:-1] if lines[-1].strip() == "" else lines[1:])


# ---- the stage around the op-amp, as cells/pufcyc_core.spice wires it, through the converter
# benches' own sources (benches/lib/sources.spice) ----

PHASES = ("TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO BCO_B BFO BFO_B "
          "BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B").split()
TOPS = {"TA0", "TB0"}                     # group T: opens first, the sampling instant
MUX = {"MIN", "MOU"}


def switches(smp=0, ampa=0, ampb=0, rst=0, da=0, db=0) -> dict[str, int]:
    """Switches on, from the controls (doc/interfaces.md, phase nets); da, db are D of each set."""
    return {"TA0": not ampa, "TAI": ampa, "AIN": smp, "ACO": not ampa and not smp, "AFO": not smp,
            "AR0": ampa and da == -1, "AR1": ampa and da == 0, "AR2": ampa and da == 1,
            "TB0": not ampb, "TBI": ampb, "BCO": not ampb, "BFO": 1,
            "BR0": ampb and db == -1, "BR1": ampb and db == 0, "BR2": ampb and db == 1,
            "RS": rst, "MIN": smp, "MOU": not smp}


def gate_level(net: str, on: dict[str, int]) -> int:
    """1 for a gate at VDD: an NMOS gate of a switch that is on, a PMOS gate (_B) of one off."""
    sw = net[:-2] if net.endswith("_B") else net
    return int(bool(on[sw])) ^ net.endswith("_B")


STAGE = """\
xcaps a_top a_cs a_cf b_top b_cs b_cf 0 pufcyc_caps
vdd  vdd 0 {{vdd}}
ven  en 0 {{vdd}}
vr0  vr0i 0 0.3
vr1  vr1i 0 0.6
vr2  vr2i 0 0.9
xref vr0i vr1i vr2i vr0 vr1 vr2 0 pufcyc_refs
{vin}
xvs  vins vin 0 pufcyc_vsrc
xb   vdd 0 en vbp vbn pufcyc_bias
xa   vdd 0 en vbp vr0 inn outa pufcyc_opamp
vi   outa out dc 0 ac 0
xsw  vdd 0 vin out inn cin vr0 vr1 vr2 a_top a_cs a_cf b_top b_cs b_cf {phases} pufcyc_switches
xl   vr0 vr2 vtl vth en vdd 0 pufcyc_ladder
* comparators in reset (clock low): their input load on CIN
vck  cclk 0 0
xn   vdd 0 cclk cin vth qh qhb en pufcyc_cmpn
xp   vdd 0 cclk cin vtl ql qlb en pufcyc_cmpp
* wiring, as the core's estimates
cw_inn inn 0 8f
cw_out out 0 25f
cw_at  a_top 0 5f
cw_bt  b_top 0 5f
cw_acs a_cs 0 5f
cw_acf a_cf 0 5f
cw_bcs b_cs 0 5f
cw_bcf b_cf 0 5f
cw_cin cin 0 10f
cw_vbp vbp 0 20f
.include {sources}
.option method=gear reltol=1e-4
"""


def stage(vin: str, gates: list[str]) -> list[str]:
    text = STAGE.format(vin=vin, phases=" ".join(p.lower() for p in PHASES),
                        sources=ROOT / "benches/lib/sources.spice")
    return text.split("\n") + gates


def amp_deck() -> str:
    """Set A amplifying (D = -1), set B sampling OUT: op-amp DC gain at OUT 0.3, 0.6, 0.9 V (the
    least is used), feedback factor at 1 MHz, .noise of the closed loop at OUT."""
    on = switches(ampa=1, da=-1)
    gates = [f"v{p.lower()} {p.lower()} 0 {'{vdd}' if gate_level(p, on) else 0}" for p in PHASES]
    body = stage("vin  vins 0 0.6", gates) + [
        "* ideal DC loop for the operating point, open above 1 Hz (as benches/opamp_ac.sp): INN at",
        "* OUT - VOFF, held above 0.2 V; unheld, the loop also solves with INN far below ground",
        "* (the junctions of the switches on INN), which a mismatch sample found at OUT 0.88 V",
        "voff voffn 0 dc 0.3", "bdc fbdc 0 v = max(v(out) - v(voffn), 0.2)", "lfb fbdc inn 1e9",
        "cac inn vac 1e-18", "vac vac 0 dc 0.3 ac 0",
        ".nodeset v(inn)=0.3",
        ".control", "set num_threads=1",
        "set a0min = 1e9",
        "foreach vt 0.3 0.6 0.9",
        "  let voffv = $vt - 0.3", "  alter voff dc = $&voffv",
        "  alter cac c = 1", "  alter vac ac = 1", "  alter vi ac = 0",
        "  op", "  echo \"out_at_$vt = $&v(out)\"",
        "  ac lin 1 1 1",
        "  let g = db(v(outa)/v(inn))",
        "  echo \"a0_at_$vt = $&g\"",
        "  let gm = $a0min", "  if g < gm", "    let gm = g", "  end", "  set a0min = \"$&gm\"",
        "end",
        "echo \"a0_db = $a0min\"",
        "alter voff dc = 0.3", "alter cac c = 1e-18", "alter vac ac = 0", "alter vi ac = 1",
        "ac lin 1 1meg 1meg",
        "let b = mag(v(inn)/v(out))", "echo \"beta = $&b\"",
        "alter vi ac = 0", "alter vac ac = 1",
        "* above F_SPLIT: the closed loop's noise at OUT",
        f"noise v(out) vac dec 10 {F_SPLIT:.6g} 10g",
        "let vn = onoise_total * 1e6", "echo \"noise_hf_uv_rms = $&vn\"",
        "* below: the op-amp's own input noise, INN held by CAC (1 F) to VAC",
        "alter cac c = 1",
        f"noise v(outa) vac dec 10 100 {F_SPLIT:.6g}",
        "let vn = inoise_total * 1e6", "echo \"noise_lf_in_uv_rms = $&vn\"",
        ".endc"]
    return with_header("model_amp: op-amp gain, feedback factor and noise of the flip-around stage",
                       body)


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t * 1e9:.4g}n {v}" for t, v in points) + ")"


def step_deck() -> str:
    """Six clocks, gates in the order of clkgen's chain: reset (A samples 0.6 V); A D=-1 (up);
    B D=+1 with A sampling 0.3 V; A D=-1 (down); reset (A samples 0.6 V); A D=0. Gives slew
    rates, time constant, each step's offset at OUT, and k (from the two steps after reset)."""
    clocks = [switches(smp=1, rst=1), switches(ampa=1, da=-1), switches(smp=1, ampb=1, db=1),
              switches(ampa=1, da=-1), switches(smp=1, rst=1), switches(ampa=1, da=0)]
    vdd = float(env("SIGNOFF_VDD"))
    gates = []
    for p in PHASES:
        sw = p[:-2] if p.endswith("_B") else p
        pts = [(0.0, gate_level(p, clocks[0]) * vdd)]
        for k, edge in enumerate(EDGES):
            a, b = gate_level(p, clocks[k]), gate_level(p, clocks[k + 1])
            if a == b:
                continue
            opens = clocks[k][sw] and not clocks[k + 1][sw]
            t = edge + ((T_OPEN_T if sw in TOPS else T_OPEN_O) if opens else T_CLOSE)
            pts += [(t, a * vdd), (t + T_EDGE, b * vdd)]
        gates.append(f"v{p.lower()} {p.lower()} 0 {pwl(pts)}")
    vin = "vin  vins 0 " + pwl([(0, 0.6), (350e-9, 0.6), (350.5e-9, 0.3), (850e-9, 0.3),
                                (850.5e-9, 0.6)])
    body = stage(vin, gates) + [
        ".control", "set num_threads=1", "save v(out) v(vin)",
        f"tran 0.5n {END * 1e9:g}n", "write model_step.raw v(out) v(vin)", ".endc"]
    return with_header("model_step: six clocks of the flip-around stage", body)


# ---- figures ----

def cmp_figures(log: str) -> dict[str, float]:
    """Trip offsets and their taps from cmp_offset.sp's log: vtap is measured before each ofs."""
    fig = model.read_figures(log, ["ofs_n_mv", "ofs_p_mv"])
    for ofs, tap in (("ofs_n_mv", "tap_n_v"), ("ofs_p_mv", "tap_p_v")):
        head = log[:log.find(f"{ofs} =")]
        fig[tap] = model.read_figures(head, ["vtap"])["vtap"]
    return fig


def caps_figures(log: str) -> dict[str, float]:
    c = model.read_figures(log, ["cs_a_ff", "ratio_a_pct", "ratio_b_pct", "sets_ab_pct"])
    csum_a = c["cs_a_ff"] * (1 + 1 / (1 + c["ratio_a_pct"] / 100))
    return {"cs_cf_a_pct": c["ratio_a_pct"], "cs_cf_b_pct": c["ratio_b_pct"],
            "csum_a_ff": csum_a, "csum_b_ff": csum_a / (1 + c["sets_ab_pct"] / 100)}


def first_below(t, err, level: float) -> float:
    """First time err falls to level, interpolated."""
    k = int(np.argmax(err <= level))
    if err[k] > level or k == 0:
        raise model.FigureError(f"the step's error never falls through {level * 1e3:g} mV")
    return float(t[k - 1] + (t[k] - t[k - 1]) * (err[k - 1] - level) / (err[k - 1] - err[k]))


def step_figures(raw: Path, fig: dict[str, float]) -> dict[str, float]:
    """Slew, time constant and each step's offset at OUT, from model_step.raw."""
    plot = read_plot(str(raw))
    t, out, vin = plot["time"], plot["v(out)"], plot["v(vin)"]

    def at(x, wave=out):
        return float(np.interp(x, t, wave))

    res = {}
    for name, e0, e1 in (("up", EDGES[0], EDGES[1]), ("dn", EDGES[2], EDGES[3])):
        t0 = e0 + T_CLOSE + T_EDGE                  # amplify switches closed
        v0, v1 = at(t0), at(e1)
        sel = (t >= t0) & (t <= e1)
        tw, frac = t[sel], (out[sel] - v0) / (v1 - v0)
        t20, t70 = (float(np.interp(x, np.maximum.accumulate(frac), tw)) for x in (0.2, 0.7))
        res[f"sr_{name}_v_per_us"] = 0.5 * abs(v1 - v0) / (t70 - t20) / 1e6
        # linear region: the error's first fall from 100 mV to 10 mV (below 10 mV the
        # second-order overshoot and leakage take over; the offsets below carry what remains)
        err = np.abs(out[sel] - v1)
        t100, t10 = (first_below(tw, err, x) for x in (100e-3, 10e-3))
        res[f"tau_{name}_ns"] = (t10 - t100) / math.log(10) * 1e9
        res[f"t_settle_{name}_ns"] = (t0 + settling_time(t, out, t0, e1, 1e-3, v1) - e0) * 1e9
    res["tau_ns"] = max(res["tau_up_ns"], res["tau_dn_ns"])
    # each step's error at OUT, before the next edge, against the model's settled value with the
    # same Cs/Cf, A0 and beta; Vs is VIN or OUT when the set's top opened
    g = 1 / (1 + 1 / (10 ** (fig["a0_db"] / 20) * fig["beta"]))
    ra, rb = 1 + fig["cs_cf_a_pct"] / 100, 1 + fig["cs_cf_b_pct"] / 100

    def step(k, wave, d, r):
        """(error, VR(D) - Vs) of the step that clock k + 1 amplifies."""
        vs, v_end = at(EDGES[k] + T_OPEN_T, wave), at((EDGES + (END,))[k + 1] - 0.5e-9)
        ideal = model.VR0 + ((1 + r) * vs - r * model.VR[d + 1] - model.VR0) * g
        return v_end - ideal, model.VR[d + 1] - vs

    first_m1, first_0 = step(0, vin, -1, ra), step(4, vin, 0, ra)     # after reset, D = -1 and 0
    set_b, set_a = step(1, out, 1, rb), step(2, vin, -1, ra)
    if abs(first_m1[1] - first_0[1]) < 0.1:
        raise model.FigureError("the two first steps do not differ in VR(D) - Vs")
    k = (first_m1[0] - first_0[0]) / (first_m1[1] - first_0[1])
    res["ref_k_mv_per_v"] = k * 1e3
    res["err_first_m1_mv"], res["err_first_0_mv"] = first_m1[0] * 1e3, first_0[0] * 1e3
    res["ofs_first_mv"] = (first_0[0] - k * first_0[1]) * 1e3
    res["ofs_b_mv"] = (set_b[0] - k * set_b[1]) * 1e3
    res["ofs_a_mv"] = (set_a[0] - k * set_a[1]) * 1e3
    return res


def parameters() -> tuple[model.Params, dict[str, float]]:
    """cmp_offset.sp and caps_ratio.sp as they are (trip levels and taps; ratios), then
    model_amp and model_step. Anything that fails or does not parse ends the run."""
    fig = {"temp_c": float(env("SIGNOFF_TEMP"))}
    fig |= cmp_figures(ngspice("cmp_offset", project_deck("benches/cmp_offset.sp")))
    fig |= caps_figures(ngspice("caps_ratio", project_deck("benches/caps_ratio.sp")))
    amp = ngspice("model_amp", amp_deck())
    fig |= model.read_figures(amp, ["a0_db", "beta", "noise_hf_uv_rms", "noise_lf_in_uv_rms"])
    for vt in ("0.3", "0.6", "0.9"):                     # the operating point that each gain is of
        out = model.read_figures(amp, [f"out_at_{vt}"])[f"out_at_{vt}"]
        if abs(out - float(vt)) > 0.05:
            raise model.FigureError(f"model_amp: OUT is {out:.4f} V where {vt} V was set")
    fig["noise_lf_uv_rms"] = fig["noise_lf_in_uv_rms"] / fig["beta"]
    fig["noise_amp_uv_rms"] = math.hypot(fig["noise_hf_uv_rms"], fig["noise_lf_uv_rms"])
    ngspice("model_step", step_deck())
    fig |= step_figures(Path(env("SIGNOFF_DIR")) / "model_step.raw", fig)
    return model.Params.from_figures(fig), fig


PARAMS = ("temp_c", "cs_cf_a_pct", "cs_cf_b_pct", "csum_a_ff", "csum_b_ff", "tap_n_v", "ofs_n_mv",
          "tap_p_v", "ofs_p_mv", "a0_db", "beta", "tau_ns", "sr_up_v_per_us", "sr_dn_v_per_us",
          "ofs_first_mv", "ofs_a_mv", "ofs_b_mv", "ref_k_mv_per_v",
          "noise_amp_uv_rms")                                            # all that Params takes


def show(fig: dict[str, float], p: model.Params):
    print("model parameters (scripts/model_records.py reads them back):")
    for name in PARAMS:
        print(f"{name} = {fig[name]:.12g}")
    for name in ("tau_up_ns", "tau_dn_ns", "err_first_m1_mv", "err_first_0_mv"):
        print(f"{name} = {fig[name]:.6g}")
    sr = p.sr_up
    model_ts = (model.T_CHAIN + model.settle_time(0.6, 1e-3, p.tau, sr)) * 1e9
    print(f"t_settle_up_ns = {fig['t_settle_up_ns']:.4g}")
    print(f"t_settle_dn_ns = {fig['t_settle_dn_ns']:.4g}")
    print(f"t_settle_up_model_ns = {model_ts:.4g}")
    print("noise: kT/C from Cs + Cf; the op-amp's share is an estimate from .noise of the closed "
          "loop (ngspice has no periodic noise analysis)")
    print(f"noise_ktc_uv_rms = {p.ktc('a') * 1e6:.4g}")
    print(f"noise_hf_uv_rms = {fig['noise_hf_uv_rms']:.4g}")
    print(f"noise_lf_uv_rms = {fig['noise_lf_uv_rms']:.4g}")
    print(f"noise_uv_rms = {p.noise_in() * 1e6:.4g}")


def r1_check(fig: dict[str, float], p: model.Params):
    """Design review R1: each comparator's offset forced to -60 and +60 mV (four combinations)."""
    variants = [dataclasses.replace(p, vth=fig["tap_n_v"] + dn, vtl=fig["tap_p_v"] + dp)
                for dn in (-OFS_R1, OFS_R1) for dp in (-OFS_R1, OFS_R1)]
    r = model.offset_check(p, variants, R1_PER_CODE)
    print(f"R1: offsets forced to +-{OFS_R1 * 1e3:g} mV on each comparator, four combinations, "
          f"noise off, on a ramp of {R1_PER_CODE} points a code, against the measured offsets")
    if r.lost:
        print("R1: codes lost: " + " ".join(map(str, r.lost[:40])) + " ..." * (len(r.lost) > 40))
    print(f"ofs60_shift_lsb = {r.shift_lsb:.4g}")
    print(f"ofs60_lost_codes = {len(r.lost)}")


def rng_for_sample() -> np.random.Generator:
    seed = [model.SEED, int(os.environ.get("SIGNOFF_SEED") or 0)]
    print(f"noise seed: {seed}")
    return np.random.default_rng(seed)


def main():
    t_start = time.monotonic()
    dc = sys.argv[1:] == ["--dc"]
    if sys.argv[1:] not in ([], ["--dc"]):
        sys.exit("usage: model.py [--dc]")
    if dc:
        # the transistor converter first: the longest run, and it needs the sequencer library
        lib = ROOT / "build/cosim/pufcyc_seq.so"
        if not lib.exists():
            sys.exit(f"model_dc: {lib} is missing (make)")
        # about 10 minutes quiet, three times that at load 13; the bench's own cap is 90
        ngspice("dc_sweep", project_deck("benches/dc_sweep.sp"), minutes=80)
        plot = read_plot(str(Path(env("SIGNOFF_DIR")) / "dc_sweep.raw"))
        _, codes = codes_at_valid(plot, float(env("SIGNOFF_VDD")) / 2)
        if len(codes) < len(DC_VINS):
            sys.exit(f"model_dc: only {len(codes)} codes from dc_sweep, {len(DC_VINS)} needed")
        tr_codes = codes[:len(DC_VINS)]
    p, fig = parameters()
    show(fig, p)
    if dc:
        md_codes = model.convert(DC_VINS, p, None)
        print("model codes, noise off (the transient has none): " + " ".join(map(str, md_codes)))
        print("transistor codes (dc_sweep.sp): " + " ".join(map(str, tr_codes)))
        print("inputs (V): " + " ".join(f"{v:.2f}" for v in DC_VINS))
        diff = model.worst(np.abs(md_codes - tr_codes), "max")
        print(f"code_diff_lsb = {diff:g}")
    else:
        codes = model.sine_codes(p, rng_for_sample())
        print(f"sine: -1 dBFS, {model.SINE_CYCLES} cycles in {model.SINE_N} samples, no window")
        print(f"sndr_db = {model.sndr_db(codes, model.SINE_CYCLES):.4f}")
        r1_check(fig, p)
    print(f"time: {time.monotonic() - t_start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (model.FigureError, ValueError, KeyError) as exc:
        sys.exit(f"model: {exc}")
