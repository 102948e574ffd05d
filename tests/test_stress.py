# ----------------------------------------------------------------------------
# test_stress.py : known answers for the variant's stress figures
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import pigra_meas    # noqa: E402
import pigra_stress  # noqa: E402


def stress_run(tmp_path, *replacements):
    """The known case, with each (old, new) replaced, run as run.sp in tmp_path."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "stress_known.sp").read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


# ==============================================================================
# Netlist
# ==============================================================================

def test_flat_devices_known(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "stress_known.sp").read_text())
    devices = dict(pigra_stress.flat_devices(tmp_path / "run.sp", pigra_stress.MOS))
    assert devices == {
        "xo.xb.xn": {"d": "top", "g": "xo.xb.gate", "s": "mid", "b": "0"},
        "xo.xp":    {"d": "mid", "g": "xo.low", "s": "vpre", "b": "vpre"},
    }
    bipolars = dict(pigra_stress.flat_devices(tmp_path / "run.sp", pigra_stress.NPN))
    assert bipolars == {"xo.xb.xq": {"c": "xo.xb.qc", "b": "xo.xb.qb", "e": "0", "s": "0"}}


@pytest.mark.parametrize("old, new, message", [
    ("XP mid low vpre vpre sg13_hv_pmos", "XP mid low vpre sg13_hv_pmos", "3 nodes"),
    ("XB top mid vpre block", "XB top mid block", "2 nodes"),
    (".ends\n\n.subckt outer", "\n.subckt outer", "inside"),
])
def test_flat_devices_garbled(tmp_path, old, new, message):
    text = (CASES / "stress_known.sp").read_text()
    assert old in text
    (tmp_path / "run.sp").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        pigra_stress.flat_devices(tmp_path / "run.sp", pigra_stress.MOS)


def test_flat_devices_missing(tmp_path):
    with pytest.raises(ValueError):
        pigra_stress.flat_devices(tmp_path / "run.sp", pigra_stress.MOS)


# ==============================================================================
# Figures from a run
# ==============================================================================

def test_wide_figures_known(tmp_path):
    figures = dict(pigra_meas.bench_wide(stress_run(tmp_path)))
    assert figures["mos_v_max_v"] == pytest.approx(3.2, abs=1e-6)
    assert figures["mos_v_dc_max_v"] == pytest.approx(2.8, abs=1e-6)
    assert figures["mos_vjb_max_v"] == pytest.approx(3.5, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["vpre_max_v"] == pytest.approx(2.2, abs=1e-6)
    assert figures["vpre_dc_min_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vpre_dc_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert "vpre_rise_us" not in figures
    assert "vpre_recover_us" not in figures


def test_wide_figures_other_worst(tmp_path):
    """The PMOS becomes the worst device at DC and in the transient, and the
    emitter sits above the collector."""
    folder = stress_run(tmp_path, (".param vp_dc = 2.0", ".param vp_dc = 3.3"),
                        (".param vp_peak = 2.2", ".param vp_peak = 3.9"),
                        (".param vce = 0.9", ".param vce = -0.7"))
    figures = dict(pigra_meas.bench_wide(folder))
    assert figures["mos_v_max_v"] == pytest.approx(3.6, abs=1e-6)
    assert figures["mos_v_dc_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["mos_vjb_max_v"] == pytest.approx(3.6, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["vpre_max_v"] == pytest.approx(3.9, abs=1e-6)


def test_wide_missing_raw(tmp_path):
    folder = stress_run(tmp_path)
    (folder / "stress.raw").unlink()
    with pytest.raises(ValueError, match="stress.raw"):
        pigra_meas.bench_wide(folder)


def test_wide_truncated_raw(tmp_path):
    folder = stress_run(tmp_path)
    data = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(data[:-100])
    with pytest.raises(ValueError, match="fewer points"):
        pigra_meas.bench_wide(folder)


def test_wide_node_not_saved(tmp_path):
    folder = stress_run(tmp_path, ("set appendwrite\n", "set appendwrite\nsave v(top) v(vpre) v(vdda)\n"))
    with pytest.raises(ValueError, match="not saved"):
        pigra_meas.bench_wide(folder)


# ==============================================================================
# Timing
# ==============================================================================

TIMES = numpy.linspace(0, 10e-6, 10001)


def test_rise_time_known():
    enable = numpy.where(TIMES > 1e-6, 1.2, 0.0)
    rail = numpy.clip((TIMES - 1e-6) / 2e-6, 0, 1) * 3.0
    # the rail enters 5% of 3.0 V at 0.95 of its 2 us ramp
    took = pigra_stress.rise_time(TIMES, rail, enable, 0.6)
    assert took == pytest.approx(1.9e-6, abs=2e-9)


def test_rise_time_final_before_enable_falls():
    enable = numpy.where((TIMES > 1e-6) & (TIMES < 6e-6), 1.2, 0.0)
    rail = numpy.clip((TIMES - 1e-6) / 1e-6, 0, 1) * 3.0 * (TIMES < 6.5e-6)
    took = pigra_stress.rise_time(TIMES, rail, enable, 0.6)
    assert took == pytest.approx(0.95e-6, abs=2e-9)


def test_rise_time_no_edge():
    assert pigra_stress.rise_time(TIMES, TIMES * 0 + 3.0, TIMES * 0 + 1.2, 0.6) is None


def test_rise_time_never_settles():
    enable = numpy.where(TIMES > 1e-6, 1.2, 0.0)
    rail = 3.0 + 0.5 * numpy.sin(TIMES * 1e7)
    with pytest.raises(ValueError, match="never settles"):
        pigra_stress.rise_time(TIMES, rail, enable, 0.6)


def falling_steps(first_dip, second_dip):
    """VIN falls from 5.5 to 3.0 V at 1 us and at 6 us, rising between; the
    rail stays below 2.9 V for first_dip and second_dip after each fall."""
    supply = numpy.full_like(TIMES, 5.5)
    supply[(TIMES >= 1e-6) & (TIMES < 4e-6)] = 3.0
    supply[TIMES >= 6e-6] = 3.0
    rail = numpy.full_like(TIMES, 3.0)
    rail[(TIMES >= 1e-6) & (TIMES < 1e-6 + first_dip)] = 2.5
    rail[(TIMES >= 6e-6) & (TIMES < 6e-6 + second_dip)] = 2.5
    return supply, rail


@pytest.mark.parametrize("first, second", [(0.4e-6, 1.3e-6), (1.3e-6, 0.4e-6)])
def test_recovery_time_longest(first, second):
    supply, rail = falling_steps(first, second)
    took = pigra_stress.recovery_time(TIMES, supply, rail, 2.9, 5.5, 3.0)
    # each step starts at the last point at 5.5 V, 1 ns before it falls
    assert took == pytest.approx(1.3e-6 + 1e-9, abs=2e-9)


def test_recovery_time_none_without_a_fall():
    assert pigra_stress.recovery_time(TIMES, TIMES * 0 + 5.5, TIMES * 0 + 3.0, 2.9, 5.5, 3.0) is None


def test_recovery_time_never_back():
    supply, rail = falling_steps(0.4e-6, 20e-6)
    with pytest.raises(ValueError, match="still below"):
        pigra_stress.recovery_time(TIMES, supply, rail, 2.9, 5.5, 3.0)
