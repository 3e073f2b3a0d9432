"""Figures of the powerdown bench."""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.frames import average  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402

T0, T1 = 4e-6, 5e-6  # averaging window, 2.85 us into sleep
plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "powerdown.raw"))
t = plot["time"]


def ua(name: str) -> float:
    return abs(average(t, plot[name], T0, T1)) * 1e6


core = "v.xadc.xcore."
parts = {
    "vdd": ua("i(vdd)"), "vr0": ua("i(vr0)"), "vr1": ua("i(vr1)"), "vr2": ua("i(vr2)"),
    "vin": ua("i(vin)"),
}
for name, value in parts.items():
    print(f"ipd_{name}_ua = {value:.4f}")
# each block's own supply current; the ladder's counts its reference currents too
blocks = {
    "bias": ua(f"i({core}vi_bias)"),
    "opamp": ua(f"i({core}vi_amp)"),
    "ladder": ua(f"i({core}vi_lad)") + ua(f"i({core}vi_lr0)") + ua(f"i({core}vi_lr2)"),
    "comparators": ua(f"i({core}vi_cmp)"),
    "switches": ua(f"i({core}vi_sw)"),
    "clkgen": ua(f"i({core}vi_clk)"),
}
for name, value in blocks.items():
    print(f"ipd_{name}_ua = {value:.4f}")
# |I(VDD)| + |I(VR0)| + |I(VR1)| + |I(VR2)| + |I(VIN)|, each averaged
print(f"ipd_ua = {sum(parts.values()):.4f}")
