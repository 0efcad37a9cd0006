"""Tests of the tap check, and the check on the drawn core."""

from pathlib import Path

import gdstk
import pytest

from layout import taps

CORE = Path(__file__).parent.parent / "build" / "gds" / "integrator_core.gds"


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tap_cell(path, metal=True, label="vss", well=False):
    """One tap on li, contacted up to met1 if asked, with a labelled met1 pad beside it."""
    cell = gdstk.Cell("top")
    if well:
        rect(cell, (64, 20), -1, -1, 5, 2)
    rect(cell, (65, 44), 0, 0, 2, 0.5)
    rect(cell, (67, 20), 0, 0, 2, 0.5)
    rect(cell, (66, 44), 0.2, 0.17, 0.37, 0.34)
    if metal:
        rect(cell, (67, 44), 0.2, 0.17, 0.37, 0.34)
        rect(cell, (68, 20), 0, 0, 4, 0.5)
    else:
        rect(cell, (68, 20), 2.5, 0, 4, 0.5)
    cell.add(gdstk.Label(label, (3.5, 0.25), layer=68, texttype=5))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_contacted_tap_passes(tmp_path):
    assert taps.check(tap_cell(tmp_path / "tap.gds")) == []


def test_li_island_fails(tmp_path):
    failures = taps.check(tap_cell(tmp_path / "tap.gds", metal=False))
    assert len(failures) == 1
    assert "reaches no labelled net" in failures[0]


def test_substrate_tap_on_vdd_fails(tmp_path):
    failures = taps.check(tap_cell(tmp_path / "tap.gds", label="vdd"))
    assert len(failures) == 1
    assert "not vss" in failures[0]


def test_tap_on_a_signal_fails(tmp_path):
    failures = taps.check(tap_cell(tmp_path / "tap.gds", label="vint", well=True))
    assert any("biases no well" in line for line in failures)
    assert any("n-well" in line for line in failures)


def test_well_tap_on_vdd_passes(tmp_path):
    assert taps.check(tap_cell(tmp_path / "tap.gds", label="vdd", well=True)) == []


def test_well_tap_on_vcmd_passes_and_substrate_tap_fails(tmp_path):
    # The y gate's deep n-well ring sits on vcmd; a substrate tap there would not
    assert taps.check(tap_cell(tmp_path / "well.gds", label="vcmd", well=True)) == []
    failures = taps.check(tap_cell(tmp_path / "substrate.gds", label="vcmd"))
    assert len(failures) == 1
    assert "not vss" in failures[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        taps.check(tmp_path / "none.gds")


def test_gds_without_taps_fails(tmp_path):
    cell = gdstk.Cell("top")
    rect(cell, (68, 20), 0, 0, 1, 1)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError):
        taps.check(tmp_path / "empty.gds")


def test_core_taps_reach_supplies():
    # Fail rather than skip when the core is not built: run make layout first
    assert CORE.is_file(), f"{CORE} is missing; run make layout"
    failures = taps.check(CORE)
    assert failures == [], "\n".join(failures)
