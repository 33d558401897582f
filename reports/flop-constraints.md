# Flip-flops against the kit's tables

- hd-plain-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit 235a37a
- hd-extracted-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit 235a37a
- hdll-plain-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit 235a37a
- hdll-extracted-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit 235a37a

Each constraint is the least separation (input threshold to input threshold) at which the cell still passes: Q takes its new value with its clock-to-Q at most 10% longer than at the reference separation and is then within 10% of its rail (setup, recovery, pulse widths), or Q takes the captured value within the same bound and keeps it (hold), or keeps its level with no excursion past 10% of the swing (removal). The reference separation starts at both full ramps plus twice the slowest clock-to-Q of the shipped rising_edge tables and doubles until the clock-to-Q moves by less than 0.1%; removal, with no clock-to-Q, keeps the start. The bracket is narrowed in the deck's control loop, at most 40 steps to 0.1 ps, at a 5 ps step (setup 4 ps), the far end passing and the near end failing. Setup, recovery and the clock's pulse widths take Illinois steps on the clock-to-Q once both ends are captures, and halve the bracket before that; hold, removal and the clear pulse halve it throughout. Decks that store Q = 0 start from an operating point with the clear asserted, released on a fast edge; the others store their state with a clock pulse. A pulse width whose edges meet (the narrowest pulse the deck can draw) and still passes is written as that width, as the kit's own tables are at 0.5 and 1.5 ns. The inputs take the kit's straight ramp, and Q the lightest load of the shipped rising_edge table. Where a pin has two sensitising states that move Q opposite ways (SCE with D = 0, SCD = 1 and with D = 1, SCD = 0), the larger value is written and compared. The kit's test_cell group is not written. Error = (own - kit) / |kit|.

## hd-plain-tt sky130_fd_sc_hd__sdfrtp_1

The clear arc takes the clock low at 96 of 120 points and high at the others (the larger delay at each point); the data pins at the slowest state of each level at one point (clock high: D=0, SCD=0, SCE=0; clock low: D=1, SCD=0, SCE=1).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | -17.3% | 17.3% |
| clear | RESET_B | fall_transition | 49 | -14.5% | 14.5% |
| rising_edge | CLK | cell_fall | 49 | -36.0% | 36.0% |
| rising_edge | CLK | cell_rise | 49 | -27.7% | 27.7% |
| rising_edge | CLK | fall_transition | 49 | -20.2% | 20.2% |
| rising_edge | CLK | rise_transition | 49 | +14.3% | 24.7% |

Kit median of the delays and transitions: 21.50% over 294 entries, the points of the shipped grid.

- rising_edge cell_rise/rise_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0143007, 0.0279533 and index_2 0.0146697, 0.0164414 added (refinement and operating points).
- rising_edge cell_fall/fall_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0143007, 0.0279533 and index_2 0.0146697, 0.0164414 added (refinement and operating points).
- clear cell_fall/fall_transition: 10 by 12 points after 3 round(s), the shipped 7 by 7 with index_1 0.0143007, 0.0279533, 1.07537 and index_2 0.0009187, 0.00245735, 0.00657294, 0.0146697, 0.0164414 added (refinement and operating points).

### hd-plain-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +22.7% | 22.7% |
| hold_rising | rise_constraint | 27 | +35.1% | 37.2% |
| min_pulse_width | fall_constraint | 6 | +0.0% | 0.0% |
| min_pulse_width | rise_constraint | 3 | +0.0% | 0.0% |
| recovery_rising | rise_constraint | 9 | +82.5% | 82.5% |
| removal_rising | rise_constraint | 9 | -25.2% | 25.2% |
| setup_rising | fall_constraint | 27 | -23.7% | 23.7% |
| setup_rising | rise_constraint | 27 | -31.1% | 31.1% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.1033 | 0.2676 | -61.4% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.0758 | 0.1390 | -45.5% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0929 | -0.1799 | +48.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2689 | -0.3770 | +28.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4845 | -0.6802 | +28.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0566 | -0.1109 | +49.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2419 | -0.3105 | +22.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4910 | -0.6381 | +23.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0679 | -0.0739 | +8.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2549 | -0.2759 | +7.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5095 | -0.6096 | +16.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0424 | -0.0847 | +50.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1314 | -0.2159 | +39.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1549 | -0.3091 | +49.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0367 | -0.0487 | +24.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1194 | -0.1750 | +31.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1490 | -0.2731 | +45.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0930 | -0.0629 | -47.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1729 | -0.1868 | +7.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2014 | -0.2849 | +29.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1675 | 0.2999 | -44.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3581 | 0.4982 | -28.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6233 | 0.8502 | -26.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1125 | 0.2040 | -44.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3041 | 0.4036 | -24.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5742 | 0.7568 | -24.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1257 | 0.1572 | -20.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3167 | 0.3580 | -11.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5878 | 0.7100 | -17.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.0718 | 0.1216 | -40.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.1760 | 0.2614 | -32.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2312 | 0.3826 | -39.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0480 | 0.0710 | -32.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.1377 | 0.2022 | -31.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1797 | 0.3112 | -42.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.0988 | 0.0803 | +22.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.1823 | 0.2055 | -11.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.2183 | 0.3084 | -29.2% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.1860 | 0.1786 | +4.2% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.0882 | -0.2043 | +56.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | 0.0708 | -0.0743 | +195.2% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.4412 | 0.2044 | +115.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.1717 | -0.3270 | +47.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.0361 | -0.2055 | +82.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.2747 | 0.0464 | +492.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.1848 | -0.4079 | +54.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.0557 | -0.2926 | +81.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.2407 | -0.0578 | +516.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.1672 | 0.2779 | -39.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.3239 | 0.4152 | -22.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.5801 | 0.6846 | -15.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.2390 | 0.3871 | -38.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.3913 | 0.5232 | -25.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.6378 | 0.7853 | -18.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.2552 | 0.4632 | -44.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.4011 | 0.5944 | -32.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.6399 | 0.8492 | -24.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1525 | -0.2458 | +38.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3243 | -0.4197 | +22.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5686 | -0.6960 | +18.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1417 | -0.1952 | +27.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3197 | -0.3691 | +13.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5930 | -0.6625 | +10.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1638 | -0.1667 | +1.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3436 | -0.3418 | -0.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6268 | -0.6438 | +2.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1066 | -0.1811 | +41.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1961 | -0.2867 | +31.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2631 | -0.4055 | +35.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1093 | -0.1561 | +30.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2007 | -0.2629 | +23.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2748 | -0.3854 | +28.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1708 | -0.1801 | +5.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2636 | -0.2881 | +8.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.3392 | -0.4130 | +17.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2570 | 0.3963 | -35.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4350 | 0.5702 | -23.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7162 | 0.8856 | -19.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2084 | 0.3017 | -30.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3871 | 0.4756 | -18.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.6745 | 0.7910 | -14.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2264 | 0.2561 | -11.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.4061 | 0.4313 | -5.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6978 | 0.7478 | -6.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1539 | 0.2461 | -37.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2499 | 0.3578 | -30.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.3364 | 0.4950 | -32.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1251 | 0.1894 | -33.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2187 | 0.2999 | -27.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.2986 | 0.4333 | -31.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1797 | 0.2024 | -11.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2737 | 0.3129 | -12.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3523 | 0.4451 | -20.8% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0830 | -0.2153 | +61.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2382 | -0.3843 | +38.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4141 | -0.6619 | +37.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0774 | -0.1463 | +47.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2325 | -0.3154 | +26.3% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4088 | -0.6112 | +33.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1001 | -0.1093 | +8.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2552 | -0.2784 | +8.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.4648 | -0.5803 | +19.9% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0867 | -0.2336 | +62.9% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1713 | -0.3465 | +50.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1579 | -0.4079 | +61.3% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0893 | -0.1732 | +48.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1413 | -0.2812 | +49.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1274 | -0.3414 | +62.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1057 | -0.1410 | +25.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1563 | -0.2491 | +37.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1426 | -0.3081 | +53.7% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1993 | 0.3353 | -40.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3559 | 0.5043 | -29.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5995 | 0.8136 | -26.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1441 | 0.2394 | -39.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3023 | 0.4085 | -26.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5507 | 0.7214 | -23.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1584 | 0.1914 | -17.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3164 | 0.3617 | -12.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5662 | 0.6758 | -16.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2111 | 0.3707 | -43.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2870 | 0.4750 | -39.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4106 | 0.5291 | -22.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1588 | 0.2761 | -42.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2500 | 0.3804 | -34.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3604 | 0.4345 | -17.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1728 | 0.2305 | -25.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3018 | 0.3348 | -9.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4028 | 0.3890 | +3.6% | D=0, RESET_B=1, SCD=1 |

### hd-plain-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -241.85 | yes | -314.41 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -119.42 | yes | -155.25 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -319.72 | yes | -415.63 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -200.68 | yes | -260.88 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -240.54 | yes | -312.70 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -232.51 | yes | -302.26 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -220.44 | yes | -286.57 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -141.32 | yes | -183.72 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 103.31 | yes | 72.32 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 75.80 | yes | 53.06 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 186.01 | yes | 130.21 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 186.01 | yes | 130.21 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 117.23 | yes | 82.06 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -36.06 | yes | -46.88 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 391.28 | yes | 273.90 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 304.06 | yes | 212.85 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 137.66 | yes | 96.36 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 387.09 | yes | 270.96 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 218.73 | yes | 153.11 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 302.26 | yes | 211.58 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 245.28 | yes | 171.69 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 250.02 | yes | 175.01 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 205.18 | yes | 143.62 | no |

### hd-plain-tt methods compared

One table a constraint kind, at its second point, found again by halving alone from a set-up clock pulse. The written value comes from the secant steps and, where Q stores 0, the DC start. The two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged.

| table | related ns | constrained ns | DC start | secant | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | no | -241.85 | -241.87 | +0.017 | 11 | 18 |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | yes | yes | 75.80 | 75.88 | -0.082 | 12 | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | yes | -36.06 | -36.17 | +0.106 | 5 | 18 |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | no | 391.28 | 391.28 | +0.000 | 11 | 17 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | yes | 137.66 | 138.08 | -0.419 | 8 | 18 |

### hd-plain-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 1.9658 | 1.9657 | 1.7658 | 1.7659 | rise -0.0170 fF |
| D | 1.0667 | 1.0667 | 0.9381 | 0.9381 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 1.8663 | 1.8664 | 1.8601 | 1.8601 | fall -0.0072 fF |
| SCD | 1.1996 | 1.1997 | 1.1185 | 1.1185 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 2.3413 | 2.3413 | 2.1364 | 2.1365 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |

## hd-extracted-tt sky130_fd_sc_hd__sdfrtp_1

The clear arc takes the clock low at 90 of 110 points and high at the others (the larger delay at each point); the data pins at the slowest state of each level at one point (clock high: D=0, SCD=0, SCE=0; clock low: D=0, SCD=1, SCE=0).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | +0.4% | 1.0% |
| clear | RESET_B | fall_transition | 49 | +3.0% | 7.7% |
| rising_edge | CLK | cell_fall | 49 | +3.9% | 3.9% |
| rising_edge | CLK | cell_rise | 49 | +8.6% | 8.6% |
| rising_edge | CLK | fall_transition | 49 | -1.9% | 6.6% |
| rising_edge | CLK | rise_transition | 49 | +26.2% | 26.2% |

Kit median of the delays and transitions: 6.49% over 294 entries, the points of the shipped grid.

- rising_edge cell_rise/rise_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0189645, 0.0364694 and index_2 0.017013, 0.0191357 added (refinement and operating points).
- rising_edge cell_fall/fall_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0189645, 0.0364694 and index_2 0.017013, 0.0191357 added (refinement and operating points).
- clear cell_fall/fall_transition: 10 by 11 points after 5 round(s), the shipped 7 by 7 with index_1 0.0189645, 0.0364694, 0.466527 and index_2 0.00657294, 0.017013, 0.0175813, 0.0191357 added (refinement and operating points).

### hd-extracted-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +13.9% | 13.9% |
| hold_rising | rise_constraint | 27 | -0.1% | 4.6% |
| min_pulse_width | fall_constraint | 6 | +0.0% | 0.0% |
| min_pulse_width | rise_constraint | 3 | +0.0% | 0.0% |
| recovery_rising | rise_constraint | 9 | +14.1% | 14.1% |
| removal_rising | rise_constraint | 9 | -2.7% | 2.7% |
| setup_rising | fall_constraint | 27 | +2.1% | 3.1% |
| setup_rising | rise_constraint | 27 | +8.2% | 8.2% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.1949 | 0.2676 | -27.2% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.1475 | 0.1390 | +6.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1335 | -0.1799 | +25.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3212 | -0.3770 | +14.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5744 | -0.6802 | +15.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0843 | -0.1109 | +24.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2807 | -0.3105 | +9.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5856 | -0.6381 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0585 | -0.0739 | +20.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2571 | -0.2759 | +6.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5773 | -0.6096 | +5.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0878 | -0.0847 | -3.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2188 | -0.2159 | -1.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3082 | -0.3091 | +0.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0553 | -0.0487 | -13.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1812 | -0.1750 | -3.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2745 | -0.2731 | -0.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0822 | -0.0629 | -30.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2063 | -0.1868 | -10.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2979 | -0.2849 | -4.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3014 | 0.2999 | +0.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4994 | 0.4982 | +0.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.8539 | 0.8502 | +0.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2082 | 0.2040 | +2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4066 | 0.4036 | +0.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7633 | 0.7568 | +0.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1717 | 0.1572 | +9.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3708 | 0.3580 | +3.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7257 | 0.7100 | +2.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1514 | 0.1216 | +24.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2910 | 0.2614 | +11.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4140 | 0.3826 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0840 | 0.0710 | +18.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2159 | 0.2022 | +6.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3272 | 0.3112 | +5.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1071 | 0.0803 | +33.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2349 | 0.2055 | +14.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3377 | 0.3084 | +9.5% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.2936 | 0.1786 | +64.4% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.1782 | -0.2043 | +12.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -0.0366 | -0.0743 | +50.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.3051 | 0.2044 | +49.2% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.3018 | -0.3270 | +7.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.1765 | -0.2055 | +14.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.1143 | 0.0464 | +146.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.3727 | -0.4079 | +8.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.2555 | -0.2926 | +12.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.0122 | -0.0578 | +121.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.2569 | 0.2779 | -7.6% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.4042 | 0.4152 | -2.7% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.6844 | 0.6846 | -0.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.3665 | 0.3871 | -5.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.5113 | 0.5232 | -2.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.7841 | 0.7853 | -0.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.4316 | 0.4632 | -6.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.5713 | 0.5944 | -3.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.8356 | 0.8492 | -1.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1868 | -0.2458 | +24.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3613 | -0.4197 | +13.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.6241 | -0.6960 | +10.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1652 | -0.1952 | +15.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3426 | -0.3691 | +7.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.6373 | -0.6625 | +3.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1580 | -0.1667 | +5.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3345 | -0.3418 | +2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6444 | -0.6438 | -0.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1816 | -0.1811 | -0.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2866 | -0.2867 | +0.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3971 | -0.4055 | +2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1616 | -0.1561 | -3.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2632 | -0.2629 | -0.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3758 | -0.3854 | +2.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1952 | -0.1801 | -8.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2987 | -0.2881 | -3.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.4134 | -0.4130 | -0.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.4046 | 0.3963 | +2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5828 | 0.5702 | +2.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.9093 | 0.8856 | +2.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.3150 | 0.3017 | +4.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4933 | 0.4756 | +3.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.8229 | 0.7910 | +4.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2836 | 0.2561 | +10.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.4623 | 0.4313 | +7.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7941 | 0.7478 | +6.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2788 | 0.2461 | +13.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.3842 | 0.3578 | +7.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.5112 | 0.4950 | +3.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2013 | 0.1894 | +6.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3055 | 0.2999 | +1.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.4277 | 0.4333 | -1.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2278 | 0.2024 | +12.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3323 | 0.3129 | +6.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4520 | 0.4451 | +1.6% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1524 | -0.2153 | +29.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3097 | -0.3843 | +19.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5431 | -0.6619 | +17.9% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1017 | -0.1463 | +30.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2650 | -0.3154 | +16.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5348 | -0.6112 | +12.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0773 | -0.1093 | +29.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2408 | -0.2784 | +13.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5204 | -0.5803 | +10.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1534 | -0.2336 | +34.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2686 | -0.3465 | +22.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3084 | -0.4079 | +24.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1314 | -0.1732 | +24.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2384 | -0.2812 | +15.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2709 | -0.3414 | +20.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1235 | -0.1410 | +12.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2201 | -0.2491 | +11.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2507 | -0.3081 | +18.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3224 | 0.3353 | -3.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4879 | 0.5043 | -3.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7898 | 0.8136 | -2.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2289 | 0.2394 | -4.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3946 | 0.4085 | -3.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.6991 | 0.7214 | -3.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1972 | 0.1914 | +3.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3910 | 0.3617 | +8.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6633 | 0.6758 | -1.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.3820 | 0.3707 | +3.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.4702 | 0.4750 | -1.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.6354 | 0.5291 | +20.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2902 | 0.2761 | +5.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3779 | 0.3804 | -0.7% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.5466 | 0.4345 | +25.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2549 | 0.2305 | +10.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3747 | 0.3348 | +11.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.5606 | 0.3890 | +44.1% | D=0, RESET_B=1, SCD=1 |

### hd-extracted-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -280.68 | yes | -364.89 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -181.16 | yes | -235.51 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -342.63 | yes | -445.42 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -263.25 | yes | -342.22 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -264.96 | yes | -344.45 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -338.46 | yes | -440.00 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -296.88 | yes | -385.94 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -238.43 | yes | -309.96 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 194.87 | yes | 136.41 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 147.54 | yes | 103.28 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 293.65 | yes | 205.55 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 293.65 | yes | 205.55 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 177.81 | yes | 124.47 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -176.45 | yes | -229.39 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 511.31 | yes | 357.92 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 406.60 | yes | 284.62 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 215.90 | yes | 151.13 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 493.31 | yes | 345.32 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 305.48 | yes | 213.83 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 394.65 | yes | 276.25 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 368.72 | yes | 258.11 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 349.12 | yes | 244.38 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 377.91 | yes | 264.54 | no |

### hd-extracted-tt methods compared

One table a constraint kind, at its second point, found again by halving alone from a set-up clock pulse. The written value comes from the secant steps and, where Q stores 0, the DC start. The two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged.

| table | related ns | constrained ns | DC start | secant | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | no | -280.68 | -280.63 | -0.052 | 11 | 18 |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | yes | yes | 147.54 | 147.15 | +0.392 | 15 | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | yes | -176.45 | -176.55 | +0.098 | 5 | 18 |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | no | 511.31 | 511.35 | -0.039 | 11 | 17 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | yes | 215.90 | 216.03 | -0.130 | 8 | 18 |

### hd-extracted-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 2.3518 | 2.3518 | 2.1663 | 2.1663 | rise -0.0084 fF |
| D | 1.5694 | 1.5695 | 1.4680 | 1.4680 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 3.6869 | 3.6870 | 3.6768 | 3.6769 | fall -0.0260 fF |
| SCD | 1.8959 | 1.8959 | 1.8046 | 1.8046 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 3.7916 | 3.7917 | 3.4817 | 3.4817 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |

## hdll-plain-tt sky130_fd_sc_hdll__sdfrtp_1

The clear arc takes the clock low at 79 of 100 points and high at the others (the larger delay at each point); the data pins at the slowest state of each level at one point (clock high: D=0, SCD=0, SCE=0; clock low: D=0, SCD=0, SCE=0).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | -21.4% | 21.4% |
| clear | RESET_B | fall_transition | 49 | -20.9% | 20.9% |
| rising_edge | CLK | cell_fall | 49 | -34.5% | 34.5% |
| rising_edge | CLK | cell_rise | 49 | -29.7% | 29.7% |
| rising_edge | CLK | fall_transition | 49 | -21.0% | 21.0% |
| rising_edge | CLK | rise_transition | 49 | -5.3% | 7.7% |

Kit median of the delays and transitions: 24.63% over 294 entries, the points of the shipped grid.

- rising_edge cell_rise/rise_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0208929, 0.0383044 and index_2 0.015993, 0.0180221 added (refinement and operating points).
- rising_edge cell_fall/fall_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0208929, 0.0383044 and index_2 0.015993, 0.0180221 added (refinement and operating points).
- clear cell_fall/fall_transition: 10 by 10 points after 3 round(s), the shipped 7 by 7 with index_1 0.0208929, 0.0383044, 0.466527 and index_2 0.0137307, 0.015993, 0.0180221 added (refinement and operating points).

### hdll-plain-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +32.5% | 32.5% |
| hold_rising | rise_constraint | 27 | +37.1% | 37.1% |
| min_pulse_width | fall_constraint | 6 | -0.3% | 0.3% |
| min_pulse_width | rise_constraint | 3 | -0.3% | 0.3% |
| recovery_rising | rise_constraint | 9 | +65.8% | 65.8% |
| removal_rising | rise_constraint | 9 | -26.0% | 26.0% |
| setup_rising | fall_constraint | 27 | -31.4% | 31.4% |
| setup_rising | rise_constraint | 27 | -33.8% | 33.8% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.1106 | 0.2893 | -61.8% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.0822 | 0.1069 | -23.2% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1007 | -0.1970 | +48.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2424 | -0.3473 | +30.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4319 | -0.6268 | +31.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0566 | -0.1395 | +59.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2023 | -0.2910 | +30.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4164 | -0.5864 | +29.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0315 | -0.1016 | +69.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.1781 | -0.2531 | +29.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3960 | -0.5522 | +28.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0462 | -0.0896 | +48.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1357 | -0.1996 | +32.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1918 | -0.2960 | +35.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0228 | -0.0564 | +59.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1073 | -0.1640 | +34.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1666 | -0.2592 | +35.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0331 | -0.0650 | +49.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1154 | -0.1701 | +32.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1729 | -0.2653 | +34.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1889 | 0.3279 | -42.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3355 | 0.4770 | -29.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5684 | 0.7907 | -28.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1182 | 0.2448 | -51.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.2651 | 0.3938 | -32.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.4993 | 0.7076 | -29.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.0851 | 0.1972 | -56.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.2322 | 0.3462 | -32.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4649 | 0.6600 | -29.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.0796 | 0.1326 | -40.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.1788 | 0.2451 | -27.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2627 | 0.3623 | -27.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0375 | 0.0824 | -54.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.1277 | 0.1912 | -33.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1997 | 0.2974 | -32.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.0421 | 0.0861 | -51.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.1273 | 0.1924 | -33.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.1921 | 0.2925 | -34.3% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.1902 | 0.3299 | -42.4% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.0951 | -0.2238 | +57.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | 0.0256 | -0.1272 | +120.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.3188 | 0.0717 | +344.4% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.1865 | -0.3277 | +43.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.0804 | -0.2348 | +65.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.1685 | -0.0505 | +433.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.2443 | -0.4046 | +39.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.1457 | -0.3166 | +54.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.0803 | -0.1420 | +156.6% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.1754 | 0.2999 | -41.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.2851 | 0.3961 | -28.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.4829 | 0.6305 | -23.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.2545 | 0.3928 | -35.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.3620 | 0.4891 | -26.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.5531 | 0.7186 | -23.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.3084 | 0.4611 | -33.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.4123 | 0.5574 | -26.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.5969 | 0.7808 | -23.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1642 | -0.2690 | +39.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2991 | -0.4059 | +26.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5013 | -0.6561 | +23.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1436 | -0.2273 | +36.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2784 | -0.3654 | +23.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5022 | -0.6230 | +19.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1287 | -0.1993 | +35.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2645 | -0.3374 | +21.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.4957 | -0.6010 | +17.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1171 | -0.1921 | +39.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1998 | -0.2765 | +27.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2893 | -0.3839 | +24.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1012 | -0.1663 | +39.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1846 | -0.2519 | +26.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2786 | -0.3618 | +23.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1168 | -0.1858 | +37.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2008 | -0.2702 | +25.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2960 | -0.3825 | +22.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2860 | 0.4402 | -35.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4210 | 0.5771 | -27.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6550 | 0.8493 | -22.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2181 | 0.3571 | -38.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3529 | 0.4939 | -28.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5886 | 0.7649 | -23.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1898 | 0.3107 | -38.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3253 | 0.4488 | -27.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5633 | 0.7198 | -21.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1700 | 0.2632 | -35.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2561 | 0.3513 | -27.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.3598 | 0.4733 | -24.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1218 | 0.2045 | -40.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2067 | 0.2913 | -29.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3057 | 0.4109 | -25.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1294 | 0.2130 | -39.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2142 | 0.2999 | -28.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3120 | 0.4170 | -25.2% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0915 | -0.2360 | +61.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2231 | -0.3656 | +39.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.3710 | -0.6134 | +39.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0682 | -0.1761 | +61.3% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.1997 | -0.3068 | +34.9% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.3477 | -0.5668 | +38.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0647 | -0.1382 | +53.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.1821 | -0.2678 | +32.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3578 | -0.5302 | +32.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0946 | -0.1689 | +44.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1904 | -0.3021 | +37.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2101 | -0.4681 | +55.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0784 | -0.1419 | +44.7% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1522 | -0.2739 | +44.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1710 | -0.4387 | +61.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0695 | -0.1614 | +56.9% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1293 | -0.2897 | +55.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1482 | -0.4521 | +67.2% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2225 | 0.3658 | -39.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3405 | 0.4965 | -31.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5467 | 0.7663 | -28.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1515 | 0.2814 | -46.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.2700 | 0.4122 | -34.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.4780 | 0.6844 | -30.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1187 | 0.2338 | -49.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.2375 | 0.3645 | -34.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4463 | 0.6368 | -29.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2351 | 0.4085 | -42.4% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2924 | 0.5002 | -41.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4169 | 0.5539 | -24.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1657 | 0.3253 | -49.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2271 | 0.4170 | -45.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3547 | 0.4720 | -24.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1336 | 0.2790 | -52.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2328 | 0.3707 | -37.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3515 | 0.4244 | -17.2% | D=0, RESET_B=1, SCD=1 |

### hdll-plain-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -202.30 | yes | -262.99 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -107.28 | yes | -139.46 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -278.37 | yes | -361.88 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -184.64 | yes | -240.04 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -205.42 | yes | -267.04 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -199.67 | yes | -259.57 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -196.44 | yes | -255.37 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -152.20 | yes | -197.86 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 110.60 | yes | 77.42 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 82.17 | yes | 57.52 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 190.16 | yes | 133.11 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 190.16 | yes | 133.11 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 119.17 | yes | 83.42 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -80.39 | yes | -104.50 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 361.98 | yes | 253.39 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 265.11 | yes | 185.58 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 127.70 | yes | 89.39 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 352.94 | yes | 247.06 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 206.67 | yes | 144.67 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 270.02 | yes | 189.01 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 215.70 | yes | 150.99 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 227.14 | yes | 159.00 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 222.52 | yes | 155.76 | no |

### hdll-plain-tt methods compared

One table a constraint kind, at its second point, found again by halving alone from a set-up clock pulse. The written value comes from the secant steps and, where Q stores 0, the DC start. The two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged.

| table | related ns | constrained ns | DC start | secant | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | no | -202.30 | -202.30 | -0.004 | 11 | 17 |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | yes | yes | 82.17 | 82.15 | +0.017 | 14 | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | yes | -80.39 | -80.39 | +0.004 | 6 | 17 |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | no | 361.98 | 361.95 | +0.037 | 11 | 17 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | yes | 127.70 | 128.07 | -0.365 | 10 | 17 |

### hdll-plain-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 2.0725 | 2.0718 | 1.8850 | 1.8843 | rise -0.0097 fF |
| D | 1.1190 | 1.1185 | 0.9903 | 0.9899 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 2.0099 | 2.0092 | 1.9967 | 1.9960 | fall -0.0394 fF |
| SCD | 1.2804 | 1.2800 | 1.1851 | 1.1847 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 2.4798 | 2.4790 | 2.2630 | 2.2622 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |

## hdll-extracted-tt sky130_fd_sc_hdll__sdfrtp_1

The clear arc takes the clock low at 79 of 90 points and high at the others (the larger delay at each point); the data pins at the slowest state of each level at one point (clock high: D=0, SCD=0, SCE=0; clock low: D=1, SCD=0, SCE=1).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | +0.4% | 0.8% |
| clear | RESET_B | fall_transition | 49 | -3.0% | 3.0% |
| rising_edge | CLK | cell_fall | 49 | +6.7% | 6.7% |
| rising_edge | CLK | cell_rise | 49 | +10.3% | 10.3% |
| rising_edge | CLK | fall_transition | 49 | -0.9% | 3.9% |
| rising_edge | CLK | rise_transition | 49 | +21.2% | 21.2% |

Kit median of the delays and transitions: 6.25% over 294 entries, the points of the shipped grid.

- rising_edge cell_rise/rise_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0274012, 0.0562635 and index_2 0.018123, 0.0207562 added (refinement and operating points).
- rising_edge cell_fall/fall_transition: 9 by 9 points after 1 round(s), the shipped 7 by 7 with index_1 0.0274012, 0.0562635 and index_2 0.018123, 0.0207562 added (refinement and operating points).
- clear cell_fall/fall_transition: 10 by 9 points after 3 round(s), the shipped 7 by 7 with index_1 0.0274012, 0.0562635, 0.466527 and index_2 0.018123, 0.0207562 added (refinement and operating points).

### hdll-extracted-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +8.2% | 8.2% |
| hold_rising | rise_constraint | 27 | -0.0% | 2.4% |
| min_pulse_width | fall_constraint | 6 | -0.3% | 0.3% |
| min_pulse_width | rise_constraint | 3 | -0.1% | 0.3% |
| recovery_rising | rise_constraint | 9 | +10.5% | 10.5% |
| removal_rising | rise_constraint | 9 | -0.9% | 1.1% |
| setup_rising | fall_constraint | 27 | +9.3% | 9.3% |
| setup_rising | rise_constraint | 27 | +10.3% | 10.3% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.2218 | 0.2893 | -23.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.1631 | 0.1069 | +52.5% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1582 | -0.1970 | +19.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3089 | -0.3473 | +11.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5682 | -0.6268 | +9.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1244 | -0.1395 | +10.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2762 | -0.2910 | +5.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5675 | -0.5864 | +3.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0959 | -0.1016 | +5.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2482 | -0.2531 | +1.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5533 | -0.5522 | -0.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0930 | -0.0896 | -3.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2047 | -0.1996 | -2.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3016 | -0.2960 | -1.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0600 | -0.0564 | -6.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1673 | -0.1640 | -2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2621 | -0.2592 | -1.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0725 | -0.0650 | -11.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1783 | -0.1701 | -4.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2700 | -0.2653 | -1.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3650 | 0.3279 | +11.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5161 | 0.4770 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.8428 | 0.7907 | +6.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2808 | 0.2448 | +14.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4319 | 0.3938 | +9.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7597 | 0.7076 | +7.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2355 | 0.1972 | +19.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3870 | 0.3462 | +11.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7136 | 0.6600 | +8.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1695 | 0.1326 | +27.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2843 | 0.2451 | +16.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4047 | 0.3623 | +11.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0951 | 0.0824 | +15.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2069 | 0.1912 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3201 | 0.2974 | +7.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1023 | 0.0861 | +18.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2106 | 0.1924 | +9.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3132 | 0.2925 | +7.1% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.3293 | 0.3299 | -0.2% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.2004 | -0.2238 | +10.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -0.1007 | -0.1272 | +20.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.1482 | 0.0717 | +106.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.3084 | -0.3277 | +5.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.2165 | -0.2348 | +7.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.0015 | -0.0505 | +103.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.3851 | -0.4046 | +4.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.2977 | -0.3166 | +6.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | -0.0964 | -0.1420 | +32.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.2874 | 0.2999 | -4.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.3902 | 0.3961 | -1.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.6353 | 0.6305 | +0.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.3833 | 0.3928 | -2.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.4856 | 0.4891 | -0.7% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.7264 | 0.7186 | +1.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.4516 | 0.4611 | -2.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.5526 | 0.5574 | -0.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.7870 | 0.7808 | +0.8% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.2200 | -0.2690 | +18.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3626 | -0.4059 | +10.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.6140 | -0.6561 | +6.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.2087 | -0.2273 | +8.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3511 | -0.3654 | +3.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.6164 | -0.6230 | +1.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.2035 | -0.1993 | -2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3456 | -0.3374 | -2.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6216 | -0.6010 | -3.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1877 | -0.1921 | +2.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2772 | -0.2765 | -0.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3832 | -0.3839 | +0.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1705 | -0.1663 | -2.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2520 | -0.2519 | -0.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3557 | -0.3618 | +1.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1899 | -0.1858 | -2.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2722 | -0.2702 | -0.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.3775 | -0.3825 | +1.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.4879 | 0.4402 | +10.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.6314 | 0.5771 | +9.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.9163 | 0.8493 | +7.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.4067 | 0.3571 | +13.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.5502 | 0.4939 | +11.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.8360 | 0.7649 | +9.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.3680 | 0.3107 | +18.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.5116 | 0.4488 | +14.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7981 | 0.7198 | +10.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.3070 | 0.2632 | +16.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.3904 | 0.3513 | +11.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.5068 | 0.4733 | +7.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2236 | 0.2045 | +9.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3069 | 0.2913 | +5.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.4210 | 0.4109 | +2.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2286 | 0.2130 | +7.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3117 | 0.2999 | +4.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4217 | 0.4170 | +1.1% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1792 | -0.2360 | +24.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3085 | -0.3656 | +15.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5365 | -0.6134 | +12.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1436 | -0.1761 | +18.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2731 | -0.3068 | +11.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5226 | -0.5668 | +7.8% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1162 | -0.1382 | +15.9% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2446 | -0.2678 | +8.7% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5026 | -0.5302 | +5.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1635 | -0.1689 | +3.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2737 | -0.3021 | +9.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3385 | -0.4681 | +27.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1384 | -0.1419 | +2.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2629 | -0.2739 | +4.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3187 | -0.4387 | +27.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1592 | -0.1614 | +1.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2534 | -0.2897 | +12.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2972 | -0.4521 | +34.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3885 | 0.3658 | +6.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5186 | 0.4965 | +4.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7914 | 0.7663 | +3.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.3042 | 0.2814 | +8.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4342 | 0.4122 | +5.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7081 | 0.6844 | +3.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2582 | 0.2338 | +10.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3882 | 0.3645 | +6.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6630 | 0.6368 | +4.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.4612 | 0.4085 | +12.9% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.5429 | 0.5002 | +8.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.6085 | 0.5539 | +9.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.3783 | 0.3253 | +16.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.4600 | 0.4170 | +10.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.5207 | 0.4720 | +10.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.3347 | 0.2790 | +20.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.4159 | 0.3707 | +12.2% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.5126 | 0.4244 | +20.8% | D=0, RESET_B=1, SCD=1 |

### hdll-extracted-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -276.17 | yes | -359.03 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -167.34 | yes | -217.54 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -351.15 | yes | -456.49 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -251.98 | yes | -327.58 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -273.09 | yes | -355.01 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -338.34 | yes | -439.85 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -269.43 | yes | -350.26 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -262.87 | yes | -341.73 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 221.80 | yes | 155.26 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 163.13 | yes | 114.19 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 329.26 | yes | 230.48 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 329.26 | yes | 230.48 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 196.39 | yes | 137.48 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -216.49 | yes | -281.44 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 485.63 | yes | 339.94 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 431.89 | yes | 302.32 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 206.88 | yes | 144.82 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 550.23 | yes | 385.16 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 306.88 | yes | 214.82 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 434.20 | yes | 303.94 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 374.90 | yes | 262.43 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 330.39 | yes | 231.27 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 459.98 | yes | 321.98 | no |

### hdll-extracted-tt methods compared

One table a constraint kind, at its second point, found again by halving alone from a set-up clock pulse. The written value comes from the secant steps and, where Q stores 0, the DC start. The two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged.

| table | related ns | constrained ns | DC start | secant | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | no | -276.17 | -276.07 | -0.100 | 11 | 17 |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | yes | yes | 163.13 | 162.65 | +0.480 | 14 | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | yes | -216.49 | -216.53 | +0.037 | 6 | 17 |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | yes | no | 485.63 | 485.64 | -0.016 | 11 | 17 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | yes | yes | 206.88 | 206.96 | -0.075 | 8 | 17 |

### hdll-extracted-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 2.4539 | 2.4527 | 2.2616 | 2.2607 | rise -0.0053 fF |
| D | 1.6821 | 1.6813 | 1.5782 | 1.5774 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 3.8568 | 3.8548 | 3.8372 | 3.8351 | fall -0.0718 fF |
| SCD | 1.8558 | 1.8550 | 1.7547 | 1.7538 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 3.8509 | 3.8488 | 3.5318 | 3.5300 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
