"""Layout rule figures: LU.b as the specification reads it, and spaces beside wide lines.

    python scripts/layout_rules.py GDS [--tag NAME] [--top CELL]   (KLayout's Python)
"""
import argparse
import math
import os
import sys

import klayout.db as db

# layers of the kit's klayout/tech/sg13g2.lyp, as in the DRC deck's layers_def
ACTIV, CONT, PSD, NSD_BLOCK = (1, 0), (6, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK = (31, 0), (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
          "tm2": (134, 0)}
LUB_UM = 20.0        # LU.b: N+ active in PWell within 20 um of a substrate tie
# (metal, space, wider than, run above) in um
WIDE_RULES = [("m1", 0.22, 0.3, 1.0)] + \
    [(m, 0.24, 0.39, 1.0) for m in ("m2", "m3", "m4", "m5")] + \
    [(m, 0.6, 10.0, 10.0) for m in ("m1", "m2", "m3", "m4", "m5")] + \
    [("tm2", 5.0, 5.0, 50.0)]
SEARCH_UM = 2.0      # least space beside a wide line is looked for up to this (TopMetal2: 10)
CIRCLE_POINTS = 128  # disc for the growth; inscribed, so a point is flagged up to 6 nm early


def fail(msg):
    """Exit 2: a missing or unreadable GDS, or one without a single top cell."""
    print(f"layout_rules: {msg}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # KLayout raises RuntimeError on a damaged stream
        fail(f"cannot read {path}: {exc}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path} has no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, ln):
    idx = layout.find_layer(*ln)
    if idx is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(idx))


def disc(r_dbu):
    n = CIRCLE_POINTS
    pts = [db.Point(round(r_dbu * math.cos(2 * math.pi * k / n)),
                    round(r_dbu * math.sin(2 * math.pi * k / n))) for k in range(n)]
    return db.Polygon(pts)


def grown(ties, d_dbu):
    if d_dbu <= 0:
        return ties.dup()
    return ties.minkowski_sum(disc(d_dbu)).merged()


def lub(layout, top, tag, out):
    """LU.b on every part of N+ (the kit's deck passes a whole N+ polygon if any part of it is near
    a tie): NAME_lub_um, the largest distance from an N+ point to the nearest tie; NAME_lub_errors,
    the N+ parts beyond 20 um. A cell with no such N+ prints 0 and a note."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    pwell_block = region(layout, top, PWELL_BLOCK)
    outside = nwell + pwell_block
    # N+: Activ not pSD, outside NWell and PWell:block; a tie: contacted p+ active in PWell
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) - outside
    ptap = (activ & psd) - outside
    ties = ptap.interacting(region(layout, top, CONT)).merged()
    if nplus.is_empty():
        out.append(f"note: {tag}: no N+ active outside NWell in {top.name}; LU.b has nothing to measure")
        out.append(f"{tag}_lub_um = 0")
        out.append(f"{tag}_lub_errors = 0")
        return
    nplus = nplus.merged()
    if ties.is_empty():
        box = top.bbox()
        diag = math.hypot(box.width(), box.height()) * dbu
        out.append(f"note: {tag}: N+ active outside NWell but no substrate tie in {top.name};"
                   f" distance given as the cell's diagonal")
        out.append(f"{tag}_lub_um = {diag:.3f}")
        out.append(f"{tag}_lub_errors = {nplus.count()}")
        return
    far = nplus - grown(ties, round(LUB_UM / dbu))
    errors = far.count()
    # largest distance: smallest growth that covers every N+ point (bisection to 5 nm)
    lo, hi = 0, round(math.hypot(top.bbox().width(), top.bbox().height())) + 1
    if (nplus - ties).is_empty():
        hi = 0
    while hi - lo > round(0.005 / dbu):
        mid = (lo + hi) // 2
        if (nplus - grown(ties, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    out.append(f"{tag}_lub_um = {hi * dbu:.3f}")
    out.append(f"{tag}_lub_errors = {errors}")


def wide_part(met, w_dbu):
    h = w_dbu // 2
    return met.sized(-h).sized(h)


def sep_pairs(met, wide, d_dbu, run_dbu):
    return met.separation_check(wide, d_dbu, False, db.Region.Projection, None,
                                run_dbu + 1, None)


def wide_spaces(layout, top, tag, out):
    """Errors per metal and in all, and the least space found beside a wide line (Metal1-Metal5,
    and TopMetal2 apart)."""
    dbu = layout.dbu
    um = lambda x: round(x / dbu)
    mets = {m: region(layout, top, ln).merged() for m, ln in METALS.items()}
    errors = {m: 0 for m in METALS}
    least = {}
    for m, space, width, run in WIDE_RULES:
        met = mets[m]
        if met.is_empty():
            continue
        wide = wide_part(met, um(width))
        if wide.is_empty():
            continue
        errors[m] += sep_pairs(met, wide, um(space), um(run)).count()
        if space < 1.0:
            search = SEARCH_UM
        else:
            search = 2 * space
        for ep in sep_pairs(met, wide, um(search), um(run)).each():
            d = ep.distance() * dbu
            key = "tm2" if m == "tm2" else "low"
            least[key] = min(least.get(key, search), d)
    for m in METALS:
        out.append(f"{tag}_wide_space_{m}_errors = {errors[m]}")
    out.append(f"{tag}_wide_space_errors = {sum(errors.values())}")
    if "low" in least:
        out.append(f"{tag}_wide_space_min_um = {least['low']:.3f}")
    else:
        out.append(f"note: {tag}: no Metal1-Metal5 shape within {SEARCH_UM} um beside a wide line"
                   f" (parallel run above the rule's); least space given as {SEARCH_UM}")
        out.append(f"{tag}_wide_space_min_um = {SEARCH_UM}")
    if "tm2" in least:
        out.append(f"{tag}_tm2_wide_space_min_um = {least['tm2']:.3f}")
    else:
        out.append(f"note: {tag}: no TopMetal2 beside a line wider than 5 um within 10 um"
                   f" over a 50 um run")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--tag", default="", help="figure prefix (default: the GDS's stem)")
    ap.add_argument("--top", default="", help="top cell (default: the only one)")
    args = ap.parse_args(argv)
    tag = args.tag or os.path.splitext(os.path.basename(args.gds))[0]
    layout, top = load(args.gds, args.top)
    out = []
    lub(layout, top, tag, out)
    wide_spaces(layout, top, tag, out)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
