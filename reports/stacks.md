# Stacks: nand3_2's series chain reduced to a transistor pair

Made by `python -m umber_ring.stacks -j 4` at commit 9b044a8.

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
| hd | plain | together | -5.4% at 0.6507 | 8.86% at 0.02305 | -3.9% at 0.2823 | 8.14% at 0.02305 | -9.5% at 0.01 |
| hd | plain | alone | -21.2% at 1.5 | 5.53% at 1.5 | +10.1% at 0.01 | 6.27% at 0.01 | -32.7% at 1.5 |
| hd | extracted | together | -4.4% at 0.6507 | 5.96% at 0.05313 | -2.8% at 0.6507 | 5.14% at 0.02305 | -9.7% at 0.01 |
| hd | extracted | alone | -13.4% at 1.5 | 4.64% at 1.5 | +9.4% at 0.01 | 5.45% at 0.01 | -21.0% at 1.5 |
| hdll | plain | together | -4.6% at 0.6507 | 8.37% at 0.05313 | -3.2% at 0.2823 | 7.60% at 0.05313 | -10.1% at 0.01 |
| hdll | plain | alone | -9.2% at 1.5 | 4.86% at 0.01 | +10.4% at 0.01 | 6.37% at 0.01 | -14.9% at 1.5 |
| hdll | extracted | together | -4.5% at 1.5 | 5.60% at 0.05313 | -2.7% at 0.6507 | 4.93% at 0.05313 | -9.9% at 0.01 |
| hdll | extracted | alone | -10.1% at 1.5 | 4.46% at 1.5 | +9.8% at 0.01 | 5.64% at 0.01 | -16.5% at 1.5 |

## Where the reduction holds

Merging fingers is not neutral in this kit's model: one device of the summed width is fast by 5.7% to 32.7% at every slew against the drawn fingers, as the model's threshold shift and source and drain resistance depend on each device's width. The reduction as the method states it (reduced) carries that error; with the top device's fingers left as drawn (drawn) what remains is eqn. 1's own.

Inputs rising together: the reduced cell is fast by 2.3% to 5.4% at every slew, the drawn one fast by 0.4% to 3.9% at every slew. Waveform error: reduced 3.82% to 8.86% of VDD, drawn 2.14% to 8.14%; at the fastest slew (0.01 ns) the drawn cell's delay differs by -2.5% to -0.4%, at the slowest (1.5 ns) by -2.7% to -2.3%.

A rising alone, B and C on: the reduced cell is -21.2% to +7.6%, changing sign along the slews, the drawn one slow by 0.6% to 10.4% at every slew; at the fastest slew the drawn cell's delay differs by +9.4% to +10.4%, at the slowest by +0.6% to +1.2%. Waveform error: reduced 0.46% to 5.53%, drawn 0.23% to 6.37%. Read from these figures, not shown by a further run: eqn. 1 holds where the devices it merges stay at small drain voltage, which a slow input gives; with a fast input the lower devices take the top device's whole current at once, and one device across their summed drop conducts less than the two in series.

Fast and slow inputs by the rule of Section III (t2 against the input's end):

- hd plain, together: fast up to 0.05313 ns, slow from 0.1225 ns.
- hd plain, alone: fast up to 0.05313 ns, slow from 0.1225 ns.
- hd extracted, together: fast up to 0.1225 ns, slow from 0.2823 ns.
- hd extracted, alone: fast up to 0.05313 ns, slow from 0.1225 ns.
- hdll plain, together: fast up to 0.1225 ns, slow from 0.2823 ns.
- hdll plain, alone: fast up to 0.05313 ns, slow from 0.1225 ns.
- hdll extracted, together: fast up to 0.1225 ns, slow from 0.2823 ns.
- hdll extracted, alone: fast up to 0.05313 ns, slow from 0.1225 ns.

## hd plain, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 16.7 | 60.2 | fast | 46.24 | -4.3% | -2.5% | -9.5% | 34.11 | +0.3% | 7.95 | 7.27 | 9.71 |
| 0.02305 | 38.4 | 74.2 | fast | 49.35 | -4.9% | -3.3% | -8.5% | 34.08 | +0.2% | 8.86 | 8.14 | 9.28 |
| 0.05313 | 88.6 | 110.6 | fast | 60.68 | -4.9% | -3.6% | -6.7% | 34.02 | +0.0% | 8.09 | 7.50 | 9.00 |
| 0.1225 | 204.1 | 198.1 | slow | 88.46 | -5.0% | -3.7% | -6.0% | 43.10 | +3.9% | 7.61 | 6.44 | 8.98 |
| 0.2823 | 470.5 | 387.9 | slow | 131.09 | -5.4% | -3.9% | -6.6% | 69.54 | +3.9% | 6.85 | 5.63 | 9.26 |
| 0.6507 | 1084.6 | 782.0 | slow | 189.81 | -5.4% | -3.7% | -7.8% | 118.30 | +3.0% | 5.56 | 4.29 | 9.11 |
| 1.5 | 2500.0 | 1621.6 | slow | 265.17 | -4.7% | -2.7% | -9.4% | 208.18 | +0.3% | 3.97 | 2.39 | 9.30 |

## hd plain, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 16.7 | 44.3 | fast | 30.29 | +7.3% | +10.1% | -9.8% | 33.94 | +0.4% | 4.70 | 6.27 | 6.78 |
| 0.02305 | 38.4 | 58.5 | fast | 33.71 | +5.0% | +7.9% | -8.5% | 33.72 | +0.8% | 3.51 | 5.43 | 6.62 |
| 0.05313 | 88.6 | 92.9 | fast | 43.14 | +1.4% | +4.4% | -7.0% | 36.24 | +0.6% | 1.47 | 4.00 | 6.57 |
| 0.1225 | 204.1 | 175.6 | slow | 58.44 | -1.6% | +2.5% | -7.9% | 49.93 | -0.4% | 1.24 | 2.20 | 7.27 |
| 0.2823 | 470.5 | 343.7 | slow | 74.96 | -4.2% | +1.5% | -9.9% | 76.78 | -1.4% | 2.97 | 1.18 | 7.72 |
| 0.6507 | 1084.6 | 695.1 | slow | 83.83 | -8.1% | +1.1% | -14.4% | 127.64 | -2.2% | 3.83 | 0.55 | 7.36 |
| 1.5 | 2500.0 | 1441.8 | slow | 62.43 | -21.2% | +1.2% | -32.7% | 218.91 | -2.4% | 5.53 | 0.30 | 9.09 |

## hd extracted, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 16.7 | 75.0 | fast | 58.95 | -3.0% | -1.1% | -9.7% | 46.24 | +1.0% | 5.27 | 4.78 | 9.19 |
| 0.02305 | 38.4 | 88.6 | fast | 61.67 | -3.5% | -1.8% | -8.8% | 46.22 | +1.0% | 5.69 | 5.14 | 8.79 |
| 0.05313 | 88.6 | 124.3 | fast | 72.30 | -3.9% | -2.4% | -7.2% | 46.19 | +0.9% | 5.96 | 5.12 | 8.47 |
| 0.1225 | 204.1 | 211.3 | fast | 101.43 | -3.8% | -2.6% | -5.7% | 51.75 | +3.0% | 5.71 | 4.70 | 8.37 |
| 0.2823 | 470.5 | 408.4 | slow | 151.57 | -4.2% | -2.8% | -6.2% | 81.04 | +3.1% | 5.32 | 4.19 | 8.89 |
| 0.6507 | 1084.6 | 815.7 | slow | 223.16 | -4.4% | -2.8% | -7.2% | 134.07 | +2.6% | 4.70 | 3.37 | 9.31 |
| 1.5 | 2500.0 | 1675.3 | slow | 318.49 | -4.2% | -2.3% | -8.6% | 230.75 | +0.5% | 3.82 | 2.14 | 9.04 |

## hd extracted, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 16.7 | 55.9 | fast | 39.80 | +6.4% | +9.4% | -9.9% | 46.06 | +1.1% | 3.78 | 5.45 | 6.66 |
| 0.02305 | 38.4 | 70.3 | fast | 43.38 | +4.7% | +7.7% | -8.9% | 45.94 | +1.3% | 3.01 | 4.89 | 6.58 |
| 0.05313 | 88.6 | 104.5 | fast | 52.56 | +1.9% | +4.9% | -7.1% | 46.59 | +1.3% | 1.56 | 3.90 | 6.50 |
| 0.1225 | 204.1 | 188.2 | slow | 72.08 | -1.2% | +2.4% | -7.3% | 59.74 | +0.3% | 0.99 | 2.33 | 7.10 |
| 0.2823 | 470.5 | 364.6 | slow | 95.67 | -3.5% | +1.4% | -8.8% | 88.17 | -1.2% | 2.80 | 1.28 | 7.90 |
| 0.6507 | 1084.6 | 727.0 | slow | 115.31 | -6.5% | +0.9% | -11.9% | 142.81 | -2.0% | 3.99 | 0.58 | 7.91 |
| 1.5 | 2500.0 | 1496.0 | slow | 109.28 | -13.4% | +0.6% | -21.0% | 239.48 | -2.5% | 4.64 | 0.23 | 7.64 |

## hdll plain, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 12.5 | 65.6 | fast | 52.28 | -2.9% | -1.1% | -10.1% | 50.39 | +0.4% | 6.34 | 5.59 | 10.35 |
| 0.02305 | 28.8 | 75.3 | fast | 53.84 | -4.1% | -2.3% | -9.4% | 50.36 | +0.4% | 7.82 | 7.05 | 9.99 |
| 0.05313 | 66.4 | 101.3 | fast | 61.04 | -4.5% | -3.0% | -7.9% | 50.29 | +0.4% | 8.37 | 7.60 | 9.52 |
| 0.1225 | 153.1 | 166.6 | fast | 82.99 | -4.1% | -3.0% | -5.7% | 52.74 | +2.3% | 7.44 | 6.31 | 9.34 |
| 0.2823 | 352.9 | 318.1 | slow | 126.10 | -4.5% | -3.2% | -6.2% | 80.56 | +3.1% | 6.80 | 5.61 | 9.53 |
| 0.6507 | 813.4 | 635.4 | slow | 190.97 | -4.6% | -3.1% | -6.8% | 133.47 | +3.2% | 5.69 | 4.45 | 9.66 |
| 1.5 | 1875.0 | 1308.9 | slow | 286.24 | -4.0% | -2.4% | -7.7% | 234.76 | +1.0% | 4.25 | 2.81 | 8.99 |

## hdll plain, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 12.5 | 47.4 | fast | 34.10 | +7.6% | +10.4% | -10.5% | 50.19 | +0.5% | 4.86 | 6.37 | 7.33 |
| 0.02305 | 28.8 | 57.9 | fast | 36.41 | +5.8% | +8.8% | -9.5% | 50.14 | +0.5% | 3.94 | 5.72 | 7.14 |
| 0.05313 | 66.4 | 83.3 | fast | 43.05 | +3.0% | +6.0% | -7.7% | 50.07 | +1.0% | 2.39 | 4.69 | 6.95 |
| 0.1225 | 153.1 | 145.9 | slow | 59.00 | -0.5% | +3.0% | -7.2% | 61.40 | +0.4% | 0.61 | 2.94 | 7.31 |
| 0.2823 | 352.9 | 283.2 | slow | 80.94 | -2.9% | +1.7% | -8.3% | 90.37 | -1.0% | 2.42 | 1.62 | 7.96 |
| 0.6507 | 813.4 | 567.1 | slow | 105.32 | -5.3% | +1.0% | -10.4% | 146.89 | -1.9% | 3.67 | 0.77 | 7.69 |
| 1.5 | 1875.0 | 1169.3 | slow | 122.72 | -9.2% | +0.7% | -14.9% | 250.30 | -2.5% | 4.85 | 0.38 | 8.60 |

## hdll extracted, A, B and C rising together

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 12.5 | 77.1 | fast | 62.74 | -2.3% | -0.4% | -9.9% | 64.07 | +1.1% | 4.81 | 4.33 | 9.57 |
| 0.02305 | 28.8 | 86.4 | fast | 63.92 | -2.8% | -1.0% | -9.2% | 64.06 | +1.1% | 5.18 | 4.68 | 9.16 |
| 0.05313 | 66.4 | 111.8 | fast | 70.58 | -3.4% | -1.8% | -7.9% | 64.02 | +1.1% | 5.60 | 4.93 | 8.74 |
| 0.1225 | 153.1 | 175.8 | fast | 91.20 | -3.5% | -2.2% | -6.0% | 65.21 | +2.0% | 5.55 | 4.61 | 8.51 |
| 0.2823 | 352.9 | 327.1 | slow | 135.77 | -3.9% | -2.5% | -6.0% | 93.04 | +2.6% | 5.33 | 4.23 | 8.79 |
| 0.6507 | 813.4 | 645.7 | slow | 201.28 | -4.3% | -2.7% | -6.7% | 149.47 | +3.1% | 4.92 | 3.69 | 9.30 |
| 1.5 | 1875.0 | 1309.0 | slow | 289.24 | -4.5% | -2.7% | -8.1% | 255.96 | +1.7% | 4.40 | 2.83 | 9.44 |

## hdll extracted, A rising alone, B and C high

| slew ns | τ ps | t2 ps | input | full ps | reduced | drawn | fingers | full transition ps | reduced | wave reduced % | wave drawn % | wave fingers % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 12.5 | 55.6 | fast | 41.33 | +6.8% | +9.8% | -10.1% | 63.85 | +1.2% | 4.01 | 5.64 | 6.77 |
| 0.02305 | 28.8 | 66.4 | fast | 43.92 | +5.5% | +8.4% | -9.4% | 63.80 | +1.3% | 3.40 | 5.19 | 6.71 |
| 0.05313 | 66.4 | 91.8 | fast | 50.50 | +3.1% | +6.2% | -8.0% | 63.18 | +1.6% | 2.26 | 4.40 | 6.62 |
| 0.1225 | 153.1 | 152.5 | slow | 66.90 | -0.1% | +3.1% | -6.9% | 71.76 | +0.7% | 0.46 | 2.97 | 6.81 |
| 0.2823 | 352.9 | 292.4 | slow | 90.44 | -2.5% | +1.8% | -8.1% | 102.39 | -0.7% | 2.08 | 1.67 | 7.66 |
| 0.6507 | 813.4 | 574.7 | slow | 113.58 | -5.1% | +1.1% | -10.4% | 162.12 | -1.6% | 3.65 | 0.85 | 8.08 |
| 1.5 | 1875.0 | 1165.2 | slow | 118.38 | -10.1% | +0.7% | -16.5% | 270.11 | -2.3% | 4.46 | 0.36 | 7.75 |

