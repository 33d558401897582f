"""OpenSTA (sta/case.tcl) under set_case_analysis takes the `when` group that the side input
selects: mux2i_1 A0 -> Y with S=0, A1=0 gives the (!A1&!S) group's cell_fall, A1=1 the (A1&!S)
group's, each by bilinear interpolation off the grid (review R3). Runs on the committed hd library."""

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
