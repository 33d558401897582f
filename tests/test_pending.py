import pytest

from umber_ring import pending

CONFIGS = {"hd-plain", "hdll-plain"}


@pytest.mark.parametrize("row, why", [
    ("hd-plain:arcs:*  later", "check 'arcs'"),
    ("hd-plain:arcs  later", "check 'arcs'"),
    ("hd-plain:reference:tt  later", "check 'reference'"),
    ("hd-plain:*  later", "check '*'"),
    ("hd-plain  later", "not NAME:CHECK"),
    ("hd-plain:liberty:*  later", "presence"),
    ("hd-plain:liberty:sky130_fd_sc_hd__inv_8/tt/pins  later", "presence"),
    ("umber:ring:period  chains not built yet", "accuracy"),      # a ring period is a delay figure
    ("umber:caps:miller  not measured yet", "accuracy"),          # a capacitance figure
    ("umber:timed_path:x  later", "accuracy"),
    ("hd-plain:liberty:ff/present", "no reason"),
    ("hdll-plain:liberty:ff/present  tool:", "what was seen"),
])
def test_rejected(row, why):
    found = pending.problems(row + "\n", CONFIGS)
    assert any(why in p for p in found), (row, found)


@pytest.mark.parametrize("row", [
    "hd-plain:liberty:sky130_fd_sc_hd__o22ai_1/tt/present  not built yet",
    "hd-plain:liberty:ff/present  corner not built yet",
    "umber:usecase:3  chains not built yet",
])
def test_passes(row):
    assert pending.problems(row + "\n", CONFIGS) == []


@pytest.mark.parametrize("row, ok", [
    ("hd-extracted:arcs:run  Magic re-extraction not built yet", True),    # no corner of hd-extracted has a lib
    ("hd-extracted:arcs:*  Magic re-extraction not built yet", False),     # a wildcard item
    ("hd-plain:arcs:run  later", False),                                    # hd-plain has a lib
    ("hd-extracted:goals:run  later", False),                               # goals is not excepted
])
def test_run_row_of_a_configuration_without_lib(row, ok):
    found = pending.problems(row + "\n", CONFIGS | {"hd-extracted"}, {"hd-extracted"})
    assert (found == []) is ok, found


def test_shipped_pending():
    # the rows' own form; `make pending` in CI also matches the 'tool:' rows with the stand-in's run
    text = (pending.ROOT / "signoff" / "pending").read_text()
    assert pending.problems(text, pending.configurations(), pending.without_lib(), pending.three_state_cells()) == []


TRI = {"sky130_fd_sc_hd__einvp_2"}
ITEM = "sky130_fd_sc_hd__einvp_2/tt/delay/TE-Z~pos/fall"
GOOD = ("tool: signoff's arcs deck loads Z with the bare index (`alter cload_z = 2.9373e-15`), "
        "table 24.99 ps, ngspice 52.09 ps")


@pytest.mark.parametrize("key, reason, why", [
    (f"hd-plain:arcs:{ITEM}", GOOD, None),
    (f"hd-plain:arcs:{ITEM}", GOOD.replace("tool:", "later:"), "could cover"),              # not a tool row
    ("hd-plain:arcs:sky130_fd_sc_hd__einvp_2/tt/*", GOOD, "three-state cell"),               # a wildcard item
    ("hd-plain:arcs", GOOD, "three-state cell"),                                             # no item
    (f"hd-*:arcs:{ITEM}", GOOD, "one configuration"),                                        # a wildcard name
    ("hd-plain:arcs:sky130_fd_sc_hd__inv_8/tt/delay/A-Y/fall", GOOD, "three-state cell"),     # not three-state
    (f"hd-plain:arcs:{ITEM}", GOOD.replace("`alter cload_z = 2.9373e-15`", "the deck"), "deck line"),
    (f"hd-plain:arcs:{ITEM}", GOOD.replace("ngspice 52.09 ps", "ngspice slower"), "figures"),
    (f"hd-plain:arcs:{ITEM}", GOOD.replace("table 24.99 ps", "table -22.50 ps"), None),     # a slow edge's delay
    (f"hd-plain:arcs:{ITEM}", GOOD.replace("table 24.99 ps", "table -- ps"), "figures"),
    (f"hd-plain:reference:tt", GOOD, "check 'reference'"),                                  # only arcs
])
def test_tool_arcs_row_form(key, reason, why):
    found = pending.problems(f"{key}  {reason}\n", CONFIGS, set(), TRI)
    if why is None:
        assert found == []
    else:
        assert any(why in p for p in found), found


def _standin(ok1=True, ok2=(True, True), item=ITEM):
    return {"items": {item: {"part1": {"ok": ok1}, "part2": [{"ok": x} for x in ok2]}}}


@pytest.mark.parametrize("results, why", [
    ({"hd-plain": _standin()}, None),
    ({"hd-plain": None}, "no stand-in results"),                                   # not run, or unreadable
    ({"hd-plain": _standin(item="sky130_fd_sc_hd__einvp_2/tt/slew/TE-Z~pos/fall")}, "does not cover"),
    ({"hd-plain": _standin(ok1=False)}, "misses"),
    ({"hd-plain": _standin(ok2=(True, False))}, "misses"),
    ({"hd-plain": _standin(ok2=())}, "misses"),                                    # part 2 ran no point
])
def test_tool_arcs_row_needs_the_standin(results, why):
    found = pending.standin_problems(f"hd-plain:arcs:{ITEM}  {GOOD}\n", results)
    if why is None:
        assert found == []
    else:
        assert len(found) == 1 and why in found[0], found


def test_read_standin_missing_or_garbled(tmp_path):
    (tmp_path / "build" / "standin").mkdir(parents=True)
    (tmp_path / "build" / "standin" / "hd-plain.json").write_text("{not json")
    assert pending.read_standin({"hd-plain", "hdll-plain"}, tmp_path) == {"hd-plain": None, "hdll-plain": None}


@pytest.mark.parametrize("row, ok", [
    ("umber:left-out:hd-extracted.einvp_2.three_state_disable  0 to Z did not refine", True),
    ("umber:left-out:hd-extracted.einvp_2.three_state_enable  another arc", False),
    ("hd-extracted:liberty:sky130_fd_sc_hd__einvp_2/tt/present  the whole cell", False),
])
def test_an_arc_left_out_stands_on_its_row(row, ok):
    from umber_ring.target import LeftOut
    entry = LeftOut("hd-extracted", "einvp_2", "three_state_disable", "+2.13 ps")
    assert (pending.left_out_problems(row + "\n", [entry]) == []) is ok
    assert pending.problems(row + "\n", CONFIGS | {"hd-extracted"}) == []


def test_a_cell_left_out_stands_on_its_present_row():
    from umber_ring.target import LeftOut
    entry = LeftOut("hdll-extracted", "einvp_2", None, "median 11.0%")
    assert pending.left_out_problems("hdll-extracted:liberty:sky130_fd_sc_hdll__einvp_2/tt/present  out\n", [entry]) == []
    assert len(pending.left_out_problems("hd-extracted:liberty:sky130_fd_sc_hd__einvp_2/tt/present  out\n", [entry])) == 1
