# Release-1 build: hd and hdll, plain and extracted netlists, tt

## Runs

| run | where | time | result |
|---|---|---|---|
| `bash .ci/run`, commit c239322 (the chain-shaped driver, paths in make lib, the STA path's deck only, no stacks) | clean clone, empty HOME, 2 cores (`taskset -c 2,3`), beside the run below on cores 0 and 1 | 3024 s (`characterise` 2767 s), 402 tests | green |
| `bash .ci/run`, commit eae8add (both path edges and the stacks in make lib) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), beside the runs above and below | 3619 s (`characterise` 3301 s), 400 tests | green, 19 s past the 60-minute budget |
| `bash .ci/run`, commit eae8add | clean clone, empty HOME, 6 cores (`taskset -c 2-7`), moved to cores 4 to 7 after 22 minutes | 1682 s (`characterise` 1404 s), 400 tests | green |
| `bash .ci/run`, commit 081bd82 (the reports of bf3ad9d) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), machine otherwise idle | 1291 s (`characterise` 1155 s), 338 tests | green |
| `bash .ci/run`, commit bf3ad9d (einvp_2 in the extracted libraries, with resistance; the excluded build) | clean clone, empty HOME, 8 cores | 461 s (`characterise` 343 s), 336 tests | green |
| `bash .ci/run`, commit 79fde29 | clean clone, empty HOME, 8 cores, a side build on cores 2 to 7 for part of the run | 436 s (`characterise` 338 s) | green |
| `bash .ci/run`, commit dbf0936 (the package split into one module a use case) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), machine otherwise idle | 1144 s (`characterise` 1028 s), 313 tests | green |
| `bash .ci/run`, commit 6c59337 | clean clone, empty HOME, 8 cores | 379 s (`characterise` 279 s), 303 tests | green |
| `bash .ci/run`, commit 60084fc | clean clone, empty HOME, 8 cores | 824 s (`characterise` 636 s), 296 tests | green |
| `bash .ci/run`, commit 430df8c | clean clone, empty HOME, 8 cores | 736 s (`characterise` 565 s), 287 tests | green |
| `bash .ci/run`, commit 851a59a | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), machine otherwise idle | 1822 s (`characterise` 1644 s) | green |
| `bash .ci/run`, commit ab6c0a6 | clean clone, empty HOME, 8 cores | 625 s | green |
| `bash .ci/run`, commit 6536932 | clean clone, empty HOME, 6 cores (`taskset -c 2-7`) | 1067 s | green |
| `bash .ci/run`, commit 6536932 | clean clone, empty HOME, 2 cores (`taskset -c 0,1`) | 2363 s (`make lib` 2140 s) | green |
| `bash .ci/run`, commit a4c8b5e (einvp_2, plain netlists only) | clean clone, empty HOME, 6 cores | 602 s | green |
| `bash .ci/run`, commit a4c8b5e | clean clone, empty HOME, 2 cores | 1387 s | green |
| `bash .ci/run`, commit 33a67c7 (extracted netlists added) | clean clone, empty HOME, 6 cores | 1081 s | green |

The 2-core run of 33a67c7 was stopped at 18 minutes by a `pkill` aimed at another build and was not repeated. The 2-core and 6-core runs of 6536932, a4c8b5e and 33a67c7 ran side by side on separate cores of one 8-core machine; the runs of 60084fc, 430df8c, 851a59a and ab6c0a6 ran with no other build beside them. libs/ is the build of 6536932; in the runs of ab6c0a6, 851a59a, 430df8c and 60084fc signoff's rebuilt check compared each fresh build with it and passed.

The first five rows ran after the package was split into one module a use case. Before the split landed, its code and the code of 0660960 were built side by side (`make lib J=6` in two folders) and their four Liberty files compared with `cmp`: they were equal byte for byte. Only the results files of the extracted netlists differed, in the 16th digit, because Magic writes the same capacitors in another order from one run to the next (two extractions of hd inv_8 in a row, seen).

With einvp_2 extracted with resistance and the excluded build, CI on 2 cores took 1291 s at 081bd82 against 1144 s at dbf0936, which had neither; the jobs of hd-extracted add up to 705 s of one worker there, those of its excluded build to 111 s.

In the 6-core run of 6536932 `make lib` took 860 s; its jobs add up to 1293 s (hd plain), 1261 s (hd extracted), 841 s (hdll plain) and 1056 s (hdll extracted) of one worker, of which the 44 chains take about 1190 s. Unless a table says otherwise, every figure below is from the run of bf3ad9d (`make lib`, `make signoff`, `make standin`, `make medians`), read from build/signoff/NAME/report.json by `python -m umber_ring.report` and from build/reports/.

## Arcs and kit medians as signoff printed them

| configuration | cell | largest arcs error | item | signoff status | largest among items signoff passed |
|---|---|---|---|---|---|
| hd-plain | sky130_fd_sc_hd__einvp_2 | -55.75 ps (-97.97%) | tt/delay/TE-Z~pos/fall/between | open: tool: | -10.84 ps (-3.08%), tt/slew/TE-Z~pos/fall |
| hd-plain | sky130_fd_sc_hd__inv_8 | -3.78 ps (-2.05%) | tt/slew/A-Y/rise/between | pass | -3.78 ps (-2.05%), tt/slew/A-Y/rise/between |
| hd-plain | sky130_fd_sc_hd__mux2i_1 | -6.07 ps (-1.77%) | tt/slew/A0-Y@(!A1&!S)/rise | pass | -6.07 ps (-1.77%), tt/slew/A0-Y@(!A1&!S)/rise |
| hd-plain | sky130_fd_sc_hd__nand3_2 | -5.17 ps (-1.96%) | tt/delay/B-Y@(A&C)/fall/between | pass | -5.17 ps (-1.96%), tt/delay/B-Y@(A&C)/fall/between |
| hd-plain | sky130_fd_sc_hd__o22ai_1 | -4.37 ps (-2.40%) | tt/slew/B1-Y@(A1&A2&!B2)/rise | pass | -4.37 ps (-2.40%), tt/slew/B1-Y@(A1&A2&!B2)/rise |
| hd-plain | sky130_fd_sc_hd__xor2_1 | -3.22 ps (-1.93%) | tt/slew/A-X@(B)/fall/between | pass | -3.22 ps (-1.93%), tt/slew/A-X@(B)/fall/between |
| hdll-plain | sky130_fd_sc_hdll__einvp_2 | -30.43 ps (-37.66%) | tt/delay/TE-Z~pos/fall | open: tool: | none passed |
| hdll-plain | sky130_fd_sc_hdll__inv_8 | +2.58 ps (+1.51%) | tt/slew/A-Y/rise/between | pass | +2.58 ps (+1.51%), tt/slew/A-Y/rise/between |
| hdll-plain | sky130_fd_sc_hdll__mux2i_1 | -3.62 ps (-1.94%) | tt/slew/A1-Y@(A0&S)/fall/between | pass | -3.62 ps (-1.94%), tt/slew/A1-Y@(A0&S)/fall/between |
| hdll-plain | sky130_fd_sc_hdll__nand3_2 | +4.66 ps (+1.64%) | tt/slew/C-Y@(A&B)/rise/between | pass | +4.66 ps (+1.64%), tt/slew/C-Y@(A&B)/rise/between |
| hdll-plain | sky130_fd_sc_hdll__o22ai_1 | +12.79 ps (+1.77%) | tt/slew/B2-Y@(A1&!A2&!B1)/rise | pass | +12.79 ps (+1.77%), tt/slew/B2-Y@(A1&!A2&!B1)/rise |
| hdll-plain | sky130_fd_sc_hdll__xor2_1 | -2.87 ps (-1.32%) | tt/delay/B-X@(!A)/fall/between | pass | -2.87 ps (-1.32%), tt/delay/B-X@(!A)/fall/between |
| hd-extracted | sky130_fd_sc_hd__einvp_2 | -93.91 ps (-131.50%) | tt/delay/TE-Z/fall | open: tool: | none passed |
| hd-extracted | sky130_fd_sc_hd__inv_8 | -4.99 ps (-2.04%) | tt/slew/A-Y/rise/between | pass | -4.99 ps (-2.04%), tt/slew/A-Y/rise/between |
| hd-extracted | sky130_fd_sc_hd__mux2i_1 | -4.80 ps (-1.87%) | tt/slew/A0-Y@(A1&!S)/fall/between | pass | -4.80 ps (-1.87%), tt/slew/A0-Y@(A1&!S)/fall/between |
| hd-extracted | sky130_fd_sc_hd__nand3_2 | -4.07 ps (-1.31%) | tt/slew/B-Y@(A&C)/fall/between | pass | -4.07 ps (-1.31%), tt/slew/B-Y@(A&C)/fall/between |
| hd-extracted | sky130_fd_sc_hd__o22ai_1 | -1.45 ps (-2.42%) | tt/delay/B2-Y@(A1&!A2&!B1)/fall/between | pass | -1.45 ps (-2.42%), tt/delay/B2-Y@(A1&!A2&!B1)/fall/between |
| hd-extracted | sky130_fd_sc_hd__xor2_1 | -4.98 ps (-1.60%) | tt/delay/B-X@(!A)/fall/between | pass | -4.98 ps (-1.60%), tt/delay/B-X@(!A)/fall/between |
| hdll-extracted | sky130_fd_sc_hdll__einvp_2 | -25.59 ps (-51.53%) | tt/slew/TE-Z~pos/fall/between | open: tool: | none passed |
| hdll-extracted | sky130_fd_sc_hdll__inv_8 | -0.59 ps (-1.66%) | tt/delay/A-Y/fall/between | pass | -0.59 ps (-1.66%), tt/delay/A-Y/fall/between |
| hdll-extracted | sky130_fd_sc_hdll__mux2i_1 | -2.92 ps (-1.42%) | tt/slew/A1-Y@(A0&S)/fall/between | pass | -2.92 ps (-1.42%), tt/slew/A1-Y@(A0&S)/fall/between |
| hdll-extracted | sky130_fd_sc_hdll__nand3_2 | -2.45 ps (-1.29%) | tt/slew/B-Y@(A&C)/fall/between | pass | -2.45 ps (-1.29%), tt/slew/B-Y@(A&C)/fall/between |
| hdll-extracted | sky130_fd_sc_hdll__o22ai_1 | -2.86 ps (-1.92%) | tt/slew/B2-Y@(!A1&A2&!B1)/fall | pass | -2.86 ps (-1.92%), tt/slew/B2-Y@(!A1&A2&!B1)/fall |
| hdll-extracted | sky130_fd_sc_hdll__xor2_1 | -4.13 ps (-1.39%) | tt/delay/B-X@(!A)/fall/between | pass | -4.13 ps (-1.39%), tt/delay/B-X@(!A)/fall/between |

| configuration | figure | value |
|---|---|---|
| hd-plain | kit_median_error_tt_plain_pct | 11.61 |
| hd-plain | verdict | OPEN |
| hdll-plain | kit_median_error_tt_plain_pct | 12.90 |
| hdll-plain | verdict | OPEN |
| hd-extracted | kit_median_error_tt_extracted_pct | 6.93 |
| hd-extracted | verdict | OPEN |
| hdll-extracted | kit_median_error_tt_extracted_pct | 5.65 |
| hdll-extracted | verdict | OPEN |

The arcs error is the table value less ngspice's at the points signoff chose, and the bound is 5% or 2 ps. Every einvp_2 item that signoff fails stands on a 'tool:' row of signoff/pending: signoff's arcs deck loads Z with the bare index_2 value, while the index is the net's total with Z's own capacitance in it. The stand-in's largest errors are in the last table. einvp_2 is left out of both extracted libraries (see below), so those configurations have no einvp_2 item.

## Each cell's kit median

The median of the absolute error of every delay and slew entry against the kit's table of the same cell, from signoff's models/reference.tt.csv (`make medians`). The bound is 25% for the plain netlists and 10% for the extracted ones.

| configuration | einvp_2 | inv_8 | mux2i_1 | nand3_2 | o22ai_1 | xor2_1 |
|---|---|---|---|---|---|---|
| hd-plain | 13.81% | 10.92% | 10.70% | 9.17% | 13.39% | 10.47% |
| hdll-plain | 16.29% | 19.43% | 11.15% | 13.01% | 11.81% | 15.97% |
| hd-extracted | 7.76% | 5.69% | 6.50% | 5.00% | 7.64% | 9.36% |
| hdll-extracted | 7.63% | 6.91% | 4.57% | 4.82% | 5.29% | 9.54% |

einvp_2 is extracted with resistance (cells.toml `extraction = "rc"`); with capacitance only its own median was 14.1% (hd) and 14.4% (hdll) at bf3ad9d (`make side CELLS=einvp_2 EXTRACTION=c`), past the extracted bound, and 11.6% and 11.0% in the run of 33a67c7. hd-extracted leaves its three_state_disable out (signoff/exclude.toml), because hd's 0 to Z table does not refine within the bound; reports/tristate.md gives the figures per table and reports/disable-current.md the held current behind it. netgen matched every extracted netlist with the kit's, einvp_2's resistor networks merged into their nets.

## einvp_2

| library and netlist | C_Z, A=0 (rise, fall) | C_Z, A=1 (rise, fall) | written | kit's capacitance |
|---|---|---|---|---|
| hd plain | 2.7918 fF (2.9302, 2.6533) | 2.5170 fF (2.4302, 2.6038) | 2.7918 fF | 2.4370 fF |
| hdll plain | 3.1155 fF (3.2691, 2.9619) | 2.4801 fF (2.3912, 2.5690) | 3.1155 fF | 2.5640 fF |
| hd extracted, with R | 4.1032 fF (4.2651, 3.9413) | 3.7932 fF (3.7928, 3.7935) | 4.1032 fF | 2.4370 fF |
| hdll extracted, with R | 4.3458 fF (4.5101, 4.1815) | 3.9607 fF (3.9795, 3.9419) | 4.3458 fF | 2.5640 fF |

C_Z is the charge over the swing with TE low, in Z's own edge window, at the chain's characteristic slews; each figure agrees with its direct charge run within 0.0004 fF (reports/tristate.md). hdll's first index_2 value, 3.064 fF, is not above its plain C_Z, so that column moved to 3.615 fF. On the extracted netlists C_Z lies above the first two values of both libraries: the first moved to C_Z + 0.5 fF (4.603 fF hd, 4.846 fF hdll) and the second (3.709 and 3.758 fF) was dropped, as each library's comment says.

| library | edge | slew | table | stack-node route | enable-gate route |
|---|---|---|---|---|---|
| hd | 1 to Z (cell_fall) | 0.122474 ns | 118.71 ps | 118.65 ps | 91.48 ps |
| hd | 0 to Z (cell_rise) | 0.122474 ns | 14.56 ps | 14.46 ps | 7.96 ps |
| hdll | 1 to Z (cell_fall) | 0.122474 ns | 116.36 ps | 115.94 ps | 86.98 ps |
| hdll | 0 to Z (cell_rise) | 0.122474 ns | 10.48 ps | 10.41 ps | 3.12 ps |
| hd extracted, excluded build | 1 to Z (cell_fall) | 0.122474 ns | 155.54 ps | 154.68 ps | 113.34 ps |
| hd extracted, excluded build | 0 to Z (cell_rise) | 0.122474 ns | 25.89 ps | 24.29 ps | 11.96 ps |
| hdll extracted | 1 to Z (cell_fall) | 0.122474 ns | 165.78 ps | 164.86 ps | 114.73 ps |
| hdll extracted | 0 to Z (cell_rise) | 0.122474 ns | 27.53 ps | 24.63 ps | 9.41 ps |

The stack-node route gates the build (within 25% or 2 ps). The enable-gate route misses on every edge, because the held output's current lags the enable device's gate while the stack node between that device and Z's device charges; it is reported as a listed miss. At the same point, hd 1 to Z is 118.71 ps at tt and 223.57 ps at ss (`pytest tests/test_sim.py -k ss_above_tt -s`).

With the rows of the extracted configurations written from `python -m umber_ring.standin --rows`, the next run of `make signoff` printed those items open and both extracted configurations SIGNOFF OPEN, with exit 0. signoff 1.6c honours a 'tool:' row on an arcs item: with one such row on hd-plain's delay/TE-Z~pos/fall, that item was no longer printed as failing and its report.json item carried `pending` (one run of `signoff run signoff/hd-plain.toml --only arcs` on the first einvp_2 build, before the rows were written).

| configuration | stand-in part | largest error | item |
|---|---|---|---|
| hd-plain | part 1 | -0.21 ps (-0.29%) | tt/slew/A-Z@(TE)/fall |
| hd-plain | part 2 | -0.71 ps (-26.03%) | tt/delay/TE-Z~pos/fall/between |
| hdll-plain | part 1 | +2.74 ps (+0.80%) | tt/delay/A-Z@(TE)/rise/between |
| hdll-plain | part 2 | -2.53 ps (-1.71%) | tt/delay/TE-Z~pos/rise/between |
| hd-extracted | part 1 | -0.21 ps (-0.22%) | tt/slew/A-Z@(TE)/fall |
| hd-extracted | part 2 | -1.02 ps (-6.64%) | tt/delay/TE-Z/fall |
| hdll-extracted | part 1 | -0.10 ps (-0.21%) | tt/delay/TE-Z~pos/fall/between |
| hdll-extracted | part 2 | -3.01 ps (-1.41%) | tt/delay/TE-Z~pos/rise/between |

## Pin capacitance, chains and the kit

reports/capacitance.md holds every pin's switching, side-held and clamp-held charges and both Miller parts, hd beside hdll for each netlist; 363 figures agree with their direct charge runs, the largest difference 0.0025 fF. reports/chains.md holds every chain's figures, the fit of tg against tp (tg = 1.00000 tp − 0.0006 ps, largest residual −0.018 ps over 400 points, the excluded build's einvp_2 chains included), the overshoot beside eqn. 10 and the characteristic slews. reports/histograms-tt.md holds the error of every table entry against the kit's, per cell, in four columns.
