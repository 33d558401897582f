import os
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from umber_ring import ROOT, nldm

LIB = ROOT / "libs" / "hd" / "plain" / "hd__tt.lib"
SLEW, LOAD = 0.1, 0.004      # ns, pF: off the grid on both axes


def group_table(when: str, table: str):
    lib = parse_liberty(LIB.read_text())
    cell = [c for c in lib.get_groups("cell") if c.args[0] == "sky130_fd_sc_hd__mux2i_1"][0]
    pin = [p for p in cell.get_groups("pin") if p.args[0] == "Y"][0]
    for t in pin.get_groups("timing"):
        if str(t["related_pin"]).strip('"') == "A0" and str(t["when"]).strip('"') == when:
            g = t.get_group(table)
            return g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values")
    raise AssertionError(f"no A0 group with when {when}")


def sta_arrival(case: str) -> float:
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) is not on PATH"
    env = dict(os.environ, UR_LIB=str(LIB), UR_VERILOG=str(ROOT / "tests" / "cases" / "mux2i_top.v"),
               UR_FROM="A0", UR_EDGE="rise", UR_TO="Y", UR_CASE=case, UR_SLEW=str(SLEW), UR_LOAD=str(LOAD))
    out = subprocess.run([exe, "-no_init", "-exit", str(ROOT / "sta" / "case.tcl")], env=env,
                         capture_output=True, text=True, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0 and "Error" not in text, text
    m = re.search(r"^UR arrival = (\S+)$", text, re.M)
    assert m, text
    return float(m.group(1))


@pytest.mark.parametrize("a1, mine, other", [(0, "(!A1&!S)", "(A1&!S)"), (1, "(A1&!S)", "(!A1&!S)")])
def test_case_analysis_selects_the_when_group(a1, mine, other):
    want = nldm.bilinear(*group_table(mine, "cell_fall"), SLEW, LOAD)
    not_want = nldm.bilinear(*group_table(other, "cell_fall"), SLEW, LOAD)
    got = sta_arrival(f"S=0 A1={a1}")
    assert abs(want - not_want) > 0.002, "the two groups lie too close to tell apart"
    assert got == pytest.approx(want, abs=1e-5)


def enable_table(table: str):
    lib = parse_liberty(LIB.read_text())
    cell = [c for c in lib.get_groups("cell") if c.args[0] == "sky130_fd_sc_hd__einvp_2"][0]
    z = [p for p in cell.get_groups("pin") if p.args[0] == "Z"][0]
    (t,) = [t for t in z.get_groups("timing") if str(t["timing_type"]) == "three_state_enable"]
    g = t.get_group(table)
    return g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values")


def pin_caps(cell_name: str, pin: str) -> dict:
    lib = parse_liberty(LIB.read_text())
    cell = [c for c in lib.get_groups("cell") if c.args[0] == cell_name][0]
    p = [p for p in cell.get_groups("pin") if p.args[0] == pin][0]
    return {k: float(p[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if p.get(k) is not None}


def test_three_state_net_and_enable_path():
    # einvp_2 drives inv_8 A: the net's total holds Z's own capacitance, and TE rising with A=0
    # times through the three_state_enable group's cell_rise at that total
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) is not on PATH"
    slew = 0.1
    env = dict(os.environ, UR_LIB=str(LIB), UR_VERILOG=str(ROOT / "tests" / "cases" / "einvp_top.v"), UR_NET="n1",
               UR_FROM="te", UR_THROUGH="u1/Z", UR_TO="y", UR_CASE="a=0", UR_SLEW=str(slew))
    out = subprocess.run([exe, "-no_init", "-exit", str(ROOT / "sta" / "tristate.tcl")], env=env,
                         capture_output=True, text=True, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0 and "Error" not in text, text
    c_z = pin_caps("sky130_fd_sc_hd__einvp_2", "Z")["capacitance"]
    a = pin_caps("sky130_fd_sc_hd__inv_8", "A")
    low, high = sorted((c_z + a["rise_capacitance"], c_z + a["fall_capacitance"]))
    m = re.search(r"^ Total capacitance: (\S+)-(\S+)$", text, re.M)
    assert m, text
    assert (float(m.group(1)), float(m.group(2))) == (pytest.approx(low, abs=2e-6), pytest.approx(high, abs=2e-6))
    assert re.search(rf"^ u1/Z tristate \(sky130_fd_sc_hd__einvp_2\) {c_z:.6f}$", text, re.M), text
    # Z rises into inv_8's rise capacitance: the total at the rising edge
    want = nldm.bilinear(*enable_table("cell_rise"), slew, c_z + a["rise_capacitance"])
    through = float(re.search(r"^UR through = (\S+)$", text, re.M).group(1))
    assert through == pytest.approx(want, abs=2e-6)


@pytest.mark.parametrize("script, missing", [("case.tcl", "UR_LOAD"), ("tristate.tcl", "UR_THROUGH"),
                                             ("case.tcl", "UR_CASE")])
def test_a_variable_not_set_fails(script, missing):
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) is not on PATH"
    env = dict(os.environ, UR_LIB=str(LIB), UR_VERILOG=str(ROOT / "tests" / "cases" / "mux2i_top.v"),
               UR_NET="Y", UR_FROM="A0", UR_EDGE="rise", UR_THROUGH="u1/Y", UR_TO="Y", UR_CASE="S=0",
               UR_SLEW=str(SLEW), UR_LOAD=str(LOAD))
    del env[missing]
    out = subprocess.run([exe, "-no_init", "-exit", str(ROOT / "sta" / script)], env=env,
                         capture_output=True, text=True, timeout=120)
    assert out.returncode != 0 and f"{missing} is not set" in out.stdout + out.stderr
