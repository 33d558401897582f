import json
import os
from pathlib import Path

import pytest

from umber_ring import UmberError, kit, ngspice, path_deck, path_map, path_report, path_sta
from umber_ring.path_map import PathError

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "sta_ring_o22ai_1.txt"


def job(lib: str, kind: str = "inv_8", n: int = 11, fo: int = 3) -> path_map.PathJob:
    cell = f"sky130_fd_sc_hd__{kind}"
    return path_map.PathJob("hd", "plain", False, kind, cell, n, fo, lib, lib, {}, "", "tt", "tt", {}, {"rise": 0.03, "fall": 0.03},
                            1.8, "A", "Y", 1e-9)


def test_report_checks_and_dcalc_are_read():
    text = FIXTURE.read_text()
    c = path_sta.parse_checks(text, "fixture")
    assert c["rise"]["arrival"] == 1.01366 and c["fall"]["arrival"] > 1.0
    first = [p for p in c["rise"]["pins"] if p[0] == "s[1].st/Y"][0]
    assert first == ("s[1].st/Y", "fall", 0.00182, 0.03863, 0.05949, 0.05949)
    d = path_sta.parse_dcalc(text, "fixture")
    assert len({x["stage"] for x in d}) == 11 and len(d) == 11 * 6
    # the path takes the tied group's delays (report_dcalc prints it first here)
    assert path_sta.path_group(d, c, "Y") == 0


def test_a_garbled_or_missing_line_fails_by_name():
    text = FIXTURE.read_text()
    with pytest.raises(PathError, match="no report_checks section for the fall input"):
        path_sta.parse_checks(text.replace("UMBER-CHECKS fall", "UMBER-CHECK fall"), "fixture")
    with pytest.raises(PathError, match="fixture: line not parsed"):
        path_sta.parse_checks(text.replace("0.05949    0.05949 v s[1].st/Y", "0.05949    x.05949 v s[1].st/Y", 1), "fixture")
    with pytest.raises(PathError, match="data arrival time lines, not one"):
        path_sta.parse_checks(text.replace("data arrival time", "arrival"), "fixture")
    j = text.index("Delay = ", text.index("UMBER-DCALC s3\n"))
    with pytest.raises(PathError, match="report_dcalc of s3 lacks"):
        path_sta.parse_dcalc(text[:j] + "Delay: " + text[j + 8:], "fixture")
    with pytest.raises(PathError, match="no report_dcalc section"):
        path_sta.parse_dcalc(text.replace("UMBER-DCALC", "DCALC"), "fixture")


def test_a_path_in_no_single_group_fails():
    text = FIXTURE.read_text()
    c = path_sta.parse_checks(text, "fixture")
    d = [x for x in path_sta.parse_dcalc(text, "fixture") if not (x["group"] == 0 and x["stage"] == "s4")]
    with pytest.raises(PathError, match="no single timing group"):
        path_sta.path_group(d, c, "Y")


def test_the_path_measure_against_a_hand_calculation(cases, tmp_path):
    # two RC stages of tau = 10 ps: the output crosses one half 1.67835 tau after the step
    text = (cases / "two_stage.sp").read_text()
    deck = tmp_path / "two.sp"
    deck.write_text(path_deck.path_deck(text, "out", True, True, 0.9, 0.9, 25.0))
    got = ngspice.run(deck, ["path"])["path"]
    assert got == pytest.approx(16.7835e-12, abs=0.05e-12)
    # the input crossing is the step's middle, not its start: a falling measure fails
    deck.write_text(path_deck.path_deck(text, "out", True, False, 0.9, 0.9, 25.0))
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, ["path"])


def test_the_deck_edits(cases):
    text = (cases / "two_stage.sp").read_text()
    out = path_deck.path_deck(text, "out", True, True, 0.9, 0.9, 25.0)
    assert ".print" not in out and "tran 2.000e-12 3.0000e-10 0 2.000e-12" in out and ".temp 25" in out
    assert path_deck.raise_resistors("R1 a b 1.000e-04\nR2 a c 0.5\n") == f"R1 a b {path_deck.R_LEAST:.3e}\nR2 a c 0.5\n"
    # just past R_LEAST either way
    assert path_deck.raise_resistors("R1 a b 0.00999\nR2 a c 0.01\n") == f"R1 a b {path_deck.R_LEAST:.3e}\nR2 a c 0.01\n"
    with pytest.raises(PathError, match="garbled"):
        path_deck.raise_resistors("R1 a b 1k\n")
    # a PWL that ends within a few steps of the stop ends the run; one that ends early does not
    near = text.replace(".tran 1e-13 3e-10", ".tran 1e-13 1.09990e-10")
    assert "tran 2.000e-12 1.0000e-10 0 2.000e-12" in path_deck.path_deck(near, "out", True, True, 0.9, 0.9, 25.0)
    far = text.replace(".tran 1e-13 3e-10", ".tran 1e-13 1.10002e-10")
    assert "tran 2.000e-12 1.1000e-10 0 2.000e-12" in path_deck.path_deck(far, "out", True, True, 0.9, 0.9, 25.0)
    assert path_deck.pwl_end(text) == pytest.approx(1.00001e-10)
    with pytest.raises(PathError, match="PWL is garbled"):
        path_deck.pwl_end(text.replace("+1.00001e-10", "+x"))
    with pytest.raises(PathError, match="no .tran"):
        path_deck.path_deck(text.replace(".tran", "*.tran"), "out", True, True, 0.9, 0.9, 25.0)
    with pytest.raises(PathError, match="no node nowhere"):
        path_deck.path_deck(text, "nowhere", True, True, 0.9, 0.9, 25.0)


def test_the_subckt_file_on_one_cell():
    cell = "sky130_fd_sc_hd__nand3_2"
    text = path_sta.subckt_file({cell: kit.cell_netlist("hd", cell)})
    lines = text.splitlines()
    defined = [l.split()[1] for l in lines if l.startswith(".subckt")]
    assert defined[-1] == cell and lines[-1] == f".ends {cell}"
    # the wrappers come first, each element line of the cell calls one, and the cell opens with
    # the two lines of no effect
    start = lines.index(next(l for l in lines if l.startswith(f".subckt {cell}")))
    assert lines[start + 1].startswith("Xumber_first VGND VGND ") and lines[start + 2].startswith("Xumber_second VGND VGND ")
    for l in lines[start + 1:-1]:
        assert l.split()[-1] in defined[:-1], l
    assert sum(l.startswith("X0 d g s b sky130_fd_pr__") for l in lines) == 2
    with pytest.raises(PathError, match="does not take"):
        path_sta.subckt_file({cell: kit.cell_netlist("hd", cell).replace("X0 ", "L0 a b 1n\nX0 ", 1)})


def test_a_missing_tool_fails_by_name(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    for name in ("sta", "yosys"):
        with pytest.raises(PathError, match=f"{name} is not on PATH"):
            path_map.tool(name)


def test_mapping(cases, tmp_path):
    lib = str(cases / "one_cell.lib")
    out, area = path_map.map_chain(tmp_path, job(lib))
    # 11 stages, the last load and two more inputs on each of the 11 chain nodes
    assert path_map.instances(out.read_text()) == {"sky130_fd_sc_hd__inv_8": 34}
    assert area == pytest.approx(34 * 16.2656, rel=1e-6)
    with pytest.raises(PathError, match="(?s)yosys failed.*sky130_fd_sc_hd__nand3_2. referenced"):
        path_map.map_chain(tmp_path, job(lib, "nand3_2"))


def test_a_mapped_netlist_with_other_cells_fails():
    j = job("x")
    path_map.check_mapped(j, {"sky130_fd_sc_hd__inv_8": 34})
    for counts in ({"sky130_fd_sc_hd__inv_8": 33}, {"sky130_fd_sc_hd__inv_8": 34, "sky130_fd_sc_hd__buf_1": 1}):
        with pytest.raises(PathError, match="not 34 of sky130_fd_sc_hd__inv_8 alone"):
            path_map.check_mapped(j, counts)


def row(err, excluded=False, cell="inv_8"):
    return {"library": "hd", "netlist": "plain", "excluded": excluded, "cell": cell, "n": 11, "fanout": 1,
            "edges": {"rise": {"sta_s": 1e-10 * (1 + err / 100), "spice_s": 1e-10, "error_pct": err}}}


def test_path_misses_just_past_the_bound():
    gated, listed = path_report.misses([row(10.01), row(-10.01, cell="nand3_2"), row(9.99), row(-9.99), row(12.0, True)])
    assert len(gated) == 2 and "+10.01%" in gated[0] and "-10.01%" in gated[1]
    assert len(listed) == 1 and "(left out)" in listed[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_path_error_in_either_order(order):
    items = [(-9.5, "nand3_2", 3, "fall"), (7.0, "inv_8", 1, "rise")]
    assert path_report.largest_edge([items[k] for k in order])[1] == "nand3_2"
    with pytest.raises(path_map.PathError, match="no paths"):
        path_report.largest_edge([])


def report_row(cell: str, error: float, shipped: float) -> dict:
    edge = {"sta_s": 1e-10, "spice_s": 1e-10, "error_pct": error, "shipped_s": 1e-10, "shipped_error_pct": shipped}
    stage = [{"stage": "s5", "out_edge": e, "slew": 0.03, "load": 0.004} for e in ("rise", "fall")]
    pins = {"rise": {"pins": [("s[5].st/Y", e, 0.004, 0.03, 0.05, 0.5) for e in ("rise", "fall")]}}
    return {"name": cell, "library": "hd", "netlist": "plain", "excluded": False, "cell": cell, "n": 11,
            "fanout": 1, "area": 10.0, "edges": {"rise": edge}, "dcalc": stage, "pins": pins,
            "worker_children_max_mb": 100.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_report_s_largest_per_library_in_either_order(order):
    rows = [report_row("inv_8", 4.0, -30.0), report_row("nand3_2", -6.0, 12.0)]
    pred = [{"library": "hd", "netlist": "plain", "excluded": False, "cell": c, "fanout": 1, "pair_s": 1e-10,
             "pair": 0.1, "chain_slew_rise_s": 3e-11, "chain_slew_fall_s": 3e-11, "load_rise": 0.004,
             "load_fall": 0.004} for c in ("inv_8", "nand3_2")]
    text = path_report.report({11: {"run": "r", "rows": [rows[k] for k in order]}}, pred)
    assert "| hd | plain | 11 | -6.00% (nand3_2, fan-out 1, rise) | -30.00% (inv_8, fan-out 1, rise) |" in text


def check_row(rise_ps: float, fall_ps: float, deck_rise_ps: float = 1000.0, deck_fall_ps: float = 1000.0,
              cell: str = "inv_8", library: str = "hd", excluded: bool = False) -> dict:
    edges = {"rise": {"sta_s": rise_ps * 1e-12, "spice_s": deck_rise_ps * 1e-12},
             "fall": {"sta_s": fall_ps * 1e-12, "spice_s": deck_fall_ps * 1e-12}}
    return {"name": f"{library}_{cell}", "library": library, "netlist": "plain", "excluded": excluded, "cell": cell,
            "n": 11, "fanout": 1, "edges": edges}


def test_the_path_check_just_past_the_bound():
    for sta, n in ((1100.1, 1), (1099.9, 0), (899.9, 1), (900.1, 0)):
        gated, _ = path_report.check([check_row(1000.0, sta)])
        assert len(gated) == n, sta
    gated, _ = path_report.check([check_row(1000.0, 1200.0, excluded=True)])
    assert gated == []
    gated, _ = path_report.check([check_row(1000.0, 1000.0), check_row(1000.0, 1200.0, library="hdll")], ["hd"])
    assert gated == []


def test_the_path_check_works_the_error_out_again():
    r = check_row(1050.0, 1000.0)
    r["edges"]["rise"]["error_pct"] = 50.0      # a saved figure it does not take
    gated, big = path_report.check([r])
    assert gated == [] and big[0] == pytest.approx(5.0) and big[2] == "rise"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_path_check_s_largest_in_either_order(order):
    rows = [check_row(1000.0, 930.0, cell="inv_8"), check_row(1080.0, 1000.0, cell="nand3_2")]
    _, big = path_report.check([rows[k] for k in order])
    assert big[1] == "hd_nand3_2" and big[0] == pytest.approx(8.0)


def test_the_path_check_fails_by_name_on_a_path_with_no_deck_figure():
    r = check_row(1000.0, 1000.0)
    del r["edges"]["fall"]
    with pytest.raises(path_map.PathError, match="hd_inv_8: no path deck figure of the fall input"):
        path_report.check([r])
    r = check_row(1000.0, 1000.0)
    r["edges"]["rise"]["spice_s"] = None
    with pytest.raises(path_map.PathError, match="hd_inv_8: no path deck figure of the rise input"):
        path_report.check([r])
    r = check_row(1000.0, 1000.0)
    r["edges"]["rise"]["sta_s"] = "x"
    with pytest.raises(path_map.PathError, match="hd_inv_8: not read"):
        path_report.check([r])
    with pytest.raises(UmberError, match="no paths of \\['hdll'\\]"):
        path_report.check([r], ["hdll"])


def test_the_path_check_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    from umber_ring import paths, target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    assert paths.main(["check"]) == 1 and "n11.json: not read (FileNotFoundError" in capsys.readouterr().err
    (tmp_path / "paths").mkdir()
    (tmp_path / "paths" / "n11.json").write_text('{"run": "r", "rows": [')
    assert paths.main(["check"]) == 1 and "n11.json: not read (JSONDecodeError" in capsys.readouterr().err
    (tmp_path / "paths" / "n11.json").write_text(json.dumps({"run": "r"}))
    assert paths.main(["check"]) == 1 and "n11.json: not read (KeyError" in capsys.readouterr().err
    for fall, rc in ((1099.0, 0), (1101.0, 1)):
        (tmp_path / "paths" / "n11.json").write_text(json.dumps({"run": "r", "rows": [check_row(1000.0, fall)]}))
        assert paths.main(["check", "--library", "hd", "--netlist", "plain"]) == rc
        out = capsys.readouterr().out
        assert ("path check missed: hd-plain inv_8 N=11 fan-out 1 fall input" in out) == bool(rc)
