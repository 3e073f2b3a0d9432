#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder.

Usage: python scripts/datasheet_plots.py [RUN_FOLDER] [--label TEXT]   (default build/signoff/pufcyc)
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pufcyc.frames import DC_INPUTS as VINS, ideal_code  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402
from pufcyc.settling import settling_time  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# marker and size a corner: equal codes at two corners stay visible
MARKS = {"tt": ("o", 7), "ss_cold": ("s", 4.5), "ff_hot": ("^", 3)}
INL_MAX = 2.0                                           # row dc_linearity, LSB
# name, amplify edge (s), as benches/settle_post.py
STEPS = (("0.3 \u2192 0.9 V", 1.25e-6), ("0.9 \u2192 0.3 V", 1.75e-6), ("0.3 \u2192 0.6 V", 2.5e-6))
WINDOW = 249e-9                                         # the amplify clock
BAND = 1e-3                                             # settling band, V
T_MAX_NS = 100.0                                        # row settling
IMG = ROOT / "doc" / "img"
KIB = 80 * 1024                                         # largest PNG


def fail(msg):
    sys.exit(f"datasheet_plots: {msg}")


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        fail(f"no folder {path}")
    return path


LEAVES = ("pufcyc_opamp", "pufcyc_caps", "pufcyc_bias", "pufcyc_cmpn", "pufcyc_cmpp",
          "pufcyc_ladder", "pufcyc_switches", "pufcyc_clkgen")


def views(run):
    """What the benches simulated, from each corner's cells.spice: the leaf cells extracted, and
    those simulated from their schematics."""
    kinds = {}
    for bench in ("dc_sweep", "settle"):
        for corner in CORNERS:
            text = (folder(run, bench, corner) / "cells.spice").read_text()
            for cell in LEAVES:
                if re.search(rf"^\.subckt {cell}\b", text, re.M | re.I):
                    extracted = re.search(rf"^\* {cell}, extracted", text, re.M)
                    kinds.setdefault(cell, set()).add("extracted" if extracted else "schematic")
    ext = [c for c in LEAVES if kinds.get(c) == {"extracted"}]
    sch = [c for c in LEAVES if c in kinds and c not in ext]
    return "; ".join(part for part in (
        "extracted: " + ", ".join(c.removeprefix("pufcyc_") for c in ext) if ext else "",
        "schematic: " + ", ".join(c.removeprefix("pufcyc_") for c in sch) if sch else "") if part)


def run_label(run):
    """The commit of the run folder's checkout, and whether it was clean."""
    git = ["git", "-C", str(run)]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        fail(f"{run} is not inside a git checkout: name the run with --label")
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"run of commit {head.stdout.strip()}" + (" with local changes" if dirty else "")


def post_figures(path, name):
    """Every `name = number` line of a post.log, in order."""
    return [float(x) for x in re.findall(rf"^{name} = ([-\d.eE+]+)$", path.read_text(), re.M)]


def codes(run, corner):
    """The eight codes that dc_sweep_post.py printed, checked against its inl_lsb."""
    log = folder(run, "dc_sweep", corner) / "post.log"
    if not log.is_file():
        fail(f"no {log}")
    found = np.array(post_figures(log, "code"), dtype=int)
    if len(found) != len(VINS):
        fail(f"{log}: {len(found)} codes, {len(VINS)} expected")
    inl = post_figures(log, "inl_lsb")
    if len(inl) != 1 or abs(np.abs(found - end_line(found)).max() - inl[0]) > 1e-3:
        fail(f"{log}: inl_lsb {inl} does not match the codes {found.tolist()}")
    return found


def end_line(c):
    """The straight line through the end codes, at each input."""
    return c[0] + (c[-1] - c[0]) * (VINS - VINS[0]) / (VINS[-1] - VINS[0])


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=8, ha="left", va="bottom", wrap=True)


def save(fig, name):
    path = IMG / name
    fig.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = path.stat().st_size
    if size > KIB:
        fail(f"{path}: {size} bytes, more than {KIB}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def dc_plot(run, cap):
    fig, (a, b, c) = plt.subplots(3, 1, figsize=(6, 7.4), sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1, 1]})
    ideal = np.array([ideal_code(v) for v in VINS])
    fine = np.linspace(0.3, 0.9, 1201)
    a.step(fine, [ideal_code(v) for v in fine], "k-", lw=0.6, where="post", label="ideal")
    lines = []
    for corner in CORNERS:
        cd = codes(run, corner)
        inl = cd - end_line(cd)
        col = COLOURS[corner]
        mk, ms = MARKS[corner]
        a.plot(VINS, cd, mk, ms=ms, mfc="none", color=col, label=corner)
        b.plot(VINS, cd - ideal, mk + "-", ms=ms, mfc="none", lw=0.8, color=col, label=corner)
        c.plot(VINS, inl, mk + "-", ms=ms, mfc="none", lw=0.8, color=col, label=corner)
        lines.append(f"{corner}: codes {' '.join(str(x) for x in cd)}, "
                     f"INL {np.abs(inl).max():.2f} LSB")
    a.set_ylabel("code")
    a.set_ylim(-5, 260)
    a.legend(fontsize=8, loc="upper left")
    a.set_title("Output code against DC input VIN (dc_sweep, one conversion per input)",
                fontsize=9)
    b.axhline(0, color="k", lw=0.6)
    b.set_ylim(-2, 1)
    b.set_ylabel("code \u2212 ideal (LSB)")
    c.axhline(INL_MAX, color="k", lw=0.8, ls="--")
    lim = c.axhline(-INL_MAX, color="k", lw=0.8, ls="--", label=f"limit \u00b1{INL_MAX:g} LSB")
    c.set_ylim(-1.2 * INL_MAX, 1.2 * INL_MAX)
    c.set_ylabel("INL (LSB)")
    c.set_xlabel("VIN (V)")
    c.legend(handles=[lim], fontsize=7, loc="upper left")
    c.set_title("INL: code against the straight line through the end codes", fontsize=8)
    for ax in (a, b, c):
        ax.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    caption(fig, cap + "\n" + "\n".join(lines))
    save(fig, "dc_transfer_vs_vin.png")
    return lines


def settle_plot(run, cap):
    fig, axes = plt.subplots(1, 3, figsize=(9.5, 3.9), sharey=True)
    lines = []
    for corner in CORNERS:
        path = folder(run, "settle", corner)
        p = read_plot(str(path / "settle.raw"))
        t, v = p["time"], p["v(xcore.out)"]
        printed = post_figures(path / "post.log", "t_settle_ns")
        if len(printed) != len(STEPS):
            fail(f"{path / 'post.log'}: {len(printed)} t_settle_ns, {len(STEPS)} expected")
        col = COLOURS[corner]
        times = []
        for k, (ax, (name, t0)) in enumerate(zip(axes, STEPS)):
            ts = settling_time(t, v, t0, t0 + WINDOW, BAND)
            if abs(ts * 1e9 - printed[k]) > 0.01:
                fail(f"{corner} step {name}: {ts * 1e9:.3f} ns here, {printed[k]} ns in post.log")
            sel = (t >= t0) & (t <= t0 + WINDOW)
            err = (v[sel] - v[sel][-1]) * 1e3
            ax.plot((t[sel] - t0) * 1e9, err, lw=0.9, color=col, label=corner)
            ax.plot([ts * 1e9], [np.sign(np.interp(t0 + ts, t, v) - v[sel][-1]) * BAND * 1e3],
                    "o", ms=4, color=col)
            times.append(f"{ts * 1e9:.1f}")
        lines.append(f"{corner}: {' / '.join(times)} ns")
    for ax, (name, _) in zip(axes, STEPS):
        ax.axhspan(-BAND * 1e3, BAND * 1e3, color="0.85", label="\u00b11 mV band")
        ax.axvline(T_MAX_NS, color="k", lw=0.8, ls="--", label=f"limit {T_MAX_NS:g} ns")
        ax.set_xlim(0, WINDOW * 1e9)
        ax.set_ylim(-4, 4)
        ax.set_title(f"step {name}", fontsize=9)
        ax.set_xlabel("time after the CLK edge (ns)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("OUT \u2212 its end value (mV)")
    axes[0].legend(fontsize=7, loc="lower right")
    fig.suptitle("Residue stage OUT against its end value after each gain-of-two step (settle)",
                 fontsize=10)
    fig.tight_layout(rect=(0, 0.13, 1, 1))
    caption(fig, cap + "; dots: the last exit from the band. Settling time (up / down / mid): "
            + "; ".join(lines))
    save(fig, "settle_step.png")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", nargs="?", default="build/signoff/pufcyc")
    ap.add_argument("--label", default="", help="the run, as the captions name it")
    args = ap.parse_args()
    run = Path(args.run).resolve()
    if not run.is_dir():
        fail(f"no run folder {run}")
    label = args.label or run_label(run)
    cap = f"{label}; {', '.join(CORNERS)}; {views(run)}"
    IMG.mkdir(parents=True, exist_ok=True)
    for line in dc_plot(run, cap) + settle_plot(run, cap):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
