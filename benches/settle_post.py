"""Figures of the settle bench from the raw file of the deck's run (pufcyc.settling).

Each step is judged over its amplify clock, [edge, edge + 249 ns]: t_settle_ns from the CLK edge
to OUT's last exit from 1 mV around its value at the end of that window. The end values are
printed too, against the ideal 0.9, 0.3 and 0.6 V.
"""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.rawfile import read_plot  # noqa: E402
from pufcyc.settling import settling_time  # noqa: E402

STEPS = (("up", 1.25e-6, 0.9), ("down", 1.75e-6, 0.3), ("mid", 2.5e-6, 0.6))
plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "settle.raw"))
t, out = plot["time"], plot["v(xcore.out)"]
results = []
for name, t0, ideal in STEPS:
    t1 = t0 + 249e-9
    ts = settling_time(t, out, t0, t1, 1e-3)
    v_end = float(out[(t >= t0) & (t <= t1)][-1])
    print(f"step {name}: t_settle {ts * 1e9:.2f} ns, end value {v_end:.5f} V (ideal {ideal} V)")
    results.append(ts)
for ts in results:
    print(f"t_settle_ns = {ts * 1e9:.3f}")
