# Stacks: nand3_2's series chain reduced to a transistor pair

Made by `python -m umber_ring.stacks -j 8` at commit 2ca541b.

A comparison, not a gate: no bound here fails the build.

Modeling the operation of the transistor chain in CMOS gates, Section II, replaces the transistors of a discharging chain that work in the linear region by one of width 1/(1/W1 + ... + 1/Wn) (eqn. 1, read from the text around it, as the copy garbles the formula) and keeps the top transistor, the one at the output, which starts in saturation. Here the chain is read from each netlist: from Y through the NMOS devices to VGND, fingers on the same gate, body and pair of channel nodes merged (widths summed with their multipliers, junction areas and perimeters summed side by side), each node below Y reaching exactly one device further down and nothing else. The devices below the top one become one device of eqn. 1's width, l kept, on the input of the device next to the top one (the two cases drive B and C alike), its outer junctions those of the devices it replaces; elements on the removed node go with it. The PMOS side and everything else stay as they are.

- hd plain: Y → A (X6+X8, 1.3 µm) → B (X2+X4, 1.3 µm) → C (X0+X5, 1.3 µm) → VGND; the equivalent XEQ 0.65 µm on B's input.
- hd extracted: Y → A (X5+X11, 1.3 µm) → B (X6+X9, 1.3 µm) → C (X0+X2, 1.3 µm) → VGND; the equivalent XEQ 0.65 µm on B's input; 9 capacitor(s) of 0.364 fF on the removed node dropped.
- hdll plain: Y → A (XMN0, 1.3 µm) → B (XMN1, 1.3 µm) → C (XMN2, 1.3 µm) → VGND; the equivalent XEQ 0.65 µm on B's input.
- hdll extracted: Y → A (X2+X9, 1.3 µm) → B (X3+X6, 1.3 µm) → C (X0+X1, 1.3 µm) → VGND; the equivalent XEQ 0.65 µm on B's input; 9 capacitor(s) of 0.397 fF on the removed node dropped.

Each deck runs four copies of the cell side by side on one input source, each loaded by the A input of a full nand3_2 (B and C high): as drawn (full); with its NMOS fingers merged (fingers); reduced, the fingers merged first as the method asks (reduced); and reduced with the top device's fingers left as drawn (drawn). Two cases: together, A, B and C rising together; alone, A rising alone, B and C high. The input is the library's driver waveform at each index_1 slew of nand3_2's cell_fall table; time step 0.5 ps. Delay: input at its input_threshold_pct_rise to output at output_threshold_pct_fall; transition: between the fall slew thresholds, over slew_derate_from_library, as the library writes it. Waveform error: the largest difference between a variant's output and the full cell's, as a share of VDD, from the input's start until both have fallen past the lower slew threshold. t2: where the full cell's top finger leaves saturation (|vds| down to ngspice's vdsat of that finger); the input is slow if t2 comes before the input's end (τ), fast otherwise (the rule of Section III). The netlists are the ones the build characterised: the kit's, and Magic's re-extraction, whose chain the build's netgen match ties to the kit's (the chain itself is read from the extracted netlist).

The reference's own figures: an output-waveform error under 6% for chains of up to five transistors (Section II, Fig. 2), and in Table I delays of its analytical model of the pair within 2.5% of SPICE of the full chain. Its process is not on this machine; the figures are set beside, not reproduced.

## Largest differences

Per library, netlist and case, over the index slews: the delay difference from the full cell, and the waveform error, each at its slew (ns).

| library | netlist | case | reduced delay | reduced wave | drawn delay | drawn wave | fingers delay |
|---|---|---|---|---|---|---|---|
| hd | plain | together | -5.5% at 0.2823 | 8.37% at 0.02305 | -4.0% at 0.2823 | 7.61% at 0.02305 | -9.3% at 0.01 |
| hd | plain | alone | -18.6% at 1.5 | 5.32% at 1.5 | +9.0% at 0.01 | 5.75% at 0.01 | -28.9% at 1.5 |
| hd | extracted | together | -4.5% at 0.6507 | 5.57% at 0.05313 | -2.9% at 0.2823 | 4.89% at 0.02305 | -9.4% at 0.01 |
| hd | extracted | alone | -12.3% at 1.5 | 4.60% at 1.5 | +8.6% at 0.01 | 5.13% at 0.01 | -19.5% at 1.5 |
| hdll | plain | together | -4.8% at 0.2823 | 7.68% at 0.05313 | -3.4% at 0.2823 | 6.92% at 0.05313 | -9.9% at 0.01 |
| hdll | plain | alone | -8.7% at 1.5 | 4.60% at 1.5 | +9.6% at 0.01 | 5.99% at 0.01 | -14.2% at 1.5 |
| hdll | extracted | together | -4.5% at 1.5 | 5.30% at 0.1225 | -2.8% at 0.6507 | 4.61% at 0.05313 | -9.7% at 0.01 |
| hdll | extracted | alone | -9.4% at 1.5 | 4.41% at 1.5 | +9.2% at 0.01 | 5.42% at 0.01 | -15.6% at 1.5 |

## Where the reduction holds

Merging fingers is not neutral in this kit's model: one device of the summed width is fast by 6.5% to 28.9% at every slew against the drawn fingers, as the model's threshold shift and source and drain resistance depend on each device's width. The reduction as the method states it (reduced) carries that error; with the top device's fingers left as drawn (drawn) what remains is eqn. 1's own.

Inputs rising together: the reduced cell is fast by 2.3% to 5.5% at every slew, the drawn one fast by 0.4% to 4.0% at every slew. Waveform error: reduced 3.91% to 8.37% of VDD, drawn 2.25% to 7.61%; at the fastest slew (0.01 ns) the drawn cell's delay differs by -2.6% to -0.4%, at the slowest (1.5 ns) by -2.8% to -2.4%.

A rising alone, B and C on: the reduced cell is -18.6% to +6.6%, changing sign along the slews, the drawn one slow by 0.6% to 9.6% at every slew; at the fastest slew the drawn cell's delay differs by +8.6% to +9.6%, at the slowest by +0.6% to +1.1%. Waveform error: reduced 0.45% to 5.32%, drawn 0.25% to 5.99%. Read from these figures, not shown by a further run: eqn. 1 holds where the devices it merges stay at small drain voltage, which a slow input gives; with a fast input the lower devices take the top device's whole current at once, and one device across their summed drop conducts less than the two in series.

Fast and slow inputs by the rule of Section III (t2 against the input's end):

- hd plain, together: fast up to 0.02305 ns, slow from 0.05313 ns.
- hd plain, alone: fast up to 0.01 ns, slow from 0.02305 ns.
- hd extracted, together: fast up to 0.02305 ns, slow from 0.05313 ns.
- hd extracted, alone: fast up to 0.01 ns, slow from 0.02305 ns.
- hdll plain, together: fast up to 0.02305 ns, slow from 0.05313 ns.
- hdll plain, alone: fast up to 0.02305 ns, slow from 0.05313 ns.
- hdll extracted, together: fast up to 0.02305 ns, slow from 0.05313 ns.
- hdll extracted, alone: fast up to 0.02305 ns, slow from 0.05313 ns.

## hd plain, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 32.8 | 62.0 | fast | 47.90 | -4.3% | -2.6% | -9.3% | 34.11 | +0.2% | 7.99 | 7.27 | 9.78 |
| 0.02305 | 75.6 | 78.4 | fast | 53.19 | -5.0% | -3.4% | -8.2% | 34.76 | +0.5% | 8.37 | 7.61 | 9.36 |
| 0.05313 | 174.3 | 118.5 | slow | 66.01 | -5.2% | -3.8% | -7.1% | 38.97 | +0.7% | 7.78 | 7.21 | 9.12 |
| 0.1225 | 401.8 | 206.1 | slow | 90.09 | -5.4% | -4.0% | -6.7% | 48.70 | +2.1% | 7.47 | 6.37 | 9.11 |
| 0.2823 | 926.1 | 391.8 | slow | 129.38 | -5.5% | -4.0% | -6.8% | 70.43 | +3.5% | 6.87 | 5.67 | 9.30 |
| 0.6507 | 2134.8 | 785.9 | slow | 185.77 | -5.5% | -3.8% | -7.7% | 115.52 | +2.8% | 5.68 | 4.41 | 9.12 |
| 1.5 | 4920.9 | 1631.3 | slow | 260.04 | -4.8% | -2.8% | -9.2% | 199.90 | +0.5% | 4.03 | 2.55 | 9.07 |

## hd plain, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 32.8 | 45.5 | fast | 31.37 | +6.1% | +9.0% | -9.5% | 33.94 | +0.5% | 3.98 | 5.75 | 6.81 |
| 0.02305 | 75.6 | 61.8 | slow | 35.88 | +3.2% | +6.4% | -8.5% | 35.20 | +0.0% | 2.29 | 4.54 | 6.79 |
| 0.05313 | 174.3 | 99.0 | slow | 44.48 | +0.6% | +4.1% | -7.8% | 39.21 | -0.5% | 0.47 | 3.26 | 6.99 |
| 0.1225 | 401.8 | 178.6 | slow | 58.01 | -1.6% | +2.5% | -8.0% | 50.14 | -0.9% | 1.31 | 2.10 | 7.37 |
| 0.2823 | 926.1 | 346.1 | slow | 74.15 | -4.0% | +1.6% | -9.6% | 74.84 | -1.6% | 2.91 | 1.21 | 7.73 |
| 0.6507 | 2134.8 | 700.7 | slow | 84.50 | -7.6% | +1.1% | -13.7% | 122.66 | -2.2% | 3.76 | 0.58 | 7.36 |
| 1.5 | 4920.9 | 1461.0 | slow | 67.47 | -18.6% | +1.1% | -28.9% | 209.33 | -2.5% | 5.32 | 0.31 | 8.89 |

## hd extracted, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 32.4 | 77.0 | fast | 60.65 | -3.1% | -1.2% | -9.4% | 46.24 | +1.0% | 5.31 | 4.78 | 9.23 |
| 0.02305 | 74.6 | 93.3 | fast | 65.65 | -3.6% | -2.0% | -8.3% | 46.52 | +1.1% | 5.49 | 4.89 | 8.86 |
| 0.05313 | 171.9 | 134.3 | slow | 79.05 | -4.1% | -2.5% | -7.4% | 50.83 | +1.2% | 5.57 | 4.85 | 8.64 |
| 0.1225 | 396.2 | 225.2 | slow | 105.42 | -4.3% | -2.8% | -6.6% | 61.03 | +1.8% | 5.53 | 4.63 | 8.68 |
| 0.2823 | 913.4 | 419.0 | slow | 150.18 | -4.4% | -2.9% | -6.6% | 84.10 | +2.7% | 5.30 | 4.21 | 9.00 |
| 0.6507 | 2105.4 | 829.0 | slow | 217.78 | -4.5% | -2.9% | -7.2% | 131.71 | +2.5% | 4.72 | 3.45 | 9.31 |
| 1.5 | 4853.1 | 1705.5 | slow | 310.12 | -4.2% | -2.4% | -8.5% | 222.12 | +0.6% | 3.91 | 2.25 | 9.06 |

## hd extracted, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 32.4 | 57.2 | fast | 40.90 | +5.5% | +8.6% | -9.6% | 45.95 | +1.2% | 3.35 | 5.13 | 6.68 |
| 0.02305 | 74.6 | 73.7 | slow | 45.88 | +3.1% | +6.3% | -8.7% | 46.77 | +0.8% | 2.10 | 4.24 | 6.67 |
| 0.05313 | 171.9 | 112.4 | slow | 55.63 | +0.7% | +4.1% | -7.9% | 50.55 | -0.1% | 0.56 | 3.18 | 6.87 |
| 0.1225 | 396.2 | 195.9 | slow | 72.04 | -1.4% | +2.5% | -7.7% | 61.36 | -0.8% | 1.10 | 2.16 | 7.32 |
| 0.2823 | 913.4 | 371.5 | slow | 94.17 | -3.4% | +1.5% | -8.7% | 86.70 | -1.4% | 2.75 | 1.29 | 7.90 |
| 0.6507 | 2105.4 | 741.6 | slow | 114.39 | -6.2% | +0.9% | -11.5% | 137.42 | -2.0% | 3.92 | 0.62 | 7.92 |
| 1.5 | 4853.1 | 1534.6 | slow | 112.18 | -12.3% | +0.6% | -19.5% | 228.71 | -2.5% | 4.60 | 0.25 | 7.68 |

## hdll plain, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 25.1 | 67.1 | fast | 53.71 | -3.0% | -1.2% | -9.9% | 50.39 | +0.4% | 6.52 | 5.73 | 10.43 |
| 0.02305 | 57.9 | 78.5 | fast | 56.90 | -4.1% | -2.4% | -9.0% | 50.40 | +0.5% | 7.60 | 6.75 | 10.05 |
| 0.05313 | 133.6 | 108.6 | slow | 67.14 | -4.6% | -3.1% | -7.8% | 53.91 | +0.6% | 7.68 | 6.92 | 9.65 |
| 0.1225 | 307.8 | 177.4 | slow | 88.36 | -4.8% | -3.4% | -6.9% | 64.04 | +1.4% | 7.16 | 6.14 | 9.55 |
| 0.2823 | 709.6 | 324.5 | slow | 126.47 | -4.8% | -3.4% | -6.6% | 85.67 | +2.7% | 6.75 | 5.58 | 9.61 |
| 0.6507 | 1635.7 | 637.9 | slow | 187.60 | -4.7% | -3.2% | -7.0% | 134.72 | +2.9% | 5.76 | 4.54 | 9.65 |
| 1.5 | 3770.3 | 1309.8 | slow | 278.10 | -4.2% | -2.5% | -7.8% | 230.73 | +1.0% | 4.37 | 2.97 | 9.01 |

## hdll plain, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 25.1 | 48.3 | fast | 34.97 | +6.6% | +9.6% | -10.3% | 50.14 | +0.6% | 4.32 | 5.99 | 7.35 |
| 0.02305 | 57.9 | 60.1 | fast | 38.42 | +4.2% | +7.3% | -9.2% | 50.67 | +0.4% | 2.89 | 5.01 | 7.22 |
| 0.05313 | 133.6 | 88.8 | slow | 46.00 | +1.4% | +4.8% | -8.3% | 54.44 | -0.3% | 1.11 | 3.77 | 7.29 |
| 0.1225 | 307.8 | 151.6 | slow | 59.55 | -0.8% | +2.9% | -7.7% | 64.54 | -0.8% | 0.70 | 2.58 | 7.54 |
| 0.2823 | 709.6 | 285.2 | slow | 79.94 | -2.9% | +1.7% | -8.4% | 90.35 | -1.3% | 2.44 | 1.59 | 7.97 |
| 0.6507 | 1635.7 | 568.5 | slow | 103.58 | -5.1% | +1.1% | -10.2% | 142.82 | -2.2% | 3.62 | 0.79 | 7.72 |
| 1.5 | 3770.3 | 1173.7 | slow | 121.89 | -8.7% | +0.7% | -14.2% | 238.87 | -2.7% | 4.60 | 0.38 | 8.35 |

## hdll extracted, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 24.1 | 78.5 | fast | 63.89 | -2.3% | -0.4% | -9.7% | 64.08 | +1.1% | 4.87 | 4.37 | 9.59 |
| 0.02305 | 55.5 | 89.9 | fast | 66.72 | -2.9% | -1.2% | -8.9% | 64.06 | +1.1% | 5.09 | 4.54 | 9.20 |
| 0.05313 | 127.8 | 120.0 | slow | 76.54 | -3.5% | -1.9% | -7.8% | 66.92 | +1.2% | 5.25 | 4.61 | 8.85 |
| 0.1225 | 294.7 | 190.0 | slow | 97.68 | -3.9% | -2.4% | -6.9% | 76.39 | +1.6% | 5.30 | 4.50 | 8.75 |
| 0.2823 | 679.3 | 341.8 | slow | 136.04 | -4.1% | -2.7% | -6.5% | 99.69 | +2.2% | 5.25 | 4.22 | 8.95 |
| 0.6507 | 1565.7 | 663.1 | slow | 196.51 | -4.4% | -2.8% | -6.9% | 149.05 | +2.7% | 4.94 | 3.74 | 9.31 |
| 1.5 | 3609.1 | 1345.1 | slow | 281.08 | -4.5% | -2.8% | -8.0% | 245.75 | +1.8% | 4.45 | 2.93 | 9.45 |

## hdll extracted, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 24.1 | 56.7 | fast | 42.11 | +6.2% | +9.2% | -9.9% | 63.81 | +1.3% | 3.71 | 5.42 | 6.79 |
| 0.02305 | 55.5 | 68.9 | fast | 45.70 | +4.2% | +7.3% | -9.0% | 63.99 | +1.1% | 2.73 | 4.72 | 6.74 |
| 0.05313 | 127.8 | 98.4 | slow | 53.63 | +1.7% | +5.0% | -8.1% | 67.15 | +0.3% | 1.23 | 3.67 | 6.87 |
| 0.1225 | 294.7 | 163.3 | slow | 67.90 | -0.5% | +3.1% | -7.7% | 76.81 | -0.5% | 0.45 | 2.61 | 7.19 |
| 0.2823 | 679.3 | 301.5 | slow | 89.01 | -2.5% | +1.8% | -8.2% | 102.03 | -1.1% | 2.08 | 1.64 | 7.71 |
| 0.6507 | 1565.7 | 591.6 | slow | 111.97 | -4.9% | +1.1% | -10.1% | 156.09 | -1.7% | 3.56 | 0.89 | 8.08 |
| 1.5 | 3609.1 | 1207.9 | slow | 119.94 | -9.4% | +0.8% | -15.6% | 257.69 | -2.3% | 4.41 | 0.39 | 7.80 |

