import numpy as np
import pytest

from umber_ring import cells, predict
from umber_ring.predict import PredictError

CELL = "sky130_fd_sc_hd__nand3_2"


@pytest.fixture
def stage(cases):
    return predict.tied_stage((cases / "tied_stage.lib").read_text(), CELL, cells.load()["nand3_2"], "tied_stage.lib")


def test_the_tied_group_is_read(stage):
    assert (stage.c_rise, stage.c_fall, stage.c_z) == (0.004, 0.003, 0.0)
    # the (B&C) group, not the (!B&C) one written first
    assert stage.at("cell_rise", 0.01, 0.005) == pytest.approx(0.014 + 0.2 * 0.01 + 5 * 0.005)


def test_fixed_point_by_hand(stage):
    # fan-out 2: loads 0.008 (rise) and 0.006 (fall), in the last index_2 interval.
    # s_r = 0.002 + 0.2 s_f + 1.5 * 0.008 and s_f = 0.001 + 0.3 s_r + 1.2 * 0.006, so
    # s_r = 0.01564 / 0.94 = 0.0166383 and s_f = 0.0082 + 0.3 s_r = 0.0131915, both off the grid
    # in the last index_1 interval
    fp = predict.fixed_point(stage, 2)
    s_r = 0.01564 / 0.94
    s_f = 0.0082 + 0.3 * s_r
    assert fp["slew_rise"] == pytest.approx(s_r, rel=1e-7) and fp["slew_fall"] == pytest.approx(s_f, rel=1e-7)
    assert fp["delay_rise"] == pytest.approx(0.014 + 0.2 * s_f + 5 * 0.008, rel=1e-7)
    assert fp["delay_fall"] == pytest.approx(0.01 + 0.25 * s_r + 3 * 0.006, rel=1e-7)
    assert fp["pair"] == pytest.approx(fp["delay_rise"] + fp["delay_fall"])
    # fan-out 1: loads 0.004 and 0.003, in the first index_2 interval, slews off the grid too
    fp1 = predict.fixed_point(stage, 1)
    s_r1 = (0.002 + 0.006 + 0.2 * (0.001 + 0.0036)) / 0.94
    assert fp1["slew_rise"] == pytest.approx(s_r1, rel=1e-7)


def test_fixed_point_fails_to_settle_within_its_count(stage):
    with pytest.raises(PredictError, match="did not settle within 3 rounds"):
        predict.fixed_point(stage, 2, rounds=3)


def test_a_missing_or_garbled_group_fails_by_name(cases):
    text = (cases / "tied_stage.lib").read_text()
    ck = cells.load()["nand3_2"]
    with pytest.raises(PredictError, match=r"0 timing groups of A under \(B&C\)"):
        predict.tied_stage(text.replace('when : "(B&C)"', 'when : "(B&!C)"'), CELL, ck, "x")
    with pytest.raises(PredictError, match="lacks rise_capacitance"):
        predict.tied_stage(text.replace("rise_capacitance : 0.004;", ""), CELL, ck, "x")
    with pytest.raises(PredictError, match="does not parse"):
        predict.tied_stage(text.replace('related_pin : "A";\n        timing_type : combinational;\n        when : "(B&C)"',
                                        'related_pin : "A" ;; }}'), CELL, ck, "x")


@pytest.mark.parametrize("senses, first", [(("positive_unate", "negative_unate"), 0.02),
                                           (("negative_unate", "positive_unate"), 9.0)])
def test_with_no_when_the_group_of_the_chain_s_sense(cases, senses, first):
    # the shipped xor2_1 gives A two groups and no `when`: the chain's tie inverts, so the
    # negative_unate one, wherever it stands
    text = (cases / "tied_stage.lib").read_text()
    text = text.replace('when : "(!B&C)";', f"timing_sense : {senses[0]};").replace('when : "(B&C)";', f"timing_sense : {senses[1]};")
    st = predict.tied_stage(text, CELL, cells.load()["nand3_2"], "x")
    assert st.tables["cell_rise"][2][0][0] == first
    with pytest.raises(PredictError, match="0 timing groups"):
        predict.tied_stage(text.replace("negative_unate", "positive_unate"), CELL, cells.load()["nand3_2"], "x")


def row(err, fo=1, cell="inv_8"):
    return {"library": "hd", "netlist": "plain", "excluded": False, "cell": cell, "fanout": fo,
            "pair_s": 1e-10 * (1 + err / 100), "tp_s": 1e-10, "error_pct": err}


def test_misses_just_past_the_bound():
    got = predict.misses([row(10.01), row(-10.01, cell="nand3_2"), row(9.99), row(-9.99)])
    assert len(got) == 2 and "inv_8 fan-out 1" in got[0] and "+10.01%" in got[0] and "-10.01%" in got[1]


@pytest.mark.parametrize("order", [(-12.0, 5.0), (5.0, -12.0)])
def test_largest_in_either_order(order):
    assert predict.largest([row(order[0]), row(order[1])])["error_pct"] == -12.0


def test_direct_check_just_past_two_percent():
    r = {"library": "hd", "netlist": "plain", "cell": "inv_8", "fanout": 1, "slew_rise": 0.03, "slew_fall": 0.015,
         "load_rise": 0.0165, "load_fall": 0.0147, "delay_rise": 0.02039, "delay_fall": 0.0300}
    p_r, p_f = predict.operating_points(r)
    got = {p_r: {"cell_rise": 0.02}, p_f: {"cell_fall": 0.0300}}
    out, bad = predict.direct_misses(r, got)
    assert [round(o["error_pct"], 3) for o in out] == [1.95, 0.0] and not bad
    r["delay_rise"] = 0.020401
    _, bad = predict.direct_misses(r, got)
    assert len(bad) == 1 and "cell_rise" in bad[0]
    with pytest.raises(PredictError, match="no figures"):
        predict.direct_misses(r, {p_r: got[p_r]})


def test_chain_tp_is_the_mean_of_the_measured_stages():
    res = {"runs": {run: {str(k): {"tp": (k + (10 if run == "fall" else 0)) * 1e-12} for k in range(5, 9)}
                    for run in ("rise", "fall")}}
    assert predict.chain_tp(res) == pytest.approx(11.5e-12)
