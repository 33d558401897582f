import math

import pytest

from umber_ring import constraint, ngspice
from umber_ring.constraint import ConstraintError

R, C = 1e3, 100e-15            # the synthetic cell: D through R into C
EDGE = 1e-12                   # D's 0 to 100% edge
T_CLK = 3e-9
VDD = 1.8


def rc_deck(tmp_path, control: list[str], name: str = "rc") -> dict:
    """D rises sep before T_CLK; the cell passes where x is past mid-rail at the judging time."""
    lines = [f"* synthetic pass/fail cell for the bisection", f"VD d 0 pwl(0 0 1n 0 1.001n {VDD:g})", f"R1 d x {R:g}",
             f"C1 x 0 {C:g}", ".control", "set num_threads=1"] + control + [".endc", ".end"]
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return ngspice.run(deck)


APPLY = [f"let t1 = {T_CLK:.6e} - sep", f"let t2 = t1 + {EDGE:.6e}", f"alter @vd[pwl] = [ 0 0 $&t1 0 $&t2 {VDD:g} ]"]
RUN = ["tran 1p 4n 0 1p"]


def judge(at: float) -> list[str]:
    return [f"meas tran vx find v(x) at={at:.6e}", f"if vx > {VDD / 2:g}", "let ok = 1", "else", "let ok = 0", "end"]


def exact(at: float) -> float:
    # x crosses mid-rail R C ln 2 after the middle of D's edge
    return R * C * math.log(2) + EDGE / 2 - (at - T_CLK)


def test_a_positive_constraint_to_the_resolution(tmp_path):
    got = rc_deck(tmp_path, constraint.bisect_control(0.5e-9, -0.5e-9, APPLY, RUN, judge(T_CLK)))
    sep = constraint.read_bisection(got, "rc")
    assert sep == pytest.approx(exact(T_CLK), abs=0.2e-12) and sep > 0
    width = constraint.exact_value(got, "sep") - constraint.exact_value(got, "lo")
    assert width <= constraint.RESOLUTION and got["steps"] <= constraint.BRACKET_STEPS


def test_a_negative_constraint_bracketed_on_both_sides(tmp_path):
    at = T_CLK + 200e-12
    got = rc_deck(tmp_path, constraint.bisect_control(0.5e-9, -0.5e-9, APPLY, RUN, judge(at)))
    sep = constraint.read_bisection(got, "rc")
    assert sep == pytest.approx(exact(at), abs=0.2e-12) and sep < 0


def test_a_bracket_that_does_not_hold_fails_by_name(tmp_path):
    got = rc_deck(tmp_path, constraint.bisect_control(50e-12, -0.5e-9, APPLY, RUN, judge(T_CLK)), "far")
    assert got["steps"] == 0
    with pytest.raises(ConstraintError, match="D setup at 1, 1: the far end of the bracket fails"):
        constraint.read_bisection(got, "D setup at 1, 1")
    got = rc_deck(tmp_path, constraint.bisect_control(0.5e-9, 100e-12, APPLY, RUN, judge(T_CLK)), "near")
    with pytest.raises(ConstraintError, match="the near end of the bracket passes"):
        constraint.read_bisection(got, "D setup at 1, 1")


@pytest.mark.parametrize("steps, ok", [(14, True), (13, False)])
def test_just_past_the_halving_count(tmp_path, steps, ok):
    # a 1 ns bracket is 0.061 ps wide after 14 halvings and 0.122 ps after 13
    got = rc_deck(tmp_path, constraint.bisect_control(0.5e-9, -0.5e-9, APPLY, RUN, judge(T_CLK), steps=steps))
    assert got["steps"] == steps and got["secant"] == 0
    if ok:
        assert constraint.read_bisection(got, "rc") == pytest.approx(exact(T_CLK), abs=0.2e-12)
    else:
        with pytest.raises(ConstraintError, match=r"0.122 ps wide after 13 steps \(0 by secant\), not 0.1 ps"):
            constraint.read_bisection(got, "rc")


def test_a_missing_figure_fails():
    with pytest.raises(ConstraintError, match="printed no steps, secant"):
        constraint.read_bisection({"far_ok": 1, "near_ok": 0, "sep_whole": 100, "sep_rest": 0, "sep_unit": 1e-12,
                                   "lo_whole": 100, "lo_rest": 0, "lo_unit": 1e-12}, "rc")


def test_the_reference_doubles_until_the_measure_settles(tmp_path):
    # the measure is x at T_CLK, which settles as sep grows past a few R C
    measure = [f"meas tran m find v(x) at={T_CLK:.6e}"]
    got = rc_deck(tmp_path, constraint.reference_control(20e-12, APPLY, RUN, measure, unit=1e-5))
    ref, m = constraint.read_reference(got, "rc")
    # x = VDD (1 - exp(-(sep - 0.5 ps) / R C)): from 640 to 1280 ps it moves 0.17%, from 1280 to
    # 2560 ps by less than 0.1%, so the larger is kept after six doublings that did not settle
    assert ref == pytest.approx(2.56e-9) and got["doublings"] == 6
    assert m == pytest.approx(VDD, rel=1e-3)
    got = rc_deck(tmp_path, constraint.reference_control(20e-12, APPLY, RUN, measure, doublings=4, unit=1e-5), "short")
    with pytest.raises(ConstraintError, match="after 4 doublings"):
        constraint.read_reference(got, "rc")


def test_the_start_separation_at_ss_s_slowest_point():
    # hd ss: 5 ns slews, slew_derate_from_library 1 between 10% and 90%; the kit's largest setup
    # there is 4.85 ns, so the search must start beyond it
    start = constraint.start_separation(5e-9, 5e-9, 0.9e-9, 1.0, 0.1, 0.9)
    assert start == pytest.approx(14.3e-9) and start > 4.85e-9
    with pytest.raises(ConstraintError, match="not two shares"):
        constraint.start_separation(5e-9, 5e-9, 0.9e-9, 1.0, 0.9, 0.1)


def test_the_criterion_against_the_kit_s():
    constraint.criterion_matches(10.0, "hd sdfrtp_1")
    constraint.criterion_matches(None, "a kit that gives none")
    with pytest.raises(ConstraintError, match="hd sdfrtp_1: the kit's violation_delay_degrade_pct is 5, the project's criterion 10"):
        constraint.criterion_matches(5.0, "hd sdfrtp_1")


def test_the_reference_s_last_run_is_the_far_end(tmp_path):
    # judged in the reference search, the far end is not run again: the same constraint is found
    # with one run fewer, and a reference whose last run fails is a bracket that does not hold
    measure = [f"meas tran m find v(x) at={T_CLK:.6e}"]
    lines = constraint.reference_control(20e-12, APPLY, RUN, measure, judge=judge(T_CLK), unit=1e-5)
    got = rc_deck(tmp_path, lines + constraint.bisect_control("ref", -0.5e-9, APPLY, RUN, judge(T_CLK),
                                                             far_judged=True))
    assert constraint.read_bisection(got, "rc") == pytest.approx(exact(T_CLK), abs=0.2e-12)
    text = constraint.bisect_control("ref", -0.5e-9, APPLY, RUN, judge(T_CLK), far_judged=True)
    assert sum(l.startswith("tran ") for l in text) == 2 and "let far_ok = 0" not in text
    # a judge no run can pass
    late = judge(T_CLK)[:1] + [f"if vx > {2 * VDD:g}"] + judge(T_CLK)[2:]
    lines = constraint.reference_control(20e-12, APPLY, RUN, measure, judge=late, unit=1e-5)
    got = rc_deck(tmp_path, lines + constraint.bisect_control("ref", -0.5e-9, APPLY, RUN, judge(T_CLK),
                                                             far_judged=True), "fails")
    with pytest.raises(ConstraintError, match="the far end of the bracket fails"):
        constraint.read_bisection(got, "rc")


def test_a_time_is_printed_exactly():
    # -240.5878 ps is -241 whole picoseconds and a rest of 0.4122: six digits of echo alone lose it
    ps = lambda w, r: {"x_whole": w, "x_rest": r, "x_unit": 1e-12}
    assert constraint.exact_value(ps(-241, 0.4122), "x") == pytest.approx(-240.5878e-12, abs=1e-18)
    assert constraint.exact_value(ps(-241, 1.0), "x") == pytest.approx(-240e-12, abs=1e-18)
    assert constraint.exact_value({"x_whole": -241, "x_unit": 1e-12}, "x") is None
    with pytest.raises(ConstraintError, match="not a whole count"):
        constraint.exact_value(ps(-240.5, 0.2), "x")
    with pytest.raises(ConstraintError, match="not a whole count"):
        constraint.exact_value(ps(-241, 1.0001), "x")
    with pytest.raises(ConstraintError, match="not a whole count"):
        constraint.exact_value(ps(1e6, 0.0), "x")


@pytest.mark.parametrize("off, narrow, wide", [(0.0, 2, 0), (30e-12, 2, 1), (-30e-12, 1, 1), (2e-9, 0, 2)])
def test_a_seeded_bracket_finds_the_same_constraint_in_fewer_steps(tmp_path, off, narrow, wide):
    # seeded within its width (both seeded ends judged, no wide end run); more than its width on
    # the passing side (both pass, the lower is the far end and the near end is judged wide); on
    # the failing side (seed + width fails: the near end, and the far end is judged wide); and
    # outside the bracket (no seeded run)
    want = exact(T_CLK)
    lines = [f"let guess = {want + off:.6e}"] + constraint.bisect_control(
        0.5e-9, -0.5e-9, APPLY, RUN, judge(T_CLK), seed="guess", width=20e-12)
    got = rc_deck(tmp_path, lines, f"seed{narrow}{wide}")
    assert constraint.read_bisection(got, "rc") == pytest.approx(want, abs=0.2e-12)
    assert (got["narrow"], got["wide"]) == (narrow, wide)
    plain = rc_deck(tmp_path, constraint.bisect_control(0.5e-9, -0.5e-9, APPLY, RUN, judge(T_CLK)), "plain")
    assert got["steps"] <= plain["steps"]
    if wide == 0:
        # a 40 ps bracket is 0.078 ps wide after 9 halvings
        assert got["steps"] <= 9 < plain["steps"]
    assert plain["narrow"] == 0 and plain["wide"] == 2


def test_a_seeded_bracket_still_fails_where_nothing_brackets(tmp_path):
    lines = ["let guess = 0"] + constraint.bisect_control(50e-12, -0.5e-9, APPLY, RUN, judge(T_CLK),
                                                          seed="guess", width=20e-12)
    got = rc_deck(tmp_path, lines, "nothing")
    with pytest.raises(ConstraintError, match="the far end of the bracket fails"):
        constraint.read_bisection(got, "rc")
    with pytest.raises(ConstraintError, match="needs a width"):
        constraint.bisect_control(0.5e-9, -0.5e-9, APPLY, RUN, judge(T_CLK), seed="guess")


# the secant search: D and a clock step at T_CLK each drive x through R, so x crosses 3/4 of VDD
# T_CLK + tau ln(2 (1 + exp(-s / tau))) after the clock, with tau = R C / 2 and s the separation
# between the middles of D's edge and the clock's; this "clock-to-Q" degrades smoothly as s shrinks, as a flop's does near its
# setup, and never crosses where D comes after the run
TAU = R * C / 2
CQ = TAU * math.log(2)
TWO = [f"* synthetic degrading cell for the secant search", f"VD d 0 pwl(0 0 1n 0 1.001n {VDD:g})",
       f"VC c 0 pwl(0 0 {T_CLK:.6e} 0 {T_CLK + EDGE:.6e} {VDD:g})", f"R1 d x {R:g}", f"R2 c x {R:g}", f"C1 x 0 {C:g}"]
APPLY_TWO = [f"let t1 = {T_CLK + EDGE / 2:.6e} - sep - {EDGE / 2:.6e}", f"let t2 = t1 + {EDGE:.6e}",
             f"alter @vd[pwl] = [ 0 0 $&t1 0 $&t2 {VDD:g} ]"]
# a measure that finds no crossing fails the deck, so it runs only where x gets there
MEASURE_TWO = ["meas tran xmax max v(x)", f"if xmax > {0.75 * VDD:g}", f"meas tran tx when v(x)={0.75 * VDD:g} rise=1",
               f"let m = tx - {T_CLK + EDGE / 2:.6e}", "end"]


RUN_TWO = [f"tran 1p {T_CLK + EDGE / 2 + 3 * CQ:.6e} 0 1p"]


def two_deck(tmp_path, control: list[str], name: str) -> dict:
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(TWO + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n")
    return ngspice.run(deck)


def judge_two(share: float) -> list[str]:
    at = T_CLK + EDGE / 2 + share * CQ
    return [f"meas tran vx find v(x) at={at:.6e}", f"if vx > {0.75 * VDD:g}", "let ok = 1", "else", "let ok = 0", "end"]


def root_two(share: float) -> float:
    # tau ln(2 (1 + e)) = share tau ln 2, so e = 2^(share - 1) - 1, s = -tau ln e
    return -TAU * math.log(2 ** (share - 1) - 1)


def secant(far, near, share, **kw) -> list[str]:
    return constraint.bisect_control(far, near, APPLY_TWO, RUN_TWO, judge_two(share), measure=MEASURE_TWO,
                                     limit=f"{share * CQ:.6e}", **kw)


def test_the_secant_search_on_a_continuous_degradation(tmp_path):
    # 10%: s = -tau ln(2^0.1 - 1) = 2.634 tau, 131.7 ps
    # both ends cross: the near end 40 ps after the clock, late by 93.2 ps against 38.1 ps
    got = two_deck(tmp_path, secant(0.3e-9, -40e-12, 1.1), "secant")
    want = root_two(1.1)
    assert want == pytest.approx(131.7e-12, abs=0.1e-12)
    assert constraint.read_bisection(got, "two") == pytest.approx(want, abs=0.2e-12)
    halved = two_deck(tmp_path, constraint.bisect_control(0.3e-9, -40e-12, APPLY_TWO, RUN_TWO, judge_two(1.1)),
                      "halved")
    assert constraint.read_bisection(halved, "two") == pytest.approx(want, abs=0.2e-12)
    assert got["secant"] == got["steps"] < halved["steps"] and halved["secant"] == 0


def test_a_near_end_that_never_crosses_is_halved_first(tmp_path):
    # D 0.5 ns after the clock never lifts x past 3/4 of VDD before the run ends
    got = two_deck(tmp_path, secant(0.3e-9, -0.5e-9, 1.1), "outright")
    assert constraint.read_bisection(got, "two") == pytest.approx(root_two(1.1), abs=0.2e-12)
    assert 1 <= got["secant"] < got["steps"]
    crossed = two_deck(tmp_path, secant(0.3e-9, -40e-12, 1.1), "crossed")
    assert got["steps"] - got["secant"] > crossed["steps"] - crossed["secant"]


@pytest.mark.parametrize("slack, ok", [(0, True), (-1, False)])
def test_just_past_the_step_count_of_a_secant_search(tmp_path, slack, ok):
    need = two_deck(tmp_path, secant(0.3e-9, -40e-12, 1.1), "need")["steps"]
    got = two_deck(tmp_path, secant(0.3e-9, -40e-12, 1.1, steps=int(need) + slack), f"steps{slack}")
    if ok:
        assert constraint.read_bisection(got, "two") == pytest.approx(root_two(1.1), abs=0.2e-12)
    else:
        with pytest.raises(ConstraintError, match=rf"two: the bracket is .* ps wide after {int(need) - 1} steps"):
            constraint.read_bisection(got, "two")


def test_a_negative_constraint_by_secant(tmp_path):
    # 2.5 tau ln 2: e = 2^1.5 - 1, s = -30.2 ps
    want = root_two(2.5)
    assert want == pytest.approx(-30.2e-12, abs=0.1e-12)
    got = two_deck(tmp_path, secant(0.5e-9, -0.5e-9, 2.5), "negative")
    assert constraint.read_bisection(got, "two") == pytest.approx(want, abs=0.2e-12) and got["secant"] >= 1


@pytest.mark.parametrize("far, near", [(1e-9, 0.1e-9), (0.14e-9, -0.5e-9)])
def test_a_bracket_with_the_root_near_either_end(tmp_path, far, near):
    # near the near end: a small g there against the far end's; near the far end: the reverse
    got = two_deck(tmp_path, secant(far, near, 1.1), f"ends{far:g}")
    assert constraint.read_bisection(got, "two") == pytest.approx(root_two(1.1), abs=0.2e-12)
    assert got["secant"] >= 1


def test_a_measure_needs_its_limit():
    with pytest.raises(ConstraintError, match="needs both a measure and its limit"):
        constraint.bisect_control(0.5e-9, -0.5e-9, APPLY_TWO, RUN_TWO, judge_two(1.1), measure=MEASURE_TWO)


def test_the_judge_alone_moves_the_ends(tmp_path):
    # a limit looser than the judge (1.3 against 1.1 clock-to-Qs): runs between the two roots fail
    # with g < 0, so they lend the secant nothing and the bracket still closes on the judge's root
    lines = constraint.bisect_control(0.3e-9, -40e-12, APPLY_TWO, RUN_TWO, judge_two(1.1), measure=MEASURE_TWO,
                                      limit=f"{1.3 * CQ:.6e}")
    got = two_deck(tmp_path, lines, "looser")
    assert constraint.read_bisection(got, "two") == pytest.approx(root_two(1.1), abs=0.2e-12)
    assert root_two(1.3) < root_two(1.1) - 30e-12
