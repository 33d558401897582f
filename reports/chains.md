# Chains of identical stages

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit 2ca541b.

Eleven stages of each cell, side inputs at the chain's ties, the head driven by the library's driver waveform at the middle index_1 slew, the last stage loaded by a twelfth; fan-outs 1 and 3; time step 0.5 ps. A node leaves its rail at its last crossing of the rail offset by 1 mV into the swing. td is the stage's initial delay (tdf where its output falls, tdr where it rises), tg = td(k) + td(k + 1) and tp the time between like edges of nodes k - 1 and k + 1 at VDD/2. Every chain passed the DC check (eleven inversions) and the convergence check (pair delays of stages 5 and 7 within 0.5%).

The chain hd-plain-tt.sky130_fd_sc_hd__inv_8.fo1.step0.25ps was run again at half the step: every td, tg and tp within 0.5% or 0.1 ps.

## tg against tp

Least squares over 384 points (every chain, both head edges, stages 5 to 8): tg = 1.00000 tp -0.0006 ps, r = 1.000000, largest residual -0.0182 ps. Initial delays due to capacitive feedthrough in CMOS inverter chains, Section 4, states that the gate initial delay tg equals the propagation delay tp (slope 1, intercept 0). The section gives the reason too: once a chain has settled, nodes k - 1 and k + 1 carry the same waveform shifted in time, so tg and tp span one interval. The fit therefore measures how far stages 5 to 8 are from that settled state, which the convergence check also bounds, and says nothing about the devices.

## Stages 5 to 8

| library | netlist | cell | fan-out | head | stage | output | td ps | tg ps | tp ps | past the rail mV | at ps | slew ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | plain | inv_8 | 1 | rise | 5 | fall | 27.69 | 52.96 | 52.96 | 188.9 | 324.9 | 14.29 |
| hd | plain | inv_8 | 1 | rise | 6 | rise | 25.28 | 52.95 | 52.95 | 163.9 | 352.9 | 27.95 |
| hd | plain | inv_8 | 1 | rise | 7 | fall | 27.68 | 52.95 | 52.95 | 189.0 | 377.9 | 14.29 |
| hd | plain | inv_8 | 1 | rise | 8 | rise | 25.28 | 52.95 | 52.96 | 163.9 | 405.9 | 27.95 |
| hd | plain | inv_8 | 1 | fall | 5 | rise | 25.29 | 52.97 | 52.96 | 163.9 | 358.4 | 27.95 |
| hd | plain | inv_8 | 1 | fall | 6 | fall | 27.68 | 52.96 | 52.95 | 189.0 | 383.4 | 14.29 |
| hd | plain | inv_8 | 1 | fall | 7 | rise | 25.28 | 52.96 | 52.95 | 163.9 | 411.4 | 27.95 |
| hd | plain | inv_8 | 1 | fall | 8 | fall | 27.68 | 52.95 | 52.96 | 189.0 | 436.4 | 14.29 |
| hd | plain | inv_8 | 3 | rise | 5 | fall | 65.80 | 127.91 | 127.90 | 70.9 | 456.4 | 39.60 |
| hd | plain | inv_8 | 3 | rise | 6 | rise | 62.11 | 127.91 | 127.91 | 50.6 | 524.4 | 77.32 |
| hd | plain | inv_8 | 3 | rise | 7 | fall | 65.80 | 127.91 | 127.91 | 70.9 | 584.4 | 39.60 |
| hd | plain | inv_8 | 3 | rise | 8 | rise | 62.11 | 127.91 | 127.91 | 50.6 | 652.4 | 77.32 |
| hd | plain | inv_8 | 3 | fall | 5 | rise | 62.11 | 127.91 | 127.91 | 50.6 | 497.9 | 77.32 |
| hd | plain | inv_8 | 3 | fall | 6 | fall | 65.80 | 127.91 | 127.91 | 70.9 | 557.9 | 39.60 |
| hd | plain | inv_8 | 3 | fall | 7 | rise | 62.11 | 127.91 | 127.91 | 50.6 | 625.9 | 77.32 |
| hd | plain | inv_8 | 3 | fall | 8 | fall | 65.80 | 127.91 | 127.92 | 70.9 | 685.9 | 39.60 |
| hd | plain | nand3_2 | 1 | rise | 5 | fall | 43.47 | 90.17 | 90.16 | 147.7 | 403.4 | 35.54 |
| hd | plain | nand3_2 | 1 | rise | 6 | rise | 46.70 | 90.18 | 90.16 | 140.6 | 449.4 | 35.18 |
| hd | plain | nand3_2 | 1 | rise | 7 | fall | 43.48 | 90.17 | 90.16 | 147.7 | 493.9 | 35.54 |
| hd | plain | nand3_2 | 1 | rise | 8 | rise | 46.69 | 90.16 | 90.17 | 140.6 | 539.4 | 35.18 |
| hd | plain | nand3_2 | 1 | fall | 5 | rise | 46.69 | 90.16 | 90.17 | 140.6 | 417.9 | 35.18 |
| hd | plain | nand3_2 | 1 | fall | 6 | fall | 43.47 | 90.17 | 90.17 | 147.8 | 462.4 | 35.54 |
| hd | plain | nand3_2 | 1 | fall | 7 | rise | 46.70 | 90.16 | 90.17 | 140.6 | 507.9 | 35.18 |
| hd | plain | nand3_2 | 1 | fall | 8 | fall | 43.47 | 90.16 | 90.17 | 147.7 | 552.4 | 35.54 |
| hd | plain | nand3_2 | 3 | rise | 5 | fall | 94.32 | 194.70 | 194.71 | 58.8 | 586.9 | 86.65 |
| hd | plain | nand3_2 | 3 | rise | 6 | rise | 100.38 | 194.70 | 194.71 | 56.6 | 685.4 | 91.86 |
| hd | plain | nand3_2 | 3 | rise | 7 | fall | 94.32 | 194.71 | 194.71 | 58.8 | 781.9 | 86.65 |
| hd | plain | nand3_2 | 3 | rise | 8 | rise | 100.39 | 194.72 | 194.71 | 56.6 | 879.9 | 91.86 |
| hd | plain | nand3_2 | 3 | fall | 5 | rise | 100.37 | 194.70 | 194.71 | 56.6 | 596.4 | 91.85 |
| hd | plain | nand3_2 | 3 | fall | 6 | fall | 94.33 | 194.70 | 194.71 | 58.8 | 692.4 | 86.65 |
| hd | plain | nand3_2 | 3 | fall | 7 | rise | 100.38 | 194.70 | 194.71 | 56.6 | 790.9 | 91.86 |
| hd | plain | nand3_2 | 3 | fall | 8 | fall | 94.32 | 194.71 | 194.71 | 58.8 | 887.4 | 86.65 |
| hd | plain | o22ai_1 | 1 | rise | 5 | fall | 108.69 | 178.51 | 178.51 | 75.5 | 581.9 | 32.58 |
| hd | plain | o22ai_1 | 1 | rise | 6 | rise | 69.82 | 178.51 | 178.51 | 80.0 | 646.9 | 95.89 |
| hd | plain | o22ai_1 | 1 | rise | 7 | fall | 108.69 | 178.51 | 178.51 | 75.5 | 760.4 | 32.58 |
| hd | plain | o22ai_1 | 1 | rise | 8 | rise | 69.82 | 178.51 | 178.51 | 80.0 | 825.4 | 95.90 |
| hd | plain | o22ai_1 | 1 | fall | 5 | rise | 69.82 | 178.51 | 178.51 | 80.0 | 614.4 | 95.89 |
| hd | plain | o22ai_1 | 1 | fall | 6 | fall | 108.69 | 178.51 | 178.51 | 75.5 | 727.9 | 32.58 |
| hd | plain | o22ai_1 | 1 | fall | 7 | rise | 69.82 | 178.51 | 178.51 | 80.0 | 792.9 | 95.89 |
| hd | plain | o22ai_1 | 1 | fall | 8 | fall | 108.69 | 178.51 | 178.51 | 75.5 | 906.4 | 32.58 |
| hd | plain | o22ai_1 | 3 | rise | 5 | fall | 175.30 | 295.69 | 295.69 | 37.7 | 783.9 | 66.30 |
| hd | plain | o22ai_1 | 3 | rise | 6 | rise | 120.39 | 295.69 | 295.69 | 41.6 | 903.4 | 188.37 |
| hd | plain | o22ai_1 | 3 | rise | 7 | fall | 175.30 | 295.69 | 295.69 | 37.7 | 1079.4 | 66.30 |
| hd | plain | o22ai_1 | 3 | rise | 8 | rise | 120.38 | 295.69 | 295.69 | 41.6 | 1198.9 | 188.37 |
| hd | plain | o22ai_1 | 3 | fall | 5 | rise | 120.38 | 295.69 | 295.69 | 41.6 | 843.9 | 188.37 |
| hd | plain | o22ai_1 | 3 | fall | 6 | fall | 175.30 | 295.69 | 295.69 | 37.7 | 1020.4 | 66.30 |
| hd | plain | o22ai_1 | 3 | fall | 7 | rise | 120.38 | 295.69 | 295.69 | 41.6 | 1139.4 | 188.37 |
| hd | plain | o22ai_1 | 3 | fall | 8 | fall | 175.30 | 295.69 | 295.69 | 37.7 | 1315.9 | 66.30 |
| hd | plain | mux2i_1 | 1 | rise | 5 | fall | 65.72 | 135.39 | 135.39 | 117.6 | 466.4 | 41.81 |
| hd | plain | mux2i_1 | 1 | rise | 6 | rise | 69.66 | 135.39 | 135.39 | 99.4 | 545.9 | 98.76 |
| hd | plain | mux2i_1 | 1 | rise | 7 | fall | 65.73 | 135.39 | 135.39 | 117.6 | 601.9 | 41.81 |
| hd | plain | mux2i_1 | 1 | rise | 8 | rise | 69.66 | 135.39 | 135.39 | 99.4 | 681.4 | 98.76 |
| hd | plain | mux2i_1 | 1 | fall | 5 | rise | 69.66 | 135.39 | 135.39 | 99.4 | 513.9 | 98.76 |
| hd | plain | mux2i_1 | 1 | fall | 6 | fall | 65.73 | 135.39 | 135.39 | 117.6 | 569.9 | 41.81 |
| hd | plain | mux2i_1 | 1 | fall | 7 | rise | 69.66 | 135.39 | 135.39 | 99.4 | 649.4 | 98.76 |
| hd | plain | mux2i_1 | 1 | fall | 8 | fall | 65.73 | 135.39 | 135.39 | 117.6 | 705.4 | 41.82 |
| hd | plain | mux2i_1 | 3 | rise | 5 | fall | 134.29 | 268.67 | 268.69 | 59.5 | 678.9 | 88.77 |
| hd | plain | mux2i_1 | 3 | rise | 6 | rise | 134.38 | 268.69 | 268.69 | 38.2 | 828.9 | 198.57 |
| hd | plain | mux2i_1 | 3 | rise | 7 | fall | 134.31 | 268.69 | 268.69 | 59.5 | 947.9 | 88.77 |
| hd | plain | mux2i_1 | 3 | rise | 8 | rise | 134.38 | 268.69 | 268.69 | 38.2 | 1097.4 | 198.57 |
| hd | plain | mux2i_1 | 3 | fall | 5 | rise | 134.38 | 268.69 | 268.69 | 38.2 | 757.9 | 198.57 |
| hd | plain | mux2i_1 | 3 | fall | 6 | fall | 134.31 | 268.69 | 268.69 | 59.5 | 876.9 | 88.77 |
| hd | plain | mux2i_1 | 3 | fall | 7 | rise | 134.38 | 268.69 | 268.69 | 38.2 | 1026.4 | 198.56 |
| hd | plain | mux2i_1 | 3 | fall | 8 | fall | 134.31 | 268.69 | 268.69 | 59.5 | 1145.9 | 88.77 |
| hd | plain | xor2_1 | 1 | rise | 5 | fall | 114.90 | 211.75 | 211.75 | 50.4 | 634.4 | 48.90 |
| hd | plain | xor2_1 | 1 | rise | 6 | rise | 96.85 | 211.75 | 211.75 | 62.7 | 728.9 | 117.38 |
| hd | plain | xor2_1 | 1 | rise | 7 | fall | 114.90 | 211.75 | 211.75 | 50.4 | 845.9 | 48.90 |
| hd | plain | xor2_1 | 1 | rise | 8 | rise | 96.85 | 211.75 | 211.75 | 62.8 | 940.4 | 117.39 |
| hd | plain | xor2_1 | 1 | fall | 5 | rise | 96.85 | 211.75 | 211.75 | 62.7 | 681.9 | 117.38 |
| hd | plain | xor2_1 | 1 | fall | 6 | fall | 114.90 | 211.75 | 211.75 | 50.4 | 799.4 | 48.90 |
| hd | plain | xor2_1 | 1 | fall | 7 | rise | 96.85 | 211.75 | 211.75 | 62.8 | 893.9 | 117.38 |
| hd | plain | xor2_1 | 1 | fall | 8 | fall | 114.90 | 211.75 | 211.75 | 50.4 | 1011.4 | 48.90 |
| hd | plain | xor2_1 | 3 | rise | 5 | fall | 241.12 | 447.32 | 447.32 | 19.8 | 1040.4 | 121.54 |
| hd | plain | xor2_1 | 3 | rise | 6 | rise | 206.20 | 447.32 | 447.32 | 23.6 | 1249.4 | 285.21 |
| hd | plain | xor2_1 | 3 | rise | 7 | fall | 241.12 | 447.32 | 447.32 | 19.8 | 1487.4 | 121.54 |
| hd | plain | xor2_1 | 3 | rise | 8 | rise | 206.21 | 447.32 | 447.32 | 23.6 | 1696.4 | 285.21 |
| hd | plain | xor2_1 | 3 | fall | 5 | rise | 206.20 | 447.32 | 447.32 | 23.6 | 1137.9 | 285.21 |
| hd | plain | xor2_1 | 3 | fall | 6 | fall | 241.12 | 447.32 | 447.32 | 19.8 | 1376.4 | 121.54 |
| hd | plain | xor2_1 | 3 | fall | 7 | rise | 206.20 | 447.32 | 447.32 | 23.6 | 1584.9 | 285.21 |
| hd | plain | xor2_1 | 3 | fall | 8 | fall | 241.12 | 447.32 | 447.32 | 19.8 | 1823.4 | 121.54 |
| hd | plain | einvp_2 | 1 | rise | 5 | fall | 53.29 | 98.10 | 98.10 | 191.1 | 400.9 | 25.77 |
| hd | plain | einvp_2 | 1 | rise | 6 | rise | 44.81 | 98.10 | 98.10 | 157.4 | 453.4 | 63.81 |
| hd | plain | einvp_2 | 1 | rise | 7 | fall | 53.29 | 98.10 | 98.10 | 191.1 | 499.4 | 25.77 |
| hd | plain | einvp_2 | 1 | rise | 8 | rise | 44.81 | 98.10 | 98.10 | 157.4 | 551.4 | 63.81 |
| hd | plain | einvp_2 | 1 | fall | 5 | rise | 44.81 | 98.10 | 98.10 | 157.4 | 441.9 | 63.81 |
| hd | plain | einvp_2 | 1 | fall | 6 | fall | 53.29 | 98.10 | 98.10 | 191.1 | 487.9 | 25.77 |
| hd | plain | einvp_2 | 1 | fall | 7 | rise | 44.81 | 98.10 | 98.10 | 157.4 | 540.4 | 63.81 |
| hd | plain | einvp_2 | 1 | fall | 8 | fall | 53.29 | 98.10 | 98.10 | 191.1 | 585.9 | 25.77 |
| hd | plain | einvp_2 | 3 | rise | 5 | fall | 127.46 | 238.19 | 238.20 | 74.3 | 629.9 | 69.77 |
| hd | plain | einvp_2 | 3 | rise | 6 | rise | 110.73 | 238.20 | 238.20 | 49.5 | 757.4 | 164.33 |
| hd | plain | einvp_2 | 3 | rise | 7 | fall | 127.47 | 238.20 | 238.20 | 74.3 | 868.4 | 69.77 |
| hd | plain | einvp_2 | 3 | rise | 8 | rise | 110.73 | 238.20 | 238.20 | 49.5 | 995.4 | 164.32 |
| hd | plain | einvp_2 | 3 | fall | 5 | rise | 110.73 | 238.20 | 238.20 | 49.5 | 700.9 | 164.32 |
| hd | plain | einvp_2 | 3 | fall | 6 | fall | 127.47 | 238.20 | 238.21 | 74.3 | 811.4 | 69.77 |
| hd | plain | einvp_2 | 3 | fall | 7 | rise | 110.73 | 238.20 | 238.21 | 49.5 | 938.9 | 164.33 |
| hd | plain | einvp_2 | 3 | fall | 8 | fall | 127.47 | 238.21 | 238.20 | 74.3 | 1049.9 | 69.77 |
| hd | extracted | inv_8 | 1 | rise | 5 | fall | 35.32 | 68.18 | 68.17 | 159.6 | 354.9 | 18.95 |
| hd | extracted | inv_8 | 1 | rise | 6 | rise | 32.87 | 68.17 | 68.17 | 139.5 | 390.9 | 36.46 |
| hd | extracted | inv_8 | 1 | rise | 7 | fall | 35.31 | 68.17 | 68.17 | 159.7 | 422.9 | 18.95 |
| hd | extracted | inv_8 | 1 | rise | 8 | rise | 32.87 | 68.17 | 68.17 | 139.6 | 458.9 | 36.46 |
| hd | extracted | inv_8 | 1 | fall | 5 | rise | 32.87 | 68.18 | 68.17 | 139.6 | 388.9 | 36.46 |
| hd | extracted | inv_8 | 1 | fall | 6 | fall | 35.31 | 68.17 | 68.17 | 159.6 | 421.4 | 18.95 |
| hd | extracted | inv_8 | 1 | fall | 7 | rise | 32.87 | 68.18 | 68.17 | 139.6 | 456.9 | 36.46 |
| hd | extracted | inv_8 | 1 | fall | 8 | fall | 35.31 | 68.17 | 68.17 | 159.7 | 489.4 | 18.95 |
| hd | extracted | inv_8 | 3 | rise | 5 | fall | 78.12 | 154.42 | 154.42 | 64.9 | 500.9 | 49.11 |
| hd | extracted | inv_8 | 3 | rise | 6 | rise | 76.30 | 154.42 | 154.41 | 46.7 | 583.4 | 96.01 |
| hd | extracted | inv_8 | 3 | rise | 7 | fall | 78.12 | 154.41 | 154.41 | 64.9 | 655.4 | 49.11 |
| hd | extracted | inv_8 | 3 | rise | 8 | rise | 76.30 | 154.41 | 154.41 | 46.7 | 737.9 | 96.01 |
| hd | extracted | inv_8 | 3 | fall | 5 | rise | 76.30 | 154.42 | 154.41 | 46.7 | 546.9 | 96.01 |
| hd | extracted | inv_8 | 3 | fall | 6 | fall | 78.12 | 154.41 | 154.41 | 64.9 | 618.9 | 49.10 |
| hd | extracted | inv_8 | 3 | fall | 7 | rise | 76.29 | 154.41 | 154.41 | 46.7 | 701.4 | 96.01 |
| hd | extracted | inv_8 | 3 | fall | 8 | fall | 78.12 | 154.41 | 154.41 | 64.9 | 773.4 | 49.10 |
| hd | extracted | nand3_2 | 1 | rise | 5 | fall | 58.91 | 122.65 | 122.65 | 103.2 | 463.9 | 49.31 |
| hd | extracted | nand3_2 | 1 | rise | 6 | rise | 63.74 | 122.65 | 122.65 | 104.0 | 526.9 | 49.65 |
| hd | extracted | nand3_2 | 1 | rise | 7 | fall | 58.91 | 122.65 | 122.65 | 103.2 | 586.9 | 49.31 |
| hd | extracted | nand3_2 | 1 | rise | 8 | rise | 63.74 | 122.65 | 122.65 | 104.0 | 649.4 | 49.65 |
| hd | extracted | nand3_2 | 1 | fall | 5 | rise | 63.73 | 122.64 | 122.65 | 104.0 | 476.9 | 49.65 |
| hd | extracted | nand3_2 | 1 | fall | 6 | fall | 58.91 | 122.65 | 122.65 | 103.2 | 536.4 | 49.31 |
| hd | extracted | nand3_2 | 1 | fall | 7 | rise | 63.74 | 122.65 | 122.65 | 104.0 | 599.4 | 49.65 |
| hd | extracted | nand3_2 | 1 | fall | 8 | fall | 58.91 | 122.65 | 122.65 | 103.2 | 659.4 | 49.31 |
| hd | extracted | nand3_2 | 3 | rise | 5 | fall | 115.73 | 240.89 | 240.89 | 47.0 | 667.4 | 105.91 |
| hd | extracted | nand3_2 | 3 | rise | 6 | rise | 125.15 | 240.89 | 240.89 | 46.9 | 790.4 | 109.84 |
| hd | extracted | nand3_2 | 3 | rise | 7 | fall | 115.74 | 240.89 | 240.89 | 47.0 | 908.4 | 105.91 |
| hd | extracted | nand3_2 | 3 | rise | 8 | rise | 125.15 | 240.89 | 240.90 | 46.9 | 1031.4 | 109.84 |
| hd | extracted | nand3_2 | 3 | fall | 5 | rise | 125.14 | 240.88 | 240.90 | 46.9 | 676.4 | 109.84 |
| hd | extracted | nand3_2 | 3 | fall | 6 | fall | 115.74 | 240.89 | 240.90 | 47.0 | 794.4 | 105.91 |
| hd | extracted | nand3_2 | 3 | fall | 7 | rise | 125.15 | 240.89 | 240.89 | 46.9 | 916.9 | 109.83 |
| hd | extracted | nand3_2 | 3 | fall | 8 | fall | 115.74 | 240.89 | 240.89 | 47.0 | 1035.4 | 105.91 |
| hd | extracted | o22ai_1 | 1 | rise | 5 | fall | 157.80 | 247.88 | 247.88 | 49.6 | 717.9 | 45.16 |
| hd | extracted | o22ai_1 | 1 | rise | 6 | rise | 90.08 | 247.88 | 247.88 | 58.9 | 802.9 | 137.43 |
| hd | extracted | o22ai_1 | 1 | rise | 7 | fall | 157.80 | 247.88 | 247.88 | 49.6 | 965.9 | 45.16 |
| hd | extracted | o22ai_1 | 1 | rise | 8 | rise | 90.08 | 247.88 | 247.88 | 58.9 | 1050.9 | 137.43 |
| hd | extracted | o22ai_1 | 1 | fall | 5 | rise | 90.08 | 247.88 | 247.88 | 58.9 | 752.9 | 137.43 |
| hd | extracted | o22ai_1 | 1 | fall | 6 | fall | 157.80 | 247.88 | 247.88 | 49.6 | 915.9 | 45.16 |
| hd | extracted | o22ai_1 | 1 | fall | 7 | rise | 90.07 | 247.88 | 247.88 | 58.9 | 1000.9 | 137.43 |
| hd | extracted | o22ai_1 | 1 | fall | 8 | fall | 157.80 | 247.88 | 247.88 | 49.6 | 1163.9 | 45.16 |
| hd | extracted | o22ai_1 | 3 | rise | 5 | fall | 238.06 | 386.38 | 386.38 | 26.9 | 956.4 | 85.03 |
| hd | extracted | o22ai_1 | 3 | rise | 6 | rise | 148.32 | 386.38 | 386.38 | 33.1 | 1103.4 | 246.27 |
| hd | extracted | o22ai_1 | 3 | rise | 7 | fall | 238.06 | 386.38 | 386.38 | 26.9 | 1342.9 | 85.04 |
| hd | extracted | o22ai_1 | 3 | rise | 8 | rise | 148.32 | 386.38 | 386.38 | 33.1 | 1489.4 | 246.27 |
| hd | extracted | o22ai_1 | 3 | fall | 5 | rise | 148.32 | 386.38 | 386.38 | 33.1 | 1023.4 | 246.27 |
| hd | extracted | o22ai_1 | 3 | fall | 6 | fall | 238.06 | 386.38 | 386.38 | 26.9 | 1263.4 | 85.04 |
| hd | extracted | o22ai_1 | 3 | fall | 7 | rise | 148.32 | 386.38 | 386.38 | 33.1 | 1409.9 | 246.27 |
| hd | extracted | o22ai_1 | 3 | fall | 8 | fall | 238.06 | 386.38 | 386.38 | 26.9 | 1649.4 | 85.03 |
| hd | extracted | mux2i_1 | 1 | rise | 5 | fall | 83.68 | 174.06 | 174.06 | 87.0 | 531.4 | 56.83 |
| hd | extracted | mux2i_1 | 1 | rise | 6 | rise | 90.37 | 174.06 | 174.07 | 72.1 | 631.9 | 129.02 |
| hd | extracted | mux2i_1 | 1 | rise | 7 | fall | 83.69 | 174.07 | 174.07 | 87.0 | 705.4 | 56.83 |
| hd | extracted | mux2i_1 | 1 | rise | 8 | rise | 90.38 | 174.07 | 174.07 | 72.1 | 805.9 | 129.02 |
| hd | extracted | mux2i_1 | 1 | fall | 5 | rise | 90.37 | 174.06 | 174.07 | 72.1 | 585.4 | 129.02 |
| hd | extracted | mux2i_1 | 1 | fall | 6 | fall | 83.69 | 174.07 | 174.07 | 87.0 | 658.9 | 56.83 |
| hd | extracted | mux2i_1 | 1 | fall | 7 | rise | 90.38 | 174.07 | 174.07 | 72.1 | 759.4 | 129.02 |
| hd | extracted | mux2i_1 | 1 | fall | 8 | fall | 83.69 | 174.07 | 174.07 | 87.0 | 832.9 | 56.83 |
| hd | extracted | mux2i_1 | 3 | rise | 5 | fall | 164.65 | 331.60 | 331.62 | 47.4 | 779.9 | 112.52 |
| hd | extracted | mux2i_1 | 3 | rise | 6 | rise | 166.95 | 331.62 | 331.62 | 30.7 | 962.4 | 246.95 |
| hd | extracted | mux2i_1 | 3 | rise | 7 | fall | 164.67 | 331.62 | 331.62 | 47.4 | 1111.9 | 112.52 |
| hd | extracted | mux2i_1 | 3 | rise | 8 | rise | 166.95 | 331.62 | 331.62 | 30.7 | 1294.4 | 246.95 |
| hd | extracted | mux2i_1 | 3 | fall | 5 | rise | 166.95 | 331.61 | 331.62 | 30.7 | 872.9 | 246.95 |
| hd | extracted | mux2i_1 | 3 | fall | 6 | fall | 164.67 | 331.62 | 331.62 | 47.4 | 1021.9 | 112.52 |
| hd | extracted | mux2i_1 | 3 | fall | 7 | rise | 166.95 | 331.62 | 331.62 | 30.7 | 1204.4 | 246.95 |
| hd | extracted | mux2i_1 | 3 | fall | 8 | fall | 164.67 | 331.62 | 331.62 | 47.4 | 1353.4 | 112.52 |
| hd | extracted | xor2_1 | 1 | rise | 5 | fall | 152.79 | 288.68 | 288.68 | 34.6 | 775.9 | 68.74 |
| hd | extracted | xor2_1 | 1 | rise | 6 | rise | 135.89 | 288.68 | 288.68 | 38.0 | 908.9 | 160.59 |
| hd | extracted | xor2_1 | 1 | rise | 7 | fall | 152.79 | 288.68 | 288.68 | 34.6 | 1064.4 | 68.74 |
| hd | extracted | xor2_1 | 1 | rise | 8 | rise | 135.89 | 288.68 | 288.68 | 38.0 | 1197.9 | 160.59 |
| hd | extracted | xor2_1 | 1 | fall | 5 | rise | 135.89 | 288.68 | 288.68 | 38.0 | 840.9 | 160.59 |
| hd | extracted | xor2_1 | 1 | fall | 6 | fall | 152.79 | 288.68 | 288.68 | 34.5 | 996.4 | 68.74 |
| hd | extracted | xor2_1 | 1 | fall | 7 | rise | 135.89 | 288.68 | 288.68 | 38.0 | 1129.9 | 160.59 |
| hd | extracted | xor2_1 | 1 | fall | 8 | fall | 152.79 | 288.68 | 288.68 | 34.6 | 1285.4 | 68.74 |
| hd | extracted | xor2_1 | 3 | rise | 5 | fall | 293.14 | 556.46 | 556.46 | 15.5 | 1236.9 | 151.10 |
| hd | extracted | xor2_1 | 3 | rise | 6 | rise | 263.31 | 556.46 | 556.46 | 16.3 | 1502.9 | 351.39 |
| hd | extracted | xor2_1 | 3 | rise | 7 | fall | 293.14 | 556.46 | 556.46 | 15.5 | 1793.4 | 151.10 |
| hd | extracted | xor2_1 | 3 | rise | 8 | rise | 263.31 | 556.46 | 556.46 | 16.3 | 2059.4 | 351.40 |
| hd | extracted | xor2_1 | 3 | fall | 5 | rise | 263.31 | 556.46 | 556.46 | 16.3 | 1360.4 | 351.39 |
| hd | extracted | xor2_1 | 3 | fall | 6 | fall | 293.15 | 556.46 | 556.46 | 15.5 | 1651.4 | 151.10 |
| hd | extracted | xor2_1 | 3 | fall | 7 | rise | 263.31 | 556.46 | 556.46 | 16.3 | 1916.9 | 351.39 |
| hd | extracted | xor2_1 | 3 | fall | 8 | fall | 293.14 | 556.46 | 556.46 | 15.5 | 2207.4 | 151.10 |
| hd | extracted | einvp_2 | 1 | rise | 5 | fall | 74.47 | 139.53 | 139.54 | 138.6 | 476.4 | 41.70 |
| hd | extracted | einvp_2 | 1 | rise | 6 | rise | 65.06 | 139.54 | 139.54 | 113.4 | 549.9 | 89.61 |
| hd | extracted | einvp_2 | 1 | rise | 7 | fall | 74.48 | 139.54 | 139.54 | 138.6 | 615.9 | 41.70 |
| hd | extracted | einvp_2 | 1 | rise | 8 | rise | 65.06 | 139.54 | 139.54 | 113.4 | 689.4 | 89.61 |
| hd | extracted | einvp_2 | 1 | fall | 5 | rise | 65.06 | 139.54 | 139.54 | 113.4 | 516.9 | 89.61 |
| hd | extracted | einvp_2 | 1 | fall | 6 | fall | 74.48 | 139.54 | 139.54 | 138.6 | 582.9 | 41.70 |
| hd | extracted | einvp_2 | 1 | fall | 7 | rise | 65.06 | 139.54 | 139.54 | 113.4 | 656.4 | 89.61 |
| hd | extracted | einvp_2 | 1 | fall | 8 | fall | 74.47 | 139.54 | 139.54 | 138.6 | 722.4 | 41.70 |
| hd | extracted | einvp_2 | 3 | rise | 5 | fall | 171.11 | 324.65 | 324.66 | 58.2 | 774.4 | 105.03 |
| hd | extracted | einvp_2 | 3 | rise | 6 | rise | 153.54 | 324.66 | 324.66 | 40.2 | 943.4 | 220.58 |
| hd | extracted | einvp_2 | 3 | rise | 7 | fall | 171.12 | 324.66 | 324.66 | 58.2 | 1098.9 | 105.04 |
| hd | extracted | einvp_2 | 3 | rise | 8 | rise | 153.54 | 324.66 | 324.66 | 40.2 | 1268.4 | 220.58 |
| hd | extracted | einvp_2 | 3 | fall | 5 | rise | 153.53 | 324.65 | 324.66 | 40.2 | 851.4 | 220.58 |
| hd | extracted | einvp_2 | 3 | fall | 6 | fall | 171.12 | 324.66 | 324.66 | 58.2 | 1006.9 | 105.04 |
| hd | extracted | einvp_2 | 3 | fall | 7 | rise | 153.54 | 324.66 | 324.66 | 40.2 | 1176.4 | 220.58 |
| hd | extracted | einvp_2 | 3 | fall | 8 | fall | 171.12 | 324.65 | 324.65 | 58.2 | 1331.9 | 105.03 |
| hdll | plain | inv_8 | 1 | rise | 5 | fall | 30.26 | 57.64 | 57.64 | 207.3 | 306.8 | 20.87 |
| hdll | plain | inv_8 | 1 | rise | 6 | rise | 27.38 | 57.64 | 57.64 | 168.5 | 337.3 | 38.29 |
| hdll | plain | inv_8 | 1 | rise | 7 | fall | 30.26 | 57.64 | 57.64 | 207.2 | 364.3 | 20.87 |
| hdll | plain | inv_8 | 1 | rise | 8 | rise | 27.38 | 57.63 | 57.64 | 168.6 | 394.8 | 38.30 |
| hdll | plain | inv_8 | 1 | fall | 5 | rise | 27.38 | 57.63 | 57.64 | 168.6 | 330.3 | 38.30 |
| hdll | plain | inv_8 | 1 | fall | 6 | fall | 30.25 | 57.64 | 57.64 | 207.2 | 357.8 | 20.87 |
| hdll | plain | inv_8 | 1 | fall | 7 | rise | 27.38 | 57.64 | 57.64 | 168.6 | 387.8 | 38.30 |
| hdll | plain | inv_8 | 1 | fall | 8 | fall | 30.25 | 57.64 | 57.64 | 207.3 | 415.3 | 20.88 |
| hdll | plain | inv_8 | 3 | rise | 5 | fall | 73.42 | 139.47 | 139.48 | 78.9 | 445.8 | 57.72 |
| hdll | plain | inv_8 | 3 | rise | 6 | rise | 66.06 | 139.48 | 139.48 | 51.3 | 518.3 | 106.01 |
| hdll | plain | inv_8 | 3 | rise | 7 | fall | 73.42 | 139.48 | 139.48 | 78.9 | 585.3 | 57.72 |
| hdll | plain | inv_8 | 3 | rise | 8 | rise | 66.06 | 139.48 | 139.48 | 51.3 | 657.8 | 106.01 |
| hdll | plain | inv_8 | 3 | fall | 5 | rise | 66.05 | 139.47 | 139.47 | 51.3 | 479.3 | 105.99 |
| hdll | plain | inv_8 | 3 | fall | 6 | fall | 73.42 | 139.47 | 139.47 | 78.9 | 546.3 | 57.72 |
| hdll | plain | inv_8 | 3 | fall | 7 | rise | 66.05 | 139.47 | 139.47 | 51.3 | 618.8 | 105.99 |
| hdll | plain | inv_8 | 3 | fall | 8 | fall | 73.42 | 139.47 | 139.47 | 78.9 | 685.8 | 57.71 |
| hdll | plain | nand3_2 | 1 | rise | 5 | fall | 47.83 | 98.73 | 98.74 | 163.6 | 389.8 | 52.02 |
| hdll | plain | nand3_2 | 1 | rise | 6 | rise | 50.91 | 98.74 | 98.74 | 139.7 | 439.8 | 48.56 |
| hdll | plain | nand3_2 | 1 | rise | 7 | fall | 47.83 | 98.73 | 98.74 | 163.6 | 488.3 | 52.02 |
| hdll | plain | nand3_2 | 1 | rise | 8 | rise | 50.90 | 98.73 | 98.74 | 139.7 | 538.8 | 48.55 |
| hdll | plain | nand3_2 | 1 | fall | 5 | rise | 50.91 | 98.75 | 98.74 | 139.7 | 395.8 | 48.55 |
| hdll | plain | nand3_2 | 1 | fall | 6 | fall | 47.84 | 98.74 | 98.74 | 163.6 | 444.3 | 52.02 |
| hdll | plain | nand3_2 | 1 | fall | 7 | rise | 50.90 | 98.72 | 98.74 | 139.7 | 494.8 | 48.56 |
| hdll | plain | nand3_2 | 1 | fall | 8 | fall | 47.82 | 98.74 | 98.74 | 163.6 | 542.8 | 52.02 |
| hdll | plain | nand3_2 | 3 | rise | 5 | fall | 107.08 | 216.01 | 216.01 | 65.3 | 595.3 | 129.52 |
| hdll | plain | nand3_2 | 3 | rise | 6 | rise | 108.92 | 216.01 | 216.02 | 54.5 | 701.8 | 126.21 |
| hdll | plain | nand3_2 | 3 | rise | 7 | fall | 107.09 | 216.02 | 216.02 | 65.3 | 811.3 | 129.52 |
| hdll | plain | nand3_2 | 3 | rise | 8 | rise | 108.92 | 216.01 | 216.01 | 54.5 | 917.8 | 126.20 |
| hdll | plain | nand3_2 | 3 | fall | 5 | rise | 108.91 | 216.00 | 216.01 | 54.5 | 591.8 | 126.20 |
| hdll | plain | nand3_2 | 3 | fall | 6 | fall | 107.09 | 216.01 | 216.01 | 65.3 | 701.3 | 129.52 |
| hdll | plain | nand3_2 | 3 | fall | 7 | rise | 108.92 | 216.01 | 216.01 | 54.5 | 807.8 | 126.20 |
| hdll | plain | nand3_2 | 3 | fall | 8 | fall | 107.09 | 216.01 | 216.01 | 65.3 | 917.3 | 129.52 |
| hdll | plain | o22ai_1 | 1 | rise | 5 | fall | 113.67 | 190.30 | 190.30 | 84.0 | 572.3 | 47.79 |
| hdll | plain | o22ai_1 | 1 | rise | 6 | rise | 76.62 | 190.30 | 190.30 | 82.0 | 644.8 | 130.52 |
| hdll | plain | o22ai_1 | 1 | rise | 7 | fall | 113.67 | 190.30 | 190.30 | 84.0 | 762.8 | 47.79 |
| hdll | plain | o22ai_1 | 1 | rise | 8 | rise | 76.62 | 190.30 | 190.30 | 82.0 | 834.8 | 130.52 |
| hdll | plain | o22ai_1 | 1 | fall | 5 | rise | 76.62 | 190.30 | 190.30 | 82.0 | 601.8 | 130.52 |
| hdll | plain | o22ai_1 | 1 | fall | 6 | fall | 113.67 | 190.30 | 190.30 | 84.0 | 719.8 | 47.79 |
| hdll | plain | o22ai_1 | 1 | fall | 7 | rise | 76.62 | 190.30 | 190.30 | 82.0 | 792.3 | 130.52 |
| hdll | plain | o22ai_1 | 1 | fall | 8 | fall | 113.67 | 190.30 | 190.30 | 84.0 | 910.3 | 47.79 |
| hdll | plain | o22ai_1 | 3 | rise | 5 | fall | 189.77 | 320.78 | 320.78 | 42.0 | 797.8 | 97.49 |
| hdll | plain | o22ai_1 | 3 | rise | 6 | rise | 131.01 | 320.78 | 320.79 | 41.9 | 928.8 | 260.84 |
| hdll | plain | o22ai_1 | 3 | rise | 7 | fall | 189.77 | 320.79 | 320.79 | 42.0 | 1118.8 | 97.49 |
| hdll | plain | o22ai_1 | 3 | rise | 8 | rise | 131.01 | 320.79 | 320.78 | 41.9 | 1249.3 | 260.83 |
| hdll | plain | o22ai_1 | 3 | fall | 5 | rise | 131.01 | 320.79 | 320.78 | 41.9 | 857.3 | 260.83 |
| hdll | plain | o22ai_1 | 3 | fall | 6 | fall | 189.77 | 320.78 | 320.78 | 42.0 | 1047.3 | 97.49 |
| hdll | plain | o22ai_1 | 3 | fall | 7 | rise | 131.01 | 320.78 | 320.79 | 41.9 | 1178.3 | 260.84 |
| hdll | plain | o22ai_1 | 3 | fall | 8 | fall | 189.77 | 320.79 | 320.79 | 42.0 | 1368.3 | 97.49 |
| hdll | plain | mux2i_1 | 1 | rise | 5 | fall | 73.88 | 152.87 | 152.88 | 125.7 | 464.3 | 63.14 |
| hdll | plain | mux2i_1 | 1 | rise | 6 | rise | 78.99 | 152.88 | 152.88 | 99.5 | 555.3 | 141.03 |
| hdll | plain | mux2i_1 | 1 | rise | 7 | fall | 73.89 | 152.88 | 152.88 | 125.7 | 617.3 | 63.14 |
| hdll | plain | mux2i_1 | 1 | rise | 8 | rise | 78.99 | 152.88 | 152.88 | 99.5 | 708.3 | 141.03 |
| hdll | plain | mux2i_1 | 1 | fall | 5 | rise | 78.99 | 152.88 | 152.88 | 99.5 | 510.3 | 141.03 |
| hdll | plain | mux2i_1 | 1 | fall | 6 | fall | 73.89 | 152.88 | 152.88 | 125.7 | 572.3 | 63.14 |
| hdll | plain | mux2i_1 | 1 | fall | 7 | rise | 78.99 | 152.88 | 152.88 | 99.5 | 662.8 | 141.03 |
| hdll | plain | mux2i_1 | 1 | fall | 8 | fall | 73.88 | 152.88 | 152.88 | 125.7 | 724.8 | 63.14 |
| hdll | plain | mux2i_1 | 3 | rise | 5 | fall | 153.13 | 301.81 | 301.83 | 64.5 | 702.3 | 131.67 |
| hdll | plain | mux2i_1 | 3 | rise | 6 | rise | 148.68 | 301.83 | 301.83 | 37.5 | 869.3 | 284.43 |
| hdll | plain | mux2i_1 | 3 | rise | 7 | fall | 153.15 | 301.83 | 301.83 | 64.5 | 1004.3 | 131.67 |
| hdll | plain | mux2i_1 | 3 | rise | 8 | rise | 148.68 | 301.83 | 301.83 | 37.5 | 1171.3 | 284.43 |
| hdll | plain | mux2i_1 | 3 | fall | 5 | rise | 148.68 | 301.83 | 301.83 | 37.5 | 782.8 | 284.43 |
| hdll | plain | mux2i_1 | 3 | fall | 6 | fall | 153.15 | 301.83 | 301.83 | 64.5 | 917.8 | 131.67 |
| hdll | plain | mux2i_1 | 3 | fall | 7 | rise | 148.68 | 301.83 | 301.83 | 37.5 | 1084.8 | 284.43 |
| hdll | plain | mux2i_1 | 3 | fall | 8 | fall | 153.15 | 301.83 | 301.83 | 64.5 | 1219.3 | 131.67 |
| hdll | plain | xor2_1 | 1 | rise | 5 | fall | 125.08 | 232.45 | 232.45 | 55.9 | 642.3 | 74.30 |
| hdll | plain | xor2_1 | 1 | rise | 6 | rise | 107.37 | 232.45 | 232.45 | 62.4 | 748.3 | 164.38 |
| hdll | plain | xor2_1 | 1 | rise | 7 | fall | 125.08 | 232.45 | 232.45 | 55.9 | 874.8 | 74.30 |
| hdll | plain | xor2_1 | 1 | rise | 8 | rise | 107.37 | 232.45 | 232.45 | 62.4 | 980.3 | 164.38 |
| hdll | plain | xor2_1 | 1 | fall | 5 | rise | 107.37 | 232.46 | 232.46 | 62.4 | 686.8 | 164.38 |
| hdll | plain | xor2_1 | 1 | fall | 6 | fall | 125.08 | 232.46 | 232.46 | 55.9 | 813.8 | 74.30 |
| hdll | plain | xor2_1 | 1 | fall | 7 | rise | 107.37 | 232.46 | 232.46 | 62.4 | 919.3 | 164.38 |
| hdll | plain | xor2_1 | 1 | fall | 8 | fall | 125.08 | 232.46 | 232.46 | 55.9 | 1046.3 | 74.30 |
| hdll | plain | xor2_1 | 3 | rise | 5 | fall | 269.66 | 495.60 | 495.60 | 22.1 | 1100.3 | 184.22 |
| hdll | plain | xor2_1 | 3 | rise | 6 | rise | 225.93 | 495.60 | 495.60 | 23.1 | 1330.3 | 403.91 |
| hdll | plain | xor2_1 | 3 | rise | 7 | fall | 269.67 | 495.60 | 495.60 | 22.1 | 1595.8 | 184.22 |
| hdll | plain | xor2_1 | 3 | rise | 8 | rise | 225.93 | 495.60 | 495.60 | 23.1 | 1825.8 | 403.91 |
| hdll | plain | xor2_1 | 3 | fall | 5 | rise | 225.93 | 495.60 | 495.60 | 23.1 | 1195.3 | 403.91 |
| hdll | plain | xor2_1 | 3 | fall | 6 | fall | 269.67 | 495.60 | 495.60 | 22.1 | 1460.8 | 184.22 |
| hdll | plain | xor2_1 | 3 | fall | 7 | rise | 225.93 | 495.60 | 495.60 | 23.1 | 1690.8 | 403.91 |
| hdll | plain | xor2_1 | 3 | fall | 8 | fall | 269.67 | 495.60 | 495.60 | 22.1 | 1956.3 | 184.22 |
| hdll | plain | einvp_2 | 1 | rise | 5 | fall | 59.75 | 109.18 | 109.18 | 206.2 | 392.8 | 38.08 |
| hdll | plain | einvp_2 | 1 | rise | 6 | rise | 49.43 | 109.18 | 109.18 | 159.6 | 450.8 | 91.30 |
| hdll | plain | einvp_2 | 1 | rise | 7 | fall | 59.75 | 109.18 | 109.18 | 206.1 | 502.3 | 38.09 |
| hdll | plain | einvp_2 | 1 | rise | 8 | rise | 49.43 | 109.18 | 109.18 | 159.6 | 560.3 | 91.30 |
| hdll | plain | einvp_2 | 1 | fall | 5 | rise | 49.43 | 109.18 | 109.18 | 159.6 | 425.8 | 91.30 |
| hdll | plain | einvp_2 | 1 | fall | 6 | fall | 59.75 | 109.18 | 109.18 | 206.1 | 476.8 | 38.09 |
| hdll | plain | einvp_2 | 1 | fall | 7 | rise | 49.43 | 109.18 | 109.18 | 159.6 | 534.8 | 91.30 |
| hdll | plain | einvp_2 | 1 | fall | 8 | fall | 59.75 | 109.18 | 109.18 | 206.1 | 586.3 | 38.09 |
| hdll | plain | einvp_2 | 3 | rise | 5 | fall | 145.86 | 265.58 | 265.59 | 81.0 | 645.8 | 102.80 |
| hdll | plain | einvp_2 | 3 | rise | 6 | rise | 119.71 | 265.59 | 265.59 | 49.1 | 784.3 | 234.84 |
| hdll | plain | einvp_2 | 3 | rise | 7 | fall | 145.87 | 265.59 | 265.59 | 81.0 | 911.3 | 102.80 |
| hdll | plain | einvp_2 | 3 | rise | 8 | rise | 119.71 | 265.59 | 265.59 | 49.1 | 1050.3 | 234.84 |
| hdll | plain | einvp_2 | 3 | fall | 5 | rise | 119.71 | 265.59 | 265.59 | 49.1 | 713.8 | 234.84 |
| hdll | plain | einvp_2 | 3 | fall | 6 | fall | 145.87 | 265.59 | 265.59 | 81.0 | 840.8 | 102.80 |
| hdll | plain | einvp_2 | 3 | fall | 7 | rise | 119.71 | 265.59 | 265.59 | 49.1 | 979.3 | 234.84 |
| hdll | plain | einvp_2 | 3 | fall | 8 | fall | 145.87 | 265.59 | 265.59 | 81.0 | 1106.3 | 102.80 |
| hdll | extracted | inv_8 | 1 | rise | 5 | fall | 40.80 | 78.43 | 78.43 | 165.1 | 342.3 | 27.38 |
| hdll | extracted | inv_8 | 1 | rise | 6 | rise | 37.63 | 78.43 | 78.43 | 149.9 | 382.8 | 56.26 |
| hdll | extracted | inv_8 | 1 | rise | 7 | fall | 40.80 | 78.43 | 78.43 | 165.1 | 420.3 | 27.39 |
| hdll | extracted | inv_8 | 1 | rise | 8 | rise | 37.64 | 78.43 | 78.43 | 149.9 | 461.3 | 56.26 |
| hdll | extracted | inv_8 | 1 | fall | 5 | rise | 37.63 | 78.43 | 78.43 | 149.9 | 372.8 | 56.26 |
| hdll | extracted | inv_8 | 1 | fall | 6 | fall | 40.80 | 78.43 | 78.43 | 165.1 | 410.8 | 27.38 |
| hdll | extracted | inv_8 | 1 | fall | 7 | rise | 37.63 | 78.43 | 78.43 | 149.9 | 451.3 | 56.26 |
| hdll | extracted | inv_8 | 1 | fall | 8 | fall | 40.80 | 78.43 | 78.43 | 165.1 | 489.3 | 27.38 |
| hdll | extracted | inv_8 | 3 | rise | 5 | fall | 91.39 | 178.35 | 178.35 | 67.8 | 505.8 | 70.28 |
| hdll | extracted | inv_8 | 3 | rise | 6 | rise | 86.97 | 178.35 | 178.34 | 50.9 | 599.8 | 146.57 |
| hdll | extracted | inv_8 | 3 | rise | 7 | fall | 91.39 | 178.34 | 178.34 | 67.8 | 683.8 | 70.26 |
| hdll | extracted | inv_8 | 3 | rise | 8 | rise | 86.95 | 178.34 | 178.34 | 50.9 | 778.3 | 146.57 |
| hdll | extracted | inv_8 | 3 | fall | 5 | rise | 86.96 | 178.35 | 178.34 | 50.9 | 556.3 | 146.57 |
| hdll | extracted | inv_8 | 3 | fall | 6 | fall | 91.39 | 178.34 | 178.34 | 67.8 | 640.3 | 70.26 |
| hdll | extracted | inv_8 | 3 | fall | 7 | rise | 86.95 | 178.34 | 178.34 | 50.9 | 734.8 | 146.57 |
| hdll | extracted | inv_8 | 3 | fall | 8 | fall | 91.39 | 178.34 | 178.34 | 67.8 | 818.8 | 70.26 |
| hdll | extracted | nand3_2 | 1 | rise | 5 | fall | 66.48 | 138.58 | 138.59 | 110.4 | 458.8 | 69.25 |
| hdll | extracted | nand3_2 | 1 | rise | 6 | rise | 72.11 | 138.59 | 138.59 | 109.1 | 530.3 | 74.16 |
| hdll | extracted | nand3_2 | 1 | rise | 7 | fall | 66.48 | 138.59 | 138.59 | 110.4 | 597.3 | 69.26 |
| hdll | extracted | nand3_2 | 1 | rise | 8 | rise | 72.10 | 138.59 | 138.59 | 109.1 | 668.8 | 74.17 |
| hdll | extracted | nand3_2 | 1 | fall | 5 | rise | 72.10 | 138.58 | 138.59 | 109.1 | 471.3 | 74.16 |
| hdll | extracted | nand3_2 | 1 | fall | 6 | fall | 66.48 | 138.59 | 138.59 | 110.4 | 538.3 | 69.26 |
| hdll | extracted | nand3_2 | 1 | fall | 7 | rise | 72.11 | 138.59 | 138.59 | 109.1 | 609.8 | 74.17 |
| hdll | extracted | nand3_2 | 1 | fall | 8 | fall | 66.48 | 138.59 | 138.59 | 110.4 | 676.8 | 69.26 |
| hdll | extracted | nand3_2 | 3 | rise | 5 | fall | 133.33 | 275.00 | 275.01 | 50.1 | 693.3 | 148.44 |
| hdll | extracted | nand3_2 | 3 | rise | 6 | rise | 141.67 | 275.01 | 275.01 | 48.2 | 834.3 | 167.87 |
| hdll | extracted | nand3_2 | 3 | rise | 7 | fall | 133.34 | 275.01 | 275.01 | 50.1 | 968.3 | 148.44 |
| hdll | extracted | nand3_2 | 3 | rise | 8 | rise | 141.67 | 275.01 | 275.01 | 48.2 | 1109.3 | 167.87 |
| hdll | extracted | nand3_2 | 3 | fall | 5 | rise | 141.66 | 275.00 | 275.01 | 48.2 | 703.3 | 167.87 |
| hdll | extracted | nand3_2 | 3 | fall | 6 | fall | 133.34 | 275.01 | 275.01 | 50.1 | 837.8 | 148.44 |
| hdll | extracted | nand3_2 | 3 | fall | 7 | rise | 141.67 | 275.01 | 275.01 | 48.2 | 978.3 | 167.87 |
| hdll | extracted | nand3_2 | 3 | fall | 8 | fall | 133.34 | 275.01 | 275.01 | 50.1 | 1112.8 | 148.44 |
| hdll | extracted | o22ai_1 | 1 | rise | 5 | fall | 189.94 | 295.75 | 295.75 | 50.4 | 772.8 | 66.59 |
| hdll | extracted | o22ai_1 | 1 | rise | 6 | rise | 105.81 | 295.76 | 295.75 | 58.4 | 872.3 | 220.71 |
| hdll | extracted | o22ai_1 | 1 | rise | 7 | fall | 189.94 | 295.75 | 295.75 | 50.4 | 1068.3 | 66.59 |
| hdll | extracted | o22ai_1 | 1 | rise | 8 | rise | 105.81 | 295.75 | 295.75 | 58.4 | 1167.8 | 220.72 |
| hdll | extracted | o22ai_1 | 1 | fall | 5 | rise | 105.81 | 295.75 | 295.76 | 58.4 | 816.8 | 220.71 |
| hdll | extracted | o22ai_1 | 1 | fall | 6 | fall | 189.94 | 295.75 | 295.75 | 50.4 | 1013.3 | 66.59 |
| hdll | extracted | o22ai_1 | 1 | fall | 7 | rise | 105.81 | 295.76 | 295.75 | 58.4 | 1112.8 | 220.71 |
| hdll | extracted | o22ai_1 | 1 | fall | 8 | fall | 189.94 | 295.75 | 295.75 | 50.4 | 1308.8 | 66.60 |
| hdll | extracted | o22ai_1 | 3 | rise | 5 | fall | 288.38 | 461.49 | 461.49 | 27.8 | 1057.8 | 125.62 |
| hdll | extracted | o22ai_1 | 3 | rise | 6 | rise | 173.10 | 461.49 | 461.49 | 33.1 | 1229.8 | 394.61 |
| hdll | extracted | o22ai_1 | 3 | rise | 7 | fall | 288.38 | 461.49 | 461.49 | 27.8 | 1519.3 | 125.62 |
| hdll | extracted | o22ai_1 | 3 | rise | 8 | rise | 173.10 | 461.49 | 461.49 | 33.1 | 1691.3 | 394.61 |
| hdll | extracted | o22ai_1 | 3 | fall | 5 | rise | 173.10 | 461.49 | 461.49 | 33.1 | 1142.8 | 394.61 |
| hdll | extracted | o22ai_1 | 3 | fall | 6 | fall | 288.38 | 461.49 | 461.49 | 27.8 | 1432.3 | 125.62 |
| hdll | extracted | o22ai_1 | 3 | fall | 7 | rise | 173.10 | 461.49 | 461.49 | 33.1 | 1604.3 | 394.61 |
| hdll | extracted | o22ai_1 | 3 | fall | 8 | fall | 288.38 | 461.49 | 461.49 | 27.8 | 1893.8 | 125.62 |
| hdll | extracted | mux2i_1 | 1 | rise | 5 | fall | 96.90 | 197.99 | 197.99 | 89.7 | 537.8 | 80.45 |
| hdll | extracted | mux2i_1 | 1 | rise | 6 | rise | 101.08 | 197.99 | 197.99 | 81.2 | 650.8 | 202.48 |
| hdll | extracted | mux2i_1 | 1 | rise | 7 | fall | 96.91 | 197.99 | 197.99 | 89.7 | 735.8 | 80.45 |
| hdll | extracted | mux2i_1 | 1 | rise | 8 | rise | 101.08 | 197.99 | 197.99 | 81.2 | 848.8 | 202.48 |
| hdll | extracted | mux2i_1 | 1 | fall | 5 | rise | 101.08 | 197.99 | 197.99 | 81.2 | 598.3 | 202.49 |
| hdll | extracted | mux2i_1 | 1 | fall | 6 | fall | 96.91 | 197.99 | 197.99 | 89.7 | 683.3 | 80.45 |
| hdll | extracted | mux2i_1 | 1 | fall | 7 | rise | 101.08 | 197.99 | 197.99 | 81.2 | 796.3 | 202.49 |
| hdll | extracted | mux2i_1 | 1 | fall | 8 | fall | 96.91 | 197.99 | 197.99 | 89.7 | 881.3 | 80.45 |
| hdll | extracted | mux2i_1 | 3 | rise | 5 | fall | 194.90 | 384.98 | 384.99 | 48.9 | 831.8 | 162.24 |
| hdll | extracted | mux2i_1 | 3 | rise | 6 | rise | 190.08 | 384.99 | 384.99 | 33.4 | 1043.3 | 387.14 |
| hdll | extracted | mux2i_1 | 3 | rise | 7 | fall | 194.91 | 384.99 | 384.99 | 48.9 | 1216.8 | 162.24 |
| hdll | extracted | mux2i_1 | 3 | rise | 8 | rise | 190.08 | 384.99 | 384.99 | 33.4 | 1428.3 | 387.14 |
| hdll | extracted | mux2i_1 | 3 | fall | 5 | rise | 190.07 | 384.99 | 384.99 | 33.4 | 944.8 | 387.14 |
| hdll | extracted | mux2i_1 | 3 | fall | 6 | fall | 194.92 | 384.99 | 384.99 | 48.9 | 1118.3 | 162.24 |
| hdll | extracted | mux2i_1 | 3 | fall | 7 | rise | 190.08 | 384.99 | 384.99 | 33.4 | 1329.8 | 387.14 |
| hdll | extracted | mux2i_1 | 3 | fall | 8 | fall | 194.92 | 384.99 | 384.99 | 48.9 | 1503.3 | 162.24 |
| hdll | extracted | xor2_1 | 1 | rise | 5 | fall | 182.80 | 341.18 | 341.18 | 35.7 | 837.3 | 100.46 |
| hdll | extracted | xor2_1 | 1 | rise | 6 | rise | 158.38 | 341.18 | 341.18 | 39.9 | 992.8 | 256.53 |
| hdll | extracted | xor2_1 | 1 | rise | 7 | fall | 182.80 | 341.18 | 341.18 | 35.7 | 1178.3 | 100.46 |
| hdll | extracted | xor2_1 | 1 | rise | 8 | rise | 158.38 | 341.18 | 341.18 | 39.9 | 1334.3 | 256.53 |
| hdll | extracted | xor2_1 | 1 | fall | 5 | rise | 158.39 | 341.19 | 341.19 | 39.9 | 915.3 | 256.53 |
| hdll | extracted | xor2_1 | 1 | fall | 6 | fall | 182.80 | 341.18 | 341.18 | 35.7 | 1100.8 | 100.46 |
| hdll | extracted | xor2_1 | 1 | fall | 7 | rise | 158.38 | 341.18 | 341.18 | 39.9 | 1256.3 | 256.53 |
| hdll | extracted | xor2_1 | 1 | fall | 8 | fall | 182.80 | 341.18 | 341.18 | 35.7 | 1442.3 | 100.46 |
| hdll | extracted | xor2_1 | 3 | rise | 5 | fall | 354.07 | 660.26 | 660.26 | 16.3 | 1385.8 | 222.13 |
| hdll | extracted | xor2_1 | 3 | rise | 6 | rise | 306.19 | 660.26 | 660.26 | 17.3 | 1696.8 | 560.19 |
| hdll | extracted | xor2_1 | 3 | rise | 7 | fall | 354.07 | 660.26 | 660.26 | 16.3 | 2046.3 | 222.13 |
| hdll | extracted | xor2_1 | 3 | rise | 8 | rise | 306.19 | 660.26 | 660.26 | 17.3 | 2357.3 | 560.19 |
| hdll | extracted | xor2_1 | 3 | fall | 5 | rise | 306.19 | 660.26 | 660.26 | 17.3 | 1537.8 | 560.19 |
| hdll | extracted | xor2_1 | 3 | fall | 6 | fall | 354.07 | 660.26 | 660.26 | 16.3 | 1886.8 | 222.13 |
| hdll | extracted | xor2_1 | 3 | fall | 7 | rise | 306.19 | 660.26 | 660.26 | 17.3 | 2197.8 | 560.19 |
| hdll | extracted | xor2_1 | 3 | fall | 8 | fall | 354.07 | 660.26 | 660.26 | 16.3 | 2547.3 | 222.13 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 5 | fall | 88.66 | 164.04 | 164.04 | 140.8 | 485.8 | 60.82 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 6 | rise | 75.38 | 164.04 | 164.04 | 119.0 | 571.8 | 142.70 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 7 | fall | 88.66 | 164.04 | 164.04 | 140.8 | 649.8 | 60.82 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 8 | rise | 75.38 | 164.04 | 164.04 | 119.0 | 735.8 | 142.70 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 5 | rise | 75.38 | 164.04 | 164.04 | 119.0 | 529.8 | 142.71 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 6 | fall | 88.67 | 164.04 | 164.04 | 140.8 | 607.8 | 60.82 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 7 | rise | 75.38 | 164.04 | 164.04 | 119.0 | 693.8 | 142.71 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 8 | fall | 88.67 | 164.04 | 164.04 | 140.8 | 771.8 | 60.82 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 5 | fall | 205.81 | 383.55 | 383.56 | 59.7 | 835.8 | 152.13 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 6 | rise | 177.74 | 383.56 | 383.56 | 41.6 | 1036.3 | 348.14 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 7 | fall | 205.82 | 383.56 | 383.56 | 59.7 | 1219.3 | 152.13 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 8 | rise | 177.74 | 383.56 | 383.56 | 41.6 | 1419.8 | 348.14 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 5 | rise | 177.74 | 383.55 | 383.56 | 41.6 | 933.3 | 348.14 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 6 | fall | 205.82 | 383.56 | 383.56 | 59.7 | 1116.3 | 152.13 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 7 | rise | 177.74 | 383.56 | 383.56 | 41.6 | 1316.8 | 348.14 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 8 | fall | 205.82 | 383.56 | 383.56 | 59.7 | 1499.8 | 152.13 |

## Overshoot against eqn. 10

ngspice's overshoot above VDD of a falling stage output (and undershoot below 0 of a rising one), the mean over stages 5 to 8, beside the capacitive divider of eqn. 10, VDD C_M / (C_M + C_out + C_L), with C_M the chain pin's clamp-held Miller part of the input's edge, C_out the output node's own capacitance from a small-signal AC run with the inputs static, and C_L the fan-out times the chain pin's clamp-held capacitance of the output's edge. A comparison, not a gate. Note that the clamp-held Miller part counts the charge only as far as the output moves within the input's own edge, so on a chain's faster edge, where the output has barely left its rail when the input arrives, C_M and eqn. 10's figure nearly vanish while ngspice's peak does not.

| library | netlist | cell | fan-out | output | ngspice mV | eqn. 10 mV | ratio | C_M fF | C_out fF | C_L fF |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | plain | inv_8 | 1 | fall | 189.0 | 186.8 | 0.99 | 2.494 | 7.935 | 13.605 |
| hd | plain | inv_8 | 1 | rise | 163.9 | 91.1 | 0.56 | 1.064 | 6.014 | 13.947 |
| hd | plain | inv_8 | 3 | fall | 70.9 | 87.6 | 1.24 | 2.494 | 7.935 | 40.816 |
| hd | plain | inv_8 | 3 | rise | 50.6 | 39.1 | 0.77 | 1.064 | 6.014 | 41.842 |
| hd | plain | nand3_2 | 1 | fall | 147.7 | 186.3 | 1.26 | 0.774 | 3.306 | 3.401 |
| hd | plain | nand3_2 | 1 | rise | 140.6 | 129.2 | 0.92 | 0.562 | 4.077 | 3.195 |
| hd | plain | nand3_2 | 3 | fall | 58.8 | 97.6 | 1.66 | 0.774 | 3.306 | 10.204 |
| hd | plain | nand3_2 | 3 | rise | 56.6 | 71.1 | 1.26 | 0.562 | 4.077 | 9.586 |
| hd | plain | o22ai_1 | 1 | fall | 75.5 | 64.5 | 0.85 | 0.148 | 2.201 | 1.775 |
| hd | plain | o22ai_1 | 1 | rise | 80.0 | 15.6 | 0.19 | 0.040 | 2.791 | 1.836 |
| hd | plain | o22ai_1 | 3 | fall | 37.7 | 34.6 | 0.92 | 0.148 | 2.201 | 5.325 |
| hd | plain | o22ai_1 | 3 | rise | 41.6 | 8.7 | 0.21 | 0.040 | 2.791 | 5.509 |
| hd | plain | mux2i_1 | 1 | fall | 117.6 | 123.6 | 1.05 | 0.410 | 4.018 | 1.546 |
| hd | plain | mux2i_1 | 1 | rise | 99.4 | 103.6 | 1.04 | 0.201 | 1.649 | 1.643 |
| hd | plain | mux2i_1 | 3 | fall | 59.5 | 81.4 | 1.37 | 0.410 | 4.018 | 4.638 |
| hd | plain | mux2i_1 | 3 | rise | 38.2 | 53.4 | 1.40 | 0.201 | 1.649 | 4.930 |
| hd | plain | xor2_1 | 1 | fall | 50.4 | 37.0 | 0.73 | 0.115 | 1.880 | 3.595 |
| hd | plain | xor2_1 | 1 | rise | 62.7 | 23.8 | 0.38 | 0.068 | 1.391 | 3.669 |
| hd | plain | xor2_1 | 3 | fall | 19.8 | 16.2 | 0.82 | 0.115 | 1.880 | 10.786 |
| hd | plain | xor2_1 | 3 | rise | 23.6 | 9.8 | 0.42 | 0.068 | 1.391 | 11.006 |
| hd | plain | einvp_2 | 1 | fall | 191.1 | 193.0 | 1.01 | 0.822 | 3.766 | 3.082 |
| hd | plain | einvp_2 | 1 | rise | 157.4 | 85.9 | 0.55 | 0.285 | 2.395 | 3.287 |
| hd | plain | einvp_2 | 3 | fall | 74.3 | 107.0 | 1.44 | 0.822 | 3.766 | 9.247 |
| hd | plain | einvp_2 | 3 | rise | 49.5 | 40.9 | 0.83 | 0.285 | 2.395 | 9.861 |
| hd | extracted | inv_8 | 1 | fall | 159.6 | 193.1 | 1.21 | 3.317 | 12.121 | 15.476 |
| hd | extracted | inv_8 | 1 | rise | 139.6 | 101.6 | 0.73 | 1.537 | 9.872 | 15.819 |
| hd | extracted | inv_8 | 3 | fall | 64.9 | 96.5 | 1.49 | 3.317 | 12.121 | 46.427 |
| hd | extracted | inv_8 | 3 | rise | 46.7 | 47.0 | 1.01 | 1.537 | 9.872 | 47.457 |
| hd | extracted | nand3_2 | 1 | fall | 103.2 | 151.0 | 1.46 | 0.891 | 5.807 | 3.920 |
| hd | extracted | nand3_2 | 1 | rise | 104.0 | 109.1 | 1.05 | 0.661 | 6.532 | 3.704 |
| hd | extracted | nand3_2 | 3 | fall | 47.0 | 86.8 | 1.85 | 0.891 | 5.807 | 11.761 |
| hd | extracted | nand3_2 | 3 | rise | 46.9 | 65.0 | 1.38 | 0.661 | 6.532 | 11.112 |
| hd | extracted | o22ai_1 | 1 | fall | 49.6 | 50.5 | 1.02 | 0.162 | 3.482 | 2.116 |
| hd | extracted | o22ai_1 | 1 | rise | 58.9 | 13.9 | 0.24 | 0.052 | 4.482 | 2.202 |
| hd | extracted | o22ai_1 | 3 | fall | 26.9 | 29.1 | 1.08 | 0.162 | 3.482 | 6.347 |
| hd | extracted | o22ai_1 | 3 | rise | 33.1 | 8.4 | 0.25 | 0.052 | 4.482 | 6.607 |
| hd | extracted | mux2i_1 | 1 | fall | 87.0 | 102.0 | 1.17 | 0.454 | 5.672 | 1.888 |
| hd | extracted | mux2i_1 | 1 | rise | 72.1 | 84.6 | 1.17 | 0.233 | 2.746 | 1.986 |
| hd | extracted | mux2i_1 | 3 | fall | 47.4 | 69.3 | 1.46 | 0.454 | 5.672 | 5.664 |
| hd | extracted | mux2i_1 | 3 | rise | 30.7 | 47.0 | 1.53 | 0.233 | 2.746 | 5.957 |
| hd | extracted | xor2_1 | 1 | fall | 34.6 | 17.4 | 0.50 | 0.073 | 3.428 | 4.077 |
| hd | extracted | xor2_1 | 1 | rise | 38.0 | -0.4 | -0.01 | -0.002 | 3.203 | 4.196 |
| hd | extracted | xor2_1 | 3 | fall | 15.5 | 8.4 | 0.54 | 0.073 | 3.428 | 12.232 |
| hd | extracted | xor2_1 | 3 | rise | 16.3 | -0.2 | -0.01 | -0.002 | 3.203 | 12.589 |
| hd | extracted | einvp_2 | 1 | fall | 138.6 | 177.7 | 1.28 | 0.863 | 4.237 | 3.646 |
| hd | extracted | einvp_2 | 1 | rise | 113.4 | 84.1 | 0.74 | 0.345 | 3.217 | 3.832 |
| hd | extracted | einvp_2 | 3 | fall | 58.2 | 96.9 | 1.67 | 0.863 | 4.237 | 10.938 |
| hd | extracted | einvp_2 | 3 | rise | 40.2 | 41.3 | 1.03 | 0.345 | 3.217 | 11.497 |
| hdll | plain | inv_8 | 1 | fall | 207.2 | 158.4 | 0.76 | 2.471 | 10.826 | 14.781 |
| hdll | plain | inv_8 | 1 | rise | 168.6 | 92.6 | 0.55 | 1.212 | 6.778 | 15.552 |
| hdll | plain | inv_8 | 3 | fall | 78.9 | 77.2 | 0.98 | 2.471 | 10.826 | 44.343 |
| hdll | plain | inv_8 | 3 | rise | 51.3 | 39.9 | 0.78 | 1.212 | 6.778 | 46.655 |
| hdll | plain | nand3_2 | 1 | fall | 163.6 | 157.8 | 0.96 | 0.739 | 3.994 | 3.695 |
| hdll | plain | nand3_2 | 1 | rise | 139.7 | 140.4 | 1.00 | 0.677 | 4.403 | 3.605 |
| hdll | plain | nand3_2 | 3 | fall | 65.3 | 84.1 | 1.29 | 0.739 | 3.994 | 11.086 |
| hdll | plain | nand3_2 | 3 | rise | 54.5 | 76.7 | 1.41 | 0.677 | 4.403 | 10.815 |
| hdll | plain | o22ai_1 | 1 | fall | 84.0 | 57.3 | 0.68 | 0.144 | 2.429 | 1.954 |
| hdll | plain | o22ai_1 | 1 | rise | 82.0 | 16.5 | 0.20 | 0.046 | 2.925 | 2.035 |
| hdll | plain | o22ai_1 | 3 | fall | 42.0 | 30.7 | 0.73 | 0.144 | 2.429 | 5.861 |
| hdll | plain | o22ai_1 | 3 | rise | 41.9 | 9.1 | 0.22 | 0.046 | 2.925 | 6.105 |
| hdll | plain | mux2i_1 | 1 | fall | 125.7 | 104.3 | 0.83 | 0.405 | 4.902 | 1.675 |
| hdll | plain | mux2i_1 | 1 | rise | 99.5 | 107.6 | 1.08 | 0.235 | 1.851 | 1.847 |
| hdll | plain | mux2i_1 | 3 | fall | 64.5 | 70.5 | 1.09 | 0.405 | 4.902 | 5.025 |
| hdll | plain | mux2i_1 | 3 | rise | 37.5 | 55.5 | 1.48 | 0.235 | 1.851 | 5.540 |
| hdll | plain | xor2_1 | 1 | fall | 55.9 | 32.4 | 0.58 | 0.113 | 2.164 | 3.972 |
| hdll | plain | xor2_1 | 1 | rise | 62.4 | 24.9 | 0.40 | 0.077 | 1.389 | 4.058 |
| hdll | plain | xor2_1 | 3 | fall | 22.1 | 14.3 | 0.65 | 0.113 | 2.164 | 11.916 |
| hdll | plain | xor2_1 | 3 | rise | 23.1 | 10.1 | 0.44 | 0.077 | 1.389 | 12.173 |
| hdll | plain | einvp_2 | 1 | fall | 206.1 | 183.7 | 0.89 | 0.811 | 3.803 | 3.338 |
| hdll | plain | einvp_2 | 1 | rise | 159.6 | 84.3 | 0.53 | 0.310 | 2.623 | 3.693 |
| hdll | plain | einvp_2 | 3 | fall | 81.0 | 99.9 | 1.23 | 0.811 | 3.803 | 10.015 |
| hdll | plain | einvp_2 | 3 | rise | 49.1 | 39.9 | 0.81 | 0.310 | 2.623 | 11.080 |
| hdll | extracted | inv_8 | 1 | fall | 165.1 | 183.1 | 1.11 | 3.408 | 13.388 | 16.708 |
| hdll | extracted | inv_8 | 1 | rise | 149.9 | 87.7 | 0.59 | 1.414 | 10.255 | 17.348 |
| hdll | extracted | inv_8 | 3 | fall | 67.8 | 91.7 | 1.35 | 3.408 | 13.388 | 50.124 |
| hdll | extracted | inv_8 | 3 | rise | 50.9 | 39.9 | 0.78 | 1.414 | 10.255 | 52.045 |
| hdll | extracted | nand3_2 | 1 | fall | 110.4 | 152.3 | 1.38 | 0.918 | 5.723 | 4.214 |
| hdll | extracted | nand3_2 | 1 | rise | 109.1 | 104.5 | 0.96 | 0.665 | 6.729 | 4.072 |
| hdll | extracted | nand3_2 | 3 | fall | 50.1 | 85.7 | 1.71 | 0.918 | 5.723 | 12.642 |
| hdll | extracted | nand3_2 | 3 | rise | 48.2 | 61.1 | 1.27 | 0.665 | 6.729 | 12.216 |
| hdll | extracted | o22ai_1 | 1 | fall | 50.4 | 46.9 | 0.93 | 0.160 | 3.699 | 2.298 |
| hdll | extracted | o22ai_1 | 1 | rise | 58.4 | 10.3 | 0.18 | 0.041 | 4.802 | 2.400 |
| hdll | extracted | o22ai_1 | 3 | fall | 27.8 | 26.9 | 0.97 | 0.160 | 3.699 | 6.894 |
| hdll | extracted | o22ai_1 | 3 | rise | 33.1 | 6.2 | 0.19 | 0.041 | 4.802 | 7.201 |
| hdll | extracted | mux2i_1 | 1 | fall | 89.7 | 93.5 | 1.04 | 0.457 | 6.322 | 2.029 |
| hdll | extracted | mux2i_1 | 1 | rise | 81.2 | 69.7 | 0.86 | 0.198 | 2.753 | 2.170 |
| hdll | extracted | mux2i_1 | 3 | fall | 48.9 | 64.0 | 1.31 | 0.457 | 6.322 | 6.087 |
| hdll | extracted | mux2i_1 | 3 | rise | 33.4 | 37.7 | 1.13 | 0.198 | 2.753 | 6.509 |
| hdll | extracted | xor2_1 | 1 | fall | 35.7 | 18.0 | 0.50 | 0.084 | 3.899 | 4.406 |
| hdll | extracted | xor2_1 | 1 | rise | 39.9 | -0.8 | -0.02 | -0.003 | 3.401 | 4.560 |
| hdll | extracted | xor2_1 | 3 | fall | 16.3 | 8.8 | 0.54 | 0.084 | 3.899 | 13.218 |
| hdll | extracted | xor2_1 | 3 | rise | 17.3 | -0.4 | -0.02 | -0.003 | 3.401 | 13.680 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 140.8 | 161.9 | 1.15 | 0.865 | 4.835 | 3.916 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 119.0 | 67.3 | 0.57 | 0.293 | 3.356 | 4.190 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 59.7 | 89.2 | 1.49 | 0.865 | 4.835 | 11.748 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 41.6 | 32.5 | 0.78 | 0.293 | 3.356 | 12.571 |

## Characteristic slews and edges

The 20-80% slew of stages 5 to 8 over the library's slew derate, fan-out 1, and the normalised edge (v / VDD at -1, -0.5, 0, 0.5, 1 slews from mid-rail). The whole edges are in build/chains/LIBRARY/NETLIST/CELL.json; pictures: build/reports/chain_edges_rise.png, build/reports/chain_edges_fall.png (not committed).

| library | netlist | cell | rise slew ps | fall slew ps | rising edge | falling edge |
|---|---|---|---|---|---|---|
| hd | plain | inv_8 | 27.95 | 14.29 | -0.084 0.125 0.500 0.766 0.886 | 1.032 0.807 0.500 0.206 0.056 |
| hd | plain | nand3_2 | 35.18 | 35.54 | -0.049 0.182 0.500 0.787 0.918 | 1.074 0.854 0.500 0.228 0.101 |
| hd | plain | o22ai_1 | 95.89 | 32.58 | -0.042 0.211 0.500 0.809 0.928 | 1.000 0.811 0.500 0.209 0.068 |
| hd | plain | mux2i_1 | 98.76 | 41.81 | -0.020 0.004 0.500 0.749 0.858 | 0.966 0.769 0.500 0.162 0.039 |
| hd | plain | xor2_1 | 117.38 | 48.90 | -0.028 0.189 0.500 0.793 0.924 | 0.984 0.799 0.500 0.199 0.062 |
| hd | plain | einvp_2 | 63.81 | 25.77 | -0.058 0.099 0.500 0.765 0.866 | 1.021 0.801 0.500 0.201 0.061 |
| hd | extracted | inv_8 | 36.46 | 18.95 | -0.071 0.128 0.500 0.768 0.885 | 1.021 0.803 0.500 0.202 0.053 |
| hd | extracted | nand3_2 | 49.65 | 49.31 | -0.035 0.185 0.500 0.789 0.922 | 1.048 0.841 0.500 0.223 0.096 |
| hd | extracted | o22ai_1 | 137.43 | 45.16 | -0.032 0.212 0.500 0.810 0.934 | 0.999 0.809 0.500 0.207 0.066 |
| hd | extracted | mux2i_1 | 129.02 | 56.83 | -0.016 0.017 0.500 0.750 0.864 | 0.968 0.771 0.500 0.164 0.037 |
| hd | extracted | xor2_1 | 160.59 | 68.74 | -0.018 0.186 0.500 0.791 0.925 | 0.976 0.796 0.500 0.196 0.058 |
| hd | extracted | einvp_2 | 89.61 | 41.70 | -0.048 0.115 0.500 0.767 0.871 | 1.018 0.806 0.500 0.205 0.072 |
| hdll | plain | inv_8 | 38.30 | 20.87 | -0.090 0.121 0.500 0.763 0.888 | 1.042 0.808 0.500 0.207 0.056 |
| hdll | plain | nand3_2 | 48.55 | 52.02 | -0.046 0.180 0.500 0.785 0.917 | 1.083 0.852 0.500 0.227 0.099 |
| hdll | plain | o22ai_1 | 130.52 | 47.79 | -0.044 0.203 0.500 0.802 0.923 | 0.997 0.803 0.500 0.203 0.066 |
| hdll | plain | mux2i_1 | 141.03 | 63.14 | -0.019 -0.003 0.500 0.744 0.855 | 0.960 0.763 0.500 0.153 0.035 |
| hdll | plain | xor2_1 | 164.38 | 74.30 | -0.027 0.182 0.500 0.788 0.922 | 0.988 0.797 0.500 0.197 0.061 |
| hdll | plain | einvp_2 | 91.30 | 38.09 | -0.056 0.087 0.500 0.760 0.865 | 1.025 0.800 0.500 0.200 0.059 |
| hdll | extracted | inv_8 | 56.26 | 27.38 | -0.077 0.133 0.500 0.770 0.884 | 1.023 0.804 0.500 0.204 0.052 |
| hdll | extracted | nand3_2 | 74.16 | 69.26 | -0.034 0.187 0.500 0.791 0.920 | 1.050 0.840 0.500 0.223 0.094 |
| hdll | extracted | o22ai_1 | 220.72 | 66.59 | -0.029 0.217 0.500 0.814 0.937 | 0.994 0.807 0.500 0.206 0.066 |
| hdll | extracted | mux2i_1 | 202.48 | 80.45 | -0.014 0.016 0.500 0.757 0.867 | 0.970 0.774 0.500 0.168 0.036 |
| hdll | extracted | xor2_1 | 256.53 | 100.46 | -0.018 0.192 0.500 0.795 0.928 | 0.971 0.794 0.500 0.195 0.059 |
| hdll | extracted, left out | einvp_2 | 142.71 | 60.82 | -0.047 0.123 0.500 0.770 0.877 | 1.016 0.806 0.500 0.205 0.070 |
