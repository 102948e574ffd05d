# ----------------------------------------------------------------------------
# test_pex.py : simulation netlist of the extracted core
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
TOOL  = ROOT / "layout" / "pigra_core_pex.py"
CASE  = ROOT / "tests" / "cases" / "pex_core.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(TOOL), str(source), str(target)],
                          capture_output=True, text=True)


def test_heating_off_and_dummies_dropped(tmp_path):
    target = tmp_path / "core.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    npn = [line for line in lines if "npn13g2" in line]
    assert npn == ["X2 C1 VB e VSS npn13g2 nx=1 selft=0", "X3 C2 VB e2 VSS npn13g2 nx=1 selft=0"]
    assert not any(line.startswith(("X1 ", "X4 ")) for line in lines)
    assert "X0 net_a net_b VSS rppd l=13.8u w=2u b=0" in lines
    assert "X5 OUT VB cap_cmim l=48u w=48u" in lines
    assert "Cw0 C1 C2 1.1e-14" in lines
    assert "2 npn13g2 with selft=0, 2 shorted dummies dropped" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", ["* not a netlist\nR1 a b 1k\n",
                                  ".subckt pigra_core OUT VSS\nR1 OUT VSS 1k\n.ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
