# Release-1 build so far: arcs and kit median as signoff printed them

Made by `make lib J=6 (python -m umber_ring characterise --library hd hdll --netlist plain --corner tt -j 6), then signoff run signoff/hd-plain.toml and signoff/hdll-plain.toml` at commit f381b6e for make lib, 98c585a (which commits those libraries) for signoff run, read from each configuration's build/signoff/NAME/report.json by `python -m umber_ring.report`.

| configuration | cell | largest arcs error | item | signoff status |
|---|---|---|---|---|
| hd-plain | sky130_fd_sc_hd__inv_8 | -1.69 ps (-2.30%) | tt/slew/A-Y/rise/between | pass |
| hd-plain | sky130_fd_sc_hd__nand3_2 | -3.02 ps (-2.51%) | tt/delay/A-Y@(B&C)/fall/between | pass |
| hdll-plain | sky130_fd_sc_hdll__inv_8 | -0.62 ps (-1.91%) | tt/delay/A-Y/fall/between | pass |
| hdll-plain | sky130_fd_sc_hdll__nand3_2 | -1.14 ps (-1.23%) | tt/slew/A-Y@(B&C)/rise/between | pass |

| configuration | figure | value |
|---|---|---|
| hd-plain | kit_median_error_tt_plain_pct | 8.81 |
| hd-plain | verdict | OPEN |
| hdll-plain | kit_median_error_tt_plain_pct | 12.64 |
| hdll-plain | verdict | OPEN |

The arcs error is the table value less ngspice's at the points signoff chose (one on the grid and one between points per table); the bound is 5% or 2 ps. The kit median is the median error of every delay and slew entry against the kit's own table of the same corner; the plain bound is 25%.

## Input capacitance against the direct charge run

The same `make lib` run (commit f381b6e) compared every written rise_capacitance and
fall_capacitance with its direct charge run (`.measure INTEG` in a separate deck): all 16 within
the gate of 3% or 0.05 fF; the largest difference was +0.005 fF on hdll inv_8 A fall (15.30 fF).
inv_8 A rises at 16.18 fF and falls at 14.43 fF in hd (17.21 and 15.30 fF in hdll), so a swapped
edge is caught there (the [[fault]] swap_cap_edges passed in both plain configurations). nand3_2 A
rises and falls within the gate's bound of each other in both libraries (hd 3.48 and 3.56 fF,
hdll 3.77 and 3.78 fF): there a swapped edge would not be caught, and the build lists that miss.

## Build time

`make lib J=6` took 186 s on 6 workers of this 8-core machine (pinned to six cores).
