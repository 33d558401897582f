# Table entries against the kit's tables, per cell

Made by `make lib, then signoff run signoff/hd-plain.toml and signoff/hdll-plain.toml` at commit 2855e9d; read from signoff's models/reference.tt.csv of each run by `python -m umber_ring.histograms`. Error = (own - kit) / |kit| of every cell_rise, cell_fall, rise_transition and fall_transition entry signoff compared. Pictures: build/reports/hist_inv_8.png, build/reports/hist_mux2i_1.png, build/reports/hist_nand3_2.png, build/reports/hist_o22ai_1.png, build/reports/hist_xor2_1.png (not committed).

### inv_8

| error against the kit | hd | hdll |
|---|---|---|
| below -50% | 10 | 6 |
| -50% to -40% | 7 | 10 |
| -40% to -30% | 17 | 43 |
| -30% to -20% | 55 | 171 |
| -20% to -10% | 209 | 132 |
| -10% to 0% | 240 | 132 |
| 0% to 10% | 24 | 21 |
| 10% to 20% | 4 | 15 |
| 20% to 30% | 0 | 5 |
| 30% to 40% | 0 | 4 |
| 40% to 50% | 0 | 0 |
| 50% and above | 0 | 13 |
| entries | 566 | 552 |
| median signed error | -10.5% | -16.6% |

### mux2i_1

| error against the kit | hd | hdll |
|---|---|---|
| below -50% | 34 | 0 |
| -50% to -40% | 44 | 0 |
| -40% to -30% | 92 | 61 |
| -30% to -20% | 241 | 237 |
| -20% to -10% | 577 | 628 |
| -10% to 0% | 829 | 800 |
| 0% to 10% | 289 | 209 |
| 10% to 20% | 25 | 32 |
| 20% to 30% | 0 | 0 |
| 30% to 40% | 0 | 0 |
| 40% to 50% | 0 | 0 |
| 50% and above | 0 | 0 |
| entries | 2131 | 1967 |
| median signed error | -9.0% | -9.5% |

### nand3_2

| error against the kit | hd | hdll |
|---|---|---|
| below -50% | 12 | 0 |
| -50% to -40% | 12 | 15 |
| -40% to -30% | 42 | 62 |
| -30% to -20% | 127 | 170 |
| -20% to -10% | 298 | 440 |
| -10% to 0% | 528 | 458 |
| 0% to 10% | 283 | 83 |
| 10% to 20% | 47 | 3 |
| 20% to 30% | 0 | 0 |
| 30% to 40% | 0 | 0 |
| 40% to 50% | 0 | 0 |
| 50% and above | 0 | 0 |
| entries | 1349 | 1231 |
| median signed error | -7.6% | -11.2% |

### o22ai_1

| error against the kit | hd | hdll |
|---|---|---|
| below -50% | 104 | 0 |
| -50% to -40% | 190 | 19 |
| -40% to -30% | 405 | 180 |
| -30% to -20% | 639 | 575 |
| -20% to -10% | 928 | 1073 |
| -10% to 0% | 1320 | 1042 |
| 0% to 10% | 618 | 764 |
| 10% to 20% | 50 | 178 |
| 20% to 30% | 0 | 29 |
| 30% to 40% | 0 | 13 |
| 40% to 50% | 0 | 3 |
| 50% and above | 0 | 5 |
| entries | 4254 | 3881 |
| median signed error | -11.2% | -9.3% |

### xor2_1

| error against the kit | hd | hdll |
|---|---|---|
| below -50% | 0 | 8 |
| -50% to -40% | 18 | 44 |
| -40% to -30% | 66 | 109 |
| -30% to -20% | 150 | 182 |
| -20% to -10% | 253 | 224 |
| -10% to 0% | 247 | 193 |
| 0% to 10% | 335 | 125 |
| 10% to 20% | 42 | 112 |
| 20% to 30% | 0 | 7 |
| 30% to 40% | 0 | 0 |
| 40% to 50% | 0 | 0 |
| 50% and above | 0 | 0 |
| entries | 1111 | 1004 |
| median signed error | -7.1% | -12.4% |

