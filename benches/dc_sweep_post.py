"""Figures of the dc_sweep bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pufcyc.frames import DC_INPUTS as VINS, codes_at_valid, ideal_code  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402

plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "dc_sweep.raw"))
vdd = float(os.environ["SIGNOFF_VDD"])
tv, codes = codes_at_valid(plot, vdd / 2)
if len(codes) < len(VINS):
    sys.exit(f"only {len(codes)} codes, {len(VINS)} needed")
codes = codes[: len(VINS)]
# ideal codes of the 1.5-bit-per-step transfer
ideal = np.array([ideal_code(v) for v in VINS])
# INL against the straight line through the two end codes
line = codes[0] + (codes[-1] - codes[0]) * (VINS - VINS[0]) / (VINS[-1] - VINS[0])
inl = np.abs(codes - line)
for v, c, i in zip(VINS, codes, ideal):
    print(f"vin {v:.2f} V: code {c} (ideal {i})")
for c in codes:
    print(f"code = {c}")
print(f"inl_lsb = {inl.max():.3f}")
print(f"offset_lsb = {codes[0] - ideal[0]}")
# the end codes' span less the ideal span
print(f"gain_error_lsb = {(codes[-1] - codes[0]) - (ideal[-1] - ideal[0])}")
