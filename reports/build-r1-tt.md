# Release-1 build: hd and hdll, plain and extracted netlists, tt

## Runs

| run | where | time | result |
|---|---|---|---|
| `bash .ci/run`, commit 11c538e (make flopcheck on its own gate runs; kit_grid_constraints on RESET_B's recovery) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), the run below on cores 2 to 7 for its first 20 minutes | 2573 s (`characterise` 2117 s) | green: `make test` 719 passed, none skipped; `make test-built` 1 passed; signoff OPEN with exit 0 in all four configurations, rebuilt PASS, faults 8 of 8 and 9 of 9 |
| `bash .ci/run`, commit 11c538e | clean clone, empty HOME, 6 cores (`taskset -c 2-7`), the run above on cores 0 and 1 | 1168 s (`characterise` 876 s) | green, as above; kit_grid_constraints caught on RESET_B's recovery gate point in all four (+33.17, +27.55, +22.18 and +17.29 ps) |
| `bash .ci/run`, commit 324d370 (make lib reads the constraint tables of libs/LIBRARY/NETLIST/constraints__tt.json and bisects each table's gate point afresh; libs/ from the run below) | clean clone, empty HOME, 6 cores (`taskset -c 2-7`), the run of cdac8ad on cores 0 and 1 | 1189 s (`characterise` 898 s) | green: `make test` 715 passed, none skipped; `make test-built` 1 passed; signoff OPEN with exit 0 in all four configurations, rebuilt PASS, faults 8 of 8 (plain) and 9 of 9 (extracted) |
| `bash .ci/run`, commit cdac8ad | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), the runs of cdac8ad and 324d370 on cores 2 to 7 | 2442 s (`characterise` 2086 s) | failed only on signoff's rebuilt check, libs/ still holding the a283717 build; every other step ran |
| `bash .ci/run`, commit cdac8ad | clean clone, empty HOME, 6 cores (`taskset -c 2-7`), the run above on cores 0 and 1 | 1217 s (`characterise` 912 s; jobs 988 s hd plain, 1069 s hd extracted, 685 s hdll plain, 859 s hdll extracted) | failed only on signoff's rebuilt check; libs/ and the reports were copied from it (324d370). Every gate point of the four configurations held; faults 8 of 8 and 9 of 9. kit_grid_constraints was caught in all four, but on the build's own gate runs of every table, which `make flopcheck` then read from the results file; with those left out it is caught on D's setup_rising rise_constraint in hd plain alone, so its entries moved to RESET_B's recovery |
| `make constraints J=8` at commit cb1d538 (the constraint tables refined, their gate points, the drawable minimum's slew) | the working copy, 8 cores, machine otherwise idle | 33.6 min; bisections and jobs: hd plain 1886, 3712 s; hd extracted 1529, 3846 s; hdll plain 1674, 3118 s; hdll extracted 1015, 2522 s | every table refined within 10 insertions an axis; committed as cdac8ad. The largest constraint deck (69 points) peaked at 75 MB |
| `make lib LIBS=hd NETS=extracted J=6` with the refinement inside make lib (the working copy after a283717, not committed) | the working copy, 6 cores | 11.8 min until it stopped | stopped by the count of 1000 bisections a configuration it then had, at 1039 after six rounds; with 6 insertions an axis recovery could not refine (a centre 2.92 ps off at −35.76 ps). An earlier try stopped on "Timestep too small" in a refined hold deck, the six-digit edge times' doing |
| `bash .ci/run`, commit 712033a (df45f36 with its libraries and reports) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), one-off runs on cores 2 to 7 for about 25 of its minutes | 3346 s (`characterise` 3036 s), `make test` 654 passed and none skipped, `make test-built` 1 passed | green: SIGNOFF OPEN with exit 0 in all four configurations, faults 7 of 7 in each, within the 75-minute budget. The constraint decks took 502 s (hd plain), 578 s (hd extracted), 416 s (hdll plain) and 558 s (hdll extracted) of one worker |
| `bash .ci/run`, commit df45f36 (Illinois steps for setup, recovery and CLK's pulse widths; the set-up pulse a window before the deck's next edge; the modules split) | clean clone, empty HOME, 8 cores | 1259 s (`characterise` 1005 s), `make test` 654 passed and none skipped, `make test-built` 1 passed | failed only on signoff's rebuilt check in hd plain, hd extracted and hdll extracted, because libs/ held the 008bd03 build. The constraint decks took 513 s (hd plain), 566 s (hd extracted), 408 s (hdll plain) and 533 s (hdll extracted) of one worker. The methods' comparison agreed within 0.084 ps. libs/ and reports/flop-constraints.md, flop-path.md, capacitance.md, tristate.md and chains.md are copied from this run's build; `make signoff` in that clone then gave SIGNOFF OPEN with exit 0 in all four, faults 7 of 7 in each |
| the whole constraint tables of 235a37a by halving alone (a one-off script beside flop_deck.run, not committed) | the working copy, 8 cores | about 6 minutes | set beside the build of df45f36, every value within 0.22 ps but recovery, within 0.65 ps (hdll plain at 0.01 and 1.5 ns), where shifting the deck in time alone moves it by as much |
| `bash .ci/run`, commit 235a37a (as df45f36, but decks that store Q = 0 start from RESET_B's release) | clean clone, empty HOME, 8 cores | 1167 s (`characterise` 952 s) | the methods' comparison passed at its fixed points (largest 0.48 ps, CLK's high pulse in hdll extracted); set beside the halving run above, the release start moved CLK's low pulse width by up to 2.93 ps and the setups at the 0.01 ns clock by up to 1.06 ps, so df45f36 dropped it |
| `bash .ci/run`, commit eecb189 (as 235a37a, the set-up 50 ps before the deck's next edge) | clean clone, empty HOME, 8 cores | `characterise` 890 s | make lib failed on the methods' comparison: D's rising setup 1.43 ps (hd extracted) and 3.36 ps (hdll extracted) from halving after a clock pulse, CLK's high pulse 0.55 ps (hdll extracted). Runs of single decks then showed both starts 50 ps before the next edge too close (README, Constraints) |
| `make lib J=4` at commit 79ce6b3 | clean clone, cores 4 to 7 (`taskset`), other runs on cores 0 to 3 | 1541 s | the constraint decks took 450 s (hd plain), 553 s (hd extracted), 377 s (hdll plain) and 520 s (hdll extracted) of one worker; its libraries equal libs/ of 008bd03 in every constraint value |
| `bash .ci/run`, commit 5694af5 (the flop's delay arcs refined, with the timed path's operating points) | clean clone, empty HOME, 6 cores (`taskset -c 2-7`), machine otherwise idle | 2259 s, 620 tests passed and 1 skipped | all of sdfrtp_1's 12 delay and slew items pass signoff's arcs check in each configuration; kit medians 21.50% (hd plain), 6.49% (hd extracted), 24.63% (hdll plain), 6.25% (hdll extracted); failed only on signoff's rebuilt check, because libs/ still held the 4b4b111 build. libs/ and reports/flop-constraints.md, flop-path.md, capacitance.md, tristate.md and chains.md are copied from this run's build. The 2-core time of this commit was not measured |
| `make lib J=6` at commit 4b4b111 (seeded constraint bisection, 6-period rings, path decks on KLU) | the working copy, 6 cores (`taskset -c 2-7`), beside the `.ci/run` of db45a4b on cores 0 and 1 | 2424 s; the flop's jobs 1534 s (hd plain), 1887 s (hd extracted), 1300 s (hdll plain) and 1701 s (hdll extracted) of one worker, wall time under that load | 0 misses; `make signoff` then gave SIGNOFF OPEN with exit 0 in all four, every one of sdfrtp_1's 38 items passing, the faults check 7 of 7 in each (71 to 96 s); `make standin`, `make medians` and `make pending` exit 0 |
| `bash .ci/run`, commit db45a4b (the same code but hdll plain's flop in signoff/exclude.toml) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), the build above on cores 2 to 7 for its first 76 minutes | 5668 s (`characterise` 5202 s, of which the first pool, the flop's decks and the chains, 3161 s) | failed only on signoff's rebuilt check (libs/hdll/plain still held that flop), 75-minute budget missed by 19 minutes |
| `make lib J=8` at commit d440b8e (sdfrtp_1 built in all four configurations) | the working copy, 8 cores, machine otherwise idle | 1572 s; the flop's jobs 1229 s (hd plain), 1588 s (hd extracted), 1205 s (hdll plain) and 1607 s (hdll extracted) of one worker | 0 misses; `make signoff` then gave SIGNOFF OPEN with exit 0 in all four, the faults check 7 of 7 in each (185 to 208 s in the plain configurations, 63 to 68 s in the extracted ones, on cores 2 to 7) |
| `bash .ci/run`, commit 812f1f8 (the fixed list of faults on every configuration, both path edges in make lib) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`), a ramp build and other runs on cores 2 to 7 | 2632 s (`characterise` 2351 s), 471 tests | green |
| `bash .ci/run`, commit ef8c2b6 (xor2_1's pins on the kit's ramp in the extracted libraries; path decks of the larger arrival only) | clean clone, empty HOME, 2 cores (`taskset -c 0,1`) | 3789 s (`characterise` 3513 s), 458 tests | green |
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

In the 6-core run of 6536932 `make lib` took 860 s; its jobs add up to 1293 s (hd plain), 1261 s (hd extracted), 841 s (hdll plain) and 1056 s (hdll extracted) of one worker, of which the 44 chains take about 1190 s. Every figure below is from the build of ef8c2b6 (`make lib J=8` on a clean clone, 879 s on 8 cores beside another build of 4 workers, then `make signoff`, `make standin` and `make medians` with the faults and path check of 9719359 in the tree), read from build/signoff/NAME/report.json by `python -m umber_ring.report`. That build's Liberty, capacitance, chain and three-state reports equal those committed from the build of 2ca541b apart from the commit they name, so reports/tristate.md, reports/capacitance.md and reports/chains.md hold its einvp_2, capacitance and chain figures.

## Arcs and kit medians as signoff printed them

| configuration | cell | largest arcs error | item | signoff status | largest among items signoff passed |
|---|---|---|---|---|---|
| hd-plain | sky130_fd_sc_hd__einvp_2 | -57.23 ps (-92.45%) | tt/delay/TE-Z~pos/fall/between | open: tool: | -10.38 ps (-2.93%), tt/slew/TE-Z~pos/fall |
| hd-plain | sky130_fd_sc_hd__inv_8 | -5.44 ps (-1.46%) | tt/delay/A-Y/rise/between | pass | -5.44 ps (-1.46%), tt/delay/A-Y/rise/between |
| hd-plain | sky130_fd_sc_hd__mux2i_1 | -1.19 ps (-1.49%) | tt/slew/A0-Y@(!A1&!S)/fall/between | pass | -1.19 ps (-1.49%), tt/slew/A0-Y@(!A1&!S)/fall/between |
| hd-plain | sky130_fd_sc_hd__nand3_2 | -18.08 ps (-1.54%) | tt/delay/A-Y@(B&C)/rise/between | pass | -18.08 ps (-1.54%), tt/delay/A-Y@(B&C)/rise/between |
| hd-plain | sky130_fd_sc_hd__o22ai_1 | -2.54 ps (-1.87%) | tt/slew/B1-Y@(A1&!A2&!B2)/fall/between | pass | -2.54 ps (-1.87%), tt/slew/B1-Y@(A1&!A2&!B2)/fall/between |
| hd-plain | sky130_fd_sc_hd__xor2_1 | -3.56 ps (-1.44%) | tt/delay/B-X@(!A)/fall/between | pass | -3.56 ps (-1.44%), tt/delay/B-X@(!A)/fall/between |
| hdll-plain | sky130_fd_sc_hdll__einvp_2 | -15.98 ps (-53.77%) | tt/slew/TE-Z~pos/fall/between | open: tool: | none passed |
| hdll-plain | sky130_fd_sc_hdll__inv_8 | -0.33 ps (-1.20%) | tt/delay/A-Y/fall/between | pass | -0.33 ps (-1.20%), tt/delay/A-Y/fall/between |
| hdll-plain | sky130_fd_sc_hdll__mux2i_1 | -2.36 ps (-1.85%) | tt/slew/A0-Y@(!A1&!S)/fall | pass | -2.36 ps (-1.85%), tt/slew/A0-Y@(!A1&!S)/fall |
| hdll-plain | sky130_fd_sc_hdll__nand3_2 | -1.95 ps (-1.66%) | tt/delay/B-Y@(A&C)/fall/between | pass | -1.95 ps (-1.66%), tt/delay/B-Y@(A&C)/fall/between |
| hdll-plain | sky130_fd_sc_hdll__o22ai_1 | -3.53 ps (-1.81%) | tt/slew/B2-Y@(!A1&A2&!B1)/rise | pass | -3.53 ps (-1.81%), tt/slew/B2-Y@(!A1&A2&!B1)/rise |
| hdll-plain | sky130_fd_sc_hdll__xor2_1 | -2.04 ps (-1.20%) | tt/delay/A-X@(!B)/rise/between | pass | -2.04 ps (-1.20%), tt/delay/A-X@(!B)/rise/between |
| hd-extracted | sky130_fd_sc_hd__einvp_2 | -75.25 ps (-62.86%) | tt/delay/TE-Z~pos/fall/between | open: tool: | none passed |
| hd-extracted | sky130_fd_sc_hd__inv_8 | -0.53 ps (-0.74%) | tt/slew/A-Y/rise/between | pass | -0.53 ps (-0.74%), tt/slew/A-Y/rise/between |
| hd-extracted | sky130_fd_sc_hd__mux2i_1 | -3.75 ps (-1.54%) | tt/delay/A0-Y@(!A1&!S)/rise/between | pass | -3.75 ps (-1.54%), tt/delay/A0-Y@(!A1&!S)/rise/between |
| hd-extracted | sky130_fd_sc_hd__nand3_2 | -24.20 ps (-1.74%) | tt/delay/A-Y@(B&C)/rise/between | pass | -24.20 ps (-1.74%), tt/delay/A-Y@(B&C)/rise/between |
| hd-extracted | sky130_fd_sc_hd__o22ai_1 | -4.20 ps (-1.90%) | tt/slew/B1-Y@(A1&!A2&!B2)/fall/between | pass | -4.20 ps (-1.90%), tt/slew/B1-Y@(A1&!A2&!B2)/fall/between |
| hd-extracted | sky130_fd_sc_hd__xor2_1 | -4.99 ps (-1.60%) | tt/delay/B-X@(!A)/fall/between | pass | -4.99 ps (-1.60%), tt/delay/B-X@(!A)/fall/between |
| hdll-extracted | sky130_fd_sc_hdll__inv_8 | -0.37 ps (-1.24%) | tt/delay/A-Y/fall/between | pass | -0.37 ps (-1.24%), tt/delay/A-Y/fall/between |
| hdll-extracted | sky130_fd_sc_hdll__mux2i_1 | -2.56 ps (-1.80%) | tt/slew/A0-Y@(!A1&!S)/fall | pass | -2.56 ps (-1.80%), tt/slew/A0-Y@(!A1&!S)/fall |
| hdll-extracted | sky130_fd_sc_hdll__nand3_2 | -3.30 ps (-1.40%) | tt/delay/C-Y@(A&B)/rise/between | pass | -3.30 ps (-1.40%), tt/delay/C-Y@(A&B)/rise/between |
| hdll-extracted | sky130_fd_sc_hdll__o22ai_1 | -3.25 ps (-1.15%) | tt/delay/A2-Y@(!A1&!B1&B2)/rise/between | pass | -3.25 ps (-1.15%), tt/delay/A2-Y@(!A1&!B1&B2)/rise/between |
| hdll-extracted | sky130_fd_sc_hdll__xor2_1 | -4.13 ps (-1.39%) | tt/delay/B-X@(!A)/fall/between | pass | -4.13 ps (-1.39%), tt/delay/B-X@(!A)/fall/between |

| configuration | figure | value |
|---|---|---|
| hd-plain | kit_median_error_tt_plain_pct | 11.70 |
| hd-plain | verdict | OPEN |
| hdll-plain | kit_median_error_tt_plain_pct | 12.05 |
| hdll-plain | verdict | OPEN |
| hd-extracted | kit_median_error_tt_extracted_pct | 8.12 |
| hd-extracted | verdict | OPEN |
| hdll-extracted | kit_median_error_tt_extracted_pct | 6.86 |
| hdll-extracted | verdict | OPEN |

| configuration | stand-in part | largest error | item |
|---|---|---|---|
| hd-plain | part 1 | -0.44 ps (-0.29%) | tt/delay/TE-Z~pos/rise |
| hd-plain | part 2 | -0.70 ps (-10.85%) | tt/delay/TE-Z~pos/fall/between |
| hdll-plain | part 1 | +2.74 ps (+0.80%) | tt/delay/A-Z@(TE)/rise/between |
| hdll-plain | part 2 | -2.35 ps (-1.59%) | tt/delay/TE-Z~pos/rise/between |
| hd-extracted | part 1 | -0.11 ps (-0.18%) | tt/delay/TE-Z~pos/fall |
| hd-extracted | part 2 | -1.42 ps (-3.09%) | tt/delay/TE-Z~pos/fall/between |

The arcs error is the table value less ngspice's at the points signoff chose (one on the grid and one between points per table); the bound is 5% or 2 ps. The kit median is the median error of every delay and slew entry against the kit's own table of the same corner; the plain bound is 25%. Stand-in part 1 is the project's deck at signoff's own load less signoff's ngspice figure; part 2 is the table less the project's direct run at index − C_Z off the grid; both are bound by 5% or 2 ps.

## Each cell's kit median

The median of the absolute error of every delay and slew entry against the kit's table of the same cell, from signoff's models/reference.tt.csv (`make medians`). The bound is 25% for the plain netlists and 10% for the extracted ones.

| configuration | einvp_2 | inv_8 | mux2i_1 | nand3_2 | o22ai_1 | xor2_1 |
|---|---|---|---|---|---|---|
| hd-plain | 14.37% | 9.35% | 10.53% | 9.91% | 13.38% | 10.85% |
| hdll-plain | 16.67% | 15.96% | 9.60% | 11.10% | 11.17% | 17.00% |
| hd-extracted | 9.66% | 3.84% | 7.05% | 5.21% | 9.32% | 9.36% |
| hdll-extracted | left out (10.34%, excluded build) | 4.43% | 4.91% | 5.60% | 7.44% | 9.54% |

sdfrtp_1, by `make medians` on the signoff of the `make lib J=6` build of 4b4b111 (delays and transitions only): hd plain 21.98%, hdll plain 24.63%, hd extracted 6.84%, hdll extracted 6.51%; the other cells' figures of that run equal the table's within 0.01 points.

hdll-extracted einvp_2 stands in signoff/exclude.toml and on its pending row; its figure is from `make signoff-excluded` on the same build, and reports/left-out.md gives the routes tried. xor2_1's A and B take the kit's ramp in both extracted libraries (cells.toml `kit_driver`). einvp_2 is extracted with resistance (cells.toml `extraction = "rc"`). Every einvp_2 arcs item that signoff fails stands on a 'tool:' row of signoff/pending: signoff's arcs deck loads Z with the bare index_2 value, while the index is the net's total with Z's own capacitance in it; the stand-in table above gives the project's own runs behind those rows.
