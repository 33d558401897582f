# Chains of identical stages

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad.

Eleven stages of each cell, side inputs at the chain's ties, the head driven by the library's driver waveform at the middle index_1 slew, the last stage loaded by a twelfth; fan-outs 1 and 3; time step 1 ps. A node leaves its rail at its last crossing of the rail offset by 1 mV into the swing. td is the stage's initial delay (tdf where its output falls, tdr where it rises), tg = td(k) + td(k + 1) and tp the time between like edges of nodes k - 1 and k + 1 at VDD/2. Every chain passed the DC check (eleven inversions) and the convergence check (pair delays of stages 5 and 7 within 0.5%).

The chain hd-plain-tt.sky130_fd_sc_hd__inv_8.fo1.step0.5ps was run again at half the step: every td, tg and tp within 0.5% or 0.1 ps.

## tg against tp

Least squares over 384 points (every chain, both head edges, stages 5 to 8): tg = 0.99999 tp +0.0009 ps, r = 1.000000, largest residual -0.0289 ps. Initial delays due to capacitive feedthrough in CMOS inverter chains, Section 4, states that the gate initial delay tg equals the propagation delay tp (slope 1, intercept 0). The section gives the reason too: once a chain has settled, nodes k - 1 and k + 1 carry the same waveform shifted in time, so tg and tp span one interval. The fit therefore measures how far stages 5 to 8 are from that settled state, which the convergence check also bounds, and says nothing about the devices.

## Stages 5 to 8

| library | netlist | cell | fan-out | head | stage | output | td ps | tg ps | tp ps | past the rail mV | at ps | slew ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | plain | inv_8 | 1 | rise | 5 | fall | 27.68 | 52.97 | 52.96 | 188.7 | 324.6 | 14.30 |
| hd | plain | inv_8 | 1 | rise | 6 | rise | 25.29 | 52.96 | 52.96 | 163.5 | 352.6 | 27.96 |
| hd | plain | inv_8 | 1 | rise | 7 | fall | 27.67 | 52.96 | 52.96 | 188.8 | 377.6 | 14.29 |
| hd | plain | inv_8 | 1 | rise | 8 | rise | 25.29 | 52.96 | 52.96 | 163.6 | 405.6 | 27.96 |
| hd | plain | inv_8 | 1 | fall | 5 | rise | 25.29 | 52.97 | 52.96 | 163.5 | 358.6 | 27.95 |
| hd | plain | inv_8 | 1 | fall | 6 | fall | 27.68 | 52.96 | 52.96 | 188.8 | 383.6 | 14.31 |
| hd | plain | inv_8 | 1 | fall | 7 | rise | 25.28 | 52.96 | 52.96 | 163.5 | 411.6 | 27.95 |
| hd | plain | inv_8 | 1 | fall | 8 | fall | 27.68 | 52.96 | 52.96 | 188.8 | 436.6 | 14.31 |
| hd | plain | inv_8 | 3 | rise | 5 | fall | 65.81 | 127.91 | 127.91 | 70.9 | 456.6 | 39.61 |
| hd | plain | inv_8 | 3 | rise | 6 | rise | 62.10 | 127.91 | 127.91 | 50.6 | 524.6 | 77.32 |
| hd | plain | inv_8 | 3 | rise | 7 | fall | 65.81 | 127.91 | 127.91 | 70.9 | 584.6 | 39.61 |
| hd | plain | inv_8 | 3 | rise | 8 | rise | 62.10 | 127.91 | 127.91 | 50.6 | 652.6 | 77.32 |
| hd | plain | inv_8 | 3 | fall | 5 | rise | 62.10 | 127.90 | 127.91 | 50.5 | 497.6 | 77.32 |
| hd | plain | inv_8 | 3 | fall | 6 | fall | 65.80 | 127.91 | 127.91 | 70.9 | 557.6 | 39.61 |
| hd | plain | inv_8 | 3 | fall | 7 | rise | 62.11 | 127.91 | 127.91 | 50.5 | 625.6 | 77.32 |
| hd | plain | inv_8 | 3 | fall | 8 | fall | 65.80 | 127.91 | 127.90 | 70.9 | 685.6 | 39.61 |
| hd | plain | nand3_2 | 1 | rise | 5 | fall | 43.50 | 90.18 | 90.17 | 147.7 | 403.6 | 35.55 |
| hd | plain | nand3_2 | 1 | rise | 6 | rise | 46.69 | 90.17 | 90.17 | 140.5 | 449.6 | 35.19 |
| hd | plain | nand3_2 | 1 | rise | 7 | fall | 43.49 | 90.17 | 90.17 | 147.7 | 493.6 | 35.55 |
| hd | plain | nand3_2 | 1 | rise | 8 | rise | 46.68 | 90.17 | 90.17 | 140.5 | 539.6 | 35.19 |
| hd | plain | nand3_2 | 1 | fall | 5 | rise | 46.70 | 90.18 | 90.17 | 140.5 | 417.6 | 35.18 |
| hd | plain | nand3_2 | 1 | fall | 6 | fall | 43.48 | 90.17 | 90.17 | 147.7 | 462.6 | 35.55 |
| hd | plain | nand3_2 | 1 | fall | 7 | rise | 46.69 | 90.18 | 90.17 | 140.5 | 507.6 | 35.19 |
| hd | plain | nand3_2 | 1 | fall | 8 | fall | 43.49 | 90.17 | 90.17 | 147.7 | 552.6 | 35.55 |
| hd | plain | nand3_2 | 3 | rise | 5 | fall | 94.32 | 194.72 | 194.72 | 58.8 | 586.6 | 86.66 |
| hd | plain | nand3_2 | 3 | rise | 6 | rise | 100.39 | 194.73 | 194.71 | 56.6 | 685.6 | 91.86 |
| hd | plain | nand3_2 | 3 | rise | 7 | fall | 94.34 | 194.71 | 194.71 | 58.8 | 781.6 | 86.65 |
| hd | plain | nand3_2 | 3 | rise | 8 | rise | 100.37 | 194.72 | 194.71 | 56.6 | 879.6 | 91.86 |
| hd | plain | nand3_2 | 3 | fall | 5 | rise | 100.38 | 194.72 | 194.72 | 56.6 | 596.6 | 91.86 |
| hd | plain | nand3_2 | 3 | fall | 6 | fall | 94.34 | 194.73 | 194.72 | 58.8 | 692.6 | 86.66 |
| hd | plain | nand3_2 | 3 | fall | 7 | rise | 100.38 | 194.72 | 194.71 | 56.6 | 790.6 | 91.86 |
| hd | plain | nand3_2 | 3 | fall | 8 | fall | 94.34 | 194.70 | 194.71 | 58.8 | 887.6 | 86.65 |
| hd | plain | o22ai_1 | 1 | rise | 5 | fall | 108.67 | 178.49 | 178.49 | 75.4 | 581.6 | 32.58 |
| hd | plain | o22ai_1 | 1 | rise | 6 | rise | 69.82 | 178.49 | 178.49 | 79.8 | 646.6 | 95.90 |
| hd | plain | o22ai_1 | 1 | rise | 7 | fall | 108.67 | 178.49 | 178.49 | 75.4 | 760.6 | 32.58 |
| hd | plain | o22ai_1 | 1 | rise | 8 | rise | 69.82 | 178.49 | 178.49 | 79.9 | 825.6 | 95.90 |
| hd | plain | o22ai_1 | 1 | fall | 5 | rise | 69.82 | 178.49 | 178.49 | 79.9 | 614.6 | 95.90 |
| hd | plain | o22ai_1 | 1 | fall | 6 | fall | 108.67 | 178.49 | 178.49 | 75.4 | 727.6 | 32.58 |
| hd | plain | o22ai_1 | 1 | fall | 7 | rise | 69.82 | 178.49 | 178.49 | 79.8 | 792.6 | 95.90 |
| hd | plain | o22ai_1 | 1 | fall | 8 | fall | 108.67 | 178.49 | 178.49 | 75.4 | 906.6 | 32.58 |
| hd | plain | o22ai_1 | 3 | rise | 5 | fall | 175.31 | 295.69 | 295.69 | 37.7 | 783.6 | 66.31 |
| hd | plain | o22ai_1 | 3 | rise | 6 | rise | 120.38 | 295.69 | 295.69 | 41.5 | 903.6 | 188.37 |
| hd | plain | o22ai_1 | 3 | rise | 7 | fall | 175.31 | 295.69 | 295.69 | 37.7 | 1079.6 | 66.30 |
| hd | plain | o22ai_1 | 3 | rise | 8 | rise | 120.38 | 295.69 | 295.69 | 41.5 | 1198.6 | 188.37 |
| hd | plain | o22ai_1 | 3 | fall | 5 | rise | 120.38 | 295.69 | 295.69 | 41.5 | 843.6 | 188.37 |
| hd | plain | o22ai_1 | 3 | fall | 6 | fall | 175.31 | 295.69 | 295.69 | 37.7 | 1020.6 | 66.31 |
| hd | plain | o22ai_1 | 3 | fall | 7 | rise | 120.38 | 295.69 | 295.69 | 41.6 | 1139.6 | 188.37 |
| hd | plain | o22ai_1 | 3 | fall | 8 | fall | 175.31 | 295.69 | 295.69 | 37.7 | 1315.6 | 66.30 |
| hd | plain | mux2i_1 | 1 | rise | 5 | fall | 65.72 | 135.38 | 135.39 | 117.6 | 466.6 | 41.82 |
| hd | plain | mux2i_1 | 1 | rise | 6 | rise | 69.67 | 135.40 | 135.39 | 99.3 | 545.6 | 98.76 |
| hd | plain | mux2i_1 | 1 | rise | 7 | fall | 65.73 | 135.39 | 135.39 | 117.6 | 601.6 | 41.82 |
| hd | plain | mux2i_1 | 1 | rise | 8 | rise | 69.66 | 135.39 | 135.39 | 99.3 | 681.6 | 98.76 |
| hd | plain | mux2i_1 | 1 | fall | 5 | rise | 69.67 | 135.40 | 135.39 | 99.3 | 513.6 | 98.76 |
| hd | plain | mux2i_1 | 1 | fall | 6 | fall | 65.73 | 135.39 | 135.39 | 117.6 | 569.6 | 41.82 |
| hd | plain | mux2i_1 | 1 | fall | 7 | rise | 69.66 | 135.39 | 135.39 | 99.3 | 649.6 | 98.76 |
| hd | plain | mux2i_1 | 1 | fall | 8 | fall | 65.73 | 135.39 | 135.39 | 117.6 | 705.6 | 41.82 |
| hd | plain | mux2i_1 | 3 | rise | 5 | fall | 134.32 | 268.71 | 268.74 | 59.5 | 679.6 | 88.78 |
| hd | plain | mux2i_1 | 3 | rise | 6 | rise | 134.38 | 268.73 | 268.73 | 38.2 | 828.6 | 198.61 |
| hd | plain | mux2i_1 | 3 | rise | 7 | fall | 134.35 | 268.73 | 268.73 | 59.5 | 947.6 | 88.79 |
| hd | plain | mux2i_1 | 3 | rise | 8 | rise | 134.38 | 268.73 | 268.73 | 38.2 | 1097.6 | 198.62 |
| hd | plain | mux2i_1 | 3 | fall | 5 | rise | 134.38 | 268.73 | 268.73 | 38.2 | 757.6 | 198.61 |
| hd | plain | mux2i_1 | 3 | fall | 6 | fall | 134.35 | 268.73 | 268.73 | 59.5 | 876.6 | 88.79 |
| hd | plain | mux2i_1 | 3 | fall | 7 | rise | 134.38 | 268.73 | 268.73 | 38.2 | 1026.6 | 198.61 |
| hd | plain | mux2i_1 | 3 | fall | 8 | fall | 134.35 | 268.73 | 268.73 | 59.5 | 1145.6 | 88.79 |
| hd | plain | xor2_1 | 1 | rise | 5 | fall | 114.90 | 211.75 | 211.75 | 50.3 | 634.6 | 48.90 |
| hd | plain | xor2_1 | 1 | rise | 6 | rise | 96.85 | 211.75 | 211.75 | 62.7 | 728.6 | 117.39 |
| hd | plain | xor2_1 | 1 | rise | 7 | fall | 114.90 | 211.75 | 211.75 | 50.3 | 845.6 | 48.91 |
| hd | plain | xor2_1 | 1 | rise | 8 | rise | 96.85 | 211.74 | 211.75 | 62.7 | 940.6 | 117.39 |
| hd | plain | xor2_1 | 1 | fall | 5 | rise | 96.85 | 211.75 | 211.75 | 62.6 | 681.6 | 117.39 |
| hd | plain | xor2_1 | 1 | fall | 6 | fall | 114.89 | 211.75 | 211.75 | 50.4 | 799.6 | 48.91 |
| hd | plain | xor2_1 | 1 | fall | 7 | rise | 96.85 | 211.75 | 211.75 | 62.7 | 893.6 | 117.39 |
| hd | plain | xor2_1 | 1 | fall | 8 | fall | 114.90 | 211.75 | 211.75 | 50.3 | 1011.6 | 48.91 |
| hd | plain | xor2_1 | 3 | rise | 5 | fall | 241.09 | 447.29 | 447.29 | 19.7 | 1040.6 | 121.55 |
| hd | plain | xor2_1 | 3 | rise | 6 | rise | 206.20 | 447.29 | 447.30 | 23.6 | 1248.6 | 285.18 |
| hd | plain | xor2_1 | 3 | rise | 7 | fall | 241.09 | 447.30 | 447.30 | 19.8 | 1487.6 | 121.55 |
| hd | plain | xor2_1 | 3 | rise | 8 | rise | 206.20 | 447.30 | 447.30 | 23.6 | 1696.6 | 285.18 |
| hd | plain | xor2_1 | 3 | fall | 5 | rise | 206.20 | 447.29 | 447.29 | 23.6 | 1137.6 | 285.18 |
| hd | plain | xor2_1 | 3 | fall | 6 | fall | 241.09 | 447.29 | 447.30 | 19.7 | 1376.6 | 121.55 |
| hd | plain | xor2_1 | 3 | fall | 7 | rise | 206.20 | 447.29 | 447.30 | 23.6 | 1584.6 | 285.18 |
| hd | plain | xor2_1 | 3 | fall | 8 | fall | 241.09 | 447.30 | 447.29 | 19.8 | 1823.6 | 121.55 |
| hd | plain | einvp_2 | 1 | rise | 5 | fall | 53.29 | 98.10 | 98.10 | 191.0 | 400.6 | 25.78 |
| hd | plain | einvp_2 | 1 | rise | 6 | rise | 44.82 | 98.11 | 98.10 | 157.2 | 453.6 | 63.82 |
| hd | plain | einvp_2 | 1 | rise | 7 | fall | 53.30 | 98.10 | 98.10 | 191.1 | 499.6 | 25.78 |
| hd | plain | einvp_2 | 1 | rise | 8 | rise | 44.81 | 98.10 | 98.10 | 157.3 | 551.6 | 63.82 |
| hd | plain | einvp_2 | 1 | fall | 5 | rise | 44.82 | 98.11 | 98.10 | 157.2 | 441.6 | 63.81 |
| hd | plain | einvp_2 | 1 | fall | 6 | fall | 53.28 | 98.10 | 98.10 | 191.1 | 487.6 | 25.78 |
| hd | plain | einvp_2 | 1 | fall | 7 | rise | 44.82 | 98.11 | 98.10 | 157.1 | 540.6 | 63.82 |
| hd | plain | einvp_2 | 1 | fall | 8 | fall | 53.29 | 98.10 | 98.10 | 191.0 | 585.6 | 25.78 |
| hd | plain | einvp_2 | 3 | rise | 5 | fall | 127.46 | 238.19 | 238.20 | 74.3 | 629.6 | 69.78 |
| hd | plain | einvp_2 | 3 | rise | 6 | rise | 110.73 | 238.20 | 238.20 | 49.5 | 757.6 | 164.32 |
| hd | plain | einvp_2 | 3 | rise | 7 | fall | 127.47 | 238.20 | 238.20 | 74.3 | 868.6 | 69.77 |
| hd | plain | einvp_2 | 3 | rise | 8 | rise | 110.73 | 238.20 | 238.20 | 49.5 | 995.6 | 164.32 |
| hd | plain | einvp_2 | 3 | fall | 5 | rise | 110.72 | 238.20 | 238.20 | 49.5 | 700.6 | 164.32 |
| hd | plain | einvp_2 | 3 | fall | 6 | fall | 127.48 | 238.20 | 238.20 | 74.3 | 811.6 | 69.78 |
| hd | plain | einvp_2 | 3 | fall | 7 | rise | 110.73 | 238.20 | 238.20 | 49.5 | 938.6 | 164.32 |
| hd | plain | einvp_2 | 3 | fall | 8 | fall | 127.48 | 238.20 | 238.20 | 74.3 | 1049.6 | 69.78 |
| hd | extracted | inv_8 | 1 | rise | 5 | fall | 35.31 | 68.19 | 68.18 | 159.5 | 354.6 | 18.96 |
| hd | extracted | inv_8 | 1 | rise | 6 | rise | 32.87 | 68.18 | 68.18 | 139.4 | 390.6 | 36.47 |
| hd | extracted | inv_8 | 1 | rise | 7 | fall | 35.31 | 68.18 | 68.18 | 159.5 | 422.6 | 18.96 |
| hd | extracted | inv_8 | 1 | rise | 8 | rise | 32.87 | 68.18 | 68.18 | 139.4 | 458.6 | 36.47 |
| hd | extracted | inv_8 | 1 | fall | 5 | rise | 32.87 | 68.18 | 68.18 | 139.3 | 388.6 | 36.47 |
| hd | extracted | inv_8 | 1 | fall | 6 | fall | 35.31 | 68.18 | 68.17 | 159.4 | 421.6 | 18.97 |
| hd | extracted | inv_8 | 1 | fall | 7 | rise | 32.87 | 68.18 | 68.18 | 139.2 | 456.6 | 36.47 |
| hd | extracted | inv_8 | 1 | fall | 8 | fall | 35.30 | 68.17 | 68.18 | 159.5 | 489.6 | 18.97 |
| hd | extracted | inv_8 | 3 | rise | 5 | fall | 78.11 | 154.41 | 154.41 | 64.9 | 500.6 | 49.12 |
| hd | extracted | inv_8 | 3 | rise | 6 | rise | 76.29 | 154.41 | 154.41 | 46.7 | 583.6 | 96.00 |
| hd | extracted | inv_8 | 3 | rise | 7 | fall | 78.11 | 154.41 | 154.41 | 64.9 | 654.6 | 49.12 |
| hd | extracted | inv_8 | 3 | rise | 8 | rise | 76.30 | 154.41 | 154.41 | 46.7 | 737.6 | 96.00 |
| hd | extracted | inv_8 | 3 | fall | 5 | rise | 76.29 | 154.41 | 154.41 | 46.7 | 546.6 | 96.00 |
| hd | extracted | inv_8 | 3 | fall | 6 | fall | 78.12 | 154.41 | 154.41 | 64.9 | 618.6 | 49.12 |
| hd | extracted | inv_8 | 3 | fall | 7 | rise | 76.29 | 154.40 | 154.41 | 46.7 | 701.6 | 96.00 |
| hd | extracted | inv_8 | 3 | fall | 8 | fall | 78.11 | 154.41 | 154.41 | 64.9 | 773.6 | 49.12 |
| hd | extracted | nand3_2 | 1 | rise | 5 | fall | 58.92 | 122.66 | 122.66 | 103.1 | 463.6 | 49.32 |
| hd | extracted | nand3_2 | 1 | rise | 6 | rise | 63.74 | 122.65 | 122.66 | 104.0 | 526.6 | 49.66 |
| hd | extracted | nand3_2 | 1 | rise | 7 | fall | 58.91 | 122.65 | 122.65 | 103.2 | 586.6 | 49.32 |
| hd | extracted | nand3_2 | 1 | rise | 8 | rise | 63.74 | 122.66 | 122.65 | 104.0 | 649.6 | 49.66 |
| hd | extracted | nand3_2 | 1 | fall | 5 | rise | 63.74 | 122.65 | 122.66 | 104.0 | 476.6 | 49.66 |
| hd | extracted | nand3_2 | 1 | fall | 6 | fall | 58.91 | 122.65 | 122.66 | 103.2 | 536.6 | 49.32 |
| hd | extracted | nand3_2 | 1 | fall | 7 | rise | 63.74 | 122.66 | 122.65 | 104.0 | 599.6 | 49.66 |
| hd | extracted | nand3_2 | 1 | fall | 8 | fall | 58.92 | 122.66 | 122.66 | 103.1 | 659.6 | 49.32 |
| hd | extracted | nand3_2 | 3 | rise | 5 | fall | 115.74 | 240.90 | 240.91 | 47.0 | 667.6 | 105.92 |
| hd | extracted | nand3_2 | 3 | rise | 6 | rise | 125.16 | 240.91 | 240.91 | 46.9 | 790.6 | 109.85 |
| hd | extracted | nand3_2 | 3 | rise | 7 | fall | 115.75 | 240.91 | 240.91 | 47.0 | 908.6 | 105.92 |
| hd | extracted | nand3_2 | 3 | rise | 8 | rise | 125.16 | 240.91 | 240.91 | 46.9 | 1031.6 | 109.85 |
| hd | extracted | nand3_2 | 3 | fall | 5 | rise | 125.15 | 240.90 | 240.91 | 46.9 | 676.6 | 109.85 |
| hd | extracted | nand3_2 | 3 | fall | 6 | fall | 115.75 | 240.91 | 240.91 | 47.0 | 794.6 | 105.92 |
| hd | extracted | nand3_2 | 3 | fall | 7 | rise | 125.16 | 240.91 | 240.91 | 46.9 | 916.6 | 109.85 |
| hd | extracted | nand3_2 | 3 | fall | 8 | fall | 115.75 | 240.91 | 240.91 | 47.0 | 1035.6 | 105.92 |
| hd | extracted | o22ai_1 | 1 | rise | 5 | fall | 157.77 | 247.85 | 247.85 | 49.6 | 717.6 | 45.16 |
| hd | extracted | o22ai_1 | 1 | rise | 6 | rise | 90.08 | 247.85 | 247.85 | 58.8 | 802.6 | 137.42 |
| hd | extracted | o22ai_1 | 1 | rise | 7 | fall | 157.78 | 247.85 | 247.85 | 49.6 | 965.6 | 45.16 |
| hd | extracted | o22ai_1 | 1 | rise | 8 | rise | 90.08 | 247.86 | 247.86 | 58.8 | 1050.6 | 137.42 |
| hd | extracted | o22ai_1 | 1 | fall | 5 | rise | 90.08 | 247.86 | 247.86 | 58.8 | 752.6 | 137.42 |
| hd | extracted | o22ai_1 | 1 | fall | 6 | fall | 157.78 | 247.86 | 247.86 | 49.6 | 915.6 | 45.17 |
| hd | extracted | o22ai_1 | 1 | fall | 7 | rise | 90.08 | 247.86 | 247.86 | 58.8 | 1000.6 | 137.42 |
| hd | extracted | o22ai_1 | 1 | fall | 8 | fall | 157.78 | 247.86 | 247.85 | 49.6 | 1163.6 | 45.17 |
| hd | extracted | o22ai_1 | 3 | rise | 5 | fall | 238.05 | 386.36 | 386.36 | 26.9 | 956.6 | 85.04 |
| hd | extracted | o22ai_1 | 3 | rise | 6 | rise | 148.31 | 386.36 | 386.36 | 33.1 | 1103.6 | 246.27 |
| hd | extracted | o22ai_1 | 3 | rise | 7 | fall | 238.05 | 386.37 | 386.36 | 26.9 | 1342.6 | 85.04 |
| hd | extracted | o22ai_1 | 3 | rise | 8 | rise | 148.32 | 386.37 | 386.36 | 33.1 | 1489.6 | 246.27 |
| hd | extracted | o22ai_1 | 3 | fall | 5 | rise | 148.32 | 386.37 | 386.36 | 33.1 | 1023.6 | 246.27 |
| hd | extracted | o22ai_1 | 3 | fall | 6 | fall | 238.05 | 386.37 | 386.36 | 26.9 | 1263.6 | 85.04 |
| hd | extracted | o22ai_1 | 3 | fall | 7 | rise | 148.32 | 386.37 | 386.36 | 33.1 | 1409.6 | 246.27 |
| hd | extracted | o22ai_1 | 3 | fall | 8 | fall | 238.05 | 386.36 | 386.36 | 26.9 | 1649.6 | 85.04 |
| hd | extracted | mux2i_1 | 1 | rise | 5 | fall | 83.68 | 174.05 | 174.06 | 87.0 | 531.6 | 56.83 |
| hd | extracted | mux2i_1 | 1 | rise | 6 | rise | 90.37 | 174.06 | 174.06 | 72.1 | 631.6 | 129.02 |
| hd | extracted | mux2i_1 | 1 | rise | 7 | fall | 83.69 | 174.06 | 174.06 | 87.0 | 705.6 | 56.83 |
| hd | extracted | mux2i_1 | 1 | rise | 8 | rise | 90.37 | 174.06 | 174.06 | 72.1 | 805.6 | 129.03 |
| hd | extracted | mux2i_1 | 1 | fall | 5 | rise | 90.37 | 174.06 | 174.06 | 72.1 | 585.6 | 129.03 |
| hd | extracted | mux2i_1 | 1 | fall | 6 | fall | 83.69 | 174.06 | 174.06 | 87.0 | 658.6 | 56.83 |
| hd | extracted | mux2i_1 | 1 | fall | 7 | rise | 90.37 | 174.06 | 174.06 | 72.1 | 759.6 | 129.02 |
| hd | extracted | mux2i_1 | 1 | fall | 8 | fall | 83.69 | 174.06 | 174.06 | 87.0 | 832.6 | 56.83 |
| hd | extracted | mux2i_1 | 3 | rise | 5 | fall | 164.66 | 331.61 | 331.63 | 47.4 | 780.6 | 112.54 |
| hd | extracted | mux2i_1 | 3 | rise | 6 | rise | 166.95 | 331.62 | 331.63 | 30.7 | 962.6 | 246.97 |
| hd | extracted | mux2i_1 | 3 | rise | 7 | fall | 164.68 | 331.63 | 331.63 | 47.4 | 1111.6 | 112.54 |
| hd | extracted | mux2i_1 | 3 | rise | 8 | rise | 166.95 | 331.63 | 331.63 | 30.7 | 1294.6 | 246.97 |
| hd | extracted | mux2i_1 | 3 | fall | 5 | rise | 166.94 | 331.62 | 331.63 | 30.7 | 872.6 | 246.97 |
| hd | extracted | mux2i_1 | 3 | fall | 6 | fall | 164.68 | 331.62 | 331.63 | 47.4 | 1021.6 | 112.54 |
| hd | extracted | mux2i_1 | 3 | fall | 7 | rise | 166.95 | 331.63 | 331.63 | 30.7 | 1204.6 | 246.97 |
| hd | extracted | mux2i_1 | 3 | fall | 8 | fall | 164.68 | 331.63 | 331.63 | 47.4 | 1353.6 | 112.54 |
| hd | extracted | xor2_1 | 1 | rise | 5 | fall | 152.78 | 288.64 | 288.64 | 34.5 | 775.6 | 68.74 |
| hd | extracted | xor2_1 | 1 | rise | 6 | rise | 135.86 | 288.64 | 288.64 | 38.0 | 908.6 | 160.55 |
| hd | extracted | xor2_1 | 1 | rise | 7 | fall | 152.78 | 288.65 | 288.65 | 34.5 | 1064.6 | 68.74 |
| hd | extracted | xor2_1 | 1 | rise | 8 | rise | 135.87 | 288.65 | 288.65 | 38.0 | 1197.6 | 160.55 |
| hd | extracted | xor2_1 | 1 | fall | 5 | rise | 135.86 | 288.64 | 288.64 | 38.0 | 840.6 | 160.55 |
| hd | extracted | xor2_1 | 1 | fall | 6 | fall | 152.78 | 288.65 | 288.65 | 34.5 | 996.6 | 68.74 |
| hd | extracted | xor2_1 | 1 | fall | 7 | rise | 135.87 | 288.65 | 288.65 | 38.0 | 1129.6 | 160.55 |
| hd | extracted | xor2_1 | 1 | fall | 8 | fall | 152.78 | 288.64 | 288.64 | 34.5 | 1285.6 | 68.74 |
| hd | extracted | xor2_1 | 3 | rise | 5 | fall | 293.13 | 556.42 | 556.42 | 15.5 | 1236.6 | 151.11 |
| hd | extracted | xor2_1 | 3 | rise | 6 | rise | 263.29 | 556.41 | 556.41 | 16.3 | 1502.6 | 351.33 |
| hd | extracted | xor2_1 | 3 | rise | 7 | fall | 293.12 | 556.41 | 556.42 | 15.5 | 1793.6 | 151.11 |
| hd | extracted | xor2_1 | 3 | rise | 8 | rise | 263.29 | 556.41 | 556.42 | 16.3 | 2058.6 | 351.33 |
| hd | extracted | xor2_1 | 3 | fall | 5 | rise | 263.30 | 556.42 | 556.42 | 16.3 | 1360.6 | 351.34 |
| hd | extracted | xor2_1 | 3 | fall | 6 | fall | 293.12 | 556.41 | 556.42 | 15.5 | 1650.6 | 151.11 |
| hd | extracted | xor2_1 | 3 | fall | 7 | rise | 263.29 | 556.41 | 556.42 | 16.3 | 1916.6 | 351.33 |
| hd | extracted | xor2_1 | 3 | fall | 8 | fall | 293.13 | 556.42 | 556.42 | 15.5 | 2207.6 | 151.11 |
| hd | extracted | einvp_2 | 1 | rise | 5 | fall | 74.46 | 139.53 | 139.53 | 138.5 | 476.6 | 41.71 |
| hd | extracted | einvp_2 | 1 | rise | 6 | rise | 65.07 | 139.54 | 139.53 | 113.4 | 549.6 | 89.62 |
| hd | extracted | einvp_2 | 1 | rise | 7 | fall | 74.47 | 139.53 | 139.54 | 138.5 | 615.6 | 41.71 |
| hd | extracted | einvp_2 | 1 | rise | 8 | rise | 65.07 | 139.53 | 139.53 | 113.4 | 689.6 | 89.63 |
| hd | extracted | einvp_2 | 1 | fall | 5 | rise | 65.07 | 139.54 | 139.53 | 113.4 | 516.6 | 89.62 |
| hd | extracted | einvp_2 | 1 | fall | 6 | fall | 74.47 | 139.54 | 139.53 | 138.5 | 582.6 | 41.71 |
| hd | extracted | einvp_2 | 1 | fall | 7 | rise | 65.06 | 139.52 | 139.53 | 113.4 | 656.6 | 89.63 |
| hd | extracted | einvp_2 | 1 | fall | 8 | fall | 74.46 | 139.53 | 139.53 | 138.5 | 722.6 | 41.72 |
| hd | extracted | einvp_2 | 3 | rise | 5 | fall | 171.10 | 324.57 | 324.58 | 58.2 | 774.6 | 105.04 |
| hd | extracted | einvp_2 | 3 | rise | 6 | rise | 153.48 | 324.58 | 324.58 | 40.2 | 943.6 | 220.51 |
| hd | extracted | einvp_2 | 3 | rise | 7 | fall | 171.11 | 324.58 | 324.58 | 58.2 | 1098.6 | 105.04 |
| hd | extracted | einvp_2 | 3 | rise | 8 | rise | 153.47 | 324.58 | 324.58 | 40.2 | 1267.6 | 220.51 |
| hd | extracted | einvp_2 | 3 | fall | 5 | rise | 153.47 | 324.58 | 324.58 | 40.2 | 851.6 | 220.51 |
| hd | extracted | einvp_2 | 3 | fall | 6 | fall | 171.11 | 324.58 | 324.58 | 58.2 | 1006.6 | 105.04 |
| hd | extracted | einvp_2 | 3 | fall | 7 | rise | 153.47 | 324.58 | 324.58 | 40.2 | 1175.6 | 220.51 |
| hd | extracted | einvp_2 | 3 | fall | 8 | fall | 171.11 | 324.59 | 324.58 | 58.2 | 1331.6 | 105.04 |
| hdll | plain | inv_8 | 1 | rise | 5 | fall | 30.25 | 57.64 | 57.64 | 207.0 | 306.6 | 20.89 |
| hdll | plain | inv_8 | 1 | rise | 6 | rise | 27.39 | 57.65 | 57.64 | 167.8 | 337.6 | 38.30 |
| hdll | plain | inv_8 | 1 | rise | 7 | fall | 30.26 | 57.64 | 57.64 | 207.1 | 364.6 | 20.90 |
| hdll | plain | inv_8 | 1 | rise | 8 | rise | 27.38 | 57.64 | 57.64 | 168.3 | 394.6 | 38.31 |
| hdll | plain | inv_8 | 1 | fall | 5 | rise | 27.39 | 57.65 | 57.64 | 168.1 | 330.6 | 38.30 |
| hdll | plain | inv_8 | 1 | fall | 6 | fall | 30.26 | 57.65 | 57.64 | 207.2 | 357.6 | 20.90 |
| hdll | plain | inv_8 | 1 | fall | 7 | rise | 27.38 | 57.64 | 57.64 | 168.2 | 387.6 | 38.31 |
| hdll | plain | inv_8 | 1 | fall | 8 | fall | 30.26 | 57.64 | 57.64 | 207.0 | 415.6 | 20.88 |
| hdll | plain | inv_8 | 3 | rise | 5 | fall | 73.41 | 139.46 | 139.46 | 78.9 | 445.6 | 57.72 |
| hdll | plain | inv_8 | 3 | rise | 6 | rise | 66.04 | 139.46 | 139.46 | 51.3 | 518.6 | 105.98 |
| hdll | plain | inv_8 | 3 | rise | 7 | fall | 73.42 | 139.46 | 139.46 | 78.8 | 585.6 | 57.73 |
| hdll | plain | inv_8 | 3 | rise | 8 | rise | 66.04 | 139.46 | 139.46 | 51.3 | 657.6 | 105.98 |
| hdll | plain | inv_8 | 3 | fall | 5 | rise | 66.05 | 139.47 | 139.46 | 51.3 | 479.6 | 105.98 |
| hdll | plain | inv_8 | 3 | fall | 6 | fall | 73.42 | 139.46 | 139.45 | 78.9 | 546.6 | 57.73 |
| hdll | plain | inv_8 | 3 | fall | 7 | rise | 66.04 | 139.45 | 139.46 | 51.3 | 618.6 | 105.99 |
| hdll | plain | inv_8 | 3 | fall | 8 | fall | 73.41 | 139.47 | 139.47 | 78.9 | 685.6 | 57.73 |
| hdll | plain | nand3_2 | 1 | rise | 5 | fall | 47.83 | 98.73 | 98.74 | 163.5 | 389.6 | 52.03 |
| hdll | plain | nand3_2 | 1 | rise | 6 | rise | 50.90 | 98.75 | 98.74 | 139.7 | 439.6 | 48.57 |
| hdll | plain | nand3_2 | 1 | rise | 7 | fall | 47.86 | 98.74 | 98.74 | 163.5 | 488.6 | 52.02 |
| hdll | plain | nand3_2 | 1 | rise | 8 | rise | 50.88 | 98.74 | 98.74 | 139.7 | 538.6 | 48.56 |
| hdll | plain | nand3_2 | 1 | fall | 5 | rise | 50.88 | 98.74 | 98.74 | 139.7 | 395.6 | 48.57 |
| hdll | plain | nand3_2 | 1 | fall | 6 | fall | 47.86 | 98.74 | 98.74 | 163.5 | 444.6 | 52.02 |
| hdll | plain | nand3_2 | 1 | fall | 7 | rise | 50.88 | 98.73 | 98.74 | 139.7 | 494.6 | 48.56 |
| hdll | plain | nand3_2 | 1 | fall | 8 | fall | 47.85 | 98.74 | 98.74 | 163.4 | 542.6 | 52.03 |
| hdll | plain | nand3_2 | 3 | rise | 5 | fall | 107.08 | 216.01 | 216.01 | 65.2 | 595.6 | 129.53 |
| hdll | plain | nand3_2 | 3 | rise | 6 | rise | 108.93 | 216.01 | 216.01 | 54.5 | 701.6 | 126.20 |
| hdll | plain | nand3_2 | 3 | rise | 7 | fall | 107.08 | 216.01 | 216.01 | 65.2 | 811.6 | 129.52 |
| hdll | plain | nand3_2 | 3 | rise | 8 | rise | 108.92 | 216.01 | 216.01 | 54.5 | 917.6 | 126.20 |
| hdll | plain | nand3_2 | 3 | fall | 5 | rise | 108.93 | 216.01 | 216.02 | 54.5 | 591.6 | 126.20 |
| hdll | plain | nand3_2 | 3 | fall | 6 | fall | 107.08 | 216.01 | 216.02 | 65.2 | 701.6 | 129.53 |
| hdll | plain | nand3_2 | 3 | fall | 7 | rise | 108.93 | 216.01 | 216.01 | 54.5 | 807.6 | 126.20 |
| hdll | plain | nand3_2 | 3 | fall | 8 | fall | 107.08 | 216.01 | 216.01 | 65.2 | 917.6 | 129.52 |
| hdll | plain | o22ai_1 | 1 | rise | 5 | fall | 113.65 | 190.28 | 190.28 | 83.9 | 572.6 | 47.80 |
| hdll | plain | o22ai_1 | 1 | rise | 6 | rise | 76.63 | 190.28 | 190.28 | 82.0 | 644.6 | 130.52 |
| hdll | plain | o22ai_1 | 1 | rise | 7 | fall | 113.66 | 190.28 | 190.28 | 83.9 | 762.6 | 47.79 |
| hdll | plain | o22ai_1 | 1 | rise | 8 | rise | 76.63 | 190.28 | 190.28 | 81.9 | 834.6 | 130.52 |
| hdll | plain | o22ai_1 | 1 | fall | 5 | rise | 76.63 | 190.28 | 190.28 | 81.9 | 601.6 | 130.52 |
| hdll | plain | o22ai_1 | 1 | fall | 6 | fall | 113.66 | 190.28 | 190.28 | 83.8 | 719.6 | 47.79 |
| hdll | plain | o22ai_1 | 1 | fall | 7 | rise | 76.63 | 190.28 | 190.28 | 81.9 | 792.6 | 130.52 |
| hdll | plain | o22ai_1 | 1 | fall | 8 | fall | 113.65 | 190.28 | 190.28 | 83.8 | 910.6 | 47.79 |
| hdll | plain | o22ai_1 | 3 | rise | 5 | fall | 189.78 | 320.79 | 320.79 | 41.9 | 797.6 | 97.50 |
| hdll | plain | o22ai_1 | 3 | rise | 6 | rise | 131.01 | 320.79 | 320.78 | 41.8 | 928.6 | 260.83 |
| hdll | plain | o22ai_1 | 3 | rise | 7 | fall | 189.78 | 320.78 | 320.78 | 42.0 | 1118.6 | 97.50 |
| hdll | plain | o22ai_1 | 3 | rise | 8 | rise | 131.00 | 320.78 | 320.78 | 41.8 | 1249.6 | 260.83 |
| hdll | plain | o22ai_1 | 3 | fall | 5 | rise | 131.00 | 320.78 | 320.78 | 41.8 | 857.6 | 260.83 |
| hdll | plain | o22ai_1 | 3 | fall | 6 | fall | 189.78 | 320.78 | 320.78 | 41.9 | 1047.6 | 97.50 |
| hdll | plain | o22ai_1 | 3 | fall | 7 | rise | 131.00 | 320.78 | 320.79 | 41.8 | 1178.6 | 260.83 |
| hdll | plain | o22ai_1 | 3 | fall | 8 | fall | 189.78 | 320.79 | 320.79 | 41.9 | 1368.6 | 97.50 |
| hdll | plain | mux2i_1 | 1 | rise | 5 | fall | 73.87 | 152.87 | 152.88 | 125.7 | 464.6 | 63.15 |
| hdll | plain | mux2i_1 | 1 | rise | 6 | rise | 79.00 | 152.88 | 152.88 | 99.5 | 555.6 | 141.06 |
| hdll | plain | mux2i_1 | 1 | rise | 7 | fall | 73.88 | 152.88 | 152.88 | 125.7 | 617.6 | 63.15 |
| hdll | plain | mux2i_1 | 1 | rise | 8 | rise | 79.00 | 152.88 | 152.88 | 99.4 | 708.6 | 141.06 |
| hdll | plain | mux2i_1 | 1 | fall | 5 | rise | 79.00 | 152.88 | 152.88 | 99.4 | 510.6 | 141.06 |
| hdll | plain | mux2i_1 | 1 | fall | 6 | fall | 73.88 | 152.88 | 152.88 | 125.6 | 572.6 | 63.15 |
| hdll | plain | mux2i_1 | 1 | fall | 7 | rise | 79.00 | 152.88 | 152.88 | 99.4 | 662.6 | 141.07 |
| hdll | plain | mux2i_1 | 1 | fall | 8 | fall | 73.88 | 152.88 | 152.88 | 125.6 | 724.6 | 63.15 |
| hdll | plain | mux2i_1 | 3 | rise | 5 | fall | 153.17 | 301.87 | 301.89 | 64.5 | 702.6 | 131.70 |
| hdll | plain | mux2i_1 | 3 | rise | 6 | rise | 148.70 | 301.89 | 301.89 | 37.5 | 869.6 | 284.53 |
| hdll | plain | mux2i_1 | 3 | rise | 7 | fall | 153.19 | 301.89 | 301.89 | 64.5 | 1004.6 | 131.70 |
| hdll | plain | mux2i_1 | 3 | rise | 8 | rise | 148.70 | 301.89 | 301.89 | 37.5 | 1171.6 | 284.54 |
| hdll | plain | mux2i_1 | 3 | fall | 5 | rise | 148.69 | 301.88 | 301.89 | 37.5 | 782.6 | 284.53 |
| hdll | plain | mux2i_1 | 3 | fall | 6 | fall | 153.19 | 301.89 | 301.89 | 64.5 | 917.6 | 131.70 |
| hdll | plain | mux2i_1 | 3 | fall | 7 | rise | 148.70 | 301.89 | 301.89 | 37.5 | 1084.6 | 284.53 |
| hdll | plain | mux2i_1 | 3 | fall | 8 | fall | 153.19 | 301.89 | 301.89 | 64.5 | 1219.6 | 131.70 |
| hdll | plain | xor2_1 | 1 | rise | 5 | fall | 125.07 | 232.43 | 232.43 | 55.9 | 642.6 | 74.31 |
| hdll | plain | xor2_1 | 1 | rise | 6 | rise | 107.35 | 232.42 | 232.43 | 62.3 | 747.6 | 164.35 |
| hdll | plain | xor2_1 | 1 | rise | 7 | fall | 125.07 | 232.43 | 232.43 | 55.9 | 874.6 | 74.31 |
| hdll | plain | xor2_1 | 1 | rise | 8 | rise | 107.36 | 232.43 | 232.43 | 62.4 | 980.6 | 164.35 |
| hdll | plain | xor2_1 | 1 | fall | 5 | rise | 107.36 | 232.43 | 232.43 | 62.4 | 686.6 | 164.35 |
| hdll | plain | xor2_1 | 1 | fall | 6 | fall | 125.07 | 232.43 | 232.43 | 55.9 | 813.6 | 74.31 |
| hdll | plain | xor2_1 | 1 | fall | 7 | rise | 107.35 | 232.42 | 232.43 | 62.3 | 919.6 | 164.35 |
| hdll | plain | xor2_1 | 1 | fall | 8 | fall | 125.07 | 232.43 | 232.43 | 55.8 | 1045.6 | 74.31 |
| hdll | plain | xor2_1 | 3 | rise | 5 | fall | 269.65 | 495.58 | 495.58 | 22.1 | 1099.6 | 184.24 |
| hdll | plain | xor2_1 | 3 | rise | 6 | rise | 225.94 | 495.58 | 495.58 | 23.0 | 1330.6 | 403.86 |
| hdll | plain | xor2_1 | 3 | rise | 7 | fall | 269.64 | 495.57 | 495.58 | 22.1 | 1595.6 | 184.24 |
| hdll | plain | xor2_1 | 3 | rise | 8 | rise | 225.93 | 495.58 | 495.58 | 23.0 | 1825.6 | 403.87 |
| hdll | plain | xor2_1 | 3 | fall | 5 | rise | 225.94 | 495.58 | 495.58 | 23.0 | 1195.6 | 403.86 |
| hdll | plain | xor2_1 | 3 | fall | 6 | fall | 269.64 | 495.57 | 495.58 | 22.1 | 1460.6 | 184.24 |
| hdll | plain | xor2_1 | 3 | fall | 7 | rise | 225.93 | 495.58 | 495.58 | 23.0 | 1690.6 | 403.87 |
| hdll | plain | xor2_1 | 3 | fall | 8 | fall | 269.64 | 495.58 | 495.58 | 22.1 | 1956.6 | 184.24 |
| hdll | plain | einvp_2 | 1 | rise | 5 | fall | 59.74 | 109.18 | 109.18 | 206.1 | 392.6 | 38.10 |
| hdll | plain | einvp_2 | 1 | rise | 6 | rise | 49.44 | 109.18 | 109.18 | 159.5 | 450.6 | 91.30 |
| hdll | plain | einvp_2 | 1 | rise | 7 | fall | 59.74 | 109.18 | 109.18 | 206.1 | 502.6 | 38.10 |
| hdll | plain | einvp_2 | 1 | rise | 8 | rise | 49.44 | 109.18 | 109.18 | 159.4 | 560.6 | 91.30 |
| hdll | plain | einvp_2 | 1 | fall | 5 | rise | 49.43 | 109.18 | 109.18 | 159.6 | 425.6 | 91.30 |
| hdll | plain | einvp_2 | 1 | fall | 6 | fall | 59.74 | 109.18 | 109.18 | 206.1 | 476.6 | 38.10 |
| hdll | plain | einvp_2 | 1 | fall | 7 | rise | 49.44 | 109.18 | 109.18 | 159.5 | 534.6 | 91.30 |
| hdll | plain | einvp_2 | 1 | fall | 8 | fall | 59.74 | 109.18 | 109.18 | 206.1 | 586.6 | 38.10 |
| hdll | plain | einvp_2 | 3 | rise | 5 | fall | 145.86 | 265.57 | 265.58 | 81.0 | 645.6 | 102.81 |
| hdll | plain | einvp_2 | 3 | rise | 6 | rise | 119.71 | 265.58 | 265.58 | 49.1 | 784.6 | 234.83 |
| hdll | plain | einvp_2 | 3 | rise | 7 | fall | 145.87 | 265.58 | 265.58 | 81.0 | 911.6 | 102.81 |
| hdll | plain | einvp_2 | 3 | rise | 8 | rise | 119.71 | 265.58 | 265.58 | 49.1 | 1050.6 | 234.83 |
| hdll | plain | einvp_2 | 3 | fall | 5 | rise | 119.70 | 265.57 | 265.58 | 49.1 | 713.6 | 234.83 |
| hdll | plain | einvp_2 | 3 | fall | 6 | fall | 145.87 | 265.58 | 265.58 | 81.0 | 840.6 | 102.81 |
| hdll | plain | einvp_2 | 3 | fall | 7 | rise | 119.71 | 265.58 | 265.58 | 49.1 | 979.6 | 234.83 |
| hdll | plain | einvp_2 | 3 | fall | 8 | fall | 145.87 | 265.58 | 265.58 | 81.0 | 1106.6 | 102.81 |
| hdll | extracted | inv_8 | 1 | rise | 5 | fall | 40.79 | 78.43 | 78.44 | 164.9 | 342.6 | 27.40 |
| hdll | extracted | inv_8 | 1 | rise | 6 | rise | 37.64 | 78.44 | 78.43 | 149.7 | 382.6 | 56.26 |
| hdll | extracted | inv_8 | 1 | rise | 7 | fall | 40.80 | 78.44 | 78.43 | 165.0 | 420.6 | 27.40 |
| hdll | extracted | inv_8 | 1 | rise | 8 | rise | 37.64 | 78.43 | 78.44 | 149.6 | 461.6 | 56.26 |
| hdll | extracted | inv_8 | 1 | fall | 5 | rise | 37.64 | 78.44 | 78.43 | 149.5 | 372.6 | 56.27 |
| hdll | extracted | inv_8 | 1 | fall | 6 | fall | 40.80 | 78.44 | 78.43 | 165.0 | 410.6 | 27.40 |
| hdll | extracted | inv_8 | 1 | fall | 7 | rise | 37.64 | 78.43 | 78.44 | 149.7 | 451.6 | 56.26 |
| hdll | extracted | inv_8 | 1 | fall | 8 | fall | 40.79 | 78.43 | 78.44 | 164.9 | 489.6 | 27.40 |
| hdll | extracted | inv_8 | 3 | rise | 5 | fall | 91.38 | 178.33 | 178.34 | 67.8 | 505.6 | 70.29 |
| hdll | extracted | inv_8 | 3 | rise | 6 | rise | 86.96 | 178.34 | 178.34 | 50.9 | 599.6 | 146.56 |
| hdll | extracted | inv_8 | 3 | rise | 7 | fall | 91.38 | 178.34 | 178.34 | 67.8 | 683.6 | 70.28 |
| hdll | extracted | inv_8 | 3 | rise | 8 | rise | 86.96 | 178.34 | 178.34 | 50.9 | 778.6 | 146.56 |
| hdll | extracted | inv_8 | 3 | fall | 5 | rise | 86.96 | 178.34 | 178.34 | 50.9 | 556.6 | 146.56 |
| hdll | extracted | inv_8 | 3 | fall | 6 | fall | 91.38 | 178.34 | 178.34 | 67.8 | 640.6 | 70.29 |
| hdll | extracted | inv_8 | 3 | fall | 7 | rise | 86.96 | 178.34 | 178.34 | 50.9 | 734.6 | 146.56 |
| hdll | extracted | inv_8 | 3 | fall | 8 | fall | 91.38 | 178.34 | 178.34 | 67.8 | 818.6 | 70.28 |
| hdll | extracted | nand3_2 | 1 | rise | 5 | fall | 66.49 | 138.59 | 138.59 | 110.4 | 458.6 | 69.27 |
| hdll | extracted | nand3_2 | 1 | rise | 6 | rise | 72.10 | 138.59 | 138.59 | 109.1 | 530.6 | 74.17 |
| hdll | extracted | nand3_2 | 1 | rise | 7 | fall | 66.49 | 138.60 | 138.59 | 110.4 | 597.6 | 69.27 |
| hdll | extracted | nand3_2 | 1 | rise | 8 | rise | 72.11 | 138.60 | 138.59 | 109.1 | 668.6 | 74.17 |
| hdll | extracted | nand3_2 | 1 | fall | 5 | rise | 72.10 | 138.58 | 138.59 | 109.1 | 471.6 | 74.17 |
| hdll | extracted | nand3_2 | 1 | fall | 6 | fall | 66.49 | 138.59 | 138.59 | 110.4 | 538.6 | 69.27 |
| hdll | extracted | nand3_2 | 1 | fall | 7 | rise | 72.11 | 138.60 | 138.59 | 109.1 | 609.6 | 74.16 |
| hdll | extracted | nand3_2 | 1 | fall | 8 | fall | 66.49 | 138.59 | 138.59 | 110.3 | 676.6 | 69.27 |
| hdll | extracted | nand3_2 | 3 | rise | 5 | fall | 133.34 | 275.02 | 275.03 | 50.1 | 693.6 | 148.45 |
| hdll | extracted | nand3_2 | 3 | rise | 6 | rise | 141.68 | 275.03 | 275.03 | 48.2 | 834.6 | 167.89 |
| hdll | extracted | nand3_2 | 3 | rise | 7 | fall | 133.35 | 275.03 | 275.03 | 50.1 | 968.6 | 148.45 |
| hdll | extracted | nand3_2 | 3 | rise | 8 | rise | 141.68 | 275.03 | 275.03 | 48.2 | 1109.6 | 167.89 |
| hdll | extracted | nand3_2 | 3 | fall | 5 | rise | 141.68 | 275.02 | 275.03 | 48.2 | 703.6 | 167.89 |
| hdll | extracted | nand3_2 | 3 | fall | 6 | fall | 133.35 | 275.02 | 275.03 | 50.1 | 837.6 | 148.45 |
| hdll | extracted | nand3_2 | 3 | fall | 7 | rise | 141.68 | 275.03 | 275.03 | 48.2 | 978.6 | 167.89 |
| hdll | extracted | nand3_2 | 3 | fall | 8 | fall | 133.35 | 275.03 | 275.03 | 50.1 | 1112.6 | 148.45 |
| hdll | extracted | o22ai_1 | 1 | rise | 5 | fall | 189.93 | 295.74 | 295.74 | 50.4 | 772.6 | 66.60 |
| hdll | extracted | o22ai_1 | 1 | rise | 6 | rise | 105.80 | 295.73 | 295.74 | 58.3 | 872.6 | 220.70 |
| hdll | extracted | o22ai_1 | 1 | rise | 7 | fall | 189.92 | 295.73 | 295.73 | 50.3 | 1068.6 | 66.60 |
| hdll | extracted | o22ai_1 | 1 | rise | 8 | rise | 105.81 | 295.73 | 295.74 | 58.3 | 1167.6 | 220.70 |
| hdll | extracted | o22ai_1 | 1 | fall | 5 | rise | 105.81 | 295.73 | 295.74 | 58.3 | 816.6 | 220.70 |
| hdll | extracted | o22ai_1 | 1 | fall | 6 | fall | 189.92 | 295.74 | 295.74 | 50.3 | 1012.6 | 66.60 |
| hdll | extracted | o22ai_1 | 1 | fall | 7 | rise | 105.81 | 295.74 | 295.74 | 58.3 | 1112.6 | 220.70 |
| hdll | extracted | o22ai_1 | 1 | fall | 8 | fall | 189.93 | 295.74 | 295.73 | 50.3 | 1308.6 | 66.59 |
| hdll | extracted | o22ai_1 | 3 | rise | 5 | fall | 288.38 | 461.47 | 461.47 | 27.8 | 1057.6 | 125.62 |
| hdll | extracted | o22ai_1 | 3 | rise | 6 | rise | 173.09 | 461.47 | 461.47 | 33.1 | 1229.6 | 394.59 |
| hdll | extracted | o22ai_1 | 3 | rise | 7 | fall | 288.38 | 461.47 | 461.47 | 27.7 | 1519.6 | 125.63 |
| hdll | extracted | o22ai_1 | 3 | rise | 8 | rise | 173.09 | 461.47 | 461.47 | 33.1 | 1690.6 | 394.59 |
| hdll | extracted | o22ai_1 | 3 | fall | 5 | rise | 173.09 | 461.48 | 461.47 | 33.1 | 1142.6 | 394.59 |
| hdll | extracted | o22ai_1 | 3 | fall | 6 | fall | 288.39 | 461.47 | 461.47 | 27.8 | 1432.6 | 125.63 |
| hdll | extracted | o22ai_1 | 3 | fall | 7 | rise | 173.09 | 461.47 | 461.47 | 33.1 | 1604.6 | 394.59 |
| hdll | extracted | o22ai_1 | 3 | fall | 8 | fall | 288.38 | 461.47 | 461.47 | 27.8 | 1893.6 | 125.62 |
| hdll | extracted | mux2i_1 | 1 | rise | 5 | fall | 96.90 | 197.98 | 197.99 | 89.7 | 537.6 | 80.45 |
| hdll | extracted | mux2i_1 | 1 | rise | 6 | rise | 101.08 | 197.99 | 197.99 | 81.2 | 650.6 | 202.51 |
| hdll | extracted | mux2i_1 | 1 | rise | 7 | fall | 96.91 | 197.99 | 197.99 | 89.7 | 735.6 | 80.45 |
| hdll | extracted | mux2i_1 | 1 | rise | 8 | rise | 101.08 | 197.99 | 197.99 | 81.2 | 848.6 | 202.51 |
| hdll | extracted | mux2i_1 | 1 | fall | 5 | rise | 101.08 | 197.99 | 197.99 | 81.1 | 598.6 | 202.51 |
| hdll | extracted | mux2i_1 | 1 | fall | 6 | fall | 96.91 | 197.99 | 197.99 | 89.7 | 683.6 | 80.45 |
| hdll | extracted | mux2i_1 | 1 | fall | 7 | rise | 101.08 | 197.99 | 197.99 | 81.1 | 796.6 | 202.51 |
| hdll | extracted | mux2i_1 | 1 | fall | 8 | fall | 96.91 | 197.99 | 197.99 | 89.7 | 881.6 | 80.45 |
| hdll | extracted | mux2i_1 | 3 | rise | 5 | fall | 194.90 | 384.94 | 384.95 | 48.9 | 832.6 | 162.23 |
| hdll | extracted | mux2i_1 | 3 | rise | 6 | rise | 190.03 | 384.95 | 384.95 | 33.4 | 1043.6 | 387.10 |
| hdll | extracted | mux2i_1 | 3 | rise | 7 | fall | 194.92 | 384.95 | 384.95 | 48.9 | 1216.6 | 162.23 |
| hdll | extracted | mux2i_1 | 3 | rise | 8 | rise | 190.03 | 384.95 | 384.96 | 33.4 | 1428.6 | 387.10 |
| hdll | extracted | mux2i_1 | 3 | fall | 5 | rise | 190.03 | 384.95 | 384.96 | 33.4 | 944.6 | 387.11 |
| hdll | extracted | mux2i_1 | 3 | fall | 6 | fall | 194.92 | 384.96 | 384.96 | 48.9 | 1118.6 | 162.23 |
| hdll | extracted | mux2i_1 | 3 | fall | 7 | rise | 190.04 | 384.96 | 384.96 | 33.4 | 1329.6 | 387.10 |
| hdll | extracted | mux2i_1 | 3 | fall | 8 | fall | 194.92 | 384.96 | 384.95 | 48.9 | 1503.6 | 162.23 |
| hdll | extracted | xor2_1 | 1 | rise | 5 | fall | 182.80 | 341.16 | 341.16 | 35.7 | 837.6 | 100.46 |
| hdll | extracted | xor2_1 | 1 | rise | 6 | rise | 158.36 | 341.17 | 341.16 | 39.9 | 992.6 | 256.48 |
| hdll | extracted | xor2_1 | 1 | rise | 7 | fall | 182.80 | 341.16 | 341.16 | 35.7 | 1178.6 | 100.46 |
| hdll | extracted | xor2_1 | 1 | rise | 8 | rise | 158.36 | 341.16 | 341.16 | 39.9 | 1333.6 | 256.47 |
| hdll | extracted | xor2_1 | 1 | fall | 5 | rise | 158.34 | 341.14 | 341.14 | 39.9 | 915.6 | 256.47 |
| hdll | extracted | xor2_1 | 1 | fall | 6 | fall | 182.80 | 341.16 | 341.16 | 35.7 | 1100.6 | 100.46 |
| hdll | extracted | xor2_1 | 1 | fall | 7 | rise | 158.36 | 341.16 | 341.16 | 39.9 | 1256.6 | 256.48 |
| hdll | extracted | xor2_1 | 1 | fall | 8 | fall | 182.80 | 341.17 | 341.16 | 35.6 | 1441.6 | 100.46 |
| hdll | extracted | xor2_1 | 3 | rise | 5 | fall | 354.06 | 660.24 | 660.25 | 16.3 | 1385.6 | 222.15 |
| hdll | extracted | xor2_1 | 3 | rise | 6 | rise | 306.18 | 660.24 | 660.25 | 17.3 | 1696.6 | 560.14 |
| hdll | extracted | xor2_1 | 3 | rise | 7 | fall | 354.06 | 660.25 | 660.25 | 16.3 | 2046.6 | 222.15 |
| hdll | extracted | xor2_1 | 3 | rise | 8 | rise | 306.19 | 660.25 | 660.25 | 17.3 | 2357.6 | 560.14 |
| hdll | extracted | xor2_1 | 3 | fall | 5 | rise | 306.19 | 660.25 | 660.25 | 17.3 | 1537.6 | 560.14 |
| hdll | extracted | xor2_1 | 3 | fall | 6 | fall | 354.06 | 660.25 | 660.25 | 16.3 | 1886.6 | 222.15 |
| hdll | extracted | xor2_1 | 3 | fall | 7 | rise | 306.19 | 660.25 | 660.25 | 17.3 | 2197.6 | 560.14 |
| hdll | extracted | xor2_1 | 3 | fall | 8 | fall | 354.06 | 660.25 | 660.25 | 16.3 | 2547.6 | 222.15 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 5 | fall | 88.63 | 164.02 | 164.02 | 140.8 | 485.6 | 60.84 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 6 | rise | 75.39 | 164.02 | 164.02 | 119.0 | 571.6 | 142.71 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 7 | fall | 88.64 | 164.02 | 164.02 | 140.8 | 649.6 | 60.84 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 8 | rise | 75.39 | 164.02 | 164.02 | 118.9 | 735.6 | 142.71 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 5 | rise | 75.39 | 164.02 | 164.02 | 118.9 | 529.6 | 142.71 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 6 | fall | 88.63 | 164.02 | 164.02 | 140.8 | 607.6 | 60.84 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 7 | rise | 75.39 | 164.02 | 164.02 | 118.9 | 693.6 | 142.71 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 8 | fall | 88.63 | 164.02 | 164.02 | 140.8 | 771.6 | 60.84 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 5 | fall | 205.79 | 383.45 | 383.46 | 59.7 | 835.6 | 152.13 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 6 | rise | 177.66 | 383.46 | 383.47 | 41.5 | 1036.6 | 348.02 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 7 | fall | 205.80 | 383.47 | 383.47 | 59.7 | 1218.6 | 152.13 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 8 | rise | 177.67 | 383.47 | 383.46 | 41.6 | 1419.6 | 348.01 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 5 | rise | 177.65 | 383.46 | 383.46 | 41.5 | 932.6 | 348.01 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 6 | fall | 205.81 | 383.47 | 383.46 | 59.7 | 1115.6 | 152.13 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 7 | rise | 177.66 | 383.46 | 383.46 | 41.6 | 1316.6 | 348.01 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 8 | fall | 205.80 | 383.46 | 383.46 | 59.7 | 1499.6 | 152.13 |

## Overshoot against eqn. 10

ngspice's overshoot above VDD of a falling stage output (and undershoot below 0 of a rising one), the mean over stages 5 to 8, beside the capacitive divider of eqn. 10, VDD C_M / (C_M + C_out + C_L), with C_M the chain pin's clamp-held Miller part of the input's edge, C_out the output node's own capacitance from a small-signal AC run with the inputs static, and C_L the fan-out times the chain pin's clamp-held capacitance of the output's edge. A comparison, not a gate. Note that the clamp-held Miller part counts the charge only as far as the output moves within the input's own edge, so on a chain's faster edge, where the output has barely left its rail when the input arrives, C_M and eqn. 10's figure nearly vanish while ngspice's peak does not.

| library | netlist | cell | fan-out | output | ngspice mV | eqn. 10 mV | ratio | C_M fF | C_out fF | C_L fF |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | plain | inv_8 | 1 | fall | 188.8 | 186.8 | 0.99 | 2.494 | 7.935 | 13.606 |
| hd | plain | inv_8 | 1 | rise | 163.5 | 91.1 | 0.56 | 1.064 | 6.014 | 13.947 |
| hd | plain | inv_8 | 3 | fall | 70.9 | 87.6 | 1.24 | 2.494 | 7.935 | 40.817 |
| hd | plain | inv_8 | 3 | rise | 50.6 | 39.2 | 0.77 | 1.064 | 6.014 | 41.842 |
| hd | plain | nand3_2 | 1 | fall | 147.7 | 186.3 | 1.26 | 0.774 | 3.306 | 3.401 |
| hd | plain | nand3_2 | 1 | rise | 140.5 | 129.1 | 0.92 | 0.562 | 4.077 | 3.195 |
| hd | plain | nand3_2 | 3 | fall | 58.8 | 97.6 | 1.66 | 0.774 | 3.306 | 10.204 |
| hd | plain | nand3_2 | 3 | rise | 56.6 | 71.1 | 1.26 | 0.562 | 4.077 | 9.586 |
| hd | plain | o22ai_1 | 1 | fall | 75.4 | 64.5 | 0.86 | 0.148 | 2.201 | 1.775 |
| hd | plain | o22ai_1 | 1 | rise | 79.9 | 15.6 | 0.19 | 0.040 | 2.791 | 1.836 |
| hd | plain | o22ai_1 | 3 | fall | 37.7 | 34.6 | 0.92 | 0.148 | 2.201 | 5.325 |
| hd | plain | o22ai_1 | 3 | rise | 41.5 | 8.7 | 0.21 | 0.040 | 2.791 | 5.509 |
| hd | plain | mux2i_1 | 1 | fall | 117.6 | 123.6 | 1.05 | 0.410 | 4.018 | 1.546 |
| hd | plain | mux2i_1 | 1 | rise | 99.3 | 103.5 | 1.04 | 0.201 | 1.649 | 1.643 |
| hd | plain | mux2i_1 | 3 | fall | 59.5 | 81.4 | 1.37 | 0.410 | 4.018 | 4.638 |
| hd | plain | mux2i_1 | 3 | rise | 38.2 | 53.3 | 1.40 | 0.201 | 1.649 | 4.930 |
| hd | plain | xor2_1 | 1 | fall | 50.3 | 37.0 | 0.73 | 0.115 | 1.880 | 3.595 |
| hd | plain | xor2_1 | 1 | rise | 62.7 | 23.8 | 0.38 | 0.068 | 1.391 | 3.669 |
| hd | plain | xor2_1 | 3 | fall | 19.8 | 16.2 | 0.82 | 0.115 | 1.880 | 10.786 |
| hd | plain | xor2_1 | 3 | rise | 23.6 | 9.8 | 0.41 | 0.068 | 1.391 | 11.007 |
| hd | plain | einvp_2 | 1 | fall | 191.0 | 193.0 | 1.01 | 0.822 | 3.766 | 3.082 |
| hd | plain | einvp_2 | 1 | rise | 157.2 | 85.9 | 0.55 | 0.285 | 2.395 | 3.287 |
| hd | plain | einvp_2 | 3 | fall | 74.3 | 107.0 | 1.44 | 0.822 | 3.766 | 9.247 |
| hd | plain | einvp_2 | 3 | rise | 49.5 | 40.9 | 0.83 | 0.285 | 2.395 | 9.861 |
| hd | extracted | inv_8 | 1 | fall | 159.5 | 193.1 | 1.21 | 3.317 | 12.121 | 15.476 |
| hd | extracted | inv_8 | 1 | rise | 139.3 | 101.6 | 0.73 | 1.537 | 9.872 | 15.819 |
| hd | extracted | inv_8 | 3 | fall | 64.9 | 96.5 | 1.49 | 3.317 | 12.121 | 46.427 |
| hd | extracted | inv_8 | 3 | rise | 46.7 | 47.0 | 1.01 | 1.537 | 9.872 | 47.457 |
| hd | extracted | nand3_2 | 1 | fall | 103.1 | 151.0 | 1.46 | 0.891 | 5.807 | 3.920 |
| hd | extracted | nand3_2 | 1 | rise | 104.0 | 109.1 | 1.05 | 0.661 | 6.532 | 3.704 |
| hd | extracted | nand3_2 | 3 | fall | 47.0 | 86.8 | 1.85 | 0.891 | 5.807 | 11.761 |
| hd | extracted | nand3_2 | 3 | rise | 46.9 | 65.0 | 1.38 | 0.661 | 6.532 | 11.112 |
| hd | extracted | o22ai_1 | 1 | fall | 49.6 | 50.5 | 1.02 | 0.162 | 3.482 | 2.116 |
| hd | extracted | o22ai_1 | 1 | rise | 58.8 | 13.9 | 0.24 | 0.052 | 4.482 | 2.202 |
| hd | extracted | o22ai_1 | 3 | fall | 26.9 | 29.1 | 1.08 | 0.162 | 3.482 | 6.347 |
| hd | extracted | o22ai_1 | 3 | rise | 33.1 | 8.4 | 0.25 | 0.052 | 4.482 | 6.607 |
| hd | extracted | mux2i_1 | 1 | fall | 87.0 | 102.0 | 1.17 | 0.454 | 5.672 | 1.888 |
| hd | extracted | mux2i_1 | 1 | rise | 72.1 | 84.6 | 1.17 | 0.233 | 2.746 | 1.986 |
| hd | extracted | mux2i_1 | 3 | fall | 47.4 | 69.3 | 1.46 | 0.454 | 5.672 | 5.664 |
| hd | extracted | mux2i_1 | 3 | rise | 30.7 | 47.0 | 1.53 | 0.233 | 2.746 | 5.957 |
| hd | extracted | xor2_1 | 1 | fall | 34.5 | 17.4 | 0.50 | 0.073 | 3.428 | 4.077 |
| hd | extracted | xor2_1 | 1 | rise | 38.0 | -0.4 | -0.01 | -0.002 | 3.203 | 4.196 |
| hd | extracted | xor2_1 | 3 | fall | 15.5 | 8.4 | 0.54 | 0.073 | 3.428 | 12.232 |
| hd | extracted | xor2_1 | 3 | rise | 16.3 | -0.2 | -0.01 | -0.002 | 3.203 | 12.589 |
| hd | extracted | einvp_2 | 1 | fall | 138.5 | 177.7 | 1.28 | 0.863 | 4.237 | 3.646 |
| hd | extracted | einvp_2 | 1 | rise | 113.4 | 84.1 | 0.74 | 0.345 | 3.217 | 3.832 |
| hd | extracted | einvp_2 | 3 | fall | 58.2 | 96.9 | 1.67 | 0.863 | 4.237 | 10.938 |
| hd | extracted | einvp_2 | 3 | rise | 40.2 | 41.3 | 1.03 | 0.345 | 3.217 | 11.497 |
| hdll | plain | inv_8 | 1 | fall | 207.1 | 158.4 | 0.76 | 2.470 | 10.826 | 14.781 |
| hdll | plain | inv_8 | 1 | rise | 168.1 | 92.7 | 0.55 | 1.212 | 6.778 | 15.552 |
| hdll | plain | inv_8 | 3 | fall | 78.9 | 77.1 | 0.98 | 2.470 | 10.826 | 44.343 |
| hdll | plain | inv_8 | 3 | rise | 51.3 | 39.9 | 0.78 | 1.212 | 6.778 | 46.655 |
| hdll | plain | nand3_2 | 1 | fall | 163.5 | 157.7 | 0.96 | 0.739 | 3.994 | 3.695 |
| hdll | plain | nand3_2 | 1 | rise | 139.7 | 140.3 | 1.00 | 0.677 | 4.403 | 3.605 |
| hdll | plain | nand3_2 | 3 | fall | 65.2 | 84.0 | 1.29 | 0.739 | 3.994 | 11.086 |
| hdll | plain | nand3_2 | 3 | rise | 54.5 | 76.7 | 1.41 | 0.677 | 4.403 | 10.815 |
| hdll | plain | o22ai_1 | 1 | fall | 83.8 | 57.3 | 0.68 | 0.144 | 2.429 | 1.954 |
| hdll | plain | o22ai_1 | 1 | rise | 81.9 | 16.5 | 0.20 | 0.046 | 2.925 | 2.035 |
| hdll | plain | o22ai_1 | 3 | fall | 41.9 | 30.7 | 0.73 | 0.144 | 2.429 | 5.861 |
| hdll | plain | o22ai_1 | 3 | rise | 41.8 | 9.1 | 0.22 | 0.046 | 2.925 | 6.105 |
| hdll | plain | mux2i_1 | 1 | fall | 125.6 | 104.3 | 0.83 | 0.405 | 4.902 | 1.675 |
| hdll | plain | mux2i_1 | 1 | rise | 99.4 | 107.5 | 1.08 | 0.235 | 1.851 | 1.847 |
| hdll | plain | mux2i_1 | 3 | fall | 64.5 | 70.5 | 1.09 | 0.405 | 4.902 | 5.025 |
| hdll | plain | mux2i_1 | 3 | rise | 37.5 | 55.5 | 1.48 | 0.235 | 1.851 | 5.540 |
| hdll | plain | xor2_1 | 1 | fall | 55.9 | 32.4 | 0.58 | 0.113 | 2.164 | 3.972 |
| hdll | plain | xor2_1 | 1 | rise | 62.4 | 24.9 | 0.40 | 0.076 | 1.389 | 4.058 |
| hdll | plain | xor2_1 | 3 | fall | 22.1 | 14.3 | 0.65 | 0.113 | 2.164 | 11.917 |
| hdll | plain | xor2_1 | 3 | rise | 23.0 | 10.1 | 0.44 | 0.076 | 1.389 | 12.173 |
| hdll | plain | einvp_2 | 1 | fall | 206.1 | 183.7 | 0.89 | 0.811 | 3.803 | 3.338 |
| hdll | plain | einvp_2 | 1 | rise | 159.5 | 84.2 | 0.53 | 0.310 | 2.623 | 3.693 |
| hdll | plain | einvp_2 | 3 | fall | 81.0 | 99.8 | 1.23 | 0.811 | 3.803 | 10.015 |
| hdll | plain | einvp_2 | 3 | rise | 49.1 | 39.8 | 0.81 | 0.310 | 2.623 | 11.080 |
| hdll | extracted | inv_8 | 1 | fall | 165.0 | 183.1 | 1.11 | 3.408 | 13.388 | 16.708 |
| hdll | extracted | inv_8 | 1 | rise | 149.6 | 87.8 | 0.59 | 1.415 | 10.255 | 17.348 |
| hdll | extracted | inv_8 | 3 | fall | 67.8 | 91.7 | 1.35 | 3.408 | 13.388 | 50.124 |
| hdll | extracted | inv_8 | 3 | rise | 50.9 | 40.0 | 0.79 | 1.415 | 10.255 | 52.045 |
| hdll | extracted | nand3_2 | 1 | fall | 110.4 | 152.3 | 1.38 | 0.918 | 5.723 | 4.214 |
| hdll | extracted | nand3_2 | 1 | rise | 109.1 | 104.5 | 0.96 | 0.666 | 6.729 | 4.072 |
| hdll | extracted | nand3_2 | 3 | fall | 50.1 | 85.7 | 1.71 | 0.918 | 5.723 | 12.642 |
| hdll | extracted | nand3_2 | 3 | rise | 48.2 | 61.1 | 1.27 | 0.666 | 6.729 | 12.216 |
| hdll | extracted | o22ai_1 | 1 | fall | 50.3 | 46.9 | 0.93 | 0.160 | 3.699 | 2.298 |
| hdll | extracted | o22ai_1 | 1 | rise | 58.3 | 10.3 | 0.18 | 0.041 | 4.802 | 2.400 |
| hdll | extracted | o22ai_1 | 3 | fall | 27.8 | 26.9 | 0.97 | 0.160 | 3.699 | 6.894 |
| hdll | extracted | o22ai_1 | 3 | rise | 33.1 | 6.2 | 0.19 | 0.041 | 4.802 | 7.201 |
| hdll | extracted | mux2i_1 | 1 | fall | 89.7 | 93.5 | 1.04 | 0.457 | 6.322 | 2.029 |
| hdll | extracted | mux2i_1 | 1 | rise | 81.1 | 69.7 | 0.86 | 0.198 | 2.753 | 2.170 |
| hdll | extracted | mux2i_1 | 3 | fall | 48.9 | 64.0 | 1.31 | 0.457 | 6.322 | 6.087 |
| hdll | extracted | mux2i_1 | 3 | rise | 33.4 | 37.7 | 1.13 | 0.198 | 2.753 | 6.509 |
| hdll | extracted | xor2_1 | 1 | fall | 35.7 | 18.0 | 0.50 | 0.084 | 3.899 | 4.406 |
| hdll | extracted | xor2_1 | 1 | rise | 39.9 | -0.8 | -0.02 | -0.003 | 3.401 | 4.560 |
| hdll | extracted | xor2_1 | 3 | fall | 16.3 | 8.8 | 0.54 | 0.084 | 3.899 | 13.218 |
| hdll | extracted | xor2_1 | 3 | rise | 17.3 | -0.4 | -0.02 | -0.003 | 3.401 | 13.680 |
| hdll | extracted, left out | einvp_2 | 1 | fall | 140.8 | 161.9 | 1.15 | 0.865 | 4.835 | 3.916 |
| hdll | extracted, left out | einvp_2 | 1 | rise | 118.9 | 67.4 | 0.57 | 0.293 | 3.356 | 4.190 |
| hdll | extracted, left out | einvp_2 | 3 | fall | 59.7 | 89.2 | 1.49 | 0.865 | 4.835 | 11.748 |
| hdll | extracted, left out | einvp_2 | 3 | rise | 41.5 | 32.6 | 0.78 | 0.293 | 3.356 | 12.571 |

## Characteristic slews and edges

The 20-80% slew of stages 5 to 8 over the library's slew derate, fan-out 1, and the normalised edge (v / VDD at -1, -0.5, 0, 0.5, 1 slews from mid-rail). The whole edges are in build/chains/LIBRARY/NETLIST/CELL.json; pictures: build/reports/chain_edges_rise.png, build/reports/chain_edges_fall.png (not committed).

| library | netlist | cell | rise slew ps | fall slew ps | rising edge | falling edge |
|---|---|---|---|---|---|---|
| hd | plain | inv_8 | 27.95 | 14.30 | -0.084 0.125 0.500 0.766 0.886 | 1.032 0.807 0.500 0.206 0.056 |
| hd | plain | nand3_2 | 35.18 | 35.55 | -0.049 0.182 0.500 0.787 0.918 | 1.074 0.854 0.500 0.228 0.101 |
| hd | plain | o22ai_1 | 95.90 | 32.58 | -0.042 0.211 0.500 0.809 0.928 | 1.000 0.811 0.500 0.209 0.068 |
| hd | plain | mux2i_1 | 98.76 | 41.82 | -0.020 0.004 0.500 0.749 0.858 | 0.966 0.769 0.500 0.162 0.039 |
| hd | plain | xor2_1 | 117.39 | 48.91 | -0.028 0.189 0.500 0.793 0.924 | 0.984 0.799 0.500 0.199 0.062 |
| hd | plain | einvp_2 | 63.82 | 25.78 | -0.058 0.099 0.500 0.765 0.866 | 1.021 0.801 0.500 0.201 0.061 |
| hd | extracted | inv_8 | 36.47 | 18.96 | -0.071 0.128 0.500 0.768 0.885 | 1.021 0.803 0.500 0.202 0.053 |
| hd | extracted | nand3_2 | 49.66 | 49.32 | -0.035 0.185 0.500 0.789 0.922 | 1.048 0.841 0.500 0.223 0.096 |
| hd | extracted | o22ai_1 | 137.42 | 45.16 | -0.032 0.212 0.500 0.810 0.933 | 0.999 0.809 0.500 0.207 0.066 |
| hd | extracted | mux2i_1 | 129.02 | 56.83 | -0.016 0.017 0.500 0.750 0.864 | 0.968 0.771 0.500 0.165 0.037 |
| hd | extracted | xor2_1 | 160.55 | 68.74 | -0.018 0.186 0.500 0.791 0.925 | 0.976 0.796 0.500 0.196 0.058 |
| hd | extracted | einvp_2 | 89.63 | 41.71 | -0.048 0.115 0.500 0.767 0.871 | 1.018 0.806 0.500 0.205 0.072 |
| hdll | plain | inv_8 | 38.30 | 20.89 | -0.089 0.121 0.500 0.763 0.888 | 1.042 0.809 0.500 0.207 0.056 |
| hdll | plain | nand3_2 | 48.56 | 52.03 | -0.046 0.180 0.500 0.785 0.917 | 1.083 0.852 0.500 0.227 0.099 |
| hdll | plain | o22ai_1 | 130.52 | 47.79 | -0.044 0.203 0.500 0.802 0.923 | 0.997 0.803 0.500 0.203 0.066 |
| hdll | plain | mux2i_1 | 141.06 | 63.15 | -0.019 -0.003 0.500 0.744 0.855 | 0.960 0.763 0.500 0.153 0.035 |
| hdll | plain | xor2_1 | 164.35 | 74.31 | -0.027 0.182 0.500 0.788 0.922 | 0.988 0.797 0.500 0.197 0.061 |
| hdll | plain | einvp_2 | 91.30 | 38.10 | -0.056 0.087 0.500 0.760 0.865 | 1.025 0.801 0.500 0.200 0.059 |
| hdll | extracted | inv_8 | 56.26 | 27.40 | -0.077 0.133 0.500 0.770 0.884 | 1.023 0.804 0.500 0.204 0.052 |
| hdll | extracted | nand3_2 | 74.17 | 69.27 | -0.034 0.187 0.500 0.791 0.920 | 1.050 0.840 0.500 0.223 0.094 |
| hdll | extracted | o22ai_1 | 220.70 | 66.60 | -0.029 0.217 0.500 0.814 0.937 | 0.995 0.807 0.500 0.206 0.066 |
| hdll | extracted | mux2i_1 | 202.51 | 80.45 | -0.014 0.016 0.500 0.757 0.867 | 0.970 0.774 0.500 0.168 0.036 |
| hdll | extracted | xor2_1 | 256.47 | 100.46 | -0.018 0.192 0.500 0.795 0.928 | 0.971 0.794 0.500 0.195 0.059 |
| hdll | extracted, left out | einvp_2 | 142.71 | 60.84 | -0.047 0.123 0.500 0.770 0.877 | 1.016 0.806 0.500 0.205 0.069 |
