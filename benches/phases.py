#!/usr/bin/env python3
"""Pufcyc phases bench, post script: the ordered chain at every CLK rising edge (review R7).

Reads phases.dat (written by benches/phases.sp in $SIGNOFF_DIR) and prints, one per line:
  min_gap_ns        smallest gap over all edges of: last T opening -> first O opening, and
                    last opening (T or O) -> first closing
  max_gap_ns        largest of those gaps (the gaps must lie within 1-3 ns)
  max_chain_ns      largest time from the CLK edge (50 %) to the last event of its chain
  order_violations  edges where an O switch opens before the last T opening, a switch closes
                    before the last opening, CCLK returns to reset before the last T opening,
                    no top opens, or a phase net moves outside the chain window (a glitch)
  edges             how many rising edges were judged
An event is a 50 % crossing: an NMOS gate opens falling through vdd/2 and closes rising; a
PMOS gate (net ending in _B) the other way. BFO/BFO_B are on throughout (no chain).
A missing or short file prints nothing and exits 1, so that the figures are missing.
"""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.frames import crossings as _crossings  # noqa: E402


def crossings(t, v, level):
    """Rising and falling crossings of level, as lists (pufcyc.frames.crossings)."""
    up, down = _crossings(t, v, level)
    return up.tolist(), down.tolist()


T_NETS = ["ta0", "tb0"]
O_NETS = ["tai", "ain", "ain_b", "aco", "aco_b", "afo", "afo_b", "ar0", "ar1", "ar1_b",
          "ar2_b", "tbi", "bco", "bco_b", "br0", "br1", "br1_b", "br2_b", "rs",
          "min", "min_b", "mou", "mou_b"]
STATIC = ["bfo", "bfo_b"]
WINDOW = 20e-9          # a chain must end within this time of its edge


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phases.dat")
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [list(map(float, ln.split())) for ln in f if ln.strip()]
    except (OSError, ValueError) as err:
        print("phases.py: cannot read %s: %s" % (path, err), file=sys.stderr)
        return 1
    if len(rows) < 100:
        print("phases.py: %s holds %d rows" % (path, len(rows)), file=sys.stderr)
        return 1
    names = [h.lower().replace("v(", "").replace(")", "") for h in head]
    col = {n: i for i, n in enumerate(names)}
    t = [r[0] for r in rows]
    wave = {n: [r[col[n]] for r in rows] for n in names[1:]}
    vdd = max(wave["clk"])
    half = vdd / 2
    clk_up, _ = crossings(t, wave["clk"], half)
    en_up, _ = crossings(t, wave["en"], half)
    if not en_up:
        print("phases.py: EN never rises", file=sys.stderr)
        return 1
    edges = [e for e in clk_up if e > en_up[0]]
    if not edges:
        print("phases.py: no CLK edge with EN high", file=sys.stderr)
        return 1

    # opening and closing times of every phase net
    opens, closes = {}, {}
    for n in T_NETS + O_NETS + STATIC:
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
        cclk = inwin(cclk_down)
        bad = False
        if not t_open or not close:
            bad = True
        else:
            last_t = max(t_open)
            last_open = max(t_open + o_open)
            if o_open:
                g1 = min(o_open) - last_t
                min_gap = min(min_gap, g1)
                max_gap = max(max_gap, g1)
                bad |= g1 < 0
            g2 = min(close) - last_open
            min_gap = min(min_gap, g2)
            max_gap = max(max_gap, g2)
            bad |= g2 < 0
            bad |= any(c < last_t for c in cclk)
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
    for n in T_NETS + O_NETS + STATIC:
        for x in opens[n] + closes[n]:
            if x > first and not any(e <= x <= e + WINDOW for e in edges):
                violations += 1
    if min_gap == float("inf"):
        min_gap = 0.0
    print("min_gap_ns = %.4f" % (min_gap * 1e9))
    print("max_gap_ns = %.4f" % (max_gap * 1e9))
    print("max_chain_ns = %.4f" % (max_chain * 1e9))
    print("order_violations = %d" % violations)
    print("edges = %d" % len(edges))
    return 0


if __name__ == "__main__":
    sys.exit(main())
