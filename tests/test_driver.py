import dataclasses

import numpy as np
import pytest

from umber_ring import driver
from umber_ring.driver import DriverError, LEVELS

VDD = 1.8
T = np.linspace(0.0, 400e-12, 8001)      # 0.05 ps samples


def ramp(t0: float, full: float, rising: bool = True) -> np.ndarray:
    x = np.clip((T - t0) / full, 0.0, 1.0)
    return VDD * (x if rising else 1 - x)


def test_a_ramp_gives_back_a_ramp():
    # a 0-to-100% ramp of 120 ps: 20 to 80% is 72 ps; a level's time from 50% is (level - 0.5) / 0.6
    # of that, and the ends sit where the ramp crosses 1% and 99%
    for rising in (True, False):
        e, clipped = driver.edge_levels(T, ramp(100e-12, 120e-12, rising), VDD, rising, 0.2, 0.8)
        want = [((driver.END if l == 0 else 1 - driver.END if l == 1 else l) - 0.5) / 0.6 for l in LEVELS]
        assert e == pytest.approx(want, abs=2e-3)
        assert clipped == {"below_start": 0.0, "past_end": 0.0}
    shape = driver.fold([e], 0.2, 0.8)
    assert shape[0] == 0.0 and np.interp(0.8, LEVELS, shape) - np.interp(0.2, LEVELS, shape) == pytest.approx(1.0)
    # linear in the level between the ends
    inner = [(l, s) for l, s in zip(LEVELS, shape) if 0 < l < 1]
    slope = np.diff([s for _, s in inner]) / np.diff([l for l, _ in inner])
    assert slope == pytest.approx(np.full(len(slope), 1 / 0.6), rel=1e-3)


def test_an_edge_of_known_slew_time():
    # a tanh edge v = VDD (1 + tanh((t - t0) / w)) / 2 crosses 20% and 80% atanh(0.6) w either
    # side of t0, so its slew-threshold time is 2 atanh(0.6) w = 27.73 ps for w = 20 ps
    w = 20e-12
    v = VDD * 0.5 * (1 + np.tanh((T - 200e-12) / w))
    e, _ = driver.edge_levels(T, v, VDD, True, 0.2, 0.8)
    span = 2 * np.arctanh(0.6) * w
    assert span == pytest.approx(27.73e-12, abs=0.01e-12)
    # level 0.9 lies atanh(0.8) w past the middle
    assert e[LEVELS.index(0.9)] == pytest.approx(np.arctanh(0.8) * w / span, abs=1e-3)
    assert e[LEVELS.index(0.5)] == pytest.approx(0.0, abs=1e-4)


def test_an_edge_past_the_rails_is_clipped_and_said_so():
    x = np.clip((T - 150e-12) / 100e-12, 0, 1)
    dip = -0.1 * np.exp(-((T - 120e-12) / 10e-12) ** 2)
    bump = 0.05 * np.exp(-((T - 300e-12) / 15e-12) ** 2)
    e, clipped = driver.edge_levels(T, VDD * (x + dip + bump), VDD, True, 0.2, 0.8)
    assert clipped["below_start"] == pytest.approx(0.1, abs=2e-3)
    assert clipped["past_end"] == pytest.approx(0.05, abs=2e-3)
    assert np.all(np.diff(e) > 0)
    # the falling mirror of the same edge says the same
    e2, c2 = driver.edge_levels(T, VDD * (1 - (x + dip + bump)), VDD, False, 0.2, 0.8)
    assert e2 == pytest.approx(e) and c2 == pytest.approx(clipped)


def test_an_edge_that_never_crosses_its_thresholds_fails_by_name():
    v = 0.7 * ramp(100e-12, 100e-12)
    with pytest.raises(DriverError, match="stage 6: .*never crosses 0.75"):
        driver.edge_levels(T, v, VDD, True, 0.2, 0.8, "stage 6")
    with pytest.raises(DriverError, match="never crosses 0.5"):
        driver.edge_levels(T, 0.4 * ramp(100e-12, 100e-12), VDD, True, 0.2, 0.8)


@pytest.mark.parametrize("which", ["hd_tt", "hdll_tt"])
def test_the_waveform_is_scaled_to_index_times_derate(which, request):
    hdr = request.getfixturevalue(which)
    x = np.clip((T - 150e-12) / 100e-12, 0, 1) ** 1.5       # a bent edge, not a ramp
    e, _ = driver.edge_levels(T, VDD * x, VDD, True, 0.2, 0.8)
    shape = driver.fold([e], 0.2, 0.8)
    h = driver.with_shape(hdr, shape, [0.01, 0.5, 1.5])
    assert h.driver_waveform_name == driver.NAME
    for slew in (0.0123, 0.5, 1.2):       # off the index rows, on one, in the last interval
        wave = h.input_waveform(slew)
        t = np.array([p[0] for p in wave])
        v = np.array([p[1] for p in wave])
        for rising in (True, False):
            # the falling input is the mirror: it crosses 80% where the rising one crosses 20%
            lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
            vv = v if rising else 1 - v
            t_lo = np.interp(lo if rising else 1 - lo, v, t)
            t_hi = np.interp(hi if rising else 1 - hi, v, t)
            assert abs(t_hi - t_lo) == pytest.approx(slew * hdr.derate, rel=1e-9), (slew, rising)
            assert vv[0] == (0.0 if rising else 1.0)
    assert {"hd_tt": 1.0, "hdll_tt": 0.75}[which] == hdr.derate


def test_thresholds_that_are_not_mirrored_fail(hd_tt):
    h = dataclasses.replace(hd_tt, floats={**hd_tt.floats, "slew_upper_threshold_pct_fall": 70.0})
    with pytest.raises(DriverError, match="not the mirror"):
        driver.thresholds(h)


def test_results_without_a_driver_fail(hd_tt):
    with pytest.raises(DriverError, match="no driver"):
        driver.header_of(hd_tt, {"sweeps": []})
    assert driver.header_of(hd_tt, {"driver": {"driver": "ramp"}}) is hd_tt


@pytest.mark.parametrize("swap", [False, True])
def test_the_written_driver(swap):
    a = {"misses": [], "largest_chain_pct": 9.6}
    b = {"misses": [], "largest_chain_pct": 4.0}
    if swap:
        a, b = b, a
    got, why = driver.choose({"ramp": a, "chain": b})
    assert got == ("chain" if not swap else "ramp") and "largest chain error 4.00%" in why
    # fewer cells left out wins over a smaller largest error
    c = {"misses": ["nand3_2"], "largest_chain_pct": 1.0}
    d = {"misses": ["nand3_2", "inv_8", "inv_8"], "largest_chain_pct": 0.5}
    if swap:
        c, d = d, c
    got, why = driver.choose({"ramp": c, "chain": d})
    assert got == ("ramp" if not swap else "chain") and "1 cell(s) out against 2" in why
    with pytest.raises(DriverError):
        driver.choose({"ramp": a})


def test_figures_for_the_choice():
    from umber_ring import driver_report
    rows = [{"library": "hd", "netlist": "plain", "excluded": False, "cell": "inv_8", "error_pct": 9.99},
            {"library": "hd", "netlist": "plain", "excluded": False, "cell": "nand3_2", "error_pct": -10.01},
            {"library": "hd", "netlist": "extracted", "excluded": True, "cell": "einvp_2", "error_pct": 40.0}]
    signoff = {"hd-plain-ramp": {"arcs_failed": ["sky130_fd_sc_hd__xor2_1"], "medians": {"o22ai_1": 25.01, "inv_8": 24.99}}}
    f = driver_report.figures(rows, signoff)
    # the left-out build's error counts neither as a miss nor as the largest
    assert f["misses"] == ["hd-plain nand3_2", "hd-plain o22ai_1", "hd-plain xor2_1"]
    assert f["largest_chain_pct"] == -10.01


def test_waveform_words():
    from umber_ring import driver_report
    item = {"name": "x/tt/delay/A-Y~neg/rise", "note": "driven by the library's driver waveform", "status": "pass"}
    assert driver_report.waveform_words(item) == ["the library's driver waveform"]
    assert driver_report.waveform_words({"note": "a straight ramp at 0.1 ns"}) == ["a straight ramp"]


def test_the_other_driver_is_the_one_not_written():
    import re
    import tomllib
    from umber_ring import ROOT
    other = re.search(r"^OTHER_DRIVER := (\S+)$", (ROOT / "Makefile").read_text(), re.M).group(1)
    assert other in driver.DRIVERS and other != driver.WRITTEN
    for c in ("hd-plain", "hdll-plain", "hd-extracted", "hdll-extracted"):
        conf = tomllib.loads((ROOT / "signoff" / "driver" / f"{c}.toml").read_text())
        assert conf["vars"]["driver"] == other and conf["include"] == f"signoff/{c}.limits.toml"


def test_the_driver_report_fails_on_a_missing_build_or_verdict(tmp_path):
    from umber_ring import UmberError, driver_report
    with pytest.raises(UmberError, match=r"build\.json'; run characterise there first"):
        driver_report.read_build(tmp_path)
    (tmp_path / "build.json").write_text("{}")
    with pytest.raises(UmberError, match=r"predictions\.json'; run characterise there first"):
        driver_report.read_build(tmp_path)
    (tmp_path / "predictions.json").write_text('{"rows": [], "direct": []}')
    with pytest.raises(UmberError, match=r"hd/plain/tt\.json: no driver recorded"):
        driver_report.read_build(tmp_path)
    with pytest.raises(UmberError, match=r"hd-plain/report\.json: .*No such file"):
        driver_report.read_signoff(tmp_path, "hd-plain")
    (tmp_path / "hd-plain").mkdir()
    (tmp_path / "hd-plain" / "report.json").write_text('{"checks": {}}')
    with pytest.raises(UmberError, match=r"hd-plain/report\.json: no verdict"):
        driver_report.read_signoff(tmp_path, "hd-plain")


@pytest.mark.parametrize("which", ["hd_tt", "hdll_tt"])
def test_the_written_ramp_is_the_kits_own(which, request):
    # hd: the shipped normalized_driver_waveform "ramp"; hdll ships none, so a straight ramp
    hdr = request.getfixturevalue(which)
    h = driver.with_ramp(hdr, [0.01, 0.1, 1.5])
    assert h.driver_waveform_name == driver.RAMP_NAME
    for slew in (0.0123, 0.1, 1.2):        # off the rows, on one, in the last interval
        got, kit = h.input_waveform(slew), hdr.input_waveform(slew)
        assert np.interp(1.0, [v for _, v in kit], [t for t, _ in kit]) == pytest.approx(got[-1][0], rel=1e-6)
        # by hand: both kits put the slew thresholds at 20 and 80%, so the full edge is the slew
        # times the derate over 0.6 (hd 1.0, hdll 0.75)
        derate = {"hd_tt": 1.0, "hdll_tt": 0.75}[which]
        assert got == [(0.0, 0.0), (pytest.approx(slew * derate / 0.6, rel=1e-12), 1.0)]


def kit_target(hdr, netlist: str, pins=("A", "B")):
    from umber_ring import cells
    from umber_ring.target import Target
    ck = dataclasses.replace(cells.load()["xor2_1"], kit_driver={"hd-extracted": tuple(pins)} if pins else {})
    inv = cells.load()["inv_8"]
    return Target("hd", netlist, "tt", hdr, {"xor2_1": ck, "inv_8": inv})


FLOP = {"sky130_fd_sc_hd__sdfrtp_1": ["CLK", "D", "RESET_B", "SCD", "SCE"]}


def test_only_the_pins_the_catalogue_names_take_the_ramp(hd_tt):
    # every flop input takes the ramp in every configuration, an excluded build's none
    assert driver.kit_driven(kit_target(hd_tt, "extracted")) == {"sky130_fd_sc_hd__xor2_1": ["A", "B"]} | FLOP
    assert driver.kit_driven(kit_target(hd_tt, "extracted", ("B",))) == {"sky130_fd_sc_hd__xor2_1": ["B"]} | FLOP
    # another configuration of the same library
    assert driver.kit_driven(kit_target(hd_tt, "plain")) == FLOP
    assert driver.kit_driven(kit_target(hd_tt, "extracted", ())) == FLOP
    t = kit_target(hd_tt, "extracted")
    t.written = kit_target(hd_tt, "extracted")
    assert driver.kit_driven(t) == {"sky130_fd_sc_hd__xor2_1": ["A", "B"]}


def test_restored_headers(hd_tt):
    shape = np.linspace(0, 1.4, len(LEVELS))
    data = {"driver": {"driver": "chain", "name": driver.NAME, "shape": shape.tolist(), "index_1": [0.01, 0.1, 1.5],
                       "kit_driven": {"sky130_fd_sc_hd__xor2_1": ["B"]}}}
    t = kit_target(hd_tt, "extracted")
    driver.restore(t, data)
    assert t.hdr.driver_waveform_name == driver.NAME
    assert t.pin_header("sky130_fd_sc_hd__xor2_1", "B").driver_waveform_name == driver.RAMP_NAME
    assert t.pin_header("sky130_fd_sc_hd__xor2_1", "A") is t.hdr
    assert t.pin_header("sky130_fd_sc_hd__inv_8", "A") is t.hdr
    assert list(t.pin_headers("sky130_fd_sc_hd__xor2_1")) == ["B"]
    # a ramp build restores the kit's header and no pin of its own
    t = kit_target(hd_tt, "extracted")
    driver.restore(t, {"driver": {"driver": "ramp"}})
    assert t.hdr is hd_tt and t.pin_hdr == {}


@pytest.mark.parametrize("named", [["sky130_fd_sc_hd__xor2_1"], {"sky130_fd_sc_hd__xor2_1": []},
                                   {"sky130_fd_sc_hd__xor2_1": "A"}])
def test_garbled_kit_driven_results_fail(hd_tt, named):
    data = {"driver": {"driver": "chain", "name": driver.NAME, "shape": np.linspace(0, 1.4, len(LEVELS)).tolist(),
                       "index_1": [0.01, 1.5], "kit_driven": named}}
    with pytest.raises(DriverError, match="hd-extracted-tt: .*does not map cells to pins"):
        driver.restore(kit_target(hd_tt, "extracted"), data)
