# Flip-flop arcs and constraints against the kit's tables

Made by `python -m umber_ring.flop_deck --library L --netlist N` and `python -m umber_ring.flop_deck report`:

- hd-extracted-tt: `python -m umber_ring.flop_deck --library hd --netlist extracted -j 3` at commit 89e7471
- hd-plain-tt: `python -m umber_ring.flop_deck --library hd --netlist plain -j 3` at commit 89e7471
- hdll-extracted-tt: `python -m umber_ring.flop_deck --library hdll --netlist extracted -j 3` at commit 89e7471
- hdll-plain-tt: `python -m umber_ring.flop_deck --library hdll --netlist plain -j 3` at commit 89e7471

Each constraint is the least separation (input threshold to input threshold) at which the cell still passes: Q takes its new value with its clock-to-Q at most 10% longer than at the reference separation and is then within 10% of its rail (setup, recovery), or Q keeps the captured value or its level with no excursion past 10% of the swing (hold, removal). The reference separation starts at both full ramps plus twice the slowest clock-to-Q of the shipped rising_edge tables and doubles until the clock-to-Q moves by less than 0.1%; removal, with no clock-to-Q, keeps the start. Bisection runs in the deck's control loop, at most 40 halvings to 0.1 ps, at a 5 ps step, the far end passing and the near end failing. The inputs take the kit's own driver (hd's normalized_driver_waveform, hdll's straight ramp), and Q the lightest load of the shipped rising_edge table. Where a pin has two sensitising states that move Q opposite ways (SCE with D = 0, SCD = 1 and with D = 1, SCD = 0), the larger value is compared. These tables are not written to any library yet, and the kit's test_cell group will not be. Error = (own − kit) / |kit|.

## hd-extracted-tt

The clear arc takes the clock low at 35 of 49 points and high at the others (the larger delay at each point).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | +0.4% | 1.1% |
| clear | RESET_B | fall_transition | 49 | +3.0% | 8.0% |
| rising_edge | CLK | cell_fall | 49 | +4.0% | 4.9% |
| rising_edge | CLK | cell_rise | 49 | +8.8% | 8.8% |
| rising_edge | CLK | fall_transition | 49 | -2.0% | 6.6% |
| rising_edge | CLK | rise_transition | 49 | +26.2% | 26.2% |

Kit median of the delays and transitions: 7.45% over 294 entries.

### hd-extracted-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +13.7% | 13.7% |
| hold_rising | rise_constraint | 27 | -0.4% | 4.6% |
| recovery_rising | rise_constraint | 9 | +14.1% | 14.1% |
| removal_rising | rise_constraint | 9 | -2.5% | 2.5% |
| setup_rising | fall_constraint | 27 | +2.1% | 3.2% |
| setup_rising | rise_constraint | 27 | +8.3% | 8.3% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1331 | -0.1799 | +26.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3214 | -0.3770 | +14.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5776 | -0.6802 | +15.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0844 | -0.1109 | +23.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2812 | -0.3105 | +9.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5894 | -0.6381 | +7.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0585 | -0.0739 | +20.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2574 | -0.2759 | +6.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5799 | -0.6096 | +4.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0884 | -0.0847 | -4.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2183 | -0.2159 | -1.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3077 | -0.3091 | +0.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0558 | -0.0487 | -14.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1812 | -0.1750 | -3.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2745 | -0.2731 | -0.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0826 | -0.0629 | -31.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2063 | -0.1868 | -10.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2980 | -0.2849 | -4.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3009 | 0.2999 | +0.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4989 | 0.4982 | +0.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.8534 | 0.8502 | +0.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2086 | 0.2040 | +2.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4069 | 0.4036 | +0.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7637 | 0.7568 | +0.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1721 | 0.1572 | +9.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3711 | 0.3580 | +3.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7261 | 0.7100 | +2.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1509 | 0.1216 | +24.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2912 | 0.2614 | +11.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4142 | 0.3826 | +8.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0847 | 0.0710 | +19.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2162 | 0.2022 | +6.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3275 | 0.3112 | +5.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1077 | 0.0803 | +34.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2352 | 0.2055 | +14.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3379 | 0.3084 | +9.6% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.1779 | -0.2043 | +12.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -0.0371 | -0.0743 | +50.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.3039 | 0.2044 | +48.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.3011 | -0.3270 | +7.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.1764 | -0.2055 | +14.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.1143 | 0.0464 | +146.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.3719 | -0.4079 | +8.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.2554 | -0.2926 | +12.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.0122 | -0.0578 | +121.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.2572 | 0.2779 | -7.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.4047 | 0.4152 | -2.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.6848 | 0.6846 | +0.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.3663 | 0.3871 | -5.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.5114 | 0.5232 | -2.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.7839 | 0.7853 | -0.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.4314 | 0.4632 | -6.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.5712 | 0.5944 | -3.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.8355 | 0.8492 | -1.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1877 | -0.2458 | +23.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3624 | -0.4197 | +13.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.6263 | -0.6960 | +10.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1662 | -0.1952 | +14.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3438 | -0.3691 | +6.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.6397 | -0.6625 | +3.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1592 | -0.1667 | +4.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3356 | -0.3418 | +1.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6464 | -0.6438 | -0.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1869 | -0.1811 | -3.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2879 | -0.2867 | -0.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3978 | -0.4055 | +1.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1625 | -0.1561 | -4.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2639 | -0.2629 | -0.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3767 | -0.3854 | +2.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1960 | -0.1801 | -8.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2991 | -0.2881 | -3.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.4140 | -0.4130 | -0.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.4044 | 0.3963 | +2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5824 | 0.5702 | +2.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.9087 | 0.8856 | +2.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.3155 | 0.3017 | +4.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4937 | 0.4756 | +3.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.8232 | 0.7910 | +4.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2841 | 0.2561 | +10.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.4626 | 0.4313 | +7.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7943 | 0.7478 | +6.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2773 | 0.2461 | +12.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.3843 | 0.3578 | +7.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.5113 | 0.4950 | +3.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2019 | 0.1894 | +6.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3056 | 0.2999 | +1.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.4280 | 0.4333 | -1.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2284 | 0.2024 | +12.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3325 | 0.3129 | +6.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4521 | 0.4451 | +1.6% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1534 | -0.2153 | +28.8% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3108 | -0.3843 | +19.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5459 | -0.6619 | +17.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1027 | -0.1463 | +29.8% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2659 | -0.3154 | +15.7% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5374 | -0.6112 | +12.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0782 | -0.1093 | +28.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2415 | -0.2784 | +13.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5224 | -0.5803 | +10.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1546 | -0.2336 | +33.8% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2681 | -0.3465 | +22.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3081 | -0.4079 | +24.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1317 | -0.1732 | +23.9% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2384 | -0.2812 | +15.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2709 | -0.3414 | +20.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1240 | -0.1410 | +12.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2202 | -0.2491 | +11.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2507 | -0.3081 | +18.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3223 | 0.3353 | -3.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4874 | 0.5043 | -3.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7892 | 0.8136 | -3.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2294 | 0.2394 | -4.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3949 | 0.4085 | -3.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.6995 | 0.7214 | -3.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1976 | 0.1914 | +3.2% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3913 | 0.3617 | +8.2% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6636 | 0.6758 | -1.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.3821 | 0.3707 | +3.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.4698 | 0.4750 | -1.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.6355 | 0.5291 | +20.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2912 | 0.2761 | +5.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3783 | 0.3804 | -0.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.5468 | 0.4345 | +25.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2559 | 0.2305 | +11.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3749 | 0.3348 | +12.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.5607 | 0.3890 | +44.2% | D=0, RESET_B=1, SCD=1 |

## hd-plain-tt

The clear arc takes the clock low at 33 of 49 points and high at the others (the larger delay at each point).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | -19.2% | 19.2% |
| clear | RESET_B | fall_transition | 49 | -17.9% | 17.9% |
| rising_edge | CLK | cell_fall | 49 | -36.0% | 36.0% |
| rising_edge | CLK | cell_rise | 49 | -27.5% | 27.5% |
| rising_edge | CLK | fall_transition | 49 | -20.1% | 20.1% |
| rising_edge | CLK | rise_transition | 49 | +14.2% | 24.7% |

Kit median of the delays and transitions: 23.96% over 294 entries.

### hd-plain-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +22.5% | 22.5% |
| hold_rising | rise_constraint | 27 | +35.0% | 37.0% |
| recovery_rising | rise_constraint | 9 | +82.5% | 82.5% |
| removal_rising | rise_constraint | 9 | -25.2% | 25.2% |
| setup_rising | fall_constraint | 27 | -23.9% | 23.9% |
| setup_rising | rise_constraint | 27 | -31.0% | 31.0% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0927 | -0.1799 | +48.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2691 | -0.3770 | +28.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4858 | -0.6802 | +28.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0572 | -0.1109 | +48.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2427 | -0.3105 | +21.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4929 | -0.6381 | +22.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0684 | -0.0739 | +7.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2555 | -0.2759 | +7.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5110 | -0.6096 | +16.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0421 | -0.0847 | +50.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1310 | -0.2159 | +39.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1548 | -0.3091 | +49.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0373 | -0.0487 | +23.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1196 | -0.1750 | +31.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1493 | -0.2731 | +45.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0936 | -0.0629 | -48.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1730 | -0.1868 | +7.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2017 | -0.2849 | +29.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1667 | 0.2999 | -44.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3572 | 0.4982 | -28.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6225 | 0.8502 | -26.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1126 | 0.2040 | -44.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3042 | 0.4036 | -24.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5742 | 0.7568 | -24.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1258 | 0.1572 | -20.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3168 | 0.3580 | -11.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5878 | 0.7100 | -17.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.0723 | 0.1216 | -40.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.1762 | 0.2614 | -32.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2314 | 0.3826 | -39.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0487 | 0.0710 | -31.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.1381 | 0.2022 | -31.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1803 | 0.3112 | -42.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.0994 | 0.0803 | +23.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.1827 | 0.2055 | -11.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.2188 | 0.3084 | -29.0% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.0879 | -0.2043 | +57.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | 0.0697 | -0.0743 | +193.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.4384 | 0.2044 | +114.4% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.1710 | -0.3270 | +47.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.0360 | -0.2055 | +82.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.2747 | 0.0464 | +492.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.1840 | -0.4079 | +54.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.0558 | -0.2926 | +80.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.2406 | -0.0578 | +516.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.1676 | 0.2779 | -39.7% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.3245 | 0.4152 | -21.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.5809 | 0.6846 | -15.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.2388 | 0.3871 | -38.3% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.3913 | 0.5232 | -25.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.6377 | 0.7853 | -18.8% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.2550 | 0.4632 | -44.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.4011 | 0.5944 | -32.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.6399 | 0.8492 | -24.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1534 | -0.2458 | +37.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3255 | -0.4197 | +22.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5704 | -0.6960 | +18.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1435 | -0.1952 | +26.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3213 | -0.3691 | +12.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5954 | -0.6625 | +10.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1655 | -0.1667 | +0.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3450 | -0.3418 | -0.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6288 | -0.6438 | +2.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1069 | -0.1811 | +41.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1961 | -0.2867 | +31.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2635 | -0.4055 | +35.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1103 | -0.1561 | +29.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2014 | -0.2629 | +23.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2759 | -0.3854 | +28.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1717 | -0.1801 | +4.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2641 | -0.2881 | +8.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.3400 | -0.4130 | +17.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2563 | 0.3963 | -35.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4341 | 0.5702 | -23.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7150 | 0.8856 | -19.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2088 | 0.3017 | -30.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3872 | 0.4756 | -18.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.6746 | 0.7910 | -14.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2267 | 0.2561 | -11.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.4062 | 0.4313 | -5.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6978 | 0.7478 | -6.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1544 | 0.2461 | -37.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2501 | 0.3578 | -30.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.3367 | 0.4950 | -32.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1259 | 0.1894 | -33.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2191 | 0.2999 | -26.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.2990 | 0.4333 | -31.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1804 | 0.2024 | -10.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2740 | 0.3129 | -12.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3527 | 0.4451 | -20.8% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0829 | -0.2153 | +61.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2379 | -0.3843 | +38.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4140 | -0.6619 | +37.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0780 | -0.1463 | +46.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2328 | -0.3154 | +26.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4093 | -0.6112 | +33.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1011 | -0.1093 | +7.5% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2562 | -0.2784 | +8.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.4652 | -0.5803 | +19.8% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0862 | -0.2336 | +63.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1714 | -0.3465 | +50.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1582 | -0.4079 | +61.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0898 | -0.1732 | +48.2% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1420 | -0.2812 | +49.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1281 | -0.3414 | +62.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1070 | -0.1410 | +24.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1569 | -0.2491 | +37.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1432 | -0.3081 | +53.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1986 | 0.3353 | -40.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3549 | 0.5043 | -29.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5985 | 0.8136 | -26.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1443 | 0.2394 | -39.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3024 | 0.4085 | -26.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5508 | 0.7214 | -23.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1586 | 0.1914 | -17.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3165 | 0.3617 | -12.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5662 | 0.6758 | -16.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2111 | 0.3707 | -43.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2873 | 0.4750 | -39.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4107 | 0.5291 | -22.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1598 | 0.2761 | -42.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2505 | 0.3804 | -34.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3609 | 0.4345 | -16.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1738 | 0.2305 | -24.6% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3023 | 0.3348 | -9.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4033 | 0.3890 | +3.7% | D=0, RESET_B=1, SCD=1 |

## hdll-extracted-tt

The clear arc takes the clock low at 41 of 49 points and high at the others (the larger delay at each point).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | +1.3% | 1.5% |
| clear | RESET_B | fall_transition | 49 | +3.8% | 4.7% |
| rising_edge | CLK | cell_fall | 49 | +6.8% | 6.8% |
| rising_edge | CLK | cell_rise | 49 | +10.4% | 10.4% |
| rising_edge | CLK | fall_transition | 49 | -0.7% | 4.4% |
| rising_edge | CLK | rise_transition | 49 | +21.3% | 21.3% |

Kit median of the delays and transitions: 6.59% over 294 entries.

### hdll-extracted-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +7.9% | 7.9% |
| hold_rising | rise_constraint | 27 | -0.9% | 2.4% |
| recovery_rising | rise_constraint | 9 | +10.5% | 10.5% |
| removal_rising | rise_constraint | 9 | -0.9% | 1.1% |
| setup_rising | fall_constraint | 27 | +9.3% | 9.3% |
| setup_rising | rise_constraint | 27 | +10.4% | 10.4% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1582 | -0.1970 | +19.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3088 | -0.3473 | +11.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5702 | -0.6268 | +9.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1243 | -0.1395 | +10.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2764 | -0.2910 | +5.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5698 | -0.5864 | +2.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0958 | -0.1016 | +5.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2485 | -0.2531 | +1.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5550 | -0.5522 | -0.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0953 | -0.0896 | -6.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2054 | -0.1996 | -2.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3018 | -0.2960 | -2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0601 | -0.0564 | -6.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1674 | -0.1640 | -2.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2621 | -0.2592 | -1.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0725 | -0.0650 | -11.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1784 | -0.1701 | -4.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2700 | -0.2653 | -1.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3652 | 0.3279 | +11.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5166 | 0.4770 | +8.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.8433 | 0.7907 | +6.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2810 | 0.2448 | +14.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4323 | 0.3938 | +9.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7600 | 0.7076 | +7.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2358 | 0.1972 | +19.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3875 | 0.3462 | +11.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7140 | 0.6600 | +8.2% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1682 | 0.1326 | +26.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2851 | 0.2451 | +16.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4055 | 0.3623 | +11.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0953 | 0.0824 | +15.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2072 | 0.1912 | +8.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3205 | 0.2974 | +7.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1024 | 0.0861 | +18.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2108 | 0.1924 | +9.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3134 | 0.2925 | +7.1% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.2004 | -0.2238 | +10.5% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -0.1006 | -0.1272 | +21.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.1483 | 0.0717 | +106.7% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.3084 | -0.3277 | +5.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.2166 | -0.2348 | +7.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.0015 | -0.0505 | +103.0% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.3852 | -0.4046 | +4.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.2978 | -0.3166 | +5.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | -0.0964 | -0.1420 | +32.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.2874 | 0.2999 | -4.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.3902 | 0.3961 | -1.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.6352 | 0.6305 | +0.7% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.3833 | 0.3928 | -2.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.4856 | 0.4891 | -0.7% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.7264 | 0.7186 | +1.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.4516 | 0.4611 | -2.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.5525 | 0.5574 | -0.9% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.7869 | 0.7808 | +0.8% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.2210 | -0.2690 | +17.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3638 | -0.4059 | +10.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.6170 | -0.6561 | +6.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.2094 | -0.2273 | +7.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.3523 | -0.3654 | +3.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.6191 | -0.6230 | +0.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.2042 | -0.1993 | -2.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.3466 | -0.3374 | -2.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.6235 | -0.6010 | -3.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.2006 | -0.1921 | -4.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2829 | -0.2765 | -2.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3853 | -0.3839 | -0.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1710 | -0.1663 | -2.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2529 | -0.2519 | -0.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3567 | -0.3618 | +1.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1902 | -0.1858 | -2.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2727 | -0.2702 | -0.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.3782 | -0.3825 | +1.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.4881 | 0.4402 | +10.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.6320 | 0.5771 | +9.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.9169 | 0.8493 | +8.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.4067 | 0.3571 | +13.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.5506 | 0.4939 | +11.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.8363 | 0.7649 | +9.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.3681 | 0.3107 | +18.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.5120 | 0.4488 | +14.1% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.7985 | 0.7198 | +10.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.3043 | 0.2632 | +15.6% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.3911 | 0.3513 | +11.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.5074 | 0.4733 | +7.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.2239 | 0.2045 | +9.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.3071 | 0.2913 | +5.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.4214 | 0.4109 | +2.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.2286 | 0.2130 | +7.3% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.3119 | 0.2999 | +4.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.4218 | 0.4170 | +1.1% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1802 | -0.2360 | +23.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3093 | -0.3656 | +15.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5396 | -0.6134 | +12.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1443 | -0.1761 | +18.0% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2741 | -0.3068 | +10.7% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5252 | -0.5668 | +7.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1167 | -0.1382 | +15.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2453 | -0.2678 | +8.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.5044 | -0.5302 | +4.9% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1671 | -0.1689 | +1.1% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2734 | -0.3021 | +9.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.3385 | -0.4681 | +27.7% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1385 | -0.1419 | +2.4% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.2629 | -0.2739 | +4.0% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.3188 | -0.4387 | +27.3% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1593 | -0.1614 | +1.3% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2534 | -0.2897 | +12.5% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2972 | -0.4521 | +34.3% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.3889 | 0.3658 | +6.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.5191 | 0.4965 | +4.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.7919 | 0.7663 | +3.3% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.3042 | 0.2814 | +8.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.4345 | 0.4122 | +5.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.7084 | 0.6844 | +3.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.2583 | 0.2338 | +10.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3886 | 0.3645 | +6.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.6633 | 0.6368 | +4.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.4616 | 0.4085 | +13.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.5436 | 0.5002 | +8.7% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.6091 | 0.5539 | +10.0% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.3785 | 0.3253 | +16.4% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.4604 | 0.4170 | +10.4% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.5211 | 0.4720 | +10.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.3350 | 0.2790 | +20.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.4164 | 0.3707 | +12.4% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.5128 | 0.4244 | +20.8% | D=0, RESET_B=1, SCD=1 |

## hdll-plain-tt

The clear arc takes the clock low at 34 of 49 points and high at the others (the larger delay at each point).

| timing_type | related_pin | table | points | median error | median absolute error |
|---|---|---|---|---|---|
| clear | RESET_B | cell_fall | 49 | -21.0% | 21.0% |
| clear | RESET_B | fall_transition | 49 | -16.8% | 16.8% |
| rising_edge | CLK | cell_fall | 49 | -34.5% | 34.5% |
| rising_edge | CLK | cell_rise | 49 | -29.6% | 29.6% |
| rising_edge | CLK | fall_transition | 49 | -20.9% | 20.9% |
| rising_edge | CLK | rise_transition | 49 | -5.3% | 7.7% |

Kit median of the delays and transitions: 23.06% over 294 entries.

### hdll-plain-tt constraints

| timing_type | table | points | median error | median absolute error |
|---|---|---|---|---|
| hold_rising | fall_constraint | 27 | +32.4% | 32.4% |
| hold_rising | rise_constraint | 27 | +37.0% | 37.0% |
| recovery_rising | rise_constraint | 9 | +65.8% | 65.8% |
| removal_rising | rise_constraint | 9 | -26.0% | 26.0% |
| setup_rising | fall_constraint | 27 | -31.4% | 31.4% |
| setup_rising | rise_constraint | 27 | -33.6% | 33.6% |

| pin | timing_type | table | related ns | constrained ns | own ns | kit ns | error | state |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1014 | -0.1970 | +48.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2432 | -0.3473 | +30.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -0.4337 | -0.6268 | +30.8% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0573 | -0.1395 | +58.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2032 | -0.2910 | +30.2% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4181 | -0.5864 | +28.7% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0321 | -0.1016 | +68.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -0.1788 | -0.2531 | +29.4% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3973 | -0.5522 | +28.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0463 | -0.0896 | +48.3% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1359 | -0.1996 | +31.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1924 | -0.2960 | +35.0% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0229 | -0.0564 | +59.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1075 | -0.1640 | +34.5% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1669 | -0.2592 | +35.6% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0332 | -0.0650 | +48.9% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1155 | -0.1701 | +32.1% | RESET_B=1, SCD=0, SCE=0 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1731 | -0.2653 | +34.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1888 | 0.3279 | -42.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3356 | 0.4770 | -29.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5685 | 0.7907 | -28.1% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1180 | 0.2448 | -51.8% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 0.2652 | 0.3938 | -32.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 0.4994 | 0.7076 | -29.4% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | 0.0849 | 0.1972 | -56.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 0.2322 | 0.3462 | -32.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4650 | 0.6600 | -29.5% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 0.0802 | 0.1326 | -39.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 0.1795 | 0.2451 | -26.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2634 | 0.3623 | -27.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 0.0377 | 0.0824 | -54.3% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 0.1281 | 0.1912 | -33.0% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 0.2003 | 0.2974 | -32.7% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 0.0422 | 0.0861 | -50.9% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 0.1278 | 0.1924 | -33.6% | RESET_B=1, SCD=0, SCE=0 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 0.1926 | 0.2925 | -34.1% | RESET_B=1, SCD=0, SCE=0 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -0.0953 | -0.2238 | +57.4% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | 0.0253 | -0.1272 | +119.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 0.3172 | 0.0717 | +342.3% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -0.1865 | -0.3277 | +43.1% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -0.0803 | -0.2348 | +65.8% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | 0.1686 | -0.0505 | +433.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -0.2444 | -0.4046 | +39.6% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -0.1458 | -0.3166 | +53.9% | D=0, SCD=1, SCE=1 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | 0.0803 | -0.1420 | +156.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 0.1754 | 0.2999 | -41.5% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 0.2852 | 0.3961 | -28.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 0.4829 | 0.6305 | -23.4% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 0.2545 | 0.3928 | -35.2% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 0.3619 | 0.4891 | -26.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 0.5531 | 0.7186 | -23.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 0.3083 | 0.4611 | -33.1% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 0.4123 | 0.5574 | -26.0% | D=0, SCD=1, SCE=1 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 0.5969 | 0.7808 | -23.6% | D=0, SCD=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.01 | -0.1659 | -0.2690 | +38.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 0.5 | -0.3010 | -0.4059 | +25.8% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5046 | -0.6561 | +23.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.01 | -0.1452 | -0.2273 | +36.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2802 | -0.3654 | +23.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 0.5 | 1.5 | -0.5048 | -0.6230 | +19.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.01 | -0.1302 | -0.1993 | +34.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 0.5 | -0.2662 | -0.3374 | +21.1% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | fall_constraint | 1.5 | 1.5 | -0.4979 | -0.6010 | +17.2% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.01 | -0.1179 | -0.1921 | +38.6% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 0.5 | -0.2008 | -0.2765 | +27.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2908 | -0.3839 | +24.3% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.01 | -0.1016 | -0.1663 | +38.9% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1853 | -0.2519 | +26.4% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 0.5 | 1.5 | -0.2796 | -0.3618 | +22.7% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.01 | -0.1171 | -0.1858 | +37.0% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 0.5 | -0.2014 | -0.2702 | +25.5% | D=0, RESET_B=1, SCE=1 |
| SCD | hold_rising | rise_constraint | 1.5 | 1.5 | -0.2966 | -0.3825 | +22.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2860 | 0.4402 | -35.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 0.5 | 0.4211 | 0.5771 | -27.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6554 | 0.8493 | -22.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.01 | 0.2179 | 0.3571 | -39.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 0.5 | 0.3530 | 0.4939 | -28.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 0.5 | 1.5 | 0.5887 | 0.7649 | -23.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1897 | 0.3107 | -39.0% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 0.5 | 0.3254 | 0.4488 | -27.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | fall_constraint | 1.5 | 1.5 | 0.5634 | 0.7198 | -21.7% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.01 | 0.1705 | 0.2632 | -35.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2570 | 0.3513 | -26.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.01 | 1.5 | 0.3605 | 0.4733 | -23.8% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1219 | 0.2045 | -40.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2071 | 0.2913 | -28.9% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3061 | 0.4109 | -25.5% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1295 | 0.2130 | -39.2% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2146 | 0.2999 | -28.4% | D=0, RESET_B=1, SCE=1 |
| SCD | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3124 | 0.4170 | -25.1% | D=0, RESET_B=1, SCE=1 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.01 | -0.0918 | -0.2360 | +61.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2235 | -0.3656 | +38.9% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.01 | 1.5 | -0.3716 | -0.6134 | +39.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.01 | -0.0684 | -0.1761 | +61.1% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 0.5 | -0.2000 | -0.3068 | +34.8% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 0.5 | 1.5 | -0.3483 | -0.5668 | +38.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.01 | -0.0655 | -0.1382 | +52.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 0.5 | -0.1832 | -0.2678 | +31.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3582 | -0.5302 | +32.4% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.01 | -0.0948 | -0.1689 | +43.9% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1910 | -0.3021 | +36.8% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.01 | 1.5 | -0.2111 | -0.4681 | +54.9% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.01 | -0.0786 | -0.1419 | +44.6% | D=0, RESET_B=1, SCD=1 |
| SCE | hold_rising | rise_constraint | 0.5 | 0.5 | -0.1529 | -0.2739 | +44.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1718 | -0.4387 | +60.8% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.01 | -0.0700 | -0.1614 | +56.6% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 0.5 | -0.1298 | -0.2897 | +55.2% | D=1, RESET_B=1, SCD=0 |
| SCE | hold_rising | rise_constraint | 1.5 | 1.5 | -0.1488 | -0.4521 | +67.1% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.01 | 0.2224 | 0.3658 | -39.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3407 | 0.4965 | -31.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.01 | 1.5 | 0.5469 | 0.7663 | -28.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.01 | 0.1515 | 0.2814 | -46.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 0.5 | 0.2701 | 0.4122 | -34.5% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 0.5 | 1.5 | 0.4780 | 0.6844 | -30.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.01 | 0.1187 | 0.2338 | -49.2% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 0.5 | 0.2377 | 0.3645 | -34.8% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4464 | 0.6368 | -29.9% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.01 | 0.2353 | 0.4085 | -42.4% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 0.5 | 0.2927 | 0.5002 | -41.5% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.01 | 1.5 | 0.4176 | 0.5539 | -24.6% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.01 | 0.1658 | 0.3253 | -49.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 0.5 | 0.5 | 0.2275 | 0.4170 | -45.4% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 0.5 | 1.5 | 0.3553 | 0.4720 | -24.7% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.01 | 0.1338 | 0.2790 | -52.0% | D=1, RESET_B=1, SCD=0 |
| SCE | setup_rising | rise_constraint | 1.5 | 0.5 | 0.2332 | 0.3707 | -37.1% | D=0, RESET_B=1, SCD=1 |
| SCE | setup_rising | rise_constraint | 1.5 | 1.5 | 0.3519 | 0.4244 | -17.1% | D=0, RESET_B=1, SCD=1 |
