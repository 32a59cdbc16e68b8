# ------------------------------------------------------------------------------
# test_variant.py: altered bootswitch cells and their placement
# ------------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import variant  # noqa: E402

SWITCH = (ROOT / "circuit" / "bootswitch.spice").read_text()


def boost_line(text):
    return [line for line in text.splitlines() if line.startswith("XCB") or line.startswith("* XCB")]


# ---- Cell text ----------------------------------------------------------------

def test_half_area_scales_each_side_by_root_two():
    line, = boost_line(variant.scaled_boost(SWITCH, 0.5))
    assert "w=16.263u l=16.263u" in line


def test_quarter_area_halves_each_side():
    line, = boost_line(variant.scaled_boost(SWITCH, 0.25))
    assert "w=11.500u l=11.500u" in line


def test_open_capacitor_drops_the_device():
    line, = boost_line(variant.scaled_boost(SWITCH, 0.0))
    assert line == "* XCB open"


@pytest.mark.parametrize("fraction", [-0.1, 1.5])
def test_fraction_outside_range_fails(fraction):
    with pytest.raises(variant.VariantError):
        variant.scaled_boost(SWITCH, fraction)


def test_switch_without_boost_capacitor_fails():
    text = "\n".join(line for line in SWITCH.splitlines() if not line.startswith("XCB"))
    with pytest.raises(variant.VariantError):
        variant.scaled_boost(text, 0.5)


def test_rename_changes_subckt_and_ends():
    text = variant.renamed(SWITCH, "bootswitch_weak")
    assert ".subckt bootswitch_weak VDD VSS VIN VOUT P1 P1B" in text
    assert ".ends bootswitch_weak" in text
    assert ".subckt bootswitch " not in text


@pytest.mark.parametrize("name", ["bootswitch", "Bad-Name", ""])
def test_rename_refuses_bad_names(name):
    with pytest.raises(variant.VariantError):
        variant.renamed(SWITCH, name)


# ---- Placement in a copy -------------------------------------------------------

@pytest.fixture
def copy(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "circuit" / "agahold.spice").write_text((ROOT / "circuit" / "agahold.spice").read_text())
    (tmp_path / "signoff" / "agahold.toml").write_text(
        '[library]\ncells = ["clockgen", "bootswitch", "holdcap"]\n')
    (tmp_path / "signoff" / "bootswitch.toml").write_text('[library]\ncells = ["bootswitch"]\n')
    return tmp_path


def test_place_cell_on_one_instance(copy):
    variant.place_cell(copy, "bootswitch_weak", variant.renamed(SWITCH, "bootswitch_weak"), ["XBSP"])
    top = (copy / "circuit" / "agahold.spice").read_text()
    assert "XBSP  VDD VSS VINP XP P1 P1B bootswitch_weak" in top
    assert "XBSN  VDD VSS VINN XN P1 P1B bootswitch\n" in top
    assert ".include bootswitch_weak.spice" in top
    assert '"bootswitch", "bootswitch_weak"' in (copy / "signoff" / "agahold.toml").read_text()
    assert (copy / "signoff" / "bootswitch.toml").read_text() == '[library]\ncells = ["bootswitch"]\n'


@pytest.mark.parametrize("instances", [[], ["XBSQ"]])
def test_place_cell_refuses_unknown_instances(copy, instances):
    with pytest.raises(variant.VariantError):
        variant.place_cell(copy, "bootswitch_weak", SWITCH, instances)
