from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import header, kit
from .flop_path_map import PERIOD_S, STAGES, FlopPathJob
from .liberty_groups import ConstraintData
from .nldm import bilinear
from .path_deck import STEP, raise_resistors
from .path_map import PathError
from .path_sta import EDGES, parse_checks, sta_run, subckt_file

STA_TCL = ROOT / "sta" / "flop_path.tcl"
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")


# the written tables

@dataclass
class FlopTables:
    delay: dict[str, tuple]                 # cell_rise, cell_fall: (variables, index_1, index_2, values)
    setup: dict[str, ConstraintData]        # rise_constraint, fall_constraint of D
    least_load: float                       # the first index_2 of the clock-to-Q tables


def _name(v) -> str:
    return str(v).strip('"')


def flop_tables(text: str, cell: str, where: str) -> FlopTables:
    """The flop's clock-to-Q delay tables on Q and its setup tables on D, as liberty-parser reads
    the written Liberty, each with its template's variables. A table may sit in a timing group
    of its own (hdll's writer gives each edge of Q its own group)."""
    try:
        tmpl = header.templates(text, where)
        c = header.parse_cell(text, cell, where)
    except UmberError as e:
        raise PathError(str(e)) from None
    pins = {_name(p.args[0]): p for p in c.get_groups("pin")}

    def tables(pin: str, timing_type: str, names: tuple[str, ...]) -> dict[str, tuple]:
        if pin not in pins:
            raise PathError(f"{where}: {cell} has no pin {pin}")
        groups = [t for t in pins[pin].get_groups("timing")
                  if _name(t.get("related_pin")) == "CLK" and _name(t.get("timing_type")) == timing_type]
        out = {}
        for name in names:
            at = f"{where}: {cell}/{pin} {timing_type} {name}"
            found = [g for t in groups for g in t.get_groups(name)]
            if len(found) != 1:
                raise PathError(f"{at}: {len(found)} tables, not one")
            g = found[0]
            template = _name(g.args[0]) if g.args else ""
            if template not in tmpl:
                raise PathError(f"{at}: template {template!r} is not in the header")
            try:
                out[name] = (tmpl[template], np.asarray(g.get_array("index_1"), float).ravel().tolist(),
                             np.asarray(g.get_array("index_2"), float).ravel().tolist(),
                             np.asarray(g.get_array("values"), float).tolist())
            except Exception:
                raise PathError(f"{at}: index or values not read") from None
        return out

    delay = tables("Q", "rising_edge", ("cell_rise", "cell_fall"))
    for name, (variables, *_) in delay.items():
        if sorted(variables) != sorted(DELAY_AXES):
            raise PathError(f"{where}: {cell} {name} has variables {list(variables)}")
    checks = {n: ConstraintData(*t) for n, t in tables("D", "setup_rising", ("rise_constraint", "fall_constraint")).items()}
    for name, t in checks.items():
        if sorted(t.variables) != sorted((header.RELATED, header.CONSTRAINED)):
            raise PathError(f"{where}: {cell} {name} has variables {list(t.variables)}")
    loads = [i2 if variables == DELAY_AXES else i1 for variables, i1, i2, _ in delay.values()]
    return FlopTables(delay, checks, min(x[0] for x in loads))


def delay_at(t: tuple, slew: float, load: float) -> float:
    variables, i1, i2, values = t
    x1, x2 = (slew, load) if variables == DELAY_AXES else (load, slew)
    return bilinear(i1, i2, values, x1, x2)


# OpenSTA

def run_sta(folder: Path, job: FlopPathJob, mapped: Path, load: float) -> str:
    """sta/flop_path.tcl on the mapped design, with the flops' ties as case analysis."""
    subckts = folder / f"{job.name}.subckt.sp"
    subckts.write_text(subckt_file({c: Path(f).read_text() for c, f in job.netlist_files.items()}))
    # write_path_spice includes the model file as it is: a file that calls the corner's section
    models = folder / f"{job.name}.models.sp"
    models.write_text(f'.lib "{job.models}" {job.process}\n')
    env = dict(os.environ, UR_LIB=job.lib, UR_VERILOG=str(mapped), UR_SLEW=f"{job.clock_slew:.7g}",
               UR_CASE=" ".join(f"{p.lower()}={v}" for p, v in sorted(job.ties.items())),
               UR_PERIOD=f"{PERIOD_S / job.time_scale:.7g}", UR_LOAD=f"{load:.7g}",
               UR_SPICE=str(folder / f"{job.name}.path"), UR_SUBCKTS=str(subckts), UR_MODELS=str(models))
    return sta_run(["-no_init", "-no_splash", "-exit", str(STA_TCL)], folder, folder / f"{job.name}.sta.log",
                   f"{job.name}: sta", env)


def _pin(pins: list[tuple], name: str, where: str) -> tuple:
    found = [p for p in pins if p[0] == name]
    if len(found) != 1:
        raise PathError(f"{where}: {len(found)} rows of {name}, not one")
    return found[0]


def _figure(pattern: str, text: str, what: str, where: str) -> str:
    m = re.findall(pattern, text, re.M)
    if len(m) != 1:
        raise PathError(f"{where}: {len(m)} {what} lines, not one")
    return m[0]


def parse_report(text: str, where: str) -> dict[str, dict]:
    """{Q's edge: the path's figures, library units} of the two reports flop_path.tcl prints. The
    launch half of each report, up to its data arrival time, is read as a chain's report is."""
    halves = {}
    for edge in EDGES:
        m = re.search(rf"^UMBER-CHECKS {edge}$(.*?)^UMBER-END {edge}$", text, re.S | re.M)
        if not m:
            raise PathError(f"{where}: no report_checks section for Q {edge}")
        cuts = list(re.finditer(r"^\s*-?[0-9.]+\s+data arrival time\s*$", m.group(1), re.M))
        if len(cuts) != 2:
            raise PathError(f"{where}: the Q {edge} report has {len(cuts)} data arrival time lines, not two")
        halves[edge] = (m.group(1)[:cuts[0].end()], m.group(1)[cuts[0].end():])
    checks = parse_checks("".join(f"UMBER-CHECKS {e}\n{h[0]}\nUMBER-END {e}\n" for e, h in halves.items()), where)
    out = {}
    for edge, (_, capture) in halves.items():
        at = f"{where}: the Q {edge} report"
        pins = checks[edge]["pins"]
        clk, q, d = (_pin(pins, n, at) for n in ("launch/CLK", "launch/Q", "capture/D"))
        if q[1] != edge or q[2] is None:
            raise PathError(f"{at}: launch/Q is {q[1]} with load {q[2]}, not {edge} with a load")
        capture_clk = _figure(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+-?[0-9.]+\s+\^\s+capture/CLK\s+\(\S+\)\s*$", capture,
                              "capture/CLK", at)
        setup = _figure(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library setup time\s*$", capture, "library setup time", at)
        slack = _figure(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)\s*$", capture, "slack", at)
        out[edge] = {"arrival": checks[edge]["arrival"], "clk_slew": clk[3], "q_load": q[2], "clk_q": q[4],
                     "d_edge": d[1], "d_slew": d[3], "capture_clk_slew": float(capture_clk),
                     "setup": -float(setup), "slack": float(slack)}
    return out


# the launch path deck

def clock_rises(text: str, node: str, where: str) -> list[tuple[float, float]]:
    """(start, end), s, of each rising ramp of the PWL source on node."""
    m = re.search(rf"^v\S* {re.escape(node)} 0 pwl\(\s*\n((?:\+.*\n)+?)\+\)", text, re.M | re.I)
    if not m:
        raise PathError(f"{where}: no PWL source on {node}")
    try:
        pts = [(float(l[1:].split()[0]), float(l[1:].split()[1])) for l in m.group(1).splitlines() if l[1:].split()]
    except (ValueError, IndexError):
        raise PathError(f"{where}: the PWL on {node} is garbled") from None
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v1 > v0]


def launch_deck(text: str, job: FlopPathJob, q_rising: bool, ports: list[str], where: str) -> str:
    """write_path_spice's deck of the launch path as the project runs it, measured on the clock's
    second rising edge. The deck holds the launch flop's D at the level Q goes to and leaves the
    flop's first state to the operating point, so D starts at the other level and moves halfway
    between the first two edges. The deck also leaves off the capture flop, the end net's only
    load, which is placed with its ties and its clock on the clock."""
    rises = clock_rises(text, "clk", where)
    if len(rises) < 2:
        raise PathError(f"{where}: the clock has {len(rises)} rising edges, not two or more")
    (start1, end1), (start2, _) = rises[:2]
    switch, ramp = (end1 + start2) / 2, end1 - start1
    level = job.vdd if q_rising else 0.0

    m = re.search(r"^(v\S*) launch/D 0 (\S+)$", text, re.M | re.I)
    try:
        held = float(m.group(2)) if m else None
    except ValueError:
        held = None
    if held is None or abs(held - level) > 1e-3:
        raise PathError(f"{where}: launch/D is not held at {level:g} V")
    text = (text[:m.start()] + f"{m.group(1)} launch/D 0 pwl(0 {job.vdd - level:g} {switch:.4e} {job.vdd - level:g} "
            f"{switch + ramp:.4e} {level:g})" + text[m.end():])

    lines, stop = [], None
    for line in raise_resistors(text).splitlines():
        low = line.strip().lower()
        if low.startswith(".print") or low == ".end":
            continue
        if low.startswith(".tran"):
            try:
                stop = float(line.split()[2])
            except (IndexError, ValueError):
                raise PathError(f"{where}: the .tran line is garbled: {line}") from None
            continue
        lines.append(line)
    if stop is None:
        raise PathError(f"{where}: no .tran line")
    elements = [l.split() for l in lines if l.strip() and l[0].lower() in "xrcv"]
    if not any("capture/D" in tok for tok in elements):
        raise PathError(f"{where}: no node capture/D")
    if any(tok[0].lower() == "xcapture" for tok in elements):
        raise PathError(f"{where}: the deck holds the capture flop already")
    stop = min(stop, start2 + (start2 - start1))

    nodes = {"CLK": "clk", "D": "capture/D", "Q": "umber_capture_q"} | \
            {p: ("vpwr" if v else "vgnd") for p, v in job.ties.items()}
    lines += [f"xumber_capture {kit.connect(ports, nodes)} {job.flop}", f"vumber_vpwr vpwr 0 {job.vdd:g}",
              "vumber_vgnd vgnd 0 0", f".temp {job.temp:g}", ".option seed=1", ".control", "set num_threads=1",
              "option noinit", "save v(clk) v(launch/Q) v(capture/D)", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}"]
    for name, node, rising in (("clk_q", "launch/Q", q_rising), ("path", "capture/D", q_rising == (STAGES % 2 == 0))):
        lines += [f"meas tran {name} trig v(clk) val={job.v_in:.6g} rise=1 td={switch:.4e} targ v({node}) "
                  f"val={job.v_out:.6g} {'rise' if rising else 'fall'}=1 td={switch:.4e}", f'echo "UR {name} = $&{name}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"
