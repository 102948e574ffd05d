# ----------------------------------------------------------------------------
# test_rules.py : known answers and failures of pigra_rules (LU.b, wide metal)
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "pigra_rules.py"
PR_GDS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
M1, M2, M3, TM2, IND = (8, 0), (10, 0), (30, 0), (134, 0), (27, 0)


# ==============================================================================
# Layouts and runs
# ==============================================================================

def write_gds(path, shapes, name="TOP"):
    """shapes: (layer, left, bottom, right, top) in um, all in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)]


def run(path, *extra):
    result = subprocess.run([sys.executable, str(TOOL), str(path), *extra], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    verdicts = dict(line.split(": ") for line in result.stdout.splitlines()
                    if line.endswith((": pass", ": fail")))
    return result, figures, verdicts


def measure(tmp_path, shapes):
    return run(write_gds(tmp_path / "case.gds", shapes))


# ==============================================================================
# LU.b
# ==============================================================================

@pytest.mark.parametrize("nplus, answer, rc", [
    ((10, 10, 17, 22), 25.0, 1),   # far corner (17, 22) is 25 um from the tie corner (2, 2)
    ((6, 6, 11, 14), 15.0, 0),     # far corner (11, 14) is 15 um away
])
def test_lub_distance(tmp_path, nplus, answer, rc):
    result, figures, verdicts = measure(tmp_path, tie(0, 0, 2, 2) + [(ACTIV, *nplus)])
    assert float(figures["lub_worst_um"]) == pytest.approx(answer, abs=0.05)
    assert verdicts["LU.b"] == ("pass" if rc == 0 else "fail")
    assert result.returncode == rc


@pytest.mark.parametrize("right, left", [(12, 28), (28, 12)])
def test_lub_worst_of_two(tmp_path, right, left):
    # N+ reaching `right` um to the right of the tie and `left` um to its left
    shapes = [(ACTIV, 3, 0, 2 + right, 2), (ACTIV, -left, 0, -1, 2)] + tie(0, 0, 2, 2)
    result, figures, _ = measure(tmp_path, shapes)
    assert float(figures["lub_worst_um"]) == pytest.approx(28.0, abs=0.05)
    assert result.returncode == 1


def test_lub_nearest_tie(tmp_path):
    # N+ between two ties 38 um apart: the middle is 19 um from either
    _, figures, verdicts = measure(tmp_path, tie(0, 0, 2, 2) + tie(40, 0, 42, 2) + [(ACTIV, 2.5, 0, 39.5, 2)])
    assert float(figures["lub_worst_um"]) == pytest.approx(19.0, abs=0.05)
    assert verdicts["LU.b"] == "pass"


def test_lub_classification(tmp_path):
    # N+ in NWell and Activ under nSD:block are not LU.b N+; the only N+ is 10 um from the tie
    shapes = tie(0, 0, 2, 2) + [(ACTIV, 3, 0, 12, 2),
                                (ACTIV, 50, 0, 60, 2), (NWELL, 49, -1, 61, 3),
                                (ACTIV, 0, 40, 10, 42), (NSD_BLOCK, -1, 39, 11, 43)]
    _, figures, _ = measure(tmp_path, shapes)
    assert float(figures["lub_worst_um"]) == pytest.approx(10.0, abs=0.05)


def test_lub_no_nplus(tmp_path):
    result, figures, verdicts = measure(tmp_path, tie(0, 0, 2, 2) + [(M1, 0, 0, 1, 1)])
    assert figures["lub_worst_um"] == "none"
    assert verdicts["LU.b"] == "pass"
    assert result.returncode == 0


def test_lub_no_tie(tmp_path):
    # P+ Activ inside NWell is a PMOS diffusion, not a substrate tie
    result, _, _ = measure(tmp_path, [(ACTIV, 5, 0, 8, 2)] + tie(0, 0, 2, 2) + [(NWELL, -1, -1, 3, 3)])
    assert result.returncode == 2
    assert "no substrate tie" in result.stderr


def test_lub_npn13g2(tmp_path):
    # the kit's npn13G2: N+ is the collector strip, 2.10 um below its own tie ring
    source = db.Layout()
    source.read(str(PR_GDS))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("TOP")
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(source.cell("npn13G2"))
    top.insert(db.CellInstArray(npn.cell_index(), db.Trans(0, 0)))
    layout.write(str(tmp_path / "npn.gds"))
    result, figures, _ = run(tmp_path / "npn.gds")
    assert float(figures["lub_worst_um"]) == pytest.approx(2.10, abs=0.02)
    assert result.returncode == 0


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

@pytest.mark.parametrize("space, rc", [(0.25, 0), (0.20, 1)])
def test_m1e_wide_beside_narrow(tmp_path, space, rc):
    result, figures, verdicts = measure(tmp_path, [(M1, 0, 0, 5, 0.5), (M1, 0, 0.5 + space, 5, 0.7 + space)])
    assert float(figures["m1_e_space_um"]) == pytest.approx(space, abs=1e-3)
    assert verdicts["M1.e"] == ("pass" if rc == 0 else "fail")
    assert result.returncode == rc


def test_m1e_two_wide_lines(tmp_path):
    result, figures, _ = measure(tmp_path, [(M1, 0, 0, 5, 0.5), (M1, 0, 0.7, 5, 1.2)])
    assert float(figures["m1_e_space_um"]) == pytest.approx(0.20, abs=1e-3)
    assert result.returncode == 1


@pytest.mark.parametrize("below, above", [(0.30, 0.23), (0.23, 0.30)])
def test_m1e_worst_of_two(tmp_path, below, above):
    shapes = [(M1, 0, 0, 5, 0.5), (M1, 0, -below - 0.2, 5, -below), (M1, 0, 0.5 + above, 5, 0.7 + above)]
    result, figures, _ = measure(tmp_path, shapes)
    assert float(figures["m1_e_space_um"]) == pytest.approx(0.23, abs=1e-3)
    assert result.returncode == 0


@pytest.mark.parametrize("run, answer", [(1.0, "inf"), (1.1, "0.200")])
def test_m1e_parallel_run(tmp_path, run, answer):
    _, figures, _ = measure(tmp_path, [(M1, 0, 0, 5, 0.5), (M1, 5 - run, 0.7, 8, 0.9)])
    assert figures["m1_e_space_um"] == answer


def test_narrow_lines_only(tmp_path):
    # 0.3 um on Metal1 and 0.39 um on Metal3 are not wider than the rule's width
    result, figures, _ = measure(tmp_path, [(M1, 0, 0, 5, 0.3), (M1, 0, 0.5, 5, 0.8),
                                            (M3, 0, 0, 5, 0.39), (M3, 0, 0.59, 5, 0.98)])
    assert figures["m1_e_space_um"] == figures["m3_e_space_um"] == "inf"
    assert "# M1.e: no line wider than 0.3 um on 8/0" in result.stdout
    assert result.returncode == 0


def test_m3e_value(tmp_path):
    # 0.23 um would pass on Metal1 (0.22) but fails on Metal3 (0.24)
    result, figures, verdicts = measure(tmp_path, [(M3, 0, 0, 5, 0.5), (M3, 0, 0.73, 5, 0.93)])
    assert float(figures["m3_e_space_um"]) == pytest.approx(0.23, abs=1e-3)
    assert figures["m1_e_space_um"] == "inf"
    assert verdicts["M1.e"] == "pass" and verdicts["M3.e"] == "fail"
    assert result.returncode == 1


def test_m2f_wide_and_long(tmp_path):
    result, figures, verdicts = measure(tmp_path, [(M2, 0, 0, 12, 12), (M2, 0, 12.5, 12, 12.7)])
    assert float(figures["m2_f_space_um"]) == pytest.approx(0.5, abs=1e-3)
    assert verdicts == {**verdicts, "M2.e": "pass", "M2.f": "fail"}
    assert result.returncode == 1


@pytest.mark.parametrize("space, rc", [(4.0, 1), (5.5, 0)])
def test_tm2br(tmp_path, space, rc):
    # a pair 3 um apart under the inductor layer is not checked (TM2 not IND in the deck)
    shapes = [(TM2, 0, 0, 60, 6), (TM2, 0, 6 + space, 60, 8 + space),
              (TM2, 0, 100, 60, 106), (TM2, 0, 109, 60, 111), (IND, -1, 99, 61, 107)]
    result, figures, _ = measure(tmp_path, shapes)
    assert float(figures["tm2_br_space_um"]) == pytest.approx(space, abs=1e-3)
    assert result.returncode == rc


# ==============================================================================
# Files
# ==============================================================================

def test_missing_file(tmp_path):
    result, _, _ = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "absent.gds" in result.stderr


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, _, _ = run(path)
    assert result.returncode == 2 and "pigra_rules:" in result.stderr


def test_cell_missing_or_ambiguous(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2), name="CORE")
    assert run(path, "--cell", "TOP")[0].returncode == 2
    assert run(path, "--cell", "CORE")[0].returncode == 0
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("OTHER")
    layout.write(str(path))
    result, _, _ = run(path)
    assert result.returncode == 2 and "top cells" in result.stderr
