# ----------------------------------------------------------------------------
# test_model.py : known answers and failures of the model bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pigra_model as bench  # noqa: E402

KNOWN = {"v0": 1.5012, "step": 4.55e-3, "a1": -3.1e-6, "a2": -2.9e-7,
         "kl": 2.0e-4, "ro": 0.02, "tau": 6.0e-6}


def known_grid(params, vdda, iload):
    grid = []
    for code in range(8):
        for temp in bench.FIT_TEMPS:
            grid.append((code, temp, bench.model_vout(params, code, temp, vdda, iload), iload))
    return grid


# ---- Reading simulator output ----

def test_read_table_known(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" temp-sweep v(out)\n -2.0e+01 1.4990e+00\n 8.5e+01 1.5010e+00\n")
    assert bench.read_table(path, 2) == [[-20.0, 1.499], [85.0, 1.501]]


@pytest.mark.parametrize("text", [
    "",
    " temp-sweep v(out)\n",
    " temp-sweep v(out)\n -2.0e+01\n",
    " temp-sweep v(out)\n -2.0e+01 abc\n",
    " temp-sweep v(out)\n -2.0e+01 nan\n",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)


def test_read_table_missing(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "none.dat", 2)


def test_read_model_points():
    text = "vout 7 85.000 3.6000 1.000000e-03 1.515850296\nother line\n"
    assert bench.read_model_points(text) == {(7, 85.0): 1.515850296}
    with pytest.raises(bench.BenchError):
        bench.read_model_points("vout 7 85.000 x\n")
    with pytest.raises(bench.BenchError):
        bench.read_model_points("FATAL: no file\n")


# ---- Fit ----

def test_slope_known():
    assert bench.slope([3.0, 3.3, 3.6], [1.0, 1.6, 2.2]) == pytest.approx(2.0)
    assert bench.slope([1e-4, 1e-3, 5e-3], [1.5, 1.4991, 1.4951]) == pytest.approx(-1.0, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.slope([1.0], [1.0])


@pytest.mark.parametrize("vdda", [3.0, 3.6])
def test_fit_known(vdda):
    fitted = bench.fit_model(known_grid(KNOWN, vdda, 1e-3), vdda, KNOWN["kl"], KNOWN["ro"])
    for name in ("v0", "step", "a1", "a2"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12)


def test_fit_trim_term_is_ptat():
    # A constant step would leave this grid off by step (code - 4) (T - 27) / 300.15.
    fitted = bench.fit_model(known_grid(KNOWN, 3.3, 0.0), 3.3, 0.0, 0.0)
    fitted.update(kl=0.0, ro=0.0)
    hot = bench.model_vout(fitted, 0, 85.0, 3.3, 0.0) - bench.model_vout(fitted, 4, 85.0, 3.3, 0.0)
    assert hot == pytest.approx(-4 * KNOWN["step"] * (85.0 + 273.15) / 300.15, rel=1e-6)


def test_fit_too_few_points():
    with pytest.raises(bench.BenchError):
        bench.fit_model(known_grid(KNOWN, 3.3, 1e-3)[:3], 3.3, 0.0, 0.0)


def test_settle_tau_known():
    tau = 6e-6
    times = [i * 50e-9 for i in range(1401)]
    values = [0.0 if t < bench.EN_RISE_S else 1.5 * (1 - math.exp(-(t - bench.EN_RISE_S) / tau))
              for t in times]
    assert bench.settle_tau(times, values, bench.EN_RISE_S) == pytest.approx(tau, rel=0.01)


def test_settle_tau_unsettled():
    times = [i * 1e-6 for i in range(20)]
    values = [0.1 * i for i in range(20)]
    with pytest.raises(bench.BenchError):
        bench.settle_tau(times, values, bench.EN_RISE_S)
    with pytest.raises(bench.BenchError):
        bench.settle_tau([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], bench.EN_RISE_S)


# ---- Comparison ----

def test_worst_error_both_orders():
    model = {(0, -20.0): 1.4800, (7, 85.0): 1.5200}
    first = {(0, -20.0): 1.4830, (7, 85.0): 1.5201}
    second = {(0, -20.0): 1.4801, (7, 85.0): 1.5170}
    assert bench.worst_error(model, first) == (pytest.approx(3e-3), (0, -20.0))
    assert bench.worst_error(model, second) == (pytest.approx(3e-3), (7, 85.0))


def test_worst_error_missing_point():
    with pytest.raises(bench.BenchError):
        bench.worst_error({(0, -20.0): 1.48}, {(0, -20.0): 1.48, (0, -15.0): 1.48})
    with pytest.raises(bench.BenchError):
        bench.worst_error({(0, -20.0): 1.48}, {})


# ---- The model in Icarus ----

def test_model_known_answer(tmp_path):
    params = tmp_path / "params.txt"
    bench.write_params(params, {"v0": 1.5, "step": 0.0045, "a1": 1e-6, "a2": -1e-7,
                                "kl": 1e-4, "ro": 0.01, "tau": 8e-6}, "test")
    points = [(0, -20.0, 3.0, 1e-3), (7, 85.0, 3.6, 1e-3)]
    model = bench.run_model(tmp_path, params, points)
    # 1.5 - 0.018 (253.15 / 300.15) - 47e-6 - 220.9e-6 - 30e-6 - 10e-6
    assert model[(0, -20.0)] == pytest.approx(1.484510691, abs=1e-8)
    assert model[(7, 85.0)] == pytest.approx(1.515850296, abs=1e-8)


def test_model_missing_parameter(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("v0 1.5\nstep 0.0045\n")
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, params, [(4, 27.0, 3.3, 0.0)])


def test_main_usage_and_environment(monkeypatch, capsys, tmp_path):
    assert bench.main(["pigra_model.py"]) == 2
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["pigra_model.py", "bench"]) == 1
    assert "Error" in capsys.readouterr().err
