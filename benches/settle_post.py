"""Figures of the settle bench."""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.rawfile import read_plot  # noqa: E402
from pufcyc.settling import first_overshoot, settling_time  # noqa: E402

# name, amplify edge, OUT before the step, ideal end value
STEPS = (("up", 1.25e-6, 0.3, 0.9), ("down", 1.75e-6, 0.9, 0.3), ("mid", 2.5e-6, 0.3, 0.6))
plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "settle.raw"))
t, out = plot["time"], plot["v(xcore.out)"]
times, overs = [], []
for name, t0, v0, ideal in STEPS:
    t1 = t0 + 249e-9  # the amplify clock
    # from the CLK edge to OUT's last exit from 1 mV around its value at t1
    ts = settling_time(t, out, t0, t1, 1e-3)
    # past that value, in % of the step
    os_ = first_overshoot(t, out, t0, t1, v0)
    v_end = float(out[(t >= t0) & (t <= t1)][-1])
    print(f"step {name}: t_settle {ts * 1e9:.2f} ns, first overshoot {os_ * 100:.3f} %, "
          f"end value {v_end:.5f} V (ideal {ideal} V)")
    times.append(ts)
    overs.append(os_)
for ts in times:
    print(f"t_settle_ns = {ts * 1e9:.3f}")
for os_ in overs:
    print(f"overshoot_pct = {os_ * 100:.4f}")
