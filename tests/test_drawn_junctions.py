"""Tests of the drawn junction count on a net."""

from pathlib import Path

import pytest

from layout import junctions

CORE = Path(__file__).parent.parent / "build" / "gds" / "integrator_core.gds"


@pytest.fixture(scope="module")
def core():
    assert CORE.is_file(), f"{CORE} is missing; run make layout"
    return CORE


def test_in_holds_the_schematic_junctions(core):
    # inner_n with the dummy's two terminals, and the same for the PMOS
    found = junctions.junctions(core, "in")
    assert found["n+"][0] == pytest.approx(1.74, rel=0.01)
    assert found["n+"][1] == pytest.approx(13.74, rel=0.01)
    assert found["p+"][0] == pytest.approx(2.61, rel=0.01)
    assert found["p+"][1] == pytest.approx(19.74, rel=0.01)


def test_vint_holds_the_outer_gate(core):
    found = junctions.junctions(core, "vint")
    assert found["n+"][0] == pytest.approx(1.16, rel=0.01)
    assert found["p+"][0] == pytest.approx(0.58, rel=0.01)


def test_unknown_net_fails(core):
    with pytest.raises(ValueError):
        junctions.junctions(core, "nonet")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        junctions.junctions(tmp_path / "none.gds", "in")
