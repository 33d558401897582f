import dataclasses
import json
import math
import shutil

import pytest

from umber_ring import flop, flop_path, flop_path_map, flop_path_sta, kit
from umber_ring.flop_liberty import lookup
from umber_ring.logic import Function
from umber_ring.path_map import PathError, instances

FLOP = "sky130_fd_sc_hd__sdfrtp_1"
INV = "sky130_fd_sc_hd__inv_8"


def case_job(lib, files=None) -> flop_path_map.FlopPathJob:
    fk = flop.load_flops()["sdfrtp_1"]
    return flop_path_map.FlopPathJob("hd", "plain", "tt", str(lib), files or {}, "models.lib", "tt", 1.8, 25.0, 0.4,
                                     0.9, 0.9, 1e-9, 1e-12, list(fk.inputs), list(fk.outputs), flop_path_map.ties(fk))


def tables(cases):
    lib = cases / "flop_path_pipe.lib"
    return flop_path_sta.flop_tables(lib.read_text(), FLOP, str(lib))


def corners(w1, w2, v11, v12, v21, v22):
    return (1 - w1) * (1 - w2) * v11 + (1 - w1) * w2 * v12 + w1 * (1 - w2) * v21 + w1 * w2 * v22


# the second computation

def test_the_setup_table_off_the_grid_in_its_last_interval(cases):
    t = tables(cases)
    # related 0.4 between 0.1 and 0.5, constrained 0.2 between 0.1 and 0.3, four corners apart
    want = corners(0.75, 0.5, 0.135, 0.17, 0.21, 0.26)
    assert want == pytest.approx(0.214375, abs=1e-12)
    assert lookup(t.setup["rise_constraint"], 0.4, 0.2) == pytest.approx(want, abs=1e-12)
    # the fall table is the same one written constrained first
    assert t.setup["fall_constraint"].variables[0] == "constrained_pin_transition"
    assert lookup(t.setup["fall_constraint"], 0.4, 0.2) == pytest.approx(want, abs=1e-12)
    # the axes swapped miss by more than ten times the bound
    assert abs(lookup(t.setup["rise_constraint"], 0.2, 0.4) - want) > 10 * flop_path.BOUND_PS * 1e-3


def test_the_clock_to_q_tables_in_either_axis_order(cases):
    t = tables(cases)
    want = corners(0.39 / 1.49, (0.015 - 0.01) / 0.19, 0.22, 1.5, 0.33, 1.6)
    assert flop_path_sta.delay_at(t.delay["cell_rise"], 0.4, 0.015) == pytest.approx(want, abs=1e-12)
    # cell_fall's template puts the load first
    want = corners(0.005 / 0.19, 0.39 / 1.49, 0.2, 0.3, 0.7, 0.82)
    assert flop_path_sta.delay_at(t.delay["cell_fall"], 0.4, 0.015) == pytest.approx(want, abs=1e-12)
    assert t.least_load == 0.0005


def test_the_clock_to_q_tables_in_a_group_per_edge(cases):
    text = (cases / "flop_path_pipe.lib").read_text()
    split = text.replace('        cell_fall ("load_first_3_2")', '      }\n      timing () {\n        related_pin : "CLK";\n'
                         '        timing_type : rising_edge;\n        cell_fall ("load_first_3_2")')
    assert split.count("timing_type : rising_edge;") == 2
    assert flop_path_sta.flop_tables(split, FLOP, "case") == tables(cases)
    twice = text.replace('        cell_fall ("load_first_3_2")', '      }\n      timing () {\n        related_pin : "CLK";\n'
                         '        timing_type : rising_edge;\n        cell_rise ("del_2_3") {\n          index_1 ("0.01, 1.5");\n'
                         '          index_2 ("0.0005, 0.01");\n          values ("0.1, 0.2", "0.3, 0.4");\n        }\n'
                         '        cell_fall ("load_first_3_2")')
    with pytest.raises(PathError, match="sdfrtp_1/Q rising_edge cell_rise: 2 tables, not one"):
        flop_path_sta.flop_tables(twice, FLOP, "case")


def test_a_table_the_second_computation_cannot_take_fails_by_name(cases):
    text = (cases / "flop_path_pipe.lib").read_text()
    with pytest.raises(PathError, match="sdfrtp_1/D setup_rising rise_constraint: 0 tables, not one"):
        flop_path_sta.flop_tables(text.replace("setup_rising", "hold_rising"), FLOP, "case")
    with pytest.raises(PathError, match="cell_fall: template 'no_such' is not in the header"):
        flop_path_sta.flop_tables(text.replace('cell_fall ("load_first_3_2")', 'cell_fall ("no_such")'), FLOP, "case")
    with pytest.raises(PathError, match="cell_rise has variables"):
        flop_path_sta.flop_tables(text.replace("variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2\")",
                                               "variable_2 : related_pin_transition;\n    index_1 (\"1, 2\")"), FLOP, "case")
    with pytest.raises(PathError, match="rise_constraint has variables"):
        flop_path_sta.flop_tables(text.replace("variable_2 : constrained_pin_transition;",
                                               "variable_2 : total_output_net_capacitance;", 1), FLOP, "case")


# the report

def test_the_report_is_read(cases):
    f = flop_path_sta.parse_report((cases / "flop_path_report.txt").read_text(), "case")
    r = f["rise"]
    assert r["clk_q"] == 0.2891303 and r["q_load"] == 0.016 and r["clk_slew"] == 0.4
    assert r["d_edge"] == "fall" and r["d_slew"] == 0.2 and r["capture_clk_slew"] == 0.4
    assert r["setup"] == 0.214375 and r["arrival"] == 0.6660394 and r["slack"] == 1.1195855
    assert f["fall"]["d_edge"] == "rise" and f["fall"]["q_load"] == 0.015


@pytest.mark.parametrize("old, new, message", [
    ("UMBER-CHECKS fall", "UMBER-CHECK fall", "no report_checks section for Q fall"),
    ("0.6660394   data arrival time", "0.6660394   arrival", "the Q rise report has 1 data arrival time lines, not two"),
    ("0.2891303    0.2891303 ^ launch/Q", "0.2891303    x.2891303 ^ launch/Q", "case: line not parsed"),
    ("^ launch/Q (", "^ launch/QN (", "the Q rise report: 0 rows of launch/Q, not one"),
    ("-0.2143750    1.7856250   library setup time", "", "the Q rise report: 0 library setup time lines"),
    ("1.1195855   slack (MET)", "1.1195855   slack", "the Q rise report: 0 slack lines"),
    ("2.0000000 ^ capture/CLK", "2.0000000 ^ capture/CK", "the Q rise report: 0 capture/CLK lines"),
])
def test_a_missing_or_garbled_report_fails_by_name(cases, old, new, message):
    text = (cases / "flop_path_report.txt").read_text()
    assert old in text
    with pytest.raises(PathError, match=message.replace("(", r"\(")):
        flop_path_sta.parse_report(text.replace(old, new, 1), "case")


# the gate

def row(**change) -> dict:
    edge = {"clk_q_sta_s": 300e-12, "clk_q_table_s": 300e-12, "setup_sta_s": 80e-12, "setup_table_s": 80e-12,
            "sta_s": 600e-12, "spice_s": 600e-12, "slack_s": 1e-9}
    return {"name": "hd-plain.sdfrtp_1.n11", "period_s": 2e-9, "edges": {"rise": edge | change, "fall": dict(edge)}}


@pytest.mark.parametrize("change, missed", [
    ({"clk_q_sta_s": 300.101e-12}, True), ({"clk_q_sta_s": 299.899e-12}, True),
    ({"clk_q_sta_s": 300.099e-12}, False), ({"clk_q_sta_s": 299.901e-12}, False),
    ({"setup_table_s": 80.101e-12}, True), ({"setup_table_s": 79.899e-12}, True),
    ({"setup_table_s": 80.099e-12}, False), ({"setup_table_s": 79.901e-12}, False),
    ({"sta_s": 660.06e-12}, True), ({"sta_s": 539.94e-12}, True),
    ({"sta_s": 659.94e-12}, False), ({"sta_s": 540.06e-12}, False),
    ({"slack_s": 0.0}, True), ({"slack_s": -1e-12}, True), ({"slack_s": 1e-13}, False),
])
def test_each_bound_just_past_its_limit_both_ways(change, missed):
    got = flop_path.misses([row(**change)])
    assert len(got) == int(missed), got
    if missed:
        assert got[0].startswith("hd-plain.sdfrtp_1.n11 Q rise: ")


def test_a_row_missing_a_figure_misses_by_name():
    r = row()
    del r["edges"]["rise"]["setup_table_s"]
    assert flop_path.misses([r]) == ["hd-plain.sdfrtp_1.n11 Q rise: no figure setup_table_s"]
    for bad in (None, "x", math.nan):
        got = flop_path.misses([row(spice_s=bad)])
        assert got == ["hd-plain.sdfrtp_1.n11 Q rise: no number in spice_s"], bad
    r = row()
    del r["edges"]["fall"]
    assert flop_path.misses([r]) == ["hd-plain.sdfrtp_1.n11 Q fall: no figures"]
    assert flop_path.misses([{"name": "x"}]) == ["x Q rise: no figures", "x Q fall: no figures"]
    assert flop_path.misses([row(spice_s=0.0)]) == ["hd-plain.sdfrtp_1.n11 Q rise: launch path deck figure 0.00 ps is not positive"]


# ties and the deck

def test_the_ties_come_from_the_catalogue():
    fk = flop.load_flops()["sdfrtp_1"]
    assert flop_path_map.ties(fk) == {"SCD": 0, "SCE": 0, "RESET_B": 1}
    with pytest.raises(PathError, match="does not follow D alone"):
        flop_path_map.ties(dataclasses.replace(fk, next_state=Function("(D&SCE) | (SCD&!SCE)")))


def test_the_launch_deck_edits(cases):
    text = (cases / "flop_path_deck.sp").read_text()
    ports = ["CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    out = flop_path_sta.launch_deck(text, case_job("x"), True, ports, "deck")
    # D moves halfway between the end of the first clock edge and the start of the second
    switch = (2.417e-10 + 2.158e-9) / 2
    assert f"v1 launch/D 0 pwl(0 0 {switch:.4e} 0 {switch + 0.834e-10:.4e} 1.8)" in out
    assert f"xumber_capture clk capture/D vpwr vgnd vgnd vgnd vgnd vpwr vpwr umber_capture_q {FLOP}" in out
    # one period past the second edge
    assert "tran 2.000e-12 4.1577e-09 0 2.000e-12" in out
    assert (f"meas tran path trig v(clk) val=0.9 rise=1 td={switch:.4e} targ v(capture/D) val=0.9 fall=1 "
            f"td={switch:.4e}") in out
    assert f"targ v(launch/Q) val=0.9 rise=1 td={switch:.4e}" in out
    assert ".print" not in out and ".tran" not in out and "R1 clk capture/CLK 1.000e-02" in out
    fall = flop_path_sta.launch_deck(text.replace("v1 launch/D 0 1.800", "v1 launch/D 0 0.000"), case_job("x"),
                                     False, ports, "deck")
    assert f"v1 launch/D 0 pwl(0 1.8 {switch:.4e} 1.8 {switch + 0.834e-10:.4e} 0)" in fall
    assert "targ v(capture/D) val=0.9 rise=1" in fall and "targ v(launch/Q) val=0.9 fall=1" in fall


@pytest.mark.parametrize("old, new, message", [
    ("v1 launch/D 0 1.800", "v1 launch/D 0 0.000", "launch/D is not held at 1.8 V"),
    ("v1 launch/D 0 1.800", "v1 launch/D 0 x", "launch/D is not held at 1.8 V"),
    ("+2.242e-09 1.800e+00\n+3.158e-09 1.800e+00\n", "", "the clock has 1 rising edges"),
    ("+2.242e-09 1.800e+00", "+2.242e-09 x", "the PWL on clk is garbled"),
    ("v1 clk 0 pwl(", "v1 clock 0 pwl(", "no PWL source on clk"),
    (".tran 1e-13 6.2e-09", "", "no .tran line"),
    (".tran 1e-13 6.2e-09", ".tran 1e-13", "the .tran line is garbled"),
    ("s\\[1\\].st/Y capture/D", "s\\[1\\].st/Y capture/DD", "no node capture/D"),
    ("xstage1 clk", "xcapture clk capture/D\nxstage1 clk", "holds the capture flop already"),
])
def test_a_deck_the_edits_cannot_take_fails_by_name(cases, old, new, message):
    text = (cases / "flop_path_deck.sp").read_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        flop_path_sta.launch_deck(text.replace(old, new), case_job("x"), True, [], "deck")


# yosys and OpenSTA, no ngspice

def tools_or_fail():
    for name in ("yosys", "sta"):
        if not shutil.which(name):
            pytest.fail(f"{name} is not on PATH")


@pytest.mark.parametrize("hidden", ["yosys", "sta"])
def test_a_missing_tool_fails_by_name(monkeypatch, hidden):
    monkeypatch.setattr(shutil, "which", lambda name, *args, **kwargs: None if name == hidden else f"/bin/{name}")
    with pytest.raises(pytest.fail.Exception, match=f"^{hidden} is not on PATH$"):
        tools_or_fail()


def test_the_pipe_is_mapped_and_timed_at_the_tables(cases, tmp_path):
    tools_or_fail()
    lib = cases / "flop_path_pipe.lib"
    files = {}
    for c in (FLOP, INV):
        files[c] = str(tmp_path / f"{c}.sp")
        (tmp_path / f"{c}.sp").write_text(kit.cell_netlist("hd", c))
    job = case_job(lib, files)
    mapped, area = flop_path_map.map_design(tmp_path, job)
    assert instances(mapped.read_text()) == {FLOP: 2, INV: 11}
    assert area == pytest.approx(2 * 31.28 + 11 * 16.2656, rel=1e-6)
    t = flop_path_sta.flop_tables(lib.read_text(), FLOP, str(lib))
    f = flop_path_sta.parse_report(flop_path_sta.run_sta(tmp_path, job, mapped, t.least_load), "case")
    for edge, e in f.items():
        assert e["clk_slew"] == 0.4 and e["capture_clk_slew"] == 0.4 and e["d_slew"] == 0.2 and e["slack"] > 0
        assert e["clk_q"] == pytest.approx(flop_path_sta.delay_at(t.delay[f"cell_{edge}"], 0.4, e["q_load"]), abs=1e-7)
        # OpenSTA takes either template order as the second computation does
        assert e["setup"] == pytest.approx(0.214375, abs=1e-7)
        assert (tmp_path / f"{job.name}.path.{edge}_1.sp").is_file()
    assert f["rise"]["q_load"] == 0.016 and f["fall"]["q_load"] == 0.015
    # hdll's cells are not in the library
    with pytest.raises(PathError, match="(?s)yosys failed.*sky130_fd_sc_hdll__"):
        flop_path_map.map_design(tmp_path, dataclasses.replace(job, library="hdll"))


def test_the_report_section():
    r = {"library": "hd", "netlist": "plain", "edges": {}}
    for edge in ("rise", "fall"):
        r["edges"][edge] = {"clk_slew_s": 3e-11, "q_load_f": 1.644e-14, "clk_q_sta_s": 2.9156e-10,
                            "clk_q_table_s": 2.91559e-10, "clk_q_spice_s": 2.887e-10, "d_slew_s": 5.94e-12,
                            "setup_sta_s": 1.6952e-10, "setup_table_s": 1.6952e-10, "sta_s": 6.12e-10,
                            "spice_s": 5.965e-10, "error_pct": 2.6, "slack_s": 1.2185e-9}
    lines = flop_path.report_lines([r])
    assert lines[0] == "## Flop path"
    assert ("| hd | plain | rise | 30.00 | 16.440 | 291.56 | 291.56 | 288.70 | 5.94 | 169.52 | 169.52 | 612.00 | "
            "596.50 | +2.60% | 1218.5 |") in lines
    # a figure the row lacks is written as none
    del r["edges"]["fall"]["spice_s"]
    assert ("| hd | plain | fall | 30.00 | 16.440 | 291.56 | 291.56 | 288.70 | 5.94 | 169.52 | 169.52 | 612.00 | "
            "none | +2.60% | 1218.5 |") in flop_path.report_lines([r])


# the command

def fake_path(folder, miss):
    r = row(clk_q_sta_s=301e-12) if miss else row()
    return r | {"library": "hd", "netlist": "plain"}


def test_the_command_saves_its_rows_and_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    monkeypatch.setattr(flop_path, "last_build", lambda libraries, netlists: [])
    for miss, rc in ((False, 0), (True, 1)):
        monkeypatch.setattr(flop_path, "flop_path_jobs", lambda targets: [("fake", fake_path, (miss,))])
        assert flop_path.main(["--library", "hd", "--netlist", "plain"]) == rc
        out = capsys.readouterr().out
        assert ("MISS hd-plain.sdfrtp_1.n11 Q rise: clock-to-Q STA 301.000 ps" in out) == bool(rc)
        rows = json.loads((tmp_path / "flop_path" / "rows.json").read_text())["rows"]
        assert len(rows) == 1
    def no_slew(targets):
        raise PathError("no chain slew")

    monkeypatch.setattr(flop_path, "flop_path_jobs", no_slew)
    assert flop_path.main([]) == 1 and "umber_ring.flop_path: no chain slew" in capsys.readouterr().err


# one configuration whole, on the last build

@pytest.mark.built
def test_hd_plain_end_to_end(tmp_path):
    from umber_ring import target
    lib = target.lib_path("hd", "plain", "tt")
    if not lib.is_file():
        pytest.fail(f"{lib} does not exist: run make lib first")
    if FLOP not in lib.read_text():
        pytest.fail(f"{lib} holds no {FLOP}")
    ((name, fn, args),) = flop_path.flop_path_jobs(flop_path.last_build(["hd"], ["plain"]))
    r = fn(tmp_path, *args)
    assert flop_path.misses([r]) == [], r
