Second review of the plan: cases that held
==========================================

The second review found its cases by reading the plan and the specification; nothing was
simulated then. Each case below was read against the plan and the build of the first cells
(inv_8 and nand3_2, hd and hdll, tt, plain). What was run for each is said.

1. CI signs off committed libraries
-----------------------------------

Held for the plan. Its CI built a sample and gave signoff the committed files, so an arc type
outside the sample could break in the characteriser while the old files still passed. The
plan's budget also added to 154 core-minutes, not about 120.

Now: CI runs ``make lib``, which characterises every cell built so far, and each plain
configuration points its ``lib`` at that fresh build; ``[[rebuilt]]`` compares it with libs/.
At commit 2855e9d (five cells, both libraries) ``make lib`` took 314 s on this machine's
8 cores, and the jobs of hd and hdll add up to 1335 s and 903 s of one worker
(reports/build-r1-tt-plain.md). CI on a clean clone of that commit, pinned to two cores, took
1256 s. Status: fixed. When
the build outgrows 60 minutes on 2 cores, the case's rule stands: build all cells, simulate grid
points and centres first, and leave the 31-stage rings to ``make lib``.

2. The three_state_disable delay measures the pull resistor
-----------------------------------------------------------

Held for the plan. A pull resistor large enough to keep Z within 1% of its rail at ss has a time
constant with the load far longer than the driver's turn-off, so the table would carry
0.105·R·C rather than the cell. Run (the deck tests/cases/einvp2_disable_ss.sp as committed in 98c585a, ngspice-45, the kit's hd
einvp_2 at ss, 1.44 V, −40 °C, 50 fF on Z, TE falling over 83 ps): with 10 kΩ, 100 kΩ and
500 kΩ to ground, Z sits at 0.270 V, 1.312 V and 1.417 V before the edge (500 kΩ is still 1.6%
off the rail). Z has moved 10% of the swing 0.52, 0.78 and 3.27 ns after TE's 50% point; the
driver's current has fallen to 10% after 0.20, 0.25 and 0.32 ns. The resistor, not the cell,
sets the bench's figure. Rule for
when einvp_2 is built: tabulate the time for the driver's current to fall to 10%, with Z held by
a source 10% of the swing off its rail, and check one point against a resistor run with its
0.105·R·C subtracted. Status: not built yet; pending row ``umber:einvp_2:disable-measure``.

3. The expected 'tool:' row for einvp_2 and the pending guard
-------------------------------------------------------------

Held for the plan, by reasoning; not run, since einvp_2 is not built. The guard written now
(``umber_ring/pending.py``) rejects every row that could cover a delay or slew, so the plan's
expected 'tool:' row would fail CI. Rule for when einvp_2 is built: the guard accepts a 'tool:'
row only if it names einvp_2's affected arcs, and only while the project's own index − C_Z gate
covers the same points and passes; signoff's failure there does not take the cell out of the
library. Status: not built yet; pending row ``umber:einvp_2:tool-row-guard``.
