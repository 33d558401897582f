# The project's review table

One row per finding of the first design review (findings R1 to R11). Each names the test or run
that covers the part built so far, and the pending row where a part is not built yet. "Built"
means in this repository now; nothing here says more than the named test or run checks.

| id | finding | built so far, and what covers it | not built yet (signoff/pending) |
|---|---|---|---|
| R1 | three-state load counted twice | Plain outputs carry no capacitance attribute: tests/test_liberty.py (round trip). The load of a plain output is the index value: nldm.point_block. | einvp_2 with its index − C_Z load and max_capacitance: `*-plain:liberty:*einvp_2/tt/present`; the expected 'tool:' row and its guard rule: `umber:einvp_2:tool-row-guard` |
| R2 | hdll plain netlist is CDL | kit.convert_cdl (M → X, sky130_fd_pr__ names, w l m mult sa sb sd kept, topography area perim dropped): tests/test_kit.py on tests/cases/cdl_snippet.cdl. hdll-plain sets neither netlist nor parasitics; `signoff run signoff/hdll-plain.toml` passes arcs on inv_8 and nand3_2, so signoff's own conversion and the project's agree at the points it chose. | — |
| R3 | "slowest state at each grid point" is no circuit | One timing group per sensitising side state with `when` and `sdf_cond`: logic.SideState, tests/test_logic.py (o22ai three per pin, nand3 one, xor one of each sense), tests/test_liberty.py (round trip of when and sdf_cond). o22ai_1 (three groups per pin), mux2i_1 (two per pin, S one of each sense) and xor2_1 (one of each sense per pin) pass signoff's liberty and arcs checks in hd-plain and hdll-plain, whose arcs check takes each delay against the slowest state its `when` allows. OpenSTA under set_case_analysis takes the matching group: tests/test_sta.py (sta/case.tcl, mux2i_1 A0 with A1=0 and A1=1, off the grid). No default group is written: OpenSTA, Yosys and signoff read the files without one. | — |
| R4 | xor2_1's slowest state does not invert | Chain ties in cells.toml for every cell (xor2_1: A with B=1; mux2i_1: A0 with S=0, A1=0; o22ai_1: A1 with A2=0, B1=B2=1); cells.tie_inverts is checked for every cell before a build (characterise.run) and by tests/test_logic.py, with a non-inverting tie (xor2 with B=0) that must be refused. | the DC run of the open chain: `umber:tie:open-chain-dc` |
| R5 | Yosys mapping collapses the chain | — | `umber:usecase:4-rings` |
| R6 | side-held Miller part is not pure feedthrough in stacks | — | `umber:usecase:2-split` |
| R7 | three_state_disable 10% point referred to the rail | — | `umber:einvp_2:disable-measure` (with the rule of the second review's case 2) |
| R8 | a 10 ps step misses the 2 ps bound | Per point tmax = max(0.5 ps, edge/50), at most 5 ps (nldm.point_block); `.temp` from the corner in every deck. tests/test_sim.py halves the step on one hd and one hdll point and compares every table kind (0.2 ps or 0.5%). | — |
| R9 | CI on 2 cores takes about an hour | One ngspice job per (cell, related_pin, side state): o22ai_1's twelve groups are twelve jobs. Each transient stops once the input edge is over and the output is 10% of the swing past its far slew threshold (a third of the time, the same tables: tests/test_sim.py covers a slow edge whose output switches before the input's 50% point). CI builds every cell built so far afresh and signoff judges that build; `[[rebuilt]]` ties it to libs/. `characterise` prints each library's build time, .ci/run its own; the figures are in reports/build-r1-tt-plain.md. | the fixed CI sample (ci/sample.toml) is not needed while the whole build fits |
| R10 | whole-event charge makes rise equal fall | The charge is integrated over the input's own edge (capacitance.windows); every written rise_capacitance and fall_capacitance is compared with a separate direct charge run (.measure INTEG in its own deck) within 3% or 0.05 fF, and `make lib` fails on a miss. tests/test_capacitance.py and tests/test_sim.py (ideal capacitor, hand calculation). The swapped-edge [[fault]] (tests/faults/swap_cap_edges.patch) is caught on inv_8; nand3_2 A, whose edges lie within the bound of each other, is listed as a miss in build/reports/capacitance.md. | the held and clamp-held parts: `umber:usecase:2-split` |
| R11 | chain figures sit at the step's noise | — | `umber:usecase:3-chains` |
