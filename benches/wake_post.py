"""Figures of the wake benches (wake, wake_fast)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.frames import average, codes_at_valid, rising_edges  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402

plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "wake.raw"))
vdd = float(os.environ["SIGNOFF_VDD"])
t = plot["time"]
t_en = rising_edges(t, plot["v(en)"], vdd / 2)
tv, codes = codes_at_valid(plot, vdd / 2)
if len(t_en) != 2:
    sys.exit(f"expected two rises of EN, found {len(t_en)}")
wakes = []
for k, t0 in enumerate(t_en):
    t_end = t_en[k + 1] if k + 1 < len(t_en) else t[-1]
    sel = (tv > t0) & (tv < t_end)
    if sel.sum() < 10:
        sys.exit(f"wake {k + 1}: only {sel.sum()} codes, ten needed")
    wakes.append((t0, tv[sel], codes[sel]))
for k, (t0, tvk, ck) in enumerate(wakes):
    print(f"codes of wake {k + 1}: {' '.join(str(c) for c in ck[:10])}")
for k, (t0, tvk, ck) in enumerate(wakes):
    print(f"code_first = {ck[0]}")
    print(f"code_tenth = {ck[9]}")
for k, (t0, tvk, ck) in enumerate(wakes):
    # each wake: 0.35 V, then 0.85 V
    print(f"code_diff_lsb = {abs(int(ck[0]) - int(ck[9]))}")
for k, (t0, tvk, ck) in enumerate(wakes):
    # EN's rise to valid's first rise
    print(f"first_code_us = {(tvk[0] - t0) * 1e6:.4f}")
# the first wake's fifth frame, between the fifth and sixth rises of valid
t0, tvk, ck = wakes[0]
print(f"idd_ma = {abs(average(t, plot['i(vdd)'], tvk[4], tvk[5])) * 1e3:.4f}")
