# The project's review table

One row per finding of the plan's design reviews (R1 to R37). Each names the test or run that
covers the part built so far, and the pending row where a part is not built yet. "Built" means in
this repository now; nothing here says more than the named test or run checks.

| id | finding | built so far, and what covers it | not built yet (signoff/pending) |
|---|---|---|---|
| R1 | three-state load counted twice | index_2 is total net capacitance: each einvp_2 deck loads Z with index − C_Z, the written Z capacitance (sweep.deck_load); a value not above C_Z moves to C_Z + 0.5 fF (nldm.adjust_loads); max_capacitance is the last index − C_Z. tests/test_tristate.py (deck load, a grid just past C_Z, max_capacitance in both orders). OpenSTA counts Z in the net's total and times TE's three_state_enable group at that total: tests/test_sta.py (report_net, sta/tristate.tcl). signoff's arcs deck loads Z with the bare index (`alter cload_z = 8.1708e-15` at 8.171 fF, signoff 1.6c), so its einvp_2 items stand on 'tool:' rows, with the stand-in of R18. | — |
| R2 | hdll plain netlist is CDL | kit.convert_cdl (M → X, sky130_fd_pr__ names, w l m mult sa sb sd kept, topography area perim dropped): tests/test_kit.py on tests/cases/cdl_snippet.cdl. hdll-plain sets neither netlist nor parasitics; `signoff run signoff/hdll-plain.toml` passes arcs on every cell but einvp_2's Z items (R1), so signoff's own conversion and the project's agree at the points it chose. The extracted configurations point `[library] netlist` at the project's Magic extraction (build/netlists/LIBRARY/extracted), which netgen matches with the kit's netlist (umber_ring/extract.py, tests/test_extract.py). | — |
| R3 | "slowest state at each grid point" is no circuit | One timing group per sensitising side state with `when` and `sdf_cond`: logic.SideState, tests/test_logic.py (o22ai three per pin, nand3 one, xor one of each sense), tests/test_liberty.py (round trip of when and sdf_cond). o22ai_1 (three groups per pin), mux2i_1 (two per pin, S one of each sense) and xor2_1 (one of each sense per pin) pass signoff's liberty and arcs checks in hd-plain and hdll-plain, whose arcs check takes each delay against the slowest state its `when` allows. OpenSTA under set_case_analysis takes the matching group: tests/test_sta.py (sta/case.tcl, mux2i_1 A0 with A1=0 and A1=1, off the grid). No default group is written: OpenSTA, Yosys and signoff read the files without one. | — |
| R4 | xor2_1's slowest state does not invert | Chain ties in cells.toml for every cell (xor2_1: A with B=1; mux2i_1: A0 with S=0, A1=0; o22ai_1: A1 with A2=0, B1=B2=1; einvp_2: A with TE=1); cells.tie_inverts is checked before a build and by tests/test_logic.py and tests/test_chains.py, with a non-inverting tie (xor2 with B=0) that must be refused. Every chain's DC run at each head level must show eleven inversions before its transients are measured (chains.odd_inversions). | — |
| R5 | Yosys mapping collapses the chain | rtl/chain.v keeps each stage module (keep_hierarchy) and its chain nets (keep); yosys/map.ys maps each stage straight onto its cell by techmap (yosys/stages.v), flattens after mapping and runs no abc; path_map.check_mapped stops a job whose mapped netlist holds anything but N + 1 + N·(FO − 1) instances of the cell under test. tests/test_paths.py (an 11-stage inv_8 chain at fan-out 3 maps to 34 inv_8, a library lacking nand3_2 stops yosys naming it, a stray cell or a missing stage fails). | — |
| R6 | the side-held Miller part is not pure feedthrough in stacks | Every input is measured switching, side-held (cells.toml `held`) and clamp-held, both Miller parts are reported per edge (build/reports/capacitance.md), and the report names each stack input whose two Miller parts differ past the gate's bound. Every held charge is checked against its direct charge run. The clamp-held Miller part of hd inv_8 agrees with the overlap capacitance of its devices times the output's travel within the window (tests/test_sim.py). The chains' eqn. 10 comparison takes the clamp-held figures (reports/chains.md); on a chain's faster edge the clamp-held Miller part nearly vanishes, because the output has barely moved within the input's own edge. | — |
| R7 | three_state_disable 10% point referred to the rail | Replaced by R13 and R17: the 10% is of the driver's own current before the edge, with Z held by a source. | — |
| R8 | a 10 ps step misses the 2 ps bound | Per point tmax = max(0.5 ps, edge/50), at most 5 ps (sweep.point_block); `.temp` from the corner in every deck. tests/test_sim.py halves the step on one hd and one hdll point and compares every table kind (0.2 ps or 0.5%). | — |
| R9 | CI on 2 cores takes about an hour | One ngspice job per (cell, related_pin, side state). Each transient stops once the input is past its threshold and the output is 10% of the swing past its far slew threshold (tests/test_sim.py covers a slow edge whose output switches before the input's 50% point). Every deck reads the corner's section of the model library alone (kit.model_section), which loads in under a second where the whole file takes about 10 s here; tests/test_sim.py shows the same figures both ways. With the extracted netlists and the chains the build outgrew 50 minutes on 2 cores, so the plan's rule for an outgrown build applies: the first deck of a sweep simulates the grid points and cell centres, and a cell's edge midpoints only once its centre misses (Table.required); on hd inv_8, nand3_2 and o22ai_1 this gave the same tables from 37% fewer points (tests/test_nldm.py). CI builds every cell afresh and signoff judges that build; `[[rebuilt]]` ties it to libs/. The times are in reports/build-r1-tt.md. | — |
| R10 | whole-event charge makes rise equal fall | The charge is integrated over the input's own edge (charge.window), each edge in its own transient from a DC start; every written rise_capacitance and fall_capacitance, and every held and floating charge, is compared with a separate direct charge run (.measure INTEG in its own deck) within 3% or 0.05 fF, and `make lib` fails on a miss. tests/test_capacitance.py and tests/test_sim.py (ideal capacitor, hand calculation). The [[fault]] entries swap_cap_edges and held_charge are caught on inv_8; the pins where a swapped edge or a held charge could not be caught are listed in build/reports/capacitance.md. | — |
| R11 | chain figures sit at the step's noise | Chains run at a 0.5 ps step; hd inv_8's fan-out-of-one chain runs again at 0.25 ps first, and every td, tg and tp must agree within 0.5% or 0.1 ps, else the build stops; every chain's pair delays of stages 5 and 7 must agree within 0.5% (tests/test_chains.py, just past both). One stage's delay in the chain against the same stage alone on the recorded edge: tests/test_sim.py. | — |
| R12 | CI signs off committed libraries | CI runs `make lib`, which characterises every cell built so far (einvp_2 included), and each plain configuration's `lib` is that build; `[[rebuilt]]` compares it with libs/. `bash .ci/run` on a clean clone (figures in reports/build-r1-tt.md). | — |
| R13 | three_state_disable through a pull resistor measures the resistor | Z is held by an ideal source 10% of the swing off its driven rail, and the delay runs from TE's input threshold to the last crossing of 10% of the source's current before the edge (decks/point_disable.sp; tests/test_sim.py on tests/cases/disable_twice.sp, whose current falls through 10% twice, against a hand calculation, and disable_never.sp, which must fail); every column of a row is equal. The ss delay exceeds the tt delay at one point: tests/test_sim.py. | — |
| R14 | the expected 'tool:' row is rejected by the pending guard | The guard admits a 'tool:' row on an arcs item only for one exact item of a three-state cell in one configuration, with signoff's deck line quoted and its figures given, and only while the stand-in's last run covers that item and both parts pass (pending.tool_arcs_problems, pending.standin_problems; tests/test_pending.py). einvp_2 stays in both libraries. | — |
| R15 | ramp-driven tables predict rings short | Each chain's rising and falling stage outputs, normalised between the rails and in time by their 20-80% slew, are kept per cell, library and netlist (build/chains/LIBRARY/NETLIST/CELL.json) with a table in build/reports/chains.md. The chain-shaped driver (umber_ring/driver.py): one shape per library and netlist from the edges of stages 5 and 6 of every catalogue cell's fan-out-of-one chain, the median level by level, written as the library's normalized_driver_waveform and named on every input pin; every deck after the chains takes it (`--driver`). After each build the written tables' fixed point is set against every chain's tp (umber_ring/predict.py, build/predictions.json), and one stage per build is run again at its fixed point within 2% (a miss fails make lib). reports/driver.md: under the ramp the largest chain error is -18.57% (hdll plain nand3_2, fan-out 3), under the chain-shaped driver +6.03% (hd extracted inv_8, fan-out 1); signoff's arcs items name 'the library's driver waveform' for hd and hdll on the chain-shaped build. tests/test_driver.py (a ramp comes back a ramp, a tanh edge of known slew time, clipping, an edge that never crosses, the scaling by index x derate in hd and hdll, the choice in both orders), tests/test_predict.py (the fixed point against its closed-form solution off the grid and in the last interval, its failure within a count, the tied group read and its failures). The closed rings gate the predicted periods (R23). | — |
| R16 | C_Z depends on A and can exceed hd's first index | Z's charge with TE low is measured in Z's own edge window for both edges and both states of A; the state with the larger mean is written and both are reported (build/reports/tristate.md), each checked against its direct charge run; C_Z is measured before any sweep and checked against the first index_2 of every table of Z; on the extracted netlist (build at 33a67c7) C_Z was 3.93 fF, above hd's first two index_2 values, which became one column at C_Z + 0.5 fF, and the library's comment and build/reports/tristate.md said so. With resistance extracted as well, einvp_2 is in both extracted libraries again (C_Z 4.10 fF hd, 4.35 fF hdll). tests/test_tristate.py (the larger state in both orders, the gate just past 3% on Z, a grid just past C_Z). The [[fault]] einvp_te_high (TE high in the characteriser's run) is caught by the capacitance check. | — |
| R17 | the disable check by pull resistor can't agree with the held-source method | One point per edge (the middle index_1) by a second route: a DC sweep of TE gives the node voltage at which the held source's current has fallen to 10%, and the transient's node crosses it at the disable time (tristate.second_route). On the stack node between the enable device and Z's device the route agrees with the table within 1%; on the enable device's gate, as the review wrote it, it gives 91.5 and 8.0 ps against the table's 118.7 and 14.6 ps (hd), because the current into Z lags the gate while the stack node charges. The gate route is reported as a listed miss; the stack-node route gates the build (within 25% or 2 ps). tests/test_tristate.py (the interpolation on a worked case, crossings both ways, the bound just past). | — |
| R18 | the stand-in behind the 'tool:' row repeats the table | `make standin` (umber_ring/standin.py), after signoff in CI, for every einvp_2 arcs item: part 1, the project's deck at signoff's own load (the bare index) against signoff's ngspice_ps; part 2, direct runs at index − C_Z one and two thirds into the grid cell around signoff's point against the table; both within 5% or 2 ps, a miss fails CI. Part 1 missed once, at a 1.18 ns TE edge (59.94 ps against 56.49 to 56.91 ps): the project's enable deck then started Z at its rail by an initial condition, which settles the driver's stack node (1.41 V), while signoff pulls Z to the rail and lets go (1.18 V). The enable deck now pulls Z to its rail for 1 ns from the DC state and lets go as the edge starts (sweep.output_lines), and part 1 passes. One run of signoff with one 'tool:' row confirmed that the item is then opened, not failed (its report.json item carries `pending`). | — |
| R19 | einvp_2's floating output fails a one-point DC check | The DC truth table gives each disabling vector two rows, Z following a 10 MΩ pull to each rail, and each enabling vector a pull to the other rail that the driver must hold against (truth.logic_rows; tests/test_tristate.py). TE's held charge runs in transient with Z's initial condition at its driven level, and a held charge run whose output moves more than 10% of the swing within the window stops the job (charge.held_misses; tests/test_capacitance.py). | — |
| R20 | CI on 2 cores overruns with a second driver | CI builds and signs off the written (chain-shaped) driver only; `make driver-other` builds the ramp into build/driver/ramp and signs it off, and CI does not call it. Both builds' times are in reports/driver.md. | — |
| R21 | one module had become the house | characterise.py holds only the order of the stages (90 lines). target.py holds a build target and its paths and imports neither characterise.py nor any use case's module. Each use case's module owns its jobs, gate and report (capacitance.py, tristate.py, nldm.py with sweep.py, liberty.py, truth.py, chains.py with chain_report.py). tests/test_layout.py walks the package's imports, those inside functions included, and fails on a circle. It refuses the pair in tests/cases/imports_circle (alpha and beta import each other, beta's import inside a function) and fails on the garbled module in tests/cases/imports_garbled. In the CI run of this change, signoff's `[[rebuilt]]` compares the fresh build with libs/ in all four configurations. | — |
| R22 | einvp_2 misses its extracted median, and the RC attempt has no figure | cells.toml extracts einvp_2 with resistance (`extraction = "rc"`): extract.py runs extresist, and parasitics.merge_resistors joins each resistor network back into its net before netgen compares the netlist with the kit's (tests/test_extract.py, einvp_2 in RC). The miss is located per timing_type and table and in the kit's columns below C_Z + 0.5 fF (histograms.table_medians, kit_columns.split_errors; tests/test_histograms.py, tests/test_kit_columns.py; figures in reports/tristate.md): with capacitance only every table of einvp_2 ran fast, its own median 14.1% (hd) and 14.4% (hdll) (`make side CELLS=einvp_2 EXTRACTION=c` at bf3ad9d), and with resistance 7.8% and 7.6% (CI run of bf3ad9d), so einvp_2 is written into both extracted libraries. The disable wiggle is located (`make disable-current`, reports/disable-current.md): the step halved and quartered moves hd's 0 to Z delay by less than 0.1 ps and the current crosses 10% once, holding at 9.6 to 10.5% of its starting value until TE's edge ends; the delay now ends at the last crossing (R13). On the ramp hd's 0 to Z table still missed between points there (+2.13 ps on 42.43 ps after 6 insertions), so hd-extracted left einvp_2's three_state_disable out. On the chain-shaped driver the same table refines within the bound (the excluded build of make lib at 8ad8184 listed no miss), so the timing type is written again (reports/left-out.md). inv_8 and nand3_2 with resistance (`make side CELLS="inv_8 nand3_2" EXTRACTION=rc` at bf3ad9d): inv_8 6.7% and 5.3%, nand3_2 15.2% and 13.9%, against 5.7%, 6.9%, 5.0% and 4.8% with capacitance only, so the rest of the extracted build stays capacitance-only (reports/tristate.md). xor2_1 with resistance runs slower still against the kit (19.68% hd, 19.39% hdll, reports/left-out.md). | — |
| R23 | a ring miss that is not written can never fail CI | Timed paths: both input edges of every 11-stage chain of every written cell are gated in make lib (path_report.misses; a miss fails the build, printed by library, netlist, cell, N, fan-out and edge), checked before anything is left out; tests/test_paths.py (just past the bound both ways, a left-out cell listed). No path misses in reports/paths.md. `make pathcheck` sets the saved paths against their decks again without simulating (path_report.check; tests/test_paths.py: just past 10% both ways, the largest in both orders, a missing or garbled file and an edge with no deck figure failing by name), and the planted fault tests/faults/path_edge_swap.patch (one edge's STA delay against the other edge's deck) must make it fail in every configuration. Rings: every 11-stage closed ring of every written cell is gated in make lib against its predicted period (ring_period.misses; a miss fails the build, printed by cell, library, netlist, N and fan-out with its error), checked before anything is left out; tests/test_rings.py (just past the bound both ways, a left-out cell listed, the largest in both orders). The pending guard counts a period among the accuracy keys (tests/test_pending.py). A planted fault, tests/faults/ring_stage_rise.patch (t_stage taken as the rise delay alone), must be caught by `make ringcheck` of the configuration's own rings (a [[fault]] of every configuration, umber_ring/faults.py's list). Both faults were caught in all four configurations by `make signoff` on the build of ef8c2b6 (`make lib J=8`, then `make paths11` for both edges). | — |
| R24 | work left to make lib still runs in CI | .ci/run calls make setup, make test, make lib, make test-built, make signoff, make standin, make medians and make pending, and no other target; the other driver's build is `make driver-other`, the 31-stage paths `make paths31` and the paths report `make paths-report`. tests/test_reports.py holds every figure of the committed reports/paths.md (both lengths) to the bound. The 31-stage rings are `make rings31`, the step check `make rings-step` and the rings report `make rings-report`; tests/test_reports.py holds every figure of the committed reports/rings.md (both lengths) to the bound and reports/periods.csv to its written rows. | — |
| R25 | a left-out cell stops use case 4 and its row can never clear | signoff/exclude.toml leaves out a cell or one timing type of a cell, each with its measured error and its row in signoff/pending (`make pending` fails on an entry without its row: pending.left_out_problems, tests/test_pending.py). Every build characterises what is left out, the cells whole, into build/lib/LIBRARY/NETLIST/excluded/ beside the written cells, never copied to libs/ (target.make_targets, liberty.write_target; tests/test_tristate.py); there a table past the refinement cap is kept and its miss listed (nldm.refine_all; tests/test_nldm.py). `make signoff-excluded`, outside CI, judges those builds on the same configurations and locked limits. A cell left out whole (hdll-extracted einvp_2; until reports/left-out.md, hd-extracted and hdll-extracted xor2_1 too) has its chains run and predicted (build/predictions.json) and are mapped and timed against their excluded build and listed in reports/paths.md (paths.path_jobs). Their rings are closed and predicted from their excluded build and listed in reports/rings.md (ring_run.ring_jobs takes the paths' cells). An excluded build whose written twin keeps the cell (hd-extracted einvp_2 while its three_state_disable was left out) takes the written build's chains (chains.shared, tests/test_chains.py). | — |
| R26 | the driver choice rests on figures nobody measures | Both drivers are built whole and signed off: the written one by the four configurations CI runs, the other by signoff/driver/*.toml, which include the same locked limits and point at build/driver/ramp (`make driver-other`). reports/driver.md sets each chain's error, signoff's verdicts and every cell's own kit median side by side and applies the choice (driver.choose): under the ramp 12 (configuration, cell) pairs miss a chain, under the chain-shaped driver 3 miss their own kit median (hd-extracted xor2_1, hdll-extracted einvp_2 and xor2_1), so the chain-shaped driver is written and those three left their libraries (signoff/exclude.toml) with both drivers' errors on their rows. xor2_1 came back into both extracted libraries with the kit's ramp on its own pins (cells.toml `kit_driver`), under which its median, arcs, rings and paths hold; hdll-extracted einvp_2 stays out (reports/left-out.md). | — |
| R27 | extracted C_Z above two shipped index_2 values | nldm.adjust_loads keeps index_2 strictly increasing: the first value not above C_Z moves to C_Z + 0.5 fF and the others not above C_Z are dropped. A shipped value between C_Z and C_Z + 0.5 fF stays and comes before the moved column. The library comment and build/reports/tristate.md name the move and the dropped values (tristate.load_moves). einvp_2's kit median in the kit's columns below C_Z + 0.5 fF and in the rest is in reports/tristate.md (kit_columns). tests/test_tristate.py (a grid just past C_Z, C_Z above two and above three index values, a value between C_Z and C_Z + 0.5 fF kept in order, the comment's text). | — |
| R28 | the kit's ff and ss tables are shifted against the models, so the exclusion rule could empty the corner libraries | Nothing of the corners is built: no corner shift is measured and no ff or ss library exists. | hd-plain:liberty:ff/present, hd-plain:liberty:ss/present and the same rows of the other three configurations |
| R29 | a fixed 2 ns reference separation breaks the flop's constraints at ss | constraint.start_separation (both full ramps plus twice the corner's slowest clock-to-Q) and constraint.reference_control (doubling until the clock-to-Q moves by less than 0.1%, at most 8 doublings, in the deck's control loop). tests/test_constraint.py: the start at hd ss's slowest point (5 ns slews, 10% to 90%, 0.9 ns clock-to-Q) is 14.3 ns, beyond the kit's 4.85 ns setup; the doubling on a synthetic RC cell settles where a hand calculation says, and fails by name after too few doublings; the reference's last run judged as the far end finds the same constraint. make lib runs every sdfrtp_1 table this way at tt. The points after a table's first are bisected in a bracket seeded by the points before it (flop_deck.seeds), both of whose ends are judged runs, the reference separation judged only where a seeded end does not bracket the value: tests/test_constraint.py seeds on both sides and outside the bracket, tests/test_flop_deck.py finds a seeded hold of hd plain D within 0.2 ps of it alone, and hdll plain's tables came within 0.114 ps of the unseeded build of d440b8e (README, Constraints). No constraint is run at ss yet. | the ss corner rows |
| R30 | the header and flop rules are sky130's, and sg13g2's Liberty lacks them | header.constraint_tables places each axis by its template's variable_1 and variable_2, and header.degrade_pct reads violation_delay_degrade_pct from the cell's constraint groups, a missing one failing by name where the kit writes it; constraint.criterion_matches stops the job where it differs from the project's 10%. tests/test_constraint_tables.py: a table written in both variable orders with asymmetric values reads the same, a template with other variables fails, and both sky130 libraries' sdfrtp_1 give 10. The writer names its constraint templates by their variable order (flop_liberty.template_name; tests/test_liberty.py). No sg13g2 header rule is built. | umber:release-2:sg13g2 |
| R31 | CI can't hold the flop and sg13g2, and the whole-build target is a multiple off | The flop's decks have their own step, 4 ps in the setup decks and 5 ps in the others: tests/test_flop_deck.py halves it at the fastest point of each kind (setup, hold, recovery, removal, pulse width), where the constraint must move by less than 0.5 ps (D's setup moved 0.55 ps at 5 ps). make lib builds the flop in all four configurations, its decks first; the chain step went from 0.5 to 1 ps (tests/test_chains.py: hd inv_8 and nand3_2 move by less than 0.2% at half of it) and the rings from 20 to 10 periods to pay for part of it. The flop's job time per configuration is in reports/build-r1-tt.md. Each constraint point after a table's first is bisected in a bracket seeded by the points before it (R29): hd plain's hold deck of D rising, written by flop_deck.deck with the code of 4b4b111 with seeds and without, took 60.4 s of user time against 90.5 s, the two `ngspice -b` runs side by side beside other work, and found the same values. The rings went from 10 to 6 periods, the last 4 averaged, under the same settling check: its largest figure was 0.019% over hdll plain's 12 rings at 10 periods (`make lib LIBS=hdll NETS=plain` with the code of db45a4b) and 0.031% over the 48 rings at 6 periods (`make lib J=6` at 4b4b111), against 0.5%, and those 12 rings' periods moved by -0.028% to +0.008% between the two. The path decks run on KLU. `.ci/run` of db45a4b on 2 cores took 5668 s, 19 minutes past the 75-minute budget and inside the 120-minute limit; the CI runner of record, 8 cores, took 2093 s on 9483dd8. What would bring the 2-core run under, none built: each constraint deck's set-up clock pulse replaced by a DC start with RESET_B low where Q starts at 0 (about a quarter of each run), and hold's capture lead taken from the clock's threshold time rather than its full ramp. No gate was dropped. | none |
| R32 | a 'tool:' row for the flop's constraints fails the guard and leaves the constraints unchecked | No constraint takes a 'tool:' row or `differs`. make lib runs each written table again at one point (flop_build.second_jobs): the cell must pass at the value and fail 30% short of it (tests/test_flop_build.py holds both ends and the mirrored short side of a negative value to hand figures), and `make flopcheck` finds each table again first, which the bisect_sides fault must fail. signoff's arcs check judged each setup, hold, recovery, removal and pulse width at one grid point in all four configurations (`make signoff` on the build of d440b8e), every item passed. | none |
| R33 | the kit's 3 × 3 constraint grid can't hold the setup's fall with CLK's slew, and nothing gated looks between its points | Every setup, hold, recovery and removal table is refined by nldm.Table's rule from its shipped grid, each point run by every sensitising state and the larger written (flop_refine.ConstraintTable), at most 10 insertions an axis and 2,000 bisections a configuration; built by `make constraints` into libs/LIBRARY/NETLIST/constraints__tt.json (cb1d538, all four configurations: 1015 to 1886 bisections, every table refined to its bound, none left out). Each table's gate point, a third into the first interval of index_1 and the last of index_2, is bisected afresh by every make lib and must agree with the written Liberty within 5% or 2 ps (flop_gate.gate_rows), or CI fails. The `.ci/run` of cdac8ad (6 cores) ran every gate afresh and every table of the four configurations held; the largest against its bound: hd plain SCE setup_rising fall_constraint −9.94 ps on 411.86 ps (−2.4%), hd extracted CLK's low pulse +4.29 ps on 202.38 ps (+2.1%), hdll plain RESET_B's pulse +5.91 ps on 219.41 ps (+2.7%), hdll extracted SCE hold_rising fall_constraint +7.98 ps on −376.84 ps (2.1%). tests/test_flop_refine.py: a knee inserts on the clock's axis alone; a centre just past half the bound inserts and one just within does not, both signs; a negative value's bound on its size; the insertion limit just past fails by name; the bisection count just past its limit fails by name; the gate point off the grid in both axes and in the last interval of index_2, never among the refined points; gate rows against hand values on tests/cases/gate_tables.lib (a twisted table, both template orders, a pulse width), just past 5% and 2 ps in both signs, a missing, garbled or NaN row. The kit_grid_constraints fault must fail `make flopcheck` on RESET_B's recovery in all four configurations; the shipped grid misses its gate point by 17.29 to 33.17 ps. D's setup_rising rise_constraint, where R33 saw the knee at a constrained slew of 0.01 ns, misses its gate point (0.833 ns) past the bound in hd plain alone: the gate point of the plan sits in the last interval of index_2, away from that knee, so the gate there sees the knee only through the clock's axis. | none |
| R34 | "passes at the interpolated value" fails good tables | The gate judges agreement only (flop_gate.within_gate). "Passes at the written value, fails 30% short" stays at the shipped grid's middle point (flop_second.second_point reads the table's shipped index; tests/test_flop_refine.py checks a refined table's second point is (0.5, 0.5)). | none |
| R36 | refinement can take CI past its limit, and 6 insertions per axis does not bound the time | The constraint bisections of a configuration are counted and bounded at 2,000 (flop_refine.count; tests/test_flop_refine.py just past the limit, and per configuration). `make constraints J=8` at cb1d538 took 33.6 minutes on 8 cores and 2522 to 3846 s of jobs a configuration against 400 to 560 s for the shipped grid alone, about 13,200 s in all, which the 2-core CI (3346 s at 712033a) can't take within 75 minutes. So the refined tables are built by their own target and committed with the digest of their sources; make lib reads them, and CI runs the off-grid gate, the second run and the methods' comparison on them. A stale file must stand on `umber:stale:CONFIGURATION.tt.constraints` naming its changed files (flop_constraints.stale_problems in `make pending` and tests/test_flop_constraints.py: a changed file, a row not naming it, a row on a fresh file, a missing and a garbled digest, a missing source; the module list held to the import graph). | umber:stale:hd-plain.tt.constraints and the same rows of the other three configurations: umber_ring/flop_constraints.py moved after make constraints (make lib's reading of the file was made stricter), so the committed files stand stale until make constraints is run again |
| R37 | pulse widths meet the drawable minimum inside the grid | flop_pulse finds the slew between the last shipped needed width and the first narrowest-drawn one where the drawable minimum takes over (a line through the last two needed widths, halving after two trials on one side, at most 10 trials, until the written width at both ends differs by at most half the bound) and inserts it; above it the minimum is written exactly and not refined, below it the one axis is refined. Every pulse table of the four configurations found it in 4 to 7 trials (cb1d538, 0.039 to 0.415 ns). The gate lies a third into the first interval below that slew. tests/test_flop_refine.py: the slew found on a synthetic pulse table with the bracket's ends within half the bound, one axis refined below it, a table that never meets the minimum refined whole, a narrowest pulse that passes before a slower one fails fails by name, the trial slew by hand. | none |
| R35 | a DC start with the clear can't store a 1, and Illinois needs a sign change that hold and removal lack | constraint.bisect_control takes Illinois steps on g = m - 1.1 m_ref once its far end passed with g < 0 and its near end failed with a late capture (g > 0), and halves the bracket while either end lacks its g; the judge alone moves the ends. Setup, recovery and CLK's pulse widths take them (flop_scenarios.Scenario.secant); hold, removal and RESET_B's pulse halve. tests/test_constraint.py: a synthetic cell whose delay degrades as a flop's (two RC sources into one node) gives the hand-computed 131.7 ps in 8 steps against 12 by halving, a near end that never crosses is halved first, a step count just past its limit fails by name, a negative constraint (-30.2 ps), the root near either end, a measure without its limit. make lib finds D's rising setup, recovery and CLK's high pulse again by halving at their second point and fails past 0.5 ps (flop_second.method_misses; tests/test_flop_second.py just past the bound both ways, a missing and a garbled value). The DC start was built and measured on every grid point of the four configurations against the set-up pulse: CLK's low pulse width came out up to 2.93 ps shorter, the setups at the 0.01 ns clock up to 1.06 ps, and on hdll extracted the low pulse width stays 3.3 ps apart after 2 to 20 ns, so the set-up pulse was kept (README, Constraints). Comparing those runs showed the set-up pulse 50 ps before the deck's next edge, as built up to 79ce6b3, had set D's falling setup 13 ps long in hdll extracted; the next edge now comes a window later (flop_deck.WAIT; tests/test_flop_deck.py doubles it). | none: the DC start was measured and not kept |

## Cases of the second review

The second review read the plan before anything was simulated and found three cases, which are the findings R12 to R14. Each row names its R row and what covers it now.

| id | finding | built so far, and what covers it | not built yet (signoff/pending) |
|---|---|---|---|
| case 1 | CI signs off committed libraries (R12) | The plan's CI built a sample and gave signoff the committed files, so an arc type outside the sample could break in the characteriser while the old files still passed. Its budget also came to 154 core-minutes rather than about 120. CI now builds every cell with `make lib` and signs off that build, which `[[rebuilt]]` compares with libs/. `bash .ci/run` on a clean clone (times in reports/build-r1-tt.md). | — |
| case 2 | three_state_disable through a pull resistor measures the resistor (R13) | A resistor that keeps Z within 1% of its rail at ss has a time constant with the load far longer than the driver's turn-off, so the table would carry 0.105·R·C rather than the cell. tests/cases/einvp2_disable_ss.sp as committed in 98c585a (ngspice-45, the kit's hd einvp_2 at ss, 1.44 V and −40 °C, 50 fF on Z, TE falling over 83 ps) places 10 kΩ, 100 kΩ and 500 kΩ from Z to ground. Z sits at 0.270, 1.312 and 1.417 V before the edge and moves 10% of the swing 0.52, 0.78 and 3.27 ns after TE's 50% point, while the driver's current falls to 10% after 0.20, 0.25 and 0.32 ns. The held source of R13 replaced the resistor. The DC route of R17 replaced the case's check against a resistor run less 0.105·R·C, because the resistor also drains C_Z and the stack node. tests/test_sim.py (ss above tt at one point) and tests/test_tristate.py (the route). | — |
| case 3 | the expected 'tool:' row for einvp_2 and the pending guard (R14) | The first build's guard rejected every row that could cover a delay or slew, so the plan's expected 'tool:' row would have failed CI. The guard now admits such a row on one exact arcs item of a three-state cell, with signoff's deck line and figures quoted, while `make standin` covers that item and passes both its parts (tests/test_pending.py, `make pending` in CI). signoff's failure on those items does not take einvp_2 out of the plain libraries, and its 'tool:' rows stand in signoff/pending. | — |
