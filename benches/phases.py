#!/usr/bin/env python3
"""Figures of the phases bench: the clkgen's chain at every CLK rising edge (review R7)."""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pufcyc.frames import crossings as _crossings  # noqa: E402


def crossings(t, v, level):
    """Rising and falling crossings of level, as lists (pufcyc.frames.crossings)."""
    up, down = _crossings(t, v, level)
    return up.tolist(), down.tolist()


T_NETS = ["ta0", "tb0"]
O_NETS = ["tai", "ain", "ain_b", "aco", "aco_b", "afo", "afo_b", "ar0", "ar1", "ar1_b",
          "ar2_b", "tbi", "bco", "bco_b", "br0", "br1", "br1_b", "br2_b", "rs"]
MUX_NETS = ["min", "min_b", "mou", "mou_b"]
STATIC = ["bfo", "bfo_b"]   # on throughout, no chain
WINDOW = 20e-9          # a chain must end within this time of its edge
# the digit each set registers at the edge that starts its amplify clock, as benches/phases.sp
# drives QH and QL: edge (s) -> (set, D); at every other edge both sets' DAC switches are off
DIGITS = {1775e-9: ("a", 1), 2025e-9: ("b", 0), 2275e-9: ("a", -1), 2525e-9: ("b", 1),
          2775e-9: ("a", 0), 3025e-9: ("b", -1), 3275e-9: ("a", 1), 3525e-9: ("b", 0)}
DAC_CHECK = 100e-9      # the DAC switches are read this long after their edge
STEP = 2e-12            # grid for the mux's on and off times


def read(path):
    """Columns of one phases_N.dat, by net name; None if it cannot be read or is short."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [list(map(float, ln.split())) for ln in f if ln.strip()]
    except (OSError, ValueError) as err:
        print("phases.py: cannot read %s: %s" % (path, err), file=sys.stderr)
        return None
    if len(rows) < 100:
        print("phases.py: %s holds %d rows" % (path, len(rows)), file=sys.stderr)
        return None
    names = [h.lower().replace("v(", "").replace(")", "") for h in head]
    data = np.array(rows)
    return {n: data[:, i] for i, n in enumerate(names)}


def longest_run(mask, step):
    """Longest run of True in mask, in seconds."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    starts, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    return float((ends - starts).max() * step) if len(starts) else 0.0


def judge(wave):
    """Figures of one run: (min_gap, max_gap, max_chain, violations, float, overlap, edges,
    digit errors)."""
    t = wave["time"]
    vdd = max(wave["clk"])
    half = vdd / 2
    clk_up, _ = crossings(t, wave["clk"], half)
    en_up, _ = crossings(t, wave["en"], half)
    if not en_up:
        print("phases.py: EN never rises", file=sys.stderr)
        return None
    edges = [e for e in clk_up if e > en_up[0]]
    if not edges:
        print("phases.py: no CLK edge with EN high", file=sys.stderr)
        return None

    # opening and closing times of every phase net, at 50 %: an NMOS gate opens falling, a PMOS
    # gate (net ending in _b) rising
    opens, closes = {}, {}
    for n in T_NETS + O_NETS + STATIC + MUX_NETS:
        up, down = crossings(t, wave[n], half)
        if n.endswith("_b"):
            opens[n], closes[n] = up, down
        else:
            opens[n], closes[n] = down, up
    _, cclk_down = crossings(t, wave["cclk"], half)

    min_gap, max_gap, max_chain, violations = float("inf"), 0.0, 0.0, 0
    for e in edges:
        def inwin(ts):
            return [x for x in ts if e <= x <= e + WINDOW]
        t_open = [x for n in T_NETS for x in inwin(opens[n])]
        o_open = [x for n in O_NETS for x in inwin(opens[n])]
        close = [x for n in T_NETS + O_NETS for x in inwin(closes[n])]
        mux = [x for n in MUX_NETS for x in inwin(opens[n]) + inwin(closes[n])]
        cclk = inwin(cclk_down)
        bad = False
        if not t_open or not close:
            bad = True
        else:
            last_t = max(t_open)
            last_open = max(t_open + o_open)
            if o_open:
                # last T opening -> first O opening
                g1 = min(o_open) - last_t
                min_gap = min(min_gap, g1)
                max_gap = max(max_gap, g1)
                bad |= g1 < 0
            # last opening (T or O) -> first closing
            g2 = min(close) - last_open
            min_gap = min(min_gap, g2)
            max_gap = max(max_gap, g2)
            bad |= g2 < 0
            # CCLK back to reset, or the mux moving, before the last T opening
            bad |= any(c < last_t for c in cclk)
            bad |= any(m < last_t for m in mux)
            # CLK edge (50 %) to the last event of its chain
            max_chain = max(max_chain, max(t_open + o_open + close) - e)
        violations += bad
        if os.environ.get("PHASES_VERBOSE") and t_open and close:
            print("edge %.1f ns: T open +%.2f, O open +%.2f..+%.2f, close +%.2f..+%.2f, cclk %s%s"
                  % (e * 1e9, (max(t_open) - e) * 1e9,
                     ((min(o_open) - e) * 1e9) if o_open else -1,
                     ((max(o_open) - e) * 1e9) if o_open else -1,
                     (min(close) - e) * 1e9, (max(close) - e) * 1e9,
                     ["%.2f" % ((c - e) * 1e9) for c in cclk], " BAD" if bad else ""),
                  file=sys.stderr)
    # glitches: a phase net moving outside every chain window while EN is high
    first = edges[0]
    for n in T_NETS + O_NETS + STATIC + MUX_NETS:
        for x in opens[n] + closes[n]:
            if x > first and not any(e <= x <= e + WINDOW for e in edges):
                violations += 1
    # the mux: CIN on VIN (MIN TG) or on OUT (MOU TG), from the first edge with EN high
    grid = np.arange(first, t[-1], STEP)
    def on(nmos, pmos):
        return (np.interp(grid, t, wave[nmos]) > half) | (np.interp(grid, t, wave[pmos]) < half)
    on_in, on_out = on("min", "min_b"), on("mou", "mou_b")
    # both mux TGs off while EN is high (CIN floats), or both on (VIN shorted to OUT)
    mux_float = longest_run(~on_in & ~on_out, STEP)
    mux_overlap = longest_run(on_in & on_out, STEP)
    return (min_gap, max_gap, max_chain, violations, mux_float, mux_overlap, len(edges),
            digit_errors(wave, edges, half))


def digit_errors(wave, edges, half):
    """Edges whose DAC switches, 100 ns on, are not the one of the registered digit (or none)."""
    t = wave["time"]
    errors = 0
    for e in edges:
        if e + DAC_CHECK > t[-1]:
            continue
        want = next((v for k, v in DIGITS.items() if abs(k - e) < 2e-9), None)
        for s in ("a", "b"):
            def at(n):
                return float(np.interp(e + DAC_CHECK, t, wave[n]))
            on = {-1: at(s + "r0") > half, 0: at(s + "r1") > half and at(s + "r1_b") < half,
                  1: at(s + "r2_b") < half}
            closed = [d for d, v in on.items() if v]
            expect = [want[1]] if want and want[0] == s else []
            if closed != expect:
                errors += 1
                if os.environ.get("PHASES_VERBOSE"):
                    print("edge %.1f ns: set %s DAC %s, digit %s" % (e * 1e9, s, closed, expect),
                          file=sys.stderr)
    return errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # one phases_N.dat for each control delay; the worst over all runs is printed
    paths = sorted(glob.glob(os.path.join(folder, "phases_*.dat")))
    if not paths:
        print("phases.py: no phases_*.dat in %s" % folder, file=sys.stderr)
        return 1
    # a missing or short file prints no figure and exits 1
    runs = []
    for p in paths:
        wave = read(p)
        res = judge(wave) if wave is not None else None
        if res is None:
            return 1
        runs.append(res)
    min_gap = min(r[0] for r in runs)
    if min_gap == float("inf"):
        min_gap = 0.0
    print("min_gap_ns = %.4f" % (min_gap * 1e9))
    # the gaps must lie within 1-3 ns
    print("max_gap_ns = %.4f" % (max(r[1] for r in runs) * 1e9))
    print("max_chain_ns = %.4f" % (max(r[2] for r in runs) * 1e9))
    print("order_violations = %d" % sum(r[3] for r in runs))
    print("mux_float_ns = %.4f" % (max(r[4] for r in runs) * 1e9))
    print("mux_overlap_ns = %.4f" % (max(r[5] for r in runs) * 1e9))
    print("edges = %d" % sum(r[6] for r in runs))
    print("digit_errors = %d" % sum(r[7] for r in runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
