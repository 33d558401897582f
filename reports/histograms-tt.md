# Table entries against the kit's tables, per cell

Made by `make lib J=8, make signoff, make signoff-excluded` at commit ef8c2b6; read from signoff's models/reference.tt.csv of each run by `python -m umber_ring.histograms`. Error = (own - kit) / |kit| of every cell_rise, cell_fall, rise_transition and fall_transition entry signoff compared. Pictures: build/reports/hist_einvp_2.png, build/reports/hist_inv_8.png, build/reports/hist_mux2i_1.png, build/reports/hist_nand3_2.png, build/reports/hist_o22ai_1.png, build/reports/hist_xor2_1.png (not committed).

hdll extracted has no einvp_2 entries, because signoff/exclude.toml leaves the cell out of that library; the last column is the excluded build, judged by `make signoff-excluded` (`signoff run signoff/hdll-extracted.toml -D lib=build/lib/hdll/extracted/excluded/hdll__tt.lib`), which holds einvp_2 beside the written cells, so its other columns repeat hdll extracted. The written hdll-extracted run here is `signoff run signoff/hdll-extracted.toml --only reference,arcs,liberty,logic` on the same build, since make signoff-excluded moves the whole run's folder.

### einvp_2

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted | hdll extracted, excluded build |
|---|---|---|---|---|---|
| below -50% | 42 | 12 | 2 | 0 | 10 |
| -50% to -40% | 29 | 4 | 41 | 0 | 4 |
| -40% to -30% | 116 | 17 | 155 | 0 | 25 |
| -30% to -20% | 201 | 110 | 234 | 0 | 111 |
| -20% to -10% | 345 | 212 | 304 | 0 | 210 |
| -10% to 0% | 317 | 251 | 222 | 0 | 205 |
| 0% to 10% | 66 | 239 | 81 | 0 | 198 |
| 10% to 20% | 0 | 102 | 0 | 0 | 95 |
| 20% to 30% | 0 | 2 | 0 | 0 | 1 |
| 30% to 40% | 0 | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 |
| 50% and above | 0 | 0 | 0 | 0 | 0 |
| entries | 1116 | 949 | 1039 | 0 | 859 |
| median signed error | -14.4% | -6.0% | -16.7% | not built | -7.1% |
| median absolute error | 14.4% | 9.7% | 16.7% | not built | 10.3% |

### inv_8

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted | hdll extracted, excluded build |
|---|---|---|---|---|---|
| below -50% | 5 | 0 | 0 | 0 | 0 |
| -50% to -40% | 0 | 0 | 11 | 0 | 0 |
| -40% to -30% | 15 | 0 | 57 | 0 | 0 |
| -30% to -20% | 73 | 0 | 157 | 0 | 0 |
| -20% to -10% | 195 | 13 | 168 | 29 | 29 |
| -10% to 0% | 285 | 362 | 160 | 357 | 357 |
| 0% to 10% | 67 | 169 | 56 | 156 | 156 |
| 10% to 20% | 6 | 24 | 17 | 17 | 17 |
| 20% to 30% | 2 | 3 | 5 | 6 | 6 |
| 30% to 40% | 0 | 4 | 2 | 5 | 5 |
| 40% to 50% | 0 | 2 | 2 | 2 | 2 |
| 50% and above | 3 | 13 | 17 | 8 | 8 |
| entries | 651 | 590 | 652 | 580 | 580 |
| median signed error | -9.1% | -2.0% | -13.3% | -2.6% | -2.6% |
| median absolute error | 9.4% | 3.8% | 16.0% | 4.4% | 4.4% |

### mux2i_1

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted | hdll extracted, excluded build |
|---|---|---|---|---|---|
| below -50% | 31 | 8 | 0 | 0 | 0 |
| -50% to -40% | 39 | 15 | 0 | 0 | 0 |
| -40% to -30% | 120 | 32 | 57 | 0 | 0 |
| -30% to -20% | 358 | 96 | 332 | 0 | 0 |
| -20% to -10% | 691 | 187 | 734 | 0 | 0 |
| -10% to 0% | 825 | 796 | 827 | 846 | 846 |
| 0% to 10% | 373 | 690 | 394 | 839 | 839 |
| 10% to 20% | 70 | 354 | 29 | 525 | 525 |
| 20% to 30% | 0 | 99 | 2 | 29 | 29 |
| 30% to 40% | 0 | 41 | 0 | 0 | 0 |
| 40% to 50% | 0 | 21 | 0 | 0 | 0 |
| 50% and above | 0 | 11 | 0 | 0 | 0 |
| entries | 2507 | 2350 | 2375 | 2239 | 2239 |
| median signed error | -9.9% | +0.6% | -9.3% | +2.9% | +2.9% |
| median absolute error | 10.5% | 7.1% | 9.6% | 4.9% | 4.9% |

### nand3_2

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted | hdll extracted, excluded build |
|---|---|---|---|---|---|
| below -50% | 12 | 0 | 0 | 0 | 0 |
| -50% to -40% | 13 | 0 | 8 | 0 | 0 |
| -40% to -30% | 45 | 0 | 55 | 0 | 0 |
| -30% to -20% | 222 | 0 | 243 | 0 | 0 |
| -20% to -10% | 404 | 0 | 470 | 0 | 0 |
| -10% to 0% | 557 | 518 | 461 | 524 | 524 |
| 0% to 10% | 285 | 447 | 176 | 338 | 338 |
| 10% to 20% | 118 | 297 | 6 | 238 | 238 |
| 20% to 30% | 10 | 96 | 0 | 72 | 72 |
| 30% to 40% | 0 | 14 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 |
| 50% and above | 0 | 0 | 0 | 0 | 0 |
| entries | 1666 | 1372 | 1419 | 1172 | 1172 |
| median signed error | -8.0% | +3.0% | -11.1% | +1.8% | +1.8% |
| median absolute error | 9.9% | 5.2% | 11.1% | 5.6% | 5.6% |

### o22ai_1

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted | hdll extracted, excluded build |
|---|---|---|---|---|---|
| below -50% | 101 | 5 | 0 | 0 | 0 |
| -50% to -40% | 238 | 11 | 13 | 0 | 0 |
| -40% to -30% | 586 | 82 | 165 | 0 | 0 |
| -30% to -20% | 813 | 467 | 829 | 0 | 0 |
| -20% to -10% | 1288 | 709 | 1294 | 0 | 0 |
| -10% to 0% | 1225 | 1026 | 1181 | 530 | 530 |
| 0% to 10% | 774 | 1405 | 924 | 2271 | 2271 |
| 10% to 20% | 156 | 714 | 267 | 1445 | 1445 |
| 20% to 30% | 9 | 101 | 31 | 130 | 130 |
| 30% to 40% | 0 | 44 | 12 | 9 | 9 |
| 40% to 50% | 0 | 28 | 6 | 3 | 3 |
| 50% and above | 0 | 6 | 7 | 6 | 6 |
| entries | 5190 | 4598 | 4729 | 4394 | 4394 |
| median signed error | -13.0% | -0.0% | -9.7% | +7.4% | +7.4% |
| median absolute error | 13.4% | 9.3% | 11.2% | 7.4% | 7.4% |

### xor2_1

| error against the kit | hd plain | hd extracted | hdll plain | hdll extracted | hdll extracted, excluded build |
|---|---|---|---|---|---|
| below -50% | 0 | 0 | 11 | 0 | 0 |
| -50% to -40% | 19 | 0 | 48 | 0 | 0 |
| -40% to -30% | 66 | 0 | 117 | 0 | 0 |
| -30% to -20% | 221 | 0 | 383 | 0 | 0 |
| -20% to -10% | 478 | 0 | 324 | 0 | 0 |
| -10% to 0% | 377 | 7 | 270 | 9 | 9 |
| 0% to 10% | 323 | 824 | 117 | 906 | 906 |
| 10% to 20% | 96 | 621 | 136 | 511 | 511 |
| 20% to 30% | 0 | 16 | 9 | 12 | 12 |
| 30% to 40% | 0 | 0 | 0 | 0 | 0 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 |
| 50% and above | 0 | 0 | 0 | 0 | 0 |
| entries | 1580 | 1468 | 1415 | 1438 | 1438 |
| median signed error | -9.9% | +9.4% | -15.9% | +9.5% | +9.5% |
| median absolute error | 10.8% | 9.4% | 17.0% | 9.5% | 9.5% |

