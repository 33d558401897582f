# hd einvp_2, 0 to Z disable with resistance

Made by `python -m umber_ring.disable_current --library hd` at commit 9719359; netlist build/side/rc/netlists/hd/extracted/sky130_fd_sc_hd__einvp_2.sp; picture build/reports/disable_current_hd.png (not committed).

| slew ns | step ps | delay ps | 10% crossings | current 1 ps before the edge's end, share of i0 |
|---|---|---|---|---|
| 0.0494 | 1.647 | 41.37 | 1 | 0.105 |
| 0.0494 | 0.823 | 41.41 | 1 | 0.105 |
| 0.0494 | 0.412 | 41.41 | 1 | 0.105 |
| 0.0512 | 1.707 | 42.54 | 1 | 0.101 |
| 0.0512 | 0.853 | 42.56 | 1 | 0.101 |
| 0.0512 | 0.427 | 42.63 | 1 | 0.101 |
| 0.0531 | 1.770 | 39.28 | 1 | 0.096 |
| 0.0531 | 0.885 | 39.27 | 1 | 0.096 |
| 0.0531 | 0.443 | 39.29 | 1 | 0.096 |
