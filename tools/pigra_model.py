#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_model.py : model bench, fit and comparison with transistors
# ----------------------------------------------------------------------------
# Run by signoff as a command bench at one corner. The fit deck sets the
# model's parameters, the compare deck is a separate transistor sweep at the
# corner's supply and 1 mA, and the model is run in Icarus at the same points.
# Figures are printed as "name = number"; every failure exits non-zero.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from pigra_meas import read_columns  # noqa: E402

ABS_ZERO_C  = 273.15
TRIM_REF_K  = 300.15
TRIM_MID    = 4
FIT_TEMPS   = (-20, -5, 10, 25, 40, 55, 70, 85)
FIT_LOADS   = (15000.0, 1500.0, 300.0)
EN_RISE_S   = 5.05e-6
SETTLE_BAND = 0.01
SETTLED_SPAN = 10e-6
RLOAD_1MA   = 1500.0


class BenchError(Exception):
    pass


# ============================================================================
# Reading simulator output
# ============================================================================

def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file with vector names."""
    try:
        data = read_columns(path, columns)
    except ValueError as error:
        raise BenchError(str(error)) from None
    rows = [list(row) for row in zip(*data)]
    if not all(math.isfinite(value) for row in rows for value in row):
        raise BenchError(f"{path}: value is not finite")
    return rows


def read_model_points(text):
    """(code, temp) -> VOUT from the lines that the Icarus sweep prints."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("vout "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"model output: unreadable line: {line}")
        try:
            code = int(fields[1])
            temp = float(fields[2])
            value = float(fields[5])
        except ValueError:
            raise BenchError(f"model output: unreadable line: {line}") from None
        points[(code, round(temp, 3))] = value
    if not points:
        raise BenchError("model output: no points")
    return points


# ============================================================================
# Fit
# ============================================================================

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError("fit: singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                ratio = rows[row][column] / rows[column][column]
                rows[row] = [a - ratio * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(basis_rows, targets):
    """Coefficients that minimise the squared error of basis . c against targets."""
    if len(basis_rows) != len(targets) or len(targets) < len(basis_rows[0]):
        raise BenchError("fit: too few points")
    width = len(basis_rows[0])
    normal = [[sum(b[i] * b[j] for b in basis_rows) for j in range(width)] for i in range(width)]
    right = [sum(b[i] * t for b, t in zip(basis_rows, targets)) for i in range(width)]
    return solve(normal, right)


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError("slope: needs two points or more")
    _, gradient = least_squares([[1.0, x] for x in xs], ys)
    return gradient


def basis(code, temp):
    dt = temp - 27.0
    return [1.0, (code - TRIM_MID) * (temp + ABS_ZERO_C) / TRIM_REF_K, dt, dt * dt]


def fit_model(grid, vdda, kl, ro):
    """V0, step, A1 and A2 from (code, temp, VOUT, ILOAD) points at one supply.

    The supply and load terms are taken out first, so V0 is the output at
    3.3 V and no load."""
    basis_rows = [basis(code, temp) for code, temp, _, _ in grid]
    targets = [vout - kl * (vdda - 3.3) + ro * iload for _, _, vout, iload in grid]
    v0, step, a1, a2 = least_squares(basis_rows, targets)
    return {"v0": v0, "step": step, "a1": a1, "a2": a2}


def model_vout(params, code, temp, vdda, iload):
    coefficients = [params["v0"], params["step"], params["a1"], params["a2"]]
    settled = sum(c * b for c, b in zip(coefficients, basis(code, temp)))
    return settled + params["kl"] * (vdda - 3.3) - params["ro"] * iload


def settle_tau(times, values, start):
    """First-order time constant with the same 1 % settling time as the output."""
    if len(times) != len(values) or len(times) < 3:
        raise BenchError("start-up: too few samples")
    final = values[-1]
    if final <= 0:
        raise BenchError("start-up: output did not rise")
    last_out = None
    for time, value in zip(times, values):
        if abs(value - final) > SETTLE_BAND * final:
            last_out = time
    if last_out is None or last_out <= start:
        raise BenchError("start-up: output was never outside the band after enable")
    if times[-1] - last_out < SETTLED_SPAN:
        raise BenchError("start-up: output was not inside the band for the last 10 us")
    return (last_out - start) / math.log(1.0 / SETTLE_BAND)


def worst_error(model, transistors):
    """Largest |model - transistors| in V, and its point."""
    if not transistors:
        raise BenchError("compare: no transistor points")
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise BenchError(f"compare: the model lacks {len(missing)} points, first {missing[0]}")
    worst_point = max(transistors, key=lambda point: abs(model[point] - transistors[point]))
    return abs(model[worst_point] - transistors[worst_point]), worst_point


def write_params(path, params, corner):
    names = ("v0", "step", "a1", "a2", "kl", "ro", "tau")
    with open(path, "w") as handle:
        handle.write(f"# {Path(path).name} : model parameters at corner {corner}\n")
        handle.write("# written by tools/pigra_model.py from transistor simulations\n")
        for name in names:
            handle.write(f"{name:<5} {params[name]:.9e}\n")


# ============================================================================
# Simulation
# ============================================================================

def deck_head(title, folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/harness.inc"',
        f'.include "{ROOT}/benches/dcpoint.inc"',
        "",
    ])


def write_spiceinit(folder):
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = kit / f"{model}.osdi"
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck_name, "-o", log.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = log.read_text() if log.is_file() else ""
    if result.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited {result.returncode}")
    if "Transient op started" in output:
        raise BenchError(f"{deck_name}: converged only by ngspice's transient fallback")
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"{deck_name}: {errors[0]}")
    return output


def read_echo(output, name):
    match = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(match) != 1:
        raise BenchError(f"no single line '{name} = ...' in the simulator log")
    try:
        return float(match[0])
    except ValueError:
        raise BenchError(f"{name}: not a number: {match[0]}") from None


FIT_CONTROL = """
.control
set macro = xdut.xo
set wr_singlescale
set wr_vecnames
set vce_run = 0
source benches/lib/trim_search.ctl
echo "fit_code = $trim_best"

* ---- Code and temperature grid, corner supply, 1 mA ----
option reltol=1e-5
{grid}

* ---- Supply, 27 C ----
* Both sweeps start from 3.3 V, where the search converged. Started at 3.0 V
* the fast corner's operating point failed with a singular matrix.
alter vcode dc = $trim_best
option temp = 27
dc vsup 3.3 3.0 -0.15
wrdata fit_supply_low.dat v(out)
dc vsup 3.3 3.6 0.15
wrdata fit_supply_high.dat v(out)

* ---- Load, 27 C, 3.3 V ----
{loads}

* ---- Rise after enable ----
option reltol=1e-4
alterparam en_step = 1
reset
option temp = {temp}
save v(out)
tran 50n 70u
wrdata fit_start.dat v(out)
.endc
.end
"""

COMPARE_CONTROL = """
.control
set macro = xdut.xo
set wr_singlescale
set wr_vecnames
set vce_run = 0
source benches/lib/trim_search.ctl
echo "compare_code = $trim_best"

* ---- Sweep at the corner's supply, 1 mA ----
option reltol=1e-5
{sweeps}
.endc
.end
"""


def fit_deck(folder, temp):
    grid = []
    for code in range(8):
        grid += [f"alter vcode dc = {code}",
                 f"dc temp {FIT_TEMPS[0]} {FIT_TEMPS[-1]} {FIT_TEMPS[1] - FIT_TEMPS[0]}",
                 f"wrdata fit_code{code}.dat v(out)"]
    loads = ["alter vsup dc = 3.3"]
    for index, resistance in enumerate(FIT_LOADS):
        loads += [f"alter rload = {resistance:g}", "op", f"wrdata fit_load{index}.dat v(out)"]
    control = FIT_CONTROL.format(grid="\n".join(grid), loads="\n".join(loads), temp=temp)
    return deck_head("PIGRA model fit: transistor points for the parameters", folder) + control


def compare_deck(folder, codes):
    sweeps = []
    for code in codes:
        sweeps += [f"alter vcode dc = {code}", "dc temp -20 85 5", f"wrdata compare_code{code}.dat v(out)"]
    control = COMPARE_CONTROL.format(sweeps="\n".join(sweeps))
    return deck_head("PIGRA model comparison: output from -20 to 85 C", folder) + control


def run_model(folder, params_path, points):
    points_path = folder / "model_points.txt"
    points_path.write_text("".join(f"{c} {t:.3f} {v:.4f} {i:.6e}\n" for c, t, v, i in points))
    binary = folder / "model_points.vvp"
    sources = [ROOT / "model" / "pigra_model_points.sv", ROOT / "model" / "pigra_model.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stdout.strip()}")
    sim = subprocess.run(["vvp", "-n", str(binary), f"+pigra_params={params_path}", f"+points={points_path}"],
                         cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model_points.log").write_text(sim.stdout)
    if sim.returncode != 0 or "FATAL" in sim.stdout:
        raise BenchError(f"vvp: exit {sim.returncode}: {sim.stdout.strip()[-300:]}")
    return read_model_points(sim.stdout)


# ============================================================================
# Bench
# ============================================================================

def bench():
    vdda = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # ---- Transistor points for the fit ----
    fit_log = run_ngspice(folder, "fit.sp", fit_deck(folder, temp))
    code = int(read_echo(fit_log, "fit_code"))
    supply = read_table(folder / "fit_supply_low.dat", 2) + read_table(folder / "fit_supply_high.dat", 2)
    kl = slope([row[0] for row in supply], [row[1] for row in supply])
    load_points = [read_table(folder / f"fit_load{i}.dat", 2)[0][1] for i in range(len(FIT_LOADS))]
    currents = [vout / resistance for vout, resistance in zip(load_points, FIT_LOADS)]
    ro = -slope(currents, load_points)
    grid = []
    for fit_code in range(8):
        for temp_point, vout in read_table(folder / f"fit_code{fit_code}.dat", 2):
            grid.append((fit_code, temp_point, vout, vout / RLOAD_1MA))
    if len(grid) != 8 * len(FIT_TEMPS):
        raise BenchError(f"fit: {len(grid)} grid points, expected {8 * len(FIT_TEMPS)}")
    params = fit_model(grid, vdda, kl, ro)
    start = read_table(folder / "fit_start.dat", 2)
    params.update(kl=kl, ro=ro, tau=settle_tau([r[0] for r in start], [r[1] for r in start], EN_RISE_S))
    corner = os.environ["SIGNOFF_CORNER"]
    params_path = folder / f"pigra_params_{corner}.txt"
    write_params(params_path, params, corner)

    # ---- Separate transistor sweep ----
    codes = sorted({0, 7, code})
    compare_log = run_ngspice(folder, "compare.sp", compare_deck(folder, codes))
    compare_code = int(read_echo(compare_log, "compare_code"))
    if compare_code != code:
        raise BenchError(f"compare: the search chose code {compare_code}, the fit {code}")
    transistors = {}
    for sweep_code in codes:
        rows = read_table(folder / f"compare_code{sweep_code}.dat", 2)
        if len(rows) != 22:
            raise BenchError(f"compare: code {sweep_code} has {len(rows)} temperatures, expected 22")
        for temp_point, vout in rows:
            transistors[(sweep_code, round(temp_point, 3))] = (vout, vout / RLOAD_1MA)

    # ---- Model at the same points ----
    points = [(c, t, vdda, i) for (c, t), (_, i) in sorted(transistors.items())]
    model = run_model(folder, params_path, points)
    error, (worst_code, worst_temp) = worst_error(model, {k: v for k, (v, _) in transistors.items()})
    for sweep_code in codes:
        code_error, _ = worst_error(model, {k: v for k, (v, _) in transistors.items() if k[0] == sweep_code})
        print(f"err_code{sweep_code}_mv = {code_error * 1e3:.4f}")
    for name in ("v0", "step", "a1", "a2", "kl", "ro", "tau"):
        print(f"param_{name} = {params[name]:.6e}")
    print(f"trim_code = {code}")
    print(f"worst_code = {worst_code}")
    print(f"worst_temp = {worst_temp:g}")
    print(f"err_mv = {error * 1e3:.4f}")


def main(argv):
    if argv[1:] != ["bench"]:
        print("usage: pigra_model.py bench", file=sys.stderr)
        return 2
    try:
        bench()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"Error: pigra_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
