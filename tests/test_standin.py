import json

import pytest

from umber_ring import standin
from umber_ring.standin import StandinError

ITEM = {"name": "sky130_fd_sc_hd__einvp_2/tt/delay/TE-Z~pos/fall", "status": "fail", "table_ps": 24.99,
        "ngspice_ps": [52.09, 52.26],
        "text": "the table gives 24.99 ps at slew 282.3 ps (the library's driver waveform), load 2.937 fF, "
                "Z starting at 1.8 V; ngspice 52.09 ps (-52.0%, allowed 2.6 ps) from A=1 TE=0"}


def test_parse_item():
    it = standin.parse_item(ITEM)
    assert (it["cell"], it["kind"], it["rel"], it["out"], it["sense"], it["edge"]) == \
        ("sky130_fd_sc_hd__einvp_2", "delay", "TE", "Z", "pos", "fall")
    assert it["slew"] == pytest.approx(0.2823) and it["load"] == pytest.approx(0.002937)
    when = standin.parse_item(ITEM | {"name": "sky130_fd_sc_hd__einvp_2/tt/slew/A-Z@(TE)/rise/between"})
    assert (when["kind"], when["when"], when["edge"], when["between"]) == ("slew", "(TE)", "rise", "/between")


@pytest.mark.parametrize("change, what", [
    ({"name": "sky130_fd_sc_hd__einvp_2/tt/capacitance/A"}, "not understood"),
    ({"text": "the table gives 24.99 ps; ngspice 52.09 ps"}, "no slew and load"),
    ({"ngspice_ps": []}, "no ngspice_ps"),
])
def test_parse_item_garbled(change, what):
    with pytest.raises(StandinError, match=what):
        standin.parse_item(ITEM | change)


@pytest.mark.parametrize("own, ref, ok", [
    (105.1, 100.0, False), (104.9, 100.0, True),    # 5% of 100 ps
    (94.9, 100.0, False), (95.1, 100.0, True),
    (22.1, 20.0, False), (21.9, 20.0, True),        # 5% of 20 ps is 1 ps: 2 ps governs
])
def test_within_just_past(own, ref, ok):
    assert standin.within(own, ref) is ok


@pytest.mark.parametrize("span", [[52.09, 52.26], [52.26, 52.09]])
def test_within_span_takes_the_nearer_end_in_both_orders(span):
    assert standin.within_span(54.0, span) == (True, 52.26)
    assert standin.within_span(50.0, span) == (True, 52.09)
    assert standin.within_span(52.2, span) == (True, 52.2)
    assert standin.within_span(54.9, span)[0] is False      # 2.64 ps past 52.26 ps, whose 5% is 2.613 ps
    assert standin.within_span(54.85, span)[0] is True


def test_offgrid_points_off_both_axes_and_in_the_last_cell():
    i1, i2 = [0.01, 0.1, 1.5], [0.003, 0.01, 0.1]
    # (0.05, 0.005) lies in the first cell of both axes
    assert standin.offgrid_points(i1, i2, 0.05, 0.005) == [(0.04, pytest.approx(0.005333333)),
                                                            (0.07, pytest.approx(0.007666667))]
    # on the last grid value and past it: the last cell
    assert standin.offgrid_points(i1, i2, 1.5, 0.2) == [(pytest.approx(0.5666667), 0.04), (pytest.approx(1.033333), 0.07)]


def test_missing_report_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(standin, "ROOT", tmp_path)
    with pytest.raises(StandinError, match="run signoff first"):
        standin.run("hd-plain", 1)
    (tmp_path / "build" / "signoff" / "hd-plain").mkdir(parents=True)
    (tmp_path / "build" / "signoff" / "hd-plain" / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(StandinError, match="no arcs check"):
        standin.run("hd-plain", 1)


def test_a_library_without_three_state_cells_has_nothing_to_stand_in(monkeypatch, tmp_path):
    monkeypatch.setattr(standin, "ROOT", tmp_path)
    folder = tmp_path / "build" / "signoff" / "hd-extracted"
    folder.mkdir(parents=True)
    items = [{"name": "sky130_fd_sc_hd__inv_8/tt/delay/A-Y/fall", "table_ps": 1.0, "ngspice_ps": [1.0], "text": ""}]
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    assert standin.run("hd-extracted", 1) == ({"configuration": "hd-extracted", "c_pin_f": {}, "items": {}}, [])
    # an einvp_2 item with no table figure is no such library
    items.append({"name": "sky130_fd_sc_hd__einvp_2/tt/capacitance/A", "status": "pass"})
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    with pytest.raises(StandinError, match="three-state cell is in the library"):
        standin.run("hd-extracted", 1)


def test_deck_line_just_past_its_match(monkeypatch, tmp_path):
    monkeypatch.setattr(standin, "ROOT", tmp_path)
    folder = tmp_path / "build/signoff/hd-plain/models/sky130_fd_sc_hd__einvp_2/tt"
    folder.mkdir(parents=True)
    (folder / "arcs1-0.sp").write_text("alter cload_z = 2.9373e-15\nalter cload_z = 8.1708e-15\n")
    assert standin.deck_line("hd-plain", "sky130_fd_sc_hd__einvp_2", "tt", 0.002937) == "alter cload_z = 2.9373e-15"
    # 0.1% of the load: 2.9373 fF read as 2.9343 fF is past it
    with pytest.raises(StandinError, match="0 deck lines"):
        standin.deck_line("hd-plain", "sky130_fd_sc_hd__einvp_2", "tt", 0.0029343)
    with pytest.raises(StandinError, match="0 deck lines"):
        standin.deck_line("hd-nokit", "sky130_fd_sc_hd__einvp_2", "tt", 0.002937)
