from __future__ import annotations

import re
from pathlib import Path

from . import ngspice
from .path_map import PathError, PathJob, map_chain
from .path_sta import EDGES, parse_checks, parse_dcalc, path_group, run_sta

STEP = 2e-12             # s, the path deck's time step: 1 ps gives the same delay to 0.01 ps (seen)


# the path deck

def measure_lines(in_node: str, out_node: str, in_rising: bool, out_rising: bool, v_in: float, v_out: float,
                  name: str = "path") -> list[str]:
    """The project's measure of a path delay: the input's threshold crossing to the output's."""
    return [f"meas tran {name} trig v({in_node}) val={v_in:.6g} {'rise' if in_rising else 'fall'}=1 "
            f"targ v({out_node}) val={v_out:.6g} {'rise' if out_rising else 'fall'}=1",
            f'echo "UR {name} = ${"&"}{name}"']


def load_node(job: PathJob) -> str:
    """The last load's input, stage N + 1's chain pin."""
    return f"s\\[{job.n + 1}\\].st/{job.pin}"


def nodes_of(text: str) -> dict[str, int]:
    """{node: element lines it is on} of a deck's X, R, C and V lines (the last word of an X line
    is its subckt, of the others the value)."""
    count: dict[str, int] = {}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0].lower() not in "xrcv" or tok[0].startswith("."):
            continue
        nodes = tok[1:-1] if tok[0][0].lower() == "x" else tok[1:3]
        for n in nodes:
            count[n] = count.get(n, 0) + 1
    return count


R_LEAST = 1e-2     # Ohm


def pwl_end(text: str) -> float | None:
    """The last time point of the input source's PWL (v1 on node in), or None without one."""
    m = re.search(r"^v1 in 0 pwl\(\s*\n((?:\+.*\n)+?)\+\)", text, re.M | re.I)
    if not m:
        return None
    try:
        return max(float(l[1:].split()[0]) for l in m.group(1).splitlines() if l[1:].split())
    except ValueError:
        raise PathError("the path deck's input PWL is garbled") from None


def raise_resistors(text: str) -> str:
    """write_path_spice joins a net without parasitics by 0.1 mOhm resistors, at which ngspice's
    operating point fails here (hd nand3_2, 11 stages, fan-out 3: gmin and source stepping fail,
    then the time step runs out; at 1 mOhm gmin stepping still fails on hd extracted inv_8 at
    fan-out 3). They are raised to R_LEAST, 10 mOhm, which moves that inv_8 path by 0.03 ps
    against 1 mOhm and 0.12 ps against 1 Ohm (seen)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Rr" and len(tok) == 4:
            try:
                if float(tok[3]) < R_LEAST:
                    line = " ".join(tok[:3] + [f"{R_LEAST:.3e}"])
            except ValueError:
                raise PathError(f"the path deck's resistor value is garbled: {line}") from None
        out.append(line)
    return "\n".join(out) + "\n"


def path_deck(text: str, out_node: str, in_rising: bool, out_rising: bool, v_in: float, v_out: float,
              temp: float, load: str | None = None) -> str:
    """write_path_spice's deck run by the project: its .print dropped, the corner's temperature
    set, its .tran at STEP on KLU, only the input and the path's end saved, and the path delay measured.
    write_path_spice leaves the last load's input (load) off the end net, as seen with OpenSTA
    3.1.0: where that node is on its own instance alone, it joins the end net by the 0.1 mOhm the
    deck gives every other load (raised to R_LEAST, as all of them are)."""
    lines, tran = [], None
    text = raise_resistors(text)
    if load is not None and nodes_of(text).get(load, 0) == 1:
        text = text.replace("\n.ends\n\n.end", f"\nR_umber_load out {load} {R_LEAST:.3e}\n.ends\n\n.end")
        if nodes_of(text).get(load, 0) != 2:
            raise PathError(f"the path deck's last load {load} could not be joined to its net")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".print"):
            continue
        if low.startswith(".tran"):
            tok = line.split()
            if len(tok) < 3:
                raise PathError(f"the path deck's .tran line is garbled: {line}")
            tran = float(tok[2])
            continue
        if low == ".end":
            continue
        lines.append(line)
    if tran is None:
        raise PathError("the path deck has no .tran line")
    # the input's PWL ends a step or two before the .tran stop, where ngspice's step runs out on
    # the last stage's supply (seen: hd extracted mux2i_1, fan-out 3): the run ends at the PWL's end
    last = pwl_end(text)
    if last is not None and 0 <= tran - last < 5 * STEP:
        tran = last
    if f"{out_node} " not in text and not text.rstrip().endswith(out_node):
        raise PathError(f"the path deck has no node {out_node}")
    # KLU, as the rings run: 23% less time on hd extracted einvp_2's fan-out-3 path, the same delay to six digits
    lines += [f".temp {temp:g}", ".option seed=1", ".control", "set num_threads=1", "option noinit klu",
              f"save v(in) v({out_node})", f"tran {STEP:.3e} {tran:.4e} 0 {STEP:.3e}"]
    lines += measure_lines("in", out_node, in_rising, out_rising, v_in, v_out)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# a path, whole

def run_path(folder: Path, job: PathJob, v_in: float, v_out: float, temp: float) -> dict:
    """The chain mapped and timed with its library and the shipped one, and each input edge's path
    deck run: STA's and ngspice's path delays (s), report_dcalc's stages and the mapped area."""
    folder = Path(folder)
    _, area = map_chain(folder, job)
    text = run_sta(folder, job, job.lib, "written", spice=True)
    checks = parse_checks(text, f"{job.name} (written)")
    dcalc = parse_dcalc(text, f"{job.name} (written)")
    group = path_group(dcalc, checks, job.output)
    shipped = parse_checks(run_sta(folder, job, job.kit_lib, "shipped", spice=False), f"{job.name} (shipped)")
    edges = {}
    for edge in EDGES:
        rising = edge == "rise"
        out_rising = rising if job.n % 2 == 0 else not rising
        src = folder / f"{job.name}.path.{edge}_1.sp"
        if not src.is_file():
            raise PathError(f"{job.name}: write_path_spice wrote no deck for the {edge} input")
        deck = folder / f"{job.name}.{edge}.sp"
        deck.write_text(path_deck(src.read_text(), "out", rising, out_rising, v_in, v_out, temp, load_node(job)))
        spice = ngspice.run(deck, ["path"])["path"]
        sta = checks[edge]["arrival"] * job.time_scale
        edges[edge] = {"sta_s": sta, "spice_s": spice, "error_pct": 100 * (sta / spice - 1),
                       "shipped_s": shipped[edge]["arrival"] * job.time_scale,
                       "shipped_error_pct": 100 * (shipped[edge]["arrival"] * job.time_scale / spice - 1)}
    import resource
    rss = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024    # MB, the largest child so far
    return {"name": job.name, "library": job.library, "netlist": job.netlist, "excluded": job.excluded,
            "worker_children_max_mb": rss,
            "cell": job.kind, "n": job.n, "fanout": job.fanout, "area": area, "edges": edges,
            "dcalc": [d for d in dcalc if d["group"] == group], "pins": checks, "slews": job.slews}
