#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_meas.py : measurements for the bench post scripts
# ----------------------------------------------------------------------------

import cmath
import glob
import math
import os
import re
import sys
from bisect import bisect_left

import pigra_stress

NUMBER      = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOMINAL_OUT = 1.5
CASE        = re.compile(r"[a-z0-9_]+")
LOOP_FILE   = re.compile(r"loop_([a-z0-9]+)_([a-z0-9]+)\.dat")
NO_LOAD     = re.compile(r"0+[a-z]*")
LEVEL       = 0.5
WIDE_FLOOR  = 2.9
WIDE_HIGH   = 5.5
WIDE_LOW    = 3.0
FLAT_LIMIT  = 1e-12


# ==============================================================================
# Tables
# ==============================================================================

def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")

    names = rows[0][1]
    if all(NUMBER.fullmatch(name) for name in names):
        raise ValueError(f"{path}: first line holds numbers, not vector names")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data rows")

    columns = [[] for _ in names]
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        for column, field in zip(columns, fields):
            if not NUMBER.fullmatch(field):
                raise ValueError(f"{path}:{number}: not a number: {field!r}")
            column.append(float(field))
    return columns


def read_columns(path, count):
    columns = read_table(path)
    if len(columns) != count:
        raise ValueError(f"{path}: {len(columns)} columns, the bench writes {count}")
    return columns


# ==============================================================================
# Helpers
# ==============================================================================

def check_waveform(scale, values, label, minimum=2):
    if len(scale) != len(values):
        raise ValueError(f"{label}: {len(scale)} points against {len(values)} values")
    if len(scale) < minimum:
        raise ValueError(f"{label}: {len(scale)} points, at least {minimum} needed")
    if not all(math.isfinite(value) for value in list(scale) + list(values)):
        raise ValueError(f"{label}: value is not finite")
    for before, after in zip(scale, scale[1:]):
        if not after > before:
            raise ValueError(f"{label}: not strictly increasing at {after:g}")


def interpolate(scale, values, point):
    if not scale[0] <= point <= scale[-1]:
        raise ValueError(f"{point:g} lies outside {scale[0]:g} to {scale[-1]:g}")
    index = bisect_left(scale, point)
    if scale[index] == point:
        return values[index]
    fraction = (point - scale[index - 1]) / (scale[index] - scale[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def mean_between(scale, values, start, stop):
    if not stop > start:
        raise ValueError(f"empty averaging window {start:g} to {stop:g}")
    points = [(start, interpolate(scale, values, start))]
    points += [(x, y) for x, y in zip(scale, values) if start < x < stop]
    points.append((stop, interpolate(scale, values, stop)))

    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def crossings(scale, values, level, rising=True, falling=True):
    found = []
    for index in range(1, len(scale)):
        before = values[index - 1] >= level
        after = values[index] >= level
        if before == after or (after and not rising) or (before and not falling):
            continue
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        found.append(scale[index - 1] + fraction * (scale[index] - scale[index - 1]))
    return found


def check_values(values):
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("value is not finite")
    return values


def worst_signed(values):
    return max(check_values(values), key=abs)


def lowest(values):
    return min(check_values(values))


# ==============================================================================
# Measurements
# ==============================================================================

def box_tempco_ppm(temps, volts, nominal_temp=27.0):
    check_waveform(temps, volts, "tempco", minimum=3)
    if not temps[0] <= nominal_temp <= temps[-1]:
        raise ValueError(f"sweep {temps[0]:g} to {temps[-1]:g} C misses {nominal_temp:g} C")

    # A zero or negative output would give a tempco that passes any upper limit.
    nominal = interpolate(temps, volts, nominal_temp)
    if not nominal > 0:
        raise ValueError(f"output {nominal:g} V at {nominal_temp:g} C is not positive")
    return (max(volts) - min(volts)) / (nominal * (temps[-1] - temps[0])) * 1e6


def settle_error_pct(times, volts, trigger, delay=50e-6, window=10e-6):
    check_waveform(times, volts, "output")
    check_waveform(times, trigger, "trigger")

    rising = crossings(times, trigger, LEVEL, falling=False)
    if not rising:
        raise ValueError("trigger never rises through 0.5")
    start = rising[0]
    end = max(time for time, level in zip(times, trigger) if level >= LEVEL)
    if start + delay > end - window:
        raise ValueError(f"record ends at {end:g} s, too early for a {delay:g} s delay")

    final = mean_between(times, volts, end - window, end)
    if final == 0:
        raise ValueError("final output is zero")
    return (interpolate(times, volts, start + delay) - final) / final * 100


def ring_ratio(times, volts, t_start, t_stop):
    check_waveform(times, volts, "output")
    if not times[0] <= t_start < t_stop <= times[-1]:
        raise ValueError(f"interval {t_start:g} to {t_stop:g} s lies outside the record")
    inside = [(time, volt) for time, volt in zip(times, volts) if t_start <= time <= t_stop]
    if len(inside) < 10:
        raise ValueError(f"{len(inside)} samples from {t_start:g} to {t_stop:g} s, at least 10 needed")

    # final value from the last tenth
    settle = t_stop - 0.1 * (t_stop - t_start)
    final = mean_between(times, volts, settle, t_stop)
    deviations = [volt - final for _, volt in inside]

    # first peak and the swing after it
    peak = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    first = deviations[peak]
    scale = max(abs(volt) for _, volt in inside)

    # Trapezoid rounding leaves a flat trace a few ulps off its mean. A peak
    # under FLAT_LIMIT of the signal counts as no step at all.
    if abs(first) <= FLAT_LIMIT * scale:
        raise ValueError(f"no step from {t_start:g} to {t_stop:g} s")
    if inside[peak][0] >= settle:
        raise ValueError(f"largest deviation at {inside[peak][0]:g} s, the output has not settled")

    swing = max([0.0] + [-math.copysign(1.0, first) * value for value in deviations[peak + 1:]])
    return swing / abs(first)


def step_times(times, step):
    check_waveform(times, step, "step")
    return crossings(times, step, LEVEL)


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for before, after in zip(phases, phases[1:]):
        delta = (after - before + 180.0) % 360.0 - 180.0
        if delta == -180.0:
            delta = 180.0
        unwrapped.append(unwrapped[-1] + delta)
    return unwrapped


def loop_margins(freqs, loop_gain_complex):
    gains = list(loop_gain_complex)
    check_waveform(freqs, [abs(gain) for gain in gains], "loop gain")
    if not freqs[0] > 0:
        raise ValueError("frequencies must be positive")
    if any(gain == 0 for gain in gains):
        raise ValueError("loop gain is zero")

    logs = [math.log10(freq) for freq in freqs]
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    raw = [math.degrees(cmath.phase(gain)) for gain in gains]
    if raw[0] == -180.0:
        raw[0] = 180.0
    phases = unwrap_degrees(raw)

    # unity crossings
    unity = []
    for index in range(1, len(freqs)):
        if (magnitudes[index - 1] >= 0) == (magnitudes[index] >= 0):
            continue
        fraction = -magnitudes[index - 1] / (magnitudes[index] - magnitudes[index - 1])
        phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
        where = logs[index - 1] + fraction * (logs[index] - logs[index - 1])
        unity.append((180.0 + phase, 10 ** where, index))
    if not unity:
        raise ValueError("loop gain never crosses 0 dB")
    margin, ugf, _ = min(unity)

    # gain margin at the -180 degree crossing
    gain_margin = None
    for index in range(1, len(freqs)):
        if (phases[index - 1] > -180.0) != (phases[index] > -180.0):
            fraction = (-180.0 - phases[index - 1]) / (phases[index] - phases[index - 1])
            gain_margin = -(magnitudes[index - 1] + fraction * (magnitudes[index] - magnitudes[index - 1]))
            break

    # Phase above -180 over the whole sweep: the margin is read where the phase
    # comes closest to -180 above the first unity crossing. The attenuation just
    # past the crossing would read near 0 dB for any well-behaved loop.
    if gain_margin is None:
        first = unity[0][2]
        closest = min(range(first, len(freqs)), key=lambda index: phases[index])
        gain_margin = -magnitudes[closest]

    return {"pm_deg": margin, "gm_db": gain_margin, "ugf_hz": ugf}


# ==============================================================================
# Benches
# ==============================================================================

def measured(path, function, *arguments):
    try:
        return function(*arguments)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def bench_tempco(directory):
    path = os.path.join(directory, "tempco.dat")
    temps, volts = read_columns(path, 2)
    return [("tc_ppm", measured(path, box_tempco_ppm, temps, volts))]


def bench_startup(directory):
    paths = sorted(glob.glob(os.path.join(directory, "startup_*.dat")))
    if not paths:
        raise ValueError(f"no startup_*.dat in {directory}")

    figures = []
    for path in paths:
        case = os.path.basename(path)[len("startup_"):-len(".dat")]
        if not CASE.fullmatch(case):
            raise ValueError(f"{path}: case name {case!r} is not [a-z0-9_]+")
        times, volts, trigger = read_columns(path, 3)
        error = measured(path, settle_error_pct, times, volts, trigger)
        figures.append((f"settle_err_{case}_pct", error))

    figures.append(("settle_err_pct", worst_signed(value for _, value in figures)))
    return figures


def bench_loadstep(directory):
    path = os.path.join(directory, "loadstep.dat")
    times, volts, step = read_columns(path, 3)
    edges = measured(path, step_times, times, step)
    if not edges:
        raise ValueError(f"{path}: load step never crosses 0.5")

    figures = []
    for number, start in enumerate(edges, 1):
        stop = edges[number] if number < len(edges) else times[-1]
        ratio = measured(path, ring_ratio, times, volts, start, stop)
        figures.append((f"ring_ratio_{number}", ratio))

    figures.append(("ring_ratio", max(value for _, value in figures)))
    return figures


def bench_loop(directory):
    paths = sorted(glob.glob(os.path.join(directory, "loop_*.dat")))
    figures = []
    loaded = []
    unloaded = []
    for path in paths:
        match = LOOP_FILE.fullmatch(os.path.basename(path))
        if not match:
            raise ValueError(f"{path}: name is not loop_<break>_<load>.dat")
        tag = f"{match.group(1)}_{match.group(2)}"
        freqs, real, imaginary = read_columns(path, 3)
        gains = [complex(x, y) for x, y in zip(real, imaginary)]
        margins = measured(path, loop_margins, freqs, gains)
        figures.append((f"pm_{tag}_deg", margins["pm_deg"]))
        figures.append((f"gm_{tag}_db", margins["gm_db"]))
        (unloaded if NO_LOAD.fullmatch(match.group(2)) else loaded).append(margins)

    if not loaded:
        raise ValueError(f"no loaded loop_<break>_<load>.dat in {directory}")
    if not unloaded:
        raise ValueError(f"no no-load loop_<break>_0u.dat in {directory}")

    everything = loaded + unloaded
    figures += [
        ("pm_deg",        lowest(margins["pm_deg"] for margins in loaded)),
        ("pm_noload_deg", lowest(margins["pm_deg"] for margins in unloaded)),
        ("gm_db",         lowest(margins["gm_db"] for margins in everything)),
        ("ugf_min_hz",    lowest(margins["ugf_hz"] for margins in loaded)),
        ("ugf_max_hz",    max(margins["ugf_hz"] for margins in loaded)),
    ]
    return figures


def bench_regulation(directory):
    path = os.path.join(directory, "regulation.dat")
    loads, volts = read_columns(path, 2)
    check_values(loads)
    check_values(volts)
    if len(loads) < 2:
        raise ValueError(f"{path}: fewer than 2 loads")

    figures = []
    for load, volt in zip(loads, volts):
        if load <= 0:
            raise ValueError(f"{path}: load {load} is not positive")
        figures.append((f"vout_err_{load * 1e6:.0f}u_pct", (volt - NOMINAL_OUT) / NOMINAL_OUT * 100))
    figures.append(("vout_err_pct", worst_signed(value for _, value in figures)))
    return figures


def bench_wide(directory):
    """Device voltages and VPRE over every analysis that the deck wrote to stress.raw."""
    netlist = os.path.join(directory, "run.sp")
    path = os.path.join(directory, "stress.raw")
    devices = measured(netlist, pigra_stress.flat_devices, netlist, pigra_stress.MOS)
    bipolars = measured(netlist, pigra_stress.flat_devices, netlist, pigra_stress.NPN)
    plots = measured(path, pigra_stress.read_raw, path)
    highest, highest_dc, device, pair = measured(path, pigra_stress.stress, devices, plots)
    junction = measured(path, pigra_stress.stress, devices, plots, pigra_stress.JUNCTIONS)
    vce, bipolar = measured(path, pigra_stress.highest_difference, bipolars, plots, "c", "e")
    rail = measured(netlist, pigra_stress.rail_node, devices, "vpre")
    rail_max, rail_dc_min, rail_dc_max = measured(path, pigra_stress.rail_extremes, plots, rail)
    print(f"highest MOS voltage: {pair} of {device}", file=sys.stderr)
    print(f"highest npn13G2 Vce: {bipolar}", file=sys.stderr)

    figures = [
        ("mos_v_max_v",    highest),
        ("mos_v_dc_max_v", highest_dc),
        ("mos_vjb_max_v",  junction[0]),
        ("vce_max_v",      vce),
        ("vpre_max_v",     rail_max),
        ("vpre_dc_min_v",  rail_dc_min),
        ("vpre_dc_max_v",  rail_dc_max),
    ]

    rises = []
    recoveries = []
    for name, vectors in plots:
        if name != pigra_stress.TRAN_PLOT:
            continue
        times = vectors["time"]
        supply = pigra_stress.node_wave(vectors, "vdda", path)
        wave = pigra_stress.node_wave(vectors, rail, path)
        if "v(en)" in vectors and "v(vddd)" in vectors:
            level = 0.5 * max(vectors["v(vddd)"])
            rise = measured(path, pigra_stress.rise_time, times, wave, vectors["v(en)"], level)
            if rise is not None:
                rises.append(rise)
        recovery = measured(path, pigra_stress.recovery_time, times, supply, wave, WIDE_FLOOR, WIDE_HIGH, WIDE_LOW)
        if recovery is not None:
            recoveries.append(recovery)
    if rises:
        figures.append(("vpre_rise_us", max(rises) * 1e6))
    if recoveries:
        figures.append(("vpre_recover_us", max(recoveries) * 1e6))
    return figures


BENCHES = {
    "regulation": bench_regulation,
    "tempco":   bench_tempco,
    "startup":  bench_startup,
    "loadstep": bench_loadstep,
    "loop":     bench_loop,
    "wide":     bench_wide,
}


# ==============================================================================
# Command
# ==============================================================================

def main(arguments):
    benches = arguments[1:]
    if not benches or any(bench not in BENCHES for bench in benches):
        print(f"usage: pigra_meas.py {{{'|'.join(BENCHES)}}} ...", file=sys.stderr)
        return 2
    bench = " ".join(benches)

    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"pigra_meas {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not os.path.isdir(directory):
        print(f"pigra_meas {bench}: SIGNOFF_DIR {directory} is not a folder", file=sys.stderr)
        return 1

    # Every figure is measured before any is printed, to avoid a partial result on failure.
    try:
        figures = [figure for name in benches for figure in BENCHES[name](directory)]
    except (OSError, ValueError) as error:
        print(f"pigra_meas {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"pigra_meas {bench}: {name} is not finite", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
