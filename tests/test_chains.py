import numpy as np
import pytest

from umber_ring import cells, chains
from umber_ring.chains import ChainError

VDD = 1.8
T = np.linspace(0.0, 100e-12, 1001)      # 0.1 ps samples


def edge(rising: bool, t_mid: float, width: float, bump: float = 0.0):
    """A tanh edge between the rails centred at t_mid, and a gaussian bump of `bump` V past the
    starting rail 10 ps before it (an overshoot or an undershoot)."""
    s = 0.5 * (1 + np.tanh((T - t_mid) / width))
    v = VDD * (s if rising else 1 - s)
    hump = bump * np.exp(-((T - (t_mid - 10e-12)) / 3e-12) ** 2)
    return v - hump if rising else v + hump


@pytest.mark.parametrize("rising", [True, False])
def test_leave_without_overshoot(rising):
    v = edge(rising, 50e-12, 5e-12)
    t = chains.leave(T, v, rising, VDD)
    # tanh reaches 1 mV of a 1.8 V swing at atanh(1 - 2 * 0.001 / 1.8) widths from its centre
    want = 50e-12 - np.arctanh(1 - 2 * 0.001 / 1.8) * 5e-12
    assert t == pytest.approx(want, abs=0.05e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_leave_after_an_overshoot(rising):
    # the bump takes the node 0.2 V past its rail at 40 ps; it leaves the rail when it comes back
    v = edge(rising, 50e-12, 2e-12, bump=0.2)
    t = chains.leave(T, v, rising, VDD)
    assert 40e-12 < t < 48e-12
    past = v.max() - VDD if not rising else -v.min()
    assert past == pytest.approx(0.2, abs=0.01)
    value, when = chains.peak(T, v, 0.0, 50e-12, above=not rising)
    assert when == pytest.approx(40e-12, abs=0.2e-12)


def test_leave_of_a_node_that_never_crosses_fails():
    with pytest.raises(ChainError, match="never crosses"):
        chains.leave(T, np.full_like(T, 0.2), True, VDD)


def _stages(tp5, tp7):
    return {5: {"tp": tp5}, 7: {"tp": tp7}}


@pytest.mark.parametrize("tp7, ok", [(50.249e-12, True), (50.251e-12, False), (49.751e-12, True), (49.749e-12, False)])
def test_convergence_gate_just_past(tp7, ok):
    # 0.5% of 50 ps is 0.25 ps
    assert chains.converged(_stages(50e-12, tp7))[0] is ok


def test_fit_on_known_points():
    tp = np.array([40.0, 55.0, 70.0, 90.0, 120.0]) * 1e-12
    tg = 0.97 * tp + 1.5e-12
    got = chains.fit(list(tp), list(tg))
    assert got["slope"] == pytest.approx(0.97) and got["intercept"] == pytest.approx(1.5e-12, rel=1e-9, abs=0)
    assert abs(got["largest_residual"]) < 1e-20
    with pytest.raises(ChainError, match="three or more"):
        chains.fit([1e-12, 2e-12], [1e-12, 2e-12])


def test_eqn10_by_hand():
    # hd inv_8: C_M 2.24 fF, C_out 7.93 fF, C_L 13.59 fF; 1.8 x 2.24 / 23.76 = 0.16970 V
    assert chains.eqn10(1.8, 2.24e-15, 7.93e-15, 13.59e-15) == pytest.approx(0.169697, rel=1e-5)
    with pytest.raises(ChainError):
        chains.eqn10(1.8, 0.0, 0.0, 0.0)


def test_a_tie_that_does_not_invert_is_refused(cases):
    xor = cells.load(cases / "cells_xor_tie.toml")["xor2_1"]
    assert cells.tie_inverts(xor) is False
    # and on the transistors: stage 4 left at its input's level is not an inversion
    dc = {0: {k: (k % 2) * VDD for k in range(1, 12)}, 1: {k: (1 - k % 2) * VDD for k in range(1, 12)}}
    assert chains.odd_inversions(dc, VDD) == []
    dc[0][4] = VDD
    (bad,) = chains.odd_inversions(dc, VDD)
    assert "stage 4" in bad


def test_step_agrees_just_past():
    coarse = {"rise": {5: {"td": 25e-12, "tp": 50e-12, "tg": 50e-12}}}
    fine = {"rise": {5: {"td": 25.09e-12, "tp": 50.24e-12, "tg": 50e-12}}}
    assert chains.step_agrees(coarse, fine) == []        # 0.09 ps < 0.1 ps; 0.24 ps < 0.5% of 50.24
    fine["rise"][5]["tp"] = 50.27e-12
    assert len(chains.step_agrees(coarse, fine)) == 1


def test_measure_on_a_synthetic_chain():
    # stages whose outputs are tanh edges 25 ps apart, alternating, width w: every pair delay is
    # 50 ps, every initial delay 25 ps, and the 20-80% slew is 2 w atanh(0.6) over the derate
    w, derate = 4e-12, 0.75
    t = np.linspace(0.0, 400e-12, 40001)
    volts = {}
    for k in range(12):
        s = 0.5 * (1 + np.tanh((t - (50e-12 + 25e-12 * k)) / w))
        volts[k] = VDD * (s if k % 2 == 0 else 1 - s)
    got = chains.measure(t, volts, True, VDD, derate)
    for k, s in got.items():
        assert s["tp"] == pytest.approx(50e-12, abs=1e-15) and s["td"] == pytest.approx(25e-12, abs=1e-15)
        assert s["slew"] == pytest.approx(2 * w * np.arctanh(0.6) / derate, rel=1e-4, abs=0)
        assert s["rising"] == float(k % 2 == 0) and s["peak_v"] == pytest.approx(0.0, abs=1e-6)


def test_odd_inversions_just_past_ten_percent():
    dc = {0: {k: (k % 2) * VDD for k in range(1, 12)}, 1: {k: (1 - k % 2) * VDD for k in range(1, 12)}}
    dc[0][2] = 0.179      # stage 2 should be at 0 V: 10% of 1.8 V is 0.18 V
    assert chains.odd_inversions(dc, VDD) == []
    dc[0][2] = 0.181
    assert len(chains.odd_inversions(dc, VDD)) == 1


def test_normalised_edge_off_the_samples():
    # a straight edge from 0 to VDD over 10 ps centred at 50 ps, sampled every 1 ps; its 20-80%
    # slew is 6 ps, so 0.5 slews after mid-rail lies at 53 ps, 0.8 of the swing
    t = np.arange(0.0, 101e-12, 1e-12)
    v = np.clip((t - 45e-12) / 10e-12, 0, 1) * VDD
    edge = chains.normalised(t, v, 50e-12, 6e-12, VDD)
    at = {x: edge[i] for i, x in enumerate(chains.NORMAL_TIMES)}
    assert at[0.0] == pytest.approx(0.5) and at[0.5] == pytest.approx(0.8) and at[-0.25] == pytest.approx(0.35)


def test_missing_or_garbled_chain_waveforms_fail(tmp_path):
    with pytest.raises(ChainError, match="x.chain.r.txt"):
        chains.read_runs(tmp_path, "x.chain")
    (tmp_path / "x.chain.r.txt").write_text("time v(n0)\n0 oops\n")
    with pytest.raises(ChainError, match="x.chain.r.txt"):
        chains.read_runs(tmp_path, "x.chain")


def test_eqn10_rows_take_each_edge_s_own_figures(hd_tt):
    # overshoot (falling output): C_M of the rising input, C_out before a falling output, C_L of
    # the next stage's falling input; every figure differs by edge, so a swap shows
    from umber_ring import target
    t = target.Target("hd", "plain", "tt", hd_tt, {"inv_8": cells.load()["inv_8"]})
    caps = {"sky130_fd_sc_hd__inv_8": {"A": {"rise": 15e-15, "fall": 13e-15},
                                       "A:clamp": {"rise": 13e-15, "fall": 12.5e-15}}}
    stage = lambda rising, peak: {"rising": float(rising), "peak_v": peak}
    result = {"name": "c", "fanout": 3, "runs": {"rise": {"5": stage(False, 0.2), "6": stage(True, 0.1),
                                                          "converged_pct": 0.0}}}
    fall, rise = chains.eqn10_rows(t, "inv_8", result, caps, {"fall": 8e-15, "rise": 6e-15})
    # 1.8 x 2 / (2 + 8 + 3 x 12.5) = 0.075789; 1.8 x 0.5 / (0.5 + 6 + 3 x 13) = 0.019780
    assert (fall["edge"], fall["ngspice_v"]) == ("fall", 0.2) and fall["eqn10_v"] == pytest.approx(0.075789, rel=1e-4)
    assert (rise["edge"], rise["ngspice_v"]) == ("rise", 0.1) and rise["eqn10_v"] == pytest.approx(0.019780, rel=1e-4)
    del result["runs"]["rise"]["6"]
    with pytest.raises(ChainError, match="no measured stage with a rise-edge output"):
        chains.eqn10_rows(t, "inv_8", result, caps, {"fall": 8e-15, "rise": 6e-15})


@pytest.mark.parametrize("order", [1, -1])
def test_fit_largest_residual_keeps_its_sign_in_both_orders(order):
    # residuals +0.2 and -0.3 ps about a line through the other points pick the -0.3 ps one
    tp = np.array([40.0, 55.0, 70.0, 90.0, 120.0, 150.0]) * 1e-12
    off = np.array([0.0, 0.2, 0.0, -0.3, 0.0, 0.0])[::order] * 1e-12
    got = chains.fit(list(tp), list(tp + off))
    res = off - (got["slope"] - 1) * tp - got["intercept"]
    assert got["largest_residual"] == pytest.approx(res[np.argmax(np.abs(res))], rel=1e-6, abs=0)
    assert got["largest_residual"] < -0.2e-12


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_peak_takes_the_greater_of_two_bumps_in_both_orders(first, second):
    bumps = first * np.exp(-((T - 20e-12) / 2e-12) ** 2) + second * np.exp(-((T - 40e-12) / 2e-12) ** 2)
    value, when = chains.peak(T, VDD + bumps, 0.0, 60e-12, above=True)
    assert value - VDD == pytest.approx(0.2, abs=1e-3)
    assert when == pytest.approx(20e-12 if first > second else 40e-12, abs=0.2e-12)
    value, when = chains.peak(T, -bumps, 0.0, 60e-12, above=False)
    assert -value == pytest.approx(0.2, abs=1e-3)
    assert when == pytest.approx(20e-12 if first > second else 40e-12, abs=0.2e-12)


def test_an_excluded_build_shares_the_chains_of_a_cell_its_twin_writes(monkeypatch):
    # hd-extracted einvp_2 keeps its cell with one timing type left out: its excluded build takes
    # the written build's chains; xor2_1, left out whole, runs its own
    from types import SimpleNamespace as NS
    written = NS(tag="hd-extracted-tt", excluded=False, kinds={"inv_8": 0, "einvp_2": 0}, written=None, hdr=None)
    excl = NS(tag="hd-extracted-tt-excluded", excluded=True, kinds={"einvp_2": 0, "xor2_1": 0}, written=written, hdr=None)
    got = chains.shared([written, excl])
    assert got[("chain", excl.tag, "einvp_2", 3)] == ("chain", written.tag, "einvp_2", 3)
    assert got[("cout", excl.tag, "einvp_2", 1)] == ("cout", written.tag, "einvp_2", 1)
    assert not [k for k in got if "xor2_1" in k or k[1] == written.tag]
    monkeypatch.setattr(chains, "chain_of", lambda t, kind, fo, *a: NS(name=f"{t.tag}.{kind}.fo{fo}"))
    _, keys = chains.chain_jobs([written, excl])
    assert ("chain", excl.tag, "xor2_1", 1) in keys and not set(got) & set(keys)


STEP_KEEP_PCT = 0.2     # tp, tg and the characteristic slews at half the chain's step agree within this


def step_moves(t, kind, folder):
    """The largest share (%) by which halving the chain's step moves tp, tg and each slew."""
    got = [chains.run_chain(folder, chains.chain_of(t, kind, 1, s), t.hdr) for s in (chains.TMAX, chains.TMAX / 2)]
    runs = [{n: {int(k): v for k, v in st.items() if k != "converged_pct"} for n, st in r["runs"].items()} for r in got]
    out = {}
    for run, stages in runs[0].items():
        for k, f in stages.items():
            for key in ("tp", "tg"):
                b = runs[1][run][k][key]
                out[key] = max(out.get(key, 0.0), 100 * abs(f[key] - b) / abs(b))
    for e, v in got[0]["slew_s"].items():
        out[f"slew_{e}"] = 100 * abs(v - got[1]["slew_s"][e]) / got[1]["slew_s"][e]
    return out


@pytest.mark.parametrize("kind", ["inv_8", "nand3_2"])
def test_the_chain_step_against_half_of_it(kind, tmp_path):
    # hd plain, fan-out of one: the step is kept only where halving it moves every figure less
    # than STEP_KEEP_PCT
    from umber_ring import target
    (t,) = [x for x in target.make_targets(["hd"], ["plain"], ["tt"], kinds=[kind]) if not x.excluded]
    moved = step_moves(t, kind, tmp_path)
    assert set(moved) == {"tp", "tg", "slew_rise", "slew_fall"}
    assert max(moved.values()) < STEP_KEEP_PCT, moved
