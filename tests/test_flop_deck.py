from pathlib import Path

import pytest

from umber_ring import constraint, flop, flop_deck, flop_report, flop_scenarios, header, kit, ngspice
from umber_ring.constraint import ConstraintError
from umber_ring.flop_deck import Point
from umber_ring.flop_scenarios import FlopDeckError, Scenario

CASE = Path(__file__).resolve().parent / "cases" / "flop_sdfrtp.toml"


@pytest.fixture(scope="module")
def sdfrtp():
    return flop.load_flops(CASE)["sdfrtp_1"]


def test_the_scenarios_of_sdfrtp_1(sdfrtp):
    scs = flop_scenarios.scenarios(sdfrtp)
    assert len(scs) == 18
    by = {}
    for sc in scs:
        by.setdefault((sc.kind, sc.pin, sc.rising), []).append(sc)
    # D with SCE = 0 and SCD with SCE = 1, one state an edge; SCE with D != SCD both ways
    assert [dict(s.levels) for s in by[("setup", "D", True)]] == [{"RESET_B": 1, "SCD": 0, "SCE": 0}]
    assert [dict(s.levels) for s in by[("setup", "SCD", False)]] == [{"D": 0, "RESET_B": 1, "SCE": 1}]
    sce = by[("setup", "SCE", True)]
    assert [(dict(s.levels)["D"], dict(s.levels)["SCD"], s.q_from, s.q_to) for s in sce] == [(0, 1, 0, 1), (1, 0, 1, 0)]
    # hold of D rising: D = 1 is stored first, 0 is captured, then D rises sep after the clock
    (h,) = by[("hold", "D", True)]
    assert dict(h.first) == {"D": 1} and (h.q_from, h.q_to) == (1, 0) and h.table == "rise_constraint"
    (rec,) = by[("recovery", "RESET_B", True)]
    (rem,) = by[("removal", "RESET_B", True)]
    assert not rec.init_clock and (rec.q_from, rec.q_to) == (0, 1) and (rem.q_from, rem.q_to) == (0, 0)
    assert dict(rec.levels) == {"D": 0, "SCD": 1, "SCE": 1} and rec.timing_type == "recovery_rising"


def test_an_edge_from_the_level_it_leaves_fails(hd_tt):
    with pytest.raises(flop.FlopError, match="x: D edge 1 rises from that level already"):
        flop.pwl_lines("D", 0, [("t0", True, 0.5), ("t1", True, 0.5)], hd_tt, 1.8, "x")
    lines = flop.pwl_lines("D", 1, [("t0", False, 0.5)], hd_tt, 1.8, "x")
    assert lines[-1] == "alter @vd[pwl] = pwl_d" and lines[0].startswith("let d_0_0 = t0 + ")
    assert "let pwl_d[0] = 0" in lines and "let pwl_d[1] = 1.8" in lines and "let pwl_d[2] = d_0_0" in lines


def test_the_edge_times_go_in_whole(hd_tt, tmp_path):
    # $&t in the alter's list would give 5.38987e-09, 1.2 fs off; a 0.5 ns edge's start goes in whole
    lines = flop.pwl_lines("D", 0, [("t0", True, 0.5)], hd_tt, 1.8, "x")
    deck = ["* edge times", "Vd d 0 pwl(0 0 1 0)", "R1 d 0 1k", ".control", "op", "let t0 = 5.3898712345678e-09"]
    deck += lines + ["let got = @vd[pwl]", "let off = (got[2] - t0) * 1e21", 'echo "UR off = $&off"',
                     "let off2 = (got[2] - 5.38987e-09) * 1e18", 'echo "UR off2 = $&off2"', ".endc", ".end"]
    path = tmp_path / "times.sp"
    path.write_text("\n".join(deck) + "\n")
    got = ngspice.run(path, ["off", "off2"])
    assert abs(got["off"]) < 1.0 and got["off2"] == pytest.approx(1234.5678, abs=0.01)


def test_a_point_that_printed_nothing_fails_by_name(sdfrtp):
    sc = flop_scenarios.scenarios(sdfrtp)[0]
    pts = [Point(0.01, 0.5, 1e-15)]
    with pytest.raises(ConstraintError, match="hd-plain-tt setup.D.rise.RESET_B-1_SCD-0_SCE-0 at 0.01, 0.5: "
                                              "the reference search printed no ref"):
        flop_deck.read({}, sc, pts, "hd-plain-tt")


def test_the_kit_s_points_follow_the_template(sdfrtp):
    text = (Path(__file__).resolve().parent / "cases" / "constraint_axes.lib").read_text()
    tables = header.constraint_tables(text, "ff_axes")
    sc = Scenario("hold", "D", True, "CLK", (), (("D", 1),), 1, 0)
    pts = flop_deck.kit_points(tables, sc, 1e-15)
    assert [(p.related_slew, p.constrained_slew) for p in pts] == [(0.01, 0.02), (0.01, 0.4), (0.01, 1.5),
                                                                   (0.5, 0.02), (0.5, 0.4), (0.5, 1.5)]
    with pytest.raises(FlopDeckError, match="no setup_rising fall_constraint of D"):
        flop_deck.kit_points(tables, Scenario("setup", "D", False, "CLK", (), (("D", 1),), 1, 0), 1e-15)


def row(cell, levels, own, kit_):
    return {"cell": cell, "pin": "SCE", "timing_type": "setup_rising", "table": "rise_constraint", "levels": levels,
            "points": [{"related_slew": 0.5, "constrained_slew": 0.5, "value_s": own, "kit_s": kit_}]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_larger_state_is_compared_in_either_order(order):
    rows = [row("c", {"D": 0, "SCD": 1}, 0.25e-9, 0.38e-9), row("c", {"D": 1, "SCD": 0}, 0.20e-9, 0.38e-9)]
    w = flop_report.written([rows[k] for k in order])
    ((key, pts),) = w.items()
    assert pts[(0.5, 0.5)] == (0.25e-9, 0.38e-9, "D=0, SCD=1")
    # (0.25 - 0.38) / 0.38
    assert flop_report.error_pct(0.25e-9, 0.38e-9) == pytest.approx(-34.21, abs=0.01)
    assert flop_report.error_pct(-0.12e-9, -0.175e-9) == pytest.approx(31.43, abs=0.01)


def test_no_runs_fail():
    with pytest.raises(Exception, match="no configuration of the build has a flop"):
        flop_report.report([])


@pytest.fixture(scope="module")
def hd_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    fk = flop.load_flops(CASE)["sdfrtp_1"]
    from umber_ring import flop_build, target
    (w,) = flop_build.works([target.prepare("hd", "plain", "tt", {})])
    p = {"hdr": w.hdr, "cell": w.cell, "netlist": w.netlist, "ports": w.ports, "load": w.load, "cq": w.cq}
    return fk, folder, p, w.models


@pytest.mark.parametrize("kind", flop_deck.KINDS)
def test_halving_the_step_moves_each_kind_less_than_half_a_picosecond(hd_cell, kind):
    fk, folder, p, models = hd_cell
    # at the fastest edges, the kind's own step against half of it
    sc = next(s for s in flop_scenarios.scenarios(fk) + flop_scenarios.pulses(fk) if s.kind == kind)
    pt = [Point(0.01, 0.01, p["load"])]
    step = flop_deck.step_for(kind)
    assert step <= constraint.STEP_MAX
    got = [flop_deck.run(folder, sc, pt, p["hdr"], p["cell"], p["netlist"], p["ports"], fk.inputs, "tt", models,
                         p["cq"], s, f"step{s:.1e}")[0]["value_s"] for s in (step, step / 2)]
    assert abs(got[0] - got[1]) < 0.5e-12, got


def test_a_longer_wait_after_the_set_up_moves_the_setup_less_than_half_a_picosecond(hd_cell, monkeypatch):
    # D falling stores a 1 with the clock pulse; 60 ps after it the setup at the fastest edges came
    # out 0.95 ps short of the value one window later, and a second window moves it by 0.01 ps
    fk, folder, p, models = hd_cell
    sc = next(s for s in flop_scenarios.scenarios(fk) if s.kind == "setup" and s.pin == "D" and not s.rising)
    got = []
    for wait in (flop_deck.WAIT, 2 * flop_deck.WAIT):
        monkeypatch.setattr(flop_deck, "WAIT", wait)
        (r,) = flop_deck.run(folder, sc, [Point(0.01, 0.01, p["load"])], p["hdr"], p["cell"], p["netlist"], p["ports"],
                             fk.inputs, "tt", models, p["cq"], flop_deck.step_for("setup"), f"wait{wait:g}")
        got.append(r["value_s"])
    assert abs(got[0] - got[1]) < 0.5e-12, got


def test_a_second_run_at_the_setup_found(hd_cell):
    # the found setup holds Q's clock-to-Q to 1.1 times the reference's, and 0.7 times it does not hold
    fk, folder, p, models = hd_cell
    sc = next(s for s in flop_scenarios.scenarios(fk) if s.kind == "setup" and s.pin == "D" and s.rising)
    pt = Point(0.5, 0.5, p["load"])
    args = (p["hdr"], p["cell"], p["netlist"], p["ports"], fk.inputs, "tt", models, p["cq"], constraint.STEP_MAX)
    (found,) = flop_deck.run(folder, sc, [pt], *args, "found")
    at = flop_deck.direct(folder, sc, pt, found["value_s"], found["cq_ref_s"], *args, "second")
    assert at["ok"] == 1 and 1.09 * found["cq_ref_s"] < at["m"] <= 1.1 * found["cq_ref_s"] * 1.001
    short = flop_deck.direct(folder, sc, pt, 0.7 * found["value_s"], found["cq_ref_s"], *args, "short", with_cq=False)
    assert short["ok"] == 0


def test_the_delay_arcs_of_sdfrtp_1(sdfrtp):
    from umber_ring import flop_arcs
    got = [(a.label(), a.tables(), dict(a.levels)) for a in flop_arcs.arcs(sdfrtp)]
    assert got == [("rising_edge.CLK.rise", ("cell_rise", "rise_transition"), {"SCD": 0, "SCE": 0}),
                   ("rising_edge.CLK.fall", ("cell_fall", "fall_transition"), {"SCD": 0, "SCE": 0}),
                   ("clear.RESET_B.fall.clk_low", ("cell_fall", "fall_transition"), {"SCD": 0, "SCE": 0}),
                   ("clear.RESET_B.fall.clk_high", ("cell_fall", "fall_transition"), {"SCD": 0, "SCE": 0})]


def test_clock_to_q_two_ways(hd_cell):
    # the arc deck's CLK to Q and the setup deck's clock-to-Q at its reference separation, the
    # same edge, slew and load, made by two decks
    from umber_ring import flop_arcs
    fk, folder, p, models = hd_cell
    arc = flop_arcs.arcs(fk)[0]
    (a,) = flop_arcs.run(folder, fk, arc, [(0.5, p["load"])], p["hdr"], p["cell"], p["netlist"], p["ports"], "tt",
                         models, p["cq"].slowest, constraint.STEP_MAX, "arc")
    sc = next(s for s in flop_scenarios.scenarios(fk) if s.kind == "setup" and s.pin == "D" and s.rising)
    (c,) = flop_deck.run(folder, sc, [Point(0.5, 0.5, p["load"])], p["hdr"], p["cell"], p["netlist"], p["ports"],
                         fk.inputs, "tt", models, p["cq"], constraint.STEP_MAX, "ref")
    assert a["delay"] * 1e-9 == pytest.approx(c["cq_ref_s"], abs=1e-12)


def arc_run(kit_transition=0.1):
    pts = lambda d, t: [{"delay": d[k], "transition": t[k], "kit_delay": 0.2, "kit_transition": kit_transition}
                        for k in range(2)]
    grid = {"index_1": [0.01], "index_2": [0.001, 0.01]}
    return {"configuration": "hd-plain-tt", "arcs": [
        {"arc": "rising_edge.CLK.rise", "related": "CLK", "timing_type": "rising_edge",
         "tables": ["cell_rise", "rise_transition"], "clock_high": False, "points": pts([0.22, 0.19], [0.11, 0.12]), **grid},
        {"arc": "clear.RESET_B.fall.clk_low", "related": "RESET_B", "timing_type": "clear",
         "tables": ["cell_fall", "fall_transition"], "clock_high": False, "points": pts([0.30, 0.10], [0.13, 0.09]), **grid},
        {"arc": "clear.RESET_B.fall.clk_high", "related": "RESET_B", "timing_type": "clear",
         "tables": ["cell_fall", "fall_transition"], "clock_high": True, "points": pts([0.25, 0.16], [0.08, 0.07]), **grid}]}


def test_the_arcs_kit_median_against_a_hand_count():
    text = "\n".join(flop_report.arcs_section(arc_run()))
    # errors against 0.2 and 0.1: cell_rise +10, -5; rise_transition +10, +20; the clear arc's
    # delay takes clk_low at the first point (0.30) and clk_high at the second (0.16), its transition
    # the larger at each (0.13, 0.09): cell_fall +50, -20; fall_transition +30, -10.
    # |errors| 10 5 10 20 50 20 30 10, median 15
    assert "the clock low at 1 of 2 points" in text
    assert "| clear | RESET_B | cell_fall | 2 | +15.0% | 35.0% |" in text
    assert "| rising_edge | CLK | rise_transition | 2 | +15.0% | 15.0% |" in text
    assert "Kit median of the delays and transitions: 15.00% over 8 entries, the points of the shipped grid." in text
    with pytest.raises(Exception, match="hd-plain-tt clear fall_transition: 2 point\\(s\\) with no shipped value"):
        flop_report.arcs_section(arc_run(kit_transition=None))
    assert "No delay arc was run." in "\n".join(flop_report.arcs_section({"configuration": "x", "arcs": []}))


@pytest.mark.parametrize("label, value", [("hold.D.rise.RESET_B-1_SCD-0_SCE-0", -191.8e-12),
                                          ("hold.D.fall.RESET_B-1_SCD-0_SCE-0", -431.8e-12)])
def test_the_decks_that_stopped_on_a_tiny_step_run_through(tmp_path, label, value):
    # hdll plain, hold of D at related 0.01 and constrained 1.5 ns: ngspice stopped one transient of
    # each bisection ("Timestep too small", vsce#branch), and the falling one went on to -272 ps
    from umber_ring import flop_build, target
    fk = flop.load_flops()["sdfrtp_1"]
    (w,) = flop_build.works([target.prepare("hdll", "plain", "tt", {})])
    sc = next(s for s in flop_scenarios.scenarios(fk) if s.label() == label)
    (r,) = flop_deck.run(tmp_path, sc, [Point(0.01, 1.5, w.load)], w.hdr, w.cell, w.netlist, w.ports, fk.inputs, "tt",
                         w.models, w.cq, flop_deck.step_for(sc.kind), "abstol")
    assert r["value_s"] == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("related_outer", [True, False])
def test_each_point_is_seeded_from_the_points_before_it_in_either_order(related_outer):
    rel, con = (0.01, 0.5, 1.5), (0.02, 0.6, 1.4)
    pts = ([Point(r, c, 1e-15) for r in rel for c in con] if related_outer
           else [Point(r, c, 1e-15) for c in con for r in rel])
    got = flop_deck.seeds(pts)
    at = {(rel.index(p.related_slew), con.index(p.constrained_slew)): k for k, p in enumerate(pts)}
    assert got[0] is None
    for (i, j), k in at.items():
        if i and j:
            assert got[k] == (f"found_{at[(i, 0)]} + found_{at[(0, j)]} - found_{at[(0, 0)]}", flop_deck.SEED_SUM)
        elif (i, j) != (0, 0):
            assert got[k] == (f"found_{at[(i - 1, j) if i else (i, j - 1)]}", flop_deck.SEED_ONE)
    assert flop_deck.seeds([Point(0.5, 0.5, 1e-15)]) == [None]


def test_a_seeded_point_finds_what_it_finds_alone(hd_cell):
    # hold of D rising at two constrained slews: the second, seeded by the first, against itself
    # run alone on the whole bracket; both are bisected to 0.1 ps
    fk, folder, p, models = hd_cell
    sc = next(s for s in flop_scenarios.scenarios(fk) if s.kind == "hold" and s.pin == "D" and s.rising)
    pts = [Point(0.01, 0.01, p["load"]), Point(0.01, 0.5, p["load"])]
    args = (p["hdr"], p["cell"], p["netlist"], p["ports"], fk.inputs, "tt", models, p["cq"], flop_deck.step_for("hold"))
    first, seeded = flop_deck.run(folder, sc, pts, *args, "seeded")
    (alone,) = flop_deck.run(folder, sc, pts[1:], *args, "alone")
    assert seeded["value_s"] == pytest.approx(alone["value_s"], abs=0.2e-12)
    assert first["runs"]["narrow"] == 0 and alone["runs"]["narrow"] == 0 and alone["runs"]["wide"] == 2
    assert seeded["runs"]["narrow"] >= 1 and seeded["runs"]["steps"] < alone["runs"]["steps"]


def test_a_deck_shifted_in_time_moves_recovery_less_than_half_a_picosecond(monkeypatch, tmp_path):
    # hdll plain's recovery at the 0.01 ns clock and a 1.5 ns RESET_B edge, the deck started 0.5 and
    # 1 ns later: with the edge times and tset at six significant digits (up to a283717) it came out
    # 317.68 and 318.75 ps, the reference's clock-to-Q 168.88 and 168.78 ps; at full precision both
    # give 318.16 ps
    from umber_ring import flop_build, target
    (w,) = flop_build.works([target.prepare("hdll", "plain", "tt", {})])
    sc = next(s for s in flop_scenarios.scenarios(w.fk) if s.kind == "recovery")
    start = flop_deck.start
    got = []
    for shift in (0.5e-9, 1e-9):
        def later(sc_, hdr, cq, shift=shift):
            lines, clock = start(sc_, hdr, cq)
            return [l.replace("let tret = ", f"let tret = {shift:.6e} + ") if l.startswith("let tret = ") else l
                    for l in lines], clock
        monkeypatch.setattr(flop_deck, "start", later)
        (r,) = flop_deck.run(tmp_path, sc, [Point(0.01, 1.5, w.load)], w.hdr, w.cell, w.netlist, w.ports, w.fk.inputs,
                             "tt", w.models, w.cq, flop_deck.step_for("recovery"), f"shift{shift:g}")
        got.append(r["value_s"])
    assert abs(got[0] - got[1]) < 0.5e-12, got
