# ------------------------------------------------------------------------------
# test_rule_margins.py: rule-margin script on small drawn cases
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_margins.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, METAL5, TOPMETAL2 = (8, 0), (30, 0), (67, 0), (134, 0)


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return result.returncode, figures


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.1, -0.1, x + 1.1, 1.1))]


# ---- LU.b -----------------------------------------------------------------------

def test_nplus_near_tie_passes(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie(0) + [(ACTIV, (10, 0, 11, 1))])
    status, figures = run(gds)
    assert status == 0
    assert figures["lu_b_checked"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 10.0, abs=0.06)


def test_nplus_far_from_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "far.gds", tie(0) + [(ACTIV, (24, 0, 26, 1))])
    _, figures = run(gds)
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 25.0, abs=0.06)


def test_nplus_in_nwell_is_not_checked(tmp_path):
    gds = write_gds(tmp_path / "well.gds", tie(0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))])
    _, figures = run(gds)
    assert figures["lu_b_checked"] == 0
    assert "lu_b_margin_um" not in figures


# ---- Metal1 and Metal2 to Metal5 ---------------------------------------------------

@pytest.mark.parametrize("gap, margin", [(0.25, 0.03), (0.20, -0.02)])
def test_metal1_beside_wide_line(tmp_path, gap, margin):
    boxes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.5 + gap, 0, 0.5 + gap + 0.2, 5))]
    _, figures = run(write_gds(tmp_path / "m1.gds", boxes))
    assert figures["metal1_checked"] == 1
    assert figures["metal1_margin_um"] == pytest.approx(margin, abs=1e-3)


def test_metal1_short_run_is_not_held(tmp_path):
    boxes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 0.8))]
    _, figures = run(write_gds(tmp_path / "short.gds", boxes))
    assert figures["metal1_margin_um"] > 0.5


@pytest.mark.parametrize("gap, margin", [(0.26, 0.02), (0.22, -0.02)])
def test_metal3_beside_wide_line(tmp_path, gap, margin):
    boxes = [(METAL3, (0, 0, 0.4, 5)), (METAL3, (0.4 + gap, 0, 0.4 + gap + 0.2, 5))]
    _, figures = run(write_gds(tmp_path / "m3.gds", boxes))
    assert figures["metaln_margin_um"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("gap, margin", [(0.7, 0.1), (0.5, -0.1)])
def test_metal5_wide_plates(tmp_path, gap, margin):
    boxes = [(METAL5, (0, 0, 12, 12)), (METAL5, (12 + gap, 0, 24 + gap, 12))]
    _, figures = run(write_gds(tmp_path / "m5.gds", boxes))
    assert figures["metaln_margin_um"] == pytest.approx(margin, abs=1e-3)


# ---- TopMetal2 ----------------------------------------------------------------------

@pytest.mark.parametrize("gap, margin", [(5.5, 0.5), (4.5, -0.5)])
def test_topmetal2_wide_lines(tmp_path, gap, margin):
    boxes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + gap, 0, 8 + gap, 60))]
    _, figures = run(write_gds(tmp_path / "tm2.gds", boxes))
    assert figures["topmetal2_checked"] == 1
    assert figures["topmetal2_margin_um"] == pytest.approx(margin, abs=1e-3)


# ---- Bad input ------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    status, figures = run(tmp_path / "absent.gds")
    assert status != 0
    assert figures == {}


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    status, _ = run(garbled)
    assert status != 0
