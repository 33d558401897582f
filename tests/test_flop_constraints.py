import json
import shutil
from pathlib import Path
from types import SimpleNamespace as NS

import numpy as np
import pytest

from umber_ring import ROOT, flop_constraints, flop_gate, flop_scenarios, pending
from umber_ring.flop_constraints import StaleError
from umber_ring.flop_scenarios import Scenario

RECORD = {"cell": "ff", "scenario": "setup.D.rise.RESET_B-1", "kind": "setup", "pin": "D", "related_pin": "CLK",
          "timing_type": "setup_rising", "table": "rise_constraint", "levels": {"RESET_B": 1}, "template": "vio_3_3_1",
          "kit_index_1": [0.01, 0.5], "kit_index_2": [0.01, 0.5],
          "points": [{"related_slew": 0.01, "constrained_slew": 0.01, "value_s": 1.5e-10, "cq_ref_s": 4e-10,
                      "kit_s": 1.4e-10, "runs": {"steps": 9}},
                     {"related_slew": 0.255, "constrained_slew": 0.01, "value_s": 9.4e-11, "cq_ref_s": 4e-10,
                      "kit_s": None}]}
PULSE = {"cell": "ff", "scenario": "pulse.CLK.rise.RESET_B-1", "kind": "pulse", "pin": "CLK", "related_pin": "CLK",
         "timing_type": "min_pulse_width", "table": "rise_constraint", "levels": {}, "template": "constraint_3_0_1",
         "kit_index_1": [0.01, 0.5], "kit_index_2": None,
         "points": [{"related_slew": 0.5, "constrained_slew": None, "value_s": 8.3e-10, "least": True}]}
SUMMARY = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise_constraint",
           "gate": {"related_slew": 0.17, "constrained_slew": 0.83, "value_s": 1.2e-10}}


def tree(tmp_path):
    """A copy of what the digest reads."""
    root = tmp_path / "tree"
    for f in flop_constraints.source_files():
        if f.startswith("$"):
            continue
        (root / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, root / f)
    return root


def test_the_module_list_is_the_build_s_import_graph():
    assert sorted(flop_constraints.MODULES) == sorted(flop_constraints.imports_of(flop_constraints.BUILD_MODULE))


def test_the_import_graph_follows_each_form_of_import(tmp_path):
    pkg = tmp_path / "umber_ring"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "a.py").write_text("from . import b\nfrom .c import x\n\ndef f():\n    import umber_ring.d\n")
    for m in "bcd":
        (pkg / f"{m}.py").write_text("")
    (pkg / "e.py").write_text("")
    assert flop_constraints.imports_of("a", tmp_path) == {"__init__", "a", "b", "c", "d"}
    (pkg / "b.py").write_text("from .nomodule_here import x\n")
    with pytest.raises(StaleError, match="nomodule_here.py: no such module"):
        flop_constraints.imports_of("a", tmp_path)


def test_the_digest_names_each_source_and_the_kit_s_version_file():
    d = flop_constraints.digest()
    assert "umber_ring/flop_refine.py" in d and "cells.toml" in d and "$PDK_ROOT/sky130A/.config/nodeinfo.json" in d
    assert any(f.startswith("magic/") for f in d)


def test_a_missing_source_fails_by_name(tmp_path):
    root = tree(tmp_path)
    (root / "cells.toml").unlink()
    with pytest.raises(StaleError, match="cells.toml: not read"):
        flop_constraints.digest(root)


def test_a_committed_file_round_trips(tmp_path):
    path = flop_constraints.write(tmp_path / "c.json", "run x", {"ff": {"constraints": [RECORD, PULSE],
                                                                         "constraint_tables": [SUMMARY]}})
    text = path.read_text()
    assert "make constraints" in json.loads(text)["generated_by"] and "runs" not in text
    got = flop_constraints.read(path)
    (a, b) = got["flops"]["ff"]["constraints"]
    assert a["points"][0] == {k: RECORD["points"][0][k] for k in flop_constraints.COLUMNS if k != "least"}
    assert b["points"][0]["least"] is True and "cq_ref_s" not in b["points"][0]
    assert got["flops"]["ff"]["constraint_tables"] == [SUMMARY] and got["run"] == "run x"


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("sources"), "no digest"),
    (lambda d: d["sources"].update({"cells.toml": "not-hex"}), "garbled"),
    (lambda d: d.update({"sources": {}}), "no digest"),
    (lambda d: d.pop("run"), "no run"),
    (lambda d: d["flops"]["ff"]["constraints"][0]["points"].append([0.5]), "has 1 values, not 5"),
])
def test_a_garbled_committed_file_fails(tmp_path, change, message):
    path = flop_constraints.write(tmp_path / "c.json", "run", {"ff": {"constraints": [RECORD], "constraint_tables": []}})
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(StaleError, match=message):
        flop_constraints.read(path)


def test_a_missing_or_unparsed_committed_file_fails(tmp_path):
    with pytest.raises(StaleError, match="no committed constraint tables; run make constraints"):
        flop_constraints.read(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(StaleError, match="not read"):
        flop_constraints.read(tmp_path / "bad.json")


def committed(root):
    path = flop_constraints.committed_path("hd", "plain", "tt", root=root)
    flop_constraints.write(path, "run", {"ff": {"constraints": [RECORD], "constraint_tables": []}}, root)
    return path


def test_a_fresh_build_needs_no_row_and_may_not_have_one(tmp_path):
    root = tree(tmp_path)
    committed(root)
    assert flop_constraints.stale_problems({}, root) == []
    key = flop_constraints.row_key("hd", "plain", "tt")
    assert flop_constraints.stale_problems({key: "stale"}, root) == [
        f"{key}: the committed tables are built from the sources as they are, so the row must go"]


def test_a_changed_file_needs_the_row_naming_it(tmp_path):
    root = tree(tmp_path)
    committed(root)
    (root / "umber_ring" / "flop_refine.py").write_text("# moved on\n")
    key = "umber:stale:hd-plain.tt.constraints"
    (p,) = flop_constraints.stale_problems({}, root)
    assert "built from older sources (umber_ring/flop_refine.py)" in p and key in p
    assert flop_constraints.stale_problems({key: "make constraints not run since umber_ring/flop_refine.py moved"},
                                           root) == []
    assert flop_constraints.stale_problems({key: "sources moved"}, root) == [
        f"{key}: the row does not name umber_ring/flop_refine.py"]


def test_a_stale_build_with_a_garbled_digest_fails(tmp_path):
    root = tree(tmp_path)
    path = committed(root)
    data = json.loads(path.read_text())
    data["sources"]["cells.toml"] = "0" * 63
    path.write_text(json.dumps(data))
    (p,) = flop_constraints.stale_problems({}, root)
    assert "garbled" in p


def test_the_committed_tables_are_fresh_or_listed():
    rows = {k: why for _, k, why in pending.parse((ROOT / "signoff" / "pending").read_text())}
    assert flop_constraints.stale_problems(rows) == []


# make lib's use of them

def work(tag="hd-plain-tt", tables=None):
    t = NS(tag=tag, library="hd", netlist="plain", corner="tt", excluded=False, hdr=NS(time_scale=lambda: 1e-9))
    return NS(t=t, tag=tag, cell="ff", tables=tables or {}, load=1e-15, hdr=None, netlist="ff.sp", ports=[],
              fk=NS(inputs=[]), models="m", cq=None)


SETUP = Scenario("setup", "D", True, "CLK", (("RESET_B", 1),), (), 0, 1)
OTHER = Scenario("hold", "D", True, "CLK", (("RESET_B", 1),), (), 1, 1)


def applied(monkeypatch, scenarios, summaries):
    monkeypatch.setattr(flop_scenarios, "all_scenarios", lambda fk: list(scenarios))
    k = NS(related=np.array([0.01, 0.5]), constrained=np.array([0.01, 0.5]), values=np.array([[0.14, 0.2], [0.1, 0.3]]))
    w = work(tables={("D", "CLK", "setup_rising", "rise_constraint"): k})
    data = {"run": "r", "path": "libs/x.json", "sources": {"a": "0" * 64},
            "flops": {"ff": {"constraints": [json.loads(json.dumps(RECORD))], "constraint_tables": summaries}}}
    flops = {w.tag: {"ff": {"constraints": [], "arcs": []}}}
    flop_constraints.apply([w], flops, {w.tag: data})
    return flops[w.tag]["ff"]


def test_apply_puts_the_shipped_value_beside_each_shipped_point(monkeypatch):
    assert SETUP.label() == RECORD["scenario"]
    f = applied(monkeypatch, [SETUP], [SUMMARY])
    pts = f["constraints"][0]["points"]
    assert pts[0]["kit_s"] == pytest.approx(0.14e-9) and pts[1]["kit_s"] is None
    assert f["constraints_from"]["run"] == "r"


def test_a_committed_file_without_a_scenario_or_a_table_s_summary_fails(monkeypatch):
    with pytest.raises(StaleError, match="libs/x.json: no hold.D.rise.RESET_B-1 of ff"):
        applied(monkeypatch, [SETUP, OTHER], [SUMMARY])
    with pytest.raises(StaleError, match="no summary of ff's D setup_rising rise_constraint"):
        applied(monkeypatch, [SETUP], [])


def test_a_stale_row_without_its_committed_file_fails(tmp_path):
    root = tree(tmp_path)
    committed(root)
    assert flop_constraints.stale_problems({"umber:stale:hdll-plain.tt.constraints": "x"}, root) == [
        "umber:stale:hdll-plain.tt.constraints: no committed constraint tables of that configuration and corner"]


def test_the_gate_takes_the_larger_state_of_this_build_in_both_orders():
    for order in ((1.1e-10, 1.3e-10), (1.3e-10, 1.1e-10)):
        fl = {"constraint_tables": [SUMMARY]}
        key = flop_gate.table_key(SUMMARY)
        flop_gate.take([(fl, key, "a"), (fl, key, "b")], [[{"value_s": order[0]}], [{"value_s": order[1]}]])
        (s,) = flop_gate.fresh(fl)
        assert s["gate"]["value_s"] == 1.3e-10 and s["gate"]["scenario"] == ("b" if order[1] > order[0] else "a")
    # a table this build did not run has no value, which gate_rows fails
    (s,) = flop_gate.fresh({"constraint_tables": [SUMMARY]})
    assert s["gate"]["value_s"] is None


def test_the_gate_runs_every_state_of_each_table_selected(hd_tt):
    from umber_ring import flop
    from umber_ring.flop_scenarios import all_scenarios
    fk = flop.load_flops(Path(__file__).resolve().parent / "cases" / "flop_sdfrtp.toml")["sdfrtp_1"]
    sce = [s for s in all_scenarios(fk) if s.pin == "SCE" and s.kind == "setup" and s.rising]
    assert len(sce) == 2
    recs = [{"scenario": s.label(), "pin": "SCE", "related_pin": "CLK", "timing_type": "setup_rising",
             "table": "rise_constraint"} for s in sce]
    summary = {"pin": "SCE", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise_constraint",
               "gate": {"related_slew": 0.1733333, "constrained_slew": 0.8333333}}
    w = NS(tag="hd-plain-tt", cell="ff", fk=fk, load=1e-15, hdr=hd_tt, netlist="ff.sp", ports=[], models="m", cq=None,
           t=NS(corner="tt"))
    flops = {w.tag: {"ff": {"constraints": recs, "constraint_tables": [summary]}}}
    batch, keys = flop_gate.jobs([w], flops)
    assert sorted(k[2] for k in keys) == sorted(s.label() for s in sce)
    pt = batch[0][2][1][0]
    assert (pt.related_slew, pt.constrained_slew) == (0.1733333, 0.8333333) and batch[0][2][-1] == "hd-plain-tt.gate"
    # a selection that names one state runs the table's every state; one that names none runs nothing
    assert len(flop_gate.jobs([w], flops, scenarios=[sce[0].label()])[0]) == 2
    assert flop_gate.jobs([w], flops, kinds=["hold"]) == ([], [])
    del summary["gate"]
    with pytest.raises(Exception, match="SCE CLK setup_rising rise_constraint: no gate point"):
        flop_gate.jobs([w], flops)
