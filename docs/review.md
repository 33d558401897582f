# The project's review table

One row per finding of the first design review (findings R1 to R11). Each names the test or run
that covers the part built so far, and the pending row where a part is not built yet. "Built"
means in this repository now; nothing here says more than the named test or run checks.

| id | finding | built so far, and what covers it | not built yet (signoff/pending) |
|---|---|---|---|
| R1 | three-state load counted twice | Plain outputs carry no capacitance attribute: tests/test_liberty.py (round trip). The load of a plain output is the index value: nldm.point_block. | einvp_2 with its index − C_Z load and max_capacitance: `*-plain:liberty:*einvp_2/tt/present`; the expected 'tool:' row and its guard rule: `umber:einvp_2:tool-row-guard` |
| R2 | hdll plain netlist is CDL | kit.convert_cdl (M → X, sky130_fd_pr__ names, w l m mult sa sb sd kept, topography area perim dropped): tests/test_kit.py on tests/cases/cdl_snippet.cdl. hdll-plain sets neither netlist nor parasitics; `signoff run signoff/hdll-plain.toml` passes arcs on inv_8 and nand3_2, so signoff's own conversion and the project's agree at the points it chose. | — |
| R3 | "slowest state at each grid point" is no circuit | One timing group per sensitising side state with `when` and `sdf_cond`: logic.SideState, tests/test_logic.py (o22ai three per pin, nand3 one), tests/test_liberty.py (round trip of when and sdf_cond). nand3_2's groups pass signoff's liberty and arcs checks. | cells with several states per pin (o22ai_1, mux2i_1, xor2_1): `*-plain:liberty:*/tt/present` rows (issue 3) |
| R4 | xor2_1's slowest state does not invert | Chain ties in cells.toml; cells.tie_inverts is checked for every cell before a build (characterise.run) and by tests/test_logic.py, with a non-inverting tie that must be refused. | xor2_1: `*-plain:liberty:*xor2_1/tt/present`; the DC run of the open chain: `umber:tie:open-chain-dc` |
| R5 | Yosys mapping collapses the chain | — | `umber:usecase:4-rings` |
| R6 | side-held Miller part is not pure feedthrough in stacks | — | `umber:usecase:2-split` |
| R7 | three_state_disable 10% point referred to the rail | — | `umber:einvp_2:disable-measure` (with the rule of the second review's case 2) |
| R8 | a 10 ps step misses the 2 ps bound | Per point tmax = max(0.5 ps, edge/50), at most 5 ps (nldm.point_block); `.temp` from the corner in every deck. tests/test_sim.py halves the step on one hd and one hdll point and compares every table kind (0.2 ps or 0.5%). | — |
| R9 | CI on 2 cores takes about an hour | One ngspice job per (cell, related_pin, side state); the first deck of each sweep simulates grid points and midpoints. CI builds every cell built so far afresh and signoff judges that build; `[[rebuilt]]` ties it to libs/. .ci/run prints its own time. | the fixed CI sample (ci/sample.toml) is not needed while the whole build fits |
| R10 | whole-event charge makes rise equal fall | The charge is integrated over the input's own edge (capacitance.windows); every written rise_capacitance and fall_capacitance is compared with a separate direct charge run (.measure INTEG in its own deck) within 3% or 0.05 fF, and `make lib` fails on a miss. tests/test_capacitance.py and tests/test_sim.py (ideal capacitor, hand calculation). The swapped-edge [[fault]] (tests/faults/swap_cap_edges.patch) is caught on inv_8; nand3_2 A, whose edges lie within the bound of each other, is listed as a miss in build/reports/capacitance.md. | the held and clamp-held parts: `umber:usecase:2-split` |
| R11 | chain figures sit at the step's noise | — | `umber:usecase:3-chains` |
