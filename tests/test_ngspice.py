import re

import pytest

from umber_ring import ngspice
from umber_ring.ngspice import SimError

DECK = "run/w1/hd-plain-tt.sky130_fd_sc_hd__inv_8.A.none.r1.sp"
CLEAN = """
Circuit: * umber-ring arc sweep
No. of Data Rows : 262
d                   =  2.10234e-11 targ=  4.09112e-11 trig=  1.98878e-11
UR p0r_d = 2.10234E-11
UR p0r_t = 1.71201E-11
"""


def test_clean_output():
    assert ngspice.parse_output(CLEAN, DECK, ["p0r_d", "p0r_t"]) == {"p0r_d": 2.10234e-11, "p0r_t": 1.71201e-11}


@pytest.mark.parametrize("text, what", [
    (CLEAN + "Error: unknown subckt: xdut in sky130_fd_sc_hd__inv_8\n", "ngspice says"),
    (CLEAN + "meas tran d failed!\n", "ngspice says"),
    (CLEAN + "UR p0f_d = \n", "not parsed"),
    (CLEAN + "UR p0r_d = 2.2E-11\n", "printed twice"),
    (CLEAN, "missing"),
])
def test_bad_output(text, what):
    with pytest.raises(SimError, match=what) as e:
        ngspice.parse_output(text, DECK, ["p0r_d", "p0r_t", "p0f_d"] if what == "missing" else None)
    assert DECK in str(e.value)


POINT = dict(NAME="p0r", SLEW="0.0230506", LOAD="5.000000e-16", EDGE="rising", PWL="0 0 2e-11 0",
             TMAX="7.683e-13", TSTOP="6.0e-10", VIN_TH="0.9", IN_DIR="rise", VOUT_TH="0.9",
             OUT_DIR="fall", VT_FROM="1.44", VT_TO="0.36", STOP_CMP="<", STOP_V="0.18", IN_PAST="3.67e-11")


def test_render_filled():
    text = ngspice.render("point.sp", **POINT)
    assert not re.search(r"@[A-Z_0-9]+@", text)
    assert "alter cload = 5.000000e-16" in text and "alter @vin[pwl] = [ 0 0 2e-11 0 ]" in text


def test_render_missing_placeholder():
    subs = {k: v for k, v in POINT.items() if k != "TSTOP"}
    with pytest.raises(SimError, match="TSTOP"):
        ngspice.render("point.sp", **subs)


def test_render_unused_placeholder():
    with pytest.raises(SimError, match="TEMP"):
        ngspice.render("point.sp", TEMP="25", **POINT)


def test_a_run_s_own_peak_memory(tmp_path):
    # 20e6 doubles are 160 MB (MB = 2**20 bytes: 152.6), held once at least and, with let's
    # temporary, twice at most
    def peak(extra: str) -> float:
        deck = tmp_path / f"m{len(extra)}.sp"
        deck.write_text(f"* memory\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{extra}\necho \"UR done = 1\"\n.endc\n.end\n")
        usage: dict = {}
        ngspice.run(deck, ["done"], usage)
        return usage["max_mb"]
    ballast = b"\x01" * (300 * 2**20)      # the caller's own 300 MB stay out of the run's figure
    base, big = peak(""), peak("let big = vector(20000000)")
    assert len(ballast) and base < 100
    assert 152.6 <= big - base <= 2 * 152.6 + 20
