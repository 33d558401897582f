import numpy as np
import pytest

from umber_ring import cells, kit, ngspice, stack_deck, stack_reduction, stack_report
from umber_ring.stack_reduction import StackError

NAND3 = "sky130_fd_sc_hd__nand3_2"


def test_eqn1_by_hand():
    # two 1.3 um devices in series: 1 / (1/1.3 + 1/1.3) = 0.65 um
    assert stack_reduction.eqn1([1.3, 1.3]) == pytest.approx(0.65, rel=1e-12)
    # 0.5, 1 and 2 um: 1 / (2 + 1 + 0.5) = 0.285714 um, in either order
    assert stack_reduction.eqn1([0.5, 1.0, 2.0]) == pytest.approx(1 / 3.5, rel=1e-12)
    assert stack_reduction.eqn1([2.0, 0.5, 1.0]) == pytest.approx(1 / 3.5, rel=1e-12)
    with pytest.raises(StackError, match="positive widths"):
        stack_reduction.eqn1([1.3, 0.0])


FINGERS = """.subckt f A B VGND VNB Y
X1 a G b VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.2 w=0.65 l=0.15
X2 b G a VNB sky130_fd_pr__nfet_01v8 ad=0.3 as=0.4 w=0.65 l=0.15
X3 a G c VNB sky130_fd_pr__nfet_01v8 ad=0.5 as=0.6 w=0.65 l=0.15
X4 a G b VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.2 w=0.65 l=0.18
X5 c H d VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15
.ends f
"""


def test_finger_merge():
    _, devs, _ = stack_reduction.parse(FINGERS)
    merged = {d.name: d for d in stack_reduction.merge_fingers(devs)}
    # X1 and X2 share gate and channel nodes (X2 turned round): widths add, and each side's area
    # adds with the area on the same node (a: 0.1 + 0.4, b: 0.2 + 0.3)
    m = merged["X1_2"]
    assert m.parts == ("X1", "X2") and (m.d, m.s) == ("a", "b")
    assert m.width == pytest.approx(1.3) and m.value("ad") == pytest.approx(0.5) and m.value("as") == pytest.approx(0.5)
    # a third finger on other channel nodes, and one of another length, are not merged
    assert merged["X3"].width == pytest.approx(0.65) and merged["X4"].parts == ("X4",)
    # a multiplier counts as fingers
    assert merged["X5"].width == pytest.approx(1.3) and "m" not in merged["X5"].params
    assert set(merged) == {"X1_2", "X3", "X4", "X5"}


def test_hd_chain_read_from_the_netlist():
    red = stack_reduction.reduce(kit.cell_netlist("hd", NAND3), NAND3)
    assert [(d.g, d.parts) for d in red.chain] == [("A", ("X6", "X8")), ("B", ("X2", "X4")), ("C", ("X0", "X5"))]
    assert [d.d for d in red.chain] == ["Y", "a_27_47#", "a_277_47#"]
    eq = red.equivalent
    assert (eq.d, eq.g, eq.s) == ("a_27_47#", "B", "VGND")
    assert eq.width == pytest.approx(0.65) and eq.params["l"] == "150000u"
    # the PMOS side as it was, the removed node gone from the reduced cell
    assert red.reduced_text.count("pfet") == 6 and "a_277_47#" not in red.reduced_text
    # the drawn variant keeps the top pair as drawn
    assert " X6 " not in red.reduced_text and "\nX6 Y A a_27_47#" in red.drawn_text and "\nX8 " in red.drawn_text


def test_hdll_multiplier_and_layout_parameters():
    cell = "sky130_fd_sc_hdll__nand3_2"
    red = stack_reduction.reduce(kit.cell_netlist("hdll", cell), cell)
    assert [d.width for d in red.chain] == pytest.approx([1.3, 1.3, 1.3])
    assert red.equivalent.params["sa"] == "0.265" and red.equivalent.width == pytest.approx(0.65)


@pytest.mark.parametrize("case, why", [("stack_branch.sp", "chain node n1 reaches 2 device"),
                                       ("stack_open.sp", "chain node n2 reaches 0 device")])
def test_a_chain_that_cannot_be_ordered_fails_by_name(cases, case, why):
    with pytest.raises(StackError, match=why):
        stack_reduction.reduce((cases / case).read_text(), "garbled_nand3")


def test_a_device_line_without_a_value_fails():
    with pytest.raises(StackError, match="without a value"):
        stack_reduction.parse(".subckt x Y VGND\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15\n.ends x\n")


@pytest.mark.parametrize("first_larger", [True, False])
def test_waveform_error_picks_the_largest_in_either_order(first_larger):
    t = np.arange(6) * 1e-12
    full = np.array([1.8, 1.8, 1.2, 0.9, 0.3, 0.0])
    other = full + (np.array([0, 0.3, 0, 0, -0.1, 0]) if first_larger else np.array([0, 0.1, 0, 0, -0.3, 0]))
    for a, b in ((full, other), (other, full)):
        diff, at = stack_deck.largest_difference(t, a, b, 0.0, 5e-12)
        assert diff == pytest.approx(0.3) and at == pytest.approx((1 if first_larger else 4) * 1e-12)
    # outside the window a larger difference does not count
    diff, _ = stack_deck.largest_difference(t, full, other, 2e-12, 3e-12)
    assert diff == pytest.approx(0.0)
    with pytest.raises(StackError, match="no sample"):
        stack_deck.largest_difference(t, full, other, 10e-12, 11e-12)


@pytest.mark.parametrize("order", [(-3.0, 2.0), (2.0, -3.0)])
def test_largest_picks_by_size_in_either_order(order):
    rows = [{"v": order[0]}, {"v": order[1]}]
    v, r = stack_report.largest(rows, lambda r: r["v"])
    assert v == -3.0 and r["v"] == -3.0


def test_saturation_and_crossings():
    t = np.linspace(0, 100e-12, 101)
    vds = np.linspace(1.8, 0.0, 101)
    vdsat = np.full(101, 0.45)
    # |vds| reaches 0.45 V at 75 ps
    assert stack_deck.leaves_saturation(t, vds, vdsat, 0.0) == pytest.approx(75e-12)
    with pytest.raises(StackError, match="never leaves saturation"):
        stack_deck.leaves_saturation(t, vds, np.zeros(101) - 1.0, 0.0)
    assert stack_deck.last_crossing(t, vds, 0.36) == pytest.approx(80e-12)
    with pytest.raises(StackError, match="never falls"):
        stack_deck.last_crossing(t, vds + 2.0, 0.36)


def test_divide_between_fast_and_slow():
    rows = [{"slew": 0.01, "t2_s": 60e-12, "input_end_s": 17e-12},
            {"slew": 0.12, "t2_s": 198e-12, "input_end_s": 204e-12}]
    assert stack_report.divide(rows) == "fast up to 0.01 ns, slow from 0.12 ns"
    assert stack_report.divide(rows[::-1]) == "fast up to 0.01 ns, slow from 0.12 ns"
    assert "not one divide" in stack_report.divide([dict(rows[1], slew=0.005), rows[0]])


def test_reduced_delay_against_a_hand_made_deck(monkeypatch, tmp_path, cases, hd_tt):
    # The reduced hd nand3_2, inputs rising together at one slew, against tests/cases/stack_hand.sp:
    # the same reduced circuit written out as a fixed deck, not by stack_deck.py, on the same input waveform,
    # within 0.5 ps.
    from umber_ring import target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    monkeypatch.setattr(stack_deck, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "plain", "tt", {"nand3_2": cells.load()["nand3_2"]})
    batch, _ = stack_deck.stack_jobs([t])
    name, fn, (st, hdr) = batch[0]
    assert name.endswith("together")
    st.slews = [st.slews[3]]
    got = fn(tmp_path, st, hdr)[0]
    wave = hd_tt.input_waveform(st.slews[0])
    pwl = " ".join(f"{x:.6e} {v * 1.8:.6g}" for x, v in [(0.0, 0.0)] + [(stack_deck.T0 + x * hd_tt.time_scale(), v) for x, v in wave])
    text = (cases / "stack_hand.sp").read_text()
    for k, v in {"MODELS": st.models, "NETLIST": st.netlist_file, "PWL": pwl,
                 "TSTOP": f"{stack_deck.T0 + wave[-1][0] * hd_tt.time_scale() + 1e-9:.4e}"}.items():
        text = text.replace(f"@{k}@", v)
    deck = tmp_path / "hand.sp"
    deck.write_text(text)
    hand = ngspice.run(deck, ["d"])["d"]
    print(f"reduced hd nand3_2 at {st.slews[0]:g} ns: deck {got['delay_reduced_s'] * 1e12:.3f} ps, "
          f"hand-made {hand * 1e12:.3f} ps; full {got['delay_full_s'] * 1e12:.3f} ps")
    assert got["delay_reduced_s"] == pytest.approx(hand, abs=0.5e-12)
    # the full cell is a separate figure, not the reduced one again
    assert abs(got["delay_full_s"] - hand) > 1e-12
