"""Figures of the convert bench (the README's example)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from pufcyc.frames import codes_at_valid, ideal_code, rising_edges  # noqa: E402
from pufcyc.rawfile import read_plot  # noqa: E402

plot = read_plot(os.path.join(os.environ["SIGNOFF_DIR"], "convert.raw"))
vdd = float(os.environ["SIGNOFF_VDD"])
tv, codes = codes_at_valid(plot, vdd / 2)
if len(codes) != 1:
    sys.exit(f"expected one conversion, found {len(codes)}")
vin = float(plot["v(vin)"][-1])
t_en = rising_edges(plot["time"], plot["v(en)"], vdd / 2)[0]
print(f"input {vin:.4f} V at {os.environ['SIGNOFF_CORNER']}: code {codes[0]} (ideal {ideal_code(vin)})")
print(f"code = {codes[0]}")
print(f"ideal_code = {ideal_code(vin)}")
print(f"first_code_us = {(tv[0] - t_en) * 1e6:.4f}")
