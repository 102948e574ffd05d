# ----------------------------------------------------------------------------
# test_ctl.py : known answers for the benches' ngspice scripts
# ----------------------------------------------------------------------------
import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import pigra_meas  # noqa: E402


def ngspice(deck, directory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    copy = directory / "benches" / "lib"
    copy.mkdir(parents=True)
    for script in (ROOT / "benches" / "lib").glob("*.ctl"):
        shutil.copy(script, copy)
    shutil.copy(deck, directory / deck.name)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                          capture_output=True, text=True, timeout=60)


def value(output, name):
    match = re.search(rf"^{name} = (\S+)", output, re.MULTILINE)
    assert match, f"{name} missing from:\n{output}"
    return float(match.group(1))


# ==============================================================================
# Trim search
# ==============================================================================

def case_run(tmp_path, name, *replacements):
    """A case deck with each (old, new) text replaced, run in its own folder."""
    deck = tmp_path / "deck"
    deck.mkdir()
    text = (CASES / name).read_text()
    for old, new in replacements:
        text = text.replace(old, new)
    case = tmp_path / name
    case.write_text(text)
    return ngspice(case, deck)


def trim_run(tmp_path, *replacements):
    return case_run(tmp_path, "trim_known.sp", *replacements)


@pytest.mark.parametrize("offset, slope, best", [
    (1.4830, 0.0045, 4),
    (1.5170, -0.0045, 4),
    (1.4700, 0.0045, 7),
    (1.5040, 0.0045, 0),
    (1.4920, 0.0045, 2),
])
def test_trim_search_known(tmp_path, offset, slope, best):
    result = trim_run(tmp_path, (".param offset = 1.4830", f".param offset = {offset}"),
                      (".param slope = 0.0045", f".param slope = {slope}"))
    assert value(result.stdout, "picked") == best
    expected = offset + slope * best + 0.001 * (85 - 27) + 0.01
    assert value(result.stdout, "vout_after") == pytest.approx(expected, abs=1e-6)
    assert value(result.stdout, "vce_after") == pytest.approx(0.6, abs=1e-6)
    assert value(result.stdout, "step") == pytest.approx(slope * 1000, abs=1e-3)
    assert value(result.stdout, "moved") == pytest.approx(0, abs=1e-6)
    assert value(result.stdout, "replaced") == 0


@pytest.mark.parametrize("false_mv", [2, 17, -30])
def test_trim_search_replaces_false_points(tmp_path, false_mv):
    """Every DC point lies false_mv from the settled state: the search must
    take the settled values and still pick code 4."""
    result = trim_run(tmp_path, (".param false_mv = 0", f".param false_mv = {false_mv}"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert value(result.stdout, "picked") == 4
    assert value(result.stdout, "replaced") == pytest.approx(abs(false_mv), abs=1e-3)
    assert value(result.stdout, "moved") == pytest.approx(abs(false_mv), abs=1e-3)
    assert "stands in for it" in result.stdout


def test_trim_search_not_rising(tmp_path):
    """The output peaks 0.3 mV below 1.5 V at code 4: the neighbours lie on
    one side, so every code is confirmed, and code 4 is still chosen."""
    result = trim_run(tmp_path, (".param offset = 1.4830", ".param offset = 1.4997"),
                      (".param slope = 0.0045", ".param slope = 0"),
                      (".param curve = 0", ".param curve = 0.002"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert value(result.stdout, "picked") == 4
    assert "so every code is confirmed" in result.stdout
    # mean step from code 0 to code 7: 0.002 V * (16 - 9) / 7
    assert value(result.stdout, "step") == pytest.approx(2.0, abs=1e-3)


def test_trim_search_no_settled_state(tmp_path):
    result = trim_run(tmp_path, (".param drift_mv = 0", ".param drift_mv = 1"))
    assert result.returncode != 0
    assert "picked = " not in result.stdout
    assert "Error: trim_search: code" in result.stdout


def test_trim_search_missing_output(tmp_path):
    result = trim_run(tmp_path, ("BOUT out 0", "BOUT other 0"), ("ROUT out 0", "ROUT other 0"))
    assert result.returncode != 0
    assert "picked = " not in result.stdout
    assert "Error: trim_search" in result.stdout


# ==============================================================================
# Operating point confirmed by a transient
# ==============================================================================

def op_check_run(tmp_path, text):
    deck = tmp_path / "deck"
    deck.mkdir()
    case = tmp_path / "op_check_known.sp"
    case.write_text(text)
    return ngspice(case, deck).stdout


@pytest.mark.parametrize("first, second", [("2.0", "0.5"), ("0.5", "2.0")])
def test_op_check_known(tmp_path, first, second):
    text = (CASES / "op_check_known.sp").read_text()
    text = text.replace("alterparam step_mv = 2.0\n", "alterparam step_mv = FIRST\n")
    text = text.replace("alterparam step_mv = 0.5\n", f"alterparam step_mv = {second}\n")
    text = text.replace("alterparam step_mv = FIRST\n", f"alterparam step_mv = {first}\n")
    output = op_check_run(tmp_path, text)
    assert value(output, "first") == pytest.approx(float(first), abs=1e-4)
    assert value(output, "largest") == pytest.approx(2.0, abs=1e-4)
    assert value(output, "indexed") == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("broken", [
    # the transient stops at 1 us with an expression out of range
    ("{step_mv} / 1000 * v(st)", "sqrt(1u - time) * 0"),
    # OUT is missing, so neither the reference nor the end can be read
    ("BOUT out 0", "BOUT other 0"),
])
def test_op_check_cannot_read(tmp_path, broken):
    text = (CASES / "op_check_known.sp").read_text().replace(*broken)
    text = text.replace("ROUT out 0", "ROUT other 0") if broken[1].startswith("BOUT") else text
    output = op_check_run(tmp_path, text)
    for name in ("first", "largest", "indexed"):
        assert value(output, name) >= 1e9


# ==============================================================================
# Loop probe
# ==============================================================================

def analytic(frequency):
    s = 2j * math.pi * frequency
    w1 = 1 / (1e3 * 1e-6)
    w2 = (10e3 + 10e3) / (10e3 * 10e3 * 10e-12)
    return 1000 * 0.5 / ((1 + s / w1) * (1 + s / w2))


def test_loop_probe_known(tmp_path):
    result = ngspice(CASES / "loop_known.sp", tmp_path)
    path = tmp_path / "loop_x_0u.dat"
    assert path.exists(), result.stdout + result.stderr
    freqs, real, imaginary = pigra_meas.read_columns(str(path), 3)
    for frequency, x, y in zip(freqs, real, imaginary):
        expected = analytic(frequency)
        assert abs(complex(x, y) - expected) <= 1e-3 * abs(expected) + 1e-9

    margins = pigra_meas.loop_margins(freqs, [complex(x, y) for x, y in zip(real, imaginary)])
    w1 = 1 / (1e3 * 1e-6)
    w2 = (10e3 + 10e3) / (10e3 * 10e3 * 10e-12)
    crossing = next(f for f in (10 ** (k / 1000) for k in range(1000, 9000))
                    if abs(analytic(f)) < 1)
    phase = -math.degrees(math.atan(2 * math.pi * crossing / w1) + math.atan(2 * math.pi * crossing / w2))
    assert margins["pm_deg"] == pytest.approx(180 + phase, abs=1.0)


# ==============================================================================
# Load-step dip, release peak and edge
# ==============================================================================

def loadstep_run(tmp_path, *replacements):
    return case_run(tmp_path, "loadstep_known.sp", *replacements).stdout


def test_loadstep_known(tmp_path):
    output = loadstep_run(tmp_path)
    assert value(output, "dip_mv") == pytest.approx(-400, abs=0.01)
    assert value(output, "peak_v") == pytest.approx(2.1, abs=1e-6)
    assert value(output, "short_dip_mv") >= 1e9
    assert value(output, "short_peak_v") >= 1e9
    assert re.search(r"^edge_ok_first = 2u$", output, re.MULTILINE), output
    assert re.search(r"^edge_ok_second = none$", output, re.MULTILINE), output


def test_loadstep_dip_deeper_than_release(tmp_path):
    """A dip of 0.9 V and a peak of 1.55 V: neither reading takes the other's window."""
    output = loadstep_run(tmp_path, ("20.5u 1.1", "20.5u 0.6"), (".param p500n = 2.1", ".param p500n = 1.55"))
    assert value(output, "dip_mv") == pytest.approx(-900, abs=0.01)
    assert value(output, "peak_v") == pytest.approx(1.55, abs=1e-6)


def test_loadstep_missing_output(tmp_path):
    output = loadstep_run(tmp_path, ("VOUT out 0", "VOUT other 0"), ("ROUT out 0", "ROUT other 0"))
    assert value(output, "dip_mv") >= 1e9
    assert value(output, "peak_v") >= 1e9
    assert re.search(r"^edge_ok_first = none$", output, re.MULTILINE), output
