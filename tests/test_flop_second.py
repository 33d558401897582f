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


# the DC start

def apply_of(sc, hd_tt, method):
    b = flop_deck.blocks(sc, Point(0.5, 0.5, 1e-15), hd_tt, 1.8, CQ(0.9e-9, 0.4e-9), 4e-12, "x", method)
    return b["apply"]


def test_a_deck_that_stores_0_starts_from_the_clear(sdfrtp, hd_tt):
    sc = by_label(sdfrtp, "setup.D.rise.RESET_B-1_SCD-0_SCE-0")
    assert sc.q_from == 0 and sc.dc_start
    lines = apply_of(sc, hd_tt, "secant")
    # RESET_B low in the operating point, released on a fast edge; no clock pulse before the clock's edge
    (reset,) = [l for l in lines if l.startswith("alter @vreset_b[pwl]")]
    assert reset.startswith("alter @vreset_b[pwl] = [ 0 0 $&reset_b_0_0 0 ")
    (clock,) = [l for l in lines if l.startswith("alter @vclk[pwl]")]
    assert "tp1" not in " ".join(lines) and clock.count("$&clk_") == len(flop.edge_points(hd_tt, 0.5))
    # halving keeps the clock pulse and leaves RESET_B at its level
    lines = apply_of(sc, hd_tt, "halving")
    assert not any(l.startswith("alter @vreset_b") for l in lines) and "let tp1 = 5.000000e-11" in lines


@pytest.mark.parametrize("label", ["setup.D.fall.RESET_B-1_SCD-0_SCE-0", "hold.D.rise.RESET_B-1_SCD-0_SCE-0",
                                   "pulse.RESET_B.fall.D-1_SCD-0_SCE-0"])
def test_a_deck_that_stores_1_keeps_the_clock_pulse(sdfrtp, hd_tt, label):
    sc = by_label(sdfrtp, label)
    assert sc.q_from == 1 and not sc.dc_start
    assert apply_of(sc, hd_tt, "secant") == apply_of(sc, hd_tt, "halving")
    assert "let tp1 = 5.000000e-11" in apply_of(sc, hd_tt, "secant")


def test_recovery_starts_at_once_and_releases_the_clear_itself(sdfrtp, hd_tt):
    sc = by_label(sdfrtp, "recovery.RESET_B.rise.D-0_SCD-1_SCE-1")
    lines = apply_of(sc, hd_tt, "secant")
    assert "let trs = 1.000000e-12" in lines and "tp1" not in " ".join(lines)
    (reset,) = [l for l in lines if l.startswith("alter @vreset_b[pwl]")]
    # one edge, the constrained one
    assert reset.count("$&reset_b_0_") == len(flop.edge_points(hd_tt, 0.5)) and "reset_b_1_" not in reset


def test_an_unknown_method_fails_by_name(sdfrtp, hd_tt):
    with pytest.raises(FlopDeckError, match="x: no constraint method 'bisect'"):
        apply_of(by_label(sdfrtp, "setup.D.rise.RESET_B-1_SCD-0_SCE-0"), hd_tt, "bisect")


def test_the_secant_takes_setup_recovery_and_the_clock_s_pulses(sdfrtp):
    got = {s.label() for s in flop_scenarios.all_scenarios(sdfrtp) if s.secant}
    assert {"recovery.RESET_B.rise.D-0_SCD-1_SCE-1", "pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0",
            "pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0"} <= got
    assert all(s.startswith(("setup.", "recovery.", "pulse.CLK.")) for s in got) and len(got) == 11


# the comparison

def test_one_scenario_a_kind_is_compared(sdfrtp):
    assert [s.label() for s in flop_second.compared(sdfrtp)] == [
        "setup.D.rise.RESET_B-1_SCD-0_SCE-0", "hold.D.fall.RESET_B-1_SCD-0_SCE-0",
        "recovery.RESET_B.rise.D-0_SCD-1_SCE-1", "removal.RESET_B.rise.D-0_SCD-1_SCE-1",
        "pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0"]


def row(secant, halving):
    return {"tag": "hd-plain-tt", "cell": "c", "scenario": "setup.D.rise", "kind": "setup", "related_slew": 0.5,
            "constrained_slew": 0.5, "secant_s": secant, "halving_s": halving, "dc_start": True, "secant": True}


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
    assert "| setup.D.rise | 0.5 | 0.5 | yes | yes | 100.00 | 100.25 | -0.250 | 6 | 17 |" in lines
