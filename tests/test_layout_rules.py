"""scripts/layout_rules.py on small GDS files made here, each with a known answer."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M5, TM2 = (8, 0), (10, 0), (67, 0), (134, 0)


def make_gds(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T")
    for ln, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*ln)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, *extra):
    proc = subprocess.run([sys.executable, str(SCRIPT), str(path), "--tag", "t", *extra],
                          capture_output=True, text=True)
    figs = {}
    for line in proc.stdout.splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            figs[name] = float(value)
    return proc, figs


def tie(x, y):
    """A contacted p+ tap, 1 um square, at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def test_lub_far_end_of_a_long_nplus(tmp_path):
    """An N+ strip 40 um long with a tie at one end: its far end is 35 um away, one part
    fails, although the strip touches the tie's 20 um (the kit's deck would pass it)."""
    gds = make_gds(tmp_path / "lub.gds", tie(0, 0) + [(ACTIV, (2, 0, 42, 1))])
    proc, f = run(gds)
    assert proc.returncode == 0, proc.stderr
    # farthest point (42, 0) or (42, 1) from the tie's corner (1, 0)-(1, 1): 41 um
    assert f["t_lub_um"] == pytest.approx(41.0, abs=0.02)
    assert f["t_lub_errors"] == 1


def test_lub_clean(tmp_path):
    gds = make_gds(tmp_path / "ok.gds", tie(0, 0) + [(ACTIV, (2, 0, 12, 1))])
    proc, f = run(gds)
    assert f["t_lub_um"] == pytest.approx(11.0, abs=0.02)
    assert f["t_lub_errors"] == 0


def test_lub_nwell_and_uncontacted_tap(tmp_path):
    """N+ inside NWell is not counted; a p+ area with no contact is no tie."""
    shapes = [(NWELL, (0, 0, 50, 5)), (ACTIV, (1, 1, 45, 2)),         # n-tap in NWell
              (ACTIV, (0, 10, 1, 11)), (PSD, (-0.2, 9.8, 1.2, 11.2)),  # p+ without contact
              (ACTIV, (2, 10, 3, 11))]                                 # N+ in PWell
    proc, f = run(make_gds(tmp_path / "nw.gds", shapes))
    assert "no substrate tie" in proc.stdout
    assert f["t_lub_errors"] == 1


def test_lub_none_says_so(tmp_path):
    proc, f = run(make_gds(tmp_path / "none.gds", [(M1, (0, 0, 1, 1))]))
    assert proc.returncode == 0
    assert "no N+ active outside NWell" in proc.stdout
    assert f["t_lub_um"] == 0 and f["t_lub_errors"] == 0


def test_wide_space_violation_and_clean(tmp_path):
    """Metal2: a 0.2 um line 0.22 um beside a 1 um line over 5 um fails (0.24 needed);
    at 0.25 um it passes; beside a 0.3 um line (not wide) 0.22 um passes."""
    bad = [(M2, (0, 0, 1, 5)), (M2, (1.22, 0, 1.42, 5))]
    proc, f = run(make_gds(tmp_path / "bad.gds", bad))
    assert proc.returncode == 0, proc.stderr
    assert f["t_wide_space_m2_errors"] == 1
    assert f["t_wide_space_errors"] == 1
    assert f["t_wide_space_min_um"] == pytest.approx(0.22, abs=1e-6)
    good = [(M2, (0, 0, 1, 5)), (M2, (1.25, 0, 1.45, 5)), (M2, (3, 0, 3.3, 5)),
            (M2, (3.52, 0, 3.72, 5))]
    proc, f = run(make_gds(tmp_path / "good.gds", good))
    assert f["t_wide_space_errors"] == 0
    assert f["t_wide_space_min_um"] == pytest.approx(0.25, abs=1e-6)


def test_wide_space_short_run_and_other_tiers(tmp_path):
    """A run of 0.8 um beside a wide line is no error; Metal1 0.2 um beside a 0.5 um line
    over 2 um is; Metal5 0.5 um beside a 12 um plate over 12 um is (0.6 needed);
    TopMetal2 4 um beside a 6 um line over 60 um is (5 needed)."""
    shapes = [(M2, (0, 0, 1, 5)), (M2, (1.22, 0, 1.42, 0.8)),
              (M1, (0, 10, 0.5, 12)), (M1, (0.7, 10, 0.9, 12)),
              (M5, (0, 20, 12, 32)), (M5, (12.5, 20, 12.8, 32)),
              (TM2, (0, 40, 6, 100)), (TM2, (10, 40, 12, 100))]
    proc, f = run(make_gds(tmp_path / "tiers.gds", shapes))
    assert f["t_wide_space_m2_errors"] == 0
    assert f["t_wide_space_m1_errors"] == 1
    assert f["t_wide_space_m5_errors"] == 1
    assert f["t_wide_space_tm2_errors"] == 1
    assert f["t_tm2_wide_space_min_um"] == pytest.approx(4.0, abs=1e-6)


def test_missing_and_unreadable_gds_fail(tmp_path):
    proc, _ = run(tmp_path / "absent.gds")
    assert proc.returncode != 0
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x06\x00\x02garbage")
    proc, _ = run(junk)
    assert proc.returncode != 0
