import json
import numpy as np
import pytest

from umber_ring import capacitance as cap, charge
from umber_ring.charge import CapError

# A trapezoid current pulse: 0 at 0 ns, 1 mA from 1 ns to 2 ns, 0 again at 3 ns.
T = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
I = np.array([0.0, 1.0, 1.0, 0.0, 0.0]) * 1e-3


def test_integrate_by_hand():
    # window 0.5 ns .. 2.5 ns, both ends between samples:
    #   0.5..1 ns: (0.5 mA + 1 mA) / 2 x 0.5 ns = 0.375 pC
    #   1..2 ns:   1 mA x 1 ns                  = 1.000 pC
    #   2..2.5 ns: (1 mA + 0.5 mA) / 2 x 0.5 ns = 0.375 pC
    assert charge.integrate(T, I, 0.5e-9, 2.5e-9) == pytest.approx(1.75e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("t0, t1", [(-0.1e-9, 2e-9), (1e-9, 4.1e-9), (2e-9, 1e-9)])
def test_integrate_window_outside(t0, t1):
    with pytest.raises(CapError):
        charge.integrate(T, I, t0, t1)


@pytest.mark.parametrize("t, i", [([], []), (T, I[:-1])])
def test_integrate_empty_or_unequal(t, i):
    with pytest.raises(CapError):
        charge.integrate(t, i, 0.5e-9, 2.5e-9)


def test_read_wrdata(cases):
    d = charge.read_wrdata(cases / "wrdata_ok.txt", ["i(vin_a)", "i(vin_b)"])
    assert d["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert d["i(vin_a)"].tolist() == [0.0, -1e-3, -1e-3, 0.0]
    assert d["i(vin_b)"].tolist() == [0.0, 2e-4, 2e-4, 0.0]


def test_read_wrdata_garbled(cases):
    with pytest.raises(CapError, match="wrdata_garbled.txt"):
        charge.read_wrdata(cases / "wrdata_garbled.txt", ["i(vin_a)"])


def test_read_wrdata_vector_not_written(cases):
    with pytest.raises(CapError, match=r"i\(vin_c\)"):
        charge.read_wrdata(cases / "wrdata_ok.txt", ["i(vin_c)"])


@pytest.mark.parametrize("written, check, ok", [
    (10.31, 10.0, False), (10.29, 10.0, True),     # 3% of 10 fF = 0.3 fF
    (9.69, 10.0, False), (9.71, 10.0, True),
    (1.051, 1.0, False), (1.049, 1.0, True),       # 3% of 1 fF = 0.03 fF < 0.05 fF
    (0.949, 1.0, False), (0.951, 1.0, True),
])
def test_within(written, check, ok):
    assert cap.within(written, check) is ok


@pytest.mark.parametrize("index_1, want", [
    ([0.01, 0.04, 0.07, 0.2], 0.04),     # below is nearer: 10 ps against 20 ps
    ([0.01, 0.03, 0.06, 0.2], 0.06),     # above is nearer: 10 ps against 20 ps
])
def test_reference_slew(index_1, want):
    assert charge.reference_slew(index_1) == want


def test_held_states_from_the_catalogue():
    from umber_ring import cells
    c = cells.load()
    assert {k: {p: ck.held_state(p) for p in ck.held} for k, ck in c.items()} == {
        "inv_8": {}, "xor2_1": {},
        "nand3_2": {"A": {"B": 0, "C": 1}, "B": {"A": 0, "C": 1}, "C": {"A": 0, "B": 1}},
        "o22ai_1": {"A1": {"A2": 1, "B1": 1, "B2": 1}, "A2": {"A1": 1, "B1": 0, "B2": 1},
                    "B1": {"A1": 0, "A2": 1, "B2": 1}, "B2": {"A1": 0, "A2": 1, "B1": 1}},
        "mux2i_1": {"A0": {"A1": 0, "S": 1}, "A1": {"A0": 0, "S": 0}, "S": {"A0": 0, "A1": 0}},
        "einvp_2": {"TE": {"A": 0}}}
    # TE low leaves Z floating, so its held run starts Z at the level TE high drives
    assert c["einvp_2"].held_levels("TE") == (None, 1)


def test_held_state_that_does_not_hold_fails(cases):
    from umber_ring import cells
    with pytest.raises(cells.CatalogueError, match="held state {'B': 1} of A does not hold the output static"):
        cells.load(cases / "cells_held_not_static.toml")


def _setup(**probe):
    return charge.CapSetup(cell="c", inputs=["A"], output="Y", ports=[], chain_pin="A", chain_ties={}, netlist_file="",
                        netlist="plain", corner="tt", process="tt", vdd=1.8, temp=25.0, models="", slew=0.05,
                        probes=[charge.Probe("A:side", "A", (("B", 0),), "side", watch=1.8, **probe)])


@pytest.mark.parametrize("low, misses", [(1.621, 0), (1.619, 1)])
def test_held_output_just_past_ten_percent(low, misses):
    # 10% of 1.8 V is 0.18 V below the held 1.8 V
    levels = {("A:side", "rise"): (low, 1.8), ("A:side", "fall"): (1.7, 1.8)}
    assert len(charge.held_misses(_setup(), levels)) == misses


def test_held_output_above_its_level_counts_too():
    levels = {("A:side", "rise"): (1.8, 1.8), ("A:side", "fall"): (1.8, 1.99)}
    assert len(charge.held_misses(_setup(), levels)) == 1


@pytest.mark.parametrize("garble", [None, "time i(vin_a_side)\n0 oops\n"])
def test_missing_or_garbled_current_file_names_the_deck(monkeypatch, tmp_path, hd_tt, garble):
    from umber_ring import ngspice
    monkeypatch.setattr(ngspice, "run", lambda deck, expect=None: {})
    if garble is not None:
        (tmp_path / "x.cap.r.txt").write_text(garble)
    with pytest.raises(CapError, match=r"x\.cap\.sp: .*x\.cap\.r\.txt"):
        charge.characterise(tmp_path, _setup(), hd_tt, "x")


def test_miller_is_switching_less_held():
    caps = {"A": {"rise": 16.0, "fall": 14.0}, "A:clamp": {"rise": 14.0, "fall": 13.5}, "A:side": {"rise": 15.0, "fall": 14.5}}
    assert cap.miller(caps, "A") == {"side": {"rise": 1.0, "fall": -0.5}, "clamp": {"rise": 2.0, "fall": 0.5}}
    assert cap.miller({"B": {"rise": 1.0, "fall": 1.0}}, "B") == {}


def _switching(slew, slew_fall):
    return charge.CapSetup(cell="c", inputs=["A"], output="Y", ports=[], chain_pin="A", chain_ties={}, netlist_file="",
                        netlist="plain", corner="tt", process="tt", vdd=1.8, temp=25.0, models="", slew=slew,
                        slew_fall=slew_fall, probes=[charge.Probe("A", "A", ())])


@pytest.mark.parametrize("slew, slew_fall", [(0.02, 0.1), (0.1, 0.02)])
def test_each_edge_runs_and_integrates_at_its_own_slew(hd_tt, slew, slew_fall):
    setup = _switching(slew, slew_fall)
    assert (setup.edge_slew(True), setup.edge_slew(False)) == (slew, slew_fall)
    text, _ = charge.deck(setup, hd_tt, "integ")
    ends = {}
    for e, s in (("r", slew), ("f", slew_fall)):
        t0, t1 = charge.window(hd_tt, s)
        assert f"meas tran q_a_{e} integ i(vsense_a) from={t0:.6e} to={t1:.6e}" in text
        ends[e] = t1
    assert ends["r"] != ends["f"]
    # a constant 1 mA over 2 ns: each edge's charge is 1 mA times its own window, over 1.8 V
    t = np.linspace(0.0, 2e-9, 2001)
    data = {edge: {"time": t, "i(vin_a)": np.full_like(t, -1e-3 if edge == "rise" else 1e-3)} for edge in ("rise", "fall")}
    got = charge.charges_from_samples(setup, hd_tt, data)["A"]
    for edge, s in (("rise", slew), ("fall", slew_fall)):
        t0, t1 = charge.window(hd_tt, s)
        assert got[edge] == pytest.approx(1e-3 * (t1 - t0) / 1.8, rel=1e-9, abs=0)


def test_without_a_falling_slew_both_edges_take_the_one_slew():
    assert _switching(0.05, None).edge_slew(False) == 0.05


def test_miller_rows_with_a_cell_one_library_lacks():
    from types import SimpleNamespace
    from umber_ring import cells
    inv = cells.load()["inv_8"]
    hd = SimpleNamespace(tag="hd-x", library="hd", kinds={"inv_8": inv})
    hdll = SimpleNamespace(tag="hdll-x", library="hdll", kinds={})
    c = {"A": {"rise": 4e-15, "fall": 3e-15}, "A:clamp": {"rise": 3e-15, "fall": 2.5e-15}}
    rows, notes = cap.miller_rows([hd, hdll], {"hd-x": {"sky130_fd_sc_hd__inv_8": c}})
    assert rows[0] == "| inv_8 | A | rise | 4.000 | — | 3.000 | — | 1.000 | — | — | — | — | — |"
    assert rows[1].startswith("| inv_8 | A | fall | 3.000 | — | 2.500 | — | 0.500 |") and notes == []


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_a_pin_on_its_own_driver_integrates_over_its_own_edge(hd_tt, order):
    from umber_ring import driver
    chain = driver.with_shape(hd_tt, np.linspace(0, 1.4, len(driver.LEVELS)), [0.01, 0.1, 1.5])
    ramp = driver.with_ramp(hd_tt, [0.01, 0.1, 1.5])
    setup = charge.CapSetup(cell="c", inputs=["A", "B"], output="Y", ports=[], chain_pin="A", chain_ties={"B": 1},
                            netlist_file="", netlist="plain", corner="tt", process="tt", vdd=1.8, temp=25.0, models="",
                            slew=0.1, probes=[charge.Probe(p, p, ()) for p in order])
    text, _ = charge.deck(setup, chain, "integ", pins={"B": ramp})
    # by hand: the chain shape ends 1.4 slews after its start at index 0.1 ns (derate 1), the
    # ramp 0.1 / 0.6 ns after it
    ends = {"a": charge.T_EDGE + 0.14e-9, "b": charge.T_EDGE + 0.1e-9 / 0.6}
    for q, t1 in ends.items():
        assert f"meas tran q_{q}_r integ i(vsense_{q}) from={charge.T_EDGE:.6e} to={t1:.6e}" in text
    # the run lasts to the later edge's end, whichever probe comes first
    assert f"tran {charge.TMAX:.3e} {ends['b'] + charge.TAIL:.4e}" in text
    # each probe's driver takes its own waveform: A the chain's 23 levels, B two points
    lines = {q: next(l for l in text.splitlines() if l.startswith(f"alter @vin_{q}[pwl]")) for q in ends}
    assert len(lines["a"].split()) > len(lines["b"].split()) + 20
    t = np.linspace(0.0, 2e-9, 2001)
    data = {edge: {"time": t, **{f"i(vin_{q})": np.full_like(t, -1e-3 if edge == "rise" else 1e-3) for q in ends}}
            for edge in ("rise", "fall")}
    got = charge.charges_from_samples(setup, chain, data, pins={"B": ramp})
    assert got["A"]["rise"] == pytest.approx(1e-3 * 0.14e-9 / 1.8, rel=1e-9)
    assert got["B"]["rise"] == pytest.approx(1e-3 * (0.1e-9 / 0.6) / 1.8, rel=1e-9)


def test_the_excluded_build_s_capcheck_fails_by_name(tmp_path, monkeypatch, capsys):
    from umber_ring import __main__ as cli
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    monkeypatch.setattr(target, "exclusions", lambda: {})
    monkeypatch.setattr(target, "left_arcs", lambda: {})
    assert cli.main(["capcheck", "--library", "hd", "--netlist", "plain", "--excluded"]) == 1
    assert "hd-plain: signoff/exclude.toml leaves nothing out, so there is no excluded build" in capsys.readouterr().err
    monkeypatch.setattr(target, "exclusions", lambda: {"hd-plain": {"einvp_2": "measured"}})
    assert cli.main(["capcheck", "--library", "hd", "--netlist", "plain", "--excluded"]) == 1
    assert f"{tmp_path}/results/hd/plain/tt.json not found" in capsys.readouterr().err
    (tmp_path / "results" / "hd" / "plain").mkdir(parents=True)
    (tmp_path / "results" / "hd" / "plain" / "tt.json").write_text(json.dumps({"driver": {"driver": "ramp"}}))
    assert cli.main(["capcheck", "--library", "hd", "--netlist", "plain", "--excluded"]) == 1
    assert f"{tmp_path}/results/hd/plain/excluded/tt.json not found" in capsys.readouterr().err
