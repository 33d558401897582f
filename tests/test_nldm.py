"""Bilinear interpolation (OpenSTA's two-axis table lookup) and grid refinement."""

import pytest

from umber_ring import nldm, sweep
from umber_ring.nldm import RefineError

# A 3 x 3 table, no two values equal, each cell twisted (v[i+1][j+1] - v[i+1][j] - v[i][j+1] + v[i][j] != 0),
# so no plane fits it and bilinear is exact only cell by cell.
I1 = [1.0, 2.0, 4.0]
I2 = [10.0, 20.0, 40.0]
V = [[1.0, 3.0, 7.0],
     [2.0, 5.0, 11.0],
     [4.0, 9.0, 20.0]]


@pytest.mark.parametrize("x1, x2, want", [
    # first cell, at its centre: dx1 = 0.5, dx2 = 0.5 -> (1 + 3 + 2 + 5) / 4 = 2.75
    (1.5, 15.0, 2.75),
    # last interval of both axes: dx1 = (3 - 2) / 2 = 0.5, dx2 = (25 - 20) / 20 = 0.25
    # 0.5*0.75*5 + 0.5*0.75*9 + 0.5*0.25*11 + 0.5*0.25*20 = 5.25 + 3.875 = 9.125
    (3.0, 25.0, 9.125),
    # past both ends, from the last cell: dx1 = (5 - 2) / 2 = 1.5, dx2 = (50 - 20) / 20 = 1.5
    # (-0.5)(-0.5)*5 + 1.5*(-0.5)*9 + (-0.5)*1.5*11 + 1.5*1.5*20 = 1.25 - 6.75 - 8.25 + 45 = 31.25
    (5.0, 50.0, 31.25),
    # before both starts, from the first cell: dx1 = (0.5 - 1) / 1 = -0.5, dx2 = (5 - 10) / 10 = -0.5
    # 1.5*1.5*1 + (-0.5)*1.5*2 + 1.5*(-0.5)*3 + (-0.5)(-0.5)*5 = 2.25 - 1.5 - 2.25 + 1.25 = -0.25
    (0.5, 5.0, -0.25),
])
def test_bilinear(x1, x2, want):
    assert nldm.bilinear(I1, I2, V, x1, x2) == pytest.approx(want, abs=1e-12)


def test_bilinear_wrong_shape():
    with pytest.raises(ValueError):
        nldm.bilinear(I1, I2, [row[:2] for row in V], 1.5, 15.0)


# refinement

S = [0.01, 0.05, 0.2]      # ns, index_1 (input_net_transition)
C = [0.0005, 0.01, 0.05]   # pF, index_2 (total_output_net_capacitance)


def table() -> nldm.Table:
    return nldm.Table("cell_rise", list(S), list(C))


def lattice(t: nldm.Table) -> set:
    """Every grid point and every interval midpoint on both axes, a superset of what refine reads."""
    s = set(t.index_1) | {nldm.mid(a, b) for a, b in zip(t.index_1, t.index_1[1:])}
    c = set(t.index_2) | {nldm.mid(a, b) for a, b in zip(t.index_2, t.index_2[1:])}
    return {(x, y) for x in s for y in c}


def fill(t: nldm.Table, f) -> dict:
    return {p: f(*p) for p in lattice(t)}


def test_refine_bilinear_surface_needs_nothing():
    t = table()
    assert t.refine(fill(t, lambda s, l: 0.02 + 0.5 * s + 3.0 * l + 20.0 * s * l), "test") is False
    assert (t.index_1, t.index_2, t.insertions) == (S, C, [0, 0])


def test_refine_inserts_the_bent_cell_midpoint():
    # a parabola along index_1 in the cell 0.05..0.2 ns x 0.01..0.05 pF only: 40 ps at its centre
    def f(s, l):
        bend = 7.0 * (s - 0.05) * (0.2 - s) if 0.05 <= s <= 0.2 and 0.01 <= l <= 0.05 else 0.0
        return 0.02 + 0.5 * s + 3.0 * l + bend
    t = table()
    assert t.refine(fill(t, f), "test") is True
    assert t.index_1 == [0.01, 0.05, nldm.mid(0.05, 0.2), 0.2]
    assert t.index_2 == C
    assert t.insertions == [1, 0]


def test_refine_stops_past_the_cap():
    # a kink one third into 0.01..0.05 ns: it stays one third into every cell that halving makes,
    # h/6 from the centre, so the centre errs by 50 ns/ns * h / 3; after six halvings
    # (h = 0.625 ps) that is 10 ps, past the 2 ps bound
    def f(s, l):
        return 0.01 + 50.0 * abs(s - 0.07 / 3) + 0.5 * l
    t = table()
    for step in range(nldm.MAX_INSERT):
        assert t.refine(fill(t, f), "test") is True, step
    assert t.insertions == [nldm.MAX_INSERT, 0]
    with pytest.raises(RefineError, match="cell_rise"):
        t.refine(fill(t, f), "test")


@pytest.mark.parametrize("value_ps, error_ps, inserts", [
    (10.0, 1.01, True), (10.0, 0.99, False),      # 1 ps floor
    (100.0, 2.6, True), (100.0, 2.4, False),      # 2.5% of the value
])
def test_half_bound_just_past(value_ps, error_ps, inserts):
    # one cell: flat corners and edge midpoints, the centre off by error_ps
    t = nldm.Table("cell_fall", [0.01, 0.05], [0.001, 0.01])
    corners = (value_ps - error_ps) / 1000
    data = {p: corners for p in lattice(t)}
    data[(nldm.mid(0.01, 0.05), nldm.mid(0.001, 0.01))] = value_ps / 1000
    assert (abs(error_ps / 1000) > nldm.half_bound(value_ps / 1000)) is inserts
    assert t.refine(data, "test") is inserts


def _two_cells(err0_ps, err1_ps, spent):
    """Two cells along index_1 at 10 ps, flat but for each centre, off by err0_ps and err1_ps;
    `spent` insertions already made on index_1."""
    t = nldm.Table("cell_fall", [0.01, 0.05, 0.2], [0.001, 0.01])
    t.insertions = [spent, 0]
    data = {p: 0.010 for p in lattice(t)}
    data[(nldm.mid(0.01, 0.05), nldm.mid(0.001, 0.01))] = 0.010 + err0_ps / 1000
    data[(nldm.mid(0.05, 0.2), nldm.mid(0.001, 0.01))] = 0.010 + err1_ps / 1000
    return t, data


@pytest.mark.parametrize("errs, served", [((1.5, 3.0), 1), ((3.0, 1.5), 0)])
def test_refine_serves_only_cells_past_the_bound_when_the_cap_is_near(errs, served):
    # half-bound requests would take index_1 to 7 insertions; the cell past 2 ps alone fits
    t, data = _two_cells(*errs, spent=5)
    assert t.refine(data, "test") is True
    other = 1 - served
    assert nldm.mid(*[0.01, 0.05, 0.2][served:served + 2]) in t.index_1
    assert nldm.mid(*[0.01, 0.05, 0.2][other:other + 2]) not in t.index_1
    assert t.insertions == [6, 1]


def test_refine_leaves_near_misses_when_the_cap_is_spent():
    t, data = _two_cells(1.5, 0.0, spent=6)
    assert t.refine(data, "test") is False
    (near,) = t.near_misses(data)
    assert near[:2] == (nldm.mid(0.01, 0.05), nldm.mid(0.001, 0.01))
    assert near[2] == pytest.approx(0.0015)


def test_refine_fails_past_the_bound_when_the_cap_is_spent():
    t, data = _two_cells(0.0, 2.1, spent=6)
    with pytest.raises(RefineError, match="index_1 0.05..0.2"):
        t.refine(data, "test")


@pytest.mark.parametrize("error_ps, asks", [(1.01, True), (0.99, False)])
def test_required_grid_and_centres_first(error_ps, asks):
    # one cell at 10 ps: grid points and the centre first; the edge midpoints only once the
    # centre is past half the bound (1 ps)
    t = nldm.Table("cell_fall", [0.01, 0.05], [0.001, 0.01])
    sm, cm = nldm.mid(0.01, 0.05), nldm.mid(0.001, 0.01)
    grid = {(0.01, 0.001), (0.01, 0.01), (0.05, 0.001), (0.05, 0.01)}
    assert t.required({}) == grid | {(sm, cm)}
    data = {p: (10.0 - error_ps) / 1000 for p in grid}
    data[(sm, cm)] = 0.010
    edges = {(sm, 0.001), (sm, 0.01), (0.01, cm), (0.05, cm)}
    assert t.required(data) == grid | {(sm, cm)} | (edges if asks else set())


def test_required_is_within_the_lattice_and_refine_agrees():
    # the bent cell of test_refine_inserts_the_bent_cell_midpoint, refined from the required points
    # alone, inserts the same midpoint as from the whole lattice
    def f(s, l):
        bend = 7.0 * (s - 0.05) * (0.2 - s) if 0.05 <= s <= 0.2 and 0.01 <= l <= 0.05 else 0.0
        return 0.02 + 0.5 * s + 3.0 * l + bend
    t = table()
    data = {}
    while not t.required(data) <= set(data):
        data.update({p: f(*p) for p in t.required(data)})
    assert set(data) <= lattice(t) and len(data) < len(lattice(t))
    assert t.refine(data, "test") is True
    assert t.index_1 == [0.01, 0.05, nldm.mid(0.05, 0.2), 0.2] and t.index_2 == C


def test_threshold_time_of_a_ramp(hdll_tt):
    # hdll's straight ramp: 20-80% in slew x 0.75, so the whole edge is 1.25 x slew, 50% at half
    slew = 0.1
    full = slew * 0.75 / 0.6 * 1e-9
    assert sweep.threshold_time(hdll_tt, slew, 0.5) == pytest.approx(full / 2, rel=1e-9, abs=0)
    assert sweep.threshold_time(hdll_tt, slew, 0.8) == pytest.approx(0.8 * full, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_summary_names_the_largest_near_miss(order):
    # (slew, load, error, value) in ns: 0.9 ps on 10 ps is 0.9 of half the bound, 1.5 ps on 100 ps 0.6
    near = [(0.03, 0.005, 0.0009, 0.010), (0.12, 0.05, 0.0015, 0.100)]
    if order:
        near.reverse()

    class State:
        sweep = type("S", (), {"name": "x"})()
        rounds = 2
        tables = {"cell_rise": nldm.Table("cell_rise", [0.01, 0.2], [0.001, 0.1])}

    lines = nldm.summary(State(), {("x", "cell_rise"): near})
    assert lines[0] == "  x: 2 deck(s), insertions (index_1, index_2) {'cell_rise': [0, 0]}"
    assert "2 centre(s)" in lines[1] and "largest +0.90 ps on 10.00 ps at 0.03 ns, 0.005 pF" in lines[1]


@pytest.mark.parametrize("excluded", [False, True])
def test_a_table_past_the_cap_stops_the_written_build_and_is_kept_in_an_excluded_one(excluded):
    from types import SimpleNamespace
    t, data = _two_cells(0.0, 2.1, spent=6)
    known = {p: {"cell_fall": v} for p, v in data.items() if p != (0.01, 0.001)}
    state = nldm.SweepState(SimpleNamespace(name="x", cell="x", related="A", timing_type="combinational"), None, {"cell_fall": t}, known)
    owner = SimpleNamespace(excluded=excluded, hdr=None, pin_header=lambda cell, pin: None)
    # the one round simulates the grid point held back, then the table is refined
    run = lambda batch: [{p: {"cell_fall": data[p]} for p in job[2][2]} for job in batch]
    if not excluded:
        with pytest.raises(RefineError, match="index_1 0.05..0.2"):
            nldm.refine_all([(owner, state)], run)
        return
    nldm.refine_all([(owner, state)], run)
    assert "index_1 0.05..0.2" in state.missed["cell_fall"] and state.rounds == 1
