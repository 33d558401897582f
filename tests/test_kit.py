from pathlib import Path

import pytest

from umber_ring import kit
from umber_ring.kit import KitError

CONVERTED = [
    ".subckt ur_inv A VGND VNB VPB VPWR Y",
    "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28",
    ".ends ur_inv",
]


@pytest.fixture
def cdl(cases) -> str:
    return (cases / "cdl_snippet.cdl").read_text()


def test_convert_cdl(cdl):
    assert kit.convert_cdl(kit.extract_subckt(cdl, "ur_inv")) == CONVERTED


@pytest.mark.parametrize("old, new, what", [
    ("sd=0.28 topography", "sd=0.28 nrd=0.1 topography", "'nrd'"),  # unknown parameter
    ("mult=1 sa=0.265", "mult=1 sa sb=0.265", "'sa'"),                # parameter with no value
    ("mult=1 sa=0.265", "mult=1 sa= sb=0.265", "'sa='"),              # parameter with an empty value
    (".ENDS", "D0 VGND A diode\n.ENDS", "understood: D0"),            # a card it does not understand
])
def test_convert_cdl_refuses(cdl, old, new, what):
    with pytest.raises(KitError, match=what):
        kit.convert_cdl(kit.extract_subckt(cdl.replace(old, new, 1), "ur_inv"))


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.model_lib()


def test_model_section(tmp_path):
    lib = kit.model_lib()
    text = kit.model_section("tt", tmp_path).read_text()
    lines = text.splitlines()
    assert lines[0] == ".lib tt" and lines[-1] == ".endl tt"
    includes = [l.split(None, 1)[1].strip('"') for l in lines if l.startswith(".include")]
    assert includes[0] == str(lib.parent / "continuous/parameters_fet_tt.spice")
    assert all(Path(p).is_file() for p in includes) and len(includes) == 13


def test_model_section_missing_or_open():
    with pytest.raises(KitError, match="section nokit of the model library not found"):
        kit.model_section_text("nokit", ".lib tt\n.endl tt\n", Path("/"))
    with pytest.raises(KitError, match="has no .endl"):
        kit.model_section_text("tt", ".lib tt\n.include a.spice\n", Path("/"))


def test_wrong_library_name():
    with pytest.raises(KitError, match="nokit"):
        kit.liberty_path("nokit", "tt")


def test_lef_area(cases):
    lef = (cases / "macros.lef").read_text()
    assert kit.lef_area("hd", "ur_inv", lef) == pytest.approx(1.380 * 2.720, abs=1e-9)
    with pytest.raises(KitError, match="ur_nosize has no SIZE"):
        kit.lef_area("hd", "ur_nosize", lef)


@pytest.mark.parametrize("width, model", [("0.36", "sky130_fd_pr__special_nfet_01v8"), ("0.419", "sky130_fd_pr__special_nfet_01v8"),
                                          ("0.42", "sky130_fd_pr__nfet_01v8"), ("0.65", "sky130_fd_pr__nfet_01v8")])
def test_a_narrow_nfet_of_the_cdl_is_the_special_one(cdl, width, model):
    lines = kit.convert_cdl(kit.extract_subckt(cdl.replace("w=0.65", f"w={width}", 1), "ur_inv"))
    assert lines[1].split()[5] == model and f"w={width}" in lines[1]
    assert lines[2].split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
