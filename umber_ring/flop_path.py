from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import flop, header, kit, ngspice
from .flop_liberty import ConstraintData, lookup
from .nldm import bilinear
from .path_deck import STEP, raise_resistors
from .path_map import YOSYS, PathError, instances, read_area, tool
from .path_report import BOUND_PCT
from .path_sta import EDGES, parse_checks, sta_run, subckt_file

RTL = (ROOT / "rtl" / "chain.v", ROOT / "rtl" / "flop_pipe.v")
STA_TCL = ROOT / "sta" / "flop_path.tcl"
FLOP, STAGE = "sdfrtp_1", "inv_8"
STAGES = 11
PERIOD_S = 2e-9         # the 11-stage path and its setup take under 1 ns in every configuration
BOUND_PS = 0.1          # an STA figure against the written table's bilinear value
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
FIGURES = ("clk_q_sta_s", "clk_q_table_s", "setup_sta_s", "setup_table_s", "sta_s", "spice_s", "slack_s")


@dataclass
class FlopPathJob:
    library: str
    netlist: str
    corner: str
    lib: str                        # the written Liberty, mapped with and timed
    netlist_files: dict[str, str]   # cell -> the netlist characterised
    models: str
    process: str
    vdd: float
    temp: float
    clock_slew: float               # library units, the clock's input transition
    v_in: float                     # V, the input and output thresholds
    v_out: float
    time_scale: float               # s per library time unit
    cap_scale: float                # F per library capacitance unit
    inputs: list[str]               # the flop's inputs and outputs, by its pin names
    outputs: list[str]
    ties: dict[str, int]
    excluded: bool = False          # the excluded build's library, the flop being left out of the written one

    @property
    def name(self) -> str:
        return f"{self.library}-{self.netlist}{'-excluded' if self.excluded else ''}.{FLOP}.n{STAGES}"

    @property
    def flop(self) -> str:
        return kit.cell_name(self.library, FLOP)

    @property
    def stage(self) -> str:
        return kit.cell_name(self.library, STAGE)


def ties(fk: flop.FlopKind) -> dict[str, int]:
    """The scan pins low and the clear off, with which next_state must follow D alone."""
    out = {p: 0 for p, kind in fk.nextstate_type.items() if kind in ("scan_in", "scan_enable")}
    if fk.clear_pin:
        pin, level = fk.clear_pin
        out[pin] = 1 - level
    free = [p for p in fk.data if p not in out]
    if free != ["D"] or any(fk.next_state(**{p: out.get(p, v) for p in fk.next_state.inputs}) != v for v in (0, 1)):
        raise PathError(f"{fk.kind}: with {out} tied, next_state '{fk.next_state.text}' does not follow D alone")
    return out


def flop_path_jobs(targets: list) -> list[tuple[str, callable, tuple]]:
    """One flop path job per target that builds the flop: the written one, or the excluded build
    where signoff/exclude.toml leaves the flop out, whose library holds the written build's
    cells beside it. The clock's transition is the inv_8 chain's characteristic rising slew,
    read from the written build's results file, which the build writes with its Liberty."""
    from .target import build_dir, lib_path, models, results_path
    fk = flop.load_flops()[FLOP]
    out = []
    for t in targets:
        if FLOP not in flop.of_target(t):
            continue
        base = t.written if t.excluded else t
        c = kit.corner(t.corner)
        f = t.hdr.floats
        if f["input_threshold_pct_fall"] != f["input_threshold_pct_rise"] or \
                f["output_threshold_pct_fall"] != f["output_threshold_pct_rise"]:
            raise PathError(f"{t.tag}: rise and fall thresholds differ; the flop path's measure takes one of each")
        flop_cell, stage = kit.cell_name(t.library, FLOP), kit.cell_name(t.library, STAGE)
        if stage not in base.netlists:
            raise PathError(f"{t.tag}: {STAGE} is not in the written library")
        files = {flop_cell: build_dir() / "netlists" / t.library / t.netlist / f"{flop_cell}.sp",
                 stage: base.netlists[stage]}
        missing = [str(p) for p in files.values() if not Path(p).is_file()]
        if missing:
            raise PathError(f"{t.tag}: netlists not found: {missing}")
        res = results_path(base)
        try:
            slew = float(json.loads(res.read_text())["chain_slews"][stage]["rise"])
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise PathError(f"{res}: no chain slew of {stage} ({type(e).__name__} {e})") from None
        job = FlopPathJob(t.library, t.netlist, t.corner, str(lib_path(t.library, t.netlist, t.corner, t.excluded)),
                          {k: str(v) for k, v in files.items()}, models(c.process), c.process, c.vdd, c.temp, slew,
                          f["input_threshold_pct_rise"] / 100 * c.vdd, f["output_threshold_pct_rise"] / 100 * c.vdd,
                          t.hdr.time_scale(), t.hdr.cap_scale(), list(fk.inputs), list(fk.outputs), ties(fk),
                          t.excluded)
        out.append((f"{t.tag} {job.name} flop path", run_flop_path, (job,)))
    return out


# mapping

def techmap(job: FlopPathJob) -> str:
    """yosys/stages.v for the library, and the flop's stage module onto its cell."""
    prefix = kit.library_prefix(job.library)
    ports = [f"input {p.lower()}" for p in job.inputs] + [f"output {p.lower()}" for p in job.outputs]
    pins = ", ".join(f".{p}({p.lower()})" for p in job.inputs + job.outputs)
    return ((YOSYS / "stages.v").read_text().replace("@PREFIX@", prefix) +
            f"module stage_{FLOP} ({', '.join(ports)});\n  {job.flop} _TECHMAP_REPLACE_ ({pins});\nendmodule\n")


def map_design(folder: Path, job: FlopPathJob) -> tuple[Path, float]:
    """rtl/flop_pipe.v mapped as yosys/map.ys maps a chain, with no abc; the mapped netlist and
    its area."""
    mp, out, stat = (folder / f"{job.name}.{s}" for s in ("stages.v", "mapped.v", "stat.txt"))
    mp.write_text(techmap(job))
    ys = folder / f"{job.name}.ys"
    ys.write_text("\n".join([f"read_liberty -lib {job.lib}", "read_verilog " + " ".join(str(p) for p in RTL),
                             f"hierarchy -check -top top -chparam N {STAGES}", "proc", f"techmap -map {mp}", "flatten",
                             "hierarchy -check -top top", "opt_clean", f"tee -o {stat} stat -liberty {job.lib}",
                             f"write_verilog -noattr {out}"]) + "\n")
    p = subprocess.run([tool("yosys"), "-q", "-s", str(ys)], cwd=folder, capture_output=True, text=True)
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-4:])
        raise PathError(f"{job.name}: yosys failed:\n{tail}")
    counts = instances(out.read_text())
    want = {job.flop: 2, job.stage: STAGES}
    if counts != want:
        raise PathError(f"{job.name}: the mapped netlist holds {counts}, not {want}")
    return out, read_area(stat.read_text(), str(stat))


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


# a flop path, whole

def run_flop_path(folder: Path, job: FlopPathJob) -> dict:
    """The design mapped and timed with the written library; per edge of Q, the clock-to-Q delay
    and the setup STA reports against the written tables at the path's own slews and load, and
    the launch path against its deck in ngspice. Times in s, slews in s, loads in F."""
    folder = Path(folder)
    mapped, area = map_design(folder, job)
    tables = flop_tables(Path(job.lib).read_text(), job.flop, job.lib)
    figures = parse_report(run_sta(folder, job, mapped, tables.least_load), job.name)
    ports = kit.subckt_ports(Path(job.netlist_files[job.flop]).read_text())
    ts, cs = job.time_scale, job.cap_scale
    edges = {}
    for edge, f in figures.items():
        at = f"{job.name} Q {edge}"
        try:
            cq = delay_at(tables.delay[f"cell_{edge}"], f["clk_slew"], f["q_load"])
            setup = lookup(tables.setup[f"{f['d_edge']}_constraint"], f["capture_clk_slew"], f["d_slew"])
        except (ValueError, UmberError) as e:
            raise PathError(f"{at}: the written table not read: {e}") from None
        src = folder / f"{job.name}.path.{edge}_1.sp"
        if not src.is_file():
            raise PathError(f"{at}: write_path_spice wrote no deck")
        deck = folder / f"{job.name}.{edge}.sp"
        deck.write_text(launch_deck(src.read_text(), job, edge == "rise", ports, str(src)))
        spice = ngspice.run(deck, ["clk_q", "path"])
        sta = f["arrival"] * ts
        edges[edge] = {"clk_q_sta_s": f["clk_q"] * ts, "clk_q_table_s": cq * ts, "clk_q_spice_s": spice["clk_q"],
                       "setup_sta_s": f["setup"] * ts, "setup_table_s": setup * ts,
                       "sta_s": sta, "spice_s": spice["path"], "error_pct": 100 * (sta / spice["path"] - 1),
                       "slack_s": f["slack"] * ts, "clk_slew_s": f["clk_slew"] * ts, "q_load_f": f["q_load"] * cs,
                       "d_edge": f["d_edge"], "d_slew_s": f["d_slew"] * ts, "capture_clk_slew_s": f["capture_clk_slew"] * ts}
    return {"name": job.name, "library": job.library, "netlist": job.netlist, "corner": job.corner,
            "excluded": job.excluded, "stages": STAGES,
            "area": area, "period_s": PERIOD_S, "clock_slew_s": job.clock_slew * ts,
            "capture_load_f": tables.least_load * cs, "edges": edges}


# the gate

def misses(rows: list[dict], bound_ps: float = BOUND_PS, bound_pct: float = BOUND_PCT) -> list[str]:
    """Each figure past its bound, worked out again from the row: the clock-to-Q delay and the
    setup against the tables, the launch path against its deck, and the slack. A row without a
    figure, or with one that is no number, misses by name."""
    out = []
    for r in rows:
        name = r.get("name", "a flop path with no name") if isinstance(r, dict) else "a flop path not read"
        edges = r.get("edges") if isinstance(r, dict) else None
        for edge in EDGES:
            e = edges.get(edge) if isinstance(edges, dict) else None
            at = f"{name} Q {edge}"
            if not isinstance(e, dict):
                out.append(f"{at}: no figures")
                continue
            v, missing, garbled = {}, [], []
            for k in FIGURES:
                if k not in e:
                    missing.append(k)
                    continue
                try:
                    v[k] = float(e[k])
                except (TypeError, ValueError):
                    v[k] = math.nan
                if not math.isfinite(v[k]):
                    garbled.append(k)
            if missing or garbled:
                out.append(f"{at}: " + "; ".join((["no figure " + ", ".join(missing)] if missing else []) +
                                                 (["no number in " + ", ".join(garbled)] if garbled else [])))
                continue
            for what, sta, table in (("clock-to-Q", "clk_q_sta_s", "clk_q_table_s"), ("setup", "setup_sta_s", "setup_table_s")):
                diff = (v[sta] - v[table]) * 1e12
                if abs(diff) > bound_ps:
                    out.append(f"{at}: {what} STA {v[sta] * 1e12:.3f} ps, table {v[table] * 1e12:.3f} ps, {diff:+.3f} ps "
                               f"(bound {bound_ps:g} ps)")
            if v["spice_s"] <= 0:
                out.append(f"{at}: launch path deck figure {v['spice_s'] * 1e12:.2f} ps is not positive")
            else:
                err = 100 * (v["sta_s"] / v["spice_s"] - 1)
                if abs(err) > bound_pct:
                    out.append(f"{at}: launch path STA {v['sta_s'] * 1e12:.2f} ps, deck {v['spice_s'] * 1e12:.2f} ps, "
                               f"{err:+.2f}% (bound {bound_pct:g}%)")
            if v["slack_s"] <= 0:
                out.append(f"{at}: slack {v['slack_s'] * 1e12:.2f} ps, not positive")
    return out


# the report

def report_lines(rows: list[dict]) -> list[str]:
    """A report's section on the flop path of each written library, both edges of Q."""
    out = ["## Flop path", "",
           f"rtl/flop_pipe.v places sdfrtp_1 as the launch flop, {STAGES} stages of inv_8 and sdfrtp_1 as the capture "
           "flop on one clock, the capture flop's D being the last stage's only load. It is mapped with the written "
           "library as a chain is, with no abc. sta/flop_path.tcl times it with SCE and SCD tied low and RESET_B high "
           f"by case analysis, a {PERIOD_S * 1e9:g} ns propagated clock at the inv_8 chain's rising slew, and the "
           "capture flop's Q loaded by the least load of its clock-to-Q tables. Both edges of Q are timed.", "",
           "Each configuration is gated on three figures:", "",
           f"- the clock-to-Q delay and the setup of the report against the written tables' bilinear values at the "
           f"path's own slews and load, within {BOUND_PS:g} ps,",
           f"- the launch path (the clock to the capture flop's D) against its write_path_spice deck, within "
           f"{BOUND_PCT:g}%,",
           "- a positive slack.", "",
           "The deck is timed on the clock's second edge. Its launch flop's D is moved between the first two edges, "
           "so the first edge sets Q, and the capture flop is placed as the last load. The deck's clock-to-Q is "
           "listed, not gated.", "",
           "| library | netlist | Q | clock slew ps | Q load fF | clock-to-Q ps | table ps | deck ps | D slew ps "
           "| setup ps | table ps | launch path ps | deck ps | error | slack ps |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    columns = [("clk_slew_s", 1e12, ".2f"), ("q_load_f", 1e15, ".3f"), ("clk_q_sta_s", 1e12, ".2f"),
               ("clk_q_table_s", 1e12, ".2f"), ("clk_q_spice_s", 1e12, ".2f"), ("d_slew_s", 1e12, ".2f"),
               ("setup_sta_s", 1e12, ".2f"), ("setup_table_s", 1e12, ".2f"), ("sta_s", 1e12, ".2f"),
               ("spice_s", 1e12, ".2f"), ("error_pct", 1, "+.2f"), ("slack_s", 1e12, ".1f")]
    for r in sorted(rows, key=lambda r: (str(r.get("library")), str(r.get("netlist")))):
        for edge in EDGES:
            e = (r.get("edges") or {}).get(edge) or {}
            cells = []
            for k, scale, form in columns:
                try:
                    cells.append(format(float(e[k]) * scale, form) + ("%" if k == "error_pct" else ""))
                except (KeyError, TypeError, ValueError):
                    cells.append("none")
            net = f"{r.get('netlist')}{', flop left out' if r.get('excluded') else ''}"
            out.append(f"| {r.get('library')} | {net} | {edge} | " + " | ".join(cells) + " |")
    return out


# the command

def last_build(libraries: list[str], netlists: list[str], corner: str = "tt") -> list:
    """The last build's written targets, their netlists as the build left them: nothing is
    written outside build/flop_path."""
    from .target import Target, build_dir, catalogue, exclusions
    kinds, left = catalogue([STAGE]), exclusions()
    out = []
    for l in libraries:
        for n in netlists:
            if STAGE in left.get(f"{l}-{n}", {}):
                raise PathError(f"{l}-{n}: {STAGE} is left out of the written library (signoff/exclude.toml)")
            hdr = header.read_header(l, corner)
            t = Target(l, n, corner, hdr, kinds)
            cell = kit.cell_name(l, STAGE)
            t.netlists[cell] = build_dir() / "netlists" / l / n / f"{cell}.sp"
            out.append(t)
            if FLOP in left.get(f"{l}-{n}", {}):
                t.flops = frozenset()
                out.append(Target(l, n, corner, hdr, {}, written=t, flops=frozenset({FLOP})))
    return out


def split_misses(rows: list[dict]) -> tuple[list[str], list[str]]:
    """(gated, listed): the misses of the written libraries' paths, and those of a path on an
    excluded build, which are the left-out flop's measured errors."""
    gated, listed = [], []
    for r in rows:
        (listed if isinstance(r, dict) and r.get("excluded") else gated).extend(misses([r]))
    return gated, listed


def main(argv=None) -> int:
    """python -m umber_ring.flop_path [--library L ...] [--netlist N ...] [-j J]: the flop path of
    each configuration of the last build, its rows in build/flop_path/rows.json."""
    from . import jobs, target
    ap = argparse.ArgumentParser(prog="umber_ring.flop_path")
    ap.add_argument("--library", nargs="+", default=list(kit.LIBRARIES))
    ap.add_argument("--netlist", nargs="+", default=list(target.NETLISTS))
    ap.add_argument("-j", type=int, default=1)
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    target.checkout()
    folder = target.build_dir() / "flop_path"
    try:
        rows = jobs.run_jobs(flop_path_jobs(last_build(a.library, a.netlist)), a.j, folder)
        p = folder / "rows.json"
        p.write_text(json.dumps({"run": target.run_name("umber_ring.flop_path"), "rows": rows}, indent=1))
    except (OSError, ValueError, UmberError) as e:
        print(f"umber_ring.flop_path: {e}", file=sys.stderr)
        return 1
    gated, listed = split_misses(rows)
    print("\n".join(report_lines(rows) + [""] + [f"MISS {m}" for m in gated] +
                    [f"listed (left out): {m}" for m in listed]))
    print(f"flop paths: {len(rows)} configuration(s), {len(gated)} miss(es); {p}")
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main())
