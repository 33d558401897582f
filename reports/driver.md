# The driver waveform: ramp against the chain's own edge

Made by `python -m umber_ring.driver_report` from these builds and their signoff runs:

- ramp: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt --driver ramp -j 6` at commit ef8c2b6 with one change to signoff/exclude.toml (below), 996 s on 6 workers beside another build (make driver-other)
- chain: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit ef8c2b6, 879 s on 8 workers beside the ramp build for part of its run (make lib, the written driver); its signoff runs are `make signoff` at 00c8ca0 on that build

The ramp build's copy of signoff/exclude.toml also left out hd-extracted einvp_2's three_state_disable: on the ramp its 0 to Z table does not refine (cell_rise past 5% or 2 ps between points at the insertion cap, +2.13 ps on 42.43 ps), and characterise stops on that otherwise. make driver-other then stopped on the ramp's own ring and path misses (15 rings and 10 paths at N = 11, the chains below show why), so the four `signoff run signoff/driver/CONFIG.toml` runs and `python -m umber_ring.histograms check` of its recipe were run on their own after it. With the disable left out, signoff names einvp_2's enable items TE-Z where the written build's are TE-Z~pos, so the eight 'tool:' rows of hd-extracted's TE items (signoff's bare-index load, signoff/pending) do not cover them: that is why hd-extracted on the ramp is FAIL below. Its A-Z items stood open under their 'tool:' rows. In both extracted libraries xor2_1's A and B take the kit's ramp in the written build too (cells.toml `kit_driver`), so its ramp and chain columns below agree.

## The choice

Written: chain. By the rule (every chain within 10%, signoff's arcs and every cell's own median; else fewer cells left out, then the smaller largest chain error) the figures choose chain: nothing misses under it.

- ramp: largest chain error -18.57%; misses: hd-extracted einvp_2, hd-extracted inv_8, hd-extracted nand3_2, hd-plain einvp_2, hd-plain inv_8, hd-plain nand3_2, hdll-extracted inv_8, hdll-extracted nand3_2, hdll-plain einvp_2, hdll-plain inv_8, hdll-plain nand3_2
- chain: largest chain error +6.03%; misses: none

No chain, written or left out, lies outside the bound under the written driver's library-wide shape, so no cell was built on its own chain's edge in a side run.

Left out of the written libraries (signoff/exclude.toml), each with its measured error; the figures above count only the cells each library holds:

- hdll-extracted einvp_2: kit median 10.34% on the chain-shaped driver (make lib and make signoff-excluded at 2ca541b), bound 10% (every table 8.3 to 11.8%, all fast); the kit's ramp on every pin 7.63% but its fan-out-3 ring -10.38% and path -9.81%; the kit's ramp on TE alone 10.26%; reports/left-out.md

## The chain-shaped driver

One shape per library and netlist: the edges of stages 5 and 6 of the fan-out-of-one chain of every catalogue cell, those left out of the library included (the stages whose edges reach the far rail before a chain's run ends), each normalised to its own slew thresholds about its 50% crossing, 0 and 1 taken where it crosses 1% and 99% of the swing; per cell the mean of its rising edges and of its mirrored falling edges; the shape, the median of these twelve level by level, so that no one cell's edge sets it and each level stays ordered in time. One shape serves both edges, the falling input its mirror; the median of the rising edges alone and of the falling edges alone are set beside as the measure of that fold. A dip below the starting rail before an edge (the feedthrough of the stage's own input) is clipped at the rail.

| level | hd-plain | hdll-plain | hd-extracted | hdll-extracted |
|---|---|---|---|---|
| 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| 0.02 | 0.022 | 0.025 | 0.023 | 0.026 |
| 0.05 | 0.089 | 0.092 | 0.090 | 0.099 |
| 0.1 | 0.190 | 0.191 | 0.197 | 0.206 |
| 0.15 | 0.279 | 0.281 | 0.292 | 0.301 |
| 0.2 | 0.366 | 0.363 | 0.381 | 0.389 |
| 0.25 | 0.449 | 0.446 | 0.465 | 0.476 |
| 0.3 | 0.532 | 0.529 | 0.545 | 0.559 |
| 0.35 | 0.613 | 0.608 | 0.627 | 0.641 |
| 0.4 | 0.692 | 0.688 | 0.707 | 0.721 |
| 0.45 | 0.770 | 0.766 | 0.785 | 0.799 |
| 0.5 | 0.846 | 0.842 | 0.862 | 0.876 |
| 0.55 | 0.926 | 0.918 | 0.940 | 0.953 |
| 0.6 | 1.003 | 0.998 | 1.018 | 1.030 |
| 0.65 | 1.083 | 1.081 | 1.098 | 1.109 |
| 0.7 | 1.171 | 1.168 | 1.182 | 1.193 |
| 0.75 | 1.259 | 1.260 | 1.274 | 1.286 |
| 0.8 | 1.366 | 1.363 | 1.381 | 1.389 |
| 0.85 | 1.501 | 1.495 | 1.516 | 1.523 |
| 0.9 | 1.695 | 1.700 | 1.706 | 1.710 |
| 0.95 | 2.025 | 2.058 | 2.059 | 2.045 |
| 0.98 | 2.539 | 2.516 | 2.623 | 2.602 |
| 1 | 3.281 | 3.351 | 3.235 | 3.208 |

Times in units of the slew-threshold time (index_1 × slew_derate_from_library in the written table), from where the edge leaves its rail.

| configuration | 0 to 1 (slews) | rise-only against fall-only, largest | dip clipped (share of swing) |
|---|---|---|---|
| hd-plain | 3.281 | 0.382 slews at level 1 | 0.106 |
| hdll-plain | 3.351 | 0.381 slews at level 1 | 0.115 |
| hd-extracted | 3.235 | 0.296 slews at level 0.98 | 0.089 |
| hdll-extracted | 3.208 | 0.276 slews at level 0.98 | 0.092 |

## Chains against the tables' fixed point

Per chain, the stage-pair delay that the written tables predict at their fixed point (the tied state's timing groups, the next stage's rise or fall capacitance times the fan-out as the load, C_Z added for einvp_2) against the chain's tp (the mean over stages 5 to 8 and both head edges), and the fixed point's slews (rise / fall) beside the chain's own.

| library | netlist | cell | fan-out | tp ps | ramp ps | ramp error | chain ps | chain error | chain's slews ps | ramp slews ps | chain-driver slews ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | plain | einvp_2 | 1 | 98.10 | 95.63 | -2.52% | 103.33 | +5.33% | 63.8 / 25.8 | 59.6 / 22.5 | 62.4 / 24.6 |
| hd | plain | einvp_2 | 3 | 238.20 | 213.16 | -10.51% | 234.22 | -1.67% | 164.3 / 69.8 | 143.6 / 57.1 | 153.1 / 63.4 |
| hd | plain | inv_8 | 1 | 52.96 | 49.55 | -6.42% | 55.73 | +5.25% | 27.9 / 14.3 | 26.0 / 11.3 | 28.2 / 13.8 |
| hd | plain | inv_8 | 3 | 127.91 | 111.96 | -12.47% | 127.93 | +0.02% | 77.3 / 39.6 | 66.0 / 30.7 | 73.4 / 36.9 |
| hd | plain | mux2i_1 | 1 | 135.39 | 130.27 | -3.79% | 140.58 | +3.83% | 98.8 / 41.8 | 93.9 / 34.7 | 97.8 / 38.1 |
| hd | plain | mux2i_1 | 3 | 268.69 | 247.72 | -7.80% | 272.20 | +1.31% | 198.6 / 88.8 | 176.0 / 69.1 | 186.4 / 77.6 |
| hd | plain | nand3_2 | 1 | 90.17 | 78.41 | -13.03% | 94.06 | +4.32% | 35.2 / 35.5 | 29.1 / 31.7 | 36.5 / 36.9 |
| hd | plain | nand3_2 | 3 | 194.71 | 159.87 | -17.89% | 197.84 | +1.61% | 91.9 / 86.6 | 65.1 / 68.7 | 84.7 / 83.3 |
| hd | plain | o22ai_1 | 1 | 178.51 | 177.67 | -0.47% | 183.78 | +2.95% | 95.9 / 32.6 | 95.1 / 30.8 | 96.4 / 33.5 |
| hd | plain | o22ai_1 | 3 | 295.69 | 288.13 | -2.56% | 300.25 | +1.54% | 188.4 / 66.3 | 176.1 / 59.8 | 180.5 / 64.4 |
| hd | plain | xor2_1 | 1 | 211.75 | 207.40 | -2.05% | 215.04 | +1.55% | 117.4 / 48.9 | 114.6 / 45.7 | 116.5 / 48.6 |
| hd | plain | xor2_1 | 3 | 447.32 | 428.66 | -4.17% | 445.37 | -0.44% | 285.2 / 121.5 | 270.3 / 110.2 | 276.5 / 116.8 |
| hdll | plain | einvp_2 | 1 | 109.18 | 104.69 | -4.11% | 114.34 | +4.72% | 91.3 / 38.1 | 84.5 / 31.9 | 88.9 / 35.7 |
| hdll | plain | einvp_2 | 3 | 265.59 | 235.38 | -11.38% | 261.86 | -1.40% | 234.8 / 102.8 | 203.2 / 82.3 | 218.2 / 93.7 |
| hdll | plain | inv_8 | 1 | 57.64 | 52.73 | -8.51% | 60.48 | +4.92% | 38.3 / 20.9 | 35.3 / 16.0 | 38.5 / 20.1 |
| hdll | plain | inv_8 | 3 | 139.47 | 119.92 | -14.02% | 140.60 | +0.81% | 106.0 / 57.7 | 89.4 / 43.4 | 100.4 / 54.4 |
| hdll | plain | mux2i_1 | 1 | 152.88 | 143.76 | -5.97% | 157.87 | +3.27% | 141.0 / 63.1 | 134.0 / 50.0 | 140.8 / 56.9 |
| hdll | plain | mux2i_1 | 3 | 301.83 | 272.72 | -9.65% | 305.10 | +1.08% | 284.4 / 131.7 | 248.5 / 99.8 | 266.8 / 115.7 |
| hdll | plain | nand3_2 | 1 | 98.74 | 85.55 | -13.35% | 103.63 | +4.96% | 48.6 / 52.0 | 39.2 / 46.6 | 49.8 / 54.5 |
| hdll | plain | nand3_2 | 3 | 216.01 | 175.89 | -18.57% | 221.47 | +2.53% | 126.2 / 129.5 | 89.0 / 101.9 | 117.1 / 125.4 |
| hdll | plain | o22ai_1 | 1 | 190.30 | 187.73 | -1.35% | 196.05 | +3.02% | 130.5 / 47.8 | 128.3 / 43.0 | 130.7 / 48.3 |
| hdll | plain | o22ai_1 | 3 | 320.79 | 309.17 | -3.62% | 325.31 | +1.41% | 260.8 / 97.5 | 242.1 / 85.4 | 250.2 / 94.8 |
| hdll | plain | xor2_1 | 1 | 232.45 | 226.58 | -2.53% | 236.38 | +1.69% | 164.4 / 74.3 | 159.7 / 67.8 | 162.9 / 73.5 |
| hdll | plain | xor2_1 | 3 | 495.60 | 472.05 | -4.75% | 493.47 | -0.43% | 403.9 / 184.2 | 380.8 / 165.2 | 391.4 / 178.1 |
| hd | extracted | einvp_2 | 1 | 139.54 | 132.10 | -5.33% | 144.81 | +3.78% | 89.6 / 41.7 | 83.6 / 35.8 | 88.8 / 39.5 |
| hd | extracted | einvp_2 | 3 | 324.66 | 288.19 | -11.23% | 322.12 | -0.78% | 220.6 / 105.0 | 190.9 / 84.9 | 207.0 / 95.6 |
| hd | extracted | inv_8 | 1 | 68.17 | 64.20 | -5.82% | 72.28 | +6.03% | 36.5 / 19.0 | 34.3 / 15.2 | 37.2 / 18.5 |
| hd | extracted | inv_8 | 3 | 154.41 | 136.08 | -11.88% | 157.42 | +1.95% | 96.0 / 49.1 | 80.6 / 37.5 | 89.8 / 45.6 |
| hd | extracted | mux2i_1 | 1 | 174.07 | 167.49 | -3.78% | 180.51 | +3.70% | 129.0 / 56.8 | 123.9 / 47.4 | 128.8 / 51.7 |
| hd | extracted | mux2i_1 | 3 | 331.62 | 309.58 | -6.65% | 337.59 | +1.80% | 247.0 / 112.5 | 222.1 / 89.7 | 235.1 / 99.5 |
| hd | extracted | nand3_2 | 1 | 122.65 | 107.27 | -12.54% | 127.44 | +3.91% | 49.7 / 49.3 | 41.8 / 44.5 | 51.7 / 51.4 |
| hd | extracted | nand3_2 | 3 | 240.89 | 201.12 | -16.51% | 247.41 | +2.71% | 109.8 / 105.9 | 83.3 / 86.6 | 107.6 / 105.1 |
| hd | extracted | o22ai_1 | 1 | 247.88 | 247.73 | -0.06% | 254.83 | +2.80% | 137.4 / 45.2 | 136.6 / 43.3 | 138.1 / 46.7 |
| hd | extracted | o22ai_1 | 3 | 386.38 | 380.34 | -1.57% | 392.60 | +1.61% | 246.3 / 85.0 | 233.7 / 78.1 | 238.6 / 83.8 |
| hd | extracted | xor2_1 | 1 | 288.68 | 282.73 | -2.06% | 282.74 | -2.06% | 160.6 / 68.7 | 157.7 / 64.6 | 157.7 / 64.6 |
| hd | extracted | xor2_1 | 3 | 556.46 | 535.23 | -3.81% | 535.23 | -3.81% | 351.4 / 151.1 | 335.7 / 138.5 | 335.7 / 138.5 |
| hdll | extracted | inv_8 | 1 | 78.43 | 74.05 | -5.59% | 82.39 | +5.05% | 56.3 / 27.4 | 53.1 / 22.2 | 56.5 / 26.5 |
| hdll | extracted | inv_8 | 3 | 178.34 | 158.30 | -11.24% | 179.62 | +0.71% | 146.6 / 70.3 | 125.7 / 55.7 | 137.2 / 65.9 |
| hdll | extracted | mux2i_1 | 1 | 197.99 | 192.80 | -2.62% | 205.65 | +3.87% | 202.5 / 80.5 | 193.2 / 68.4 | 198.3 / 73.2 |
| hdll | extracted | mux2i_1 | 3 | 384.99 | 360.72 | -6.30% | 388.39 | +0.88% | 387.1 / 162.2 | 352.9 / 131.4 | 366.0 / 142.1 |
| hdll | extracted | nand3_2 | 1 | 138.59 | 119.65 | -13.66% | 142.71 | +2.97% | 74.2 / 69.3 | 63.5 / 61.9 | 77.0 / 72.1 |
| hdll | extracted | nand3_2 | 3 | 275.01 | 226.49 | -17.64% | 278.48 | +1.26% | 167.9 / 148.4 | 127.9 / 122.9 | 161.7 / 149.0 |
| hdll | extracted | o22ai_1 | 1 | 295.75 | 296.41 | +0.22% | 303.21 | +2.52% | 220.7 / 66.6 | 220.1 / 65.3 | 221.5 / 69.3 |
| hdll | extracted | o22ai_1 | 3 | 461.49 | 454.19 | -1.58% | 467.02 | +1.20% | 394.6 / 125.6 | 377.3 / 117.6 | 381.9 / 124.1 |
| hdll | extracted | xor2_1 | 1 | 341.18 | 334.53 | -1.95% | 334.53 | -1.95% | 256.5 / 100.5 | 252.9 / 95.8 | 252.9 / 95.8 |
| hdll | extracted | xor2_1 | 3 | 660.26 | 636.52 | -3.60% | 636.52 | -3.60% | 560.2 / 222.1 | 539.9 / 207.8 | 539.9 / 207.8 |
| hdll | extracted | einvp_2 (left out) | 1 | 164.04 | 156.30 | -4.72% | 168.54 | +2.74% | 142.7 / 60.8 | 134.2 / 53.3 | 139.6 / 57.2 |
| hdll | extracted | einvp_2 (left out) | 3 | 383.56 | 343.70 | -10.39% | 375.68 | -2.06% | 348.1 / 152.1 | 308.6 / 127.8 | 326.8 / 139.4 |

| library | netlist | largest under ramp | largest under chain |
|---|---|---|---|
| hd | plain | -17.89% (nand3_2, fan-out 3) | +5.33% (einvp_2, fan-out 1) |
| hdll | plain | -18.57% (nand3_2, fan-out 3) | +4.96% (nand3_2, fan-out 1) |
| hd | extracted | -16.51% (nand3_2, fan-out 3) | +6.03% (inv_8, fan-out 1) |
| hdll | extracted | -17.64% (nand3_2, fan-out 3) | +5.05% (inv_8, fan-out 1) |

## signoff

| configuration | driver | verdict | arcs items failed (not pending) | the waveform its arcs items name |
|---|---|---|---|---|
| hd-plain | ramp | OPEN | none | the library's driver waveform |
| hd-plain | chain | OPEN | none | the library's driver waveform |
| hdll-plain | ramp | OPEN | none | a straight ramp |
| hdll-plain | chain | OPEN | none | the library's driver waveform |
| hd-extracted | ramp | FAIL | einvp_2 | the library's driver waveform |
| hd-extracted | chain | OPEN | none | the library's driver waveform |
| hdll-extracted | ramp | OPEN | none | a straight ramp |
| hdll-extracted | chain | OPEN | none | the library's driver waveform |

Each cell's own kit median (its delays and slews against the kit's tables; bound 25% plain, 10% extracted):

| configuration | cell | ramp | chain |
|---|---|---|---|
| hd-plain | einvp_2 | 13.81% | 14.37% |
| hd-plain | inv_8 | 10.92% | 9.35% |
| hd-plain | mux2i_1 | 10.70% | 10.53% |
| hd-plain | nand3_2 | 9.17% | 9.91% |
| hd-plain | o22ai_1 | 13.39% | 13.38% |
| hd-plain | xor2_1 | 10.47% | 10.85% |
| hdll-plain | einvp_2 | 16.29% | 16.67% |
| hdll-plain | inv_8 | 19.43% | 15.96% |
| hdll-plain | mux2i_1 | 11.15% | 9.60% |
| hdll-plain | nand3_2 | 13.01% | 11.10% |
| hdll-plain | o22ai_1 | 11.81% | 11.17% |
| hdll-plain | xor2_1 | 15.97% | 17.00% |
| hd-extracted | einvp_2 | 7.76% | 9.66% |
| hd-extracted | inv_8 | 5.69% | 3.84% |
| hd-extracted | mux2i_1 | 6.50% | 7.05% |
| hd-extracted | nand3_2 | 5.00% | 5.21% |
| hd-extracted | o22ai_1 | 7.64% | 9.32% |
| hd-extracted | xor2_1 | 9.36% | 9.36% |
| hdll-extracted | inv_8 | 6.91% | 4.43% |
| hdll-extracted | mux2i_1 | 4.57% | 4.91% |
| hdll-extracted | nand3_2 | 4.82% | 5.60% |
| hdll-extracted | o22ai_1 | 5.29% | 7.44% |
| hdll-extracted | xor2_1 | 9.54% | 9.54% |

## A predicted stage delay against a direct run

Per written build and driver, the fan-out-of-one chain of its largest error: the tied state's deck run once at the fixed point's slew and lumped load, on that build's driver, against the table (bound 2%, a miss fails make lib).

| driver | library | netlist | cell | table | slew ns | load pF | table ns | direct ns | error |
|---|---|---|---|---|---|---|---|---|---|
| ramp | hd | plain | nand3_2 | cell_rise | 0.031652 | 0.0033682 | 0.040913 | 0.040887 | +0.062% |
| ramp | hd | plain | nand3_2 | cell_fall | 0.029062 | 0.003479 | 0.0375 | 0.037469 | +0.083% |
| ramp | hd | extracted | nand3_2 | cell_rise | 0.044525 | 0.0039264 | 0.056432 | 0.056384 | +0.084% |
| ramp | hd | extracted | nand3_2 | cell_fall | 0.041776 | 0.0040293 | 0.050839 | 0.05077 | +0.135% |
| ramp | hdll | plain | nand3_2 | cell_rise | 0.046639 | 0.0037479 | 0.043286 | 0.043267 | +0.043% |
| ramp | hdll | plain | nand3_2 | cell_fall | 0.039206 | 0.0037804 | 0.042269 | 0.042179 | +0.213% |
| ramp | hdll | extracted | nand3_2 | cell_rise | 0.06189 | 0.0043127 | 0.064796 | 0.064782 | +0.022% |
| ramp | hdll | extracted | nand3_2 | cell_fall | 0.063509 | 0.0042912 | 0.054855 | 0.054842 | +0.024% |
| chain | hd | plain | einvp_2 | cell_rise | 0.024648 | 0.0070874 | 0.066137 | 0.06613 | +0.010% |
| chain | hd | plain | einvp_2 | cell_fall | 0.062377 | 0.0063454 | 0.037189 | 0.037202 | -0.035% |
| chain | hd | extracted | inv_8 | cell_rise | 0.018474 | 0.019136 | 0.044002 | 0.044005 | -0.007% |
| chain | hd | extracted | inv_8 | cell_fall | 0.037187 | 0.017012 | 0.028281 | 0.028299 | -0.065% |
| chain | hdll | plain | nand3_2 | cell_rise | 0.054526 | 0.0043439 | 0.053239 | 0.053305 | -0.125% |
| chain | hdll | plain | nand3_2 | cell_fall | 0.049835 | 0.0043726 | 0.050395 | 0.050397 | -0.005% |
| chain | hdll | extracted | inv_8 | cell_rise | 0.026546 | 0.020756 | 0.051572 | 0.051568 | +0.006% |
| chain | hdll | extracted | inv_8 | cell_fall | 0.056546 | 0.018122 | 0.030822 | 0.030828 | -0.020% |

