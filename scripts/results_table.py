#!/usr/bin/env python3
"""Datasheet results table.

Usage: python scripts/results_table.py RUN_FOLDER "RUN NAME"
Reads RUN_FOLDER/spec/values.csv of a `signoff run signoff/pufcyc.toml` and writes the table of
the specification's rows between the results markers of doc/datasheet.md.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results table: scripts/results_table.py -->"
END = "<!-- end of results table -->"

# what each bench simulates
SOURCE = {
    "settle": "extracted blocks; clkgen schematic",
    "opamp_ac": "extracted op-amp and bias",
    "wake": "whole converter: extracted blocks, clkgen schematic, sequencer RTL",
    "wake_fast": "whole converter, as wake",
    "dc_sweep": "whole converter, as wake",
    "powerdown": "whole converter, as wake",
    "model": "model, parameters from the extracted blocks",
    "model_dc": "model against the whole converter",
    "seq_sim": "RTL, Icarus",
    "seq_reset": "RTL, Icarus",
    "seq_flow": "OpenROAD flow on sg13g2_stdcell",
}


def fmt(x: float) -> str:
    return f"{x:.4g}"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, name = Path(sys.argv[1]), sys.argv[2]
    limits = tomllib.loads((ROOT / "signoff/pufcyc.limits.toml").read_text())["spec"]
    values, nocorner = {}, set()
    with open(run / "spec" / "values.csv", newline="") as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            if "=" in where:
                continue                                        # supply or temperature variants
            corner = where.split()[0]
            if corner not in CORNERS:                           # a drawn block's area
                nocorner.add(rec["row"])
                corner = "tt"
            values.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
    lines = [BEGIN, "",
             f"From {name}; each cell is the worst of the bench's values at that corner (of every",
             "mismatch sample where the row has samples). 'not measured' means the run printed no value.",
             "",
             "| row | limit | tt | ss_cold | ff_hot | from |",
             "|---|---|---|---|---|---|"]
    for row in limits:
        lo, hi = row.get("min"), row.get("max")
        unit = row.get("unit", "")
        limit = " and ".join(s for s in (f">= {lo}" if lo is not None else "",
                                         f"<= {hi}" if hi is not None else "") if s)
        if not limit:
            limit = f"reported ({unit})" if unit else "reported"
        else:
            limit += f" {unit}" if unit else ""
            limit += " (stretch)" if row.get("stretch") else ""
        cells = []
        got = values.get(row["name"], {})
        for c in CORNERS:
            v = got.get(c)
            if not v:
                measured_here = c in row.get("corners", CORNERS) and row["name"] not in nocorner
                cells.append("not measured" if measured_here else "-")
            elif hi is not None:
                cells.append(fmt(max(v)))
            elif lo is not None:
                cells.append(fmt(min(v)))
            else:
                cells.append(fmt(v[0]) if min(v) == max(v) else f"{fmt(min(v))} to {fmt(max(v))}")
        if "samples" in row and got:
            cells = [x if x in ("-", "not measured") else f"{x} ({row['samples']} samples)"
                     for x in cells]
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(bench, "drawn layout, bounding box" if row["name"] in nocorner else bench)
        lines.append(f"| {row['name']}: {row['about']} | {limit} | " + " | ".join(cells)
                     + f" | {source} |")
    lines += ["", END]
    doc = ROOT / "doc" / "datasheet.md"
    text = doc.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{doc} has no results markers")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    doc.write_text(text[:a] + "\n".join(lines) + text[b:])
    print(f"{doc}: {len(limits)} rows from {run}")


if __name__ == "__main__":
    main()
