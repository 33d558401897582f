# Ring oscillators: predicted periods against closed rings

- N = 11: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit 2c97075
- N = 31: `python -m umber_ring.rings --n 31 -j 6` at commit 2df1562
- time step: `python -m umber_ring.rings step -j 3` at commit 9126eaa

Every predicted period of a written cell within 10% of its closed ring is an accuracy gate: make lib fails on a miss at N = 11, and tests/test_reports.py holds every figure of this report to the bound. A cell left out of a library is predicted from its excluded build and listed, not gated. reports/periods.csv holds the written cells' predicted periods.

The closed ring is the chain yosys maps for the timed paths with its ends joined (stage 1 stands in for the chain's last load), in ngspice with the corner's model section and the very netlists characterised, started by an initial condition (the chain's nodes alternately at the rails), at a 10 ps step, run for 1.06 times 21 times N times the chain's tp; its period is the mean of the last 10 of 20 periods of node r0's rising mid-rail crossings, and the means of their two halves must agree within 0.5%. On hd-plain.inv_8.n11.fo1 a 10 ps step gives a period of 587.75 ps against 582.55 ps at 1 ps (+0.89%); the time step section below has the other rings of the check. The prediction is T = 2·N·t_stage, t_stage the mean of the rise and fall delays of the tied state's timing groups at the written tables' fixed point (build/predictions.json: the next stage's rise or fall capacitance times the fan-out as the load, C_Z added for einvp_2); the error is the prediction over the ring, less 1. The chain's tp times N (use case 3's chains at a 0.5 ps step, a second simulation) and the shipped library's own prediction by the same fixed point are set beside, for comparison only. The largest ngspice run took 1325 MB, and the largest worker process that ran one 294 MB besides (its own resident set, as the ring finished).

| library | netlist | cell | N | fan-out | closed ring ns | predicted ns | error | N·tp ns | N·tp against ring | slews ps (rise / fall) | delays ps (rise / fall) | shipped ns | shipped error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | extracted | einvp_2 | 11 | 1 | 1.5367 | 1.5930 | +3.66% | 1.5349 | -0.12% | 88.8 / 39.5 | 90.0 / 54.8 | 1.3470 | -12.34% |
| hd | extracted | einvp_2 | 11 | 3 | 3.5713 | 3.5433 | -0.79% | 3.5712 | -0.00% | 207.0 / 95.6 | 203.9 / 118.2 | 2.9304 | -17.95% |
| hd | extracted | einvp_2 | 31 | 1 | 4.3307 | 4.4892 | +3.66% | 4.3256 | -0.12% | 88.8 / 39.5 | 90.0 / 54.8 | 3.7961 | -12.34% |
| hd | extracted | einvp_2 | 31 | 3 | 10.0647 | 9.9856 | -0.79% | 10.0644 | -0.00% | 207.0 / 95.6 | 203.9 / 118.2 | 8.2585 | -17.95% |
| hd | extracted | inv_8 | 11 | 1 | 0.7542 | 0.7951 | +5.42% | 0.7499 | -0.57% | 37.2 / 18.5 | 44.0 / 28.3 | 0.7975 | +5.73% |
| hd | extracted | inv_8 | 11 | 3 | 1.7002 | 1.7316 | +1.85% | 1.6985 | -0.10% | 89.8 / 45.6 | 96.3 / 61.1 | 1.6848 | -0.91% |
| hd | extracted | inv_8 | 31 | 1 | 2.1254 | 2.2408 | +5.43% | 2.1134 | -0.56% | 37.2 / 18.5 | 44.0 / 28.3 | 2.2474 | +5.74% |
| hd | extracted | inv_8 | 31 | 3 | 4.7916 | 4.8801 | +1.85% | 4.7868 | -0.10% | 89.8 / 45.6 | 96.3 / 61.1 | 4.7481 | -0.91% |
| hd | extracted | mux2i_1 | 11 | 1 | 1.8904 | 1.9856 | +5.04% | 1.9147 | +1.29% | 128.8 / 51.7 | 102.7 / 77.8 | 2.0137 | +6.52% |
| hd | extracted | mux2i_1 | 11 | 3 | 3.6200 | 3.7135 | +2.58% | 3.6478 | +0.77% | 235.1 / 99.5 | 203.7 / 133.9 | 3.5039 | -3.21% |
| hd | extracted | mux2i_1 | 31 | 1 | 5.3448 | 5.5958 | +4.70% | 5.3961 | +0.96% | 128.8 / 51.7 | 102.7 / 77.8 | 5.6749 | +6.18% |
| hd | extracted | mux2i_1 | 31 | 3 | 10.2206 | 10.4654 | +2.40% | 10.2802 | +0.58% | 235.1 / 99.5 | 203.7 / 133.9 | 9.8746 | -3.38% |
| hd | extracted | nand3_2 | 11 | 1 | 1.3516 | 1.4019 | +3.72% | 1.3492 | -0.18% | 51.7 / 51.4 | 68.0 / 59.5 | 1.2017 | -11.10% |
| hd | extracted | nand3_2 | 11 | 3 | 2.6513 | 2.7215 | +2.65% | 2.6498 | -0.06% | 107.6 / 105.1 | 132.2 / 115.2 | 2.3242 | -12.34% |
| hd | extracted | nand3_2 | 31 | 1 | 3.8092 | 3.9507 | +3.72% | 3.8022 | -0.18% | 51.7 / 51.4 | 68.0 / 59.5 | 3.3865 | -11.10% |
| hd | extracted | nand3_2 | 31 | 3 | 7.4719 | 7.6698 | +2.65% | 7.4677 | -0.06% | 107.6 / 105.1 | 132.2 / 115.2 | 6.5500 | -12.34% |
| hd | extracted | o22ai_1 | 11 | 1 | 2.6657 | 2.8031 | +5.15% | 2.7267 | +2.29% | 138.1 / 46.7 | 170.9 / 83.9 | 2.7193 | +2.01% |
| hd | extracted | o22ai_1 | 11 | 3 | 4.1712 | 4.3186 | +3.53% | 4.2502 | +1.89% | 238.6 / 83.8 | 261.0 / 131.6 | 4.1760 | +0.12% |
| hd | extracted | o22ai_1 | 31 | 1 | 7.5469 | 7.8996 | +4.67% | 7.6842 | +1.82% | 138.1 / 46.7 | 170.9 / 83.9 | 7.6636 | +1.55% |
| hd | extracted | o22ai_1 | 31 | 3 | 11.7978 | 12.1705 | +3.16% | 11.9779 | +1.53% | 238.6 / 83.8 | 261.0 / 131.6 | 11.7688 | -0.25% |
| hd | extracted | xor2_1 (left out) | 11 | 1 | 3.1011 | 3.2177 | +3.76% | 3.1755 | +2.40% | 159.9 / 68.3 | 191.5 / 101.1 | 2.9046 | -6.33% |
| hd | extracted | xor2_1 (left out) | 11 | 3 | 6.0314 | 6.1087 | +1.28% | 6.1210 | +1.49% | 342.3 / 146.4 | 360.0 / 195.3 | 5.5337 | -8.25% |
| hd | extracted | xor2_1 (left out) | 31 | 1 | 8.7832 | 9.0682 | +3.24% | 8.9491 | +1.89% | 159.9 / 68.3 | 191.5 / 101.1 | 8.1857 | -6.80% |
| hd | extracted | xor2_1 (left out) | 31 | 3 | 17.0482 | 17.2154 | +0.98% | 17.2502 | +1.18% | 342.3 / 146.4 | 360.0 / 195.3 | 15.5949 | -8.52% |
| hd | plain | einvp_2 | 11 | 1 | 1.0822 | 1.1366 | +5.03% | 1.0791 | -0.28% | 62.4 / 24.6 | 66.1 / 37.2 | 1.3470 | +24.47% |
| hd | plain | einvp_2 | 11 | 3 | 2.6213 | 2.5765 | -1.71% | 2.6202 | -0.04% | 153.1 / 63.4 | 152.6 / 81.7 | 2.9304 | +11.79% |
| hd | plain | einvp_2 | 31 | 1 | 3.0499 | 3.2031 | +5.02% | 3.0411 | -0.29% | 62.4 / 24.6 | 66.1 / 37.2 | 3.7961 | +24.47% |
| hd | plain | einvp_2 | 31 | 3 | 7.3873 | 7.2610 | -1.71% | 7.3843 | -0.04% | 153.1 / 63.4 | 152.6 / 81.7 | 8.2585 | +11.79% |
| hd | plain | inv_8 | 11 | 1 | 0.5878 | 0.6131 | +4.31% | 0.5825 | -0.89% | 28.2 / 13.8 | 33.9 / 21.9 | 0.7975 | +35.68% |
| hd | plain | inv_8 | 11 | 3 | 1.4092 | 1.4073 | -0.14% | 1.4070 | -0.15% | 73.4 / 36.9 | 78.5 / 49.4 | 1.6848 | +19.56% |
| hd | plain | inv_8 | 31 | 1 | 1.6566 | 1.7278 | +4.30% | 1.6416 | -0.90% | 28.2 / 13.8 | 33.9 / 21.9 | 2.2474 | +35.67% |
| hd | plain | inv_8 | 31 | 3 | 3.9713 | 3.9659 | -0.14% | 3.9652 | -0.15% | 73.4 / 36.9 | 78.5 / 49.4 | 4.7481 | +19.56% |
| hd | plain | mux2i_1 | 11 | 1 | 1.4733 | 1.5464 | +4.96% | 1.4893 | +1.09% | 97.8 / 38.1 | 80.0 / 60.6 | 2.0137 | +36.67% |
| hd | plain | mux2i_1 | 11 | 3 | 2.9376 | 2.9942 | +1.93% | 2.9556 | +0.61% | 186.4 / 77.6 | 164.9 / 107.3 | 3.5039 | +19.28% |
| hd | plain | mux2i_1 | 31 | 1 | 4.1654 | 4.3581 | +4.63% | 4.1972 | +0.76% | 97.8 / 38.1 | 80.0 / 60.6 | 5.6749 | +36.24% |
| hd | plain | mux2i_1 | 31 | 3 | 8.2925 | 8.4383 | +1.76% | 8.3294 | +0.45% | 186.4 / 77.6 | 164.9 / 107.3 | 9.8746 | +19.08% |
| hd | plain | nand3_2 | 11 | 1 | 0.9954 | 1.0347 | +3.95% | 0.9918 | -0.36% | 36.5 / 36.9 | 49.9 / 44.2 | 1.2017 | +20.73% |
| hd | plain | nand3_2 | 11 | 3 | 2.1434 | 2.1763 | +1.53% | 2.1418 | -0.08% | 84.7 / 83.3 | 105.4 / 92.4 | 2.3242 | +8.43% |
| hd | plain | nand3_2 | 31 | 1 | 2.8051 | 2.9159 | +3.95% | 2.7951 | -0.36% | 36.5 / 36.9 | 49.9 / 44.2 | 3.3865 | +20.72% |
| hd | plain | nand3_2 | 31 | 3 | 6.0406 | 6.1332 | +1.53% | 6.0360 | -0.08% | 84.7 / 83.3 | 105.4 / 92.4 | 6.5500 | +8.43% |
| hd | plain | o22ai_1 | 11 | 1 | 1.9279 | 2.0216 | +4.86% | 1.9636 | +1.85% | 96.4 / 33.5 | 124.2 / 59.6 | 2.7193 | +41.05% |
| hd | plain | o22ai_1 | 11 | 3 | 3.2021 | 3.3027 | +3.14% | 3.2526 | +1.58% | 180.5 / 64.4 | 199.8 / 100.5 | 4.1760 | +30.42% |
| hd | plain | o22ai_1 | 31 | 1 | 5.4566 | 5.6971 | +4.41% | 5.5337 | +1.41% | 96.4 / 33.5 | 124.2 / 59.6 | 7.6636 | +40.44% |
| hd | plain | o22ai_1 | 31 | 3 | 9.0537 | 9.3077 | +2.81% | 9.1664 | +1.24% | 180.5 / 64.4 | 199.8 / 100.5 | 11.7688 | +29.99% |
| hd | plain | xor2_1 | 11 | 1 | 2.2879 | 2.3654 | +3.39% | 2.3293 | +1.81% | 116.5 / 48.6 | 140.0 / 75.1 | 2.9046 | +26.95% |
| hd | plain | xor2_1 | 11 | 3 | 4.8621 | 4.8991 | +0.76% | 4.9206 | +1.20% | 276.5 / 116.8 | 286.9 / 158.5 | 5.5337 | +13.81% |
| hd | plain | xor2_1 | 31 | 1 | 6.4744 | 6.6662 | +2.96% | 6.5643 | +1.39% | 116.5 / 48.6 | 140.0 / 75.1 | 8.1857 | +26.43% |
| hd | plain | xor2_1 | 31 | 3 | 13.7351 | 13.8066 | +0.52% | 13.8670 | +0.96% | 276.5 / 116.8 | 286.9 / 158.5 | 15.5949 | +13.54% |
| hdll | extracted | inv_8 | 11 | 1 | 0.8664 | 0.9063 | +4.61% | 0.8628 | -0.42% | 56.5 / 26.5 | 51.6 / 30.8 | 0.8983 | +3.68% |
| hdll | extracted | inv_8 | 11 | 3 | 1.9634 | 1.9758 | +0.63% | 1.9618 | -0.08% | 137.2 / 65.9 | 113.2 / 66.4 | 1.8729 | -4.61% |
| hdll | extracted | inv_8 | 31 | 1 | 2.4415 | 2.5542 | +4.62% | 2.4314 | -0.41% | 56.5 / 26.5 | 51.6 / 30.8 | 2.5314 | +3.69% |
| hdll | extracted | inv_8 | 31 | 3 | 5.5330 | 5.5681 | +0.63% | 5.5286 | -0.08% | 137.2 / 65.9 | 113.2 / 66.4 | 5.2780 | -4.61% |
| hdll | extracted | mux2i_1 | 11 | 1 | 2.1544 | 2.2621 | +5.00% | 2.1779 | +1.09% | 198.3 / 73.2 | 121.2 / 84.5 | 1.9314 | -10.35% |
| hdll | extracted | mux2i_1 | 11 | 3 | 4.2073 | 4.2723 | +1.55% | 4.2349 | +0.66% | 366.0 / 142.1 | 243.0 / 145.4 | 3.6074 | -14.26% |
| hdll | extracted | mux2i_1 | 31 | 1 | 6.0899 | 6.3751 | +4.68% | 6.1378 | +0.79% | 198.3 / 73.2 | 121.2 / 84.5 | 5.4432 | -10.62% |
| hdll | extracted | mux2i_1 | 31 | 3 | 11.8769 | 12.0400 | +1.37% | 11.9348 | +0.49% | 366.0 / 142.1 | 243.0 / 145.4 | 10.1664 | -14.40% |
| hdll | extracted | nand3_2 | 11 | 1 | 1.5265 | 1.5698 | +2.84% | 1.5245 | -0.13% | 77.0 / 72.1 | 79.0 / 63.7 | 1.3361 | -12.48% |
| hdll | extracted | nand3_2 | 11 | 3 | 3.0265 | 3.0633 | +1.21% | 3.0251 | -0.05% | 161.7 / 149.0 | 154.9 / 123.5 | 2.5191 | -16.77% |
| hdll | extracted | nand3_2 | 31 | 1 | 4.3020 | 4.4240 | +2.84% | 4.2963 | -0.13% | 77.0 / 72.1 | 79.0 / 63.7 | 3.7653 | -12.48% |
| hdll | extracted | nand3_2 | 31 | 3 | 8.5294 | 8.6329 | +1.21% | 8.5254 | -0.05% | 161.7 / 149.0 | 154.9 / 123.5 | 7.0994 | -16.77% |
| hdll | extracted | o22ai_1 | 11 | 1 | 3.1803 | 3.3353 | +4.88% | 3.2533 | +2.30% | 221.5 / 69.3 | 208.6 / 94.6 | 2.9165 | -8.30% |
| hdll | extracted | o22ai_1 | 11 | 3 | 4.9829 | 5.1372 | +3.09% | 5.0764 | +1.87% | 381.9 / 124.1 | 318.4 / 148.6 | 4.5044 | -9.60% |
| hdll | extracted | o22ai_1 | 31 | 1 | 9.0042 | 9.3995 | +4.39% | 9.1684 | +1.82% | 221.5 / 69.3 | 208.6 / 94.6 | 8.2191 | -8.72% |
| hdll | extracted | o22ai_1 | 31 | 3 | 14.0941 | 14.4775 | +2.72% | 14.3061 | +1.50% | 381.9 / 124.1 | 318.4 / 148.6 | 12.6942 | -9.93% |
| hdll | extracted | einvp_2 (left out) | 11 | 1 | 1.8057 | 1.8540 | +2.68% | 1.8045 | -0.07% | 139.6 / 57.2 | 108.3 / 60.3 | 1.5026 | -16.78% |
| hdll | extracted | einvp_2 (left out) | 11 | 3 | 4.2188 | 4.1324 | -2.05% | 4.2192 | +0.01% | 326.8 / 139.4 | 246.5 / 129.2 | 3.2495 | -22.98% |
| hdll | extracted | einvp_2 (left out) | 31 | 1 | 5.0887 | 5.2249 | +2.68% | 5.0853 | -0.07% | 139.6 / 57.2 | 108.3 / 60.3 | 4.2346 | -16.78% |
| hdll | extracted | einvp_2 (left out) | 31 | 3 | 11.8893 | 11.6460 | -2.05% | 11.8904 | +0.01% | 326.8 / 139.4 | 246.5 / 129.2 | 9.1577 | -22.98% |
| hdll | extracted | xor2_1 (left out) | 11 | 1 | 3.6611 | 3.7888 | +3.49% | 3.7530 | +2.51% | 255.3 / 100.3 | 231.5 / 113.0 | 3.3377 | -8.83% |
| hdll | extracted | xor2_1 (left out) | 11 | 3 | 7.1524 | 7.2125 | +0.84% | 7.2629 | +1.54% | 548.0 / 216.6 | 436.5 / 219.2 | 6.2682 | -12.36% |
| hdll | extracted | xor2_1 (left out) | 31 | 1 | 10.3716 | 10.6776 | +2.95% | 10.5767 | +1.98% | 255.3 / 100.3 | 231.5 / 113.0 | 9.4063 | -9.31% |
| hdll | extracted | xor2_1 (left out) | 31 | 3 | 20.2205 | 20.3263 | +0.52% | 20.4681 | +1.22% | 548.0 / 216.6 | 436.5 / 219.2 | 17.6649 | -12.64% |
| hdll | plain | einvp_2 | 11 | 1 | 1.2039 | 1.2577 | +4.47% | 1.2010 | -0.24% | 88.9 / 35.7 | 71.1 / 43.3 | 1.5026 | +24.81% |
| hdll | plain | einvp_2 | 11 | 3 | 2.9224 | 2.8804 | -1.44% | 2.9214 | -0.03% | 218.2 / 93.7 | 165.3 / 96.5 | 3.2495 | +11.19% |
| hdll | plain | einvp_2 | 31 | 1 | 3.3928 | 3.5446 | +4.47% | 3.3847 | -0.24% | 88.9 / 35.7 | 71.1 / 43.3 | 4.2346 | +24.81% |
| hdll | plain | einvp_2 | 31 | 3 | 8.2358 | 8.1175 | -1.44% | 8.2332 | -0.03% | 218.2 / 93.7 | 165.3 / 96.5 | 9.1577 | +11.19% |
| hdll | plain | inv_8 | 11 | 1 | 0.6392 | 0.6652 | +4.07% | 0.6340 | -0.81% | 38.5 / 20.1 | 35.7 / 24.8 | 0.8983 | +40.53% |
| hdll | plain | inv_8 | 11 | 3 | 1.5361 | 1.5466 | +0.69% | 1.5342 | -0.12% | 100.4 / 54.4 | 83.7 / 56.9 | 1.8729 | +21.93% |
| hdll | plain | inv_8 | 31 | 1 | 1.8016 | 1.8747 | +4.06% | 1.7868 | -0.82% | 38.5 / 20.1 | 35.7 / 24.8 | 2.5314 | +40.51% |
| hdll | plain | inv_8 | 31 | 3 | 4.3289 | 4.3587 | +0.69% | 4.3237 | -0.12% | 100.4 / 54.4 | 83.7 / 56.9 | 5.2780 | +21.93% |
| hdll | plain | mux2i_1 | 11 | 1 | 1.6621 | 1.7366 | +4.48% | 1.6817 | +1.18% | 140.8 / 56.9 | 86.0 / 71.8 | 1.9314 | +16.21% |
| hdll | plain | mux2i_1 | 11 | 3 | 3.2996 | 3.3561 | +1.71% | 3.3201 | +0.62% | 266.8 / 115.7 | 178.6 / 126.5 | 3.6074 | +9.33% |
| hdll | plain | mux2i_1 | 31 | 1 | 4.7004 | 4.8941 | +4.12% | 4.7392 | +0.83% | 140.8 / 56.9 | 86.0 / 71.8 | 5.4432 | +15.80% |
| hdll | plain | mux2i_1 | 31 | 3 | 9.3153 | 9.4580 | +1.53% | 9.3568 | +0.45% | 266.8 / 115.7 | 178.6 / 126.5 | 10.1664 | +9.14% |
| hdll | plain | nand3_2 | 11 | 1 | 1.0892 | 1.1400 | +4.66% | 1.0861 | -0.29% | 49.8 / 54.5 | 53.2 / 50.4 | 1.3361 | +22.66% |
| hdll | plain | nand3_2 | 11 | 3 | 2.3776 | 2.4362 | +2.46% | 2.3761 | -0.06% | 117.1 / 125.4 | 114.6 / 106.9 | 2.5191 | +5.95% |
| hdll | plain | nand3_2 | 31 | 1 | 3.0697 | 3.2126 | +4.66% | 3.0608 | -0.29% | 49.8 / 54.5 | 53.2 / 50.4 | 3.7653 | +22.66% |
| hdll | plain | nand3_2 | 31 | 3 | 6.7006 | 6.8657 | +2.46% | 6.6964 | -0.06% | 117.1 / 125.4 | 114.6 / 106.9 | 7.0994 | +5.95% |
| hdll | plain | o22ai_1 | 11 | 1 | 2.0546 | 2.1566 | +4.96% | 2.0933 | +1.88% | 130.7 / 48.3 | 128.1 / 67.9 | 2.9165 | +41.95% |
| hdll | plain | o22ai_1 | 11 | 3 | 3.4755 | 3.5784 | +2.96% | 3.5286 | +1.53% | 250.2 / 94.8 | 209.4 / 116.0 | 4.5044 | +29.61% |
| hdll | plain | o22ai_1 | 31 | 1 | 5.8160 | 6.0776 | +4.50% | 5.8992 | +1.43% | 130.7 / 48.3 | 128.1 / 67.9 | 8.2191 | +41.32% |
| hdll | plain | o22ai_1 | 31 | 3 | 9.8267 | 10.0845 | +2.62% | 9.9443 | +1.20% | 250.2 / 94.8 | 209.4 / 116.0 | 12.6942 | +29.18% |
| hdll | plain | xor2_1 | 11 | 1 | 2.5111 | 2.6001 | +3.54% | 2.5570 | +1.83% | 162.9 / 73.5 | 148.7 / 87.7 | 3.3377 | +32.92% |
| hdll | plain | xor2_1 | 11 | 3 | 5.3877 | 5.4282 | +0.75% | 5.4516 | +1.19% | 391.4 / 178.1 | 307.7 / 185.8 | 6.2682 | +16.34% |
| hdll | plain | xor2_1 | 31 | 1 | 7.1069 | 7.3277 | +3.11% | 7.2061 | +1.40% | 162.9 / 73.5 | 148.7 / 87.7 | 9.4063 | +32.36% |
| hdll | plain | xor2_1 | 31 | 3 | 15.2209 | 15.2977 | +0.50% | 15.3635 | +0.94% | 391.4 / 178.1 | 307.7 / 185.8 | 17.6649 | +16.06% |

## Largest per library and netlist

| library | netlist | N | largest, written cells | largest, shipped library on the same rings | N·tp against the ring, range |
|---|---|---|---|---|---|
| hd | extracted | 11 | +5.42% (inv_8, fan-out 1) | -17.95% (einvp_2, fan-out 3) | -0.57% to +2.29% |
| hd | extracted | 31 | +5.43% (inv_8, fan-out 1) | -17.95% (einvp_2, fan-out 3) | -0.56% to +1.82% |
| hd | plain | 11 | +5.03% (einvp_2, fan-out 1) | +41.05% (o22ai_1, fan-out 1) | -0.89% to +1.85% |
| hd | plain | 31 | +5.02% (einvp_2, fan-out 1) | +40.44% (o22ai_1, fan-out 1) | -0.90% to +1.41% |
| hdll | extracted | 11 | +5.00% (mux2i_1, fan-out 1) | -16.77% (nand3_2, fan-out 3) | -0.42% to +2.30% |
| hdll | extracted | 31 | +4.68% (mux2i_1, fan-out 1) | -16.77% (nand3_2, fan-out 3) | -0.41% to +1.82% |
| hdll | plain | 11 | +4.96% (o22ai_1, fan-out 1) | +41.95% (o22ai_1, fan-out 1) | -0.81% to +1.88% |
| hdll | plain | 31 | +4.66% (nand3_2, fan-out 1) | +41.32% (o22ai_1, fan-out 1) | -0.82% to +1.43% |

## Time step

The step check's rings at 1 ps and at the 10 ps of the runs above, and N times the chain's tp (0.5 ps step) against the ring at the finer step. The history chain is the same open chain at the same step with 3 head edges (rise, fall, rise) at the cell's characteristic slews, each half of N times the chain's tp after the last, so that its third wave meets stages that switched half a period earlier, as a ring's do; its tp is the mean over stages 5 to 7, and the third wave's is set against the first's, which meets the stages at their DC state as the chain's own edge does.

| ring | period at 1 ps, ps | period at 10 ps, ps | change | N·tp ps | N·tp against the ring at 1 ps | history chain tp ps, first wave | third wave | third against first |
|---|---|---|---|---|---|---|---|---|
| hd-plain.inv_8.n11.fo1 | 582.55 | 587.75 | +0.89% | 582.51 | -0.01% | 52.95 | 52.95 | +0.00% |
| hd-plain.o22ai_1.n11.fo1 | 1924.40 | 1927.93 | +0.18% | 1963.57 | +2.04% | 178.51 | 175.00 | -1.96% |
| hd-plain.mux2i_1.n11.fo1 | 1470.93 | 1473.33 | +0.16% | 1489.33 | +1.25% | 135.39 | 133.75 | -1.21% |
| hd-plain.xor2_1.n11.fo1 | 2285.20 | 2287.92 | +0.12% | 2329.25 | +1.93% | 211.75 | 207.79 | -1.87% |
