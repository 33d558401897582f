# Timed paths: OpenSTA against the path decks

- N = 11: `python -m umber_ring.paths --n 11 -j 8` at commit 2ca541b
- N = 31: `python -m umber_ring.paths --n 31 -j 8` at commit 2ca541b

Every STA path delay of a written cell within 10% of its path deck is an accuracy gate: make lib fails on a miss at N = 11, and tests/test_reports.py holds every figure of this report to the bound. A cell left out of a library is timed against its excluded build and listed, not gated.

rtl/chain.v holds a stage module per cell kind and a chain per kind (N stages, the last load, and with fan-out 3 two more stage inputs on every chain node); yosys/map.ys maps it with the written library, each stage straight onto its cell, with no abc. sta/ring.tcl times it from `in` to `out` (stage N's output net) with the side inputs set by set_case_analysis and the input's transition at the cell's characteristic slews, and writes the path deck with write_path_spice (`-simulator ngspice`, the corner's model section, the very netlists characterised, each device behind a parameter-free wrapper). The project runs that deck with its .print dropped, the corner's temperature set, its 0.1 mOhm wires raised to 10 mOhm (below it ngspice's operating point fails or needs source stepping here), a 2 ps step, the run ended at the input's last PWL point where that lies within five steps of the stop, and its own measure from the input's threshold to `out`'s. The deck drives the first stage with the library's driver waveform at the input's transition; the other stages see their driver's own edge. Both input edges are timed. The shipped library's STA delay of the same path is set beside, for comparison only.

| library | netlist | cell | N | fan-out | area µm² | input | STA ps | path deck ps | error | shipped STA ps | shipped error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | extracted | einvp_2 | 11 | 1 | 105.10 | rise | 779.34 | 749.44 | +3.99% | 667.51 | -10.93% |
| hd | extracted | einvp_2 | 11 | 1 | 105.10 | fall | 815.35 | 782.19 | +4.24% | 691.51 | -11.59% |
| hd | extracted | einvp_2 | 11 | 3 | 297.79 | rise | 1689.81 | 1703.30 | -0.79% | 1409.51 | -17.25% |
| hd | extracted | einvp_2 | 11 | 3 | 297.79 | fall | 1786.16 | 1793.51 | -0.41% | 1483.64 | -17.28% |
| hd | extracted | einvp_2 | 31 | 1 | 280.27 | rise | 2227.93 | 2144.82 | +3.87% | 1896.60 | -11.57% |
| hd | extracted | einvp_2 | 31 | 1 | 280.27 | fall | 2263.93 | 2177.58 | +3.97% | 1920.59 | -11.80% |
| hd | extracted | einvp_2 | 31 | 3 | 823.29 | rise | 4910.98 | 4949.28 | -0.77% | 4075.69 | -17.65% |
| hd | extracted | einvp_2 | 31 | 3 | 823.29 | fall | 5007.33 | 5039.49 | -0.64% | 4149.82 | -17.65% |
| hd | extracted | inv_8 | 11 | 1 | 135.13 | rise | 389.45 | 366.86 | +6.16% | 390.88 | +6.55% |
| hd | extracted | inv_8 | 11 | 1 | 135.13 | fall | 405.70 | 381.53 | +6.33% | 406.61 | +6.57% |
| hd | extracted | inv_8 | 11 | 3 | 382.87 | rise | 825.90 | 809.72 | +2.00% | 806.51 | -0.40% |
| hd | extracted | inv_8 | 11 | 3 | 382.87 | fall | 866.56 | 847.27 | +2.28% | 847.77 | +0.06% |
| hd | extracted | inv_8 | 31 | 1 | 360.35 | rise | 1112.28 | 1048.74 | +6.06% | 1115.85 | +6.40% |
| hd | extracted | inv_8 | 31 | 1 | 360.35 | fall | 1128.53 | 1063.42 | +6.12% | 1131.57 | +6.41% |
| hd | extracted | inv_8 | 31 | 3 | 1058.52 | rise | 2400.12 | 2353.85 | +1.97% | 2338.15 | -0.67% |
| hd | extracted | inv_8 | 31 | 3 | 1058.52 | fall | 2440.77 | 2391.41 | +2.06% | 2379.41 | -0.50% |
| hd | extracted | mux2i_1 | 11 | 1 | 120.12 | rise | 1025.02 | 944.58 | +8.52% | 1001.58 | +6.03% |
| hd | extracted | mux2i_1 | 11 | 1 | 120.12 | fall | 1053.57 | 970.81 | +8.52% | 1035.34 | +6.65% |
| hd | extracted | mux2i_1 | 11 | 3 | 340.33 | rise | 1835.38 | 1756.08 | +4.52% | 1707.70 | -2.75% |
| hd | extracted | mux2i_1 | 11 | 3 | 340.33 | fall | 1920.01 | 1830.25 | +4.90% | 1787.33 | -2.35% |
| hd | extracted | mux2i_1 | 31 | 1 | 320.31 | rise | 2921.92 | 2685.23 | +8.81% | 2843.07 | +5.88% |
| hd | extracted | mux2i_1 | 31 | 1 | 320.31 | fall | 2950.46 | 2711.46 | +8.81% | 2876.83 | +6.10% |
| hd | extracted | mux2i_1 | 31 | 3 | 940.90 | rise | 5311.17 | 5072.47 | +4.71% | 4917.70 | -3.05% |
| hd | extracted | mux2i_1 | 31 | 3 | 940.90 | fall | 5395.80 | 5146.64 | +4.84% | 4997.32 | -2.90% |
| hd | extracted | nand3_2 | 11 | 1 | 120.12 | rise | 712.54 | 667.92 | +6.68% | 621.58 | -6.94% |
| hd | extracted | nand3_2 | 11 | 1 | 120.12 | fall | 721.50 | 677.85 | +6.44% | 624.17 | -7.92% |
| hd | extracted | nand3_2 | 11 | 3 | 340.33 | rise | 1335.50 | 1288.25 | +3.67% | 1160.94 | -9.88% |
| hd | extracted | nand3_2 | 11 | 3 | 340.33 | fall | 1348.13 | 1302.37 | +3.51% | 1160.90 | -10.86% |
| hd | extracted | nand3_2 | 31 | 1 | 320.31 | rise | 2021.57 | 1894.54 | +6.71% | 1754.48 | -7.39% |
| hd | extracted | nand3_2 | 31 | 1 | 320.31 | fall | 2030.54 | 1904.47 | +6.62% | 1757.07 | -7.74% |
| hd | extracted | nand3_2 | 31 | 3 | 940.90 | rise | 3823.18 | 3697.48 | +3.40% | 3304.93 | -10.62% |
| hd | extracted | nand3_2 | 31 | 3 | 940.90 | fall | 3835.82 | 3711.59 | +3.35% | 3304.89 | -10.96% |
| hd | extracted | o22ai_1 | 11 | 1 | 75.07 | rise | 1395.59 | 1322.11 | +5.56% | 1336.41 | +1.08% |
| hd | extracted | o22ai_1 | 11 | 1 | 75.07 | fall | 1482.89 | 1407.73 | +5.34% | 1385.53 | -1.58% |
| hd | extracted | o22ai_1 | 11 | 3 | 212.70 | rise | 2118.11 | 2031.94 | +4.24% | 2026.30 | -0.28% |
| hd | extracted | o22ai_1 | 11 | 3 | 212.70 | fall | 2258.51 | 2172.04 | +3.98% | 2119.48 | -2.42% |
| hd | extracted | o22ai_1 | 31 | 1 | 200.19 | rise | 4021.21 | 3800.55 | +5.81% | 3808.64 | +0.21% |
| hd | extracted | o22ai_1 | 31 | 1 | 200.19 | fall | 4108.52 | 3886.17 | +5.72% | 3857.75 | -0.73% |
| hd | extracted | o22ai_1 | 31 | 3 | 588.06 | rise | 6149.69 | 5895.61 | +4.31% | 5831.77 | -1.08% |
| hd | extracted | o22ai_1 | 31 | 3 | 588.06 | fall | 6290.08 | 6035.71 | +4.21% | 5924.96 | -1.83% |
| hd | extracted | xor2_1 | 11 | 1 | 105.10 | rise | 1514.55 | 1540.25 | -1.67% | 1416.71 | -8.02% |
| hd | extracted | xor2_1 | 11 | 1 | 105.10 | fall | 1598.28 | 1629.83 | -1.94% | 1495.29 | -8.25% |
| hd | extracted | xor2_1 | 11 | 3 | 297.79 | rise | 2815.73 | 2917.76 | -3.50% | 2649.71 | -9.19% |
| hd | extracted | xor2_1 | 11 | 3 | 297.79 | fall | 2991.19 | 3107.42 | -3.74% | 2814.75 | -9.42% |
| hd | extracted | xor2_1 | 31 | 1 | 280.27 | rise | 4341.98 | 4426.77 | -1.92% | 4057.28 | -8.35% |
| hd | extracted | xor2_1 | 31 | 1 | 280.27 | fall | 4425.71 | 4516.35 | -2.01% | 4135.86 | -8.42% |
| hd | extracted | xor2_1 | 31 | 3 | 823.29 | rise | 8168.02 | 8482.00 | -3.70% | 7682.35 | -9.43% |
| hd | extracted | xor2_1 | 31 | 3 | 823.29 | fall | 8343.48 | 8671.67 | -3.78% | 7847.39 | -9.51% |
| hd | plain | einvp_2 | 11 | 1 | 105.10 | rise | 554.20 | 525.90 | +5.38% | 660.40 | +25.58% |
| hd | plain | einvp_2 | 11 | 1 | 105.10 | fall | 583.28 | 551.37 | +5.79% | 686.28 | +24.47% |
| hd | plain | einvp_2 | 11 | 3 | 297.79 | rise | 1225.28 | 1246.11 | -1.67% | 1399.77 | +12.33% |
| hd | plain | einvp_2 | 11 | 3 | 297.79 | fall | 1304.85 | 1322.03 | -1.30% | 1478.61 | +11.84% |
| hd | plain | einvp_2 | 31 | 1 | 280.27 | rise | 1587.46 | 1507.01 | +5.34% | 1889.49 | +25.38% |
| hd | plain | einvp_2 | 31 | 1 | 280.27 | fall | 1616.54 | 1532.49 | +5.48% | 1915.36 | +24.98% |
| hd | plain | einvp_2 | 31 | 3 | 823.29 | rise | 3567.53 | 3628.17 | -1.67% | 4065.95 | +12.07% |
| hd | plain | einvp_2 | 31 | 3 | 823.29 | fall | 3647.09 | 3704.08 | -1.54% | 4144.79 | +11.90% |
| hd | plain | inv_8 | 11 | 1 | 135.13 | rise | 300.44 | 284.90 | +5.45% | 387.92 | +36.16% |
| hd | plain | inv_8 | 11 | 1 | 135.13 | fall | 312.83 | 296.11 | +5.65% | 404.91 | +36.74% |
| hd | plain | inv_8 | 11 | 3 | 382.87 | rise | 670.81 | 670.03 | +0.12% | 803.23 | +19.88% |
| hd | plain | inv_8 | 11 | 3 | 382.87 | fall | 704.27 | 702.71 | +0.22% | 846.01 | +20.39% |
| hd | plain | inv_8 | 31 | 1 | 360.35 | rise | 857.79 | 814.64 | +5.30% | 1112.89 | +36.61% |
| hd | plain | inv_8 | 31 | 1 | 360.35 | fall | 870.18 | 825.83 | +5.37% | 1129.87 | +36.82% |
| hd | plain | inv_8 | 31 | 3 | 1058.52 | rise | 1950.13 | 1949.19 | +0.05% | 2334.87 | +19.79% |
| hd | plain | inv_8 | 31 | 3 | 1058.52 | fall | 1983.59 | 1981.85 | +0.09% | 2377.66 | +19.97% |
| hd | plain | mux2i_1 | 11 | 1 | 120.12 | rise | 776.96 | 735.00 | +5.71% | 991.30 | +34.87% |
| hd | plain | mux2i_1 | 11 | 1 | 120.12 | fall | 797.59 | 753.98 | +5.78% | 1030.34 | +36.65% |
| hd | plain | mux2i_1 | 11 | 3 | 340.33 | rise | 1453.69 | 1421.25 | +2.28% | 1696.78 | +19.39% |
| hd | plain | mux2i_1 | 11 | 3 | 340.33 | fall | 1521.26 | 1482.34 | +2.63% | 1782.25 | +20.23% |
| hd | plain | mux2i_1 | 31 | 1 | 320.31 | rise | 2209.12 | 2088.99 | +5.75% | 2832.80 | +35.61% |
| hd | plain | mux2i_1 | 31 | 1 | 320.31 | fall | 2229.75 | 2107.97 | +5.78% | 2871.83 | +36.24% |
| hd | plain | mux2i_1 | 31 | 3 | 940.90 | rise | 4205.33 | 4108.65 | +2.35% | 4906.77 | +19.43% |
| hd | plain | mux2i_1 | 31 | 3 | 940.90 | fall | 4272.89 | 4169.76 | +2.47% | 4992.25 | +19.73% |
| hd | plain | nand3_2 | 11 | 1 | 120.12 | rise | 527.84 | 490.48 | +7.62% | 617.38 | +25.87% |
| hd | plain | nand3_2 | 11 | 1 | 120.12 | fall | 533.90 | 497.65 | +7.28% | 618.18 | +24.22% |
| hd | plain | nand3_2 | 11 | 3 | 340.33 | rise | 1066.44 | 1038.63 | +2.68% | 1156.69 | +11.37% |
| hd | plain | nand3_2 | 11 | 3 | 340.33 | fall | 1075.55 | 1050.40 | +2.39% | 1154.83 | +9.94% |
| hd | plain | nand3_2 | 31 | 1 | 320.31 | rise | 1497.07 | 1392.26 | +7.53% | 1750.28 | +25.72% |
| hd | plain | nand3_2 | 31 | 1 | 320.31 | fall | 1503.13 | 1399.43 | +7.41% | 1751.07 | +25.13% |
| hd | plain | nand3_2 | 31 | 3 | 940.90 | rise | 3054.27 | 2985.88 | +2.29% | 3300.68 | +10.54% |
| hd | plain | nand3_2 | 31 | 3 | 940.90 | fall | 3063.39 | 2997.65 | +2.19% | 3298.82 | +10.05% |
| hd | plain | o22ai_1 | 11 | 1 | 75.07 | rise | 1013.66 | 950.91 | +6.60% | 1324.12 | +39.25% |
| hd | plain | o22ai_1 | 11 | 1 | 75.07 | fall | 1078.65 | 1014.94 | +6.28% | 1380.60 | +36.03% |
| hd | plain | o22ai_1 | 11 | 3 | 212.70 | rise | 1621.53 | 1551.06 | +4.54% | 2013.61 | +29.82% |
| hd | plain | o22ai_1 | 11 | 3 | 212.70 | fall | 1731.49 | 1662.17 | +4.17% | 2114.28 | +27.20% |
| hd | plain | o22ai_1 | 31 | 1 | 200.19 | rise | 2923.74 | 2735.94 | +6.86% | 3796.35 | +38.76% |
| hd | plain | o22ai_1 | 31 | 1 | 200.19 | fall | 2988.74 | 2799.97 | +6.74% | 3852.83 | +37.60% |
| hd | plain | o22ai_1 | 31 | 3 | 588.06 | rise | 4715.15 | 4508.01 | +4.59% | 5819.08 | +29.08% |
| hd | plain | o22ai_1 | 31 | 3 | 588.06 | fall | 4825.11 | 4619.12 | +4.46% | 5919.76 | +28.16% |
| hd | plain | xor2_1 | 11 | 1 | 105.10 | rise | 1150.51 | 1131.13 | +1.71% | 1405.30 | +24.24% |
| hd | plain | xor2_1 | 11 | 1 | 105.10 | fall | 1215.30 | 1199.75 | +1.30% | 1487.02 | +23.94% |
| hd | plain | xor2_1 | 11 | 3 | 297.79 | rise | 2338.90 | 2345.08 | -0.26% | 2635.98 | +12.40% |
| hd | plain | xor2_1 | 11 | 3 | 297.79 | fall | 2481.95 | 2501.09 | -0.77% | 2806.41 | +12.21% |
| hd | plain | xor2_1 | 31 | 1 | 280.27 | rise | 3300.90 | 3248.69 | +1.61% | 4045.87 | +24.54% |
| hd | plain | xor2_1 | 31 | 1 | 280.27 | fall | 3365.70 | 3317.30 | +1.46% | 4127.59 | +24.43% |
| hd | plain | xor2_1 | 31 | 3 | 823.29 | rise | 6792.64 | 6818.51 | -0.38% | 7668.61 | +12.47% |
| hd | plain | xor2_1 | 31 | 3 | 823.29 | fall | 6935.69 | 6974.52 | -0.56% | 7839.05 | +12.40% |
| hdll | extracted | inv_8 | 11 | 1 | 150.14 | rise | 442.72 | 420.52 | +5.28% | 439.60 | +4.54% |
| hdll | extracted | inv_8 | 11 | 1 | 150.14 | fall | 463.96 | 440.28 | +5.38% | 459.05 | +4.26% |
| hdll | extracted | inv_8 | 11 | 3 | 425.41 | rise | 939.63 | 932.24 | +0.79% | 894.02 | -4.10% |
| hdll | extracted | inv_8 | 11 | 3 | 425.41 | fall | 991.95 | 981.77 | +1.04% | 945.44 | -3.70% |
| hdll | extracted | inv_8 | 31 | 1 | 400.38 | rise | 1266.66 | 1204.97 | +5.12% | 1256.19 | +4.25% |
| hdll | extracted | inv_8 | 31 | 1 | 400.38 | fall | 1287.89 | 1224.71 | +5.16% | 1275.64 | +4.16% |
| hdll | extracted | inv_8 | 31 | 3 | 1176.13 | rise | 2735.79 | 2715.69 | +0.74% | 2596.61 | -4.38% |
| hdll | extracted | inv_8 | 31 | 3 | 1176.13 | fall | 2788.11 | 2765.21 | +0.83% | 2648.03 | -4.24% |
| hdll | extracted | mux2i_1 | 11 | 1 | 135.13 | rise | 1163.72 | 1070.93 | +8.66% | 1019.30 | -4.82% |
| hdll | extracted | mux2i_1 | 11 | 1 | 135.13 | fall | 1203.67 | 1109.20 | +8.52% | 1036.50 | -6.55% |
| hdll | extracted | mux2i_1 | 11 | 3 | 382.87 | rise | 2103.40 | 2030.62 | +3.58% | 1806.21 | -11.05% |
| hdll | extracted | mux2i_1 | 11 | 3 | 382.87 | fall | 2215.78 | 2134.25 | +3.82% | 1880.69 | -11.88% |
| hdll | extracted | mux2i_1 | 31 | 1 | 360.35 | rise | 3322.98 | 3050.84 | +8.92% | 2889.69 | -5.28% |
| hdll | extracted | mux2i_1 | 31 | 1 | 360.35 | fall | 3362.93 | 3089.11 | +8.86% | 2906.89 | -5.90% |
| hdll | extracted | mux2i_1 | 31 | 3 | 1058.52 | rise | 6099.49 | 5880.45 | +3.72% | 5209.64 | -11.41% |
| hdll | extracted | mux2i_1 | 31 | 3 | 1058.52 | fall | 6211.88 | 5984.07 | +3.81% | 5284.13 | -11.70% |
| hdll | extracted | nand3_2 | 11 | 1 | 135.13 | rise | 797.64 | 751.38 | +6.16% | 692.40 | -7.85% |
| hdll | extracted | nand3_2 | 11 | 1 | 135.13 | fall | 813.54 | 768.37 | +5.88% | 699.61 | -8.95% |
| hdll | extracted | nand3_2 | 11 | 3 | 382.87 | rise | 1499.52 | 1464.20 | +2.41% | 1258.40 | -14.06% |
| hdll | extracted | nand3_2 | 11 | 3 | 382.87 | fall | 1523.08 | 1490.56 | +2.18% | 1266.85 | -15.01% |
| hdll | extracted | nand3_2 | 31 | 1 | 360.35 | rise | 2268.89 | 2137.37 | +6.15% | 1959.79 | -8.31% |
| hdll | extracted | nand3_2 | 31 | 1 | 360.35 | fall | 2284.78 | 2154.35 | +6.05% | 1967.00 | -8.70% |
| hdll | extracted | nand3_2 | 31 | 3 | 1058.52 | rise | 4302.93 | 4214.67 | +2.09% | 3590.67 | -14.81% |
| hdll | extracted | nand3_2 | 31 | 3 | 1058.52 | fall | 4326.49 | 4241.04 | +2.01% | 3599.12 | -15.14% |
| hdll | extracted | o22ai_1 | 11 | 1 | 90.09 | rise | 1658.47 | 1571.90 | +5.51% | 1468.94 | -6.55% |
| hdll | extracted | o22ai_1 | 11 | 1 | 90.09 | fall | 1772.76 | 1685.13 | +5.20% | 1556.51 | -7.63% |
| hdll | extracted | o22ai_1 | 11 | 3 | 255.24 | rise | 2509.49 | 2418.91 | +3.74% | 2211.83 | -8.56% |
| hdll | extracted | o22ai_1 | 11 | 3 | 255.24 | fall | 2692.49 | 2604.30 | +3.39% | 2357.65 | -9.47% |
| hdll | extracted | o22ai_1 | 31 | 1 | 240.23 | rise | 4789.04 | 4528.92 | +5.74% | 4223.34 | -6.75% |
| hdll | extracted | o22ai_1 | 31 | 1 | 240.23 | fall | 4903.33 | 4642.15 | +5.63% | 4310.91 | -7.14% |
| hdll | extracted | o22ai_1 | 31 | 3 | 705.68 | rise | 7300.00 | 7033.45 | +3.79% | 6411.50 | -8.84% |
| hdll | extracted | o22ai_1 | 31 | 3 | 705.68 | fall | 7483.00 | 7218.85 | +3.66% | 6557.32 | -9.16% |
| hdll | extracted | xor2_1 | 11 | 1 | 120.12 | rise | 1786.07 | 1814.55 | -1.57% | 1623.90 | -10.51% |
| hdll | extracted | xor2_1 | 11 | 1 | 120.12 | fall | 1896.28 | 1933.21 | -1.91% | 1724.02 | -10.82% |
| hdll | extracted | xor2_1 | 11 | 3 | 340.33 | rise | 3336.37 | 3450.44 | -3.31% | 2991.50 | -13.30% |
| hdll | extracted | xor2_1 | 11 | 3 | 340.33 | fall | 3567.55 | 3702.54 | -3.65% | 3200.81 | -13.55% |
| hdll | extracted | xor2_1 | 31 | 1 | 320.31 | rise | 5131.41 | 5225.99 | -1.81% | 4658.20 | -10.86% |
| hdll | extracted | xor2_1 | 31 | 1 | 320.31 | fall | 5241.62 | 5344.65 | -1.93% | 4758.32 | -10.97% |
| hdll | extracted | xor2_1 | 31 | 3 | 940.90 | rise | 9701.61 | 10052.80 | -3.49% | 8689.86 | -13.56% |
| hdll | extracted | xor2_1 | 31 | 3 | 940.90 | fall | 9932.79 | 10304.90 | -3.61% | 8899.17 | -13.64% |
| hdll | extracted | einvp_2 (left out) | 11 | 1 | 120.12 | rise | 904.44 | 877.33 | +3.09% | 742.70 | -15.35% |
| hdll | extracted | einvp_2 (left out) | 11 | 1 | 120.12 | fall | 953.27 | 923.18 | +3.26% | 774.03 | -16.16% |
| hdll | extracted | einvp_2 (left out) | 11 | 3 | 340.33 | rise | 1963.95 | 2004.96 | -2.05% | 1558.17 | -22.28% |
| hdll | extracted | einvp_2 (left out) | 11 | 3 | 340.33 | fall | 2091.83 | 2129.37 | -1.76% | 1649.86 | -22.52% |
| hdll | extracted | einvp_2 (left out) | 31 | 1 | 320.31 | rise | 2591.58 | 2517.60 | +2.94% | 2113.75 | -16.04% |
| hdll | extracted | einvp_2 (left out) | 31 | 1 | 320.31 | fall | 2640.41 | 2563.44 | +3.00% | 2145.08 | -16.32% |
| hdll | extracted | einvp_2 (left out) | 31 | 3 | 940.90 | rise | 5720.71 | 5839.67 | -2.04% | 4512.27 | -22.73% |
| hdll | extracted | einvp_2 (left out) | 31 | 3 | 940.90 | fall | 5848.60 | 5964.08 | -1.94% | 4603.97 | -22.81% |
| hdll | plain | einvp_2 | 11 | 1 | 120.12 | rise | 615.45 | 587.02 | +4.84% | 732.64 | +24.81% |
| hdll | plain | einvp_2 | 11 | 1 | 120.12 | fall | 643.59 | 610.96 | +5.34% | 768.52 | +25.79% |
| hdll | plain | einvp_2 | 11 | 3 | 340.33 | rise | 1372.52 | 1391.82 | -1.39% | 1544.60 | +10.98% |
| hdll | plain | einvp_2 | 11 | 3 | 340.33 | fall | 1452.56 | 1467.06 | -0.99% | 1644.43 | +12.09% |
| hdll | plain | einvp_2 | 31 | 1 | 320.31 | rise | 1758.86 | 1678.91 | +4.76% | 2103.69 | +25.30% |
| hdll | plain | einvp_2 | 31 | 1 | 320.31 | fall | 1787.00 | 1702.85 | +4.94% | 2139.57 | +25.65% |
| hdll | plain | einvp_2 | 31 | 3 | 940.90 | rise | 3991.08 | 4047.63 | -1.40% | 4498.71 | +11.14% |
| hdll | plain | einvp_2 | 31 | 3 | 940.90 | fall | 4071.12 | 4122.87 | -1.26% | 4598.53 | +11.54% |
| hdll | plain | inv_8 | 11 | 1 | 150.14 | rise | 327.09 | 310.92 | +5.20% | 434.68 | +39.80% |
| hdll | plain | inv_8 | 11 | 1 | 150.14 | fall | 338.42 | 321.25 | +5.35% | 457.07 | +42.28% |
| hdll | plain | inv_8 | 11 | 3 | 425.41 | rise | 738.53 | 732.06 | +0.88% | 888.94 | +21.43% |
| hdll | plain | inv_8 | 11 | 3 | 425.41 | fall | 769.98 | 762.34 | +1.00% | 943.48 | +23.76% |
| hdll | plain | inv_8 | 31 | 1 | 400.38 | rise | 931.84 | 887.46 | +5.00% | 1251.27 | +40.99% |
| hdll | plain | inv_8 | 31 | 1 | 400.38 | fall | 943.17 | 897.81 | +5.05% | 1273.66 | +41.86% |
| hdll | plain | inv_8 | 31 | 3 | 1176.13 | rise | 2144.57 | 2126.69 | +0.84% | 2591.53 | +21.86% |
| hdll | plain | inv_8 | 31 | 3 | 1176.13 | fall | 2176.02 | 2156.98 | +0.88% | 2646.07 | +22.67% |
| hdll | plain | mux2i_1 | 11 | 1 | 135.13 | rise | 871.27 | 832.90 | +4.61% | 1004.81 | +20.64% |
| hdll | plain | mux2i_1 | 11 | 1 | 135.13 | fall | 887.67 | 847.92 | +4.69% | 1031.43 | +21.64% |
| hdll | plain | mux2i_1 | 11 | 3 | 382.87 | rise | 1629.46 | 1600.50 | +1.81% | 1788.29 | +11.73% |
| hdll | plain | mux2i_1 | 11 | 3 | 382.87 | fall | 1694.13 | 1659.02 | +2.12% | 1875.75 | +13.06% |
| hdll | plain | mux2i_1 | 31 | 1 | 360.35 | rise | 2470.15 | 2361.73 | +4.59% | 2875.21 | +21.74% |
| hdll | plain | mux2i_1 | 31 | 1 | 360.35 | fall | 2486.56 | 2376.77 | +4.62% | 2901.83 | +22.09% |
| hdll | plain | mux2i_1 | 31 | 3 | 1058.52 | rise | 4705.47 | 4619.41 | +1.86% | 5191.73 | +12.39% |
| hdll | plain | mux2i_1 | 31 | 3 | 1058.52 | fall | 4770.14 | 4677.93 | +1.97% | 5279.19 | +12.85% |
| hdll | plain | nand3_2 | 11 | 1 | 135.13 | rise | 579.34 | 538.60 | +7.56% | 686.08 | +27.38% |
| hdll | plain | nand3_2 | 11 | 1 | 135.13 | fall | 582.09 | 543.70 | +7.06% | 693.53 | +27.56% |
| hdll | plain | nand3_2 | 11 | 3 | 382.87 | rise | 1191.26 | 1154.62 | +3.17% | 1252.47 | +8.47% |
| hdll | plain | nand3_2 | 11 | 3 | 382.87 | fall | 1192.56 | 1161.12 | +2.71% | 1260.70 | +8.58% |
| hdll | plain | nand3_2 | 31 | 1 | 360.35 | rise | 1638.69 | 1526.08 | +7.38% | 1953.47 | +28.01% |
| hdll | plain | nand3_2 | 31 | 1 | 360.35 | fall | 1641.44 | 1531.17 | +7.20% | 1960.93 | +28.07% |
| hdll | plain | nand3_2 | 31 | 3 | 1058.52 | rise | 3405.99 | 3314.91 | +2.75% | 3584.74 | +8.14% |
| hdll | plain | nand3_2 | 31 | 3 | 1058.52 | fall | 3407.29 | 3321.40 | +2.59% | 3592.96 | +8.18% |
| hdll | plain | o22ai_1 | 11 | 1 | 90.09 | rise | 1094.75 | 1017.76 | +7.56% | 1449.93 | +42.46% |
| hdll | plain | o22ai_1 | 11 | 1 | 90.09 | fall | 1155.57 | 1078.19 | +7.18% | 1550.77 | +43.83% |
| hdll | plain | o22ai_1 | 11 | 3 | 255.24 | rise | 1775.60 | 1686.84 | +5.26% | 2188.92 | +29.76% |
| hdll | plain | o22ai_1 | 11 | 3 | 255.24 | fall | 1882.44 | 1796.28 | +4.80% | 2351.83 | +30.93% |
| hdll | plain | o22ai_1 | 31 | 1 | 240.23 | rise | 3150.43 | 2920.69 | +7.87% | 4204.33 | +43.95% |
| hdll | plain | o22ai_1 | 31 | 1 | 240.23 | fall | 3211.25 | 2981.12 | +7.72% | 4305.16 | +44.41% |
| hdll | plain | o22ai_1 | 31 | 3 | 705.68 | rise | 5154.74 | 4894.74 | +5.31% | 6388.59 | +30.52% |
| hdll | plain | o22ai_1 | 31 | 3 | 705.68 | fall | 5261.58 | 5004.17 | +5.14% | 6551.50 | +30.92% |
| hdll | plain | xor2_1 | 11 | 1 | 120.12 | rise | 1269.88 | 1246.25 | +1.90% | 1603.06 | +28.63% |
| hdll | plain | xor2_1 | 11 | 1 | 120.12 | fall | 1330.90 | 1312.18 | +1.43% | 1715.27 | +30.72% |
| hdll | plain | xor2_1 | 11 | 3 | 340.33 | rise | 2599.44 | 2604.21 | -0.18% | 2969.01 | +14.01% |
| hdll | plain | xor2_1 | 11 | 3 | 340.33 | fall | 2739.61 | 2761.02 | -0.78% | 3191.97 | +15.61% |
| hdll | plain | xor2_1 | 31 | 1 | 320.31 | rise | 3633.64 | 3570.59 | +1.77% | 4637.36 | +29.88% |
| hdll | plain | xor2_1 | 31 | 1 | 320.31 | fall | 3694.66 | 3636.52 | +1.60% | 4749.57 | +30.61% |
| hdll | plain | xor2_1 | 31 | 3 | 940.90 | rise | 7534.19 | 7560.32 | -0.35% | 8667.37 | +14.64% |
| hdll | plain | xor2_1 | 31 | 3 | 940.90 | fall | 7674.36 | 7717.13 | -0.55% | 8890.33 | +15.20% |

The largest resident set a worker's children reached (ngspice, sta or yosys) was 1346 MB; a child's figure carries the worker's own resident set at its start, so this bounds both from above.

## Largest per library and netlist

| library | netlist | N | largest, written cells | largest, shipped library on the same paths |
|---|---|---|---|---|
| hd | extracted | 11 | +8.52% (mux2i_1, fan-out 1, fall) | -17.28% (einvp_2, fan-out 3, fall) |
| hd | extracted | 31 | +8.81% (mux2i_1, fan-out 1, rise) | -17.65% (einvp_2, fan-out 3, fall) |
| hd | plain | 11 | +7.62% (nand3_2, fan-out 1, rise) | +39.25% (o22ai_1, fan-out 1, rise) |
| hd | plain | 31 | +7.53% (nand3_2, fan-out 1, rise) | +38.76% (o22ai_1, fan-out 1, rise) |
| hdll | extracted | 11 | +8.66% (mux2i_1, fan-out 1, rise) | -15.01% (nand3_2, fan-out 3, fall) |
| hdll | extracted | 31 | +8.92% (mux2i_1, fan-out 1, rise) | -15.14% (nand3_2, fan-out 3, fall) |
| hdll | plain | 11 | +7.56% (o22ai_1, fan-out 1, rise) | +43.83% (o22ai_1, fan-out 1, fall) |
| hdll | plain | 31 | +7.87% (o22ai_1, fan-out 1, rise) | +44.41% (o22ai_1, fan-out 1, fall) |

## Stages 5 to 8 as report_dcalc sees them

At N = 11: the output slews (rise / fall, the mean over stages 5 to 8) of report_dcalc's arcs in the timing group whose delays the path takes, and of the path as report_checks gives it, beside the chain's own slews; report_dcalc's loads beside the load the written capacitances give (the next stage's rise or fall capacitance times the fan-out, C_Z added for einvp_2; build/predictions.json). Where a cell has several timing groups of the pin, the path takes the tied group's delays but a slew at least as large, as OpenSTA merges the slews of every group at a pin (o22ai_1, mux2i_1).

| library | netlist | cell | fan-out | dcalc slews ps | path slews ps | chain's slews ps | dcalc loads fF | written loads fF |
|---|---|---|---|---|---|---|---|---|
| hd | extracted | einvp_2 | 1 | 88.8 / 39.5 | 88.9 / 39.5 | 89.6 / 41.7 | 9.290 / 8.590 | 9.291 / 8.587 |
| hd | extracted | einvp_2 | 3 | 207.0 / 95.6 | 207.0 / 95.6 | 220.6 / 105.0 | 18.680 / 16.570 | 18.682 / 16.569 |
| hd | extracted | inv_8 | 1 | 37.2 / 18.5 | 37.2 / 18.5 | 36.5 / 19.0 | 19.140 / 17.010 | 19.136 / 17.012 |
| hd | extracted | inv_8 | 3 | 89.8 / 45.6 | 89.8 / 45.6 | 96.0 / 49.1 | 57.410 / 51.040 | 57.407 / 51.036 |
| hd | extracted | mux2i_1 | 1 | 131.3 / 53.9 | 144.5 / 66.0 | 129.0 / 56.8 | 2.440 / 2.120 | 2.440 / 2.121 |
| hd | extracted | mux2i_1 | 3 | 237.1 / 101.6 | 248.2 / 114.0 | 247.0 / 112.5 | 7.320 / 6.360 | 7.319 / 6.363 |
| hd | extracted | nand3_2 | 1 | 52.0 / 53.0 | 62.4 / 53.0 | 49.7 / 49.3 | 4.590 / 4.580 | 4.595 / 4.581 |
| hd | extracted | nand3_2 | 3 | 107.6 / 105.6 | 110.9 / 105.6 | 109.8 / 105.9 | 13.780 / 13.740 | 13.784 / 13.743 |
| hd | extracted | o22ai_1 | 1 | 138.5 / 49.5 | 160.2 / 55.1 | 137.4 / 45.2 | 2.360 / 2.170 | 2.364 / 2.168 |
| hd | extracted | o22ai_1 | 3 | 239.2 / 86.9 | 260.4 / 96.0 | 246.3 / 85.0 | 7.090 / 6.500 | 7.092 / 6.503 |
| hd | extracted | xor2_1 | 1 | 157.7 / 64.6 | 157.7 / 64.6 | 160.6 / 68.7 | 4.270 / 4.080 | 4.269 / 4.076 |
| hd | extracted | xor2_1 | 3 | 335.7 / 138.5 | 335.7 / 138.5 | 351.4 / 151.1 | 12.810 / 12.230 | 12.808 / 12.227 |
| hd | plain | einvp_2 | 1 | 62.4 / 24.6 | 62.4 / 24.6 | 63.8 / 25.8 | 7.090 / 6.350 | 7.087 / 6.345 |
| hd | plain | einvp_2 | 3 | 153.1 / 63.4 | 153.1 / 63.4 | 164.3 / 69.8 | 15.310 / 13.080 | 15.306 / 13.080 |
| hd | plain | inv_8 | 1 | 28.2 / 13.8 | 28.2 / 13.8 | 27.9 / 14.3 | 16.440 / 14.670 | 16.441 / 14.669 |
| hd | plain | inv_8 | 3 | 73.4 / 36.9 | 73.4 / 36.9 | 77.3 / 39.6 | 49.320 / 44.010 | 49.324 / 44.008 |
| hd | plain | mux2i_1 | 1 | 98.5 / 38.2 | 98.5 / 43.6 | 98.8 / 41.8 | 2.050 / 1.750 | 2.054 / 1.747 |
| hd | plain | mux2i_1 | 3 | 187.2 / 77.7 | 187.2 / 83.2 | 198.6 / 88.8 | 6.160 / 5.240 | 6.161 / 5.241 |
| hd | plain | nand3_2 | 1 | 36.7 / 38.0 | 44.9 / 38.0 | 35.2 / 35.5 | 3.970 / 3.960 | 3.970 / 3.963 |
| hd | plain | nand3_2 | 3 | 84.7 / 83.7 | 87.1 / 83.7 | 91.9 / 86.6 | 11.910 / 11.890 | 11.909 / 11.890 |
| hd | plain | o22ai_1 | 1 | 96.8 / 35.9 | 115.2 / 40.5 | 95.9 / 32.6 | 1.980 / 1.820 | 1.984 / 1.815 |
| hd | plain | o22ai_1 | 3 | 181.1 / 67.0 | 199.2 / 75.1 | 188.4 / 66.3 | 5.950 / 5.450 | 5.952 / 5.446 |
| hd | plain | xor2_1 | 1 | 116.5 / 48.6 | 116.5 / 48.6 | 117.4 / 48.9 | 3.780 / 3.660 | 3.784 / 3.663 |
| hd | plain | xor2_1 | 3 | 276.5 / 116.9 | 276.5 / 116.9 | 285.2 / 121.5 | 11.350 / 10.990 | 11.351 / 10.989 |
| hdll | extracted | inv_8 | 1 | 56.6 / 26.6 | 56.6 / 26.6 | 56.3 / 27.4 | 20.760 / 18.120 | 20.756 / 18.122 |
| hdll | extracted | inv_8 | 3 | 137.2 / 65.9 | 137.2 / 65.9 | 146.6 / 70.3 | 62.270 / 54.370 | 62.269 / 54.366 |
| hdll | extracted | mux2i_1 | 1 | 201.3 / 76.0 | 218.4 / 92.9 | 202.5 / 80.5 | 2.630 / 2.230 | 2.627 / 2.227 |
| hdll | extracted | mux2i_1 | 3 | 369.1 / 145.1 | 385.7 / 163.0 | 387.1 / 162.2 | 7.880 / 6.680 | 7.881 / 6.682 |
| hdll | extracted | nand3_2 | 1 | 77.4 / 74.5 | 94.2 / 74.5 | 74.2 / 69.3 | 4.990 / 4.880 | 4.990 / 4.880 |
| hdll | extracted | nand3_2 | 3 | 161.9 / 150.2 | 168.8 / 150.2 | 167.9 / 148.4 | 14.970 / 14.640 | 14.971 / 14.639 |
| hdll | extracted | o22ai_1 | 1 | 222.1 / 74.1 | 259.2 / 81.1 | 220.7 / 66.6 | 2.560 / 2.340 | 2.561 / 2.339 |
| hdll | extracted | o22ai_1 | 3 | 383.0 / 129.1 | 419.7 / 142.1 | 394.6 / 125.6 | 7.680 / 7.020 | 7.683 / 7.018 |
| hdll | extracted | xor2_1 | 1 | 253.0 / 95.8 | 253.0 / 95.8 | 256.5 / 100.5 | 4.640 / 4.400 | 4.644 / 4.403 |
| hdll | extracted | xor2_1 | 3 | 539.9 / 207.8 | 539.9 / 207.8 | 560.2 / 222.1 | 13.930 / 13.210 | 13.932 / 13.208 |
| hdll | extracted | einvp_2 (left out) | 1 | 139.6 / 57.3 | 140.4 / 57.3 | 142.7 / 60.8 | 9.960 / 9.110 | 9.959 / 9.113 |
| hdll | extracted | einvp_2 (left out) | 3 | 326.8 / 139.4 | 326.8 / 139.4 | 348.1 / 152.1 | 20.070 / 17.530 | 20.070 / 17.532 |
| hdll | plain | einvp_2 | 1 | 88.9 / 35.7 | 88.9 / 35.7 | 91.3 / 38.1 | 7.840 / 6.980 | 7.837 / 6.981 |
| hdll | plain | einvp_2 | 3 | 218.2 / 93.7 | 218.2 / 93.7 | 234.8 / 102.8 | 16.850 / 14.280 | 16.847 / 14.278 |
| hdll | plain | inv_8 | 1 | 38.5 / 20.1 | 38.5 / 20.1 | 38.3 / 20.9 | 18.020 / 15.990 | 18.022 / 15.993 |
| hdll | plain | inv_8 | 3 | 100.4 / 54.4 | 100.4 / 54.4 | 106.0 / 57.7 | 54.070 / 47.980 | 54.067 / 47.978 |
| hdll | plain | mux2i_1 | 1 | 141.7 / 57.0 | 141.7 / 62.3 | 141.0 / 63.1 | 2.250 / 1.910 | 2.251 / 1.910 |
| hdll | plain | mux2i_1 | 3 | 267.6 / 115.9 | 267.6 / 121.8 | 284.4 / 131.7 | 6.750 / 5.730 | 6.754 / 5.730 |
| hdll | plain | nand3_2 | 1 | 50.0 / 55.7 | 58.7 / 55.7 | 48.6 / 52.0 | 4.340 / 4.370 | 4.344 / 4.373 |
| hdll | plain | nand3_2 | 3 | 117.1 / 125.4 | 117.1 / 125.4 | 126.2 / 129.5 | 13.030 / 13.120 | 13.032 / 13.118 |
| hdll | plain | o22ai_1 | 1 | 131.6 / 52.3 | 162.0 / 61.8 | 130.5 / 47.8 | 2.180 / 2.000 | 2.179 / 2.000 |
| hdll | plain | o22ai_1 | 3 | 251.1 / 99.0 | 281.2 / 113.2 | 260.8 / 97.5 | 6.540 / 6.000 | 6.537 / 5.999 |
| hdll | plain | xor2_1 | 1 | 162.9 / 73.5 | 162.9 / 73.5 | 164.4 / 74.3 | 4.170 / 4.050 | 4.170 / 4.049 |
| hdll | plain | xor2_1 | 3 | 391.4 / 178.1 | 391.4 / 178.1 | 403.9 / 184.2 | 12.510 / 12.150 | 12.511 / 12.146 |
