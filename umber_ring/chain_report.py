from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import ROOT
from . import chains, kit
from .target import run_name


def plot(results: list[dict], folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for edge in ("rise", "fall"):
        fig, ax = plt.subplots(figsize=(6, 4))
        for r in results:
            if r["fanout"] == 1:
                ax.plot(chains.NORMAL_TIMES, r["edges"][edge], lw=0.8, label=r["name"].split(".")[0] + " " + r["cell"].split("__")[1])
        ax.set_xlabel("time from mid-rail, in 20-80% slews")
        ax.set_ylabel("v / VDD")
        ax.set_title(f"characteristic {edge} edges, fan-out 1")
        ax.legend(fontsize=5, ncol=2)
        fig.tight_layout()
        p = folder / f"chain_edges_{edge}.png"
        fig.savefig(p, dpi=100)
        plt.close(fig)
        paths.append(p)
    return paths


def collect(targets: list, res: dict, caps: dict) -> tuple[list, list, list, list, list]:
    """(stage rows, eqn. 10 rows, tp, tg, every chain's result) over every chain."""
    rows, eq, tp, tg, results = [], [], [], [], []
    for t in targets:
        for kind in t.kinds:
            for fo in chains.FANOUTS:
                r = res[("chain", t.tag, kind, fo)]
                results.append(r)
                for head, stages in r["runs"].items():
                    for k in chains.MEASURED:
                        s = stages[str(k)]
                        tp.append(s["tp"])
                        tg.append(s["tg"])
                        rows.append((t.library, t.label, kind, fo, head, k, s))
                for e in chains.eqn10_rows(t, kind, r, caps[t.tag], res[("cout", t.tag, kind, 1)]):
                    eq.append((t.library, t.label, kind, fo, e))
    return rows, eq, tp, tg, results


def write_edges(targets: list, res: dict, folder: Path) -> None:
    """Each cell's characteristic edges and slews (fan-out 1) in folder/chains."""
    for t in targets:
        for kind in t.kinds:
            f = folder / "chains" / t.library / t.netlist / ("excluded" if t.excluded else "") / f"{kit.cell_name(t.library, kind)}.json"
            f.parent.mkdir(parents=True, exist_ok=True)
            one = res[("chain", t.tag, kind, 1)]
            f.write_text(json.dumps({"normal_times": chains.NORMAL_TIMES.tolist(), "edges": one["edges"],
                                     "slew_s": one["slew_s"], "c_out_f": res[("cout", t.tag, kind, 1)]}, indent=1))


def finish(targets: list, res: dict, caps: dict, folder: Path) -> tuple[dict, list[str]]:
    """The edges, the fit, eqn. 10 beside ngspice and folder/reports/chains.md. Returns the fit
    and the half-step misses."""
    half, misses = chains.step_check(res)
    rows, eq, tp, tg, results = collect(targets, res, caps)
    write_edges(targets, res, folder)
    line = chains.fit(tp, tg)
    pngs = plot(results, folder / "reports")
    rep = folder / "reports" / "chains.md"
    text = (intro(line, (half, misses)) + stage_table(rows) + eqn10_table(eq) + edges_table(targets, res, pngs))
    rep.write_text("\n".join(text) + "\n")
    print(f"chains: {len(results)} chains; tg = {line['slope']:.4f} tp {line['intercept'] * 1e12:+.3f} ps, largest "
          f"residual {line['largest_residual'] * 1e12:+.3f} ps; report {rep.relative_to(ROOT)}")
    return line, misses


# the report

def intro(line: dict, step: tuple[str, list[str]]) -> list[str]:
    return ["# Chains of identical stages", "", f"Made by {run_name()}.", "",
            f"Eleven stages of each cell, side inputs at the chain's ties, the head driven by the library's driver "
            f"waveform at the middle index_1 slew, the last stage loaded by a twelfth; fan-outs 1 and 3; time step "
            f"{chains.TMAX * 1e12:g} ps. A node leaves its rail at its last crossing of the rail offset by "
            f"{chains.RAIL_OFFSET * 1e3:g} mV into the swing. td is the stage's initial delay (tdf where its output "
            f"falls, tdr where it rises), tg = td(k) + td(k + 1) and tp the time between like edges of nodes k - 1 "
            f"and k + 1 at VDD/2. Every chain passed the DC check (eleven inversions) and the convergence check "
            f"(pair delays of stages 5 and 7 within {chains.CONVERGE_PCT}%).", "",
            f"The chain {step[0]} was run again at half the step: "
            + ("every td, tg and tp within " if not step[1] else "MISSES past ")
            + f"{chains.STEP_PCT}% or {chains.STEP_PS} ps" + ("." if not step[1] else ": " + "; ".join(step[1])), "",
            "## tg against tp", "",
            f"Least squares over {line['points']} points (every chain, both head edges, stages 5 to 8): "
            f"tg = {line['slope']:.5f} tp {line['intercept'] * 1e12:+.4f} ps, r = {line['r']:.6f}, largest residual "
            f"{line['largest_residual'] * 1e12:+.4f} ps. Initial delays due to capacitive feedthrough in CMOS inverter "
            "chains, Section 4, states that the gate initial delay tg equals the propagation delay tp (slope 1, "
            "intercept 0). The section gives the reason too: once a chain has settled, nodes k - 1 and k + 1 carry "
            "the same waveform shifted in time, so tg and tp span one interval. The fit therefore measures how "
            "far stages 5 to 8 are from that settled state, which the convergence check also bounds, and says "
            "nothing about the devices.", ""]


def stage_table(rows: list) -> list[str]:
    out = ["## Stages 5 to 8", "",
           "| library | netlist | cell | fan-out | head | stage | output | td ps | tg ps | tp ps | past the rail mV | at ps | slew ps |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for lib, net, kind, fo, head, k, s in rows:
        out.append(f"| {lib} | {net} | {kind} | {fo} | {head} | {k} | {'rise' if s['rising'] else 'fall'} | "
                   f"{s['td'] * 1e12:.2f} | {s['tg'] * 1e12:.2f} | {s['tp'] * 1e12:.2f} | {s['peak_v'] * 1e3:.1f} | "
                   f"{s['peak_t'] * 1e12:.1f} | {s['slew'] * 1e12:.2f} |")
    return out


def eqn10_table(eq: list) -> list[str]:
    out = ["", "## Overshoot against eqn. 10", "",
           "ngspice's overshoot above VDD of a falling stage output (and undershoot below 0 of a rising one), the "
           "mean over stages 5 to 8, beside the capacitive divider of eqn. 10, VDD C_M / (C_M + C_out + C_L), with "
           "C_M the chain pin's clamp-held Miller part of the input's edge, C_out the output node's own capacitance "
           "from a small-signal AC run with the inputs static, and C_L the fan-out times the chain pin's clamp-held "
           "capacitance of the output's edge. A comparison, not a gate. Note that the clamp-held Miller part "
           "counts the charge only as far as the output moves within the input's own edge, so on a chain's faster "
           "edge, where the output has barely left its rail when the input arrives, C_M and eqn. 10's figure "
           "nearly vanish while ngspice's peak does not.", "",
           "| library | netlist | cell | fan-out | output | ngspice mV | eqn. 10 mV | ratio | C_M fF | C_out fF | C_L fF |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for lib, net, kind, fo, e in eq:
        out.append(f"| {lib} | {net} | {kind} | {fo} | {e['edge']} | {e['ngspice_v'] * 1e3:.1f} | {e['eqn10_v'] * 1e3:.1f} | "
                   f"{e['eqn10_v'] / e['ngspice_v']:.2f} | {e['c_m'] / 1e-15:.3f} | {e['c_out'] / 1e-15:.3f} | {e['c_l'] / 1e-15:.3f} |")
    return out


def edges_table(targets: list, res: dict, pngs: list[Path]) -> list[str]:
    out = ["", "## Characteristic slews and edges", "",
           "The 20-80% slew of stages 5 to 8 over the library's slew derate, fan-out 1, and the normalised edge "
           f"(v / VDD at {', '.join(f'{x:g}' for x in (-1, -0.5, 0, 0.5, 1))} slews from mid-rail). The whole edges are "
           "in build/chains/LIBRARY/NETLIST/CELL.json; pictures: " + ", ".join(str(p.relative_to(ROOT)) for p in pngs)
           + " (not committed).", "",
           "| library | netlist | cell | rise slew ps | fall slew ps | rising edge | falling edge |", "|---|---|---|---|---|---|---|"]
    picks = [int(np.argmin(np.abs(chains.NORMAL_TIMES - x))) for x in (-1, -0.5, 0, 0.5, 1)]
    for t in targets:
        for kind in t.kinds:
            r = res[("chain", t.tag, kind, 1)]
            sl = {e: r["slew_s"][e] / t.hdr.time_scale() * 1e3 for e in ("rise", "fall")}
            ed = {e: " ".join(f"{r['edges'][e][i]:.3f}" for i in picks) for e in ("rise", "fall")}
            out.append(f"| {t.library} | {t.label} | {kind} | {sl['rise']:.2f} | {sl['fall']:.2f} | {ed['rise']} | {ed['fall']} |")
    return out
