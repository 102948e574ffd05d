# ----------------------------------------------------------------------------
# test_v2spice.py : known answers and failures of pigra_v2spice
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
TOOL   = ROOT / "tools" / "pigra_v2spice.py"
CASES  = ROOT / "tests" / "cases"
KNOWN  = CASES / "v2spice_known.v"
ASSIGN = CASES / "v2spice_assign.v"

PORTS = ".subckt pigra_ctrl clk rst_n en_req trim_we trim_d0 trim_d1 trim_d2 en trim0 trim1 trim2 ready VDDD VSS"

LIBRARY = """\
* two cells in an unusual port order, one without devices
.subckt sg13g2_nand2_1 A VSS B Y
+ VDD
MN0 Y A VSS VSS nmos
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
"""


def kit_library():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def run(source, target, library=None):
    command = [sys.executable, str(TOOL), str(source), str(target),
               "--library", str(library or kit_library())]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=30)


def convert(source, tmp_path, library=None):
    target = tmp_path / "ctrl.spice"
    result = run(source, target, library)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return target.read_text().splitlines()


def body(lines):
    """Devices of the subcircuit, without the estimated wire loads."""
    start = lines.index(PORTS)
    assert lines[-1] == ".ends pigra_ctrl"
    return [line for line in lines[start + 1:-1] if not line.startswith("CWIRE")]


def wires(lines):
    """Estimated wire load of each node, in fF."""
    loads = {}
    for line in lines:
        if line.startswith("CWIRE"):
            name, node, ground, value = line.split()
            assert ground == "VSS" and value.endswith("f")
            assert node not in loads
            loads[node] = float(value[:-1])
    return loads


def assert_fails(result, target, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def variant(tmp_path, old, new, source=KNOWN):
    text = source.read_text()
    assert old in text
    path = tmp_path / "variant.v"
    path.write_text(text.replace(old, new, 1))
    return path


# ==============================================================================
# Known answers
# ==============================================================================

def test_known_instances(tmp_path):
    lines = convert(KNOWN, tmp_path)
    assert body(lines) == [
        "Xen__DFF_PN0_ en clk en_req rst_n VDDD VSS sg13g2_dfrbpq_1",
        "X_1_ _0_ trim0 trim_d0 trim_we VDDD VSS sg13g2_mux2_1",
        "X_2_ trim0 clk _0_ rst_n VDDD VSS sg13g2_dfrbpq_1",
        "X_3_ ready en count1 VDDD VSS sg13g2_nand2_1",
        "X_4_ trim2 VDDD VSS sg13g2_tiehi",
        "XDECAP_0_1 VDDD VSS sg13g2_decap_4",
    ]


def test_wire_loads(tmp_path):
    # 1 fF and 0.5 fF a pin: the tie cell's net has one pin, a flip-flop's
    # output that feeds a mux and a nand has two; no supply gets a load
    loads = wires(convert(KNOWN, tmp_path))
    assert loads["trim2"] == 1.5
    assert loads["trim0"] == 2.0
    assert loads["clk"] == 2.0
    assert loads["count1"] == 1.5
    assert "VDDD" not in loads and "VSS" not in loads
    assert len(loads) == 11


def test_wire_loads_after_assigns(tmp_path):
    # a port joined by an assign shares its head node's load; supplies get none
    loads = wires(convert(ASSIGN, tmp_path))
    assert loads["en"] == 1.5
    assert "ready" not in loads and "trim1" not in loads and "trim2" not in loads


def test_header_names_source(tmp_path):
    lines = convert(KNOWN, tmp_path)
    assert lines[1] == "* pigra_ctrl.spice : pigra_ctrl gates on the kit's standard cells"
    assert "tools/pigra_v2spice.py" in lines[3]
    assert str(KNOWN) in lines[3]


def test_port_order_from_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    source = tmp_path / "nand.v"
    source.write_text("module pigra_ctrl(a, b, y);\n  input a;\n  input b;\n  output y;\n"
                      "  sg13g2_nand2_1 g (.Y(y), .B(b), .A(a));\n"
                      "  sg13g2_fill_2 f ();\nendmodule\n")
    lines = convert(source, tmp_path, library)
    assert ".subckt pigra_ctrl a b y VDDD VSS" in lines
    assert [line for line in lines if line.startswith("X")] == ["Xg a VSS b y VDDD sg13g2_nand2_1"]


def test_assigns_and_constants(tmp_path):
    lines = body(convert(ASSIGN, tmp_path))
    assert lines[:3] == [
        "X_3_ trim0 en_req VDDD VSS sg13g2_inv_1",
        "X_4_ en clk VDDD rst_n VDDD VSS sg13g2_dfrbpq_1",
        "X_5_ _2_ trim0 trim_we VDDD VSS sg13g2_nand2_1",
    ]
    assert sorted(line.split()[1:] for line in lines[3:]) == [
        ["ready", "en", "1"],
        ["trim1", "VSS", "1"],
        ["trim2", "VDDD", "1"],
    ]
    assert all(line.startswith("RASSIGN") for line in lines[3:])


# ==============================================================================
# Failures
# ==============================================================================

@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_nand2_1 _3_", "sg13g2_nand2_9 _3_", "unknown cell sg13g2_nand2_9"),
    ("    .B(count[1]),\n", "", "pin B of instance _3_"),
    (".B(count[1])", ".C(count[1])", "has no pin C"),
    (".B(count[1])", ".B()", "left open"),
    (".B(count[1])", ".B(count[2])", "outside"),
    (".B(count[1])", ".B(count)", "gets 2 bits"),
    (".B(count[1])", ".B(counter)", "counter is not declared"),
    (".B(count[1])", ".B(1'bx)", "x or z"),
    (".B(count[1])", ".VDD(en), .B(count[1])", "supply pin VDD"),
    (".L_HI(trim[2])", "trim[2]", "by position"),
    ("  wire _0_;\n", "  wire _0_;\n  always @(posedge clk) _0_ <= en;\n", "cannot read"),
    ("  wire _0_;\n", "  wire _0_;\n  wire count1;\n", "both become count1"),
    ("  wire _0_;\n", "  wire _0_;\n  wire \\VDDD ;\n", "reserved node"),
    ("  wire _0_;\n", "  wire _0_;\n  assign _0_ = 2'b01;\n", "assign of 2 bits to 1"),
    ("endmodule\n", "endmodule\nmodule other();\nendmodule\n", "one module"),
    (");\n  input clk;", ");\n", "has no direction"),
    (".Y(ready)\n  );", ".Y(ready)\n  )", "expected ;"),
])
def test_rejects(tmp_path, old, new, message):
    target = tmp_path / "ctrl.spice"
    assert_fails(run(variant(tmp_path, old, new), target), target, message)


def test_rejects_supply_short(tmp_path):
    source = variant(tmp_path, "  assign ready = en;\n",
                     "  assign ready = en;\n  assign _2_ = 1'b1;\n  assign _2_ = 1'b0;\n", ASSIGN)
    target = tmp_path / "ctrl.spice"
    assert_fails(run(source, target), target, "VDDD to VSS")


def test_rejects_missing_files(tmp_path):
    target = tmp_path / "ctrl.spice"
    assert_fails(run(tmp_path / "absent.v", target), target, "absent.v")
    assert_fails(run(KNOWN, target, tmp_path / "absent.spice"), target, "absent.spice")
