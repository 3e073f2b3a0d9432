#!/usr/bin/env python3
"""Pufcyc model records, outside CI

    python scripts/model_records.py [--config signoff/pufcyc.toml] [--samples 30] [-j 2]
"""
from __future__ import annotations

import argparse
import dataclasses
import datetime
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pufcyc import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SINE_N, SINE_CYCLES = model.SINE_N, model.SINE_CYCLES   # the bench's record
LONG_N, LONG_CYCLES = 65536, 32623        # 199.1 kHz, as the bench's
RAMP_PER_CODE = 128
ROW, STRETCH = 45.0, 47.0                 # rows sndr and sndr_stretch (dB)


@dataclasses.dataclass
class Sample:
    corner: str
    name: str                   # the run's folder
    seed: list[int]             # the bench's noise seed
    p: model.Params
    printed: dict[str, float]   # sndr_db, ofs60_shift_lsb, ofs60_lost_codes
    sndr: float = math.nan
    dnl: float = math.nan       # largest |DNL| of the noisy ramp (LSB)
    missing: list[int] = dataclasses.field(default_factory=list)
    missing_quiet: list[int] = dataclasses.field(default_factory=list)


def run_corner(config: str, corner: str, samples: int, jobs: int, out: Path) -> str:
    cmd = ["signoff", "sim", config, "model", "--corner", corner, "--samples", str(samples),
           "-j", str(jobs), "--out", str(out)]
    print(" ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr


def read_samples(corner: str, out: Path) -> tuple[list[Sample], list[str]]:
    found, bad = [], []
    logs = (out / "spec" / "model").glob("*/command.log")
    for log in sorted(logs, key=lambda f: int(re.sub(r"\D", "", f.parent.name) or 0)):
        if "sample" not in log.parent.name:
            continue
        text = log.read_text()
        try:
            fig = model.read_figures(text, model.Params.FIGURES)
            printed = model.read_figures(text, ["sndr_db", "ofs60_shift_lsb", "ofs60_lost_codes"])
            seed = re.search(r"^noise seed: \[(\d+), (\d+)\]$", text, re.M)
            if not seed:
                raise model.FigureError("the noise seed is not printed")
            found.append(Sample(corner, log.parent.name, [int(seed[1]), int(seed[2])],
                                model.Params.from_figures(fig), printed))
        except model.FigureError as exc:
            bad.append(f"{corner} {log.parent.name}: {exc}")
    return found, bad


def ramp(p, rng):
    vin = np.linspace(model.VR0 - 8 * model.LSB, model.VR2 + 8 * model.LSB,
                      (256 + 16) * RAMP_PER_CODE)
    return model.ramp_histogram(model.convert(vin, p, rng))


def spectrum(codes):
    """dBFS of each bin of a coherent record (full scale: a sine of 256 codes peak to peak)."""
    n = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / (n / 2) ** 2   # amplitude^2
    return 10 * np.log10(np.maximum(power, 1e-30) / 128.0 ** 2)


def harmonics(cycles, n, count=5):
    bins = []
    for h in range(2, count + 1):
        b = (h * cycles) % n
        bins.append(min(b, n - b))
    return bins


def error_terms(p: model.Params, seed) -> list[tuple[str, float, float]]:
    """SNDR of the bench's record with each term made ideal in turn: (case, noise on, noise off)."""
    ideal = dataclasses.replace(model.ideal_params(p.temp_k - 273.15), csum_a=p.csum_a,
                                csum_b=p.csum_b, vn_amp=p.vn_amp)
    cases = [
        ("the model as measured", p),
        ("Cs/Cf of both sets ideal", dataclasses.replace(p, cs_cf_a=1.0, cs_cf_b=1.0)),
        ("op-amp gain ideal", dataclasses.replace(p, a0=1e12)),
        ("settling ideal", dataclasses.replace(p, tau=1e-12, sr_up=1e15, sr_dn=1e15)),
        ("step offsets zero", dataclasses.replace(p, ofs_first=0.0, ofs_a=0.0, ofs_b=0.0)),
        ("reference term zero (k)", dataclasses.replace(p, ref_k=0.0)),
        ("comparator offsets zero", dataclasses.replace(p, vth=model.VTH, vtl=model.VTL)),
        ("op-amp noise off (kT/C kept)", dataclasses.replace(p, vn_amp=0.0)),
        ("every term ideal but the sampled noise", ideal),
    ]
    out = []
    for label, q in cases:
        noisy = model.sine_codes(q, np.random.default_rng(seed))
        out.append((label, model.sndr_db(noisy, SINE_CYCLES),
                    model.sndr_db(model.sine_codes(q, None), SINE_CYCLES)))
    return out


def plot(codes, path: Path, title: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = codes.size
    db = spectrum(codes)
    f = np.arange(db.size) / n * 400.0                      # kHz at 400 kS/s
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(f[1:], db[1:], lw=0.4, color="tab:blue")
    k = int(np.argmax(db[1:])) + 1
    rest = np.delete(np.arange(1, db.size), k - 1)
    spur = rest[int(np.argmax(db[rest]))]
    ax.plot([f[k]], [db[k]], "o", ms=4, color="tab:red", label=f"signal {f[k]:.1f} kHz")
    ax.plot([f[spur]], [db[spur]], "v", ms=4, color="tab:orange",
            label=f"largest spur {f[spur]:.1f} kHz, {db[spur]:.1f} dBFS")
    ax.legend(loc="lower left", fontsize=7)
    ax.set_xlim(0, 200)
    ax.set_ylim(-130, 5)
    ax.set_xlabel("frequency (kHz, 400 kS/s)")
    ax.set_ylabel("dBFS")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def git_head() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main():
    """signoff sim of the model bench at each corner; each sample's parameters read back from its
    log; its record's SNDR must equal the printed sndr_db; a ramp (noise on and off) for DNL and
    missing codes; at the worst sample a long spectrum and the SNDR with each error term made
    ideal. Writes doc/model_records.md, failures too, and exits non-zero on any of them."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--config", default="signoff/pufcyc.toml")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--out", default="build/records/model")
    ap.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = ap.parse_args()
    t0 = time.monotonic()
    out = ROOT / args.out
    samples, failures, sim_lines = [], [], {}
    for corner in CORNERS:
        where = out / corner
        where.mkdir(parents=True, exist_ok=True)
        text = (where / "sim.log").read_text() if args.reuse else \
            run_corner(args.config, corner, args.samples, args.j, where)
        sim_lines[corner] = [line for line in text.split("\n")
                             if line.startswith(("model ", "row "))]
        got, bad = read_samples(corner, where)
        failures += bad
        if len(got) != args.samples:
            failures.append(f"{corner}: {len(got)} of {args.samples} samples read")
        samples += got

    ran = datetime.datetime.fromtimestamp((out / CORNERS[-1] / "sim.log").stat().st_mtime,
                                          datetime.timezone.utc)
    if not args.reuse:
        (out / "minutes.txt").write_text(f"{(time.monotonic() - t0) / 60:.1f}\n")
    minutes = (out / "minutes.txt").read_text().strip() if (out / "minutes.txt").exists() else "?"
    mismatch = []
    for s in samples:
        s.sndr = model.sndr_db(model.sine_codes(s.p, np.random.default_rng(s.seed)), SINE_CYCLES)
        if abs(s.sndr - s.printed["sndr_db"]) > 1e-3:
            mismatch.append(f"{s.corner} {s.name}: {s.sndr:.4f} dB here, {s.printed['sndr_db']} "
                            "printed")
        hist = ramp(s.p, np.random.default_rng(s.seed + [1]))
        s.dnl, s.missing = float(np.max(np.abs(hist.dnl))), hist.missing
        s.missing_quiet = ramp(s.p, None).missing
    failures += mismatch
    if not samples:
        failures.append("no sample was read")

    lines = ["# Pufcyc model records", "",
             "Generated by `scripts/model_records.py` (`make model_records`); do not edit. Run ended "
             f"{ran:%Y-%m-%d %H:%M} UTC on commit "
             f"{git_head()}: `signoff sim {args.config} model --corner C --samples {args.samples} "
             f"-j {args.j}` at {', '.join(CORNERS)}, each sample's parameters read back from its "
             "log and the model run again here. The model's noise is an estimate: kT/C of each "
             "sampling and the op-amp's noise at OUT from `.noise` of the closed loop (ngspice has "
             "no periodic noise analysis).", ""]
    by_corner = {c: [s for s in samples if s.corner == c] for c in CORNERS}
    lines += ["## SNDR, DNL and missing codes over the samples", "",
              "SNDR of a -1 dBFS sine at 199.1 kHz (2039 cycles in 4096 samples, no window), as "
              f"the bench. Ramp: {RAMP_PER_CODE} points a code from 8 LSB below to 8 LSB above "
              "full scale (beyond the untrimmed offset); DNL from its histogram with noise on "
              "(end codes left out); missing codes with noise on and off.", "",
              "| corner | samples | SNDR least (dB) | mean | greatest | worst sample | largest DNL "
              "(LSB) | samples with missing codes (noise on / off) | R1: largest ofs60_shift_lsb, "
              "most ofs60_lost_codes |", "|---|---|---|---|---|---|---|---|---|"]
    for c, ss in by_corner.items():
        if not ss:
            lines.append(f"| {c} | 0 | - | - | - | - | - | - | - |")
            continue
        v = [s.sndr for s in ss]
        w = min(ss, key=lambda s: s.sndr)
        lines.append(f"| {c} | {len(ss)} | {min(v):.2f} | {np.mean(v):.2f} | {max(v):.2f} | "
                     f"{w.name} | {max(s.dnl for s in ss):.3f} | "
                     f"{sum(bool(s.missing) for s in ss)} / "
                     f"{sum(bool(s.missing_quiet) for s in ss)}"
                     f" | {max(s.printed['ofs60_shift_lsb'] for s in ss):.3g}, "
                     f"{max(s.printed['ofs60_lost_codes'] for s in ss):g} |")
    lines += ["", "Every sample (SNDR in dB, largest |DNL| in LSB, missing codes of the noisy "
              "ramp):",
              "", "| corner | sample | SNDR | DNL | missing |", "|---|---|---|---|---|"]
    for s in samples:
        lines.append(f"| {s.corner} | {s.name} | {s.sndr:.2f} | {s.dnl:.3f} | "
                     f"{' '.join(map(str, s.missing)) or '-'} |")

    if samples:
        worst = min(samples, key=lambda s: s.sndr)
        codes = model.sine_codes(worst.p, np.random.default_rng(worst.seed), LONG_N, LONG_CYCLES)
        sndr_long = model.sndr_db(codes, LONG_CYCLES)
        db = spectrum(codes)
        sig = db[LONG_CYCLES]
        others = np.delete(db[1:], LONG_CYCLES - 1)
        sfdr = sig - float(np.max(others))
        hd = [db[b] - sig for b in harmonics(LONG_CYCLES, LONG_N)]
        img = ROOT / "doc/img/model_spectrum.png"
        plot(codes, img, f"model, worst corner {worst.corner}, {worst.name}: {LONG_N} samples, "
                         f"-1 dBFS at 199.1 kHz, SNDR {sndr_long:.1f} dB")
        p = worst.p
        lines += ["", f"## The worst corner: {worst.corner}, {worst.name}", "",
                  f"Parameters: Cs/Cf {p.cs_cf_a:.5f} (A), {p.cs_cf_b:.5f} (B); A0 "
                  f"{20 * math.log10(p.a0):.1f} dB, beta {p.beta:.3f}; tau {p.tau * 1e9:.2f} ns, "
                  f"slew {p.sr_up / 1e6:.1f}/{p.sr_dn / 1e6:.1f} V/us; trip levels "
                  f"{p.vth * 1e3:.1f} and {p.vtl * 1e3:.1f} mV; step offsets "
                  f"{p.ofs_first * 1e3:.2f}, {p.ofs_a * 1e3:.2f}, {p.ofs_b * 1e3:.2f} mV; "
                  f"op-amp noise at OUT {p.vn_amp * 1e6:.0f} uV rms, all sampled noise "
                  f"{p.noise_in() * 1e6:.0f} uV rms at the input.", "",
                  f"Long record, {LONG_N} samples ({LONG_CYCLES} cycles, 199.1 kHz, -1 dBFS, no "
                  f"window): SNDR {sndr_long:.2f} dB, SFDR {sfdr:.1f} dB, harmonics 2-5 "
                  f"{', '.join(f'{h:.1f}' for h in hd)} dBc. Spectrum: "
                  "![model spectrum at the worst corner](img/model_spectrum.png)", "",
                  "Error terms on the bench's record (4096 samples) of this sample: the SNDR with "
                  "each term made ideal in turn, with the sample's noise and with none (the last "
                  "line's noise-off figure is quantisation alone).", "",
                  "| case | SNDR, noise on (dB) | noise off (dB) |", "|---|---|---|"]
        lines += [f"| {label} | {on:.2f} | {off:.2f} |"
                  for label, on, off in error_terms(p, worst.seed)]

    low = [s for s in samples if s.sndr < ROW]
    low_stretch = [s for s in samples if ROW <= s.sndr < STRETCH]
    lines += ["", "## Failures", ""]
    lines += [f"- {f}" for f in failures]
    lines += [f"- {s.corner} {s.name}: SNDR {s.sndr:.2f} dB, below the {ROW:g} dB row" for s in low]
    lines += [f"- {s.corner} {s.name}: SNDR {s.sndr:.2f} dB, below the {STRETCH:g} dB stretch row"
              for s in low_stretch]
    lines += [f"- {s.corner} {s.name}: missing codes {s.missing or s.missing_quiet}"
              for s in samples if s.missing or s.missing_quiet]
    lines += [f"- {s.corner} {s.name}: R1, offsets forced to +-60 mV lose "
              f"{s.printed['ofs60_lost_codes']:g} code(s) (stretch row model_offset_window_mismatch)"
              for s in samples if s.printed["ofs60_lost_codes"] > 0]
    lines += [f"- {s.corner} {s.name}: R1, offsets forced to +-60 mV move a transition by "
              f"{s.printed['ofs60_shift_lsb']:g} LSB (stretch row model_offset_shift, 1 LSB)"
              for s in samples if s.printed["ofs60_shift_lsb"] > 1]
    if lines[-1] == "":
        lines.append("None: every run was read, and every sample met both SNDR rows with no "
                     "missing code.")
    lines += ["", "signoff printed (each corner's summary and rows):", "", "```"]
    for c in CORNERS:
        lines += sim_lines.get(c, [])
    lines += ["```", ""]
    lines.append(f"Time of the simulations: {minutes} min, with -j {args.j}."
                 + " This file was written again from that run's logs (--reuse)." * args.reuse)
    (ROOT / "doc/model_records.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/model_records.md ({len(samples)} samples, {len(failures)} failures)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
