import numpy as np
import pytest

from umber_ring import header, kit
from umber_ring.header import HeaderError


@pytest.fixture()
def axes(cases):
    return (cases / "constraint_axes.lib").read_text()


def test_the_axes_follow_each_template_s_variables(axes):
    t = header.constraint_tables(axes, "ff_axes")
    setup, hold = t[("D", "CLK", "setup_rising", "rise_constraint")], t[("D", "CLK", "hold_rising", "rise_constraint")]
    # the same table written in both orders: related 0.01 and 0.5 ns, constrained 0.02 to 1.5 ns
    for x in (setup, hold):
        assert x.related.tolist() == [0.01, 0.5] and x.constrained.tolist() == [0.02, 0.4, 1.5]
        assert x.values.tolist() == [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]]
    assert hold.template == "rev_3_2"
    width = t[("CLK", "CLK", "min_pulse_width", "rise_constraint")]
    assert width.constrained is None and width.values.tolist() == [0.14, 0.83]


def test_a_template_with_other_variables_or_a_missing_one_fails(axes):
    with pytest.raises(HeaderError, match="template odd_2_2 has variables"):
        header.constraint_tables(axes.replace('rise_constraint ("vio_2_3")', 'rise_constraint ("odd_2_2")'), "ff_axes")
    with pytest.raises(HeaderError, match="template 'nope' is not in the header"):
        header.constraint_tables(axes.replace('rise_constraint ("vio_2_3")', 'rise_constraint ("nope")'), "ff_axes")
    with pytest.raises(HeaderError, match="values are \\(2, 2\\), not 2 by 3"):
        header.constraint_tables(axes.replace('"0.11, 0.12, 0.13"', '"0.11, 0.12"').replace(
            '"0.21, 0.22, 0.23"', '"0.21, 0.22"'), "ff_axes")


def test_the_criterion_read_from_the_groups(axes):
    assert header.degrade_pct(header.constraint_tables(axes, "ff_axes"), "ff_axes") == 10.0
    missing = axes.replace("violation_delay_degrade_pct : 10.000000000;", "", 1)
    t = header.constraint_tables(missing, "ff_axes")
    with pytest.raises(HeaderError, match="ff_axes/CLK min_pulse_width rise_constraint: no violation_delay_degrade_pct"):
        header.degrade_pct(t, "ff_axes")
    assert header.degrade_pct(t, "ff_axes", required=False) == 10.0
    other = axes.replace("violation_delay_degrade_pct : 10.000000000;", "violation_delay_degrade_pct : 5.0;", 1)
    with pytest.raises(HeaderError, match="differs between groups: \\[5.0, 10.0\\]"):
        header.degrade_pct(header.constraint_tables(other, "ff_axes"), "ff_axes")


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_the_kit_s_sdfrtp_1_gives_ten_percent(library):
    cell = kit.cell_name(library, "sdfrtp_1")
    t = header.constraint_tables(kit.read_text(kit.liberty_path(library, "tt")), cell)
    assert header.degrade_pct(t, cell) == 10.0
    assert len(t) == 17
    d = t[("D", "CLK", "setup_rising", "rise_constraint")]
    assert d.template == "vio_3_3_1" and np.all(np.diff(d.related) > 0)
