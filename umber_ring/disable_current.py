from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import ROOT, UmberError
from . import cells, extract, header, kit, ngspice, nldm, sweep, target, tristate

SLEWS = (0.0494, 0.0512, 0.0531)   # ns, where hd's 0 to Z table with resistance was not smooth
STEPS = (1, 2, 4)                  # the step as built, half and a quarter of it


def side_target(library: str) -> target.Target:
    """The extracted target of einvp_2 with resistance, its netlist in build/side/rc so that the
    written build's netlists stay as they are."""
    side = target.build_dir() / "side" / "rc"
    kinds = {"einvp_2": cells.load()["einvp_2"]}
    cell = kit.cell_name(library, "einvp_2")
    (done,) = extract.extract(library, [cell], side, mode="rc")
    t = target.Target(library, "extracted", "tt", header.read_header(library, "tt"), kinds)
    t.netlists[cell] = done.netlist
    t.ports[cell] = kit.subckt_ports(done.netlist.read_text())
    t.grids[cell] = header.cell_grids(t.hdr.text, cell)
    return t


def crossings(t: np.ndarray, v: np.ndarray, level: float, after: float) -> int:
    """How often v crosses level after `after`, either way."""
    side = np.sign(v[t >= after] - level)
    side = side[side != 0]
    return int(np.sum(side[1:] != side[:-1]))


def built_step(hdr, slew: float) -> float:
    full = hdr.input_waveform(slew)[-1][0] * hdr.time_scale()
    return min(max(full / 50, sweep.TMAX_MIN), sweep.TMAX_MAX)


def run_point(folder: Path, sw: sweep.Sweep, hdr, slew: float, divide: int) -> dict:
    """One disable point at the step as built over divide, with the held source's current
    written out: the delay, the current's 10% crossings and its share of i0 at the edge's end."""
    step = built_step(hdr, slew) / divide
    low, high = sweep.TMAX_MIN, sweep.TMAX_MAX
    sweep.TMAX_MIN = sweep.TMAX_MAX = step
    try:
        text, expect = sweep.sweep_deck(sw, hdr, [(slew, 1.0)])
    finally:
        sweep.TMAX_MIN, sweep.TMAX_MAX = low, high
    wave = folder / f"{sw.name}.{slew:g}.{divide}.txt"
    text = text.replace("set num_threads=1", "set num_threads=1\nset wr_singlescale\nset wr_vecnames", 1)
    text = text.replace('echo "UR p0f_d = $&d"', f'echo "UR p0f_d = $&d"\nwrdata {wave} i(vhold) v(in)', 1)
    deck = folder / f"{sw.name}.{slew:g}.{divide}.sp"
    deck.write_text(text)
    delay = ngspice.run(deck, expect)["p0f_d"]
    d = ngspice.read_wrdata(wave, ["i(vhold)", "v(in)"])
    t, i = d["scale"], d["i(vhold)"]
    i0 = float(np.interp(sweep.T0, t, i))
    edge_end = sweep.T0 + hdr.input_waveform(slew)[-1][0] * hdr.time_scale()
    return {"slew": slew, "divide": divide, "step_ps": step * 1e12, "delay_ps": delay * 1e12,
            "crossings": crossings(t, i, tristate.CURRENT_SHARE * i0, sweep.T0), "tail": float(np.interp(edge_end - 1e-12, t, i)) / i0,
            "t": t, "i": i / i0, "t_in": float(t[np.argmax(d["v(in)"] < sw.vdd / 2)]), "edge_end": edge_end}


def plot(rows: list[dict], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.5))
    for r in rows:
        style = {1: "-", 2: "--", 4: ":"}[r["divide"]]
        for ax in axes:
            ax.plot((r["t"] - r["t_in"]) * 1e12, r["i"], style, lw=0.9,
                    label=f"{r['slew']:g} ns, step {r['step_ps']:.3f} ps")
    for ax in axes:
        ax.axhline(tristate.CURRENT_SHARE, color="black", lw=0.5)
        ax.set_xlabel("time from TE's input threshold (ps)")
        ax.set_ylabel("held source's current / its value before the edge")
    axes[0].set_xlim(-60, 150)
    axes[1].set_xlim(20, 60)
    axes[1].set_ylim(0, 0.3)
    axes[0].legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="umber_ring.disable_current")
    ap.add_argument("--library", default="hd")
    a = ap.parse_args(argv)
    try:
        t = side_target(a.library)
        (s,) = [s for s in nldm.make_sweeps(t, timing_types=("three_state_disable",)) if not s.state.out_high]
        folder = target.build_dir() / "side" / "rc" / "run"
        folder.mkdir(parents=True, exist_ok=True)
        sw = dataclasses.replace(s.sweep, name=s.sweep.name + ".rc")
        rows = [run_point(folder, sw, t.hdr, x, k) for x in SLEWS for k in STEPS]
        png = plot(rows, target.build_dir() / "reports" / f"disable_current_{a.library}.png")
    except UmberError as e:
        print(f"disable_current: {e}", file=sys.stderr)
        return 1
    print(f"# {a.library} einvp_2, 0 to Z disable with resistance\n\nMade by {target.run_name('umber_ring.disable_current')}; "
          f"netlist {t.netlists[sw.cell].relative_to(ROOT)}; picture {png.relative_to(ROOT)} (not committed).\n")
    print("| slew ns | step ps | delay ps | 10% crossings | current 1 ps before the edge's end, share of i0 |")
    print("|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['slew']:g} | {r['step_ps']:.3f} | {r['delay_ps']:.2f} | {r['crossings']} | {r['tail']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
