# Flip-flops against the kit's tables

- hd-plain-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad
- hd-extracted-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad
- hdll-plain-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad
- hdll-extracted-tt: `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad

Each constraint is the least separation (input threshold to input threshold) at which the cell still passes: Q takes its new value with its clock-to-Q at most 10% longer than at the reference separation and is then within 10% of its rail (setup, recovery, pulse widths), or Q takes the captured value within the same bound and keeps it (hold), or keeps its level with no excursion past 10% of the swing (removal). The reference separation starts at both full ramps plus twice the slowest clock-to-Q of the shipped rising_edge tables and doubles until the clock-to-Q moves by less than 0.1%; removal, with no clock-to-Q, keeps the start. The bracket is narrowed in the deck's control loop, at most 40 steps to 0.1 ps, at a 5 ps step (setup 4 ps), the far end passing and the near end failing. Setup, recovery and the clock's pulse widths take Illinois steps on the clock-to-Q once both ends are captures, and halve the bracket before that; hold, removal and the clear pulse halve it throughout. A clock pulse of fast edges stores Q's first state, and the deck's first edge comes one window (the slowest shipped clock-to-Q at the deck's load) after it; recovery and removal hold the clear from the operating point on. A pulse width whose edges meet (the narrowest pulse the deck can draw) and still passes is written as that width, as the kit's own tables are at 0.5 and 1.5 ns. The inputs take the kit's straight ramp, and Q the lightest load of the shipped rising_edge table. Where a pin has two sensitising states that move Q opposite ways (SCE with D = 0, SCD = 1 and with D = 1, SCD = 0), the larger value is written and compared. The kit's test_cell group is not written. Error = (own - kit) / |kit|.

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
| setup_rising | rise_constraint | 27 | -31.0% | 31.0% |

At the shipped grid's points:

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.1041 | 0.2676 | -61.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.0758 | 0.1390 | -45.5% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0928 | -0.1799 | +48.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2689 | -0.3770 | +28.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4845 | -0.6802 | +28.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0566 | -0.1109 | +49.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2418 | -0.3105 | +22.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4910 | -0.6381 | +23.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0679 | -0.0739 | +8.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2548 | -0.2759 | +7.6% | RESET_B=1, SCD=0, SCE=0 |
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
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1258 | 0.1572 | -20.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3167 | 0.3580 | -11.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5878 | 0.7100 | -17.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.0726 | 0.1216 | -40.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.1769 | 0.2614 | -32.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2321 | 0.3826 | -39.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0483 | 0.0710 | -31.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.1381 | 0.2022 | -31.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1804 | 0.3112 | -42.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.0991 | 0.0803 | +23.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.1827 | 0.2055 | -11.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.2189 | 0.3084 | -29.0% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.1860 | 0.1786 | +4.2% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.0882 | -0.2043 | +56.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | 0.0707 | -0.0743 | +195.2% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.4404 | 0.2044 | +115.4% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.1717 | -0.3270 | +47.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.0359 | -0.2055 | +82.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.2748 | 0.0464 | +492.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.1848 | -0.4079 | +54.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.0557 | -0.2926 | +81.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.2406 | -0.0578 | +516.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.1672 | 0.2779 | -39.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.3239 | 0.4152 | -22.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.5801 | 0.6846 | -15.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.2390 | 0.3871 | -38.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.3913 | 0.5232 | -25.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.6378 | 0.7853 | -18.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.2552 | 0.4632 | -44.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.4011 | 0.5944 | -32.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.6399 | 0.8492 | -24.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1525 | -0.2458 | +37.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3244 | -0.4197 | +22.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5687 | -0.6960 | +18.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1417 | -0.1952 | +27.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3197 | -0.3691 | +13.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5930 | -0.6625 | +10.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1639 | -0.1667 | +1.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3436 | -0.3418 | -0.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6269 | -0.6438 | +2.6% | D=0, RESET_B=1, SCE=1 |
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
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7161 | 0.8856 | -19.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2084 | 0.3017 | -30.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3871 | 0.4756 | -18.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.6745 | 0.7910 | -14.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2264 | 0.2561 | -11.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.4061 | 0.4313 | -5.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6978 | 0.7478 | -6.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1548 | 0.2461 | -37.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2509 | 0.3578 | -29.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.3374 | 0.4950 | -31.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1255 | 0.1894 | -33.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2191 | 0.2999 | -26.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.2990 | 0.4333 | -31.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1800 | 0.2024 | -11.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2741 | 0.3129 | -12.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3527 | 0.4451 | -20.8% | D=0, RESET_B=1, SCE=1 |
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
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1714 | -0.3465 | +50.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1578 | -0.4079 | +61.3% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0893 | -0.1732 | +48.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1413 | -0.2812 | +49.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1274 | -0.3414 | +62.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1057 | -0.1410 | +25.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1563 | -0.2491 | +37.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1426 | -0.3081 | +53.7% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1993 | 0.3353 | -40.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3559 | 0.5043 | -29.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5994 | 0.8136 | -26.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1441 | 0.2394 | -39.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3023 | 0.4085 | -26.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5507 | 0.7214 | -23.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1584 | 0.1914 | -17.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3164 | 0.3617 | -12.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5662 | 0.6758 | -16.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2111 | 0.3707 | -43.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2880 | 0.4750 | -39.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4115 | 0.5291 | -22.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1588 | 0.2761 | -42.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2505 | 0.3804 | -34.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3610 | 0.4345 | -16.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1728 | 0.2305 | -25.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3022 | 0.3348 | -9.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4034 | 0.3890 | +3.7% | D=0, RESET_B=1, SCD=1 |

### hd-plain-tt constraint tables refined

Each table refined by the delay tables' rule from its shipped grid, a pulse width below the slew where the drawable minimum takes over (inserted) and exact above it. Centre error: the larger scenario's run at a cell's centre less the bilinear value of its corners, the largest by size, on the shipped grid (a pulse width: the shipped line at the inserted slew) and on the written one. Gate: one point a table, a third into the first interval of index_1 and the last of index_2, never refined on; the bisection there against the written table, within 5% or 2 ps. The tables were read from libs/hd/plain/constraints__tt.json, made by `python -m umber_ring.flop_constraints --library hd hdll --netlist plain extracted -j 8` at commit cb1d538 (sources' digest a2ffc1982abf1746); the gate's bisections are this build's.

| pin | timing_type | table | related ns added | constrained ns added | centre error before ps | after ps | bisections | gate related ns | gate constrained ns | bisection ps | table ps | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.0443072, 0.0786145 | - | -75.06 | -1.72 | 13 | 0.0328715 | - | 105.81 | 107.44 | pass |
| CLK | min_pulse_width | rise_constraint | 0.0456462 | - | -54.74 | -0.76 | 9 | 0.0218821 | - | 75.26 | 75.93 | pass |
| D | hold_rising | fall_constraint | - | 1 | -13.94 | -5.95 | 23 | 0.173333 | 0.833333 | -348.21 | -343.71 | pass |
| D | hold_rising | rise_constraint | 0.040625, 0.07125, 0.1325, 0.255, 0.75, 1 | 0.07125, 0.1325, 0.255, 1 | -12.69 | -3.25 | 149 | 0.173333 | 0.833333 | -134.59 | -132.16 | pass |
| D | setup_rising | fall_constraint | 0.1325, 0.255, 1 | 1 | -15.51 | -5.41 | 53 | 0.173333 | 0.833333 | 424.98 | 421.48 | pass |
| D | setup_rising | rise_constraint | 0.07125, 0.1325, 0.255, 0.75, 1 | 0.1325, 0.255, 1 | +11.19 | +2.73 | 111 | 0.173333 | 0.833333 | 169.03 | 167.22 | pass |
| RESET_B | min_pulse_width | fall_constraint | 0.178365 | - | -111.09 | -4.93 | 30 | 0.0661218 | - | 217.94 | 223.13 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.75, 1, 1.25 | 0.1325, 0.19375, 0.255 | -33.51 | -2.07 | 154 | 0.173333 | 0.833333 | 118.68 | 119.77 | pass |
| RESET_B | removal_rising | rise_constraint | 0.1325, 0.255, 1 | 0.75, 1 | +24.75 | +5.15 | 60 | 0.173333 | 0.833333 | 456.63 | 455.05 | pass |
| SCD | hold_rising | fall_constraint | - | 1 | -14.38 | -6.42 | 23 | 0.173333 | 0.833333 | -420.47 | -415.16 | pass |
| SCD | hold_rising | rise_constraint | 0.1325, 0.255 | 0.1325, 0.255, 1 | -7.63 | -3.27 | 71 | 0.173333 | 0.833333 | -222.99 | -220.15 | pass |
| SCD | setup_rising | fall_constraint | 0.1325, 0.255 | - | -15.07 | +11.73 | 30 | 0.173333 | 0.833333 | 505.58 | 494.41 | pass |
| SCD | setup_rising | rise_constraint | 0.1325, 0.255 | 0.255, 1 | -11.03 | -3.89 | 56 | 0.173333 | 0.833333 | 255.11 | 253.53 | pass |
| SCE | hold_rising | fall_constraint | 0.040625, 0.07125, 0.1325, 0.255, 1 | 0.040625, 0.07125, 0.1325, 0.255, 0.75, 1 | -12.45 | -3.83 | 324 | 0.173333 | 0.833333 | -292.42 | -292.30 | pass |
| SCE | hold_rising | rise_constraint | 0.040625, 0.07125, 0.1325, 0.255, 1 | 0.07125, 0.1325, 0.19375, 0.255, 1 | -16.76 | -2.80 | 310 | 0.173333 | 0.833333 | -155.38 | -154.07 | pass |
| SCE | setup_rising | fall_constraint | 0.07125, 0.1325, 0.255, 1 | - | -18.54 | +10.48 | 90 | 0.173333 | 0.833333 | 411.86 | 401.92 | pass |
| SCE | setup_rising | rise_constraint | 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1 | 0.07125, 0.1325, 0.19375, 0.255, 0.31625, 0.3775, 1 | -18.91 | -4.88 | 380 | 0.173333 | 0.833333 | 306.84 | 303.67 | pass |

### hd-plain-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -241.84 | yes | -314.40 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -119.42 | yes | -155.25 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -319.73 | yes | -415.64 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -200.68 | yes | -260.88 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -240.54 | yes | -312.70 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -232.51 | yes | -302.26 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -220.44 | yes | -286.57 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -141.33 | yes | -183.72 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 104.05 | yes | 72.84 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 75.80 | yes | 53.06 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 186.01 | yes | 130.21 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 186.01 | yes | 130.21 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 117.13 | yes | 81.99 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -35.93 | yes | -46.71 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 391.28 | yes | 273.90 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 304.09 | yes | 212.86 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 138.11 | yes | 96.67 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 387.11 | yes | 270.98 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 219.11 | yes | 153.38 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 302.28 | yes | 211.60 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 245.61 | yes | 171.93 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 250.45 | yes | 175.32 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 205.20 | yes | 143.64 | no |

### hd-plain-tt methods compared

One table a kind that takes secant steps (setup, recovery, the clock's pulse width), at its second point, found again by halving alone. The written value comes from the secant steps; the two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged. Hold, removal and the clear's pulse halve either way.

| table | related ns | constrained ns | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 75.80 | 75.88 | -0.080 | - | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -35.93 | -35.95 | +0.021 | - | 18 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 138.11 | 138.13 | -0.023 | - | 18 |

### hd-plain-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 1.9658 | 1.9656 | 1.7658 | 1.7656 | rise -0.0170 fF |
| D | 1.0666 | 1.0667 | 0.9381 | 0.9379 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 1.8663 | 1.8660 | 1.8600 | 1.8601 | fall -0.0072 fF |
| SCD | 1.1996 | 1.1996 | 1.1185 | 1.1183 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 2.3413 | 2.3413 | 2.1364 | 2.1361 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |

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
| hold_rising | fall_constraint | 27 | +14.0% | 14.0% |
| hold_rising | rise_constraint | 27 | -0.1% | 4.6% |
| min_pulse_width | fall_constraint | 6 | +0.0% | 0.0% |
| min_pulse_width | rise_constraint | 3 | +0.0% | 0.0% |
| recovery_rising | rise_constraint | 9 | +14.1% | 14.1% |
| removal_rising | rise_constraint | 9 | -2.7% | 2.7% |
| setup_rising | fall_constraint | 27 | +2.1% | 3.1% |
| setup_rising | rise_constraint | 27 | +8.3% | 8.3% |

At the shipped grid's points:

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.1977 | 0.2676 | -26.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.1472 | 0.1390 | +5.9% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1334 | -0.1799 | +25.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3212 | -0.3770 | +14.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5743 | -0.6802 | +15.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0842 | -0.1109 | +24.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2806 | -0.3105 | +9.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5855 | -0.6381 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0584 | -0.0739 | +21.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2570 | -0.2759 | +6.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5771 | -0.6096 | +5.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0878 | -0.0847 | -3.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2188 | -0.2159 | -1.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3082 | -0.3091 | +0.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0553 | -0.0487 | -13.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1812 | -0.1750 | -3.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2745 | -0.2731 | -0.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0822 | -0.0629 | -30.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2063 | -0.1868 | -10.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2979 | -0.2849 | -4.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3013 | 0.2999 | +0.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4994 | 0.4982 | +0.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.8539 | 0.8502 | +0.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2082 | 0.2040 | +2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4066 | 0.4036 | +0.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7633 | 0.7568 | +0.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1717 | 0.1572 | +9.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3708 | 0.3580 | +3.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7257 | 0.7100 | +2.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1515 | 0.1216 | +24.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2915 | 0.2614 | +11.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4145 | 0.3826 | +8.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0842 | 0.0710 | +18.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2161 | 0.2022 | +6.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3275 | 0.3112 | +5.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1073 | 0.0803 | +33.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2351 | 0.2055 | +14.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3379 | 0.3084 | +9.6% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.2936 | 0.1786 | +64.4% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.8334 | 0.8333 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 2.5001 | 2.5000 | +0.0% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.1782 | -0.2043 | +12.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -0.0367 | -0.0743 | +50.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.3046 | 0.2044 | +49.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.3018 | -0.3270 | +7.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.1765 | -0.2055 | +14.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.1143 | 0.0464 | +146.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.3727 | -0.4079 | +8.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.2554 | -0.2926 | +12.7% | D=0, SCD=1, SCE=1 |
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
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1867 | -0.2458 | +24.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3612 | -0.4197 | +14.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.6239 | -0.6960 | +10.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1651 | -0.1952 | +15.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3426 | -0.3691 | +7.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.6373 | -0.6625 | +3.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1579 | -0.1667 | +5.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3344 | -0.3418 | +2.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6443 | -0.6438 | -0.1% | D=0, RESET_B=1, SCE=1 |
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
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.9092 | 0.8856 | +2.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.3150 | 0.3017 | +4.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4933 | 0.4756 | +3.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.8229 | 0.7910 | +4.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2836 | 0.2561 | +10.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.4623 | 0.4313 | +7.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7941 | 0.7478 | +6.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2783 | 0.2461 | +13.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.3845 | 0.3578 | +7.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.5117 | 0.4950 | +3.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2014 | 0.1894 | +6.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3054 | 0.2999 | +1.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.4279 | 0.4333 | -1.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2280 | 0.2024 | +12.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3325 | 0.3129 | +6.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4522 | 0.4451 | +1.6% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1523 | -0.2153 | +29.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3097 | -0.3843 | +19.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5430 | -0.6619 | +18.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1016 | -0.1463 | +30.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2648 | -0.3154 | +16.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5346 | -0.6112 | +12.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0773 | -0.1093 | +29.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2407 | -0.2784 | +13.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5203 | -0.5803 | +10.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1534 | -0.2336 | +34.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2685 | -0.3465 | +22.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3083 | -0.4079 | +24.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1314 | -0.1732 | +24.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2384 | -0.2812 | +15.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2709 | -0.3414 | +20.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1234 | -0.1410 | +12.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2200 | -0.2491 | +11.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2506 | -0.3081 | +18.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3224 | 0.3353 | -3.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4879 | 0.5043 | -3.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7897 | 0.8136 | -2.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2289 | 0.2394 | -4.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3947 | 0.4085 | -3.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.6991 | 0.7214 | -3.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1973 | 0.1914 | +3.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3912 | 0.3617 | +8.2% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6633 | 0.6758 | -1.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.3819 | 0.3707 | +3.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.4702 | 0.4750 | -1.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.6358 | 0.5291 | +20.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2902 | 0.2761 | +5.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3779 | 0.3804 | -0.7% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.5468 | 0.4345 | +25.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2549 | 0.2305 | +10.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3748 | 0.3348 | +11.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.5607 | 0.3890 | +44.1% | D=0, RESET_B=1, SCD=1 |

### hd-extracted-tt constraint tables refined

Each table refined by the delay tables' rule from its shipped grid, a pulse width below the slew where the drawable minimum takes over (inserted) and exact above it. Centre error: the larger scenario's run at a cell's centre less the bilinear value of its corners, the largest by size, on the shipped grid (a pulse width: the shipped line at the inserted slew) and on the written one. Gate: one point a table, a third into the first interval of index_1 and the last of index_2, never refined on; the bisection there against the written table, within 5% or 2 ps. The tables were read from libs/hd/extracted/constraints__tt.json, made by `python -m umber_ring.flop_constraints --library hd hdll --netlist plain extracted -j 8` at commit cb1d538 (sources' digest a2ffc1982abf1746); the gate's bisections are this build's.

| pin | timing_type | table | related ns added | constrained ns added | centre error before ps | after ps | bisections | gate related ns | gate constrained ns | bisection ps | table ps | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.0833144, 0.156629 | - | -126.82 | -4.49 | 12 | 0.0588763 | - | 202.38 | 206.66 | pass |
| CLK | min_pulse_width | rise_constraint | 0.094421 | - | -107.97 | -3.62 | 9 | 0.0381403 | - | 147.87 | 150.63 | pass |
| D | hold_rising | fall_constraint | 0.07125, 0.1325, 0.255, 0.75, 1, 1.25 | 0.07125, 0.1325, 0.255, 1 | -19.31 | -7.45 | 144 | 0.173333 | 0.833333 | -413.20 | -406.83 | pass |
| D | hold_rising | rise_constraint | 0.07125, 0.1325, 0.255, 1 | 0.1325, 0.255, 1 | -9.44 | -4.34 | 98 | 0.173333 | 0.833333 | -235.39 | -232.08 | pass |
| D | setup_rising | fall_constraint | 0.1325, 0.255, 0.75, 1 | 0.255, 1 | -24.57 | -6.74 | 68 | 0.173333 | 0.833333 | 582.94 | 579.29 | pass |
| D | setup_rising | rise_constraint | 0.1325, 0.255, 1 | 0.255, 1 | -13.00 | +3.05 | 59 | 0.173333 | 0.833333 | 293.70 | 291.35 | pass |
| RESET_B | min_pulse_width | fall_constraint | 0.141047, 0.272093 | - | -128.78 | -6.28 | 36 | 0.0973644 | - | 334.68 | 339.53 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.75, 1, 1.25 | 0.255, 0.3775, 0.75, 1 | -29.00 | -2.07 | 175 | 0.173333 | 0.833333 | -2.67 | -1.97 | pass |
| RESET_B | removal_rising | rise_constraint | 0.255, 1 | 1 | +28.19 | +10.91 | 35 | 0.173333 | 0.833333 | 560.60 | 551.32 | pass |
| SCD | hold_rising | fall_constraint | - | - | -11.44 | -11.44 | 14 | 0.173333 | 0.833333 | -453.66 | -446.10 | pass |
| SCD | hold_rising | rise_constraint | - | - | -6.25 | -6.25 | 14 | 0.173333 | 0.833333 | -312.08 | -315.89 | pass |
| SCD | setup_rising | fall_constraint | 0.255 | - | -19.54 | -10.29 | 23 | 0.173333 | 0.833333 | 648.99 | 648.62 | pass |
| SCD | setup_rising | rise_constraint | 0.1325, 0.255 | 1 | -21.65 | -5.25 | 40 | 0.173333 | 0.833333 | 382.79 | 381.87 | pass |
| SCE | hold_rising | fall_constraint | 0.255, 0.75, 1 | 1 | -11.00 | +3.56 | 96 | 0.173333 | 0.833333 | -384.77 | -382.93 | pass |
| SCE | hold_rising | rise_constraint | 0.07125, 0.1325, 0.255, 0.75, 1 | 0.1325, 0.19375, 0.255, 1 | -17.57 | -5.22 | 250 | 0.173333 | 0.833333 | -279.00 | -274.59 | pass |
| SCE | setup_rising | fall_constraint | 0.1325, 0.255, 1, 1.25 | 0.1325, 0.255 | -21.69 | +10.60 | 140 | 0.173333 | 0.833333 | 547.82 | 537.91 | pass |
| SCE | setup_rising | rise_constraint | 0.1325, 0.255, 0.75, 1 | 0.1325, 0.255, 0.3775, 0.5625, 0.625, 0.75, 1 | -22.87 | -8.55 | 316 | 0.173333 | 0.833333 | 463.37 | 463.96 | pass |

### hd-extracted-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -280.61 | yes | -364.79 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -181.16 | yes | -235.51 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -342.55 | yes | -445.32 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -263.25 | yes | -342.22 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -264.83 | yes | -344.28 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -338.46 | yes | -440.00 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -296.88 | yes | -385.94 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -238.36 | yes | -309.86 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 197.74 | yes | 138.42 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 147.21 | yes | 103.05 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 293.65 | yes | 205.55 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 293.65 | yes | 205.55 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 177.81 | yes | 124.47 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -176.47 | yes | -229.41 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 511.31 | yes | 357.92 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 406.63 | yes | 284.64 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 216.05 | yes | 151.24 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 493.33 | yes | 345.33 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 305.45 | yes | 213.81 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 394.67 | yes | 276.27 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 368.96 | yes | 258.27 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 349.22 | yes | 244.46 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 377.94 | yes | 264.55 | no |

### hd-extracted-tt methods compared

One table a kind that takes secant steps (setup, recovery, the clock's pulse width), at its second point, found again by halving alone. The written value comes from the secant steps; the two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged. Hold, removal and the clear's pulse halve either way.

| table | related ns | constrained ns | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 147.21 | 147.15 | +0.058 | - | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -176.47 | -176.45 | -0.026 | - | 18 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 216.05 | 216.08 | -0.029 | - | 18 |

### hd-extracted-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 2.3518 | 2.3517 | 2.1663 | 2.1658 | rise -0.0084 fF |
| D | 1.5694 | 1.5694 | 1.4680 | 1.4676 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 3.6868 | 3.6859 | 3.6767 | 3.6767 | fall -0.0260 fF |
| SCD | 1.8958 | 1.8958 | 1.8045 | 1.8041 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 3.7915 | 3.7915 | 3.4816 | 3.4807 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |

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
| hold_rising | rise_constraint | 27 | +37.2% | 37.2% |
| min_pulse_width | fall_constraint | 6 | -0.3% | 0.3% |
| min_pulse_width | rise_constraint | 3 | -0.3% | 0.3% |
| recovery_rising | rise_constraint | 9 | +65.8% | 65.8% |
| removal_rising | rise_constraint | 9 | -26.0% | 26.0% |
| setup_rising | fall_constraint | 27 | -31.4% | 31.4% |
| setup_rising | rise_constraint | 27 | -33.6% | 33.6% |

At the shipped grid's points:

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.1115 | 0.2893 | -61.5% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.0821 | 0.1069 | -23.2% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1007 | -0.1970 | +48.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2422 | -0.3473 | +30.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4318 | -0.6268 | +31.1% | RESET_B=1, SCD=0, SCE=0 |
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
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1183 | 0.2448 | -51.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.2651 | 0.3938 | -32.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.4993 | 0.7076 | -29.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.0851 | 0.1972 | -56.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.2321 | 0.3462 | -33.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4648 | 0.6600 | -29.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.0804 | 0.1326 | -39.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.1796 | 0.2451 | -26.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2636 | 0.3623 | -27.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0378 | 0.0824 | -54.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.1281 | 0.1912 | -33.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.2002 | 0.2974 | -32.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.0424 | 0.0861 | -50.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.1277 | 0.1924 | -33.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.1926 | 0.2925 | -34.1% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.1902 | 0.3299 | -42.4% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.0951 | -0.2238 | +57.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | 0.0256 | -0.1272 | +120.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.3182 | 0.0717 | +343.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.1865 | -0.3277 | +43.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.0804 | -0.2348 | +65.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.1685 | -0.0505 | +433.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.2444 | -0.4046 | +39.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.1457 | -0.3166 | +54.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.0804 | -0.1420 | +156.6% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.1754 | 0.2999 | -41.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.2851 | 0.3961 | -28.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.4829 | 0.6305 | -23.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.2545 | 0.3928 | -35.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.3620 | 0.4891 | -26.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.5531 | 0.7186 | -23.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.3084 | 0.4611 | -33.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.4123 | 0.5574 | -26.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.5969 | 0.7808 | -23.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1642 | -0.2690 | +38.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2989 | -0.4059 | +26.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5014 | -0.6561 | +23.6% | D=0, RESET_B=1, SCE=1 |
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
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1169 | -0.1858 | +37.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2008 | -0.2702 | +25.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2960 | -0.3825 | +22.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2860 | 0.4402 | -35.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4210 | 0.5771 | -27.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6550 | 0.8493 | -22.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2181 | 0.3571 | -38.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3529 | 0.4939 | -28.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5887 | 0.7649 | -23.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1898 | 0.3107 | -38.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3252 | 0.4488 | -27.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5633 | 0.7198 | -21.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1710 | 0.2632 | -35.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2570 | 0.3513 | -26.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.3607 | 0.4733 | -23.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1220 | 0.2045 | -40.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2070 | 0.2913 | -28.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3061 | 0.4109 | -25.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1297 | 0.2130 | -39.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2146 | 0.2999 | -28.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3124 | 0.4170 | -25.1% | D=0, RESET_B=1, SCE=1 |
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
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1898 | -0.3021 | +37.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2099 | -0.4681 | +55.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0784 | -0.1419 | +44.7% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1519 | -0.2739 | +44.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1708 | -0.4387 | +61.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0692 | -0.1614 | +57.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1291 | -0.2897 | +55.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1479 | -0.4521 | +67.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2225 | 0.3658 | -39.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3405 | 0.4965 | -31.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5467 | 0.7663 | -28.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1516 | 0.2814 | -46.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.2700 | 0.4122 | -34.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.4780 | 0.6844 | -30.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1188 | 0.2338 | -49.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.2375 | 0.3645 | -34.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4463 | 0.6368 | -29.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2351 | 0.4085 | -42.4% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2924 | 0.5002 | -41.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4178 | 0.5539 | -24.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1657 | 0.3253 | -49.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2275 | 0.4170 | -45.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3553 | 0.4720 | -24.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1336 | 0.2790 | -52.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2332 | 0.3707 | -37.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3520 | 0.4244 | -17.1% | D=0, RESET_B=1, SCD=1 |

### hdll-plain-tt constraint tables refined

Each table refined by the delay tables' rule from its shipped grid, a pulse width below the slew where the drawable minimum takes over (inserted) and exact above it. Centre error: the larger scenario's run at a cell's centre less the bilinear value of its corners, the largest by size, on the shipped grid (a pulse width: the shipped line at the inserted slew) and on the written one. Gate: one point a table, a third into the first interval of index_1 and the last of index_2, never refined on; the bisection there against the written table, within 5% or 2 ps. The tables were read from libs/hdll/plain/constraints__tt.json, made by `python -m umber_ring.flop_constraints --library hd hdll --netlist plain extracted -j 8` at commit cb1d538 (sources' digest a2ffc1982abf1746); the gate's bisections are this build's.

| pin | timing_type | table | related ns added | constrained ns added | centre error before ps | after ps | bisections | gate related ns | gate constrained ns | bisection ps | table ps | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.0605928, 0.111186 | - | -78.46 | -2.64 | 12 | 0.0437285 | - | 112.13 | 113.78 | pass |
| CLK | min_pulse_width | rise_constraint | 0.0391596, 0.0683192 | - | -61.25 | -1.58 | 12 | 0.0294397 | - | 81.49 | 81.66 | pass |
| D | hold_rising | fall_constraint | 0.1325, 0.255, 0.75, 1 | 1 | -11.50 | -4.44 | 58 | 0.173333 | 0.833333 | -305.47 | -301.04 | pass |
| D | hold_rising | rise_constraint | 0.07125, 0.1325, 0.255, 0.75, 1 | 0.1325, 0.255, 1 | -9.06 | -2.59 | 105 | 0.173333 | 0.833333 | -144.35 | -142.38 | pass |
| D | setup_rising | fall_constraint | 0.07125, 0.1325, 0.255, 0.3775, 0.625, 0.75, 0.875, 1, 1.25 | 0.1325, 0.255, 1 | -18.69 | +4.50 | 146 | 0.173333 | 0.833333 | 385.96 | 382.86 | pass |
| D | setup_rising | rise_constraint | 0.07125, 0.1325, 0.255, 0.75, 1 | 0.1325, 0.255, 1 | +7.47 | +2.87 | 111 | 0.173333 | 0.833333 | 180.38 | 178.83 | pass |
| RESET_B | min_pulse_width | fall_constraint | 0.236443 | - | -95.51 | -5.30 | 30 | 0.0854809 | - | 219.41 | 225.33 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.75, 1, 1.25 | 0.1325, 0.255, 1 | -22.92 | -1.71 | 149 | 0.173333 | 0.833333 | 60.74 | 61.45 | pass |
| RESET_B | removal_rising | rise_constraint | 0.255, 1 | 1 | +20.06 | +8.30 | 35 | 0.173333 | 0.833333 | 396.28 | 389.40 | pass |
| SCD | hold_rising | fall_constraint | 0.255 | 1 | -10.37 | -2.83 | 28 | 0.173333 | 0.833333 | -371.29 | -368.07 | pass |
| SCD | hold_rising | rise_constraint | - | - | -5.50 | -5.50 | 14 | 0.173333 | 0.833333 | -225.21 | -225.09 | pass |
| SCD | setup_rising | fall_constraint | 0.1325, 0.255 | - | -14.63 | +8.04 | 30 | 0.173333 | 0.833333 | 466.15 | 458.87 | pass |
| SCD | setup_rising | rise_constraint | 0.1325, 0.255 | 0.255, 1 | -12.96 | -2.50 | 54 | 0.173333 | 0.833333 | 262.45 | 261.62 | pass |
| SCE | hold_rising | fall_constraint | 0.07125, 0.1325, 0.255, 1 | 0.1325, 0.255, 0.75, 1 | -11.88 | -3.18 | 216 | 0.173333 | 0.833333 | -263.63 | -263.57 | pass |
| SCE | hold_rising | rise_constraint | 0.07125, 0.1325, 0.255, 0.75, 0.875, 1 | 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 1 | -17.70 | -4.02 | 366 | 0.173333 | 0.833333 | -184.91 | -182.83 | pass |
| SCE | setup_rising | fall_constraint | 0.1325, 0.255, 0.75, 1 | 0.255 | -17.98 | +8.81 | 106 | 0.173333 | 0.833333 | 377.90 | 369.99 | pass |
| SCE | setup_rising | rise_constraint | 0.1325, 0.255, 1 | 0.1325, 0.255, 0.3775, 1 | -7.52 | -4.44 | 202 | 0.173333 | 0.833333 | 301.16 | 301.37 | pass |

### hdll-plain-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -202.30 | yes | -262.99 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -107.28 | yes | -139.46 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -278.36 | yes | -361.87 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -184.64 | yes | -240.04 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -205.42 | yes | -267.04 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -199.67 | yes | -259.57 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -196.44 | yes | -255.37 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -151.94 | yes | -197.52 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 111.47 | yes | 78.03 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 82.12 | yes | 57.49 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 190.16 | yes | 133.11 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 190.09 | yes | 133.06 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 119.17 | yes | 83.42 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -80.39 | yes | -104.51 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 361.98 | yes | 253.39 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 265.11 | yes | 185.58 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 128.10 | yes | 89.67 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 352.93 | yes | 247.05 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 207.04 | yes | 144.93 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 270.03 | yes | 189.02 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 215.99 | yes | 151.19 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 227.53 | yes | 159.27 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 222.52 | yes | 155.76 | no |

### hdll-plain-tt methods compared

One table a kind that takes secant steps (setup, recovery, the clock's pulse width), at its second point, found again by halving alone. The written value comes from the secant steps; the two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged. Hold, removal and the clear's pulse halve either way.

| table | related ns | constrained ns | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 82.12 | 82.15 | -0.027 | - | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -80.39 | -80.39 | +0.001 | - | 17 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 128.10 | 128.07 | +0.030 | - | 17 |

### hdll-plain-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 2.0726 | 2.0718 | 1.8851 | 1.8850 | rise -0.0097 fF |
| D | 1.1190 | 1.1189 | 0.9903 | 0.9903 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 2.0099 | 2.0099 | 1.9967 | 1.9968 | fall -0.0394 fF |
| SCD | 1.2804 | 1.2805 | 1.1851 | 1.1851 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 2.4799 | 2.4800 | 2.2631 | 2.2631 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |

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

At the shipped grid's points:

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.01 | - | 0.2246 | 0.2893 | -22.4% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.01 | - | 0.1627 | 0.1069 | +52.1% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | RESET_B=1, SCD=0, SCE=0 |
| CLK | min_pulse_width | rise_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1581 | -0.1970 | +19.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3089 | -0.3473 | +11.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5680 | -0.6268 | +9.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1244 | -0.1395 | +10.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2761 | -0.2910 | +5.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5674 | -0.5864 | +3.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0957 | -0.1016 | +5.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2481 | -0.2531 | +2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5532 | -0.5522 | -0.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0931 | -0.0896 | -3.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2047 | -0.1996 | -2.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3016 | -0.2960 | -1.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0601 | -0.0564 | -6.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1673 | -0.1640 | -2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2621 | -0.2592 | -1.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0725 | -0.0650 | -11.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1784 | -0.1701 | -4.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2700 | -0.2653 | -1.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3650 | 0.3279 | +11.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5161 | 0.4770 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.8427 | 0.7907 | +6.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2808 | 0.2448 | +14.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4319 | 0.3938 | +9.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7596 | 0.7076 | +7.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2355 | 0.1972 | +19.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3870 | 0.3462 | +11.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7136 | 0.6600 | +8.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1692 | 0.1326 | +27.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2846 | 0.2451 | +16.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4052 | 0.3623 | +11.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0952 | 0.0824 | +15.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2069 | 0.1912 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3203 | 0.2974 | +7.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1024 | 0.0861 | +19.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2107 | 0.1924 | +9.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3133 | 0.2925 | +7.1% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 0.01 | - | 0.3293 | 0.3299 | -0.2% | D=0, SCD=1, SCE=1 |
| RESET_B | min_pulse_width | fall_constraint | 0.5 | - | 0.6251 | 0.6270 | -0.3% | D=1, SCD=0, SCE=0 |
| RESET_B | min_pulse_width | fall_constraint | 1.5 | - | 1.8751 | 1.8770 | -0.1% | D=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.2004 | -0.2238 | +10.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -0.1007 | -0.1272 | +20.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.1479 | 0.0717 | +106.2% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.3084 | -0.3277 | +5.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.2165 | -0.2348 | +7.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.0015 | -0.0505 | +103.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.3852 | -0.4046 | +4.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.2978 | -0.3166 | +6.0% | D=0, SCD=1, SCE=1 |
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
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.2198 | -0.2690 | +18.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3624 | -0.4059 | +10.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.6138 | -0.6561 | +6.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.2086 | -0.2273 | +8.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3510 | -0.3654 | +3.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.6163 | -0.6230 | +1.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.2035 | -0.1993 | -2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3455 | -0.3374 | -2.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6215 | -0.6010 | -3.4% | D=0, RESET_B=1, SCE=1 |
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
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.9162 | 0.8493 | +7.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.4067 | 0.3571 | +13.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.5503 | 0.4939 | +11.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.8359 | 0.7649 | +9.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.3680 | 0.3107 | +18.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.5116 | 0.4488 | +14.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7981 | 0.7198 | +10.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.3059 | 0.2632 | +16.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.3904 | 0.3513 | +11.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.5071 | 0.4733 | +7.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2235 | 0.2045 | +9.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3066 | 0.2913 | +5.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.4213 | 0.4109 | +2.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2287 | 0.2130 | +7.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3119 | 0.2999 | +4.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4217 | 0.4170 | +1.1% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1791 | -0.2360 | +24.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3084 | -0.3656 | +15.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5363 | -0.6134 | +12.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1435 | -0.1761 | +18.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2730 | -0.3068 | +11.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5225 | -0.5668 | +7.8% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1161 | -0.1382 | +16.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2445 | -0.2678 | +8.7% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5025 | -0.5302 | +5.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1635 | -0.1689 | +3.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2735 | -0.3021 | +9.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3384 | -0.4681 | +27.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1384 | -0.1419 | +2.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2628 | -0.2739 | +4.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3186 | -0.4387 | +27.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1592 | -0.1614 | +1.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2533 | -0.2897 | +12.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2971 | -0.4521 | +34.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3885 | 0.3658 | +6.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5186 | 0.4965 | +4.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7913 | 0.7663 | +3.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.3042 | 0.2814 | +8.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4342 | 0.4122 | +5.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7081 | 0.6844 | +3.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2582 | 0.2338 | +10.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3882 | 0.3645 | +6.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6629 | 0.6368 | +4.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.4612 | 0.4085 | +12.9% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.5429 | 0.5002 | +8.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.6088 | 0.5539 | +9.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.3783 | 0.3253 | +16.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.4600 | 0.4170 | +10.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.5210 | 0.4720 | +10.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.3347 | 0.2790 | +20.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.4160 | 0.3707 | +12.2% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.5127 | 0.4244 | +20.8% | D=0, RESET_B=1, SCD=1 |

### hdll-extracted-tt constraint tables refined

Each table refined by the delay tables' rule from its shipped grid, a pulse width below the slew where the drawable minimum takes over (inserted) and exact above it. Centre error: the larger scenario's run at a cell's centre less the bilinear value of its corners, the largest by size, on the shipped grid (a pulse width: the shipped line at the inserted slew) and on the written one. Gate: one point a table, a third into the first interval of index_1 and the last of index_2, never refined on; the bisection there against the written table, within 5% or 2 ps. The tables were read from libs/hdll/extracted/constraints__tt.json, made by `python -m umber_ring.flop_constraints --library hd hdll --netlist plain extracted -j 8` at commit cb1d538 (sources' digest a2ffc1982abf1746); the gate's bisections are this build's.

| pin | timing_type | table | related ns added | constrained ns added | centre error before ps | after ps | bisections | gate related ns | gate constrained ns | bisection ps | table ps | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.0701818, 0.130363, 0.250727 | - | -107.85 | -3.80 | 16 | 0.0902423 | - | 232.42 | 234.15 | pass |
| CLK | min_pulse_width | rise_constraint | 0.135811 | - | -111.54 | -3.16 | 9 | 0.0519369 | - | 162.62 | 165.07 | pass |
| D | hold_rising | fall_constraint | 0.07125, 0.1325, 0.255, 0.75, 1, 1.25 | 0.07125, 0.1325, 0.255, 1 | -11.31 | -5.22 | 132 | 0.173333 | 0.833333 | -396.31 | -391.73 | pass |
| D | hold_rising | rise_constraint | 0.1325, 0.255, 1 | 0.255, 1 | -5.19 | -3.23 | 67 | 0.173333 | 0.833333 | -222.99 | -220.30 | pass |
| D | setup_rising | fall_constraint | 0.1325, 0.255, 1 | 0.255 | -20.94 | -5.55 | 46 | 0.173333 | 0.833333 | 583.97 | 582.05 | pass |
| D | setup_rising | rise_constraint | 0.1325, 0.255, 1 | 0.255, 1 | -14.79 | +3.03 | 66 | 0.173333 | 0.833333 | 290.79 | 288.86 | pass |
| RESET_B | min_pulse_width | fall_constraint | 0.212525, 0.415049 | - | -54.90 | -8.15 | 36 | 0.145016 | - | 377.48 | 383.69 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.1325, 0.19375, 0.255, 0.31625, 0.3775, 0.75, 1 | 0.75, 1 | -19.21 | -2.56 | 111 | 0.173333 | 0.833333 | -77.13 | -76.56 | pass |
| RESET_B | removal_rising | rise_constraint | 0.255 | 0.255 | +20.06 | +16.00 | 34 | 0.173333 | 0.833333 | 521.91 | 511.47 | pass |
| SCD | hold_rising | fall_constraint | - | - | +6.19 | +6.19 | 14 | 0.173333 | 0.833333 | -443.19 | -443.95 | pass |
| SCD | hold_rising | rise_constraint | - | - | +5.06 | +5.06 | 14 | 0.173333 | 0.833333 | -299.15 | -303.88 | pass |
| SCD | setup_rising | fall_constraint | 0.255 | - | -15.92 | -6.22 | 23 | 0.173333 | 0.833333 | 682.53 | 687.92 | pass |
| SCD | setup_rising | rise_constraint | 0.255 | - | -16.24 | +5.19 | 25 | 0.173333 | 0.833333 | 389.80 | 387.99 | pass |
| SCE | hold_rising | fall_constraint | 0.1325, 0.255, 1 | - | +6.81 | -9.00 | 76 | 0.173333 | 0.833333 | -376.84 | -368.86 | pass |
| SCE | hold_rising | rise_constraint | 0.1325, 0.255, 1 | 0.255, 0.3775, 1 | -9.56 | -6.97 | 148 | 0.173333 | 0.833333 | -297.01 | -292.07 | pass |
| SCE | setup_rising | fall_constraint | 0.255, 1 | - | -16.58 | -7.88 | 62 | 0.173333 | 0.833333 | 567.48 | 571.08 | pass |
| SCE | setup_rising | rise_constraint | 0.255, 1 | 0.255, 1, 1.25 | -22.26 | -7.77 | 136 | 0.173333 | 0.833333 | 518.70 | 521.66 | pass |

### hdll-extracted-tt second runs

Each table again at one point, by its own deck: the cell must pass at the written value and fail 30% short of it (mirrored for a negative value).

| table | related ns | constrained ns | written ps | passes | 30% short ps | passes |
|---|---|---|---|---|---|---|
| hold.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -276.06 | yes | -358.88 | no |
| hold.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | -167.33 | yes | -217.53 | no |
| hold.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -351.03 | yes | -456.34 | no |
| hold.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | -251.98 | yes | -327.58 | no |
| hold.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -273.03 | yes | -354.94 | no |
| hold.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -338.34 | yes | -439.85 | no |
| hold.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | -269.43 | yes | -350.26 | no |
| hold.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | -262.76 | yes | -341.58 | no |
| pulse.CLK.fall.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 224.60 | yes | 157.22 | no |
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 162.68 | yes | 113.87 | no |
| pulse.RESET_B.fall.CLK-1_D-0_SCD-1_SCE-1 | 0.01 | - | 329.26 | yes | 230.48 | no |
| pulse.RESET_B.fall.CLK-1_D-1_SCD-1_SCE-1 | 0.01 | - | 329.26 | yes | 230.48 | no |
| pulse.RESET_B.fall.D-1_SCD-0_SCE-0 | 0.01 | - | 196.39 | yes | 137.48 | no |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -216.53 | yes | -281.49 | no |
| removal.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | 485.63 | yes | 339.94 | no |
| setup.D.fall.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 431.89 | yes | 302.32 | no |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 206.92 | yes | 144.85 | no |
| setup.SCD.fall.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 550.28 | yes | 385.19 | no |
| setup.SCD.rise.D-0_RESET_B-1_SCE-1 | 0.5 | 0.5 | 306.63 | yes | 214.64 | no |
| setup.SCE.fall.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 434.20 | yes | 303.94 | no |
| setup.SCE.fall.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 375.13 | yes | 262.59 | no |
| setup.SCE.rise.D-0_RESET_B-1_SCD-1 | 0.5 | 0.5 | 330.30 | yes | 231.21 | no |
| setup.SCE.rise.D-1_RESET_B-1_SCD-0 | 0.5 | 0.5 | 459.99 | yes | 321.99 | no |

### hdll-extracted-tt methods compared

One table a kind that takes secant steps (setup, recovery, the clock's pulse width), at its second point, found again by halving alone. The written value comes from the secant steps; the two must agree within 0.5 ps. Steps are those the bracket took after its ends were judged. Hold, removal and the clear's pulse halve either way.

| table | related ns | constrained ns | written ps | halving ps | difference ps | steps | halving steps |
|---|---|---|---|---|---|---|---|
| pulse.CLK.rise.RESET_B-1_SCD-0_SCE-0 | 0.01 | - | 162.68 | 162.72 | -0.045 | - | 16 |
| recovery.RESET_B.rise.D-0_SCD-1_SCE-1 | 0.5 | 0.5 | -216.53 | -216.53 | -0.006 | - | 17 |
| setup.D.rise.RESET_B-1_SCD-0_SCE-0 | 0.5 | 0.5 | 206.92 | 206.96 | -0.032 | - | 17 |

### hdll-extracted-tt input capacitance

Charge over swing at a 0.0531329 ns edge (the kit's index_1 value nearest 50 ps), Q held. The Miller part is the charge with Q switching on that edge less the charge with Q held.

| pin | rise fF | direct fF | fall fF | direct fF | Miller part |
|---|---|---|---|---|---|
| CLK | 2.4540 | 2.4528 | 2.2617 | 2.2617 | rise -0.0053 fF |
| D | 1.6822 | 1.6822 | 1.5783 | 1.5783 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| RESET_B | 3.8570 | 3.8571 | 3.8373 | 3.8373 | fall -0.0718 fF |
| SCD | 1.8559 | 1.8559 | 1.7548 | 1.7548 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
| SCE | 3.8510 | 3.8508 | 3.5320 | 3.5320 | not applicable: no output can switch on this pin's edge: Q moves only on the clock's rising edge or on clear |
