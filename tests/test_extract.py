import re

import pytest

from umber_ring import UmberError, extract, kit
from umber_ring.extract import ExtractError

NAND2 = "sky130_fd_sc_hd__nand2_1"
INV8 = "sky130_fd_sc_hd__inv_8"


@pytest.fixture(scope="module")
def inv_8(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    (result,) = extract.extract("hd", [INV8], build=build)
    return result, build


def test_reorder_ports(cases):
    text = (cases / "extract_nand2_1.sp").read_text()
    ports = kit.subckt_ports(kit.cell_netlist("hd", NAND2))
    got, inner = extract.reorder_ports(text, NAND2, ports)
    lines = got.splitlines()
    assert lines[0] == f".subckt {NAND2} A B VGND VNB VPB VPWR Y" and lines[-1] == f".ends {NAND2}"
    assert lines[1:-1] == text.splitlines()[2:-1] and inner == []
    assert len(extract.elements(got, "c")) == 6


def test_reorder_ports_inner_node_and_lost_port(cases):
    text = (cases / "extract_nand2_1.sp").read_text()
    ports = kit.subckt_ports(kit.cell_netlist("hd", NAND2))

    # Y labelled off its pin shape: a node, so made a port
    got, inner = extract.reorder_ports(text.replace("VPWR A Y B", "VPWR A B"), NAND2, ports)
    assert inner == ["Y"] and got.splitlines()[0].endswith(" VPWR Y")

    # a port that is nowhere in the netlist
    with pytest.raises(ExtractError, match="case.sp: ports of sky130_fd_sc_hd__nand2_1"):
        extract.reorder_ports(text, NAND2, ports + ["Z"], "case.sp")


def test_netgen_match_and_missing_device(cases, tmp_path):
    result = extract.compare("hd", NAND2, cases / "extract_nand2_1.sp", tmp_path)
    assert result == "Final result: Circuits match uniquely."
    with pytest.raises(ExtractError, match=f"extract_nand2_1_short.sp: {NAND2} does not match"):
        extract.compare("hd", NAND2, cases / "extract_nand2_1_short.sp", tmp_path)


def test_netgen_property_error(cases, tmp_path):
    # same devices and nets, one pull-up narrower
    case = tmp_path / "narrow.sp"
    case.write_text((cases / "extract_nand2_1.sp").read_text().replace("ps=2.52 w=1 l=0.15", "ps=2.52 w=0.8 l=0.15", 1))
    with pytest.raises(ExtractError, match="narrow.sp: .* Netlists match uniquely with property errors"):
        extract.compare("hd", NAND2, case, tmp_path)


def test_missing_layout(tmp_path):
    with pytest.raises(ExtractError, match="no layout of sky130_fd_sc_hd__nokit_1 in the GDS"):
        extract.run_magic(extract.layout("hd"), ["sky130_fd_sc_hd__nokit_1"], tmp_path)


def test_garbled_layout(tmp_path):
    # the kit's GDS cut short in its first cell
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(extract.layout("hd").read_bytes()[:3000])
    with pytest.raises(ExtractError, match=f"garbled.gds: Magic could not read the layout, so {INV8} cannot"):
        extract.run_magic(gds, [INV8], tmp_path)


def test_tools_missing(monkeypatch, tmp_path, cases):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract.run_magic(extract.layout("hd"), [INV8], tmp_path)
    with pytest.raises(ExtractError, match="netgen is not on PATH"):
        extract.compare("hd", NAND2, cases / "extract_nand2_1.sp", tmp_path)


def test_extracted_inv_8(inv_8):
    result, build = inv_8
    text = result.netlist.read_text()
    assert result.netlist == build / "netlists/hd/extracted" / f"{INV8}.sp"
    assert kit.subckt_ports(text) == kit.subckt_ports(kit.cell_netlist("hd", INV8))
    assert result.result == "Final result: Circuits match uniquely."
    assert (result.devices, result.capacitors) == (16, 15)


def test_output_capacitance_against_magic(inv_8):
    result, build = inv_8
    own = extract.node_capacitance(result.netlist.read_text(), "Y")

    # Magic's .ext: Y's capacitance to substrate on its node line, couplings on cap lines, in aF
    ext = (build / "extract/hd" / f"{INV8}.ext").read_text()
    (node,) = re.findall(r'^node "Y" \S+ (\S+) ', ext, re.M)
    couplings = re.findall(r'^cap "(\S+)" "(\S+)" (\S+)$', ext, re.M)
    on_y = [float(c) for a, b, c in couplings if "Y" in (a, b)]
    assert len(on_y) == 4
    assert own == pytest.approx((float(node) + sum(on_y)) * 1e-18, rel=0.01)

    # about 2.35 fF
    assert 1e-15 < own < 5e-15


def test_extract_error_is_umber_error():
    assert issubclass(ExtractError, UmberError)


def test_prepare_refuses_an_unknown_netlist_and_missing_extractions(monkeypatch, tmp_path):
    from umber_ring import cells, characterise as ch
    kinds = {"inv_8": cells.load()["inv_8"]}
    with pytest.raises(UmberError, match="netlist 'nokit' not known"):
        ch.prepare("hd", "nokit", "tt", kinds)
    monkeypatch.setattr(ch, "build_dir", lambda: tmp_path)
    with pytest.raises(UmberError, match="extracted netlists not found"):
        ch.prepare("hd", "extracted", "tt", kinds, extract_again=False)


def test_prepare_extracted(monkeypatch, tmp_path):
    from umber_ring import cells, characterise as ch
    monkeypatch.setattr(ch, "build_dir", lambda: tmp_path)
    t = ch.prepare("hd", "extracted", "tt", {"inv_8": cells.load()["inv_8"]})
    assert t.netlists[INV8] == tmp_path / "netlists/hd/extracted" / f"{INV8}.sp"
    assert t.ports[INV8] == kit.subckt_ports(kit.cell_netlist("hd", INV8))
    assert t.tag == "hd-extracted-tt"
