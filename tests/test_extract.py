import re

import pytest

from umber_ring import UmberError, extract, kit, parasitics
from umber_ring.extract import ExtractError

NAND2 = "sky130_fd_sc_hd__nand2_1"
INV8 = "sky130_fd_sc_hd__inv_8"
EINVP2 = "sky130_fd_sc_hd__einvp_2"


@pytest.fixture(scope="module")
def c_only(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    results = extract.extract("hd", [INV8, EINVP2], build=build)
    return {r.cell: r for r in results}, build


@pytest.fixture(scope="module")
def inv_8(c_only):
    results, build = c_only
    return results[INV8], build


@pytest.fixture(scope="module")
def einvp_2_rc(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    (result,) = extract.extract("hd", [EINVP2], build=build, mode="rc")
    return result, build


def canonical(text):
    """A netlist's lines other than C lines, and its C lines as (node pair, value) in sorted order."""
    lines = text.splitlines()
    caps = sorted((tuple(sorted(w[1:3])), w[3]) for w in (line.split() for line in lines if line[:1] == "C"))
    return [line for line in lines if line[:1] != "C"], caps


def test_reorder_ports(cases):
    text = (cases / "extract_nand2_1.sp").read_text()
    ports = kit.subckt_ports(kit.cell_netlist("hd", NAND2))
    got, inner = extract.reorder_ports(text, NAND2, ports)
    lines = got.splitlines()
    assert lines[0] == f".subckt {NAND2} A B VGND VNB VPB VPWR Y" and lines[-1] == f".ends {NAND2}"
    assert lines[1:-1] == text.splitlines()[2:-1] and inner == []
    assert len(parasitics.elements(got, "c")) == 6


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
    own = parasitics.node_capacitance(result.netlist.read_text(), "Y")

    # Magic's .ext: Y's capacitance to substrate on its node line, couplings on cap lines, in aF
    ext = (build / "extract/hd" / f"{INV8}.ext").read_text()
    (node,) = re.findall(r'^node "Y" \S+ (\S+) ', ext, re.M)
    couplings = re.findall(r'^cap "(\S+)" "(\S+)" (\S+)$', ext, re.M)
    on_y = [float(c) for a, b, c in couplings if "Y" in (a, b)]
    assert len(on_y) == 4
    assert own == pytest.approx((float(node) + sum(on_y)) * 1e-18, rel=0.01, abs=0)

    # about 2.35 fF
    assert 1e-15 < own < 5e-15


def test_default_mode_unchanged(c_only, cases):
    # Magic writes the C lines in another order and turns some round from run to run, so only
    # they are compared as a set; every other line must be the same text.
    results, build = c_only
    text = results[EINVP2].netlist.read_text()
    assert text.splitlines()[0].endswith("by Magic (C only), written by umber-ring (extract.py)")
    assert canonical(text) == canonical((cases / "extract_rc_einvp_2_c.sp").read_text())
    assert results[EINVP2].resistors == 0


def test_rc_einvp_2(einvp_2_rc):
    result, build = einvp_2_rc
    text = result.netlist.read_text()
    assert result.netlist == build / "netlists/hd/extracted" / f"{EINVP2}.sp"
    assert "with resistance and capacitance" in text.splitlines()[0]
    assert kit.subckt_ports(text) == kit.subckt_ports(kit.cell_netlist("hd", EINVP2))
    assert result.result == "Final result: Circuits match uniquely."
    assert result.devices == 10 and result.resistors == len(parasitics.elements(text, "r")) > 20


def test_rc_resistors_against_magic(einvp_2_rc):
    result, build = einvp_2_rc
    own = parasitics.net_resistors(result.netlist.read_text(), "Z")

    # Magic's .res.ext: resist lines between two nodes of Z
    # A resistor between two nodes that both keep the port's name is shorted by ext2spice, so
    # those are left out here too.
    res = (build / "extract/hd" / f"{EINVP2}.res.ext").read_text()
    pairs = re.findall(r'^resist "(\S+)" "(\S+)" (\S+)$', res, re.M)
    on_z = [float(r) for a, b, r in pairs if a != b and any(n == "Z" or n.startswith("Z.") for n in (a, b))]
    assert len(on_z) == len(own) > 4
    assert sum(own) == pytest.approx(sum(on_z), rel=1e-3)

    # about 1.48 kohm
    assert 1000 < sum(own) < 2000


def test_rc_split_net_fails_netgen(einvp_2_rc, tmp_path):
    # Z's resistors removed, so its drains are cut off the port
    result, build = einvp_2_rc
    lines = result.netlist.read_text().splitlines()
    cut = [line for line in lines
           if not (line[:1] == "R" and any(n == "Z" or n.startswith("Z.") for n in line.split()[1:3]))]
    assert len(cut) < len(lines)
    case = tmp_path / "cut.sp"
    case.write_text("\n".join(cut) + "\n")
    with pytest.raises(ExtractError, match=f"cut.sp: {EINVP2} does not match"):
        extract.compare("hd", EINVP2, case, tmp_path)


def test_merge_resistors():
    text = (".subckt cell A Z VGND\n"
            "X0 Z.t0 A.t1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "R0 Z Z.n0 10\nR1 Z.n0 Z.t0 20\nR2 A A.t1 5\nC0 Z.n0 VGND 1f\n.ends cell\n")
    merged = parasitics.merge_resistors(text)
    assert "X0 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in merged.splitlines()
    assert parasitics.elements(merged, "r") == [] and parasitics.net_resistors(text, "Z") == [10.0, 20.0]
    with pytest.raises(ExtractError, match="R lines join ports A and Z"):
        parasitics.merge_resistors(text + "R3 A.t1 Z.t0 1\n")


def test_unknown_mode(tmp_path):
    with pytest.raises(ExtractError, match="extraction mode 'lc' not known"):
        extract.extract("hd", [EINVP2], build=tmp_path, mode="lc")


def test_extract_error_is_umber_error():
    assert issubclass(ExtractError, UmberError)


def test_prepare_refuses_an_unknown_netlist_and_missing_extractions(monkeypatch, tmp_path):
    from umber_ring import cells, target
    kinds = {"inv_8": cells.load()["inv_8"]}
    with pytest.raises(UmberError, match="netlist 'nokit' not known"):
        target.prepare("hd", "nokit", "tt", kinds)
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    with pytest.raises(UmberError, match="extracted netlists not found"):
        target.prepare("hd", "extracted", "tt", kinds, extract_again=False)


def test_prepare_extracted(monkeypatch, tmp_path):
    from umber_ring import cells, target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "extracted", "tt", {"inv_8": cells.load()["inv_8"]})
    assert t.netlists[INV8] == tmp_path / "netlists/hd/extracted" / f"{INV8}.sp"
    assert t.ports[INV8] == kit.subckt_ports(kit.cell_netlist("hd", INV8))
    assert t.tag == "hd-extracted-tt"


def test_rc_port_capacitance_equals_c_only(c_only, einvp_2_rc):
    # Once the couplings between ports are dropped, each port net of the RC netlist holds the
    # C-only netlist's total capacitance. Without the drop, Z would hold about 40% more.
    ports = kit.subckt_ports(kit.cell_netlist("hd", EINVP2))
    c = parasitics.port_capacitance(c_only[0][EINVP2].netlist.read_text(), ports)
    rc = parasitics.port_capacitance(einvp_2_rc[0].netlist.read_text(), ports)
    for p in ports:
        if p != parasitics.SUBSTRATE:
            assert rc[p] == pytest.approx(c[p], rel=0.01, abs=0), p
    assert c["Z"] == pytest.approx(0.363e-15, rel=0.02, abs=0)


def test_drop_port_couplings():
    text = "C0 A Z 0.1f\nC1 Z.t1 VNB 0.2f\nC2 Z VNB 0.3f\nC3 A.t2 Z 0.4f\nC4 a_1_2# Z 0.5f\nR0 Z Z.t1 10\n"
    got, dropped = parasitics.drop_port_couplings(text, ["A", "VNB", "Z"])
    assert dropped == 2
    assert got == "C1 Z.t1 VNB 0.2f\nC2 Z VNB 0.3f\nC4 a_1_2# Z 0.5f\nR0 Z Z.t1 10\n"


@pytest.mark.parametrize("line", ["UR read x", "UR extracted sky130_fd_sc_hd__inv_8 1.5ms", "UR read"])
def test_a_garbled_ur_line_is_not_parsed(tmp_path, line):
    with pytest.raises(ExtractError, match="line not parsed"):
        extract.read_magic_log(line + "\nUR end\n", tmp_path / "magic.log", tmp_path / "x.gds", INV8)


def test_compare_without_the_netlist_fails(tmp_path):
    with pytest.raises(ExtractError, match="not found"):
        extract.compare("hd", INV8, tmp_path / "missing.sp", tmp_path)
