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
    # Inner gate's drains and the y gate's NMOS drain
    found = junctions.junctions(core, "in")
    assert found["n+"][0] == pytest.approx(0.87 + 0.58, rel=0.01)
    assert found["n+"][1] == pytest.approx(6.58 + 4.58, rel=0.01)
    assert found["p+"][0] == pytest.approx(1.305, rel=0.01)
    assert found["p+"][1] == pytest.approx(9.58, rel=0.01)


def test_vint_holds_the_outer_and_x_gates(core):
    found = junctions.junctions(core, "vint")
    assert found["n+"][0] == pytest.approx(1.16 + 1.32, rel=0.01)
    assert found["p+"][0] == pytest.approx(0.58 + 1.16, rel=0.01)


def test_y_holds_the_y_gate_source_and_hold_alone(core):
    found = junctions.junctions(core, "y")
    assert found["n+"][0] == pytest.approx(0.58 + 0.29, rel=0.01)
    assert found["p+"][0] == pytest.approx(0, abs=1e-6)


def test_unknown_net_fails(core):
    with pytest.raises(ValueError):
        junctions.junctions(core, "nonet")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        junctions.junctions(tmp_path / "none.gds", "in")
