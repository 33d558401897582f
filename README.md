# umber-ring

umber-ring characterises sky130 standard cells in ngspice and writes Liberty that OpenSTA and
Yosys read. It simulates each sky130_fd_sc_hdll cell beside its sky130_fd_sc_hd twin, with the
kit's device models (libs.tech/combined), and writes one Liberty file per library, netlist and
corner. Every table and capacitance in a written file comes from the project's own ngspice runs;
the shipped Liberty gives only its header values and its starting index grids.

The plan is the architecture document of the project (shared with its design review); the cells,
corners and netlists not built yet stand in `signoff/pending`, each with its reason.

## The two commands

    make lib     # set-up (a venv in .venv with the package) and the main job on the embedded default
    make test    # set-up and the tests (pytest)

`make lib` runs `python -m umber_ring characterise --library hd hdll --netlist plain extracted
--corner tt`: inv_8, nand3_2, o22ai_1, mux2i_1, xor2_1 and einvp_2 of both libraries at
tt_025C_1v80, on the kit's own netlists (plain) and on netlists re-extracted from the kit's layout
(extracted). It writes `build/lib/<library>/<netlist>/<library>__tt.lib`. `make libs` copies them
into `libs/`, the committed copies. `-j` defaults to the number of cores (`make lib J=2`).

`make test` leaves out the tests marked `built`, which read the Liberty of a finished `make lib`,
because CI runs `make test` beside `make lib`. `make test-built` runs them once `make lib` is done
(CI runs it before `make signoff`) and fails naming the library when it does not exist.

## What a build does

1. Reads the shipped Liberty's header (units, thresholds, slew_derate_from_library, operating
   conditions, voltage_map, hd's normalized_driver_waveform) and each arc's index_1 and index_2.
2. Writes each cell's netlist and the corner's section of the model library. plain: hd's kit
   SPICE as it is, hdll's CDL converted to ngspice X lines. extracted: Magic reads the kit's GDS
   (magic/extract.tcl, capacitance only, `ext2spice cthresh 0`; resistance too for a cell whose
   catalogue entry says `extraction = "rc"`, which einvp_2's does), the ports are put in the kit's
   order, and netgen must match the devices with the kit's netlist, its resistor networks merged
   back into their nets, or the job stops naming the cell.
3. Runs a DC truth table of every cell against its function in cells.toml; a vector off by more
   than 10% of the rail stops the job. A three-state output must follow a 10 MΩ pull to each rail
   while disabled and hold against one while enabled.
4. Runs each cell's chains (below). Their characteristic slews are the edges of the charge runs
   and, with the fan-out-of-one loads, the operating points that join the tables' indices.
5. Measures the charge each driver delivers over the input's own edge window, with each edge at
   the chain's characteristic slew of that edge and a fan-out-of-one load, for every input and edge three times: with the output
   switching, held static by a side input at its controlling value (the `held` states of
   cells.toml), and clamped at its rail by an ideal source. A three-state output is measured with
   its driver off in every data state. Every charge is checked against a separate direct charge
   run (3% or 0.05 fF), and a held output that moves more than 10% of the swing stops the job.
6. Sweeps every (cell, related_pin, side state) with both edges of the related pin: the shipped
   grid points and every grid cell's centre first, then the edge midpoints of each cell whose
   centre errs past 2.5% or 1 ps against bilinear interpolation, and midpoint rows and columns
   inserted where they are needed (at most 6 per axis per table). The
   operating points then join every table of the cell, their grid points simulated in one more
   deck.
7. Builds every flop of the catalogue (below), its delay arcs first, beside steps 3 and 4. Its
   constraint tables are read from libs/ (make constraints, below) and judged at their gate
   points afresh.
8. Writes the Liberty to a temporary file and renames it.

A failed ngspice run, measure or parse stops the job and names its deck (under `build/run/`).

## Parts left out, and side runs

A cell, a flop, or one timing type of a cell, whose model misses is left out of a written library by an
entry in signoff/exclude.toml with its measured error, and stands in signoff/pending on its row
(`CONFIGURATION:liberty:CELL/tt/present` for a cell, `umber:left-out:CONFIGURATION.CELL.TIMING_TYPE`
for a timing type; `make pending` fails on an entry without its row). Every build still
characterises what is left out, the cells whole, into `build/lib/<library>/<netlist>/excluded/`,
beside the written cells of that library, and never copies it to libs/. There a table that does
not refine within the bound is kept and its miss reported, where the written build stops, and the
capacitance gate's and the disable route's misses are listed instead of failing. `make
signoff-excluded`, which CI does not run, judges those builds on the same configurations and
locked limits (`signoff run signoff/NAME.toml -D lib=...`) and prints each cell's own kit median.

`make side CELLS="inv_8 nand3_2" EXTRACTION=rc` is a side run on the extracted netlists that
writes nothing to the written build: it characterises the cells named, extracted as EXTRACTION
says and none left out, into `build/side/EXTRACTION/` (`UMBER_BUILD`, a folder under the project,
moves the whole build), runs signoff's reference check on it and prints each cell's kit median
per timing_type and table. CI does not run it.

## Pin capacitance

| figure | definition |
|---|---|
| rise_capacitance, fall_capacitance | the switching charge of the edge over the swing |
| capacitance | their mean |
| Miller part (side), per edge | switching less side-held charge, over the swing |
| Miller part (clamp), per edge | switching less clamp-held charge, over the swing |

Each charge run holds the other inputs in one state, and no other state is measured. The chain pin
takes the chain's ties in cells.toml, and an enable pin takes the data inputs at 0 (einvp_2's TE
with A = 0). Any other pin takes the first state in binary count (side pins sorted by name) in
which the output follows it (o22ai_1's A2 with A1 = B1 = 0 and B2 = 1, mux2i_1's S with A0 = 0 and
A1 = 1, xor2_1's B with A = 0). Where a pin switches the output in several states, the charge can
differ between them by more than the direct run's bound, so a direct run in another state does not
check the written value.

The held charges and both Miller parts are reported in build/reports/capacitance.md (a copy of a
run is in reports/), hd beside hdll for each netlist. Inside a series stack (nand3_2, o22ai_1)
the two Miller parts differ, because the side input that holds the output also turns off a
device of the stack and changes its channel charge.

## Chains

Eleven identical stages of each cell, side inputs at the chain's ties, fan-outs 1 and 3, the
head driven by the library's driver waveform at the middle index_1 slew and the last stage
loaded by a twelfth, at a 0.5 ps step; one rising and one falling head edge, each from a DC
start. A DC run at each head level must show eleven inversions first.

| figure | definition |
|---|---|
| td | stage input leaving its rail to the stage output leaving its rail (tdf for a falling output, tdr for a rising one); a node leaves a rail at its last crossing of the rail offset by 1 mV into the swing |
| tg, tp | td of stages k and k + 1; the time between like edges of nodes k − 1 and k + 1 at VDD/2 |
| overshoot, undershoot | a falling output's peak above VDD, a rising output's below 0, with their times |
| characteristic slew | the 20–80% slew of stages 5 to 8 over slew_derate_from_library, fan-out 1 |

A chain has converged when the pair delays of stages 5 and 7 agree within 0.5%; hd inv_8's chain
also runs at half the step and must agree within 0.5% or 0.1 ps. build/reports/chains.md holds
every chain's figures, the least-squares fit of tg against tp, and the overshoot beside eqn. 10
of Initial delays due to capacitive feedthrough in CMOS inverter chains. The characteristic
edges are in build/chains/.

## Stacks

nand3_2's NMOS series chain, read from each netlist (plain and extracted, both libraries), is
reduced as Modeling the operation of the transistor chain in CMOS gates, Section II, reduces it:
fingers on the same gate and channel nodes merged, the device at Y kept, the devices below it
replaced by one of width 1/(1/W1 + ... + 1/Wn) (eqn. 1), l kept, on B's input. A node of the
chain that reaches more or fewer than one device below it stops the job by name. One deck per
library, netlist and case (A, B and C rising together; A alone with B and C high) runs the cell
as drawn, with its fingers merged, reduced, and reduced with the top device's fingers as drawn,
side by side on one input, each loading the A input of a full nand3_2, at every index_1 slew of
nand3_2's cell_fall. Figures: fall delay and transition as the library measures them, the largest
output difference from the full cell as a share of VDD, and where the full cell's top device
leaves saturation against the input's end (the fast and slow inputs of the reference's Section
III). build/reports/stacks.md holds them; it is a comparison, and no bound on it fails the build.
`make stacks` runs them on the last build's netlists and driver and copies the report to
reports/stacks.md; make lib and CI do not run them.

## Driver waveform

Every deck that drives an input after the chains (the charge runs, sweeps, three-state decks,
stacks and the direct runs below) drives it with the build's driver, `--driver ramp|chain`
(`make lib DRIVER=...`; make lib's own is umber_ring/driver.py's WRITTEN, reports/driver.md gives
the choice). ramp: the kit's own, hd's normalized_driver_waveform (a ramp) and hdll's straight
ramp. chain: one shape per library and netlist, made by the build from the fan-out-of-one chains
of all its catalogue cells (those signoff/exclude.toml leaves out too, so that leaving a cell out
does not move the shape): the rising and mirrored falling edges of stages 5 and 6, each normalised to
its own slew thresholds (0 and 1 where it crosses 1% and 99%, a dip before the edge clipped at the
rail), per cell the mean of each direction, and the shape the median of all of them level by
level; a falling input is its mirror. It is written as the library's normalized_driver_waveform
(`umber_chain`, times at index_1 × slew_derate_from_library between the slew thresholds) and named
by driver_waveform_rise and driver_waveform_fall on every input pin, hdll's included, so that
signoff's arcs check drives the tables on the edge they were made with. The chains themselves
keep the kit's driver at their head, as the shape is made from them; their stages 5 to 8 have
converged by then.

An input that the catalogue names under `kit_driver` for a configuration is driven there by the
kit's straight ramp instead, in every deck that drives it. xor2_1's A and B take it on both
extracted netlists (`kit_driver = { hd-extracted = ["A", "B"], hdll-extracted = ["A", "B"] }`),
where its tables on the chain-shaped driver lie past the kit median's bound. The library then
holds two normalized_driver_waveform groups, `umber_chain` and `umber_ramp` (the kit's ramp
written out, its slew thresholds index_1 × slew_derate_from_library apart, the same times as hd's
shipped `ramp`), and that pin names `umber_ramp` in driver_waveform_rise and driver_waveform_fall.
signoff's arcs check drives each pin by the waveform it names (seen in its decks: a two-point PWL
on such a pin, the chain's shape on the others), and OpenSTA's write_path_spice does the same for
the first stage of a path. A pin that names a waveform the library lacks stops the write. That
pin's tables hold for an input edge shaped as the kit's, so a real gate driving it (whose edge is
chain-shaped) is predicted with the ramp's error. reports/left-out.md gives xor2_1's rings and
paths on it.

After the Liberty is written, each chain's stage-pair delay is predicted from the written tables'
fixed point (the tied state's timing groups; the next stage's rise or fall capacitance times the
fan-out as the load, C_Z added for einvp_2; at most 200 rounds) and set against the chain's tp
(build/predictions.json; reported, not gated: the rings gate them). For each written build, the
fan-out-of-one chain of its largest error is run once more as a single stage at the fixed point's
slews and lumped loads, and the tables must agree within 2%, or make lib fails.

`make driver-other` builds the driver make lib does not write into build/driver/ramp and runs
signoff/driver/*.toml on it (the same locked limits) and each cell's own median; CI does not run
it. `python -m umber_ring.driver_report --out reports/driver.md` sets the two builds side by side.

## Paths

rtl/chain.v holds a stage module per cell kind, written as its function (einvp_2:
`te ? ~a : 1'bz`), and per kind a chain of N stages (`in` to `out`, the side inputs as ports), one
more stage as the last load, and with FO = 3 two more stage inputs on every chain node.
yosys/map.ys maps it with a library: read_liberty -lib, the stage modules kept (keep_hierarchy)
and mapped straight onto their cells by yosys/stages.v, flatten after mapping, and no abc: ABC's
Liberty mapper refuses a library with no NAND2-like gate and no buffer, and `abc -lut 4` after
flattening folds a chain into one LUT (both seen while the plan was written). The mapped netlist
must hold exactly N + 1 + N·(FO − 1) instances of the cell under test and nothing else, or the job stops;
a library lacking the cell stops yosys, naming it. `stat -liberty` gives the area.

sta/ring.tcl (OpenSTA through its Tcl API) reads the library and the mapped netlist, sets the side
inputs by set_case_analysis and the input's transition at the cell's characteristic slews, prints
report_checks from `in` to `out` for each input edge and report_dcalc of every stage's arc, and
writes each path deck with write_path_spice (`-simulator ngspice`). Its subckt file holds the very
netlists characterised, each device, capacitor and resistor behind a parameter-free wrapper (its
reader takes the last word of each element line as a subckt) and each cell opening with two zero
capacitors on VGND (it misses the subckt of a cell's first element line; both seen with OpenSTA
3.1.0). The project runs each deck with its .print dropped, the corner's temperature, its 0.1 mΩ
wires raised to 10 mΩ (below that ngspice's operating point fails or needs source stepping here),
a 2 ps step on ngspice's KLU solver (hd extracted einvp_2's fan-out-3 path: 11.4 s against 14.8 s with
Sparse 1.3, the same delay to six digits), its run ended at the input's last PWL point where that lies within five steps of its
stop (ngspice's step runs out there otherwise), and its own measure from the input's threshold to
`out`'s. The deck drives the first stage with the library's driver waveform at the input's
transition (the chain-shaped one), the others with their driver's own edge. make lib does the 11-stage
paths of every cell, both libraries and netlists, fan-outs 1 and 3, and runs the deck of each
input edge: a written cell's STA delay more than 10% from its deck fails the build; a cell left out
is timed against its excluded build and listed. `make pathcheck` (LIBS and NETS as for capcheck)
sets the last build's 11-stage paths against their decks again without simulating, both edges of
each path, the error worked out again from the two delays; a path with no deck figure for an edge,
or a missing or garbled build/paths/n11.json, fails by name. `make paths11` and `make paths31` run
both input edges on the last build, `make paths-report` writes reports/paths.md from them, beside
the shipped library's STA delay of the same paths; CI runs none of them, and tests/test_reports.py
holds the committed report to the bound.

## Rings

make lib closes each mapped chain of the 11-stage paths (in and out joined, stage 1 in place of the
chain's last load), fan-outs 1 and 3, every cell, both libraries and netlists, and runs it in
ngspice with the corner's model section and the very netlists characterised: started by an
initial condition (the chain's nodes alternately at the rails, node r0 high and falling first), at
a 10 ps step with ngspice's KLU solver, for 1.06 times 7 times N times the chain's tp (use case
3's chains, so the run's length owes nothing to the model it judges). The 48 rings of the build of
2c97075 gave the same periods with KLU and with Sparse 1.3, and their jobs summed 1320 s against
1401 s (two runs on 2 cores, each beside other work). The period is the mean of the last 4 of 6
periods of one node's rising mid-rail crossings, and the two halves of those four must agree
within 0.5%. A ring with fewer crossings (one that never oscillates, or runs about 14% or more
slower than its chain) fails by name. The
prediction is T = 2·N·t_stage from the written tables' fixed point (build/predictions.json); a
written cell's prediction more than 10% from its closed ring fails the build, naming the cell,
library, netlist, N and fan-out, and a cell left out is predicted from its excluded build and
listed. N times the chain's tp and the shipped library's own prediction stand beside
(build/reports/rings.md). The rings run in one pool with the paths, the largest first (devices
times time points), each with its own peak memory.

`make rings31` runs the 31-stage rings of the last build, `make rings-step` runs the 11-stage rings
of hd plain inv_8, o22ai_1, mux2i_1 and xor2_1 at fan-out 1 at 1 and 10 ps, each beside N times its
chain's tp and beside its history chain (the open chain driven by three head edges at the cell's
characteristic slews, each half of N times the chain's tp after the last, whose third wave meets stages that switched half a period
earlier, as a ring's do, where the chain's own edge meets them at their DC state;
build/rings/step.json), and `make rings-report` writes
reports/rings.md and reports/periods.csv (library, netlist, corner, cell, N, fan-out and the
predicted period in ns of the written cells only, which is what the shuttle team uses) from every
length run so far and the step check; CI runs none of them, and tests/test_reports.py holds the
committed report to the bound and the periods file to its written rows. `make ringcheck` sets the
last build's 11-stage rings against its predictions again without simulating, on LIBS and NETS
(`make ringcheck LIBS=hd NETS=plain`); the planted fault tests/faults/ring_stage_rise.patch must
make it fail (Planted faults, below).

## Three-state outputs

einvp_2's Z carries `three_state` and its own capacitance C_Z: the charge over the swing with TE
low, in Z's own edge window, for both states of A; the larger state is written and both are
reported in build/reports/tristate.md. index_2 is the net's total capacitance as OpenSTA sums it,
Z's own pin included, so every deck loads Z with index − C_Z, and max_capacitance is the last
index − C_Z. An index_2 value not above C_Z moves to C_Z + 0.5 fF, and the library's comment says
so.

| timing_type | tables | measurement |
|---|---|---|
| combinational (A, `when` TE) | all four | as for the other cells |
| three_state_enable (TE rising) | cell_rise, rise_transition (A=0); cell_fall, fall_transition (A=1) | Z starts at the other rail. From the DC state with the driver off and Z floating, a 1 mS pull takes Z there, holds it for 1 ns and lets go as the edge starts |
| three_state_disable (TE falling) | cell_rise (0 to Z, A=1), cell_fall (1 to Z, A=0); transitions scalar 0, as the kit writes them | Z held by an ideal source 10% of the swing off its driven rail; the delay ends where the current in it crosses 10% of its value before the edge for the last time, so every column of a row is equal |

The enable tables hold for that start, in which the driver's stack node has not yet reached its
settled value for Z at that rail when TE rises. A net held at the other rail long before TE rises
starts from the settled node and enables later, past the arcs bound at the lightest loads of hd
extracted.

The disable delay ends at the last crossing of 10%, after which the current stays on one side of
it, because the current in the held source is not only the driver's. While TE moves, its edge
couples a current into Z that lasts until the edge ends. With resistance extracted, hd einvp_2's
0 to Z current holds at 9.6 to 10.5% of its starting value until the end of TE's edge at 49 to
53 ps slews and then drops within a few ps (`make disable-current`, reports/disable-current.md).
There the delay moves between the driver's own decay and the end of the edge: 41.4, 42.6 and
39.3 ps at 49.4, 51.2 and 53.1 ps. Halving and quartering the step moves it by less than 0.1 ps,
and the current crosses 10% once in each run, so the shape is the circuit's, not the step's, and
the last crossing does not smooth it. The kit's own 0 to Z table has the same shape on the plain
netlist (16.6 ps at a 23 ps slew, 14.5 ps at 53 ps). A current that fell through 10% more than
once would end the delay at its first fall with the first crossing; the last one is the time
after which the cell no longer drives Z past 10%. A current that never crosses 10% fails the job.
On the plain netlists the current crosses once at every grid point, and both definitions give the
same tables.

One disable point per edge is timed a second way, from a DC sweep of TE and the transient's stack
node between the enable device and Z's device; a miss stops the build.

signoff's arcs deck loads Z with the bare index, so the einvp_2 arcs items that it fails stand in
signoff/pending on 'tool:' rows of every configuration. `make standin` runs the project's own decks behind them: at
signoff's own load against its figures, and at index − C_Z off the grid against the tables, both
within 5% or 2 ps. The pending guard admits those rows only while both parts pass.

## Flip-flops

A flop is a `[flop.*]` entry of cells.toml (sdfrtp_1): its inputs, clock pin and edge, the ff
group's state names, next_state, clear, each output's state node and each data pin's
nextstate_type. make lib builds every flop of the catalogue in every written configuration, and
its decks start first, beside the truth tables and the chains, because they are the longest jobs.
The flop's inputs are driven by the kit's straight ramp in every configuration (its decks do not
wait for the chain-shaped driver), and each of its pins names that waveform.

| part | where | checked by |
|---|---|---|
| the catalogue entry | flop.py | tests/test_flop.py |
| the function: clear, every (D, SCD, SCE) clocked in, a clock edge while RESET_B is low, Q within 10% of its rail after each step | flop.py | the job stops naming the step |
| setup_rising and hold_rising of D, SCD and SCE, recovery_rising and removal_rising of RESET_B, at the shipped vio_3_3_1 points | flop_deck.py, constraint.py | the second runs below, `make flopcheck` |
| min_pulse_width of CLK high and low and of RESET_B low, at the shipped constraint_3_0_1 points | flop_deck.py | the same |
| CLK to Q both ways and RESET_B to Q with the clock low and high, on the shipped del_1_7_7 grid refined, with the timed path's operating points | flop_arcs.py, flop_build.py | signoff's arcs check, tests/test_flop_build.py |
| every input's rise and fall capacitance, and the Miller parts of CLK and RESET_B | flop_cap.py | the direct charge runs (3% or 0.05 fF) |
| the ff group, clock, nextstate_type and the constraint groups | flop_liberty.py, flop_build.py | tests/test_liberty.py, OpenSTA and Yosys |
| the comparison with the kit's tables | flop_report.py | build/reports/flop-constraints.md |

The flop's kit median is over its delays and transitions, as every cell's is, and
three_state_disable tables, which signoff's reference check does not compare, are left out.
make medians counts the delay and transition tables of signoff's reference csv alone. Where hdll
writes a group a data state (`when`), each point is set against the largest of them, as signoff's
reference check sets it. Its constraint tables are compared with the kit's in
build/reports/flop-constraints.md, per timing_type, and not counted: with them hdll plain's
sdfrtp_1 came to 28.01%, which failed the CI of 9483dd8 on make medians, against 24.63% without.
make lib fails on a flop past its configuration's bound unless signoff/exclude.toml leaves it out.
A flop left out is built whole in the excluded build, whose Liberty holds the written cells beside
it: its gates are listed there, not failed on, its timed path runs on that Liberty, and its row on
signoff/pending carries its figure (tests/test_target.py; `make lib LIBS=hdll NETS=plain`, with the
code of db45a4b, built hdll plain's flop so while it stood in signoff/exclude.toml).

### Constraints

A constraint is the least separation, input threshold to input threshold, at which the cell still
passes. For setup and recovery, Q must cross its output threshold no later than 1.1 times the
clock-to-Q at the reference separation after the clock's threshold, and be within 10% of its
rail from 2.2 times that clock-to-Q on. For hold, Q must take the captured level within the same
bound and keep it. For removal, Q must keep its level from the clock on. For a pulse width, Q
must take (CLK) or reach (RESET_B) its value within the bound. The criterion is the project's own
10%, and the job stops where the shipped Liberty gives another violation_delay_degrade_pct (both
sky130 libraries give 10).

The reference separation starts at both full ramps plus twice the slowest clock-to-Q of the
shipped rising_edge tables and doubles until the clock-to-Q moves by less than 0.1% (at most 8
doublings). The whole bracket's far end is the reference separation and must pass; where the
reference's runs are whole (setup, recovery, pulse widths) its last run is judged as the far end.
Its near end is the start separation on the other side of the clock, or for a pulse width the
narrowest pulse whose edges meet, and must fail, or the job stops naming the point. A pulse
width whose narrowest pulse passes is written as that width. The bracket is narrowed to 0.1 ps
within 40 steps. Each table is one deck with every grid point in its control section, so the
models load once.

Setup, recovery and the clock's pulse widths take Illinois steps once both ends of the bracket
are captures (constraint.bisect_control). Each of their runs also measures Q's clock-to-Q m,
left at -1 where Q does not cross its output threshold before the stop, and g = m - 1.1 m_ref is
continuous in the separation between a passing end (g < 0) and a late capture (g > 0). The next
separation is the root of the line through both ends' g, kept 0.045 ps inside the bracket, and
an end kept twice running has its g halved. While either end lacks its g, the step halves the
bracket. Hold, whose excursion decides as often as its delay, removal, which never captures,
and the clear's pulse halve it throughout. The judge alone moves the ends, so the rule that the
far end passes and the near end fails holds as before. On a synthetic cell whose delay degrades
as a flop's does (two RC sources into one node, tests/test_constraint.py) the Illinois steps
reach the hand-computed 131.7 ps in 8 steps where halving takes 12, and a near end that never
crosses is halved first.

Each point of a setup, hold, recovery or removal table after the first is looked for first near
a seed from the points before it (flop_deck.seeds): with i the related and j the constrained
slew's place, v(i, 0) + v(0, j) − v(0, 0) where those three came first, at ±64 ps, else the
value at (i − 1, j) or (i, j − 1), at ±256 ps. Both seeded ends are judged inside the whole
bracket; one that passes becomes the far end and one that fails the near end, and an end still
unjudged is judged on the whole bracket as above, so every bracket bisected has a judged passing
and a judged failing end. A pulse width has no seed. In the build of hdll plain (`make lib
LIBS=hdll NETS=plain` with the code of db45a4b, 6 workers), 142 of the 144 seeded points were bracketed by their two
seeded ends; every constraint table lay within 0.114 ps of the unseeded build of d440b8e
(libs/hdll/plain at cf8cd14), and the constraint decks' jobs summed 646 s against 976 s (8
workers).
tests/test_constraint.py runs a seed on each side of a synthetic cell's constraint and one
outside the bracket, and tests/test_flop_deck.py finds hd plain's hold of D at a seeded point and
alone within 0.2 ps.

A set-up clock pulse of 0.01 ns edges, one window wide (the slowest shipped clock-to-Q at the
deck's load), stores Q's first level, and the deck's next edge comes 50 ps and a window after the
pulse (flop_deck.WAIT). Recovery and removal hold RESET_B asserted from the operating point on and
need no pulse. With only 50 ps after the pulse, as built up to 79ce6b3, hdll extracted's D
falling setup at the fastest edges came out 378.0 ps against 365.0 ps with 0.5 to 5 ns more,
and with one window (the build of df45f36) it is 365.0 ps. tests/test_flop_deck.py doubles the wait on hd plain's
D falling setup, where the constraint must move by less than 0.5 ps (it moved 0.95 ps from 50 ps
to one window). For hold,
the level to capture arrives on a fast edge the clock's full ramp plus twice the slowest
clock-to-Q at the deck's load before the clock. Q takes the lightest load of the shipped
rising_edge tables. Each pin is measured at one sensitising state for each way Q can move, the
first in binary count: D with SCE = 0, SCD with SCE = 1, and SCE with D = 0, SCD = 1 and with D =
1, SCD = 0, whose larger value is written.

The decks run with gear integration, an abstol of 100 pA and the largest step at 0.98 of the
step: with the trapezoidal rule, or at 0.998, some transients stopped with "Timestep too small"
as a clock edge began, and a bisection went on past such a run with a stale judgement
(tests/test_flop_deck.py runs the two seen). A deck whose output says so fails the build. The step is 4 ps in the setup decks and 5 ps in the
others. tests/test_flop_deck.py halves it at
the fastest point of each kind, where the constraint must move by less than 0.5 ps (at 5 ps, D's
setup moved 0.55 ps).
Up to a283717, shifting a whole deck in time was not as harmless: hdll plain's recovery at the
0.01 ns clock and a 1.5 ns RESET_B edge moved between 317.7 and 318.8 ps over shifts of 0 to 3
ns, and by as much at steps of 2.5 and 1.25 ps, while the reference clock-to-Q moved by 0.1 ps.
The cause was the six significant digits of the edge times and of tset (Edge times at full
precision, below): past 10 ns they step by 0.1 ps, and the criterion's shallow slope there makes
about 1 ps of it. With the times whole, the same point gives 318.16 to 318.21 ps over shifts of
0 to 3 ns and the reference 168.83 ps throughout (a one-off script around flop_deck.run at
698a73b). tests/test_flop_deck.py shifts that deck by 0.5 and 1 ns and holds the recovery to
0.5 ps; with the code of a283717 it gives 317.68 and 318.75 ps and fails.

Each written table is run again at one point in make lib (the middle of the shipped grid, a
pulse width's first point): the cell must pass at the written value and fail 30% short of it
(mirrored for a negative value), or the build fails. `make flopcheck` finds each table again at
that point with the code as it stands and judges it the same way, and runs each table's gate
point again (below); the bisect_sides and kit_grid_constraints faults are caught there.

Each build also finds one table of each kind that takes secant steps again at its second point
by halving alone (flop_second.method_jobs): D's rising setup, recovery and CLK's high pulse. The
written value and the halving value must agree within 0.5 ps, or the build fails;
build/reports/flop-constraints.md lists both.

#### Tables off the shipped grid

The kit's constraint grids are 3 × 3 (vio_3_3_1) and 3 for a pulse width (constraint_3_0_1).
Between their points a setup falls steeply with the clock's slew below 0.25 ns: on the build of
79ce6b3, hd extracted's D setup_rising rise_constraint was 93.7 ps at (0.25, 0.01) ns against the
table's bilinear 118.0 ps (review R33). So every setup, hold, recovery and removal table is
refined by the delay tables' rule (nldm.Table): every grid point and cell centre first, then
the edge midpoints of each cell whose centre errs past 2.5% or 1 ps against the bilinear value
of its corners, and a midpoint row or column inserted where it is needed. The bound is taken on
the value's size, so a negative hold's is 2.5% of its magnitude. A constraint table takes at most
10 insertions an axis (flop_pulse.INSERT): with the delay tables' 6, hd extracted's recovery, which
crosses zero inside the grid where the bound is 2 ps, stopped with a centre 2.92 ps off at
−35.76 ps. Each point is run by every sensitising state of the table, and the larger value is
written and refined on. A new point is looked for first within ±32 ps of the bilinear value of
the last grid its state knows whole, both ends judged as above. The shipped points stay; a
refined table gets its own template (vio_N_M), and the library's comment names the transitions
added.

A pulse width is the larger of the pulse the cell needs and the narrowest pulse the deck can
draw, whose edges meet; that narrowest pulse grows with the slew's full ramp (review R37). Where
the shipped axis goes from a needed width to the narrowest drawn (0.01 to 0.5 ns in every table
of the four configurations), flop_pulse finds the slew between them where the drawable minimum
takes over. Each trial slew is where the needed width, in a line through the last two needed
widths, meets the narrowest drawn; two trials on one side halve the bracket instead. The search
ends where the written width at the bracket's two ends differs by at most half the bound, within
10 trials, and the bracket's upper end is inserted as an index value. Above it the narrowest
width is written exactly, a straight line in the slew, and nothing is refined; below it the one
axis is refined by midpoints as above.

A configuration's constraint bisections (shipped grid, refinement, the drawable minimum's trials
and the gate points) are bounded at 2,000 (flop_refine.MAX_BISECTIONS), and a build past it stops
by name.

`make constraints J=8` at cb1d538 built the four configurations in 33.6 minutes on 8 cores, where
make lib's constraint decks had taken 400 to 560 s of one worker a configuration:

| configuration | bisections | jobs (s) |
|---|---|---|
| hd plain | 1886 | 3712 |
| hd extracted | 1529 | 3846 |
| hdll plain | 1674 | 3118 |
| hdll extracted | 1015 | 2522 |

With those 13,200 s of jobs, CI's 3346 s on 2 cores (the .ci/run of 712033a) would pass its 75
minutes by far. So the tables are built outside CI, as the plan has it for the fast and slow
corners: `make constraints` writes libs/LIBRARY/NETLIST/constraints__tt.json (each state's points,
each table's summary and gate point, the run that made them and the digest of their sources), and
make lib reads the tables from there and writes them into the Liberty. The sources are the
modules the build imports (flop_constraints.MODULES, which tests/test_flop_constraints.py holds to
the import graph of umber_ring/flop_constraints.py), cells.toml, signoff/exclude.toml, magic/ and
the kit's `.config/nodeinfo.json`. Where any of them has moved on, the file is stale and must
stand on the row `umber:stale:CONFIGURATION.tt.constraints` of signoff/pending, its reason naming
each changed file; `make pending` and tests/test_flop_constraints.py fail on a stale file without
its row, on a row whose file is fresh, and on a missing or garbled digest. The row goes when make
constraints is run again. The four files of cb1d538 stand on such rows now: umber_ring/flop_constraints.py moved after
them, when make lib's reading of a file was made to fail on a missing scenario or table summary.

#### The off-grid gate

Each table has one gate point, a third into the first interval of index_1 and into the last
interval of index_2 of the shipped grid, index_1 and index_2 taken in the template's order; for
a pulse width, a third into the first interval of the shipped axis with the drawable minimum's
slew inserted, so below that slew. A third of an interval is never a midpoint, so the gate is
never a refinement candidate. Every make lib, so every CI run, bisects every state of each table
there afresh and unseeded, and the larger must agree with the written Liberty's bilinear value
within 5% or 2 ps (flop_gate.gate_rows), or the build fails. The gate judges agreement only: a
table refined until its centres hold lies a few ps under a concave setup between its points
(review R34), so "passes at the written value, fails 30% short" stays at the shipped grid's
middle point. `make flopcheck` runs the gate of each table it selects again against the written
Liberty, on runs it makes itself; the kit_grid_constraints fault, which writes every table at
the shipped points alone, must fail it on RESET_B's recovery_rising rise_constraint. The shipped
grid misses that table's gate point by +33.17, +27.55, +22.18 and +17.29 ps in hd plain, hd
extracted, hdll plain and hdll extracted. D's setup_rising rise_constraint, whose fall with the
clock's slew R33 measured at a constrained slew of 0.01 ns, misses its gate point (a constrained
slew of 0.833 ns) past the bound in hd plain alone (+11.91 ps on 169.03 ps), so it can't carry the
fault in every configuration. build/reports/flop-constraints.md gives, per
table, the transitions added, the largest centre error on the shipped grid and on the written
one, and the gate point with both values.

#### Edge times at full precision

Up to a283717 the flop decks set each edge's times with `$&name` in the alter's list, which
ngspice writes with six significant digits: 10 fs at 5 ns, 0.1 ps past 10 ns. A refined point of
hd extracted's SCE hold deck, (0.75, 1.25) ns, then stopped with "Timestep too small" at the end
of SCE's ramp, 5.38987 ns; with the times at full precision the same search passes. The times now go in as a vector
(flop.pwl_lines), and a clock-to-Q is the crossing's time less tset rather than a trigger at
`$&tset`. tests/test_flop_deck.py reads an edge time back whole from ngspice. The change moved hd
plain's recovery at the same point from 441.18 to 440.41 ps. Every other figure of this section
measured before a283717 was taken with the rounded times and was not measured again.

A start from an operating point with RESET_B asserted and released, in place of the set-up pulse
where Q stores 0, was built and measured against the pulse on every grid point of the four
configurations, the searches otherwise alike. It moved D's, SCD's and SCE's setups at the
0.01 ns clock by up to 1.06 ps, hold by up to 0.57 ps and CLK's low pulse width by up to 2.93 ps
(hd extracted), each shorter than after the pulse, while the secant steps alone stayed within
0.22 ps of halving. On hdll extracted CLK's low pulse stays 3.3 ps apart with 2 to 20 ns after
either start, so the two leave the cell in different states, and the one after a clock pulse is
the one a clocked flop is in. The set-up pulse was kept.

### Delay arcs and capacitance

A delay arc's transient stores Q's first level with the same set-up pulse, then runs the clock's
or RESET_B's edge at the point's slew into the point's load on Q. The delay runs from the edge's
input threshold to Q's output threshold, and the transition is Q's time between its slew
thresholds over slew_derate_from_library. D carries the data with SCE = 0. RESET_B to Q is run
with the clock low and with it high, and the tables take at each point the larger delay and the
larger transition, which may come from different levels (flop.slower): the transition of the
slower delay jumps where the slower level changes, and no refinement smooths a jump. The rising_edge groups follow the senses the kit writes
(hd: one non_unate group; hdll: positive_unate with the rise tables and negative_unate with the
fall tables), without the kit's `when` split by data state.

The delay arcs are refined as the combinational cells' tables are (nldm.Table): the shipped
del_1_7_7 grid and its cell centres first, then a midpoint row or column wherever a centre errs
past half the bound (2.5% or 1 ps), at most 6 a table and axis. An arc's delay and transition
tables then take the union of their indices, so that both are written on one grid; RESET_B to Q
is refined on the larger values of its two clock levels, both run at every point. After
refinement the timed path's operating points join each table (flop_build.flop_points): index_1
gains the inv_8 chain's characteristic slews (the rising one is the path's clock transition),
index_2 inv_8's written rise and fall capacitance (Q's load in rtl/flop_pipe.v). The kit median
compares every written entry, the refined points included, with the kit's table interpolated
there. A point between two shipped load columns settles as long as at the heavier column.

Each input's charge runs at the kit's index_1 value nearest 50 ps with Q held: D, SCD and SCE with
the clock low (SCE low for D, high for SCD), CLK with D equal to Q, RESET_B with Q = 0. The Miller
parts are the charge with Q switching less the charge with Q held, on the clock's rising edge
(D = 1 over a stored 0) and on RESET_B falling (a stored 1). The other pins' edges cannot move Q,
so they have none.

### The timed path

rtl/flop_pipe.v holds a launch sdfrtp_1, the 11-stage inv_8 chain of rtl/chain.v and a capture
sdfrtp_1 on one clock, with SCD and SCE low and RESET_B high. Yosys maps it with the written
library, and sta/flop_path.tcl times it at a 2 ns clock with one report per edge of the launch
flop's Q. The clock-to-Q and setup figures OpenSTA prints must equal the written tables' bilinear
values at the path's own slews and load within 0.1 ps, computed again in Python from the Liberty
(flop_liberty.lookup for the constraint tables, in their template's axis order). The launch
path, CLK to the capture flop's D, must agree with its write_path_spice deck in ngspice within
10%, as the chains' paths do; the deck is run with the launch flop's D switching between two clock
edges, and the capture flop added as the last load. Both gate make lib in every configuration, and
their figures go into reports/paths.md. The capture flop's D slew is often below the setup
tables' first index (10 ps), so that check holds STA and Python to the same extrapolation, not the
extrapolation to the cell.

hdll's CDL names four of sdfrtp_1's transistors sky130_fd_pr__nfet_01v8 at W = 0.36 µm, where
libs.tech/combined models nfet_01v8 from 0.42 µm only (ngspice stops: "could not find a valid
modelname"). Magic extracts the same four as sky130_fd_pr__special_nfet_01v8, as hd's SPICE
netlist names them, so kit.convert_cdl takes an nfet_01v8 narrower than 0.42 µm as
special_nfet_01v8; no other catalogue cell has one. signoff converts the CDL itself and stops
on them, so signoff/hdll-plain.toml points it at this project's plain netlist of sdfrtp_1 (the
`[[cell]]` key `netlist`), the netlist the flop is characterised on.

## Planted faults

Each configuration of signoff/ lists the same planted faults as [[fault]] entries, wherever the
part a fault breaks is built, and signoff's faults check plants each in a copy of the project and
its build. umber_ring/faults.py holds the one list (patch, configurations, the check that must
fail), and tests/test_faults.py holds every configuration's entries to it, each entry's build and
command on that configuration's own LIBS and NETS. A configuration the list does not name fails
that test, so a new one must list its own.

| patch (tests/faults/) | what it breaks | caught by | configurations |
|---|---|---|---|
| swap_cap_edges | the writer swaps rise_capacitance and fall_capacitance | `make capcheck` | all four |
| held_charge | the writer takes the held charge as the pin's | `make capcheck` | all four |
| einvp_te_high | einvp_2's Z charge measured with TE high | `make capcheck` (hdll-extracted: `EXCLUDED=1`, the excluded build, since einvp_2 is left out there) | all four |
| ring_stage_rise | t_stage taken as the rise delay alone | `make ringcheck` | all four |
| path_edge_swap | the path check sets one input edge's STA delay against the other edge's deck | `make pathcheck` | all four |
| swapped_sense | nand3_2 A to Y written with its rise and fall tables exchanged, negative_unate kept | signoff's arcs | all four |
| pin_driver_name | the pins made on the kit's ramp name the library's own waveform | signoff's arcs | both extracted |
| bisect_sides | a passing run moves the near end of the constraint bracket and a failing one the far end | `make flopcheck` on D's setup_rising rise_constraint | all four |
| kit_grid_constraints | each constraint table written at the shipped grid's points alone, the points refinement added dropped | `make flopcheck` on RESET_B's recovery_rising rise_constraint, at its off-grid gate point | all four |

`make liberty`, `make capacitance` and `make capcheck` take `EXCLUDED=1` to act on the excluded
build instead of the written one. `make signoff-excluded` runs the same entries with `-D lib=` on
the excluded Liberty, where the arcs faults rebuild the written Liberty, which that run does not
judge, so they are not caught there; that run is a measurement and is allowed SIGNOFF FAIL.

## Tools it needs

- ngspice (45 here), with `$PDK_ROOT` naming the folder that holds sky130A and sky130_fd_sc_hdll.
- Magic (8.3 here) and netgen, with the kit's sky130A.magicrc and netgen setup.
- OpenSTA (`sta`) and Yosys, which the tests and signoff run.
- `signoff`, the project's sign-off command. CI runs `signoff run` on every configuration in
  `signoff/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that all that failed stands in `signoff/pending`.
- Python 3.11 or newer with numpy, scipy and liberty-parser; pytest for the tests; matplotlib for
  plots. `make setup` installs them from PyPI into .venv.

## Layout

    cells.toml           the cell catalogue: pins, functions, three_state, chain ties, held states
    umber_ring/          the package; characterise.py holds the order of the stages and nothing else
    umber_ring/decks/    SPICE deck templates
    magic/extract.tcl    Magic's extraction of a library's cells
    signoff/             one configuration per library and netlist, the locked limits, pending,
                         exclude.toml (cells and timing types left out of a library, with their
                         measured error)
    libs/                the committed Liberty of the cells built so far, and beside each the flop's
                         constraint tables from make constraints (constraints__tt.json)
    reports/             short reports; each figure names the command and commit that made it
    sta/                 OpenSTA scripts: ring.tcl (the timed paths), flop_path.tcl (the flop's
                         path), and those of the tests (case.tcl, tristate.tcl, and design.tcl,
                         which they source)
    rtl/chain.v          the chains as a user writes them; yosys/ maps them
    rtl/flop_pipe.v      sdfrtp_1, the 11-stage inv_8 chain and sdfrtp_1 on one clock
    docs/review.md       the review table: every finding of the plan's reviews and the second
                         review's cases, each with the test or run that covers it
    tests/               pytest; cases/ (own inputs), fixtures/ (taken from elsewhere), faults/
    .ci/run              CI

The modules of umber_ring are listed below. No two import each other, which tests/test_layout.py
checks.

| module | holds |
|---|---|
| characterise | the stages in order: targets, the pool, one call per stage |
| target | a build target (library, netlist, corner) and its paths, exclusions, netlists |
| truth | the DC truth table of each cell against its function |
| chains, chain_report | chains of identical stages; their figures, edges and report |
| stacks | the command `python -m umber_ring.stacks`, run on the last build |
| stack_reduction | nand3_2's series chain read from its netlist, its fingers merged and the chain reduced by eqn. 1 |
| stack_deck | the stack decks of the full and reduced cells, their runs and waveform figures |
| stack_report | the stacks report (reports/stacks.md) and its table of the largest differences |
| driver, predict, driver_report | the chain-shaped driver waveform and the choice of the written one; the tables' fixed point against each chain, and the direct run; the report of both drivers |
| paths | the path jobs of every target, and the command `python -m umber_ring.paths` |
| path_map | a path job and its chain mapped by yosys, with the mapped netlist's check and area |
| path_sta | the subckt file OpenSTA reads, the run of sta/ring.tcl and the parsing of its reports |
| path_deck | write_path_spice's deck as the project runs it, its measure and one path run whole |
| path_report | the path gate, the path check (`make pathcheck`), build/paths/nN.json, reports/paths.md and its table reader |
| rings | the command `python -m umber_ring.rings` and its subcommands check (of one configuration with --library and --netlist), step and report |
| ring_run | the closed ring's deck and run, the ring jobs, the step check's rings and the history chain |
| ring_period | a ring's period and its settling, the periods against the predicted ones, and the ring gate |
| ring_report | reports/rings.md, reports/periods.csv, build/rings/nN.json and the step check's summary |
| capacitance, charge | the probes of each pin, the capacitance gate and report; the charge decks and their integration |
| nldm, sweep | the sweeps, refinement, operating points and bilinear interpolation; the sweep decks |
| tristate, disable_current | three-state arcs: held-output disable, the second route and its report; the disable current of hd einvp_2 with resistance (`make disable-current`) |
| liberty | results to cells, the comment and the writer |
| liberty_groups | the cell, pin, timing, ff and constraint groups that the writer takes |
| extract, parasitics | Magic's re-extraction with netgen's match; reading and merging extracted parasitics |
| kit, header, logic, cells, ngspice, jobs | the kit's files, the shipped header and grids, functions, the catalogue, one ngspice run, the pool |
| faults | the one list of planted faults and the check of each configuration's [[fault]] entries against it |
| flop, constraint, flop_scenarios, flop_deck, flop_arcs, flop_cap | flops: the catalogue entry and function sequence; the bracket search (halving and Illinois steps) and the reference search; the constraint scenarios of a flop kind; the constraint and pulse-width decks with their set-up; the delay arcs and the clear arc's survey of data states; the charge runs |
| flop_build, flop_sweep, flop_second | the flop's jobs in make lib and its gates; its delay arcs refined and joined by the operating points; each table's second run and the comparison of the two search methods |
| flop_constraints, flop_refine, flop_pulse, flop_gate | `make constraints` and its committed files with their sources' digest and stale check; a constraint table refined off the shipped grid; a pulse width's drawable-minimum slew and one-axis refinement; the off-grid gate point, its runs and its check against the written Liberty |
| flop_liberty, flop_report, flop_check | the flops' cells from the results, with their ff and constraint groups in the writer; the comparison with the kit (build/reports/flop-constraints.md); `make flopcheck` |
| flop_path | the register-to-register path (rtl/flop_pipe.v, sta/flop_path.tcl): its jobs, one path run whole against its tables and its deck, the gate, the report section and the command `python -m umber_ring.flop_path` |
| flop_path_map | a flop path job, the ties of the scan and clear pins, and rtl/flop_pipe.v mapped by yosys |
| flop_path_sta | the written clock-to-Q and setup tables, the run of sta/flop_path.tcl and the parsing of its reports, and the launch path's deck |
| standin, pending, histograms, kit_columns, report | the runs behind the 'tool:' rows, the guard of signoff/pending, figures read from signoff's reports, a cell's tables against the kit's at the kit's own grid points |
