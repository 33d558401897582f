import numpy as np
import pytest

from umber_ring import UmberError, capacitance as cap, cells, chains, charge, header, kit, liberty, nldm, sweep, target, tristate, truth
from umber_ring.tristate import TristateError


@pytest.fixture(scope="module")
def einvp():
    return cells.load()["einvp_2"]


def test_einvp_arcs(einvp):
    (arc,) = einvp.arcs()
    assert arc[:2] == ("Z", "A") and dict(arc[2].values) == {"TE": 1} and arc[2].when() == "(TE)"
    got = {(a.timing_type, a.state, a.label()): a.tables() for a in einvp.tristate_arcs()}
    assert got == {
        ("three_state_enable", (("A", 0),), "enable_A-0"): ("cell_rise", "rise_transition"),
        ("three_state_enable", (("A", 1),), "enable_A-1"): ("cell_fall", "fall_transition"),
        # 1 to Z is cell_fall, 0 to Z cell_rise
        ("three_state_disable", (("A", 0),), "disable_A-0"): ("cell_fall",),
        ("three_state_disable", (("A", 1),), "disable_A-1"): ("cell_rise",),
    }
    assert {a.pin_rising for a in einvp.tristate_arcs() if a.timing_type == "three_state_enable"} == {True}
    assert {a.pin_rising for a in einvp.tristate_arcs() if a.timing_type == "three_state_disable"} == {False}
    assert einvp.pin_ties("TE") == {"A": 0}
    assert cells.tie_inverts(einvp)


def test_chain_tie_that_disables_is_refused(cases):
    with pytest.raises(cells.CatalogueError, match="disabled"):
        cells.load(cases / "cells_einvp_off_tie.toml")


def test_logic_rows_float_by_two_pulls(einvp):
    rows = truth.logic_rows(einvp, "Z")
    enabled = [(env, want, pull) for env, want, pull in rows if "pull" not in env]
    floating = [(env, want, pull) for env, want, pull in rows if "pull" in env]
    # TE=1: Z = !A against a pull to the other rail; TE=0: Z follows a pull to each rail
    assert enabled == [({"A": 0, "TE": 1}, 1, 0), ({"A": 1, "TE": 1}, 0, 1)]
    assert sorted((env["A"], want, pull) for env, want, pull in floating) == [(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)]


C_Z = 0.0028   # pF


@pytest.mark.parametrize("first, moved", [(0.0028001, False), (0.0028, True), (0.0025, True)])
def test_adjust_loads_just_past_c_z(first, moved):
    got, moves, dropped = nldm.adjust_loads([first, 0.004, 0.1], C_Z)
    assert bool(moves) is moved and dropped == []
    assert got[0] == (pytest.approx(0.0033) if moved else first)
    assert got[1:] == [0.004, 0.1]


def test_adjust_loads_moves_the_first_and_drops_the_rest():
    # C_Z lies above two index values (2.0 and 2.5 fF): the first moves to 3.3 fF, the second is dropped
    assert nldm.adjust_loads([0.002, 0.0025, 0.004, 0.1], C_Z) == ([0.0033, 0.004, 0.1], [(0.002, 0.0033)], [0.0025])
    # and above three, in the hd extracted case's form: 2.937, 3.709 and 3.9 fF below C_Z 3.93 fF
    got, moves, dropped = nldm.adjust_loads([0.0029373, 0.0037093, 0.0039, 0.005673, 0.1379], 0.00393)
    assert got == [0.00443, 0.005673, 0.1379] and moves == [(0.0029373, 0.00443)] and dropped == [0.0037093, 0.0039]
    assert all(a < b for a, b in zip(got, got[1:]))
    # 3.0 fF lies above C_Z but below C_Z + 0.5 fF: it stays, before the moved column in order
    assert nldm.adjust_loads([0.002, 0.003, 0.1], C_Z) == ([0.003, 0.0033, 0.1], [(0.002, 0.0033)], [])


def test_load_moves_text():
    assert tristate.load_moves([(0.0029373, 0.00443)], [0.0037093]) == "0.0029373 moved to 0.00443; 0.0037093 dropped"
    assert tristate.load_moves([(0.003064, 0.003615)], []) == "0.003064 moved to 0.003615"


def _sweep(hdr, c_pin, **kw):
    c = kit.corner("tt")
    return sweep.Sweep(name="t", cell="sky130_fd_sc_hd__einvp_2", output="Z", related="A", sense="negative_unate",
                      sides={"TE": 1}, ports=["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], netlist_file="x.sp",
                      netlist="plain", corner="tt", process=c.process, vdd=c.vdd, temp=c.temp, models="m",
                      c_max=0.14e-12, t_max_slew=1.5, c_pin=c_pin, **kw)


def test_deck_load_is_index_less_c_z(hd_tt):
    sw = _sweep(hd_tt, 2.8e-15)
    # index_2 is total net capacitance in pF: 2.9373 fF less 2.8 fF, 137.945 fF less 2.8 fF
    assert sweep.deck_load(sw, hd_tt, 0.0029373) == pytest.approx(0.1373e-15, rel=1e-9, abs=0)
    assert sweep.deck_load(sw, hd_tt, 0.137945) == pytest.approx(135.145e-15, rel=1e-9, abs=0)
    with pytest.raises(UmberError, match="not above"):
        sweep.deck_load(sw, hd_tt, 0.0028)
    block = sweep.point_block(sw, hd_tt, "p0r", 0.1224740, 0.0029373, True, False)
    assert "alter cload = 1.373000e-16" in block


def test_enable_starts_at_the_other_rail_and_disable_holds(hd_tt):
    rise = _sweep(hd_tt, 2.8e-15, timing_type="three_state_enable", edges=((True, True),), start=0.0)
    fall = _sweep(hd_tt, 2.8e-15, timing_type="three_state_enable", edges=((True, False),), start=1.8)
    assert "BPULL out 0 i=v(pullg)*(v(out)-0)" in sweep.output_lines(rise)
    assert "BPULL out 0 i=v(pullg)*(v(out)-1.8)" in sweep.output_lines(fall)
    # the edge starts after the pull has let go
    assert sweep.edge_start(rise) == sweep.T0 + sweep.HOLD > sweep.HOLD + 10e-12
    held = _sweep(hd_tt, 2.8e-15, timing_type="three_state_disable", edges=((False, True),),
                  hold=tristate.hold_level(1.8, True))
    assert "VHOLD out 0 1.62" in sweep.output_lines(held)
    assert held.tables() == ("cell_fall",) and rise.tables() == ("cell_rise", "rise_transition")


def test_make_sweeps_needs_c_z(einvp, hd_tt):
    t = target.Target("hd", "plain", "tt", hd_tt, {"einvp_2": einvp})
    cell = "sky130_fd_sc_hd__einvp_2"
    t.ports[cell] = ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]
    t.netlists[cell] = "x.sp"
    t.grids[cell] = header.cell_grids(hd_tt.text, cell)
    with pytest.raises(UmberError, match="without its measured capacitance"):
        nldm.make_sweeps(t)
    sweeps = nldm.make_sweeps(t, {(cell, "Z"): 3.2e-15})
    assert len(sweeps) == 5 and {s.sweep.c_pin for s in sweeps} == {3.2e-15}
    # hd's first index_2, 2.9373 fF, is not above 3.2 fF: it moves to 3.7 fF in every table
    assert {s.tables[n].index_2[0] for s in sweeps for n in s.tables} == {0.0037}


@pytest.mark.parametrize("library, want", [
    ("hd", {"VPWR": ("a_27_47#", "a_215_309#"), "VGND": ("TE", "a_204_47#")}),
    ("hdll", {"VPWR": ("TEB", "sndTEB"), "VGND": ("TE", "sndA")}),
])
def test_enable_gates_of_the_kit_netlists(library, want):
    text = kit.cell_netlist(library, kit.cell_name(library, "einvp_2"))
    assert tristate.enable_gates(text, "Z", ["A"]) == want


def test_enable_gates_ambiguous_fails(cases):
    with pytest.raises(TristateError, match="VPWR half of Z: 2 enable devices"):
        tristate.enable_gates((cases / "einvp_two_enables.sp").read_text(), "Z", ["A"])


def test_enable_gates_no_devices_fails():
    with pytest.raises(TristateError, match="no MOS"):
        tristate.enable_gates(".subckt x A Z\nR1 A Z 1k\n.ends x\n", "Z", ["A"])


def test_probe_node():
    assert tristate.probe_node("TE", ["A", "TE", "Z"], {"TE": "in"}) == "v(in)"
    assert tristate.probe_node("a_27_47#", ["A", "TE", "Z"], {"TE": "in"}) == "v(xdut.a_27_47#)"


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_at_share_by_hand(sign):
    # current 100 uA falling by 20 uA a step as the gate goes 0, 0.2, ...: 10 uA lies halfway
    # between 20 uA (gate 0.8 V) and 0 (gate 1.0 V), so 0.9 V
    gate = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2])
    current = sign * np.array([100, 80, 60, 40, 20, 0, 0]) * 1e-6
    v, i0 = tristate.gate_at_share(current, gate)
    assert v == pytest.approx(0.9) and i0 == pytest.approx(sign * 1e-4)


def test_gate_at_share_fails():
    with pytest.raises(TristateError, match="less than"):
        tristate.gate_at_share(np.array([5e-7, 1e-8]), np.array([0.0, 1.0]))
    with pytest.raises(TristateError, match="never falls"):
        tristate.gate_at_share(np.array([1e-4, 5e-5, 2e-5]), np.array([0.0, 0.5, 1.0]))


def test_first_crossing_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, -1.0, 0.0])
    assert tristate.first_crossing(t, v, 0.5, 0.0) == pytest.approx(0.5)       # rising from below
    assert tristate.first_crossing(t, v, 0.5, 1.0) == pytest.approx(1.5)       # falling from above
    assert tristate.first_crossing(t, v, -0.5, 2.0) == pytest.approx(2.5)
    with pytest.raises(TristateError, match="never reaches"):
        tristate.first_crossing(t, v, 2.0, 0.0)


@pytest.mark.parametrize("table, route, ok", [
    (125.1, 100.0, False), (124.9, 100.0, True),     # 25% of 100 ps
    (74.9, 100.0, False), (75.1, 100.0, True),
    (7.1, 5.0, False), (6.9, 5.0, True),             # 25% of 5 ps is 1.25 ps: 2 ps governs
    (2.9, 5.0, False), (3.1, 5.0, True),
])
def test_route_agrees_just_past(table, route, ok):
    assert tristate.route_agrees(table, route) is ok


def test_read_columns_garbled_or_missing(cases, tmp_path):
    with pytest.raises(TristateError, match="wrdata_dc_garbled.txt"):
        tristate.read_columns(cases / "wrdata_dc_garbled.txt", ["i(vhold)"])
    with pytest.raises(TristateError, match="not found|No such"):
        tristate.read_columns(tmp_path / "none.txt", ["i(vhold)"])
    ok = tmp_path / "ok.txt"
    ok.write_text("v-sweep i(vhold) v(in)\n1.8 4e-05 1.8\n1.7 3e-05 1.7\n")
    assert tristate.read_columns(ok, ["v(in)"])["v(in)"].tolist() == [1.8, 1.7]
    with pytest.raises(TristateError, match="v\\(out\\) not written"):
        tristate.read_columns(ok, ["v(out)"])


@pytest.mark.parametrize("order", [1, -1])
def test_written_floating_is_the_larger_state(order):
    states = [("Z@A=0", {"rise": 2.86e-15, "fall": 2.75e-15}), ("Z@A=1", {"rise": 2.42e-15, "fall": 2.52e-15})]
    caps = dict(states[::order]) | {"A": {"rise": 9e-15, "fall": 9e-15}}
    name, c = cap.written_floating(caps, "Z")
    assert name == "Z@A=0" and c == pytest.approx(2.805e-15, rel=1e-9, abs=0)
    assert cap.written_floating({"A": {"rise": 1e-15, "fall": 1e-15}}, "Z") is None


def _lib(tmp_path, hdr, z_ff):
    tab = liberty.TableData([0.01, 0.1], [0.003, 0.01], [[0.01, 0.02], [0.03, 0.04]])
    g = liberty.TimingGroup("A", "negative_unate", "(TE)", "TE==1'b1",
                            {n: tab for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})
    dis = liberty.TimingGroup("TE", "negative_unate", None, None,
                              {"cell_rise": tab, "cell_fall": tab, "rise_transition": liberty.SCALAR_ZERO,
                               "fall_transition": liberty.SCALAR_ZERO}, "three_state_disable")
    cell = liberty.Cell("sky130_fd_sc_hd__einvp_2", 8.7584,
                        [liberty.InputPin("A", 0.0038, 0.0032, 1.5), liberty.InputPin("TE", 0.0029, 0.0027, 1.5)],
                        [liberty.OutputPin("Z", "(!A)", 0.0072, 1.5, [g, dis], three_state="(!TE)",
                                           capacitance=z_ff / 1000)])
    p = tmp_path / "z.lib"
    liberty.write(p, liberty.render(hdr, "t", "test", [cell]))
    return p


DIRECT = {"sky130_fd_sc_hd__einvp_2": {
    "A": {"rise": 3.8e-15, "fall": 3.2e-15}, "TE": {"rise": 2.9e-15, "fall": 2.7e-15},
    "Z@A=0": {"rise": 2.9e-15, "fall": 2.7e-15}, "Z@A=1": {"rise": 2.4e-15, "fall": 2.5e-15}}}


@pytest.mark.parametrize("z_ff, misses", [(2.8839, 0), (2.7161, 0), (2.8841, 1), (2.7159, 1), (2.45, 1)])
def test_capacitance_gate_on_z_just_past(tmp_path, hd_tt, z_ff, misses):
    # the direct run's larger state is A=0, mean 2.8 fF; 3% of it, 0.084 fF, is above 0.05 fF
    p = _lib(tmp_path, hd_tt, z_ff)
    t = target.Target("hd", "plain", "tt", hd_tt, {})
    lines, m = cap.capacitance_gate(t, p, DIRECT, DIRECT)
    assert len(m) == misses, m
    assert sum("Z@" in l for l in lines) == 4


def test_capacitance_gate_on_z_charges(tmp_path, hd_tt):
    caps = {c: dict(p) for c, p in DIRECT.items()}
    caps["sky130_fd_sc_hd__einvp_2"]["Z@A=1"] = {"rise": -30e-15, "fall": 60e-15}   # the driver on, say
    lines, m = cap.capacitance_gate(target.Target("hd", "plain", "tt", hd_tt, {}), _lib(tmp_path, hd_tt, 2.8), DIRECT, caps)
    assert len(m) == 2 and all("Z@A=1" in x for x in m)


def test_written_z_without_capacitance_fails(tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text('library (x) { cell (c) { pin (Z) { direction : output; three_state : "(!TE)"; } } }\n')
    with pytest.raises(UmberError, match="lacks capacitance"):
        cap.read_written_caps(p)


def _einvp_results(last_loads=(0.14, 0.13)):
    def tab(last):
        return {"index_1": [0.01, 1.5], "index_2": [0.0037, last], "values": [[0.01, 0.02], [0.03, 0.04]],
                "insertions": [0, 0]}
    def sweep(pin, ttype, sense, side, names, last):
        return {"cell": "sky130_fd_sc_hd__einvp_2", "output": "Z", "related_pin": pin, "timing_type": ttype,
                "sense": sense, "side": side, "rounds": 1, "tables": {n: tab(last) for n in names}}
    return {"sweeps": [
        sweep("A", "combinational", "negative_unate", {"TE": 1}, nldm.TABLES, last_loads[0]),
        sweep("TE", "three_state_enable", "positive_unate", {"A": 0}, ("cell_rise", "rise_transition"), last_loads[1]),
        sweep("TE", "three_state_enable", "positive_unate", {"A": 1}, ("cell_fall", "fall_transition"), last_loads[0]),
        sweep("TE", "three_state_disable", "negative_unate", {"A": 0}, ("cell_fall",), last_loads[0]),
        sweep("TE", "three_state_disable", "negative_unate", {"A": 1}, ("cell_rise",), last_loads[0])],
        "capacitance_f": {"sky130_fd_sc_hd__einvp_2": {
            "A": {"rise": 3.8e-15, "fall": 3.2e-15}, "TE": {"rise": 2.9e-15, "fall": 2.7e-15},
            "Z@A=0": {"rise": 2.9e-15, "fall": 2.7e-15}, "Z@A=1": {"rise": 2.4e-15, "fall": 2.5e-15}}}}


@pytest.mark.parametrize("last_loads", [(0.14, 0.13), (0.13, 0.14)])
def test_z_pin_from_results(einvp, hd_tt, last_loads):
    t = target.Target("hd", "plain", "tt", hd_tt, {"einvp_2": einvp})
    (cell,) = liberty.cells_from_results(t, _einvp_results(last_loads))
    (z,) = cell.outputs
    assert z.three_state == "(!TE)" and z.capacitance == pytest.approx(0.0028)
    # the least last index_2 less Z's own capacitance
    assert z.max_capacitance == pytest.approx(0.13 - 0.0028)
    kinds = [(g.timing_type, g.related_pin, g.when) for g in z.timing]
    assert kinds == [("combinational", "A", "(TE)"), ("three_state_enable", "TE", None), ("three_state_disable", "TE", None)]
    enable, disable = z.timing[1], z.timing[2]
    assert set(enable.tables) == set(nldm.TABLES) and enable.timing_sense == "positive_unate"
    assert disable.tables["rise_transition"].index_1 == [] and disable.tables["fall_transition"].values == [[0.0]]
    assert disable.timing_sense == "negative_unate"


def test_results_with_a_table_twice_fail(einvp, hd_tt):
    data = _einvp_results()
    data["sweeps"][2]["tables"]["cell_rise"] = data["sweeps"][1]["tables"]["cell_rise"]
    with pytest.raises(UmberError, match="three_state_enable has \\['cell_rise'\\] twice"):
        liberty.cells_from_results(target.Target("hd", "plain", "tt", hd_tt, {"einvp_2": einvp}), data)


def test_written_three_state_pin_round_trip(tmp_path, hd_tt):
    from liberty.parser import parse_liberty
    lib = parse_liberty(_lib(tmp_path, hd_tt, 2.8).read_text())
    (z,) = [p for p in lib.get_groups("cell")[0].get_groups("pin") if str(p.args[0]).strip('"') == "Z"]
    assert str(z.get("three_state")).strip('"') == "(!TE)" and float(z.get("capacitance")) == pytest.approx(0.0028)
    (dis,) = [t for t in z.get_groups("timing") if str(t.get("timing_type")) == "three_state_disable"]
    assert str(dis.get_group("rise_transition").args[0]).strip('"') == "scalar"


def test_gate_at_share_in_the_last_interval():
    # the current reaches 10% of 50 uA (5 uA) only between the last two samples: 10 uA at 1.0 V
    # and 0 at 1.5 V, so halfway, 1.25 V
    v, _ = tristate.gate_at_share(np.array([50, 40, 30, 10, 0]) * 1e-6, np.array([0.0, 0.3, 0.7, 1.0, 1.5]))
    assert v == pytest.approx(1.25)
    t = np.array([0.0, 1.0, 2.0, 4.0])
    assert tristate.first_crossing(t, np.array([0.0, 0.1, 0.2, 1.0]), 0.6, 0.0) == pytest.approx(3.0)


def test_exclusions(tmp_path):
    p = tmp_path / "exclude.toml"
    p.write_text('[[exclude]]\nconfiguration = "hd-extracted"\ncell = "einvp_2"\nmeasured = "median 11.6%"\n')
    assert target.exclusions(p) == {"hd-extracted": {"einvp_2": "median 11.6%"}}
    assert target.left_arcs(p) == {}
    assert target.exclusions(tmp_path / "none.toml") == {}
    for bad in ('[[exclude]]\nconfiguration = "hd-extracted"\ncell = "einvp_2"\n',
                '[[exclude]]\nconfiguration = "hd-extracted"\ncell = "einvp_2"\nmeasured = " "\n', "[[exclude\n",
                '[[exclude]]\nconfiguration = "hd-extracted"\ncell = "einvp_2"\ntiming_type = "disable"\nmeasured = "x"\n'):
        p.write_text(bad)
        with pytest.raises(UmberError, match="exclude.toml"):
            target.exclusions(p)


def test_a_timing_type_left_out(tmp_path):
    p = tmp_path / "exclude.toml"
    p.write_text('[[exclude]]\nconfiguration = "hd-extracted"\ncell = "einvp_2"\n'
                 'timing_type = "three_state_disable"\nmeasured = "+2.13 ps"\n')
    assert target.exclusions(p) == {}
    assert target.left_arcs(p) == {"hd-extracted": {"einvp_2": {"three_state_disable"}}}


def test_the_written_build_skips_what_is_left_out_and_the_excluded_build_holds_it(monkeypatch, tmp_path, hd_tt):
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    monkeypatch.setattr(target, "left_out", lambda path=None: [
        target.LeftOut("hd-plain", "einvp_2", "three_state_disable", "+2.13 ps")])
    written, excluded = target.make_targets(["hd"], ["plain"], ["tt"], ["einvp_2", "inv_8"])
    assert written.skip == {"einvp_2": {"three_state_disable"}} and set(written.kinds) == {"einvp_2", "inv_8"}
    assert excluded.written is written and set(excluded.kinds) == {"einvp_2"} and excluded.skip == {}
    assert excluded.tag == "hd-plain-tt-excluded" and written.tag == "hd-plain-tt"
    assert target.results_path(excluded).parent.name == "excluded"
    ttypes = lambda t: {s.sweep.timing_type for s in nldm.make_sweeps(t, {("sky130_fd_sc_hd__einvp_2", "Z"): 2.8e-15})}
    assert ttypes(written) == {"combinational", "three_state_enable"}
    assert ttypes(excluded) == {"combinational", "three_state_enable", "three_state_disable"}
    assert target.make_targets(["hd"], ["plain"], ["tt"], ["einvp_2"], every_part=True)[0].skip == {}


def test_gate_at_share_just_past_the_least_current():
    gate = np.array([0.0, 1.0])
    with pytest.raises(TristateError, match="less than"):
        tristate.gate_at_share(np.array([0.99e-6, 0.0]), gate)
    assert tristate.gate_at_share(np.array([1.01e-6, 0.0]), gate)[0] == pytest.approx(0.9)


@pytest.mark.parametrize("new, joins", [(0.05 * (1 + 0.99e-8), False), (0.05 * (1 + 1.01e-8), True), (0.07, True)])
def test_merge_index_just_past(new, joins):
    got = nldm.merge_index([0.01, 0.05, 0.2], [new])
    assert (len(got) == 4) is joins and got == sorted(got)


def _chain_target(einvp, hd_tt):
    from umber_ring import cells as cl
    return target.Target("hd", "plain", "tt", hd_tt, {"inv_8": cl.load()["inv_8"], "einvp_2": einvp})


def test_operating_points_by_hand(einvp, hd_tt):
    # loads: the chain pin's capacitance of each edge, plus a three-state output's own; pF
    t = _chain_target(einvp, hd_tt)
    caps = {"sky130_fd_sc_hd__inv_8": {"A": {"rise": 15.2e-15, "fall": 13.5e-15}},
            "sky130_fd_sc_hd__einvp_2": {"A": {"rise": 3.8e-15, "fall": 3.2e-15}}}
    slews = {"sky130_fd_sc_hd__inv_8": {"rise": 0.028, "fall": 0.014},
             "sky130_fd_sc_hd__einvp_2": {"rise": 0.064, "fall": 0.026}}
    got = nldm.operating_points(t, slews, caps, {("sky130_fd_sc_hd__einvp_2", "Z"): 2.8e-15})
    assert got["sky130_fd_sc_hd__inv_8"] == ([0.014, 0.028], [0.0135, 0.0152])
    assert got["sky130_fd_sc_hd__einvp_2"] == ([0.026, 0.064], [0.006, 0.0066])


def test_chain_slews_in_library_units(einvp, hd_tt):
    t = _chain_target(einvp, hd_tt)
    res = {("chain", t.tag, k, 1): {"slew_s": {"rise": 27.947e-12, "fall": 14.286e-12}} for k in t.kinds}
    got = chains.chain_slews(t, res)
    assert got["sky130_fd_sc_hd__inv_8"] == {"rise": 0.027947, "fall": 0.014286}


def test_route_results_split_per_target(hd_tt):
    a = target.Target("hd", "plain", "tt", hd_tt, {})
    b = target.Target("hd", "extracted", "tt", hd_tt, {})
    c = target.Target("hdll", "plain", "tt", hd_tt, {})
    routes = {a.tag: ["r1", "r2"], b.tag: [], c.tag: ["r3"]}
    got = tristate.split_results([a, b, c], routes, [1, 2, 3])
    assert got == {a.tag: [1, 2], b.tag: [], c.tag: [3]}


@pytest.mark.parametrize("order", [0, 1])
def test_last_crossing(order):
    # a current that falls through 0.1 at 1.5, rises through it at 2.5 and falls through it again
    # at 4.5, where the first crossing would end the delay three samples early
    t = np.arange(6.0)
    v = np.array([1.0, 0.6, -0.4, 0.6, 0.6, -0.4])
    if order:       # the same crossings met from the other side
        v = 0.2 - v
    assert tristate.first_crossing(t, v, 0.1, 0.0) == pytest.approx(1.5)
    assert tristate.last_crossing(t, v, 0.1, 0.0) == pytest.approx(4.5)
    assert tristate.last_crossing(t[:4], v[:4], 0.1, 0.0) == pytest.approx(2.5)
    with pytest.raises(TristateError, match="never crosses"):
        tristate.last_crossing(t, v, 5.0, 0.0)


def test_disable_current_crossings():
    from umber_ring import disable_current
    t = np.arange(7.0)
    v = np.array([1.0, 0.6, -0.4, 0.1, 0.6, -0.4, -0.5])   # touching the level at 3 is no crossing
    assert disable_current.crossings(t, v, 0.1, 0.0) == 3
    assert disable_current.crossings(t, v, 0.1, 2.0) == 2
    assert disable_current.crossings(t, v, 5.0, 0.0) == 0
