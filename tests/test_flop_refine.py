import math
from pathlib import Path
from types import SimpleNamespace as NS

import numpy as np
import pytest

from umber_ring import flop, flop_deck, flop_gate, flop_liberty, flop_pulse, flop_refine, flop_second, nldm
from umber_ring.flop_deck import CQ, Point
from umber_ring.flop_scenarios import Scenario, all_scenarios
from umber_ring.flop_sweep import FlopBuildError
from umber_ring.header import CONSTRAINED, RELATED

CASES = Path(__file__).resolve().parent / "cases"
KIT = ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
SETUP = Scenario("setup", "D", True, "CLK", (("RESET_B", 1),), (), 0, 1)
OTHER = Scenario("setup", "D", True, "CLK", (("RESET_B", 1), ("SCD", 1)), (), 0, 1)
PULSE = Scenario("pulse", "CLK", True, "CLK", (("RESET_B", 1),), (("D", 1),), 0, 1)


def work(tag="hd-plain-tt", excluded=False):
    t = NS(tag=tag, hdr=NS(time_scale=lambda: 1e-9), excluded=excluded, corner="tt")
    return NS(t=t, tag=tag, cell="ff", hdr=None, tables={}, load=1e-15, netlist="ff.sp", ports=[], models="m",
              fk=NS(inputs=[]), cq=None)


def two_axis(kit=KIT, scenarios=(SETUP,), variables=(RELATED, CONSTRAINED), **kw):
    t = flop_refine.ConstraintTable(work(**kw), ("D", "CLK", "setup_rising", "rise_constraint"), list(scenarios),
                                    variables, kit, table=nldm.Table("setup", list(kit[0]), list(kit[1]),
                                                                     cap=flop_pulse.INSERT),
                                    known=(list(kit[0]), list(kit[1])))
    t.gate = flop_gate.gate_point(variables, kit[0], kit[1])
    return t


def rows(f, pts):
    return [{"related_slew": x, "constrained_slew": y, "value_s": f(x, y)} for x, y in pts]


def drive(t, f, rounds=40, limit=flop_refine.MAX_BISECTIONS):
    """Runs a table's rounds on a surface f (s) in place of ngspice."""
    r = flop_refine.Refinement([t], limit)
    for _ in range(rounds):
        jobs, keys = r.batch()
        if not jobs:
            return t
        r.take(keys, [rows(lambda x, y, sc=k[2]: f(x, y, sc), k[3]) for k in keys])
    raise AssertionError("refinement did not end")


def knee(x, y, sc=None):
    # setup-like: falls steeply with the clock's slew below 0.25 ns
    return (90 + 60 * math.exp(-x / 0.08) + 20 * y) * 1e-12


def start(t, f):
    for sc in t.scenarios:
        pts = t.grid()
        t.take("point", sc, pts, rows(lambda x, y: f(x, y, sc), pts))
    t.step()
    return t


def first_step(t, f):
    """Runs the shipped grid's centres, and the edge midpoints where a centre errs, up to the
    first refinement step."""
    while t.before is None:
        pts = sorted(t.required() - set(t.data[SETUP.label()]))
        assert pts
        t.take("point", SETUP, pts, rows(f, pts))
        t.step()
    return t


# two-axis refinement

def test_a_knee_inserts_on_the_clock_s_axis_alone():
    t = drive(start(two_axis(), knee), knee)
    s = t.summary()
    assert t.done and s["added_1"] and not s["added_2"]
    assert s["added_1"] == [0.07125, 0.1325, 0.255]
    assert abs(s["after_s"]) <= nldm.half_bound(0.1) * 2e-9 and abs(s["before_s"]) > 10e-12


def corners(centre_error_ps, base=(10, 12, 14, 17)):
    """A 2 x 2 grid whose corners all differ (ps) and whose centre errs by the given ps against
    their bilinear value; the edge midpoints lie on the edges' lines."""
    a, b, c, d = base
    k = ([0.1, 0.3], [0.2, 0.6])
    v = {(0.1, 0.2): a, (0.1, 0.6): b, (0.3, 0.2): c, (0.3, 0.6): d}
    v[(0.2, 0.4)] = (a + b + c + d) / 4 + centre_error_ps
    v |= {(0.2, 0.2): (a + c) / 2, (0.2, 0.6): (b + d) / 2, (0.1, 0.4): (a + b) / 2, (0.3, 0.4): (c + d) / 2}
    return k, lambda x, y, sc=None: v[(x, y)] * 1e-12


@pytest.mark.parametrize("err, inserts", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_a_centre_just_past_half_the_bound_inserts_and_one_just_within_does_not(err, inserts):
    # about 13 ps: half the bound is 1 ps
    k, f = corners(err)
    t = first_step(start(two_axis(k), f), f)
    assert t.before == pytest.approx(err * 1e-12)
    assert (len(t.table.index_1) + len(t.table.index_2) > 4) == inserts
    assert t.done != inserts


@pytest.mark.parametrize("err, inserts", [(2.4, False), (-2.4, False), (2.6, True)])
def test_a_negative_constraint_s_bound_is_taken_on_its_magnitude(err, inserts):
    # about -100 ps: half the bound is 2.5 ps on its size, where a signed 2.5% would give 1 ps
    k, f = corners(err, (-95, -98, -102, -105))
    t = first_step(start(two_axis(k), f), f)
    assert (len(t.table.index_1) + len(t.table.index_2) > 4) == inserts


@pytest.mark.parametrize("used, fails", [(flop_pulse.INSERT - 1, False), (flop_pulse.INSERT, True)])
def test_the_insertion_limit_just_past_fails_by_name(used, fails):
    k, f = corners(5.0)
    t = start(two_axis(k), f)
    t.table.insertions = [used, used]
    if fails:
        with pytest.raises(nldm.RefineError, match="hd-plain-tt ff D setup_rising rise_constraint from CLK"):
            first_step(t, f)
    else:
        first_step(t, f)
        assert sum(t.table.insertions) > 2 * used


def test_an_excluded_build_keeps_the_miss_and_lists_it():
    k, f = corners(5.0)
    t = start(two_axis(k, excluded=True), f)
    t.table.insertions = [flop_pulse.INSERT] * 2
    while not t.missed:
        pts = sorted(t.required() - set(t.data[SETUP.label()]))
        t.take("point", SETUP, pts, rows(f, pts))
        t.step()
    assert t.missed and not t.required()
    flops = {"hd-plain-tt": {"ff": {"constraints": []}}}
    t.w.tables = {t.key: NS(related=k[0], constrained=k[1], template="vio_2_2", values=np.zeros((2, 2)))}
    assert flop_refine.finish([t], flops) == [t.missed]


def test_the_larger_scenario_is_refined_on_in_both_orders():
    # the second state lies up to 30 ps above the first at the clock's fastest slews, and below it
    # at the slowest
    up = lambda x, y, sc: knee(x, y) + ((30 * math.exp(-x / 0.05) - 5 * x) * 1e-12 if sc == OTHER else 0.0)
    for order in ((SETUP, OTHER), (OTHER, SETUP)):
        t = drive(start(two_axis(scenarios=order), up), up)
        m = t.values()
        assert m[(0.01, 0.01)] == pytest.approx(up(0.01, 0.01, OTHER) / 1e-9)
        assert m[(0.5, 0.5)] == pytest.approx(knee(0.5, 0.5) / 1e-9)
        assert set(t.data[SETUP.label()]) == set(t.data[OTHER.label()])


def test_a_new_point_is_seeded_by_the_last_grid_known_whole():
    t = start(two_axis(), knee)
    assert t.seed(SETUP, (0.255, 0.255)) == pytest.approx(
        nldm.bilinear(KIT[0], KIT[1], [[knee(x, y) for y in KIT[1]] for x in KIT[0]], 0.255, 0.255))
    (job, key), _ = t.jobs()
    assert key[1] == "point" and job[2][-1] == [t.seed(SETUP, p) for p in key[3]]


def test_the_deck_takes_seeds_from_outside(hd_tt):
    sdfrtp = flop.load_flops(CASES / "flop_sdfrtp.toml")["sdfrtp_1"]
    sc = next(s for s in all_scenarios(sdfrtp) if s.label() == "hold.D.rise.RESET_B-1_SCD-0_SCE-0")
    pts = [Point(0.01, 0.01, 1e-15), Point(0.255, 0.01, 1e-15)]
    args = (sc, pts, hd_tt, "cell", "cell.sp", ["CLK", "D", "Q"], ["CLK", "D"], "tt", "models.lib",
            CQ(0.9e-9, 0.4e-9), 5e-12, "x", "secant")
    text = flop_deck.deck(*args, seed_values=[None, -4.2e-11])
    assert f"let s_hi = -4.200000e-11 + {flop_deck.SEED_TABLE:.6e}" in text
    assert text.count("let s_hi =") == 1
    with pytest.raises(Exception, match="1 seeds for 2 points"):
        flop_deck.deck(*args, seed_values=[None])


# the count of bisections

def test_the_bisection_count_just_past_its_limit_fails_by_name():
    t = start(two_axis(), knee)
    used = t.bisections
    jobs, keys = flop_refine.Refinement([t], 10 ** 6).batch()
    planned = sum(len(k[3]) for k in keys)
    flop_refine.Refinement([t], used + planned).batch()
    with pytest.raises(FlopBuildError, match=f"hd-plain-tt: {used + planned} constraint bisections would pass "
                                             f"the limit of {used + planned - 1}"):
        flop_refine.Refinement([t], used + planned - 1).batch()


def test_the_count_is_per_configuration():
    a, b = start(two_axis(tag="hd-plain-tt"), knee), start(two_axis(tag="hdll-plain-tt"), knee)
    _, keys = flop_refine.Refinement([a], 10 ** 6).batch()
    one = a.bisections + sum(len(k[3]) for k in keys)
    flop_refine.Refinement([a, b], one).batch()


# the gate point

def test_the_gate_point_lies_off_the_grid_and_is_never_refined_on():
    t = drive(start(two_axis(), knee), knee)
    g = t.gate
    assert g == (0.1733333, 0.8333333)
    assert g[0] not in t.table.index_1 and g[1] not in t.table.index_2
    assert KIT[1][-2] < g[1] < KIT[1][-1]
    assert all(g not in pts for pts in t.data.values())
    assert set(t.gates) == {SETUP.label()}


def test_the_gate_point_follows_the_template_s_order():
    assert flop_gate.gate_point((RELATED, CONSTRAINED), [0.01, 0.5], [0.02, 0.4, 1.5]) == (0.1733333, 0.7666667)
    # constrained first: index_1 is the constrained pin's transition
    assert flop_gate.gate_point((CONSTRAINED, RELATED), [0.01, 0.5], [0.02, 0.4, 1.5]) == (0.1733333, 0.1466667)
    assert flop_gate.gate_point((RELATED,), [0.01, 0.1, 0.5], None) == (0.04, None)
    with pytest.raises(FlopBuildError, match="not built"):
        flop_gate.gate_point(("input_net_transition", CONSTRAINED), [0.01, 0.5], [0.01, 0.5])


def gate_summary(pin, ttype, rel, con, own_ns):
    return {"pin": pin, "related_pin": "CLK", "timing_type": ttype, "table": "rise_constraint",
            "gate": {"related_slew": rel, "constrained_slew": con, "value_s": own_ns * 1e-9}}


LIB = (CASES / "gate_tables.lib").read_text()
# by hand: the twisted setup table at a third into both intervals, 4/9 0.12 + 2/9 0.25 + 2/9 0.14 + 1/9 0.30;
# the hold table with the constrained transition first, a third into [0.02, 0.4] and into [0.01, 0.5]
SETUP_AT = (0.1733333, 0.7666667, (4 * 0.12 + 2 * 0.25 + 2 * 0.14 + 0.30) / 9)
HOLD_AT = (0.1733333, 0.1466667, -(4 * 0.11 + 2 * 0.21 + 2 * 0.12 + 0.25) / 9)


def test_the_gate_reads_the_written_table_off_the_grid_by_hand():
    s = [gate_summary("D", "setup_rising", *SETUP_AT), gate_summary("D", "hold_rising", *HOLD_AT),
         gate_summary("CLK", "min_pulse_width", 0.04, None, 0.16)]
    s[2]["related_pin"] = "CLK"
    got, misses = flop_gate.gate_rows("x", "ff_gate", LIB, s, 1e-9)
    assert not misses
    assert got[0]["table_s"] == pytest.approx(SETUP_AT[2] * 1e-9, rel=1e-6)
    assert got[1]["table_s"] == pytest.approx(HOLD_AT[2] * 1e-9, rel=1e-6)
    # the pulse width: a third into [0.01, 0.1], 0.14 + (0.2 - 0.14) / 3
    assert got[2]["table_s"] == pytest.approx(0.16e-9, rel=1e-6)


@pytest.mark.parametrize("factor, ok", [(1.0 / 1.0499, True), (1.0 / 1.0501, False), (1.0 / 0.9501, True),
                                        (1.0 / 0.9499, False)])
def test_a_gate_row_just_past_five_percent_fails_in_both_signs(factor, ok):
    # the setup table's 0.173 ns: 5% is 8.7 ps, past 2 ps
    own = SETUP_AT[2] * factor
    rows_, misses = flop_gate.gate_rows("x", "ff_gate", LIB, [gate_summary("D", "setup_rising", *SETUP_AT[:2], own)], 1e-9)
    assert rows_[0]["ok"] == ok and bool(misses) != ok


@pytest.mark.parametrize("delta_ps, ok", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_a_gate_row_just_past_two_ps_fails_in_both_signs(delta_ps, ok):
    assert flop_gate.within_gate(20e-12, 20e-12 + delta_ps * 1e-12) == ok
    assert flop_gate.within_gate(20e-12 + delta_ps * 1e-12, 20e-12) == (abs(delta_ps) <= 2.0)


@pytest.mark.parametrize("gate", [None, {}, {"related_slew": 0.17, "constrained_slew": 0.77, "value_s": "n/a"},
                                  {"related_slew": 0.17, "constrained_slew": 0.77, "value_s": float("nan")}])
def test_a_missing_or_garbled_gate_row_fails(gate):
    s = gate_summary("D", "setup_rising", *SETUP_AT)
    s["gate"] = gate
    _, misses = flop_gate.gate_rows("x", "ff_gate", LIB, [s], 1e-9)
    assert len(misses) == 1 and "no gate run" in misses[0]


def test_a_table_missing_from_the_liberty_fails():
    s = gate_summary("SCD", "setup_rising", *SETUP_AT)
    _, misses = flop_gate.gate_rows("x", "ff_gate", LIB, [s], 1e-9)
    assert len(misses) == 1 and "not in the written Liberty" in misses[0]


# pulse widths

def pulse_table(needed, kit=(0.01, 0.5, 1.5)):
    """A pulse width whose needed width is needed(slew) (s) and whose drawable minimum is a
    straight 1.6667 ns a ns of slew, as hd's 20 to 80% ramp draws it."""
    w = work()
    t = flop_refine.ConstraintTable(w, ("CLK", "CLK", "min_pulse_width", "rise_constraint"), [PULSE], (RELATED,),
                                    (list(kit), None), pulse_index=list(kit))
    t.least = lambda s: s / 0.6 * 1e-9 + 0.1e-12
    return t, lambda x, y, sc=None: max(needed(x), t.least(x))


def pulse_rows(t, f):
    def make(pts):
        return [{"related_slew": x, "constrained_slew": None, "value_s": f(x, None),
                 **({"least": True} if f(x, None) == t.least(x) else {})} for x, _ in pts]
    return make


def drive_pulse(t, f, rounds=40):
    make = pulse_rows(t, f)
    t.take("point", PULSE, t.grid(), make(t.grid()))
    t.step()
    r = flop_refine.Refinement([t])
    for _ in range(rounds):
        jobs, keys = r.batch()
        if not jobs:
            return t
        r.take(keys, [make(k[3]) for k in keys])
    raise AssertionError("refinement did not end")


def test_the_drawable_minimum_s_slew_is_found_and_inserted():
    needed = lambda s: (150 + 40 * s) * 1e-12
    t, f = pulse_table(needed)
    drive_pulse(t, f)
    c = t.crossover
    crossing = 150 / (1000 / 0.6 - 40)
    assert c["done"] and c["lo"][0] < crossing <= c["hi"]
    assert t.least(c["hi"]) - c["lo"][1] <= nldm.half_bound(c["lo"][1] * 1e9) * 1e-9
    assert c["hi"] in t.pulse_index and len(c["trials"]) <= flop_pulse.CROSSOVER_STEPS
    # above it the minimum is written exactly and nothing is inserted
    assert [x for x in t.pulse_index if x > c["hi"]] == [0.5, 1.5]
    assert all(t.merged()[(x, None)][1] for x in (0.5, 1.5))
    # the gate lies a third into the first interval, below that slew
    assert t.gate == (float(f"{0.01 + (c['hi'] - 0.01) / 3:.7g}"), None) and t.gate[0] < c["hi"]
    assert t.summary()["before_s"] == pytest.approx(
        t.least(c["hi"]) - (f(0.01, None) + (f(0.5, None) - f(0.01, None)) * (c["hi"] - 0.01) / 0.49))


def test_below_the_drawable_minimum_s_slew_one_axis_is_refined():
    # a needed width that bends within the first interval
    needed = lambda s: (150 + 300 * (1 - math.exp(-s / 0.03))) * 1e-12
    t, f = pulse_table(needed)
    drive_pulse(t, f)
    hi = t.crossover["hi"]
    below = [x for x in t.pulse_index if x < hi]
    assert len(below) > 1 and t.inserted == len(below) - 1
    for a, b in zip(below + [hi], below[1:] + [hi]):
        if a < b:
            m = nldm.mid(a, b)
            assert abs(f(m, None) - (f(a, None) + f(b, None)) / 2) <= nldm.half_bound(f(m, None) * 1e9) * 1e-9 * 2


def test_a_pulse_width_that_never_meets_the_drawable_minimum_refines_its_whole_axis():
    t, f = pulse_table(lambda s: (3000 + 2000 * math.sqrt(s)) * 1e-12)
    drive_pulse(t, f)
    assert t.crossover is None and t.done and t.inserted > 0 and t.pulse_index[-1] == 1.5


def test_a_narrowest_pulse_that_passes_before_one_that_does_not_fails_by_name():
    t, f = pulse_table(lambda s: (150 + 40 * s) * 1e-12)
    rows_ = [{"related_slew": 0.01, "constrained_slew": None, "value_s": 0.2e-10},
             {"related_slew": 0.5, "constrained_slew": None, "value_s": t.least(0.5), "least": True},
             {"related_slew": 1.5, "constrained_slew": None, "value_s": 3e-9}]
    t.take("point", PULSE, t.grid(), rows_)
    with pytest.raises(FlopBuildError, match="passes at 0.5 but not at a slower slew"):
        t.step()


def test_the_crossover_trial_by_hand():
    # level needed width 150 ps against 1.6667 ns a ns: the crossing at 0.09 ns
    least = lambda s: s / 0.6 * 1e-9
    assert flop_pulse.crossover_trial((0.01, 150e-12), None, 0.5, least) == pytest.approx(0.09, rel=1e-6)
    # a line through (0.01, 140 ps) and (0.05, 150 ps) meets it at 150 + 250 (s - 0.05) = 1666.7 s
    assert flop_pulse.crossover_trial((0.05, 150e-12), (0.01, 140e-12), 0.5, least) == pytest.approx(
        137.5 / (1000 / 0.6 - 250), rel=1e-6)
    # kept a hundredth of the bracket inside its ends
    assert flop_pulse.crossover_trial((0.01, 1e-15), None, 0.5, least) == pytest.approx(0.01 + 0.49 / 100)
    assert flop_pulse.crossover_trial((0.01, 1e-9), None, 0.5, least) == pytest.approx(0.5 - 0.49 / 100)


# results

def test_the_records_carry_the_shipped_index_and_value():
    t = drive(start(two_axis(), knee), knee)
    k = NS(related=KIT[0], constrained=KIT[1], template="vio_3_3_1",
           values=np.array([[knee(x, y) / 1e-9 + 1 for y in KIT[1]] for x in KIT[0]]))
    t.w.tables = {t.key: k}
    (r,) = t.records()
    assert r["kit_index_1"] == KIT[0] and len(r["points"]) == len(t.table.index_1) * 3
    on = {(p["related_slew"], p["constrained_slew"]): p["kit_s"] for p in r["points"]}
    assert on[(0.5, 0.5)] == pytest.approx((knee(0.5, 0.5) / 1e-9 + 1) * 1e-9)
    assert on[(0.255, 0.5)] is None
    # the second run stays at the shipped grid's middle
    assert (flop_second.second_point(r)["related_slew"], flop_second.second_point(r)["constrained_slew"]) == (0.5, 0.5)


def test_a_refined_table_is_written_whole_with_its_own_template():
    t = drive(start(two_axis(), knee), knee)
    t.w.tables = {t.key: NS(related=KIT[0], constrained=KIT[1], template="vio_2_3", values=np.zeros((3, 3)))}
    (r,) = t.records()
    r["cell"] = "ff_axes"
    hdr = NS(text=(CASES / "constraint_axes.lib").read_text(), time_scale=lambda: 1e-9)
    (g,) = flop_liberty.flop_constraint_groups({"kind": "x", "constraints": [r]}, hdr)["D"]
    tb = g.tables["rise_constraint"]
    assert tb.index_1 == t.table.index_1 and flop_liberty.template_name(tb) == "vio_6_3"
    assert flop_liberty.lookup(tb, 0.255, 0.5) == pytest.approx(knee(0.255, 0.5) / 1e-9)


def test_a_table_whose_refinement_did_not_end_fails():
    t = start(two_axis(), knee)
    with pytest.raises(FlopBuildError, match="refinement did not end"):
        flop_refine.finish([t], {"hd-plain-tt": {"ff": {"constraints": []}}})


@pytest.mark.parametrize("used, fails", [(flop_pulse.INSERT - 1, False), (flop_pulse.INSERT, True)])
def test_a_pulse_width_s_insertion_limit_just_past_fails_by_name(used, fails):
    # one midpoint, 0.255 ns, errs past half the bound on the first step
    t, f = pulse_table(lambda s: (3000 + 2000 * math.sqrt(s)) * 1e-12)
    make = pulse_rows(t, f)
    t.take("point", PULSE, t.grid(), make(t.grid()))
    t.step()
    mids = sorted(t.required() - set(t.data[PULSE.label()]))
    assert mids == [(0.255, None), (1.0, None)]
    t.take("point", PULSE, mids, make(mids))
    t.inserted = used
    if fails:
        with pytest.raises(nldm.RefineError, match="CLK min_pulse_width rise_constraint from CLK: past half the bound"):
            t.step()
    else:
        t.step()
        assert t.inserted == used + 1 and 0.255 in t.pulse_index


def test_the_crossover_s_trial_limit_just_past_fails_by_name(monkeypatch):
    needed = lambda s: (150 + 40 * s) * 1e-12
    t, f = pulse_table(needed)
    drive_pulse(t, f)
    used = len(t.crossover["trials"])
    assert used > 1
    monkeypatch.setattr(flop_pulse, "CROSSOVER_STEPS", used)
    t, f = pulse_table(needed)
    drive_pulse(t, f)
    assert t.crossover["done"] and len(t.crossover["trials"]) == used
    monkeypatch.setattr(flop_pulse, "CROSSOVER_STEPS", used - 1)
    t, f = pulse_table(needed)
    with pytest.raises(FlopBuildError, match="CLK min_pulse_width rise_constraint from CLK: the slew where the drawable "
                                             f"minimum takes over is not found within {used - 1} trials"):
        drive_pulse(t, f)


@pytest.mark.parametrize("gap_ps, done", [(3.74, True), (3.76, False)])
def test_the_crossover_ends_just_within_half_the_bound(gap_ps, done):
    # 150 ps at the bracket's low end: half the bound is 2.5% of it, 3.75 ps
    t, _ = pulse_table(lambda s: 150e-12)
    hi = (150e-12 + gap_ps * 1e-12 - 0.1e-12) * 0.6 / 1e-9
    assert flop_pulse.crossover_done(t, {"lo": (0.05, 150e-12), "hi": hi}) == done
