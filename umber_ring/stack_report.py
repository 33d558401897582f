from __future__ import annotations

from pathlib import Path

from . import ROOT
from .parasitics import number
from .stack_deck import CASES, TMAX
from .stack_reduction import KIND, Reduction, StackError
from .target import run_name


def _pct(a: float, b: float) -> float:
    return 100 * (a / b - 1)


def largest(rows: list[dict], key) -> tuple[float, dict]:
    """The value of key(row) largest in size, with its row."""
    if not rows:
        raise StackError("no rows")
    best = max(rows, key=lambda r: abs(key(r)))
    return key(best), best


def chain_line(lib: str, net: str, red: Reduction) -> str:
    ch = " → ".join(f"{d.g} ({'+'.join(d.parts)}, {d.width:.4g} µm)" for d in red.chain)
    dropped = sum(number(l.split()[3]) for l in red.dropped if l[:1].lower() == "c") * 1e15
    tail = f"; {len(red.dropped)} capacitor(s) of {dropped:.3f} fF on the removed node dropped" if red.dropped else ""
    return (f"- {lib} {net}: Y → {ch} → VGND; the equivalent {red.equivalent.name} {red.equivalent.width:.4g} µm "
            f"on {red.equivalent.g}'s input{tail}.")


def report(results: list[tuple[tuple, list[dict]]], module: str = "umber_ring") -> str:
    out = ["# Stacks: nand3_2's series chain reduced to a transistor pair", "", f"Made by {run_name(module)}.", "",
           "A comparison, not a gate: no bound here fails the build.", "",
           "Modeling the operation of the transistor chain in CMOS gates, Section II, replaces the transistors of a "
           "discharging chain that work in the linear region by one of width 1/(1/W1 + ... + 1/Wn) (eqn. 1, read "
           "from the text around it, as the copy garbles the formula) and keeps the top transistor, the one at the "
           "output, which starts in saturation. Here the chain is read from each netlist: from Y through the NMOS "
           "devices to VGND, fingers on the same gate, body and pair of channel nodes merged (widths summed with "
           "their multipliers, junction areas and perimeters summed side by side), each node below Y reaching "
           "exactly one device further down and nothing else. The devices below the top one become one device "
           "of eqn. 1's width, l kept, on the input of the device next to the top one (the two cases drive B and "
           "C alike), its outer junctions those of the devices it replaces; elements on the removed node go with "
           "it. The PMOS side and everything else stay as they are.", ""]
    for (lib, net, case, red), _ in results:
        if case == "together":
            out.append(chain_line(lib, net, red))
    out += ["", "Each deck runs four copies of the cell side by side on one input source, each loaded by the A "
            "input of a full nand3_2 (B and C high): as drawn (full); with its NMOS fingers merged (fingers); "
            "reduced, the fingers merged first as the method asks (reduced); and reduced with the top device's "
            "fingers left as drawn (drawn). Two cases: "
            + "; ".join(f"{k}, {v}" for k, v in CASES.items()) + f". The input is the library's driver waveform at "
            f"each index_1 slew of nand3_2's cell_fall table; time step {TMAX * 1e12:g} ps. Delay: input at its "
            "input_threshold_pct_rise to output at output_threshold_pct_fall; transition: between the fall slew "
            "thresholds, over slew_derate_from_library, as the library writes it. Waveform error: the largest "
            "difference between a variant's output and the full cell's, as a share of VDD, from the input's "
            "start until both have fallen past the lower slew threshold. t2: where the full cell's top finger "
            "leaves saturation (|vds| down to ngspice's vdsat of that finger); the input is slow if t2 comes "
            "before the input's end (τ), fast otherwise (the rule of Section III). The netlists are the ones "
            "the build characterised: the kit's, and Magic's re-extraction, whose chain the build's netgen "
            "match ties to the kit's (the chain itself is read from the extracted netlist).", "",
            "The reference's own figures: an output-waveform error under 6% for chains of up to five "
            "transistors (Section II, Fig. 2), and in Table I delays of its analytical model of the pair within "
            "2.5% of SPICE of the full chain. Its process is not on this machine; the figures are set beside, "
            "not reproduced.", ""]
    out += summary(results) + [""] + prose(results) + [""]
    for (lib, net, case, _), rows in results:
        out += [f"## {lib} {net}, {CASES[case]}", "",
                "| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | "
                "reduced | wave reduced % | wave drawn % | wave fingers % |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            f = r["delay_full_s"]
            out.append(
                f"| {r['slew']:.4g} | {r['input_end_s'] * 1e12:.1f} | {r['t2_s'] * 1e12:.1f} | "
                f"{'slow' if r['t2_s'] < r['input_end_s'] else 'fast'} | {f * 1e12:.2f} | "
                + " | ".join(f"{_pct(r[f'delay_{v}_s'], f):+.1f}%" for v in ("reduced", "drawn", "fingers"))
                + f" | {r['transition_full_s'] * 1e12:.2f} | {_pct(r['transition_reduced_s'], r['transition_full_s']):+.1f}% | "
                + " | ".join(f"{r[f'wave_{v}_pct']:.2f}" for v in ("reduced", "drawn", "fingers")) + " |")
        out.append("")
    return "\n".join(out) + "\n"


def summary(results: list) -> list[str]:
    out = ["## Largest differences", "",
           "Per library, netlist and case, over the index slews: the delay difference from the full cell, and "
           "the waveform error, each at its slew (ns).", "",
           "| library | netlist | case | reduced delay | reduced wave | drawn delay | drawn wave | fingers delay |",
           "|---|---|---|---|---|---|---|---|"]
    for (lib, net, case, _), rows in results:
        cells = []
        for key in (lambda r: _pct(r["delay_reduced_s"], r["delay_full_s"]), lambda r: r["wave_reduced_pct"],
                    lambda r: _pct(r["delay_drawn_s"], r["delay_full_s"]), lambda r: r["wave_drawn_pct"],
                    lambda r: _pct(r["delay_fingers_s"], r["delay_full_s"])):
            v, r = largest(rows, key)
            cells.append(f"{v:+.1f}% at {r['slew']:.4g}" if len(cells) in (0, 2, 4) else f"{v:.2f}% at {r['slew']:.4g}")
        out.append(f"| {lib} | {net} | {case} | " + " | ".join(cells) + " |")
    return out


def _span(vals: list[float]) -> str:
    return f"{min(vals):+.1f}% to {max(vals):+.1f}%"


def _sense(vals: list[float]) -> str:
    size = sorted(abs(v) for v in vals)
    if max(vals) < 0:
        return f"fast by {size[0]:.1f}% to {size[-1]:.1f}% at every slew"
    if min(vals) > 0:
        return f"slow by {size[0]:.1f}% to {size[-1]:.1f}% at every slew"
    return f"{_span(vals)}, changing sign along the slews"


def divide(rows: list[dict]) -> str:
    """Where the input turns from fast to slow along the slews, by Section III's rule."""
    fast = [r["slew"] for r in rows if r["t2_s"] >= r["input_end_s"]]
    slow = [r["slew"] for r in rows if r["t2_s"] < r["input_end_s"]]
    if not slow:
        return "fast at every slew"
    if not fast:
        return "slow at every slew"
    if max(fast) < min(slow):
        return f"fast up to {max(fast):.4g} ns, slow from {min(slow):.4g} ns"
    return f"fast at {', '.join(f'{x:.4g}' for x in fast)} ns, slow at {', '.join(f'{x:.4g}' for x in slow)} ns (not one divide)"


def prose(results: list) -> list[str]:
    every = [r for _, rows in results for r in rows]
    tog = [r for (_, _, c, _), rows in results if c == "together" for r in rows]
    alone = [r for (_, _, c, _), rows in results if c == "alone" for r in rows]
    first, last = min(r["slew"] for r in every), max(r["slew"] for r in every)
    red = lambda r: _pct(r["delay_reduced_s"], r["delay_full_s"])
    drawn = lambda r: _pct(r["delay_drawn_s"], r["delay_full_s"])
    fing = lambda r: _pct(r["delay_fingers_s"], r["delay_full_s"])

    def at(rows, slew, key):
        return _span([key(r) for r in rows if r["slew"] == slew])

    def wave(rows, v):
        return f"{min(r[f'wave_{v}_pct'] for r in rows):.2f}% to {max(r[f'wave_{v}_pct'] for r in rows):.2f}%"

    out = ["## Where the reduction holds", "",
           f"Merging fingers is not neutral in this kit's model: one device of the summed width is "
           f"{_sense([fing(r) for r in every])} against the drawn fingers, as the model's threshold shift and "
           "source and drain resistance depend on each device's width. The reduction as the method states it "
           "(reduced) carries that error; with the top device's fingers left as drawn (drawn) what remains is "
           "eqn. 1's own.", "",
           f"Inputs rising together: the reduced cell is {_sense([red(r) for r in tog])}, the drawn one "
           f"{_sense([drawn(r) for r in tog])}. Waveform error: reduced {wave(tog, 'reduced')} of VDD, drawn "
           f"{wave(tog, 'drawn')}; at the fastest slew ({first:.4g} ns) the drawn cell's delay differs by "
           f"{at(tog, first, drawn)}, at the slowest ({last:.4g} ns) by {at(tog, last, drawn)}.", "",
           f"A rising alone, B and C on: the reduced cell is {_sense([red(r) for r in alone])}, the drawn one "
           f"{_sense([drawn(r) for r in alone])}; at the fastest slew the drawn cell's delay differs by "
           f"{at(alone, first, drawn)}, at the slowest by {at(alone, last, drawn)}. Waveform error: reduced "
           f"{wave(alone, 'reduced')}, drawn {wave(alone, 'drawn')}. Read from these figures, not shown by a "
           "further run: eqn. 1 holds where the devices it merges stay at small drain voltage, which a slow "
           "input gives; with a fast input the lower devices take the top device's whole current at once, and "
           "one device across their summed drop conducts less than the two in series.", "",
           "Fast and slow inputs by the rule of Section III (t2 against the input's end):", ""]
    out += [f"- {lib} {net}, {case}: {divide(rows)}." for (lib, net, case, _), rows in results]
    return out


def finish(keys: list, res: list, folder: Path, module: str = "umber_ring") -> Path | None:
    results = list(zip(keys, res))
    if not results:
        print(f"stacks: {KIND} not in this build's cells; not run")
        return None
    rep = folder / "reports" / "stacks.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(report(results, module))
    for (lib, net, case, _), rows in results:
        v, r = largest(rows, lambda r: _pct(r["delay_reduced_s"], r["delay_full_s"]))
        w, q = largest(rows, lambda r: r["wave_reduced_pct"])
        print(f"stacks {lib} {net} {case}: reduced delay {v:+.1f}% at {r['slew']:.4g}, waveform {w:.2f}% of VDD "
              f"at {q['slew']:.4g} (comparison only)")
    print(f"stacks: report {rep.relative_to(ROOT) if rep.is_relative_to(ROOT) else rep}")
    return rep
