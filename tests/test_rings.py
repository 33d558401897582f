import json

import numpy as np
import pytest

from umber_ring import cells, chains, kit, ngspice, path_map, ring_period, ring_report, ring_run, rings
from umber_ring.ring_period import RingError

INV = "sky130_fd_sc_hd__inv_8"


def ring(tmp_path, mapped: str, n: int, expected: float, models: str, step: float = ring_run.STEP) -> ring_run.Ring:
    net = kit.cell_netlist("hd", INV)
    f = tmp_path / f"{INV}.sp"
    f.write_text(net)
    return ring_run.Ring(f"hd-plain.inv_8.n{n}.fo1", "hd", "plain", "tt", False, "inv_8", INV, n, 1, mapped,
                      kit.subckt_ports(net), str(f), models, "tt", 1.8, 25.0, {}, expected, step)


@pytest.fixture
def models(tmp_path):
    return str(kit.model_section("tt", tmp_path / "models"))


def test_the_period_measure_on_a_known_waveform(cases, tmp_path):
    lines, names = ring_run.crossing_lines("r0", 0.9, ring_period.PERIODS + 1)
    deck = tmp_path / "pulse.sp"
    deck.write_text((cases / "pulse.sp").read_text().replace("@MEASURE@", "\n".join(lines)))
    vals = ngspice.run(deck, names)
    assert vals["c1"] == pytest.approx(5e-12, abs=0.01e-12)
    p, settle = ring_period.period([vals[k] for k in names])
    assert p == pytest.approx(100e-12, rel=1e-6) and settle < 1e-6


def test_too_few_or_unordered_crossings_fail():
    # one crossing short of the count fails, the count itself passes
    n = ring_period.PERIODS
    with pytest.raises(RingError, match=f"{n} rising crossings, not {n + 1}"):
        ring_period.period(list(np.arange(n) * 1e-10))
    p, _ = ring_period.period(list(np.arange(n + 1) * 1e-10))
    assert p == pytest.approx(1e-10)
    t = list(np.arange(n + 1) * 1e-10)
    t[5], t[6] = t[6], t[5]
    with pytest.raises(RingError, match="time order"):
        ring_period.period(t)


def test_settling_just_past_its_bound():
    # the averaged periods: the first half of 100 ps, the second of 100 * (1 + s) ps
    a, h = ring_period.AVERAGED, ring_period.AVERAGED // 2
    lead = ring_period.PERIODS - a
    for s, ok in ((0.0049, True), (0.0051, False)):
        t = np.concatenate([np.arange(lead + 1) * 1e-10,
                            lead * 1e-10 + np.cumsum([1e-10 * (1 + (s if k >= h else 0)) for k in range(a)])])
        p, settle = ring_period.period(list(t))
        if ok:
            ring_period.check_settled("x", settle)
        else:
            with pytest.raises(RingError, match=f"not settled within {ring_period.PERIODS} periods"):
                ring_period.check_settled("x", settle)


def test_a_ring_that_never_oscillates_fails_by_name(cases, tmp_path, models):
    r = ring(tmp_path, str(cases / "ring_even.v"), 4, 4 * 55e-12, models)
    with pytest.raises(RingError, match=f"hd-plain.inv_8.n4.fo1: the ring did not give {ring_period.PERIODS + 1} rising crossings"):
        ring_run.run_ring(tmp_path, r)


def test_the_run_s_length_just_past_its_limit(cases, tmp_path, models):
    # the run is SPAN times PERIODS + 1 expected periods, and the last rising crossing comes about
    # PERIODS + 0.5 periods in (14% slower at 6 periods): a ring 16% slower than expected fails by
    # name, one 12% slower is measured
    five = str(cases / "ring_five.v")
    p = ring_run.run_ring(tmp_path, ring(tmp_path, five, 5, 300e-12, models))["period_s"]
    limit = ring_run.SPAN * (ring_period.PERIODS + 1) / (ring_period.PERIODS + 0.5)
    assert 1.12 < limit < 1.16
    assert ring_run.run_ring(tmp_path, ring(tmp_path, five, 5, p / 1.12, models))["period_s"] == pytest.approx(p, rel=1e-6)
    with pytest.raises(RingError, match=f"n5.fo1: the ring did not give {ring_period.PERIODS + 1} rising crossings"):
        ring_run.run_ring(tmp_path, ring(tmp_path, five, 5, p / 1.16, models))


def test_inv_8_ring_against_its_chain(cases, tmp_path, models, monkeypatch, hd_tt):
    # a second simulation: hd plain inv_8's closed 11-stage ring at fan-out 1 against 11 times the
    # tp of its chain (use case 3, 0.5 ps step), within 0.5%. The ring runs at 5 ps here: at the
    # 10 ps of make lib it runs about 0.9% long (python -m umber_ring.rings step, reports/rings.md)
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "plain", "tt", {"inv_8": cells.load()["inv_8"]})
    ch = chains.chain_of(t, "inv_8", 1)
    runs = chains.run_chain(tmp_path, ch, hd_tt)["runs"]
    tp = np.mean([s["tp"] for run in runs.values() for k, s in run.items() if k != "converged_pct"])
    pj = path_map.PathJob("hd", "plain", False, "inv_8", INV, 11, 1, str(cases / "one_cell.lib"), "", {}, "", "tt", "tt", {},
                       {"rise": 0.03, "fall": 0.03}, 1.8, "A", "Y", 1e-9)
    mapped, _ = path_map.map_chain(tmp_path, pj)
    r = ring(tmp_path, str(mapped), 11, 11 * tp, models, step=5e-12)
    res = ring_run.run_ring(tmp_path, r)
    got = res["period_s"]
    assert 20 < res["max_mb"] < 2048
    # the worker's own figure against the kernel's high-water mark of this process, which ran it
    import re
    hwm = int(re.search(r"VmHWM:\s+(\d+)", open("/proc/self/status").read()).group(1)) / 1024
    assert res["worker_mb"] == pytest.approx(hwm, rel=0.1)
    # the shipped tables' prediction beside this second simulation: about 35% long on this ring
    # (the kit's inv_8 fixed point), so a unit or a factor of 2 gone wrong falls outside
    assert 1.2 < ring_period.shipped_prediction("hd", "tt", "inv_8", 11, 1) / got < 1.5
    # the history chain, its head at about inv_8's own slews: its first wave meets the stages at their
    # DC state as the chain's rising run does (stages 5 to 7 forget the head), its third meets
    # stages that switched half a period earlier; 11 times that tp against the ring
    rise = np.mean([s["tp"] for k, s in runs["rise"].items() if k != "converged_pct" and int(k) in ring_run.HISTORY_TP])
    waves = ring_run.run_history(tmp_path, "x", ch, hd_tt, 11 * tp / 2, {"rise": 0.03, "fall": 0.015})["tp_s"]
    print(f"history chain tp {[round(w * 1e12, 3) for w in waves]} ps, chain's rising run {rise * 1e12:.3f} ps")
    assert waves[0] == pytest.approx(rise, rel=0.001)
    assert 11 * waves[-1] == pytest.approx(got, rel=0.005)
    print(f"hd plain inv_8: closed ring {got * 1e12:.2f} ps, 11 x chain tp {11 * tp * 1e12:.2f} ps")
    assert got == pytest.approx(11 * tp, rel=0.005)


def row(err, excluded=False, cell="inv_8"):
    return {"library": "hd", "netlist": "plain", "corner": "tt", "excluded": excluded, "cell": cell, "n": 11,
            "fanout": 1, "period_s": 1e-9, "predicted_s": 1e-9 * (1 + err / 100), "error_pct": err}


def prediction(pair_ps, tp_ps, fanout=1):
    return {"library": "hd", "netlist": "plain", "corner": "tt", "excluded": False, "cell": "inv_8", "fanout": fanout,
            "pair": pair_ps / 1000, "pair_s": pair_ps * 1e-12, "tp_s": tp_ps * 1e-12, "slew_rise": 0.030,
            "slew_fall": 0.020, "delay_rise": 0.050, "delay_fall": 0.040}


def test_the_prediction_against_a_hand_calculation():
    # T = N * (rise + fall delay) = 2 N t_stage: 11 * 90 ps = 990 ps against a ring of 900 ps is
    # 10% long, so +10.00%; the shipped figure passes through with its own sign
    ring_row = {"name": "x", "library": "hd", "netlist": "plain", "corner": "tt", "excluded": False, "cell": "inv_8",
                "n": 11, "fanout": 1, "period_s": 900e-12}
    out = ring_period.compare([ring_row], [prediction(90.0, 80.0), prediction(50.0, 40.0, 3)],
                        shipped=lambda lib, corner, kind, n, fo: 810e-12)[0]
    assert out["predicted_s"] == pytest.approx(990e-12) and out["error_pct"] == pytest.approx(10.0)
    assert out["chain_s"] == pytest.approx(880e-12) and out["chain_pct"] == pytest.approx(100 * (880 / 900 - 1))
    assert out["shipped_pct"] == pytest.approx(-10.0)
    assert out["slew_rise_s"] == pytest.approx(30e-12) and out["delay_fall_s"] == pytest.approx(40e-12)
    with pytest.raises(RingError, match="x: no prediction"):
        ring_period.compare([{**ring_row, "fanout": 2}], [prediction(90.0, 80.0)])


def test_cost_orders_the_largest_first():
    net = "X1 a b c d sky130_fd_pr__nfet_01v8\nM2 a b c d n\n.ends\n"
    small = ring_run.Ring("a", "hd", "plain", "tt", False, "inv_8", INV, 11, 1, "", [], "", "", "tt", 1.8, 25.0, {}, 1e-9)
    big = ring_run.Ring(**{**small.__dict__, "fanout": 3})
    assert ring_run.devices(net) == 2
    assert ring_run.cost(big, net) == pytest.approx(3 * ring_run.cost(small, net))
    assert ring_run.tstop(small) == pytest.approx(ring_run.SPAN * (ring_period.PERIODS + 1) * 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_step_check(order, tmp_path):
    base = {"name": "hd-plain.inv_8.n11.fo1", "library": "hd", "netlist": "plain", "corner": "tt", "excluded": False,
            "cell": "inv_8", "n": 11, "fanout": 1}
    res = [{**base, "step_s": s, "period_s": p, "max_mb": m}
           for s, p, m in ((ring_run.FINE_STEP, 500e-12, 50.0 + 20 * order[0]), (ring_run.STEP, 505e-12, 60.0))]
    hist = [{"name": "hd-plain.inv_8.n11.fo1", "gap_s": 242e-12, "tp_s": [44e-12, 43.5e-12, 43e-12]}]
    (s,) = ring_report.step_summary([res[k] for k in order], [prediction(90.0, 44.0)], hist)
    # 11 x 44 ps = 484 ps against 500 ps at the finer step: -3.20%; the third wave 43 ps on 44 ps
    assert s["change_pct"] == pytest.approx(1.0) and s["max_mb"] == (60.0 if order[0] == 0 else 70.0)
    assert s["chain_s"] == pytest.approx(484e-12) and s["chain_fine_pct"] == pytest.approx(-3.2)
    assert s["history_pct"] == pytest.approx(100 * (43 / 44 - 1))
    with pytest.raises(RingError, match="no history chain"):
        ring_report.step_summary(res, [prediction(90.0, 44.0)], [])
    with pytest.raises(RingError, match="needs its ring at 1 and 10 ps"):
        ring_report.step_summary(res[:1], [prediction(90.0, 44.0)])
    with pytest.raises(RingError, match="no prediction"):
        ring_report.step_summary(res, [prediction(90.0, 44.0, 3)])
    p = tmp_path / "step.json"
    with pytest.raises(RingError, match="run python -m umber_ring.rings step"):
        ring_report.read_step(p)
    p.write_text('{"run": "r", "rows": [{"ring": "x"}]}')
    with pytest.raises(RingError, match="no 'fine_step_s'"):
        ring_report.read_step(p)
    p.write_text('{"run": "r", "rows": []}')
    with pytest.raises(RingError, match="no rows"):
        ring_report.read_step(p)
    p.write_text("{garbled")
    with pytest.raises(RingError, match="step.json"):
        ring_report.read_step(p)
    p.write_text(json.dumps({"run": "r", "rows": [s]}))
    assert ring_report.read_step(p)["rows"][0]["change_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_costliest_ring_first(order):
    costed = [(5.0, "b"), (9.0, "a"), (1.0, "c")]
    assert ring_run.largest_first([costed[k] for k in order]) == ["a", "b", "c"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_report_s_memory_figures_in_either_order(order):
    base = {**row(5.0), "name": "x", "chain_s": 1e-9, "chain_pct": 0.0, "slew_rise_s": 3e-11, "slew_fall_s": 2e-11,
            "delay_rise_s": 5e-11, "delay_fall_s": 4e-11, "shipped_s": 1.2e-9, "shipped_pct": 20.0}
    rs = [{**base, "max_mb": 300.0, "worker_mb": 100.0}, {**base, "fanout": 3, "max_mb": 200.0, "worker_mb": 150.0}]
    text = ring_report.report({11: {"run": "r", "rows": [rs[k] for k in order]}}, None)
    assert "took 300 MB" in text and "150 MB besides" in text


def test_the_report_states_the_step_check():
    r = {**row(5.0), "name": "x", "chain_s": 1e-9, "chain_pct": 0.0, "slew_rise_s": 3e-11, "slew_fall_s": 2e-11,
         "delay_rise_s": 5e-11, "delay_fall_s": 4e-11, "shipped_s": 1.2e-9, "shipped_pct": 20.0, "max_mb": 300.0, "worker_mb": 150.0}
    assert "was not run for this report" in ring_report.report({11: {"run": "r", "rows": [r]}}, None)
    step = {"run": "s", "rows": [{"ring": "hd-plain.inv_8.n11.fo1", "fine_step_s": 1e-12, "step_s": 1e-11,
                                  "fine_s": 5e-10, "run_s": 5.05e-10, "change_pct": 1.0, "chain_s": 4.9e-10,
                                  "chain_fine_pct": -2.0, "tp_wave1_s": 4.5e-11, "tp_wave3_s": 4.4e-11,
                                  "history_pct": -2.22}]}
    text = ring_report.report({11: {"run": "r", "rows": [r]}}, step)
    assert "(+1.00%)" in text and "300 MB" in text and "150 MB besides" in text
    assert "| hd-plain.inv_8.n11.fo1 | 500.00 | 505.00 | +1.00% | 490.00 | -2.00% | 45.00 | 44.00 | -2.22% |" in text
    assert ring_report.read_table(text)[0]["error_pct"] == 5.0


def test_the_history_tp_and_its_crossings(hd_tt):
    # node 4 rises in waves 1 and 3 (its first and second rising crossings), falls in wave 2; node 5
    # the other way round; tp of wave w: mean over k = 5, 6, 7 of node k + 1 less node k - 1
    from types import SimpleNamespace as NS
    ch = NS(name="c", cell="sky130_fd_sc_hd__inv_8", pin="A", output="Y", ties={}, ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
            fanout=1, slew=0.1, tmax=5e-13, netlist_file="n.sp", netlist="plain", corner="tt", process="tt", vdd=1.8,
            temp=25.0, models="m.lib")
    text, expect = ring_run.history_deck(ch, hd_tt, 300e-12, {"rise": 0.03, "fall": 0.02})
    for line in ("meas tran h4_0 when v(n4)=0.9 rise=1", "meas tran h4_1 when v(n4)=0.9 fall=1",
                 "meas tran h4_2 when v(n4)=0.9 rise=2", "meas tran h5_2 when v(n5)=0.9 fall=2"):
        assert line in text
    assert len(expect) == 5 * ring_run.HISTORY_WAVES
    vals = {f"h{j}_{w}": 1e-9 * w + 1e-11 * j * (1 + 0.1 * w) for j in range(4, 9) for w in range(3)}
    assert ring_run.history_tp(vals) == pytest.approx([2e-11, 2.2e-11, 2.4e-11])
    # the gap just past the head's edge, both sides: the next wave's first point must follow the
    # last one's last point
    w, ts = hd_tt.input_waveform(0.03), hd_tt.time_scale()
    edge = (w[-1][0] - w[0][0]) * ts
    ring_run.history_deck(ch, hd_tt, edge + 1e-15, {"rise": 0.03, "fall": 0.03})
    with pytest.raises(RingError, match="shorter than its head's edge"):
        ring_run.history_deck(ch, hd_tt, edge - 1e-15, {"rise": 0.03, "fall": 0.03})


def test_ring_misses_name_the_ring():
    gated, listed = ring_period.misses([row(10.01), row(-10.01, cell="nand3_2"), row(9.99), row(12.0, True)])
    assert gated[0].startswith("inv_8 hd plain N=11 fan-out 1") and "+10.01%" in gated[0]
    assert "-10.01%" in gated[1] and len(gated) == 2
    assert len(listed) == 1 and listed[0].endswith("(left out)")


@pytest.mark.parametrize("order", [(-12.0, 5.0), (5.0, -12.0)])
def test_largest_in_either_order(order):
    assert ring_period.largest([row(order[0]), row(order[1])])["error_pct"] == -12.0


def test_the_periods_file_holds_written_cells_only():
    text = ring_report.periods_csv([row(1.0), row(2.0, True, "xor2_1")])
    assert text.splitlines() == ["library,netlist,corner,cell,N,fan-out,period_ns", "hd,plain,tt,inv_8,11,1,1.0100"]


def test_the_rings_table_reader():
    line = ("| hd | plain | inv_8 | 11 | 1 | 0.5825 | 0.6130 | +5.24% | 0.5825 | +0.00% | 28.2 / 13.8 | "
            "27.9 / 27.8 | 0.6500 | +11.59% |\n")
    assert ring_report.read_table(line)[0]["error_pct"] == 5.24
    with pytest.raises(RingError, match="not parsed"):
        ring_report.read_table(line.replace("+5.24%", "five"))


def test_the_ring_check_against_the_saved_rings(tmp_path, monkeypatch, capsys):
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    (tmp_path / "predictions.json").write_text(json.dumps({"rows": [prediction(90.0, 80.0)]}))
    assert rings.main(["check"]) == 1 and "n11.json" in capsys.readouterr().err
    ring_row = {"name": "x", "library": "hd", "netlist": "plain", "corner": "tt", "excluded": False, "cell": "inv_8",
                "n": 11, "fanout": 1}
    (tmp_path / "rings").mkdir()
    for period_ps, rc in ((900.5, 0), (899.5, 1)):     # 990 ps predicted: +9.94% and +10.06%
        (tmp_path / "rings" / "n11.json").write_text(json.dumps({"run": "r", "rows": [{**ring_row, "period_s": period_ps * 1e-12}]}))
        assert rings.main(["check"]) == rc
        assert ("ring check missed: inv_8 hd plain N=11 fan-out 1" in capsys.readouterr().out) == bool(rc)


def test_the_step_check_fails_on_a_missing_ring_or_chain(monkeypatch):
    monkeypatch.setattr(ring_run, "ring_jobs", lambda *a: [])
    with pytest.raises(RingError, match="no ring of .*inv_8.* in the last build"):
        ring_run.step_jobs([], {}, [])
    with pytest.raises(RingError, match="no chain of hd plain inv_8 at fan-out 1"):
        ring_run.history_jobs([], {}, [prediction(90.0, 44.0)])


def test_the_ring_check_of_one_configuration(tmp_path, monkeypatch, capsys):
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    (tmp_path / "predictions.json").write_text(json.dumps({"rows": [prediction(90.0, 80.0)]}))
    ring_row = {"name": "x", "library": "hd", "netlist": "plain", "corner": "tt", "excluded": False, "cell": "inv_8",
                "n": 11, "fanout": 1, "period_s": 899.5e-12}
    (tmp_path / "rings").mkdir()
    (tmp_path / "rings" / "n11.json").write_text(json.dumps({"run": "r", "rows": [ring_row]}))
    assert rings.main(["check", "--library", "hd", "--netlist", "plain"]) == 1
    assert "ring check missed: inv_8 hd plain" in capsys.readouterr().out
    assert rings.main(["check", "--library", "hdll", "--netlist", "plain"]) == 1
    assert "no rings of ['hdll'] on ['plain']" in capsys.readouterr().err
    assert rings.main(["check", "--library", "hd", "--netlist", "extracted"]) == 1
    assert "no rings of ['hd'] on ['extracted']" in capsys.readouterr().err
