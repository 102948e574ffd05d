# ----------------------------------------------------------------------------
# test_meas.py : known answers and failures of pigra_meas
# ----------------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
TOOL   = ROOT / "tools" / "pigra_meas.py"
CASES  = ROOT / "tests" / "cases"

sys.path.insert(0, str(TOOL.parent))
import pigra_meas as meas  # noqa: E402

MICRO = 1e-6


# ==============================================================================
# Waveforms and files
# ==============================================================================

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def span(start, stop, step):
    count = round((stop - start) / step)
    return [start + index * step for index in range(count + 1)]


def log_span(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def ramp(time, edge, width=1 * MICRO):
    return min(1.0, max(0.0, (time - edge) / width + 0.5))


def step_response(time, zeta, omega):
    if time <= 0:
        return 0.0
    root = math.sqrt(1 - zeta ** 2)
    decay = math.exp(-zeta * omega * time)
    return 1 - decay * (math.cos(omega * root * time) + zeta / root * math.sin(omega * root * time))


def overshoot(zeta):
    return math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


def startup_record(size, falling_first=False):
    # output settles as 1.5 (1 - size exp(-t/10 us)) after enable at 20 us
    edge = 20 * MICRO
    times = span(0, 200 * MICRO, 0.1 * MICRO)
    volts = [1.5 * (1 - size * math.exp(-(time - edge) / (10 * MICRO))) if time >= edge else 0.0
             for time in times]
    trigger = [ramp(time, edge) for time in times]
    if falling_first:
        trigger = [1.0 - ramp(time, 5 * MICRO) if time < 12 * MICRO else level
                   for time, level in zip(times, trigger)]
    return times, volts, trigger


def settle_answer(size):
    return -size * math.exp(-5) * 100


def pole_loop(gain, *poles):
    def loop(freq):
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * freq / pole
        return value
    return loop


def two_pole(gain, pole1, pole2):
    return pole_loop(gain, pole1, pole2)


def two_pole_answer(gain, pole1, pole2):
    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return margin, ugf


def three_pole(gain, pole):
    return pole_loop(gain, pole, pole, pole)


def three_pole_answer(gain, pole):
    ratio = math.sqrt(gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(ratio))
    gain_margin = 20 * math.log10(8 / gain)
    return margin, gain_margin, ratio * pole


def bisect_log(function, low, high):
    # root of an increasing function of log f
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return low


def pole_answer(gain, *poles):
    def lag(freq):
        return sum(math.degrees(math.atan(freq / pole)) for pole in poles)

    loop = pole_loop(gain, *poles)
    ugf = bisect_log(lambda freq: -abs(loop(freq)) + 1, 1e-3, 1e12)
    crossover = bisect_log(lambda freq: lag(freq) - 180, 1e-3, 1e12)
    return 180 - lag(ugf), -20 * math.log10(abs(loop(crossover))), ugf


def sweep(function, start=10.0, stop=1e8, per_decade=50):
    freqs = log_span(start, stop, per_decade)
    return freqs, [function(freq) for freq in freqs]


def write_loop(path, function):
    freqs, gains = sweep(function)
    write_table(path, ["frequency", "t", "t"],
                [freqs, [gain.real for gain in gains], [gain.imag for gain in gains]])


def from_bode(magnitudes, phases):
    return [10 ** (db / 20) * cmath.exp(1j * math.radians(phase))
            for db, phase in zip(magnitudes, phases)]


def run(bench, directory=None, extra=()):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(TOOL), bench, *extra], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=30)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert result.stdout == ""


# ==============================================================================
# read_table
# ==============================================================================

def test_table_complex_columns():
    columns = meas.read_table(CASES / "meas_complex.dat")
    assert len(columns) == 3
    assert columns[0] == [1e3, 1e4, 1e5]
    assert columns[1][0] == pytest.approx(0.999960523)
    assert columns[2][0] == pytest.approx(-6.28293502e-3)


def test_table_ragged_row():
    with pytest.raises(ValueError, match="columns"):
        meas.read_table(CASES / "meas_ragged.dat")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v\n 0.0 1.0 2.0\n",
    " time v w\n 0.0 1.0\n",
    " time v\n 0.0 volts\n",
    " time v\n 0.0 nan\n",
    " time v\n 0.0 inf\n",
    " time v\n 0.0 1.0\n 1.0 -nan\n",
    " time v\n 0.0 1.0,\n",
])
def test_table_garbled(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        meas.read_table(path)


def test_table_missing(tmp_path):
    with pytest.raises(ValueError):
        meas.read_table(tmp_path / "absent.dat")


# ==============================================================================
# Choosing the worst
# ==============================================================================

@pytest.mark.parametrize("values, answer", [
    ([0.2, -0.5, 0.3], -0.5),
    ([0.3, -0.5, 0.2], -0.5),
    ([-0.2, 0.5, -0.3], 0.5),
    ([-0.3, 0.5, -0.2], 0.5),
    ([0.9, -0.1], 0.9),
    ([-0.1, 0.9], 0.9),
])
def test_worst_signed(values, answer):
    assert meas.worst_signed(values) == answer


@pytest.mark.parametrize("values", [[50.0, 45.0, 60.0], [60.0, 45.0, 50.0], [45.0, 60.0]])
def test_lowest(values):
    assert meas.lowest(values) == 45.0


@pytest.mark.parametrize("function", [meas.worst_signed, meas.lowest])
@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_choice_rejects(function, values):
    with pytest.raises(ValueError):
        function(values)


# ==============================================================================
# box_tempco_ppm
# ==============================================================================

def test_tempco_linear():
    temps = span(-20.0, 85.0, 5.0)
    volts = [1.5 * (1 + 20e-6 * (temp - 27)) for temp in temps]
    assert meas.box_tempco_ppm(temps, volts) == pytest.approx(20.0, abs=0.1)


def test_tempco_interpolates_nominal():
    temps = [-20.0, 0.0, 30.0, 85.0]
    volts = [1.2 + 1e-4 * temp for temp in temps]
    answer = 1e-4 * 105 / ((1.2 + 27e-4) * 105) * 1e6
    assert meas.box_tempco_ppm(temps, volts) == pytest.approx(answer, rel=1e-9)


def test_tempco_curved():
    temps = span(-20.0, 85.0, 1.0)
    volts = [1.5 - 2e-6 * (temp - 27) ** 2 for temp in temps]
    answer = 2e-6 * 58 ** 2 / (1.5 * 105) * 1e6
    assert meas.box_tempco_ppm(temps, volts) == pytest.approx(answer, rel=1e-6)


@pytest.mark.parametrize("temps, volts", [
    ([-20.0, 85.0], [1.5, 1.5]),
    ([-20.0, 85.0, 27.0], [1.5, 1.5, 1.5]),
    ([-20.0, 27.0, 27.0, 85.0], [1.5] * 4),
    ([30.0, 50.0, 85.0], [1.5] * 3),
    ([-20.0, 0.0, 20.0], [1.5] * 3),
    ([-20.0, 27.0, 85.0], [1.5, math.nan, 1.5]),
    ([-20.0, 27.0, 85.0], [1.5, 1.5]),
    ([-20.0, 27.0, 85.0], [0.1, 0.0, -0.1]),
])
def test_tempco_rejects(temps, volts):
    with pytest.raises(ValueError):
        meas.box_tempco_ppm(temps, volts)


# ==============================================================================
# settle_error_pct
# ==============================================================================

def test_settle_exponential():
    answer = meas.settle_error_pct(*startup_record(1.0))
    assert answer == pytest.approx(-0.674, abs=0.005)


def test_settle_rising_edge_not_falling():
    times, volts, trigger = startup_record(1.0, falling_first=True)
    assert meas.step_times(times, trigger)[0] == pytest.approx(5 * MICRO)
    assert meas.settle_error_pct(times, volts, trigger) == pytest.approx(-0.674, abs=0.005)


def test_settle_overshoot_positive():
    answer = meas.settle_error_pct(*startup_record(-2.0))
    assert answer == pytest.approx(settle_answer(-2.0), abs=0.005)
    assert answer > 1.3


def test_settle_no_rising_edge():
    times, volts, _ = startup_record(1.0)
    for trigger in ([0.0] * len(times), [1.0] * len(times)):
        with pytest.raises(ValueError):
            meas.settle_error_pct(times, volts, trigger)


def test_settle_record_too_short():
    times, volts, trigger = startup_record(1.0)
    end = times.index(75 * MICRO)
    with pytest.raises(ValueError):
        meas.settle_error_pct(times[:end], volts[:end], trigger[:end])


def test_settle_zero_final():
    times, _, trigger = startup_record(1.0)
    with pytest.raises(ValueError):
        meas.settle_error_pct(times, [0.0] * len(times), trigger)


# ==============================================================================
# ring_ratio and step_times
# ==============================================================================

OMEGA = 2 * math.pi * 100e3


@pytest.mark.parametrize("zeta", [0.3, 0.5])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ring_second_order(zeta, sign):
    times = span(0, 100 * MICRO, 0.05 * MICRO)
    volts = [1.5 + sign * 0.01 * step_response(time, zeta, OMEGA) for time in times]
    answer = meas.ring_ratio(times, volts, 0.0, times[-1])
    assert answer == pytest.approx(overshoot(zeta), abs=0.01)


def test_ring_zeta_point_three():
    assert overshoot(0.3) == pytest.approx(0.372, abs=0.001)


def test_ring_overdamped():
    times = span(0, 100 * MICRO, 0.1 * MICRO)
    volts = [1.5 - 0.01 * math.exp(-time / (5 * MICRO)) for time in times]
    assert meas.ring_ratio(times, volts, 0.0, times[-1]) == pytest.approx(0.0, abs=1e-6)


def test_ring_rejects():
    times = span(0, 100 * MICRO, 1 * MICRO)
    volts = [1.5 + 0.01 * step_response(time, 0.3, OMEGA) for time in times]
    with pytest.raises(ValueError):
        meas.ring_ratio(times, volts, 10 * MICRO, 18 * MICRO)
    with pytest.raises(ValueError):
        meas.ring_ratio(times, [1.5] * len(times), 0.0, times[-1])
    with pytest.raises(ValueError):
        meas.ring_ratio(times, volts, 0.0, 2 * times[-1])
    late = [1.5 + (0.01 if time == 96 * MICRO else 0.0) for time in times]
    with pytest.raises(ValueError):
        meas.ring_ratio(times, late, 0.0, times[-1])


def test_step_times_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    step = [0.0, 0.0, 1.0, 1.0, 0.75, 0.25, 0.0]
    assert meas.step_times(times, step) == pytest.approx([1.5, 4.5])


def test_step_times_none():
    assert meas.step_times([0.0, 1.0, 2.0], [0.0, 0.2, 0.4]) == []


# ==============================================================================
# loop_margins
# ==============================================================================

def test_loop_two_pole():
    function = two_pole(1000.0, 100.0, 100e3)
    margin, ugf = two_pole_answer(1000.0, 100.0, 100e3)
    freqs, gains = sweep(function)
    result = meas.loop_margins(freqs, gains)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.01)

    # Phase stays above -180 and falls towards it, so the gain margin is read
    # at the last sample, where the phase is lowest.
    assert result["gm_db"] == pytest.approx(-20 * math.log10(abs(gains[-1])), rel=1e-9)
    assert result["gm_db"] > 40


def test_loop_phase_dip_without_crossing():
    # Phase dips to -150 at 1 MHz and recovers; the margin is read at the dip.
    freqs = [10 ** (1 + k / 20) for k in range(141)]
    gains = []
    for freq in freqs:
        magnitude_db = 60 - 20 * math.log10(freq / 10)
        phase = -90 - 60 * math.exp(-((math.log10(freq) - 6) ** 2) / 0.1)
        gains.append(10 ** (magnitude_db / 20) * cmath.exp(1j * math.radians(phase)))
    result = meas.loop_margins(freqs, gains)
    assert result["gm_db"] == pytest.approx(-(60 - 20 * 5), abs=0.01)
    assert result["pm_deg"] == pytest.approx(90, abs=0.5)


def test_loop_brute_force():
    margin, gain_margin, ugf = pole_answer(1000.0, 100.0, 100e3, 2e6)
    freqs, gains = sweep(pole_loop(1000.0, 100.0, 100e3, 2e6))
    result = meas.loop_margins(freqs, gains)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.05)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.01)


def test_loop_three_pole():
    margin, gain_margin, ugf = three_pole_answer(4.0, 10e3)
    assert margin == pytest.approx(27.1, abs=0.1)
    freqs, gains = sweep(three_pole(4.0, 10e3), start=100.0, stop=1e7)
    result = meas.loop_margins(freqs, gains)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.05)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.01)


def test_loop_wrong_sign():
    freqs, gains = sweep(three_pole(4.0, 10e3), start=100.0, stop=1e7)
    result = meas.loop_margins(freqs, [-gain for gain in gains])
    assert result["pm_deg"] > 180


def test_loop_interpolated_bode():
    magnitudes = [20.0, -10.0, -30.0]
    phases = [-90.0, -170.0, -190.0]
    result = meas.loop_margins([1.0, 10.0, 100.0], from_bode(magnitudes, phases))
    assert result["pm_deg"] == pytest.approx(180 - 90 - 80 * 2 / 3)
    assert result["ugf_hz"] == pytest.approx(10 ** (2 / 3))
    assert result["gm_db"] == pytest.approx(20.0)


@pytest.mark.parametrize("phases, margin, where, gain_margin", [
    ([-10.0, -100.0, -120.0, -140.0, -150.0], 50.0, 2.5, 30.0),
    ([-100.0, -150.0, -60.0, -40.0, -30.0], 40.0, 0.8, 10.0),
])
def test_loop_lowest_of_several_crossings(phases, margin, where, gain_margin):
    magnitudes = [40.0, -10.0, 10.0, -10.0, -30.0]
    freqs = [1.0, 10.0, 100.0, 1e3, 1e4]
    result = meas.loop_margins(freqs, from_bode(magnitudes, phases))
    assert result["pm_deg"] == pytest.approx(margin)
    assert result["ugf_hz"] == pytest.approx(10 ** where)
    assert result["gm_db"] == pytest.approx(gain_margin)


def test_loop_rejects():
    freqs, gains = sweep(two_pole(0.5, 100.0, 100e3))
    with pytest.raises(ValueError):
        meas.loop_margins(freqs, gains)
    freqs, gains = sweep(two_pole(1000.0, 100.0, 100e3))
    with pytest.raises(ValueError):
        meas.loop_margins(freqs, gains[:-1])
    with pytest.raises(ValueError):
        meas.loop_margins(freqs[::-1], gains[::-1])
    with pytest.raises(ValueError):
        meas.loop_margins(freqs, gains[:-1] + [complex(math.nan, 0.0)])


# ==============================================================================
# Commands
# ==============================================================================

def test_command_tempco(tmp_path):
    temps = span(-20.0, 85.0, 5.0)
    volts = [1.5 * (1 + 20e-6 * (temp - 27)) for temp in temps]
    write_table(tmp_path / "tempco.dat", ["temp-sweep", "v(out)"], [temps, volts])
    assert figures(run("tempco", tmp_path)) == {"tc_ppm": pytest.approx(20.0, abs=0.1)}


def test_command_without_signoff_dir(tmp_path):
    assert_fails(run("tempco"))
    assert_fails(run("tempco", tmp_path / "absent"))


@pytest.mark.parametrize("text", [
    None,
    "",
    " temp-sweep v(out)\n",
    " temp-sweep v(out)\n -20 1.5\n 27 1.5 1.5\n 85 1.5\n",
    " temp-sweep v(out)\n -20 1.5\n 27 volts\n 85 1.5\n",
    " temp-sweep v(out)\n -20 1.5\n 27 nan\n 85 1.5\n",
    " temp-sweep v(out) v(ref)\n -20 1.5 1.2\n 27 1.5 1.2\n 85 1.5 1.2\n",
    " temp-sweep v(out)\n 30 1.5\n 50 1.5\n 85 1.5\n",
])
def test_command_tempco_garbled(tmp_path, text):
    if text is not None:
        (tmp_path / "tempco.dat").write_text(text)
    assert_fails(run("tempco", tmp_path))


def test_command_unknown_bench(tmp_path):
    assert_fails(run("nokit", tmp_path))
    assert_fails(run("tempco", tmp_path, extra=["nokit"]))


# ==============================================================================
# Regulation
# ==============================================================================

@pytest.mark.parametrize("volts, worst", [
    ((1.5015, 1.5000, 1.4970), -0.2),
    ((1.4970, 1.5000, 1.5015), -0.2),
    ((1.5030, 1.5000, 1.4985), 0.2),
    ((1.4985, 1.5000, 1.5030), 0.2),
])
def test_command_regulation(tmp_path, volts, worst):
    write_table(tmp_path / "regulation.dat", ["load", "vout"], [(100e-6, 1e-3, 5e-3), volts])
    values = figures(run("regulation", tmp_path))
    assert values["vout_err_pct"] == pytest.approx(worst, abs=1e-6)
    assert values["vout_err_100u_pct"] == pytest.approx((volts[0] - 1.5) / 1.5 * 100, abs=1e-6)
    assert values["vout_err_5000u_pct"] == pytest.approx((volts[2] - 1.5) / 1.5 * 100, abs=1e-6)


@pytest.mark.parametrize("text", [
    None,
    "",
    " load vout\n",
    " load vout\n 1e-4 1.5\n",
    " load vout\n 1e-4 1.5\n 1e-3 x\n",
    " load vout\n 0 1.5\n 1e-3 1.5\n",
    " load vout\n 1e-4 1.5 1.5\n 1e-3 1.5 1.5\n",
])
def test_command_regulation_garbled(tmp_path, text):
    if text is not None:
        (tmp_path / "regulation.dat").write_text(text)
    assert_fails(run("regulation", tmp_path))


def test_command_two_benches(tmp_path):
    write_table(tmp_path / "regulation.dat", ["load", "vout"], [(1e-4, 5e-3), (1.5015, 1.5)])
    write_table(tmp_path / "tempco.dat", ["temp", "vout"], [(-20, 27, 85), (1.5, 1.5015, 1.5)])
    values = figures(run("regulation", tmp_path, extra=["tempco"]))
    assert values["vout_err_pct"] == pytest.approx(0.1, abs=1e-6)
    assert values["tc_ppm"] == pytest.approx(0.0015 / 1.5015 / 105 * 1e6, rel=1e-6)
    (tmp_path / "tempco.dat").unlink()
    assert_fails(run("regulation", tmp_path, extra=["tempco"]))


@pytest.mark.parametrize("sizes", [(1.0, -2.0), (-2.0, 1.0), (-0.5, 1.0), (1.0, -0.5)])
def test_command_startup(tmp_path, sizes):
    for case, size in zip(("cold", "hot_3v6"), sizes):
        times, volts, trigger = startup_record(size)
        write_table(tmp_path / f"startup_{case}.dat", ["time", "v(out)", "v(en)"],
                    [times, volts, trigger])
    answers = [settle_answer(size) for size in sizes]
    worst = max(answers, key=abs)
    assert figures(run("startup", tmp_path)) == {
        "settle_err_cold_pct":    pytest.approx(answers[0], abs=0.005),
        "settle_err_hot_3v6_pct": pytest.approx(answers[1], abs=0.005),
        "settle_err_pct":         pytest.approx(worst, abs=0.005),
    }


def test_command_startup_failures(tmp_path):
    assert_fails(run("startup", tmp_path))

    times, volts, trigger = startup_record(1.0)
    write_table(tmp_path / "startup_cold.dat", ["time", "v(out)", "v(en)"], [times, volts, trigger])
    write_table(tmp_path / "startup_Hot.dat", ["time", "v(out)", "v(en)"], [times, volts, trigger])
    assert_fails(run("startup", tmp_path))

    (tmp_path / "startup_Hot.dat").unlink()
    write_table(tmp_path / "startup_hot.dat", ["time", "v(out)", "v(en)"],
                [times, volts, [0.0] * len(times)])
    assert_fails(run("startup", tmp_path))


def loadstep_record():
    # 10 mV droop at 100 us (zeta 0.3), release at 300 us (zeta 0.5)
    times = span(0, 400 * MICRO, 0.05 * MICRO)
    apply, release = 100 * MICRO, 300 * MICRO
    volts = [1.5 - 0.01 * step_response(time - apply, 0.3, OMEGA)
             + 0.01 * step_response(time - release, 0.5, OMEGA) for time in times]
    step = [ramp(time, apply, 0.1 * MICRO) - ramp(time, release, 0.1 * MICRO) for time in times]
    return times, volts, step


def test_command_loadstep(tmp_path):
    write_table(tmp_path / "loadstep.dat", ["time", "v(out)", "v(gate)"], loadstep_record())
    assert figures(run("loadstep", tmp_path)) == {
        "ring_ratio_1": pytest.approx(overshoot(0.3), abs=0.01),
        "ring_ratio_2": pytest.approx(overshoot(0.5), abs=0.01),
        "ring_ratio":   pytest.approx(overshoot(0.3), abs=0.01),
    }


def test_command_loadstep_no_step(tmp_path):
    times, volts, _ = loadstep_record()
    write_table(tmp_path / "loadstep.dat", ["time", "v(out)", "v(gate)"],
                [times, volts, [0.0] * len(times)])
    assert_fails(run("loadstep", tmp_path))


def write_loops(directory, loops):
    for name, function in loops.items():
        write_loop(directory / f"loop_{name}.dat", function)


@pytest.mark.parametrize("swap", [False, True])
def test_command_loop(tmp_path, swap):
    # no load has the lowest margin, the triple pole the lowest gain margin
    noload = (1000.0, 100.0, 20e3, 10e6)
    triple = (2.0, 10e3, 10e3, 10e3)
    double = (1000.0, 100.0, 100e3, 10e6)
    light, heavy = (double, triple) if swap else (triple, double)
    write_loops(tmp_path, {
        "out_0u":   pole_loop(*noload),
        "out_100u": pole_loop(*light),
        "out_5m":   pole_loop(*heavy),
    })

    answers = {name: pole_answer(*loop) for name, loop in
               (("out_0u", noload), ("out_100u", light), ("out_5m", heavy))}
    assert answers["out_0u"][0] < min(answers["out_100u"][0], answers["out_5m"][0])
    assert pole_answer(*triple)[1] == pytest.approx(20 * math.log10(4))

    expected = {}
    for name, (margin, gain_margin, _) in answers.items():
        expected[f"pm_{name}_deg"] = pytest.approx(margin, abs=0.3)
        expected[f"gm_{name}_db"] = pytest.approx(gain_margin, abs=0.05)
    ugfs = [answers[name][2] for name in ("out_100u", "out_5m")]
    expected.update({
        "pm_deg":        pytest.approx(pole_answer(*double)[0], abs=0.3),
        "pm_noload_deg": pytest.approx(answers["out_0u"][0], abs=0.3),
        "gm_db":         pytest.approx(pole_answer(*triple)[1], abs=0.05),
        "ugf_min_hz":    pytest.approx(min(ugfs), rel=0.01),
        "ugf_max_hz":    pytest.approx(max(ugfs), rel=0.01),
    })
    assert figures(run("loop", tmp_path)) == expected


@pytest.mark.parametrize("loops", [
    {},
    {"out_0u": two_pole(1000.0, 100.0, 100e3)},
    {"out_1m": two_pole(1000.0, 100.0, 100e3)},
    {"out_0u": two_pole(1000.0, 100.0, 100e3), "out_1m": two_pole(0.5, 100.0, 100e3)},
    {"out_0u": two_pole(1000.0, 100.0, 100e3), "Out_1m": two_pole(1000.0, 100.0, 100e3)},
    {"out_0u": two_pole(1000.0, 100.0, 100e3), "out_1m_x": two_pole(1000.0, 100.0, 100e3)},
])
def test_command_loop_failures(tmp_path, loops):
    write_loops(tmp_path, loops)
    assert_fails(run("loop", tmp_path))


def test_command_loop_real_column_only(tmp_path):
    write_loops(tmp_path, {"out_0u": two_pole(1000.0, 100.0, 100e3)})
    freqs, gains = sweep(two_pole(1000.0, 100.0, 100e3))
    write_table(tmp_path / "loop_out_1m.dat", ["frequency", "t"], [freqs, [abs(gain) for gain in gains]])
    assert_fails(run("loop", tmp_path))
