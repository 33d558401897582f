# Table entries against the kit's tables, per cell

Made by `bash .ci/run (make lib, make signoff)` at commit bf3ad9d; read from signoff's models/reference.tt.csv of each run by `python -m umber_ring.histograms`. Error = (own - kit) / |kit| of every cell_rise, cell_fall, rise_transition and fall_transition entry signoff compared. Pictures: build/reports/hist_einvp_2.png, build/reports/hist_inv_8.png, build/reports/hist_mux2i_1.png, build/reports/hist_nand3_2.png, build/reports/hist_o22ai_1.png, build/reports/hist_xor2_1.png (not committed).

### einvp_2

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted |
|---|---|---|---|---|
| below -50% | 49 | 13 | 2 | 6 |
| -50% to -40% | 31 | 4 | 35 | 1 |
| -40% to -30% | 118 | 14 | 128 | 10 |
| -30% to -20% | 185 | 50 | 302 | 59 |
| -20% to -10% | 433 | 184 | 417 | 167 |
| -10% to 0% | 370 | 313 | 248 | 321 |
| 0% to 10% | 40 | 388 | 65 | 315 |
| 10% to 20% | 0 | 65 | 6 | 80 |
| 20% to 30% | 0 | 0 | 0 | 0 |
| 30% to 40% | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 |
| 50% and above | 0 | 0 | 0 | 0 |
| entries | 1226 | 1031 | 1203 | 959 |
| median signed error | -13.8% | -2.9% | -16.3% | -4.2% |
| median absolute error | 13.8% | 7.8% | 16.3% | 7.6% |

### inv_8

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted |
|---|---|---|---|---|
| below -50% | 11 | 0 | 9 | 0 |
| -50% to -40% | 8 | 0 | 16 | 0 |
| -40% to -30% | 26 | 0 | 76 | 0 |
| -30% to -20% | 101 | 0 | 234 | 0 |
| -20% to -10% | 288 | 82 | 180 | 141 |
| -10% to 0% | 309 | 441 | 171 | 412 |
| 0% to 10% | 25 | 150 | 25 | 88 |
| 10% to 20% | 4 | 12 | 17 | 9 |
| 20% to 30% | 0 | 3 | 7 | 6 |
| 30% to 40% | 0 | 4 | 4 | 3 |
| 40% to 50% | 0 | 2 | 0 | 1 |
| 50% and above | 0 | 9 | 17 | 4 |
| entries | 772 | 703 | 756 | 664 |
| median signed error | -10.9% | -4.3% | -17.8% | -6.3% |
| median absolute error | 10.9% | 5.7% | 19.4% | 6.9% |

### mux2i_1

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted |
|---|---|---|---|---|
| below -50% | 44 | 22 | 0 | 0 |
| -50% to -40% | 57 | 24 | 0 | 0 |
| -40% to -30% | 161 | 39 | 92 | 0 |
| -30% to -20% | 430 | 139 | 469 | 0 |
| -20% to -10% | 943 | 240 | 990 | 6 |
| -10% to 0% | 1062 | 1215 | 1086 | 1230 |
| 0% to 10% | 383 | 864 | 239 | 1132 |
| 10% to 20% | 33 | 169 | 43 | 200 |
| 20% to 30% | 0 | 85 | 0 | 6 |
| 30% to 40% | 0 | 46 | 0 | 0 |
| 40% to 50% | 0 | 18 | 0 | 0 |
| 50% and above | 0 | 3 | 0 | 0 |
| entries | 3113 | 2864 | 2919 | 2574 |
| median signed error | -10.5% | -2.3% | -10.9% | +0.5% |
| median absolute error | 10.7% | 6.5% | 11.2% | 4.6% |

### nand3_2

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted |
|---|---|---|---|---|
| below -50% | 12 | 0 | 0 | 0 |
| -50% to -40% | 14 | 0 | 21 | 0 |
| -40% to -30% | 60 | 0 | 104 | 0 |
| -30% to -20% | 239 | 0 | 324 | 0 |
| -20% to -10% | 487 | 0 | 658 | 0 |
| -10% to 0% | 689 | 660 | 564 | 728 |
| 0% to 10% | 343 | 818 | 87 | 628 |
| 10% to 20% | 59 | 278 | 3 | 163 |
| 20% to 30% | 0 | 4 | 0 | 0 |
| 30% to 40% | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 |
| 50% and above | 0 | 0 | 0 | 0 |
| entries | 1903 | 1760 | 1761 | 1519 |
| median signed error | -8.6% | +2.7% | -13.0% | +0.4% |
| median absolute error | 9.2% | 5.0% | 13.0% | 4.8% |

### o22ai_1

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted |
|---|---|---|---|---|
| below -50% | 143 | 10 | 0 | 0 |
| -50% to -40% | 295 | 23 | 26 | 0 |
| -40% to -30% | 737 | 150 | 310 | 0 |
| -30% to -20% | 1037 | 717 | 1083 | 0 |
| -20% to -10% | 1465 | 894 | 1688 | 0 |
| -10% to 0% | 1684 | 1398 | 1448 | 957 |
| 0% to 10% | 793 | 1997 | 952 | 3037 |
| 10% to 20% | 66 | 522 | 206 | 1026 |
| 20% to 30% | 0 | 53 | 33 | 32 |
| 30% to 40% | 0 | 52 | 17 | 12 |
| 40% to 50% | 0 | 11 | 7 | 2 |
| 50% and above | 0 | 0 | 5 | 6 |
| entries | 6220 | 5827 | 5775 | 5072 |
| median signed error | -13.4% | -1.6% | -10.9% | +5.0% |
| median absolute error | 13.4% | 7.6% | 11.8% | 5.3% |

### xor2_1

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted |
|---|---|---|---|---|
| below -50% | 0 | 0 | 11 | 0 |
| -50% to -40% | 23 | 0 | 59 | 0 |
| -40% to -30% | 86 | 0 | 137 | 0 |
| -30% to -20% | 242 | 0 | 420 | 0 |
| -20% to -10% | 498 | 0 | 317 | 0 |
| -10% to 0% | 390 | 7 | 308 | 9 |
| 0% to 10% | 404 | 824 | 169 | 906 |
| 10% to 20% | 52 | 621 | 138 | 511 |
| 20% to 30% | 0 | 16 | 9 | 12 |
| 30% to 40% | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 |
| 50% and above | 0 | 0 | 0 | 0 |
| entries | 1695 | 1468 | 1568 | 1438 |
| median signed error | -10.1% | +9.4% | -15.4% | +9.5% |
| median absolute error | 10.5% | 9.4% | 16.0% | 9.5% |

