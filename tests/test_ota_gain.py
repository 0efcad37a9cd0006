"""Open-loop gain bench tests on a stand-in amplifier of known gain."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "ota_gain"


def run_bench(folder, gm=1e-3):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for the ota_gain tests")
    text = (ROOT / "benches" / "ota_gain.sp").read_text()
    cells = re.findall(r"^\.include cells/.*$", text, flags=re.MULTILINE)
    assert cells == [".include cells/bias_gen.spice", ".include cells/ota_fc.spice"]
    for line in cells:
        text = text.replace(line + "\n", "")
    title, rest = text.split("\n", 1)
    stand_in = (CASES / "known_ota.spice").read_text().replace(".param stand_in_gm=1e-3", f".param stand_in_gm={gm}")
    (folder / "known_ota.spice").write_text(stand_in)
    (folder / "ota_gain.sp").write_text(f"{title}\n.param vdd=1.8\n.include known_ota.spice\n{rest}")
    print(f"running ngspice on {folder / 'ota_gain.sp'} with gm {gm} S")
    return subprocess.run(["ngspice", "-b", "ota_gain.sp"], cwd=folder, capture_output=True, text=True, timeout=120)


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


def test_gain_at_each_end(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "gain_low_db") == pytest.approx(60.0, abs=0.1)
    assert figure(result.stdout, "gain_high_db") == pytest.approx(80.0, abs=0.1)


def test_level_not_held_fails(tmp_path):
    result = run_bench(tmp_path, gm=1e-9)
    assert result.returncode != 0
    assert "output not held" in result.stdout
    assert "gain_low_db" not in result.stdout
