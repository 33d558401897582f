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

`make lib` runs `python -m umber_ring characterise --library hd hdll --netlist plain --corner tt`:
inv_8, nand3_2, o22ai_1, mux2i_1 and xor2_1 of both libraries at tt_025C_1v80 on the kit's
plain netlists, every sensitising side state of every arc as its own timing group with `when`
and `sdf_cond`. It writes
`build/lib/<library>/plain/<library>__tt.lib`. `make libs` copies them into `libs/`, the committed
copies. `-j` defaults to the number of cores (`make lib J=2`).

## What a build does

1. Reads the shipped Liberty's header (units, thresholds, slew_derate_from_library, operating
   conditions, voltage_map, hd's normalized_driver_waveform) and each arc's index_1 and index_2.
2. Writes each cell's netlist: hd's kit SPICE as it is; hdll's CDL converted to ngspice X lines.
3. Runs a DC truth table of every cell against its function in cells.toml; a vector off by more
   than 10% of the rail stops the job.
4. Sweeps every (cell, related_pin, side state) with both edges of the related pin: the shipped
   grid and every interval's midpoint first, then midpoint rows and columns where a cell's centre
   errs past 2.5% or 1 ps against bilinear interpolation (at most 6 per axis per table).
5. Measures each input's rise_capacitance and fall_capacitance: the switching charge over the
   input's own edge window, at the index_1 slew nearest 50 ps and a fan-out-of-one load, and
   checks every written value against a separate direct charge run (3% or 0.05 fF).
6. Writes the Liberty to a temporary file and renames it.

A failed ngspice run, measure or parse stops the job and names its deck (under `build/run/`).

## Tools it needs

- ngspice (45 here), with `$PDK_ROOT` naming the folder that holds sky130A and sky130_fd_sc_hdll.
- `signoff`, the project's sign-off command. CI runs `signoff run` on every configuration in
  `signoff/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that all that failed stands in `signoff/pending`.
- Python 3.11 or newer with numpy, scipy and liberty-parser; pytest for the tests; matplotlib for
  plots. `make setup` installs them from PyPI into .venv; every package named here is served there
  (liberty-parser 0.0.29 was the one installed when this was written).

## Layout

    cells.toml           the cell catalogue: pins, functions, chain ties
    umber_ring/          kit, header, logic, cells, ngspice, jobs, nldm, capacitance, liberty,
                         pending (the guard of signoff/pending), report and histograms (read signoff's figures)
    umber_ring/decks/    SPICE deck templates
    signoff/             one configuration per library and netlist, the locked limits, pending
    libs/                the committed Liberty of the cells built so far
    reports/             short reports; each figure names the command and commit that made it
    sta/case.tcl         OpenSTA: the arrival under set_case_analysis (which `when` group is taken)
    docs/review.md       the project's review table (findings R1 to R11)
    doc/design_review.rst  cases from the second review of the plan
    tests/               pytest; cases/ (own inputs), fixtures/ (taken from elsewhere), faults/
    .ci/run              CI
