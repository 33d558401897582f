from pathlib import Path

import pytest

from umber_ring import flop, flop_deck, flop_report, flop_scenarios, flop_second
from umber_ring.flop_deck import CQ, Point
from umber_ring.flop_scenarios import FlopDeckError

CASE = Path(__file__).resolve().parent / "cases" / "flop_sdfrtp.toml"


@pytest.fixture(scope="module")
def sdfrtp():
    return flop.load_flops(CASE)["sdfrtp_1"]


def by_label(fk, label):
    return next(s for s in flop_scenarios.all_scenarios(fk) if s.label() == label)


# the set-up

def apply_of(sc, hd_tt):
    return flop_deck.blocks(sc, Point(0.5, 0.5, 1e-15), hd_tt, 1.8, CQ(0.9e-9, 0.4e-9), 4e-12, "x")["apply"]


def deck_of(sc, hd_tt, method):
    return flop_deck.deck(sc, [Point(0.5, 0.5, 1e-15)], hd_tt, "cell", "cell.sp", ["CLK", "D", "Q"], ["CLK", "D"],
                          "tt", "models.lib", CQ(0.9e-9, 0.4e-9), 4e-12, "x", method)


@pytest.mark.parametrize("label", ["setup.D.rise.RESET_B-1_SCD-0_SCE-0", "setup.D.fall.RESET_B-1_SCD-0_SCE-0",
                                   "hold.D.rise.RESET_B-1_SCD-0_SCE-0", "pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0",
                                   "pulse.RESET_B.fall.D-1_SCD-0_SCE-0"])
def test_a_clock_pulse_stores_the_state_a_window_before_the_first_edge(sdfrtp, hd_tt, label):
    sc = by_label(sdfrtp, label)
    lines = apply_of(sc, hd_tt)
    # 50 ps, then a window of 0.4 ns between the pulse's 0.01 ns edges, then 50 ps and a window
    fast = flop.edge_points(hd_tt, 0.01)[-1][0]
    assert "let tp1 = 5.000000e-11" in lines and f"let tp2 = tp1 + {fast + 0.4e-9:.6e}" in lines
    assert f"let tret = tp2 + {fast + 50e-12 + 0.4e-9:.6e}" in lines
    assert not any(l.startswith("alter @vreset_b") for l in lines) or sc.pin == "RESET_B"


def test_recovery_and_removal_start_at_once(sdfrtp, hd_tt):
    for label in ("recovery.RESET_B.rise.D-0_SCD-1_SCE-1", "removal.RESET_B.rise.D-0_SCD-1_SCE-1"):
        lines = apply_of(by_label(sdfrtp, label), hd_tt)
        assert "let tret = 5.000000e-11" in lines and "tp1" not in " ".join(lines)
        assert "alter @vclk[pwl] = pwl_clk" in lines
        assert sum(l.startswith("let pwl_clk[") and "= clk_" in l for l in lines) == len(flop.edge_points(hd_tt, 0.5))


def test_the_method_moves_the_search_alone(sdfrtp, hd_tt):
    # setup takes secant steps, hold halves either way
    setup = by_label(sdfrtp, "setup.D.rise.RESET_B-1_SCD-0_SCE-0")
    secant, halving = (deck_of(setup, hd_tt, m).splitlines() for m in ("secant", "halving"))
    assert "let g_lo = g_lo / 2" in secant and "let g_lo = g_lo / 2" not in halving
    assert [l for l in secant if l.startswith("alter @v")] == [l for l in halving if l.startswith("alter @v")]
    hold = by_label(sdfrtp, "hold.D.rise.RESET_B-1_SCD-0_SCE-0")
    assert deck_of(hold, hd_tt, "secant") == deck_of(hold, hd_tt, "halving")


def test_an_unknown_method_fails_by_name(sdfrtp, hd_tt):
    with pytest.raises(FlopDeckError, match="x: no constraint method 'bisect'"):
        deck_of(by_label(sdfrtp, "setup.D.rise.RESET_B-1_SCD-0_SCE-0"), hd_tt, "bisect")


def test_the_secant_takes_setup_recovery_and_the_clock_s_pulses(sdfrtp):
    got = {s.label() for s in flop_scenarios.all_scenarios(sdfrtp) if s.secant}
    assert {"recovery.RESET_B.rise.D-0_SCD-1_SCE-1", "pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0",
            "pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0"} <= got
    assert all(s.startswith(("setup.", "recovery.", "pulse.CLK.")) for s in got) and len(got) == 11


# the comparison

def test_one_scenario_a_kind_is_compared(sdfrtp):
    assert [s.label() for s in flop_second.compared(sdfrtp)] == [
        "setup.D.rise.RESET_B-1_SCD-0_SCE-0", "recovery.RESET_B.rise.D-0_SCD-1_SCE-1",
        "pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0"]


def row(secant, halving):
    return {"tag": "hd-plain-tt", "cell": "c", "scenario": "setup.D.rise", "kind": "setup", "related_slew": 0.5,
            "constrained_slew": 0.5, "secant_s": secant, "halving_s": halving}


@pytest.mark.parametrize("a, b", [(100.0e-12, 100.49e-12), (100.49e-12, 100.0e-12)])
def test_a_difference_inside_the_bound_passes_both_ways(a, b):
    assert flop_second.method_misses([row(a, b)]) == []


@pytest.mark.parametrize("a, b", [(100.0e-12, 100.51e-12), (100.51e-12, 100.0e-12), (-80.0e-12, -80.51e-12)])
def test_a_difference_just_past_the_bound_fails_both_ways(a, b):
    (m,) = flop_second.method_misses([row(a, b)])
    assert "hd-plain-tt c setup.D.rise at 0.5, 0.5" in m and "0.510 ps apart, past 0.5 ps" in m


@pytest.mark.parametrize("a, b", [(None, 100e-12), (100e-12, "100 ps"), (float("nan"), 100e-12), (100e-12, 3.0)])
def test_a_missing_or_garbled_value_fails(a, b):
    (m,) = flop_second.method_misses([row(a, b)])
    assert "no value of both methods to compare" in m


def test_no_row_fails():
    assert flop_second.method_misses([]) == ["no constraint compared by both methods"]


def test_the_report_section():
    r = row(100.0e-12, 100.25e-12) | {"secant_runs": {"steps": 6}, "halving_runs": {"steps": 17}}
    lines = flop_report.methods_section("hd-plain-tt", [r])
    assert "| setup.D.rise | 0.5 | 0.5 | 100.00 | 100.25 | -0.250 | 6 | 17 |" in lines
