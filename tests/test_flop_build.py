from pathlib import Path
from types import SimpleNamespace

import pytest

from umber_ring import flop, flop_build, flop_cap, flop_deck, flop_liberty, flop_report, flop_scenarios, flop_second, flop_sweep, header
from umber_ring.flop_liberty import lookup

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def sdfrtp():
    return flop.load_flops(CASES / "flop_sdfrtp.toml")["sdfrtp_1"]


def axes_hdr():
    return SimpleNamespace(text=(CASES / "constraint_axes.lib").read_text(), time_scale=lambda: 1e-9)


def row(levels, template, values, table="rise_constraint", kind="setup", pin="D"):
    """values: {(related, constrained): ns}"""
    return {"cell": "ff_axes", "scenario": f"{kind}.{pin}.{levels}", "kind": kind, "pin": pin, "related_pin": "CLK",
            "timing_type": f"{kind}_rising", "table": table, "levels": levels, "template": template,
            "points": [{"related_slew": r, "constrained_slew": c, "value_s": v * 1e-9, "kit_s": 1e-10}
                       for (r, c), v in values.items()]}


def grid(rel, con, f):
    return {(r, c): f(r, c) for r in rel for c in con}


def test_a_table_follows_its_template_and_takes_the_larger_state():
    # rev_3_2 puts the constrained pin's transition first; every corner differs
    f = lambda r, c: 0.1 + r + 10 * c
    a = row({"SCD": 0}, "rev_3_2", grid((0.01, 0.5), (0.02, 0.4, 1.5), f))
    b = row({"SCD": 1}, "rev_3_2", grid((0.01, 0.5), (0.02, 0.4, 1.5), lambda r, c: f(r, c) + (1 if r == 0.5 else -1)))
    for order in ((a, b), (b, a)):
        (g,) = flop_liberty.flop_constraint_groups({"kind": "x", "constraints": list(order)}, axes_hdr())["D"]
        t = g.tables["rise_constraint"]
        assert t.variables == (header.CONSTRAINED, header.RELATED)
        assert t.index_1 == [0.02, 0.4, 1.5] and t.index_2 == [0.01, 0.5]
        # index_1 is the constrained pin's transition: at (constrained 1.5, related 0.5) the second
        # state's value, at (constrained 0.02, related 0.01) the first's
        assert t.values[2][1] == pytest.approx(f(0.5, 1.5) + 1)
        assert t.values[0][0] == pytest.approx(f(0.01, 0.02))
        assert lookup(t, 0.5, 1.5) == pytest.approx(f(0.5, 1.5) + 1)


def test_a_pulse_width_table_has_one_axis():
    r = row({}, "width_2", {(0.01, None): 0.07, (0.5, None): 0.83}, kind="pulse", pin="CLK")
    r["timing_type"] = "min_pulse_width"
    (g,) = flop_liberty.flop_constraint_groups({"kind": "x", "constraints": [r]}, axes_hdr())["CLK"]
    t = g.tables["rise_constraint"]
    assert t.index_2 is None and t.index_1 == [0.01, 0.5] and t.values == pytest.approx([0.07, 0.83])


def test_an_unknown_template_fails_by_name():
    r = row({}, "nokit_3_3", {(0.01, 0.02): 0.1})
    with pytest.raises(Exception, match="template nokit_3_3 not in the header"):
        flop_liberty.flop_constraint_groups({"kind": "x", "constraints": [r]}, axes_hdr())


def second(at, short, value=100e-12):
    return {"tag": "hd-plain-tt", "cell": "c", "scenario": "setup.D", "related_slew": 0.5, "constrained_slew": 0.5,
            "value_s": value, "at_s": value, "short_s": value - 0.3 * abs(value), "at_ok": at, "short_ok": short}


def test_the_second_run_judges_both_ends():
    assert flop_second.second_misses([second(1, 0)]) == []
    (m,) = flop_second.second_misses([second(0, 0)])
    assert "fails at the written 100.00 ps" in m
    (m,) = flop_second.second_misses([second(1, 1)])
    assert "still passes 30% short of the written value, at 70.00 ps" in m
    r = second(1, 0)
    del r["short_ok"]
    (m,) = flop_second.second_misses([r])
    assert "printed no judgement" in m


def test_the_short_separation_is_mirrored_for_a_negative_value():
    # 30% less separation: 100 ps to 70 ps, -200 ps to -260 ps
    assert second(1, 0, 100e-12)["short_s"] == pytest.approx(70e-12)
    assert second(1, 0, -200e-12)["short_s"] == pytest.approx(-260e-12)
    assert flop_second.SHORT == 0.3


def test_the_second_point():
    pts = [{"k": k} for k in range(9)]
    assert flop_second.second_point({"kind": "setup", "points": pts}) == {"k": 4}
    assert flop_second.second_point({"kind": "pulse", "points": pts[:3]}) == {"k": 0}


def clear_arc(high, delays):
    return {"timing_type": "clear", "related": "RESET_B", "clock_high": high, "tables": ["cell_fall", "fall_transition"],
            "index_1": [0.01, 0.5], "index_2": [0.001, 0.01],
            "points": [{"delay": d, "transition": d / 2, "kit_delay": 0.2, "kit_transition": 0.1} for d in delays]}


@pytest.mark.parametrize("first_high", [False, True])
def test_the_clear_tables_take_the_slower_clock_level_in_either_order(first_high):
    low, high = clear_arc(False, [0.10, 0.30, 0.20, 0.40]), clear_arc(True, [0.15, 0.25, 0.35, 0.05])
    arcs = [high, low] if first_high else [low, high]
    tabs = flop_liberty.flop_clear_tables(arcs)
    _, picks, _ = flop_report.clear_merged(arcs)
    assert tabs["cell_fall"].values == [[0.15, 0.30], [0.35, 0.40]]
    assert tabs["fall_transition"].values == [[0.075, 0.15], [0.175, 0.20]]
    assert picks == [["clk_high", "clk_low"], ["clk_high", "clk_low"]]


def test_the_kit_median_against_a_hand_count():
    edge = {"timing_type": "rising_edge", "related": "CLK", "clock_high": False, "tables": ["cell_rise", "rise_transition"],
            "index_1": [0.01], "index_2": [0.001, 0.01],
            "points": [{"delay": 0.22, "transition": 0.12, "kit_delay": 0.2, "kit_transition": 0.1},
                       {"delay": 0.19, "transition": 0.1, "kit_delay": 0.2, "kit_transition": 0.1}]}
    low, high = clear_arc(False, [0.10, 0.30]), clear_arc(True, [0.15, 0.25])
    for a in (low, high):
        a["index_1"] = [0.01]
    # rising: +10, +20, -5, 0; clear (0.15, 0.30 against 0.2; 0.075, 0.15 against 0.1): -25, +50,
    # -25, +50; |errors| 10 20 5 0 25 50 25 50, median 22.5
    med, n = flop_report.kit_median([edge, low, high])
    assert n == 8 and med == pytest.approx(22.5)
    with pytest.raises(Exception, match="no delay arc"):
        flop_report.kit_median([])


def test_the_probes_of_sdfrtp_1(sdfrtp):
    got = {(p.label(), p.rest, p.q): dict(p.levels) for p in flop_cap.probes(sdfrtp)}
    assert got[("CLK", 0, 0)] == {"D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0}
    assert got[("SCD", 0, 0)] == {"CLK": 0, "D": 0, "RESET_B": 1, "SCE": 1}
    assert got[("RESET_B", 1, 0)] == {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0}
    # the Miller runs: the clock captures D = 1 over a stored 0, clear takes a stored 1
    assert got[("CLK@Q", 0, 0)] == {"D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}
    assert got[("RESET_B@Q", 1, 1)] == {"CLK": 0, "D": 1, "SCD": 0, "SCE": 0}
    assert len(got) == 7


def test_the_charge_signs_by_hand():
    # 1.8 fC into the pin on the way up and 1.8 fC out on the way down is 1 fF each way
    up = flop_cap.Probe("D", 0, (), 0)
    assert flop_cap.swing_charges(1.8e-15, -1.8e-15, up, 1.8) == pytest.approx({"rise": 1e-15, "fall": 1e-15})
    # a pin resting high falls first
    down = flop_cap.Probe("RESET_B", 1, (), 0)
    assert flop_cap.swing_charges(-3.6e-15, 1.8e-15, down, 1.8) == pytest.approx({"fall": 2e-15, "rise": 1e-15})


def test_a_held_q_that_moves_fails(sdfrtp):
    pr = flop_cap.Probe("D", 0, (), 0)
    flop_cap.check_q({"qlo": 0.0, "qhi": 0.17, "q0": 0.0, "q1": 0.0}, pr, 1.8, "x")
    with pytest.raises(flop_cap.FlopCapError, match="x: Q moves 0.190 V while held"):
        flop_cap.check_q({"qlo": 0.0, "qhi": 0.19, "q0": 0.0, "q1": 0.0}, pr, 1.8, "x")
    sw = flop_cap.Probe("CLK", 0, (), 0, True)
    with pytest.raises(flop_cap.FlopCapError, match="the first should have moved it"):
        flop_cap.check_q({"qlo": 0.0, "qhi": 0.2, "q0": 0.0, "q1": 0.2}, sw, 1.8, "x")


def test_the_pulse_widths_of_sdfrtp_1(sdfrtp):
    got = [(s.label(), s.table, s.related, s.q_from, s.q_to) for s in flop_scenarios.pulses(sdfrtp)]
    assert got == [("pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0", "rise_constraint", "CLK", 0, 1),
                   ("pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0", "fall_constraint", "CLK", 0, 1),
                   ("pulse.RESET_B.fall.D-1_SCD-0_SCE-0", "fall_constraint", "RESET_B", 1, 0),
                   ("pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1", "fall_constraint", "RESET_B", 1, 0),
                   ("pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1", "fall_constraint", "RESET_B", 1, 0)]


def test_the_narrowest_pulse_by_hand(hdll_tt):
    # hdll's straight ramp: 0.5 ns between the 20% and 80% thresholds times the derate, so the full
    # ramp is 0.5 * derate / 0.6 and each 50% threshold lies halfway: the edges meet at one ramp
    f = hdll_tt.floats
    full = 0.5e-9 * hdll_tt.derate / ((f["slew_upper_threshold_pct_rise"] - f["slew_lower_threshold_pct_rise"]) / 100)
    assert flop_deck.least_width(hdll_tt, 0.5, True) == pytest.approx(full, rel=1e-6)
    assert flop_deck.least_width(hdll_tt, 0.5, False) == pytest.approx(full, rel=1e-6)


def test_the_flop_capacitance_gate_just_past_its_bound(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) { cell ("f") { pin ("D") { direction : "input"; rise_capacitance : 0.00103; '
                   'fall_capacitance : 0.00097; } } }\n')
    t = SimpleNamespace(tag="hd-plain-tt", hdr=SimpleNamespace(cap_scale=lambda: 1e-12))
    # 3% of 2 fF is 0.06 fF; written 1.03 and 0.97 fF against direct runs of 1.0 fF pass
    fl = {"f": {"direct": {"D": {"rise": 1.0e-15, "fall": 1.0e-15}}, "charges": {}}}
    lines, misses = flop_build.capacitance_misses(t, lib, fl)
    assert misses == [] and len(lines) == 2
    # 0.97 against 1.03 fF: 0.06 fF apart, past 3% of 1.03 (0.0309) and past 0.05 fF
    fl = {"f": {"direct": {"D": {"rise": 1.0e-15, "fall": 1.03e-15}}, "charges": {}}}
    _, misses = flop_build.capacitance_misses(t, lib, fl)
    assert misses == ["hd-plain-tt f/D fall_capacitance: characterised 0.9700 fF, direct run 1.0300 fF"]
    fl = {"f": {"direct": {"SCE": {"rise": 1e-15}, "CLK@Q": {"rise": 1e-15}}, "charges": {}}}
    _, misses = flop_build.capacitance_misses(t, lib, fl)
    assert misses == ["hd-plain-tt f/CLK@Q: no characterised charge", "hd-plain-tt f/SCE: not in the written Liberty"]


def test_the_kit_median_bound_just_past(tmp_path):
    edge = {"timing_type": "rising_edge", "related": "CLK", "clock_high": False, "tables": ["cell_rise", "rise_transition"],
            "index_1": [0.01], "index_2": [0.001],
            "points": [{"delay": 0.2 * (1 + p / 100), "transition": 0.1 * (1 + p / 100), "kit_delay": 0.2,
                        "kit_transition": 0.1} for p in (24.9,)]}
    t = SimpleNamespace(tag="hd-plain-tt", library="hd", netlist="plain")
    # a constraint table is compared in the report, never counted in the kit median
    setup = [{"cell": "f", "pin": "D", "timing_type": "setup_rising", "table": "rise_constraint", "levels": {},
              "points": [{"related_slew": 0.01, "constrained_slew": 0.01, "value_s": 2e-10, "kit_s": 1e-10}]}]
    assert flop_build.median_misses(t, {"f": {"arcs": [edge], "constraints": setup}}, 25.0) == []
    edge["points"][0] |= {"delay": 0.2 * 1.251, "transition": 0.1 * 1.251}
    (m,) = flop_build.median_misses(t, {"f": {"arcs": [edge], "constraints": setup}}, 25.0)
    assert "kit median of its delays and transitions 25.10% over 2 entries, past 25%" in m
    assert flop_build.median_bound(t) == 25.0
    with pytest.raises(flop_build.FlopBuildError, match="nokit-plain.limits.toml"):
        flop_build.median_bound(SimpleNamespace(library="nokit", netlist="plain"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_kit_tables_take_the_largest_when_group_at_each_point_in_either_order(order):
    from umber_ring import flop_arcs
    text = (CASES / "flop_when.lib").read_text()
    groups = text.split("@GROUP@")
    body = groups[0] + "".join(groups[1 + i] for i in order) + groups[3]
    got = flop_arcs.kit_tables(body, "f_when", "Q")
    assert got[("CLK", "rising_edge", "cell_rise")]["values"] == [[0.3, 0.2], [0.5, 0.8]]
    assert got[("CLK", "rising_edge", "cell_rise")]["index_2"] == [0.001, 0.01]
    moved = groups[0] + groups[1] + groups[2].replace('index_2 ("0.001, 0.01")', 'index_2 ("0.001, 0.02")') + groups[3]
    with pytest.raises(flop_arcs.FlopArcError, match="differ in their indices"):
        flop_arcs.kit_tables(moved, "f_when", "Q")


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_the_clear_survey_picks_the_slowest_state_of_each_clock_level_in_either_order(sdfrtp, order):
    from umber_ring import flop_arcs
    arcs = [flop_arcs.Arc("RESET_B", "clear", False, (("D", d), ("SCD", 0), ("SCE", 0)), high)
            for high in (False, True) for d in (0, 1)]
    res = [{"delay": v} for v in (0.70, 0.71, 0.78, 0.77)]
    got = flop_arcs.slowest_states([arcs[k] for k in order], [res[k] for k in order])
    assert dict(got[False].levels)["D"] == 1 and dict(got[True].levels)["D"] == 0
    assert [a.label() for a in flop_arcs.clear_states(sdfrtp)][:2] == [
        "clear.RESET_B.fall.clk_low.D-0_SCD-0_SCE-0", "clear.RESET_B.fall.clk_low.D-0_SCD-0_SCE-1"]
    assert len(flop_arcs.clear_states(sdfrtp)) == 16


def test_the_arc_settle_takes_the_slower_shipped_transition_of_its_column():
    # hd's sdfrtp_1 tables, read by hand: at the lightest load the largest transition is a
    # fall_transition (0.027789 ns), at the heaviest a rise_transition (1.5067334 ns)
    from umber_ring import target
    (w,) = flop_build.works([target.prepare("hd", "plain", "tt", {})])
    assert flop_sweep.settle_at(w, 0) == pytest.approx(8 * 0.027789e-9, rel=1e-6)
    assert flop_sweep.settle_at(w, 6) == pytest.approx(8 * 1.5067334e-9, rel=1e-6)


# the delay arcs' refinement

def sweep_of(highs, excluded=False):
    from umber_ring import flop_arcs, nldm
    w = SimpleNamespace(tag="hd-plain-tt", cell="ff", t=SimpleNamespace(excluded=excluded))
    arcs = [flop_arcs.Arc("RESET_B", "clear", False, (("D", 1),), h) for h in highs]
    tables = {n: nldm.Table(n, [0.01, 0.5, 1.5], [0.001, 0.01, 0.1]) for n in arcs[0].tables()}
    return flop_sweep.ArcSweep(w, arcs, tables, ([0.01, 0.5, 1.5], [0.001, 0.01, 0.1]))


def fill(s, f):
    """Every point each run asks for, from f(run index, slew, load) -> (delay, transition)."""
    for k, a in enumerate(s.arcs):
        pts = sorted(s.needed() - set(s.data.get(a.label(), {})))
        s.take(a, pts, [{"delay": f(k, x, y)[0], "transition": f(k, x, y)[1], "load_f": y * 1e-12} for x, y in pts])


def test_a_plane_needs_no_point_past_the_grid_and_centres():
    s = sweep_of([False])
    fill(s, lambda k, x, y: (0.1 + 0.2 * x + 3 * y, 0.05 + 0.1 * x + 2 * y))
    assert len(s.data[s.arcs[0].label()]) == 9 + 4
    assert not s.refine() and s.grid() == ([0.01, 0.5, 1.5], [0.001, 0.01, 0.1])


def test_a_bent_transition_inserts_into_both_tables():
    # the delay is a plane, the transition bends along the slew in its last interval: the midpoint
    # 1.005 joins index_1 of both tables, so the written grid is one
    s = sweep_of([False])
    bend = lambda x: 0.2 * max(0.0, x - 0.5) ** 2
    while s.needed() - set(s.merged()):
        fill(s, lambda k, x, y: (0.1 + 0.2 * x + 3 * y, 0.05 + 0.1 * x + 2 * y + bend(x)))
        s.refine()
    i1, i2 = s.grid()
    assert 1.0 in i1 and i2 == [0.001, 0.01, 0.1]
    assert s.tables["cell_fall"].index_1 == s.tables["fall_transition"].index_1 == i1
    assert s.tables["fall_transition"].insertions[0] >= 1 and s.tables["cell_fall"].insertions == [0, 0]


@pytest.mark.parametrize("order", [(False, True), (True, False)])
def test_the_clear_runs_merge_at_the_larger_delay_in_either_order(order):
    s = sweep_of(list(order))
    # the clock-high run is slower at the lightest load only
    slow = lambda k, x, y: s.arcs[k].clock_high and y == 0.001
    fill(s, lambda k, x, y: (0.3 if slow(k, x, y) else 0.2, 0.07 if slow(k, x, y) else 0.05))
    m = s.merged()
    assert m[(0.5, 0.001)]["delay"] == 0.3 and m[(0.5, 0.001)]["transition"] == 0.07
    assert m[(0.5, 0.1)]["delay"] == 0.2 and m[(0.5, 0.1)]["transition"] == 0.05


def test_a_point_one_run_lacks_is_not_merged():
    s = sweep_of([False, True])
    a = s.arcs[0]
    s.take(a, [(0.01, 0.001)], [{"delay": 0.1, "transition": 0.05, "load_f": 1e-15}])
    assert s.merged() == {}
    with pytest.raises(Exception, match="2 results for 1 points"):
        s.take(a, [(0.01, 0.001)], [{"delay": 0.1, "transition": 0.05, "load_f": 1e-15}] * 2)


@pytest.mark.parametrize("excluded", [False, True])
def test_a_flop_table_past_the_cap_stops_a_written_build_and_is_kept_in_an_excluded_one(excluded, monkeypatch):
    from umber_ring import nldm
    monkeypatch.setattr(nldm, "MAX_INSERT", 0)
    s = sweep_of([False], excluded)
    for _ in range(2):
        # the grid and centres, then the edge midpoints of the cells past half the bound
        fill(s, lambda k, x, y: (0.1 + 0.5 * x * x, 0.05))
    if not excluded:
        with pytest.raises(nldm.RefineError, match="cell_fall"):
            s.refine()
    else:
        s.refine()
        assert list(s.missed) == ["cell_fall"]


def test_the_kit_pairs_take_the_shipped_grid_only():
    arc = {"timing_type": "rising_edge", "related": "CLK", "tables": ["cell_rise", "rise_transition"],
           "index_1": [0.01, 0.25, 0.5], "index_2": [0.001], "kit_index_1": [0.01, 0.5], "kit_index_2": [0.001],
           "points": [{"delay": 0.22, "transition": 0.12, "kit_delay": 0.2, "kit_transition": 0.1},
                      {"delay": 9.0, "transition": 9.0},
                      {"delay": 0.19, "transition": 0.1, "kit_delay": 0.2, "kit_transition": 0.1}]}
    pairs = flop_report.arc_pairs([arc])
    assert pairs[("rising_edge", "CLK", "cell_rise")] == [(0.22, 0.2), (0.19, 0.2)]
    del arc["points"][2]["kit_delay"]
    with pytest.raises(Exception, match="no kit_delay"):
        flop_report.arc_pairs([arc])


def test_the_settle_of_a_load_between_columns_is_the_heavier_columns():
    from umber_ring import target
    (w,) = flop_build.works([target.prepare("hd", "plain", "tt", {})])
    from umber_ring import flop_arcs
    g = flop_sweep.grid_of(w, flop_arcs.arcs(w.fk)[0])
    cols = [float(x) for x in g.index_2]
    assert flop_sweep.settle_for(w, cols[2]) == flop_sweep.settle_at(w, 2)
    assert flop_sweep.settle_for(w, (cols[2] + cols[3]) / 2) == flop_sweep.settle_at(w, 3)
    assert flop_sweep.settle_for(w, 2 * cols[-1]) == flop_sweep.settle_at(w, len(cols) - 1)


def test_the_operating_points_are_the_paths_clock_slew_and_inv_8s_capacitance():
    from umber_ring import cells, kit, target
    t = target.prepare("hd", "plain", "tt", {"inv_8": cells.load()["inv_8"]})
    inv, pin = "sky130_fd_sc_hd__inv_8", next(ck.chain_pin for _, c, ck in t.each_cell() if c == "sky130_fd_sc_hd__inv_8")
    slews = {t.tag: {inv: {"rise": 0.0612, "fall": 0.0455}}}
    caps = {t.tag: {inv: {pin: {"rise": 2.35e-15, "fall": 2.21e-15}}}}
    got = flop_sweep.flop_points(t, slews, caps)
    assert got == {kit.cell_name("hd", "sdfrtp_1"): ([0.0455, 0.0612], [0.00221, 0.00235])}
    with pytest.raises(Exception, match="no inv_8 chain slew"):
        flop_sweep.flop_points(t, {t.tag: {}}, caps)


@pytest.mark.parametrize("first_high", [False, True])
def test_the_clear_tables_take_each_tables_larger_value_in_either_order(first_high):
    # at the first point the clock-low run has the larger delay, the clock-high run the larger
    # transition: the written point holds both larger values
    low, high = clear_arc(False, [0.30, 0.10]), clear_arc(True, [0.20, 0.20])
    for a in (low, high):
        a["index_1"] = [0.01]
    high["points"][0]["transition"] = 0.25
    arcs = [high, low] if first_high else [low, high]
    tabs = flop_liberty.flop_clear_tables(arcs)
    assert tabs["cell_fall"].values == [[0.30, 0.20]]
    assert tabs["fall_transition"].values == [[0.25, 0.10]]


def test_the_results_hold_the_shipped_value_on_the_shipped_grid_only():
    from umber_ring import flop_arcs, target
    (w,) = flop_build.works([target.prepare("hd", "plain", "tt", {})], extract_again=False)
    arc = flop_arcs.arcs(w.fk)[0]
    s = flop_sweep.new_sweep(w, [arc])
    k1, k2 = s.kit_index
    extra = (k1[0] + k1[1]) / 2
    for tb in s.tables.values():
        tb.index_1 = sorted(tb.index_1 + [extra])
    i1, i2 = s.grid()
    s.take(arc, [(x, y) for x in i1 for y in i2], [{"delay": 0.3, "transition": 0.1, "load_f": y * 1e-12}
                                                   for x in i1 for y in i2])
    (got,) = s.results()
    shipped = flop_arcs.kit_tables(w.t.hdr.text, w.cell, "Q")[(arc.related, arc.timing_type, arc.tables()[0])]
    by_point = {(p["slew"], got["index_2"][k % len(i2)]): p for k, p in enumerate(got["points"])}
    assert by_point[(k1[2], k2[3])]["kit_delay"] == shipped["values"][2][3]
    assert "kit_delay" not in by_point[(extra, k2[3])]
    assert got["kit_index_1"] == k1 and len(got["points"]) == len(i1) * len(i2)
    del s.data[arc.label()][(extra, k2[0])]
    with pytest.raises(Exception, match="no run at"):
        s.results()


def test_a_round_counts_each_sweep_once_and_refines():
    s = sweep_of([False, True])
    keys = [(s, a, sorted(s.needed())) for a in s.arcs]
    res = [[{"delay": 0.1 + 0.2 * x + 3 * y, "transition": 0.05, "load_f": y * 1e-12} for x, y in k[2]] for k in keys]
    flop_sweep.Rounds([s]).take(keys, res)
    assert s.rounds == 1 and s.needed() <= set(s.merged())
