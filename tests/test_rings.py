import numpy as np
import pytest

from umber_ring import cells, chains, kit, ngspice, paths, rings
from umber_ring.rings import RingError

INV = "sky130_fd_sc_hd__inv_8"


def ring(tmp_path, mapped: str, n: int, predicted: float, models: str) -> rings.Ring:
    net = kit.cell_netlist("hd", INV)
    f = tmp_path / f"{INV}.sp"
    f.write_text(net)
    return rings.Ring(f"hd-plain.inv_8.n{n}.fo1", "hd", "plain", False, "inv_8", INV, n, 1, mapped,
                      kit.subckt_ports(net), str(f), models, "tt", 1.8, 25.0, {}, predicted)


@pytest.fixture
def models(tmp_path):
    return str(kit.model_section("tt", tmp_path / "models"))


def test_the_period_measure_on_a_known_waveform(cases, tmp_path):
    lines, names = rings.crossing_lines("r0", 0.9, rings.PERIODS + 1)
    deck = tmp_path / "pulse.sp"
    deck.write_text((cases / "pulse.sp").read_text().replace("@MEASURE@", "\n".join(lines)))
    vals = ngspice.run(deck, names)
    assert vals["c1"] == pytest.approx(5e-12, abs=0.01e-12)
    p, settle = rings.period([vals[k] for k in names])
    assert p == pytest.approx(100e-12, rel=1e-6) and settle < 1e-6


def test_too_few_or_unordered_crossings_fail():
    with pytest.raises(RingError, match="20 rising crossings, not 21"):
        rings.period(list(np.arange(20) * 1e-10))
    t = list(np.arange(21) * 1e-10)
    t[5], t[6] = t[6], t[5]
    with pytest.raises(RingError, match="time order"):
        rings.period(t)


def test_settling_just_past_its_bound():
    # the last ten periods: five of 100 ps and five of 100 * (1 + s) ps
    for s, ok in ((0.0049, True), (0.0051, False)):
        t = np.concatenate([np.arange(11) * 1e-10, 1e-9 + np.cumsum([1e-10 * (1 + (s if k >= 5 else 0)) for k in range(10)])])
        p, settle = rings.period(list(t))
        if ok:
            rings.check_settled("x", settle)
        else:
            with pytest.raises(RingError, match="not settled within 20 periods"):
                rings.check_settled("x", settle)


def test_a_ring_that_never_oscillates_fails_by_name(cases, tmp_path, models):
    r = ring(tmp_path, str(cases / "ring_even.v"), 4, 4 * 55e-12, models)
    with pytest.raises(RingError, match="hd-plain.inv_8.n4.fo1: the ring did not give 21 rising crossings"):
        rings.run_ring(tmp_path, r)


def test_inv_8_ring_against_its_chain(cases, tmp_path, models, monkeypatch, hd_tt):
    # a second simulation: hd plain inv_8's closed 11-stage ring at fan-out 1 against 11 times the
    # tp of its chain (use case 3), within 0.5%
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "plain", "tt", {"inv_8": cells.load()["inv_8"]})
    ch = chains.chain_of(t, "inv_8", 1)
    tp = np.mean([s["tp"] for run in chains.run_chain(tmp_path, ch, hd_tt)["runs"].values()
                  for k, s in run.items() if k != "converged_pct"])
    pj = paths.PathJob("hd", "plain", False, "inv_8", INV, 11, 1, str(cases / "one_cell.lib"), "", {}, "", "tt", {},
                       {"rise": 0.03, "fall": 0.03}, 1.8, "A", "Y", 1e-9)
    mapped, _ = paths.map_chain(tmp_path, pj)
    r = ring(tmp_path, str(mapped), 11, 11 * tp, models)
    got = rings.run_ring(tmp_path, r)["period_s"]
    print(f"hd plain inv_8: closed ring {got * 1e12:.2f} ps, 11 x chain tp {11 * tp * 1e12:.2f} ps")
    assert got == pytest.approx(11 * tp, rel=0.005)


def row(err, excluded=False, cell="inv_8"):
    return {"library": "hd", "netlist": "plain", "excluded": excluded, "cell": cell, "n": 11, "fanout": 1,
            "period_s": 1e-9, "predicted_s": 1e-9 * (1 + err / 100), "error_pct": err}


def test_ring_misses_name_the_ring():
    gated, listed = rings.misses([row(10.01), row(-10.01, cell="nand3_2"), row(9.99), row(12.0, True)])
    assert gated[0].startswith("inv_8 hd plain N=11 fan-out 1") and "+10.01%" in gated[0]
    assert "-10.01%" in gated[1] and len(gated) == 2
    assert len(listed) == 1 and listed[0].endswith("(left out)")


@pytest.mark.parametrize("order", [(-12.0, 5.0), (5.0, -12.0)])
def test_largest_in_either_order(order):
    assert rings.largest([row(order[0]), row(order[1])])["error_pct"] == -12.0


def test_the_periods_file_holds_written_cells_only():
    text = rings.periods_csv([row(1.0), row(2.0, True, "xor2_1")])
    assert text.splitlines() == ["library,netlist,corner,cell,N,fan-out,period_ns", "hd,plain,tt,inv_8,11,1,1.0100"]


def test_the_rings_table_reader():
    line = ("| hd | plain | inv_8 | 11 | 1 | 0.5825 | 0.6130 | +5.24% | 0.5825 | +0.00% | 28.2 / 13.8 | "
            "27.9 / 27.8 | 0.6500 | +11.59% |\n")
    assert rings.read_table(line)[0]["error_pct"] == 5.24
    with pytest.raises(RingError, match="not parsed"):
        rings.read_table(line.replace("+5.24%", "five"))
