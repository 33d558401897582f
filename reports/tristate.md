# Three-state outputs: capacitance with the driver off, disable delay by two routes

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit bf3ad9d.

## hd-plain-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | 2.9302 | 2.6533 | 2.7918 | 2.9302 | 2.6537 | written | 2.4370 |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | 2.4302 | 2.6038 | 2.5170 | 2.4304 | 2.6039 |  | 2.4370 |

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 118.71 | 118.65 | 91.48 | a_27_47# | a_215_309# | pass | listed miss |
| sky130_fd_sc_hd__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 14.56 | 14.46 | 7.96 | TE | a_204_47# | pass | listed miss |

## hd-extracted-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | 4.2651 | 3.9413 | 4.1032 | 4.2652 | 3.9417 | written | 2.4370 |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | 3.7928 | 3.7935 | 3.7932 | 3.7930 | 3.7936 |  | 2.4370 |

sky130_fd_sc_hd__einvp_2: index_2 0.0029373 moved to 0.004603248; 0.00370925 dropped (not above the output's own capacitance; the kit's offset of 0.5 fF).

## hd-extracted-tt-excluded

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | 4.2651 | 3.9413 | 4.1032 | 4.2652 | 3.9417 | written | 2.4370 |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | 3.7928 | 3.7935 | 3.7932 | 3.7930 | 3.7936 |  | 2.4370 |

sky130_fd_sc_hd__einvp_2: index_2 0.0029373 moved to 0.004603248; 0.00370925 dropped (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 155.54 | 154.68 | 113.34 | a_27_47.t3 | a_215_309.t0 | pass | listed miss |
| sky130_fd_sc_hd__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 25.89 | 24.29 | 11.96 | TE.t1 | a_204_47.t0 | pass | listed miss |

## hdll-plain-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | 3.2691 | 2.9619 | 3.1155 | 3.2690 | 2.9623 | written | 2.5640 |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | 2.3912 | 2.5690 | 2.4801 | 2.3914 | 2.5689 |  | 2.5640 |

sky130_fd_sc_hdll__einvp_2: index_2 0.003064 moved to 0.003615453 (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 116.36 | 115.94 | 86.98 | TEB | sndTEB | pass | listed miss |
| sky130_fd_sc_hdll__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 10.48 | 10.41 | 3.12 | TE | sndA | pass | listed miss |

## hdll-extracted-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | 4.5101 | 4.1815 | 4.3458 | 4.5101 | 4.1818 | written | 2.5640 |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | 3.9795 | 3.9419 | 3.9607 | 3.9796 | 3.9420 |  | 2.5640 |

sky130_fd_sc_hdll__einvp_2: index_2 0.003064 moved to 0.004845803; 0.003758 dropped (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 165.78 | 164.86 | 114.73 | a_27_47.t2 | a_235_309.t1 | pass | listed miss |
| sky130_fd_sc_hdll__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 27.53 | 24.63 | 9.41 | TE.t0 | a_214_47.t1 | pass | listed miss |

## einvp_2 against the kit, per table

Each figure is a median error against the kit's table, signed and absolute ("signed / absolute",
in %). Plain and "with R" come from signoff's reference csv of the CI run of bf3ad9d (`bash .ci/run`,
read by `python -m umber_ring.histograms tables --cell einvp_2 NAME`); "C only" from the side run
`make side CELLS=einvp_2 EXTRACTION=c` at bf3ad9d, which extracts einvp_2 with capacitance only and
writes nothing to the written build. signoff's reference check compares the tables at the written
table's own grid points and leaves three_state_disable out. The columns were assembled from those
outputs.

| timing_type | table | hd plain | hd, C only | hd, with R | hdll plain | hdll, C only | hdll, with R |
|---|---|---|---|---|---|---|---|
| all | all | -13.81 / 13.81 | -14.09 / 14.09 | -2.87 / 7.76 | -16.29 / 16.29 | -14.42 / 14.42 | -4.15 / 7.63 |
| combinational | cell_fall | -16.93 / 16.93 | -18.15 / 18.15 | -5.54 / 7.77 | -7.48 / 8.30 | -16.77 / 16.77 | -4.19 / 7.47 |
| combinational | cell_rise | -3.28 / 3.64 | -4.85 / 4.85 | +1.17 / 6.52 | -17.38 / 17.38 | -4.80 / 4.80 | -0.52 / 6.48 |
| combinational | fall_transition | -13.86 / 13.86 | -14.70 / 14.70 | -1.02 / 6.76 | -14.04 / 14.04 | -16.50 / 16.50 | -3.88 / 8.93 |
| combinational | rise_transition | -8.90 / 8.90 | -9.32 / 9.32 | -3.51 / 8.57 | -19.00 / 19.00 | -12.33 / 12.33 | -5.43 / 8.48 |
| three_state_enable | cell_fall | -20.01 / 20.01 | -16.37 / 16.37 | -4.49 / 7.18 | -11.00 / 11.39 | -17.61 / 17.61 | -4.81 / 7.37 |
| three_state_enable | cell_rise | -32.73 / 32.73 | -14.32 / 14.32 | -9.82 / 9.90 | -29.73 / 29.73 | -11.45 / 11.45 | -6.22 / 7.78 |
| three_state_enable | fall_transition | -13.79 / 13.79 | -15.41 / 15.41 | -0.41 / 5.97 | -13.92 / 13.92 | -17.01 / 17.01 | -2.13 / 4.94 |
| three_state_enable | rise_transition | -15.07 / 15.07 | -15.02 / 15.02 | -3.92 / 9.06 | -23.66 / 23.66 | -16.93 / 16.93 | -4.92 / 8.65 |

With capacitance only every table ran fast, by 14 to 18% on most of them, and the median missed the
extracted bound of 10% in both libraries. With resistance as well the medians are 7.8% (hd) and 7.6%
(hdll), and no table's absolute median is past 10%. einvp_2 is therefore extracted with resistance
and written into both extracted libraries, less hd's three_state_disable (below).

## einvp_2 at the kit's own grid points

The kit's einvp_2 index_2 starts 0.5 fF above its own C_Z (2.437 fF hd, 2.564 fF hdll), while the
written C_Z is 2.79 and 3.12 fF on the plain netlists and 4.10 and 4.35 fF on the extracted ones, so
the written tables start above the kit's first one or two columns. Each table below is evaluated
(bilinear, extrapolated past its first column as OpenSTA does) at every grid point of the kit's
table of the same arc, and the errors are split into the kit's columns below the written C_Z +
0.5 fF and the others. Made by `python -m umber_ring.kit_columns hd=... hdll=...` at bf3ad9d on the
CI run's Liberty (plain), the side run's (C only) and, for hd with R, the excluded build's
build/lib/hd/extracted/excluded/hd__tt.lib, which holds einvp_2 whole; the tables were assembled from
its output.

hd: median signed error %, at the kit's columns below C_Z + 0.5 fF (below) and the others (rest); entries in parentheses

| timing_type | table | plain below | plain rest | C only below | C only rest | with R below | with R rest |
|---|---|---|---|---|---|---|---|
| combinational | cell_fall | -41.85 (7) | -14.57 (42) | -44.42 (14) | -13.72 (35) | -36.46 (14) | +0.68 (35) |
| combinational | cell_rise | -19.42 (7) | -2.39 (42) | -22.12 (14) | -1.99 (35) | -20.17 (14) | +3.78 (35) |
| combinational | fall_transition | -27.47 (7) | -13.75 (42) | -32.70 (14) | -14.54 (35) | -25.00 (14) | +3.70 (35) |
| combinational | rise_transition | -26.08 (7) | -5.60 (42) | -31.50 (14) | -6.68 (35) | -28.51 (14) | +4.35 (35) |
| three_state_disable | cell_fall | -20.63 (7) | -20.63 (42) | +12.21 (14) | +12.12 (35) | +8.30 (14) | +8.18 (35) |
| three_state_disable | cell_rise | +9.26 (7) | +9.26 (42) | +13.56 (14) | +13.56 (35) | +66.67 (14) | +66.67 (35) |
| three_state_enable | cell_fall | -39.53 (7) | -16.19 (42) | -37.74 (14) | -13.80 (35) | -29.82 (14) | +1.35 (35) |
| three_state_enable | cell_rise | -41.93 (7) | -24.13 (42) | -21.66 (14) | -8.41 (35) | -20.64 (14) | -1.92 (35) |
| three_state_enable | fall_transition | -11.99 (7) | -12.67 (42) | -18.85 (14) | -13.16 (35) | -12.51 (14) | +3.89 (35) |
| three_state_enable | rise_transition | -34.78 (7) | -7.06 (42) | -40.73 (14) | -6.71 (35) | -29.14 (14) | +5.57 (35) |

hdll: median signed error %, at the kit's columns below C_Z + 0.5 fF (below) and the others (rest); entries in parentheses

| timing_type | table | plain below | plain rest | C only below | C only rest | with R below | with R rest |
|---|---|---|---|---|---|---|---|
| combinational | cell_fall | -34.31 (7) | -6.73 (42) | -43.05 (14) | -14.91 (35) | -34.76 (14) | -0.19 (35) |
| combinational | cell_rise | -36.42 (7) | -16.07 (42) | -21.57 (14) | -2.30 (35) | -19.82 (14) | +3.80 (35) |
| combinational | fall_transition | -34.45 (7) | -12.86 (42) | -36.84 (14) | -15.35 (35) | -29.61 (14) | +2.29 (35) |
| combinational | rise_transition | -33.85 (7) | -16.72 (42) | -41.12 (14) | -7.30 (35) | -38.58 (14) | +4.65 (35) |
| three_state_disable | cell_fall | -22.01 (7) | -22.02 (42) | +18.62 (14) | +18.20 (35) | +15.81 (14) | +15.51 (35) |
| three_state_disable | cell_rise | -17.23 (7) | -17.28 (42) | -3.58 (14) | -4.09 (35) | +62.49 (14) | +62.49 (35) |
| three_state_enable | cell_fall | -36.99 (7) | -10.49 (42) | -39.11 (14) | -15.08 (35) | -32.27 (14) | +0.27 (35) |
| three_state_enable | cell_rise | -36.94 (7) | -25.91 (42) | -20.29 (14) | -7.26 (35) | -17.96 (14) | +1.04 (35) |
| three_state_enable | fall_transition | -21.69 (7) | -9.21 (42) | -24.42 (14) | -13.45 (35) | -17.93 (14) | +3.86 (35) |
| three_state_enable | rise_transition | -44.49 (7) | -18.35 (42) | -43.52 (14) | -7.19 (35) | -31.25 (14) | +5.09 (35) |

The miss sits in two places. Above the kit's light columns, the capacitance-only tables run 2 to 15%
fast, and resistance brings them to signed medians of -1.9 to +5.6%. In the kit's columns below
C_Z + 0.5 fF the error is -12 to -44% in every variant, resistance included: there the written
tables are extrapolated, and at the same index_2 the written table's external load, index_2 less
the written C_Z, lies below the kit's index_2 less the kit's C_Z, by 0.35 and 0.55 fF on the plain
netlists and by 1.7 and 1.8 fF on the extracted ones. signoff's median does not sample those columns, because it compares at the written grid
points. The table is not shaped towards the kit's: index_2 is the net's total as OpenSTA sums it.

three_state_disable is not in signoff's median. With resistance its 0 to Z table (cell_rise) lies
62 to 67% above the kit's in both libraries, because the current in the held Z carries TE's edge
for as long as the edge lasts (reports/disable-current.md). hdll's table refines within the bound
and is written. hd's does not: after 6 insertions of index_1 the centre of 49.37 to 53.13 ps errs
+2.13 ps on 42.43 ps, past the bound of 2.12 ps, so hd-extracted leaves einvp_2's
three_state_disable out (signoff/exclude.toml); the excluded build keeps it.

## Resistance on other cells (side run)

`make side CELLS="inv_8 nand3_2" EXTRACTION=rc` at bf3ad9d built inv_8 and nand3_2 with resistance
into build/side/rc, writing nothing to the written build; their own medians are beside the written
capacitance-only ones of the CI run of bf3ad9d (`make medians`).

| cell | hd, C only | hd, with R | hdll, C only | hdll, with R | with R, signed |
|---|---|---|---|---|---|
| inv_8 | 5.69% | 6.74% | 6.91% | 5.35% | +6.7% (hd), +5.3% (hdll) |
| nand3_2 | 5.00% | 15.17% | 4.82% | 13.85% | +15.2% (hd), +13.9% (hdll) |

With resistance nand3_2 runs 12 to 19% slow in every table and misses the extracted bound, so the
extracted build stays capacitance-only and takes resistance cell by cell (cells.toml `extraction`).
The side run's jobs add up to 332 s (hd) and 309 s (hdll) of one worker for the two cells; the
written hd-extracted target, five cells with capacitance only and einvp_2 with resistance, adds up
to 627 s.
