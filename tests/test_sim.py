import re

import pytest

from umber_ring import charge
from umber_ring import cells, header, kit, ngspice, nldm, sweep, tristate

SLEW, LOAD = 0.0230506, 0.0005    # ns, pF: fast edge, light load


def make_sweep(library: str, kind: str, hdr: header.Header, folder) -> sweep.Sweep:
    """The Sweep of the kind's first arc, as nldm.make_sweeps builds it, the netlist in folder."""
    cell = kit.cell_name(library, kind)
    text = kit.cell_netlist(library, cell)
    netlist = folder / f"{cell}.sp"
    netlist.write_text(text)
    out, pin, state = cells.load()[kind].arcs()[0]
    grid = header.cell_grids(hdr.text, cell)[(out, pin, "combinational", "cell_rise")]
    c = kit.corner("tt")
    return sweep.Sweep(name=f"{library}-plain-tt.{cell}.{pin}.{state.label()}", cell=cell, output=out,
                      related=pin, sense=state.sense, sides=dict(state.values), ports=kit.subckt_ports(text),
                      netlist_file=str(netlist), netlist="plain", corner="tt", process=c.process, vdd=c.vdd,
                      temp=c.temp, models=str(kit.model_section(c.process, folder)), c_max=max(grid.index_2) * hdr.cap_scale(),
                      t_max_slew=max(grid.index_1))


def tran_steps(deck) -> set[float]:
    return {float(x) for x in re.findall(r"^tran (\S+) ", deck.read_text(), re.M)}


@pytest.mark.parametrize("library, which", [("hd", "hd_tt"), ("hdll", "hdll_tt")])
def test_step_halved(request, monkeypatch, tmp_path, library, which):
    hdr = request.getfixturevalue(which)
    sw = make_sweep(library, "inv_8", hdr, tmp_path)
    first = sweep.simulate(tmp_path, sw, hdr, [(SLEW, LOAD)], 1)[(SLEW, LOAD)]
    (step,) = tran_steps(tmp_path / f"{sw.name}.r1.sp")
    # the step is span / 50, inside TMAX_MIN..TMAX_MAX here: halving the bounds alone would not
    # move it, so both bounds are set to half the step used
    monkeypatch.setattr(sweep, "TMAX_MIN", step / 2)
    monkeypatch.setattr(sweep, "TMAX_MAX", step / 2)
    second = sweep.simulate(tmp_path, sw, hdr, [(SLEW, LOAD)], 2)[(SLEW, LOAD)]
    assert tran_steps(tmp_path / f"{sw.name}.r2.sp") == {float(f"{step / 2:.3e}")}
    assert set(first) == set(nldm.TABLES)
    for name in nldm.TABLES:
        a, b = first[name], second[name]
        assert 0 < a < 0.1, (name, a)
        assert abs(a - b) <= max(0.2e-3, 0.005 * abs(a)), f"{name}: {a * 1e3:.4f} ps, halved step {b * 1e3:.4f} ps"


IDEAL = """* umber-ring test: an ideal 10 fF capacitor driven by hd's driver waveform at slew {slew} ns
* VIN_A's current is sampled for Python's integration; VSENSE (0 V, in series) for .measure INTEG.
VIN_A drv 0 PWL(0 0 1n 0)
VSENSE drv pin 0
C1 pin 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter @vin_a[pwl] = [ {rise} ]
tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}
meas tran q_r integ i(vsense) from={t0:.6e} to={t1:.6e}
echo "UR q_r = $&q_r"
wrdata ideal.r.txt i(vin_a)
alter @vin_a[pwl] = [ {fall} ]
tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}
meas tran q_f integ i(vsense) from={t0:.6e} to={t1:.6e}
echo "UR q_f = $&q_f"
wrdata ideal.f.txt i(vin_a)
echo "UR written = 1"
.endc
.end
"""


def test_ideal_capacitor_charge(tmp_path, hd_tt):
    slew, vdd = 0.0531329, 1.8
    t0, t1 = charge.window(hd_tt, slew)
    deck = tmp_path / "ideal.sp"
    deck.write_text(IDEAL.format(slew=slew, rise=charge.edge_pwl(hd_tt, slew, True, vdd), fall=charge.edge_pwl(hd_tt, slew, False, vdd),
                                 tmax=charge.TMAX, tstop=t1 + charge.TAIL, t0=t0, t1=t1))
    integ = ngspice.run(deck, ["q_r", "q_f", "written"])
    setup = charge.CapSetup(cell="C1", inputs=["A"], output="Y", ports=[], chain_pin="A", chain_ties={},
                         netlist_file="", netlist="ideal", corner="tt", process="tt", vdd=vdd, temp=25.0, models="",
                         slew=slew, probes=[charge.Probe("A", "A", ())])
    data = {e: charge.read_wrdata(tmp_path / f"ideal.{e[0]}.txt", ["i(vin_a)"]) for e in ("rise", "fall")}
    sampled = charge.charges_from_samples(setup, hd_tt, data)["A"]
    # C = Q / V: 10 fF x 1.8 V = 18 fC on each edge
    got = {"sampled rise": sampled["rise"], "sampled fall": sampled["fall"],
           "INTEG rise": integ["q_r"] / vdd, "INTEG fall": -integ["q_f"] / vdd}
    off = {what: f"{c * 1e15:.6f} fF" for what, c in got.items() if abs(c - 10e-15) > 0.001 * 10e-15}
    assert not off, f"past 0.1% of 10 fF: {off}"


def test_slow_edge_light_load_ends_after_the_edge(tmp_path, hd_tt):
    # at 1.5 ns and 0.5 fF inv_8's output is past its thresholds before the input reaches 50%: the
    # transient must run on past the input's threshold (the stop condition's `time >` term), or
    # the delay's trigger would lie outside the simulated interval and the job would fail
    sw = make_sweep("hd", "inv_8", hd_tt, tmp_path)
    got = sweep.simulate(tmp_path, sw, hd_tt, [(1.5, LOAD)], 1)[(1.5, LOAD)]
    assert got["cell_fall"] < 0 < got["fall_transition"]
    assert got["rise_transition"] > 0


def test_disable_delay_ss_above_tt(tmp_path, hd_tt):
    # 1 to Z at 0.122474 ns: the ss corner (1.44 V, -40 C) turns the driver off later than tt.
    # Thresholds are shares of the swing and the driver waveform is in time, so the tt header
    # serves the ss point and no ss library is built.
    cell = kit.cell_name("hd", "einvp_2")
    text = kit.cell_netlist("hd", cell)
    netlist = tmp_path / f"{cell}.sp"
    netlist.write_text(text)
    arc = next(a for a in cells.load()["einvp_2"].tristate_arcs()
               if a.timing_type == "three_state_disable" and a.out_high)
    got = {}
    for name in ("tt", "ss"):
        c = kit.corner(name)
        sw = sweep.Sweep(name=f"hd-plain-{name}.{cell}.TE.{arc.label()}", cell=cell, output="Z", related="TE",
                        sense="negative_unate", sides=dict(arc.state), ports=kit.subckt_ports(text),
                        netlist_file=str(netlist), netlist="plain", corner=name, process=c.process, vdd=c.vdd,
                        temp=c.temp, models=str(kit.model_section(c.process, tmp_path)), c_max=0.14e-12, t_max_slew=1.5,
                        timing_type=arc.timing_type, edges=((arc.pin_rising, arc.out_high),),
                        hold=tristate.hold_level(c.vdd, arc.out_high))
        got[name] = sweep.simulate(tmp_path, sw, hd_tt, [(0.122474, 0.01)], 1)[(0.122474, 0.01)]["cell_fall"]
    print(f"einvp_2 1 to Z at 0.122474 ns: tt {got['tt'] * 1000:.2f} ps, ss {got['ss'] * 1000:.2f} ps")
    assert 0.05 < got["tt"] < got["ss"], got


def test_model_section_gives_the_whole_library_s_figures(tmp_path, hd_tt):
    # the deck as the build writes it, with the corner's section alone, and with the whole file
    sw = make_sweep("hd", "inv_8", hd_tt, tmp_path)
    section = sweep.simulate(tmp_path, sw, hd_tt, [(SLEW, LOAD), (0.1224740, 0.01)], 1)
    sw.models = str(kit.model_lib())
    whole = sweep.simulate(tmp_path, sw, hd_tt, [(SLEW, LOAD), (0.1224740, 0.01)], 2)
    assert section == whole


MILLER_OP = """* umber-ring test: overlap capacitance of inv_8's devices and its output's travel in the window
.lib "{models}" tt
.include "{netlist}"
.temp 25
VPWR vpwr 0 1.8
VGND vgnd 0 0
VIN in 0 PWL(0 0 1n 0)
XDUT in vgnd vgnd vpwr vpwr out {cell}
XLOAD out vgnd vgnd vpwr vpwr nc {cell}
.control
set num_threads=1
alter @vin[pwl] = [ {rise} ]
tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}
meas tran r0 find v(out) at={t0:.6e}
meas tran r1 find v(out) at={t1:.6e}
let dv = r0 - r1
echo "UR dv_rise = $&dv"
alter @vin[pwl] = [ {fall} ]
tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}
meas tran f0 find v(out) at={t0:.6e}
meas tran f1 find v(out) at={t1:.6e}
let dv = f1 - f0
echo "UR dv_fall = $&dv"
alter @vin[pwl] = [ 0 0.9 1n 0.9 ]
op
{prints}
.endc
.end
"""


def test_inv_8_miller_part_against_the_overlap_capacitance(monkeypatch, tmp_path, hd_tt):
    # The clamp-held Miller part of hd inv_8 A against a hand calculation: the gate-to-output
    # overlap capacitance of its 16 devices (cgdo or cgso of the terminal on Y, as the model
    # computes it from its parameters and the device's width, at mid-rail) times the output's
    # travel within the input's window, over the swing. The two must agree within a factor of
    # sqrt(2), halfway between agreement and a factor of 2; the edges differ by 2.7 times, so a
    # swapped edge fails too.
    from umber_ring import capacitance as cap, target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "plain", "tt", {"inv_8": cells.load()["inv_8"]})
    setup = cap.cap_setup(t, "inv_8")
    caps = charge.characterise(tmp_path, setup, hd_tt, "inv_8")
    part = cap.miller(caps, "A")["clamp"]

    cell = setup.cell
    text = t.netlists[cell].read_text()
    prints, names = [], []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].startswith("X") and "Y" in (tok[1], tok[3]):
            which = "cgdo" if tok[1] == "Y" else "cgso"
            names.append(f"c{len(names)}")
            prints.append(f"let {names[-1]} = @m.xdut.{tok[0].lower()}.m{tok[5]}[{which}]")
            prints.append(f'echo "UR {names[-1]} = ${"&"}{names[-1]}"')
    assert len(names) == 16
    t0, t1 = charge.window(hd_tt, setup.slew)
    deck = tmp_path / "miller.sp"
    deck.write_text(MILLER_OP.format(models=setup.models, netlist=t.netlists[cell], cell=cell,
                                     rise=charge.edge_pwl(hd_tt, setup.slew, True, 1.8),
                                     fall=charge.edge_pwl(hd_tt, setup.slew, False, 1.8), tmax=charge.TMAX,
                                     tstop=t1 + charge.TAIL, t0=t0, t1=t1, prints="\n".join(prints)))
    got = ngspice.run(deck, ["dv_rise", "dv_fall"] + names)
    overlap = sum(got[n] for n in names)
    estimate = {"rise": overlap * got["dv_rise"] / 1.8, "fall": overlap * got["dv_fall"] / 1.8}
    print(f"inv_8 A Miller part (clamp-held) against overlap {overlap * 1e15:.3f} fF x output travel: "
          + ", ".join(f"{e} {part[e] * 1e15:.3f} fF against {estimate[e] * 1e15:.3f} fF" for e in ("rise", "fall")))
    for e in ("rise", "fall"):
        assert 2 ** -0.5 < estimate[e] / part[e] < 2 ** 0.5, (e, part, estimate)
    swapped = estimate["rise"] / part["fall"], estimate["fall"] / part["rise"]
    assert not any(2 ** -0.5 < x < 2 ** 0.5 for x in swapped), swapped


SINGLE = """* umber-ring test: stage 6 of the hd inv_8 chain alone, driven by the recorded v(n5)
.lib "{models}" tt
.include "{netlist}"
.temp 25
VPWR vpwr 0 1.8
VGND vgnd 0 0
VIN n5 0 PWL({pwl})
XS6 n5 vgnd vgnd vpwr vpwr n6 {cell}
XS7 n6 vgnd vgnd vpwr vpwr n7 {cell}
XS8 n7 vgnd vgnd vpwr vpwr n8 {cell}
XS9 n8 vgnd vgnd vpwr vpwr n9 {cell}
.control
set num_threads=1
tran 0.5p {tstop:.4e} 0 0.5p
meas tran d trig v(n5) val=0.9 rise=1 targ v(n6) val=0.9 fall=1
echo "UR d = $&d"
meas tran tp trig v(n5) val=0.9 rise=1 targ v(n7) val=0.9 rise=1
echo "UR tp = $&tp"
meas tran top max v(n6)
echo "UR top = $&top"
.endc
.end
"""


def test_stage_delay_against_a_single_stage_on_the_recorded_edge(monkeypatch, tmp_path, hd_tt):
    from umber_ring import chains, target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "plain", "tt", {"inv_8": cells.load()["inv_8"]})
    chain = chains.chain_of(t, "inv_8", 1)
    result = chains.run_chain(tmp_path, chain, hd_tt)
    time, volts = chains.read_runs(tmp_path, f"{chain.name}.chain")["fall"]
    # head falling: node 5 rises, node 6 falls
    in_chain = chains.crossing(time, volts[6], 0.9, False) - chains.crossing(time, volts[5], 0.9, True)
    pts = [(x, y) for x, y in zip(time, volts[5])]
    deck = tmp_path / "single.sp"
    deck.write_text(SINGLE.format(models=chain.models, netlist=chain.netlist_file, cell=chain.cell, tstop=time[-1],
                                  pwl=" ".join(f"{x:.6e} {y:.6g}" for x, y in pts)))
    got = ngspice.run(deck, ["d", "tp", "top"])
    alone = got["d"]
    stage = result["runs"]["fall"]["6"]
    print(f"hd inv_8 stage 6 delay: chain {in_chain * 1e12:.3f} ps, alone on the recorded edge {alone * 1e12:.3f} ps; "
          f"tp {stage['tp'] * 1e12:.3f} against {got['tp'] * 1e12:.3f} ps; overshoot {stage['peak_v'] * 1e3:.1f} "
          f"against {(got['top'] - 1.8) * 1e3:.1f} mV")
    assert alone == pytest.approx(in_chain, rel=0.01, abs=0)
    # the chain's own figures of stage 6 (falling output): tp from nodes 5 to 7, the peak above VDD
    assert stage["rising"] == 0.0
    assert stage["tp"] == pytest.approx(got["tp"], rel=0.01, abs=0)
    assert stage["peak_v"] == pytest.approx(got["top"] - 1.8, rel=0.05, abs=0)


COUT_OP = """* umber-ring test: the capacitances that hd inv_8's devices put on its output, input low
.lib "{models}" tt
.include "{netlist}"
.temp 25
VPWR vpwr 0 1.8
VGND vgnd 0 0
VIN in 0 0
VOUT out 0 1.8
XDUT in vgnd vgnd vpwr vpwr out {cell}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def test_output_capacitance_against_the_devices(monkeypatch, tmp_path):
    # The AC figure (output high, input low) against a hand sum over the 16 devices at the same
    # operating point: on each device's terminal at Y, its intrinsic self capacitance (cdd or
    # css), its overlap (cgdo or cgso) and its junction (capbd or capbs). They must agree within a
    # factor of sqrt(2), halfway between agreement and a factor of 2.
    from umber_ring import chains, target
    monkeypatch.setattr(target, "build_dir", lambda: tmp_path)
    t = target.prepare("hd", "plain", "tt", {"inv_8": cells.load()["inv_8"]})
    chain = chains.chain_of(t, "inv_8", 1)
    ac = chains.output_capacitance(tmp_path, chain)["fall"]
    prints, names = [], []
    for line in t.netlists[chain.cell].read_text().splitlines():
        tok = line.split()
        if tok and tok[0].startswith("X") and "Y" in (tok[1], tok[3]):
            side = "d" if tok[1] == "Y" else "s"
            for part in (f"c{side}{side}", f"cg{side}o", f"capb{side}"):
                names.append(f"c{len(names)}")
                prints += [f"let {names[-1]} = @m.xdut.{tok[0].lower()}.m{tok[5]}[{part}]", f'echo "UR {names[-1]} = ${"&"}{names[-1]}"']
    assert len(names) == 48
    deck = tmp_path / "cout.sp"
    deck.write_text(COUT_OP.format(models=chain.models, netlist=chain.netlist_file, cell=chain.cell, prints="\n".join(prints)))
    got = ngspice.run(deck, names)
    total = sum(got.values())
    print(f"hd inv_8 output-node capacitance, output high: AC {ac * 1e15:.3f} fF, device sum {total * 1e15:.3f} fF")
    assert 2 ** -0.5 < total / ac < 2 ** 0.5


def stand_in_sweep(cases, name: str, hdr, folder) -> sweep.Sweep:
    c = kit.corner("tt")
    return sweep.Sweep(name=f"hdll-{name}", cell=name, output="Z", related="TE", sense="negative_unate", sides={"A": 1},
                       ports=["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], netlist_file=str(cases / f"{name}.sp"),
                       netlist="plain", corner="tt", process=c.process, vdd=c.vdd, temp=c.temp,
                       models=str(kit.model_section(c.process, folder)), c_max=0.1e-12, t_max_slew=1.5,
                       timing_type="three_state_disable", edges=((False, False),), hold=tristate.hold_level(c.vdd, False))


def test_disable_delay_ends_at_the_last_crossing(cases, tmp_path, hdll_tt):
    # hand calculation: the stand-in's current last crosses 10% at 100 ps; TE falls as a straight
    # ramp from 20 ps, through its 50% threshold after half the ramp, slew * 0.75 / 0.6 in all
    slew = 0.04
    t_in = sweep.T0 + 0.5 * slew * 1e-9 * 0.75 / 0.6
    got = sweep.simulate(tmp_path, stand_in_sweep(cases, "disable_twice", hdll_tt, tmp_path), hdll_tt,
                         [(slew, 0.01)], 1)[(slew, 0.01)]["cell_rise"]
    assert got * 1e-9 == pytest.approx(100e-12 - t_in, abs=0.1e-12)


def test_disable_delay_that_never_falls_to_10_percent_fails(cases, tmp_path, hdll_tt):
    with pytest.raises(ngspice.SimError):
        sweep.simulate(tmp_path, stand_in_sweep(cases, "disable_never", hdll_tt, tmp_path), hdll_tt, [(0.04, 0.01)], 1)
