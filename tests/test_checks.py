import json

import pytest

from umber_ring import UmberError, capacitance, header, liberty, report, target, truth


def test_logic_band_just_past_ten_percent():
    rows = [({"A": 0}, 1), ({"A": 1}, 0)]
    assert truth.logic_misses(rows, [1.8 - 0.179, 0.179], 1.8) == []
    bad = truth.logic_misses(rows, [1.8 - 0.181, 0.181], 1.8)
    assert len(bad) == 2


def test_logic_band_missing_voltage_fails():
    with pytest.raises(truth.LogicCheckError):
        truth.logic_misses([({"A": 0}, 1)], [], 1.8)


def _lib(tmp_path, rise_ff, fall_ff):
    hdr = header.read_header("hd", "tt")
    tab = liberty.TableData([0.01, 0.1], [0.001, 0.01], [[0.01, 0.02], [0.03, 0.04]])
    g = liberty.TimingGroup("A", "negative_unate", None, None,
                            {n: tab for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})
    cell = liberty.Cell("sky130_fd_sc_hd__inv_8", 11.26,
                        [liberty.InputPin("A", rise_ff / 1000, fall_ff / 1000, 1.5)],
                        [liberty.OutputPin("Y", "(!A)", 0.01, 1.5, [g])])
    p = tmp_path / "x.lib"
    liberty.write(p, liberty.render(hdr, "t", "test", [cell]))
    return target.Target("hd", "plain", "tt", hdr, {}), p


def test_capacitance_gate_just_past_three_percent(tmp_path):
    # direct run 16 fF on both edges: 3% is 0.48 fF (more than 0.05 fF)
    direct = {"sky130_fd_sc_hd__inv_8": {"A": {"rise": 16e-15, "fall": 16e-15}}}
    t, p = _lib(tmp_path, 16.47, 15.53)
    assert capacitance.capacitance_gate(t, p, direct)[1] == []
    t, p = _lib(tmp_path, 16.49, 15.51)
    assert len(capacitance.capacitance_gate(t, p, direct)[1]) == 2


def test_capacitance_gate_just_past_005_ff(tmp_path):
    # direct run 1 fF: 3% is 0.03 fF, so 0.05 fF governs
    direct = {"sky130_fd_sc_hd__inv_8": {"A": {"rise": 1e-15, "fall": 1e-15}}}
    t, p = _lib(tmp_path, 1.049, 0.951)
    assert capacitance.capacitance_gate(t, p, direct)[1] == []
    t, p = _lib(tmp_path, 1.051, 1.0)
    assert len(capacitance.capacitance_gate(t, p, direct)[1]) == 1


def test_capacitance_gate_catches_swapped_edges(tmp_path):
    direct = {"sky130_fd_sc_hd__inv_8": {"A": {"rise": 16.2e-15, "fall": 14.4e-15}}}
    t, p = _lib(tmp_path, 14.4, 16.2)
    assert len(capacitance.capacitance_gate(t, p, direct)[1]) == 2


def test_capacitance_gate_missing_pin_is_a_miss(tmp_path):
    direct = {"sky130_fd_sc_hd__inv_8": {"B": {"rise": 1e-15, "fall": 1e-15}}}
    t, p = _lib(tmp_path, 1.0, 1.0)
    assert len(capacitance.capacitance_gate(t, p, direct)[1]) == 2


def test_written_caps_garbled_fails(tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text('library (x) { cell (c) { pin (A) { direction : input; rise_capacitance : 1; } } }\n')
    with pytest.raises(UmberError):
        capacitance.read_written_caps(p)


def _item(cell, name, table, sim):
    return {"name": f"{cell}/tt/{name}", "status": "pass", "table_ps": table, "ngspice_ps": [sim]}


@pytest.mark.parametrize("order", [1, -1])
def test_report_picks_largest_share_in_both_orders(order):
    # 3 ps on 300 ps is 20% of its bound (15 ps); 1.5 ps on 10 ps is 75% of its bound (2 ps)
    items = [_item("c", "delay/A-Y/rise", 303.0, 300.0), _item("c", "slew/A-Y/rise", 11.5, 10.0)][::order]
    rows = report.arcs_rows({"checks": {"arcs": {"items": items}}}, "r")
    assert rows == [("c", "c/tt/slew/A-Y/rise", pytest.approx(1.5), pytest.approx(15.0), "pass")]


@pytest.mark.parametrize("order", [1, -1])
def test_report_worst_among_passed_and_opened_items(order):
    opened = _item("c", "delay/A-Y/fall", 20.0, 50.0) | {"status": "fail", "pending": "tool: seen"}
    items = [opened, _item("c", "delay/A-Y/rise", 303.0, 300.0), _item("c", "slew/A-Y/rise", 11.5, 10.0)][::order]
    rep = {"checks": {"arcs": {"items": items}}}
    assert report.arcs_rows(rep, "r")[0][1:] == ("c/tt/delay/A-Y/fall", -30.0, -60.0, "open: tool:")
    assert report.arcs_rows(rep, "r", only="pass")[0][1] == "c/tt/slew/A-Y/rise"


@pytest.mark.parametrize("order", [1, -1])
def test_standin_rows_pick_the_largest_share_in_both_orders(order):
    # part 1: 1.5 ps on 50 ps is 60% of 2.5 ps; 3 ps on 200 ps is 30% of 10 ps
    # part 2: 1.9 ps on 195 ps is 19% of 9.75 ps; 0.9 ps on 17 ps is 45% of 2 ps
    items = [("a", {"part1": {"own_bare_ps": 51.5, "ref_ps": 50.0}, "part2": [{"table_ps": 196.9, "direct_ps": 195.0}]}),
             ("b", {"part1": {"own_bare_ps": 203.0, "ref_ps": 200.0}, "part2": [{"table_ps": 17.9, "direct_ps": 17.0}]})]
    rows = report.standin_rows({"items": dict(items[::order])}, "s")
    assert [(p, i) for p, i, _, _ in rows] == [("part 1", "a"), ("part 2", "b")]
    assert rows[0][2] == pytest.approx(1.5) and rows[1][3] == pytest.approx(100 * 0.9 / 17)
    with pytest.raises(UmberError, match="lacks its parts"):
        report.standin_rows({"items": {"a": {"part1": {}}}}, "s")


def test_report_missing_arcs_or_figures_fails(tmp_path):
    with pytest.raises(UmberError):
        report.arcs_rows({"checks": {}}, "r")
    with pytest.raises(UmberError):
        report.arcs_rows({"checks": {"arcs": {"items": [{"name": "c/tt/x", "table_ps": 1.0}]}}}, "r")
    bad = tmp_path / "report.json"
    bad.write_text(json.dumps({"checks": {"arcs": {"items": [_item("c", "d", 1.0, 1.0)]}}}))
    assert report.main(["--commit", "x", str(bad)]) == 1   # no kit median figure


def _results(last_slews, last_loads):
    """A results file of inv_8 with two tables whose last index_1 and index_2 differ."""
    def table(i1, i2):
        return {"index_1": [0.01, i1], "index_2": [0.001, i2], "values": [[0.01, 0.02], [0.03, 0.04]],
                "insertions": [0, 0]}
    tabs = {"cell_rise": table(last_slews[0], last_loads[0]), "rise_transition": table(last_slews[1], last_loads[1]),
            "cell_fall": table(last_slews[0], last_loads[0]), "fall_transition": table(last_slews[1], last_loads[1])}
    return {"sweeps": [{"cell": "sky130_fd_sc_hd__inv_8", "output": "Y", "related_pin": "A",
                        "sense": "negative_unate", "side": {}, "rounds": 1, "tables": tabs}],
            "capacitance_f": {"sky130_fd_sc_hd__inv_8": {"A": {"rise": 16e-15, "fall": 14e-15}}}}


@pytest.mark.parametrize("slews, loads", [((1.5, 1.2), (0.9, 1.0)), ((1.2, 1.5), (1.0, 0.9))])
def test_limits_from_results_in_both_orders(slews, loads):
    from umber_ring import cells
    t = target.Target("hd", "plain", "tt", header.read_header("hd", "tt"), {"inv_8": cells.load()["inv_8"]})
    (cell,) = liberty.cells_from_results(t, _results(slews, loads))
    assert cell.inputs[0].max_transition == 1.5           # the greatest last index_1
    assert cell.outputs[0].max_transition == 1.5
    assert cell.outputs[0].max_capacitance == 0.9          # the least last index_2
    assert cell.inputs[0].rise_capacitance == pytest.approx(0.016)   # pF
    assert cell.inputs[0].fall_capacitance == pytest.approx(0.014)


def test_results_without_the_cell_fail():
    from umber_ring import cells
    t = target.Target("hd", "plain", "tt", header.read_header("hd", "tt"), {"nand3_2": cells.load()["nand3_2"]})
    with pytest.raises(UmberError, match="no sweeps"):
        liberty.cells_from_results(t, _results((1.5, 1.5), (1.0, 1.0)))
