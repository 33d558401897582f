import pytest

from umber_ring import UmberError
from umber_ring import histograms as h


def test_read_reference_groups_by_cell_kind(request):
    data = h.read_reference(request.path.parent / "cases" / "reference_small.csv")
    assert data["inv_8"] == pytest.approx([-10.0, 0.0, 60.0])
    assert data["nand3_2"] == pytest.approx([50.0])        # relative to |kit|
    # a flop's constraint entry (+200%) is not counted, its delay (+10%) is
    assert data["sdfrtp_1"] == pytest.approx([10.0])


@pytest.mark.parametrize("errors, expect", [
    ([-50.0001, -50.0, 49.9999, 50.0], [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]),
    ([50.0, 49.9999, -50.0, -50.0001], [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]),
    ([-0.0001, 0.0, 9.9999, 10.0], [0, 0, 0, 0, 0, 1, 2, 1, 0, 0, 0, 0]),
])
def test_counts_at_the_bin_edges(errors, expect):
    assert h.counts(errors) == expect
    assert len(h.bin_labels()) == len(expect)


def test_markdown_sides_and_a_cell_not_built():
    md = "\n".join(h.markdown({"hd": {"inv_8": [1.0, -2.0, -3.0]}, "hdll": {}}))
    assert "| entries | 3 | 0 |" in md and "| median signed error | -2.0% | not built |" in md
    assert "| median absolute error | 2.0% | not built |" in md


@pytest.mark.parametrize("text", [
    "",
    "cell,arc,table,own_ps,kit_ps\nx,A-Y,cell_rise,1,2\n",
    "cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,c,cell_rise,0 0,abc,2\n",
    "cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,c,cell_rise,0 0,1,0\n",
])
def test_garbled_reference_fails(tmp_path, text):
    p = tmp_path / "reference.tt.csv"
    p.write_text(text)
    with pytest.raises(UmberError):
        h.read_reference(p)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(UmberError):
        h.read_reference(tmp_path / "none.csv")


@pytest.mark.parametrize("name, median, misses", [
    ("hd-extracted", 9.99, 0), ("hd-extracted", 10.01, 1), ("hdll-plain", 24.99, 0), ("hdll-plain", 25.01, 1)])
def test_cell_median_just_past_its_bound(name, median, misses):
    assert len(h.median_misses(name, {"inv_8": 1.0, "einvp_2": median})) == misses


@pytest.mark.parametrize("order", [1, -1])
def test_cell_medians_of_absolute_errors(order):
    errors = [-12.0, 3.0, 5.0, -4.0][::order]
    assert h.cell_medians({"inv_8": errors}) == {"inv_8": 4.5}


def test_median_check_of_an_unknown_variant_or_missing_run_fails(monkeypatch, tmp_path):
    with pytest.raises(UmberError, match="no kit median bound"):
        h.median_misses("hd-nokit", {"inv_8": 1.0})
    monkeypatch.setattr(h, "ROOT", tmp_path)
    assert h.check(["hd-extracted"]) == 1


def test_a_cell_of_the_library_with_no_entry_fails():
    kinds = ["inv_8", "nand3_2", "o22ai_1", "mux2i_1", "xor2_1", "sdfrtp_1"]
    med = {k: 5.0 for k in kinds}
    # a cell left out of a library needs no entry there
    assert h.unmeasured("hd-extracted", med, left={"einvp_2": "median 11.6%"}) == []
    assert h.unmeasured("hd-plain", med, left={}) == ["hd-plain einvp_2: no entry against the kit, so no median"]
    assert h.unmeasured("hd-plain", {**med, "einvp_2": 5.0}, left={}) == []
    # a flop too
    del med["sdfrtp_1"]
    assert h.unmeasured("hdll-plain", med, left={"einvp_2": "x"}) == [
        "hdll-plain sdfrtp_1: no entry against the kit, so no median"]
    assert h.unmeasured("hdll-plain", med, left={"einvp_2": "x", "sdfrtp_1": "median 28.01%"}) == []


@pytest.mark.parametrize("order", [1, -1])
def test_table_medians_per_timing_type_and_table(order):
    errors = [("einvp_2", "combinational", "cell_fall", -12.0), ("einvp_2", "combinational", "cell_fall", 4.0),
              ("einvp_2", "combinational", "cell_fall", -2.0), ("einvp_2", "three_state_enable", "cell_rise", 3.0),
              ("inv_8", "combinational", "cell_fall", 50.0)][::order]
    got = {(tt, tb): (n, s, m) for tt, tb, n, s, m in h.table_medians(errors, "einvp_2")}
    assert got[("combinational", "cell_fall")] == (3, -2.0, 4.0)
    assert got[("three_state_enable", "cell_rise")] == (1, 3.0, 3.0)
    assert got[("all", "all")] == (4, pytest.approx(0.5), 3.5)
    with pytest.raises(UmberError, match="no entry of xor2_1"):
        h.table_medians(errors, "xor2_1")


def test_median_check_without_a_configuration_fails():
    assert h.check([]) == 1


def two_runs(tmp_path, cases):
    for label, case in (("chain", "reference_small.csv"), ("ramp", "reference_other.csv")):
        d = tmp_path / label / "hd-extracted" / "models"
        d.mkdir(parents=True)
        (d / "reference.tt.csv").write_text((cases / case).read_text())
    return [f"chain={tmp_path / 'chain'}", f"ramp={tmp_path / 'ramp'}"]


def test_compare_per_table_under_two_runs(tmp_path, cases):
    lines = h.compare_rows(["hd-extracted:inv_8"], two_runs(tmp_path, cases))
    rows = {tuple(c.strip() for c in l.strip("|").split("|"))[2:4]: l for l in lines[2:]}
    # by hand: chain cell_fall -10% and 0%, ramp +10% and +20%; the transition only in ramp
    assert "| 5.00 (-5.00), 2 | 15.00 (+15.00), 2 |" in rows[("combinational", "cell_fall")]
    assert "| absent | 5.00 (-5.00), 1 |" in rows[("combinational", "fall_transition")]
    assert "| 60.00 (+60.00), 1 |" in rows[("combinational", "cell_rise")]
    assert list(rows)[-1] == ("all", "all")


def test_compare_by_arc(tmp_path, cases):
    lines = h.compare_rows(["hd-extracted:inv_8"], two_runs(tmp_path, cases), by_arc=True)
    assert lines[0].startswith("| configuration | cell | arc | timing_type | table |")
    assert any(l.startswith("| hd-extracted | inv_8 | A-Y | combinational | cell_fall |") for l in lines)
    assert lines[-1].startswith("| hd-extracted | inv_8 | all | all | all |")


@pytest.mark.parametrize("cell, column, says", [
    ("hd-extracted:inv_8", "chain", "is not LABEL=FOLDER"),
    ("hd-extracted", None, "is not CONFIG:KIND"),
    ("hdll-extracted:inv_8", None, "reference.tt.csv"),
    ("hd-extracted:xor2_1", None, "no entry of xor2_1"),
])
def test_compare_of_a_garbled_or_missing_input_fails(tmp_path, cases, cell, column, says):
    runs = two_runs(tmp_path, cases) + ([column] if column else [])
    with pytest.raises(UmberError, match=says):
        h.compare_rows([cell], runs)
    assert h.compare(["--cell", cell] + runs) == 1
