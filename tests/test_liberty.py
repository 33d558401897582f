import dataclasses
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from umber_ring import UmberError, driver, flop_liberty, liberty
from umber_ring.liberty_groups import (Cell, ConstraintData, ConstraintGroup, FFGroup, InputPin, OutputPin, TableData,
                                       TimingGroup)

S2, S3 = [0.01, 0.1], [0.01, 0.1, 1.0]     # ns
L3 = [0.0005, 0.005, 0.05]                  # pF


def tables(index_1, base):
    n = len(index_1)
    return {name: TableData(index_1, L3, (base + k + np.arange(n * 3).reshape(n, 3) / 100).tolist())
            for k, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}


GROUPS = [
    TimingGroup("A", "negative_unate", "(B&C)", "B==1'b1&&C==1'b1", tables(S2, 0.1)),   # 2 x 3
    TimingGroup("A", "positive_unate", "(!B)", "B==1'b0", tables(S3, 1.1)),              # 3 x 3
]
CELL = Cell("ur_cell_1", 3.7536, [InputPin("A", 0.0021, 0.0019, 1.5)],
            [OutputPin("Y", "(!A)", 0.05, 1.5, GROUPS)])


def s(v) -> str:
    return str(v).strip('"')


@pytest.fixture(scope="module")
def lib(hd_tt):
    return parse_liberty(liberty.render(hd_tt, "ur_test_hd_tt", "round trip", [CELL]))


def test_library(lib):
    assert s(lib.args[0]) == "ur_test_hd_tt"
    assert float(lib.get("slew_derate_from_library")) == 1.0
    dels = sorted(s(g.args[0]) for g in lib.get_groups("lu_table_template") if s(g.args[0]).startswith("del_"))
    assert dels == ["del_1_2_3", "del_1_3_3"]


def test_pins(lib):
    (cell,) = lib.get_groups("cell")
    assert s(cell.args[0]) == "ur_cell_1"
    pins = {s(p.args[0]): p for p in cell.get_groups("pin")}
    assert float(pins["A"].get("rise_capacitance")) == 0.0021
    assert float(pins["A"].get("fall_capacitance")) == 0.0019
    assert float(pins["A"].get("capacitance")) == pytest.approx(0.002, abs=1e-12)
    assert pins["Y"].get("capacitance") is None
    assert pins["Y"].get("rise_capacitance") is None and pins["Y"].get("fall_capacitance") is None


def test_timing_groups(lib):
    (y,) = [p for p in lib.get_groups("cell")[0].get_groups("pin") if s(p.args[0]) == "Y"]
    timing = y.get_groups("timing")
    assert len(timing) == len(GROUPS)
    for got, want in zip(timing, GROUPS):
        assert s(got.get("related_pin")) == want.related_pin
        assert s(got.get("timing_sense")) == want.timing_sense
        assert s(got.get("when")) == want.when
        assert s(got.get("sdf_cond")) == want.sdf_cond
        for name, t in want.tables.items():
            (g,) = got.get_groups(name)
            assert s(g.args[0]) == liberty.template_name(t)
            assert np.ravel(g.get_array("index_1")).tolist() == t.index_1
            assert np.ravel(g.get_array("index_2")).tolist() == t.index_2
            assert np.allclose(g.get_array("values"), t.values, rtol=1e-7, atol=0)


def test_write_leaves_no_tmp(tmp_path):
    path = tmp_path / "lib" / "ur.lib"
    liberty.write(path, "library (x) {\n}\n")
    assert [p.name for p in path.parent.iterdir()] == ["ur.lib"]


def test_failed_write_leaves_no_file(tmp_path):
    # a lone surrogate cannot be encoded: the write fails part way, before the rename
    path = tmp_path / "lib" / "ur.lib"
    with pytest.raises(UnicodeError):
        liberty.write(path, "library (x) {\n  comment : \"\udc80\";\n}\n")
    assert list(path.parent.iterdir()) == []


def ramp_table(hdr):
    idx = np.array([0.01, 0.1, 1.5])
    return driver.with_ramp(hdr, idx).driver_waveform


def two_waveforms(hd_tt):
    chain = driver.with_shape(hd_tt, np.linspace(0, 1.4, len(driver.LEVELS)), [0.01, 0.1, 1.5])
    plain = [TimingGroup("A", "negative_unate", None, None, tables(S3, 0.1))]
    cells = [Cell(f"ur_cell_{k}", 3.7536, [InputPin("A", 0.0021, 0.0019, 1.5, d)],
                  [OutputPin("Y", "(!A)", 0.05, 1.5, plain)])
             for k, d in ((1, None), (2, driver.RAMP_NAME))]
    return chain, liberty.render(chain, "ur_two", "two drivers", cells, {driver.RAMP_NAME: ramp_table(hd_tt)})


def test_a_pin_on_its_own_driver_waveform(hd_tt):
    chain, text = two_waveforms(hd_tt)
    lib = parse_liberty(text)
    waves = {s(g.get("driver_waveform_name")): g for g in lib.get_groups("normalized_driver_waveform")}
    assert list(waves) == [driver.NAME, driver.RAMP_NAME]
    assert np.ravel(waves[driver.RAMP_NAME].get_array("index_2")).tolist() == [0.0, 1.0]
    # each waveform has a template of its own size
    assert s(waves[driver.NAME].args[0]) != s(waves[driver.RAMP_NAME].args[0])
    named = {s(c.args[0]): {s(p.get("driver_waveform_rise")) for p in c.get_groups("pin")
                            if s(p.get("direction")) == "input"} for c in lib.get_groups("cell")}
    assert named == {"ur_cell_1": {driver.NAME}, "ur_cell_2": {driver.RAMP_NAME}}
    falls = {s(p.get("driver_waveform_fall")) for c in lib.get_groups("cell") for p in c.get_groups("pin")
             if s(p.get("direction")) == "input"}
    assert falls == {driver.NAME, driver.RAMP_NAME}


def test_a_pin_naming_a_waveform_the_library_lacks_fails(hd_tt, hdll_tt):
    lost = Cell("ur_cell_3", 3.7536, [InputPin("A", 0.0021, 0.0019, 1.5, driver.RAMP_NAME)],
                [OutputPin("Y", "(!A)", 0.05, 1.5, GROUPS)])
    with pytest.raises(UmberError, match="ur_cell_3/A: names driver waveform umber_ramp, which the library lacks"):
        liberty.render(hd_tt, "ur_lost", "lost", [CELL, lost])
    # hdll's header has no waveform at all
    with pytest.raises(UmberError, match="lacks .*has none"):
        liberty.render(hdll_tt, "ur_lost", "lost", [lost])


def test_two_waveforms_of_one_name_that_differ_fail(hd_tt):
    other = driver.with_ramp(hd_tt, [0.01, 1.5])
    clash = {other.driver_waveform_name: other.driver_waveform}
    named = dataclasses.replace(hd_tt, driver_waveform=ramp_table(hd_tt), driver_waveform_name=driver.RAMP_NAME)
    with pytest.raises(UmberError, match="two driver waveforms named umber_ramp differ"):
        liberty.render(named, "ur_clash", "clash", [CELL], clash)


def test_opensta_and_yosys_read_two_waveforms(hd_tt, tmp_path):
    _, text = two_waveforms(hd_tt)
    lib = tmp_path / "two.lib"
    lib.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) is not on PATH"
    out = subprocess.run([exe, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    said = out.stdout + out.stderr
    assert out.returncode == 0 and "cells 2" in said, said
    assert "Warning" not in said and "Error" not in said, said
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    out = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr


def test_results_naming_a_pin_the_cell_lacks_fail(hd_tt, monkeypatch):
    from types import SimpleNamespace
    from umber_ring import cells
    ck = cells.load()["xor2_1"]
    t = SimpleNamespace(hdr=hd_tt, library="hd", netlist="extracted", corner="tt", excluded=False,
                        each_cell=lambda: [("xor2_1", "sky130_fd_sc_hd__xor2_1", ck)],
                        pin_headers=lambda cell: {"X": hd_tt})
    monkeypatch.setattr(liberty, "results_path", lambda t: "results.json")
    sweep = {"cell": "sky130_fd_sc_hd__xor2_1", "tables": {"cell_rise": {"index_1": [0.01, 1.5]}}}
    data = {"sweeps": [sweep], "capacitance_f": {"sky130_fd_sc_hd__xor2_1": {}}}
    with pytest.raises(UmberError, match=r"sky130_fd_sc_hd__xor2_1 has no input \['X'\] for its own driver"):
        liberty.cells_from_results(t, data)


def flop_cell():
    from umber_ring.header import CONSTRAINED, RELATED
    rel = (RELATED, CONSTRAINED)
    setup = ConstraintData(rel, [0.01, 0.5], [0.02, 0.4, 1.5], [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]])
    hold = ConstraintData((CONSTRAINED, RELATED), [0.02, 0.4, 1.5], [0.01, 0.5],
                          [[-0.11, -0.21], [-0.12, -0.22], [-0.13, -0.23]])
    width = ConstraintData((RELATED,), [0.01, 0.5], None, [0.14, 0.83])
    clk = InputPin("CLK", 0.0024, 0.0023, 1.5, clock=True,
                   constraints=[ConstraintGroup("CLK", "min_pulse_width", {"rise_constraint": width, "fall_constraint": width})])
    d = InputPin("D", 0.0016, 0.0015, 1.5, nextstate_type="data",
                 constraints=[ConstraintGroup("CLK", "setup_rising", {"rise_constraint": setup, "fall_constraint": setup}),
                              ConstraintGroup("CLK", "hold_rising", {"rise_constraint": hold})])
    rb = InputPin("RESET_B", 0.0035, 0.0035, 1.5)
    q_tables = tables(S2, 0.3)
    clear = {k: v for k, v in tables(S2, 0.5).items() if "fall" in k}
    q = OutputPin("Q", "IQ", 0.05, 1.5, [TimingGroup("CLK", "non_unate", None, None, q_tables, "rising_edge"),
                                         TimingGroup("RESET_B", "positive_unate", None, None, clear, "clear")])
    return Cell("ur_flop_1", 25.0, [clk, d, rb], [q], FFGroup(("IQ", "IQ_N"), "CLK", "D", "!RESET_B"))


def test_the_ff_group_and_constraints_round_trip(hd_tt):
    lib = parse_liberty(liberty.render(hd_tt, "ur_flop_hd_tt", "round trip", [flop_cell()]))
    tmpl = {s(g.args[0]): g for g in lib.get_groups("lu_table_template")}
    assert s(tmpl["vio_2_3"].get("variable_1")) == "related_pin_transition"
    assert s(tmpl["vio_constrained_first_3_2"].get("variable_1")) == "constrained_pin_transition"
    assert s(tmpl["constraint_2"].get("variable_1")) == "related_pin_transition"
    (cell,) = lib.get_groups("cell")
    (ff,) = cell.get_groups("ff")
    assert [s(a) for a in ff.args] == ["IQ", "IQ_N"]
    assert s(ff.get("clocked_on")) == "CLK" and s(ff.get("next_state")) == "D" and s(ff.get("clear")) == "!RESET_B"
    pins = {s(p.args[0]): p for p in cell.get_groups("pin")}
    assert s(pins["CLK"].get("clock")) == "true" and pins["D"].get("clock") is None
    assert s(pins["D"].get("nextstate_type")) == "data"
    setup, hold = pins["D"].get_groups("timing")
    assert s(setup.get("timing_type")) == "setup_rising" and s(setup.get("related_pin")) == "CLK"
    g = setup.get_groups("fall_constraint")[0]
    assert s(g.args[0]) == "vio_2_3"
    assert np.array(g.get_array("values")).tolist() == [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]]
    assert np.array(g.get_array("index_2")).ravel().tolist() == [0.02, 0.4, 1.5]
    assert hold.get_groups("fall_constraint") == [] and s(hold.get_groups("rise_constraint")[0].args[0]) == "vio_constrained_first_3_2"
    width = pins["CLK"].get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert np.array(width.get_array("values")).ravel().tolist() == [0.14, 0.83]
    edge, clear = pins["Q"].get_groups("timing")
    assert s(edge.get("timing_type")) == "rising_edge" and s(edge.get("timing_sense")) == "non_unate"
    assert s(clear.get("timing_type")) == "clear" and clear.get_groups("cell_rise") == []
    assert len(clear.get_groups("cell_fall")) == 1 and len(clear.get_groups("fall_transition")) == 1


def test_a_flop_table_that_does_not_fit_fails(hd_tt):
    c = flop_cell()
    bad = ConstraintData(("related_pin_transition", "constrained_pin_transition"), [0.01, 0.5], [0.02], [[0.1], [0.2, 0.3]])
    c.inputs[1].constraints = [ConstraintGroup("CLK", "setup_rising", {"rise_constraint": bad})]
    with pytest.raises(UmberError, match="ur_flop_1/D rise_constraint: values do not fill index_1 by index_2"):
        liberty.render(hd_tt, "x", "x", [c])
    c.inputs[1].constraints = [ConstraintGroup("CLK", "combinational", {})]
    with pytest.raises(UmberError, match="timing_type combinational is not a constraint"):
        liberty.render(hd_tt, "x", "x", [c])
    c = flop_cell()
    del c.outputs[0].timing[0].tables["cell_rise"]
    with pytest.raises(UmberError, match="ur_flop_1/Q rising_edge from CLK lacks cell_rise"):
        liberty.render(hd_tt, "x", "x", [c])


def test_opensta_and_yosys_read_a_flop(hd_tt, tmp_path):
    lib = tmp_path / "flop.lib"
    lib.write_text(liberty.render(hd_tt, "ur_flop_hd_tt", "round trip", [flop_cell()]))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    out = subprocess.run([shutil.which("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    said = out.stdout + out.stderr
    assert out.returncode == 0 and "cells 1" in said and "Warning" not in said and "Error" not in said, said
    out = subprocess.run([shutil.which("yosys"), "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True,
                         text=True, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr


@pytest.mark.parametrize("related, constrained, want", [
    # hand values on a table whose four corners all differ: v = 0.1 + 0.2 r + 0.05 c + 0.3 r c
    (0.25, 0.7, 0.1 + 0.2 * 0.25 + 0.05 * 0.7 + 0.3 * 0.25 * 0.7),     # off the grid in both axes
    (1.2, 1.8, 0.1 + 0.2 * 1.2 + 0.05 * 1.8 + 0.3 * 1.2 * 1.8),        # in the last interval of both
    (2.0, 0.01, 0.1 + 0.2 * 2.0 + 0.05 * 0.01 + 0.3 * 2.0 * 0.01),     # past the grid on one axis
])
def test_the_constraint_lookup_in_either_order(related, constrained, want):
    from umber_ring.header import CONSTRAINED, RELATED
    r_axis, c_axis = [0.01, 0.5, 1.5], [0.01, 0.4, 1.0, 2.0]
    v = [[0.1 + 0.2 * r + 0.05 * c + 0.3 * r * c for c in c_axis] for r in r_axis]
    a = ConstraintData((RELATED, CONSTRAINED), r_axis, c_axis, v)
    b = ConstraintData((CONSTRAINED, RELATED), c_axis, r_axis, np.array(v).T.tolist())
    assert flop_liberty.lookup(a, related, constrained) == pytest.approx(want, abs=1e-12)
    assert flop_liberty.lookup(b, related, constrained) == pytest.approx(want, abs=1e-12)
    w = ConstraintData((RELATED,), r_axis, None, [0.3, 0.5, 1.1])
    assert flop_liberty.lookup(w, 1.0) == pytest.approx(0.5 + 0.6 * 0.5)
