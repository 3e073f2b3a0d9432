"""Figures of the offset_mc bench: offset at 0.35 V, gain error over 0.35-0.85 V."""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.frames import codes_at_valid, ideal_code  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402

VINS = (0.35, 0.85)
plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "offset_mc.raw"))
vdd = float(os.environ["SIGNOFF_VDD"])
tv, codes = codes_at_valid(plot, vdd / 2)
if len(codes) != len(VINS):
    sys.exit(f"expected {len(VINS)} conversions, found {len(codes)}")
ideal = [ideal_code(v) for v in VINS]
for v, c, i in zip(VINS, codes, ideal):
    print(f"vin {v:.2f} V: code {c} (ideal {i})")
print(f"code_lo = {codes[0]}")
print(f"code_hi = {codes[1]}")
print(f"offset_lsb = {codes[0] - ideal[0]}")
# the span's error; at the ideal 2.34 mV LSB, 1 LSB of span is 0.47 % of gain
print(f"gain_error_lsb = {(codes[1] - codes[0]) - (ideal[1] - ideal[0])}")
