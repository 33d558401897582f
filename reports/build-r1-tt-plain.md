# Release-1 build so far: arcs and kit median as signoff printed them

Made by `make lib (python -m umber_ring characterise --library hd hdll --netlist plain --corner tt -j 8), then signoff run signoff/hd-plain.toml and signoff/hdll-plain.toml` at commit 2855e9d, read from each configuration's build/signoff/NAME/report.json by `python -m umber_ring.report`.

| configuration | cell | largest arcs error | item | signoff status |
|---|---|---|---|---|
| hd-plain | sky130_fd_sc_hd__inv_8 | -1.69 ps (-2.30%) | tt/slew/A-Y/rise/between | pass |
| hd-plain | sky130_fd_sc_hd__mux2i_1 | -6.70 ps (-1.98%) | tt/slew/A0-Y@(!A1&!S)/rise/between | pass |
| hd-plain | sky130_fd_sc_hd__nand3_2 | -3.02 ps (-2.51%) | tt/delay/A-Y@(B&C)/fall/between | pass |
| hd-plain | sky130_fd_sc_hd__o22ai_1 | -5.59 ps (-2.62%) | tt/slew/A1-Y@(!A2&!B1&B2)/fall | pass |
| hd-plain | sky130_fd_sc_hd__xor2_1 | -3.04 ps (-1.71%) | tt/delay/B-X@(!A)/fall/between | pass |
| hdll-plain | sky130_fd_sc_hdll__inv_8 | -0.62 ps (-1.91%) | tt/delay/A-Y/fall/between | pass |
| hdll-plain | sky130_fd_sc_hdll__mux2i_1 | +22.49 ps (+2.31%) | tt/slew/A0-Y@(!A1&!S)/rise/between | pass |
| hdll-plain | sky130_fd_sc_hdll__nand3_2 | -1.14 ps (-1.23%) | tt/slew/A-Y@(B&C)/rise/between | pass |
| hdll-plain | sky130_fd_sc_hdll__o22ai_1 | -6.15 ps (-2.24%) | tt/slew/A2-Y@(!A1&B1&B2)/rise/between | pass |
| hdll-plain | sky130_fd_sc_hdll__xor2_1 | +1.65 ps (+2.65%) | tt/slew/B-X@(!A)/rise/between | pass |

| configuration | figure | value |
|---|---|---|
| hd-plain | kit_median_error_tt_plain_pct | 9.97 |
| hd-plain | verdict | OPEN |
| hdll-plain | kit_median_error_tt_plain_pct | 11.24 |
| hdll-plain | verdict | OPEN |

The arcs error is the table value less ngspice's at the points signoff chose (one on the grid and one between points per table); the bound is 5% or 2 ps. The kit median is the median error of every delay and slew entry against the kit's own table of the same corner; the plain bound is 25%.

## Input capacitance against the direct charge run

The same `make lib` run compared every written rise_capacitance and fall_capacitance (52 in all)
with its direct charge run (`.measure INTEG` in a separate deck): all within the gate of 3% or
0.05 fF; the largest difference was +0.005 fF on hdll inv_8 A fall (15.30 fF). inv_8 A rises at
16.18 fF and falls at 14.43 fF in hd (17.21 and 15.30 fF in hdll), so a swapped edge is caught
there: the [[fault]] swap_cap_edges passed in both plain configurations. Two pins rise and fall
within the gate's bound of each other, so a swapped edge there would not be caught; the build
lists them as misses: nand3_2 A (hd 3.48 and 3.56 fF, hdll 3.77 and 3.78 fF) and o22ai_1 B1
(hd 1.754 and 1.751 fF, hdll 1.903 and 1.894 fF).

## Build time

The same run, `make lib` on this 8-core machine (8 workers): 314 s. Each library's jobs add up to
1335 s of one worker for hd and 903 s for hdll (printed by `characterise`; o22ai_1's twelve
sweeps are twelve jobs). On 2 workers, each library built alone in a clone of commit 2855e9d
pinned to two cores (`taskset -c 2,3 python -m umber_ring characterise --library hd -j 2`, and
hdll on two other cores at the same time): hd 697 s, hdll 515 s.

`bash .ci/run` on a clean clone of commit 2855e9d, with an empty HOME and pinned to two cores
(`taskset -c 0,1`): 1256 s in all, of which `make lib` took 1151 s on 2 workers; it ended green
(127 tests passed; SIGNOFF OPEN on all four configurations; the pending guard passed).
