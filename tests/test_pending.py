"""The guard on signoff/pending: no row may cover an accuracy item."""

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
    # CI runs this guard on signoff/pending; the file must exist and every row pass
    assert pending.main([]) == 0
