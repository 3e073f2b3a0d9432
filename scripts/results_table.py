#!/usr/bin/env python3
"""Datasheet results and margin tables.

Usage: python scripts/results_table.py RUN_FOLDER "RUN NAME"
Reads RUN_FOLDER/spec/values.csv of a `signoff run signoff/pufcyc.toml` and writes the table of
the specification's rows between the results markers of doc/datasheet.md, and the margin of each
binding row per corner, nominal and worst mismatch sample, between the margin markers.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results table: scripts/results_table.py -->"
END = "<!-- end of results table -->"
MBEGIN = "<!-- margin table: scripts/results_table.py -->"
MEND = "<!-- end of margin table -->"
# binding row, the row of its nominal run, the rows of its mismatch samples (same figure or the
# model bench's on the sndr samples), what the samples are
MARGINS = [
    ("settling", "settling", ["settling_mismatch_up", "settling_mismatch_down"],
     "model bench's steps on the sndr samples"),
    ("opamp_gain", "opamp_gain", [], ""),
    ("opamp_stability", "opamp_stability", [], ""),
    ("bias_startup", "bias_startup", [], ""),
    ("first_vs_tenth", "first_vs_tenth", [], ""),
    ("first_code_time", "first_code_time", [], ""),
    ("dc_linearity", "dc_linearity", [], ""),
    ("sndr", "sndr_typical", ["sndr"], "model"),
    ("supply_current", "supply_current", [], ""),
    ("powerdown_current", "powerdown_current", [], ""),
    ("model_agreement", "model_agreement", [], ""),
    ("opamp_supply", "opamp_supply", ["opamp_current_range"], "bias_mc"),
    ("bias_supply", "bias_supply", [], ""),
]

# what each bench simulates
SOURCE = {
    "settle": "every block extracted",
    "opamp_ac": "extracted op-amp and bias",
    "wake": "whole converter: every block extracted, sequencer RTL",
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


def read_values(run: Path) -> dict:
    """{row: {corner: {"nominal": [...], "samples": [...]}}} from values.csv; supply and
    temperature variants left out."""
    out = {}
    with open(run / "spec" / "values.csv", newline="") as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            if "=" in where:
                continue
            corner = where.split()[0]
            kind = "samples" if "sample" in where else "nominal"
            out.setdefault(rec["row"], {}).setdefault(corner, {"nominal": [], "samples": []})
            out[rec["row"]][corner][kind].append(float(rec["value"]))
    return out


def margin(v: float, lo, hi, unit: str) -> str:
    if hi is not None:
        d = hi - v
        return f"{d:.3g} {unit}".strip() + (f" ({100 * d / hi:.1f} %)" if hi else "")
    d = v - lo
    if unit == "dB":
        return f"{d:.2f} dB"
    return f"{d:.3g} {unit}".strip() + (f" ({100 * d / lo:.1f} %)" if lo else "")


def margin_table(run: Path, name: str) -> list[str]:
    rows = {r["name"]: r for r in
            tomllib.loads((ROOT / "signoff/pufcyc.limits.toml").read_text())["spec"]
            + tomllib.loads((ROOT / "signoff/pufcyc.toml").read_text()).get("spec", [])}
    vals = read_values(run)
    lines = [MBEGIN, "",
             f"From {name}. Nominal: the run without mismatch; worst sample: the worst of the",
             "row's mismatch samples at that corner, where CI runs any. Margin: the distance to the",
             "limit, and its share of the limit.", "",
             "| row | limit | corner | nominal | margin | worst sample | margin |",
             "|---|---|---|---|---|---|---|"]
    for label, nominal, sampled, what in MARGINS:
        row = rows[label]
        lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
        limit = (f">= {lo}" if lo is not None else f"<= {hi}") + (f" {unit}" if unit else "")
        for c in CORNERS:
            nom = vals.get(nominal, {}).get(c, {}).get("nominal", [])
            smp = [v for r in sampled for v in vals.get(r, {}).get(c, {}).get("samples", [])]
            if not nom and not smp:
                continue
            pick = max if hi is not None else min
            cells = [f"{pick(nom):.4g}", margin(pick(nom), lo, hi, unit)] if nom else ["-", "-"]
            if smp:
                n = max(len(vals[r][c]["samples"]) for r in sampled if c in vals.get(r, {}))
                cells += [f"{pick(smp):.4g} (of {n}, {what})", margin(pick(smp), lo, hi, unit)]
            else:
                cells += ["no mismatch run in CI", "-"]
            lines.append(f"| {label} | {limit} | {c} | " + " | ".join(cells) + " |")
    return lines + ["", MEND]


def replace(text: str, begin: str, end: str, lines: list[str], doc: Path) -> str:
    if begin not in text or end not in text:
        sys.exit(f"{doc} has no markers {begin}")
    a, b = text.index(begin), text.index(end) + len(end)
    return text[:a] + "\n".join(lines) + text[b:]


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
    text = replace(doc.read_text(), BEGIN, END, lines, doc)
    text = replace(text, MBEGIN, MEND, margin_table(run, name), doc)
    doc.write_text(text)
    print(f"{doc}: {len(limits)} rows and the margin table from {run}")


if __name__ == "__main__":
    main()
