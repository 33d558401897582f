# Cells left out of the extracted libraries, and the routes back

Since the chain-shaped driver was written (f9ee1f7), three cells stood outside the extracted
libraries on their own kit median alone: hd-extracted xor2_1, hdll-extracted xor2_1 and
hdll-extracted einvp_2. hd-extracted einvp_2's three_state_disable was left out as well, on a
table that did not refine. A cell returns only if it meets every bound of its library: its own kit
median at most 10%, signoff's arcs check, and its 11-stage rings and paths within 10%.

| cell | result | route |
|---|---|---|
| hd-extracted xor2_1 | written | the kit's ramp on A and B |
| hdll-extracted xor2_1 | written | the kit's ramp on A and B |
| hd-extracted einvp_2 three_state_disable | written | none needed: it refines on the chain-shaped driver |
| hdll-extracted einvp_2 | left out | none of the three tried meets every bound |

## Runs

Every figure below comes from one of these runs, each on a clean clone.

| label | run |
|---|---|
| chain | `make lib J=4` and `make signoff-excluded` at 8ad8184 |
| ramp | `make driver-other J=4` at 8ad8184, then `signoff run signoff/driver/CONFIG.toml`, with `-D lib=build/driver/ramp/lib/LIBRARY/extracted/excluded/LIBRARY__tt.lib` for the excluded builds. make stopped after characterise on the ramp's own ring and path misses (nand3_2, inv_8, einvp_2), so the signoff runs were started by their own command |
| rc | 8ad8184 with `extraction = "rc"` in xor2_1's catalogue entry (in the run's copy only), `make lib NETS=extracted J=3` and `make signoff-excluded` on the two extracted configurations |
| kit ramp, A and B | `make lib NETS=extracted J=3` and `make signoff` on both extracted configurations, at 23f2ae7 (xor2_1's pins on the kit's ramp, its exclude entries and rows taken out in the run's copy), and again at 99c62e6 with `kit_driver = { hd-extracted = ["A", "B"], hdll-extracted = ["A", "B"] }`; both gave the same figures |
| kit ramp, TE | 99c62e6 with `kit_driver = { hdll-extracted = ["TE"] }` for einvp_2 (in the run's copy), `make lib NETS=extracted J=7` and `make signoff-excluded` |

The tables come from `python -m umber_ring.histograms compare`, each column a folder of signoff
runs. A cell's figure is the median absolute error of the table's entries against the kit's, with
the median signed error in parentheses and the number of entries after the comma.

## Where the misses lie

xor2_1 runs slow against the kit in every table, under every driver tried. With `--by-arc`, every
arc and table on the chain-shaped driver lies between +6.0% (A to X with B low, fall_transition,
hd) and +13.6% (B to X with A low, cell_fall, hdll). No timing type or arc carries the miss alone.

| configuration | cell | timing_type | table | chain | ramp | rc |
|---|---|---|---|---|---|---|
| hd-extracted | xor2_1 | combinational | cell_fall | 9.96 (+9.96), 404 | 8.42 (+8.42), 415 | 13.70 (+13.70), 404 |
| hd-extracted | xor2_1 | combinational | cell_rise | 10.92 (+10.92), 342 | 9.53 (+9.53), 342 | 20.88 (+20.88), 342 |
| hd-extracted | xor2_1 | combinational | fall_transition | 8.36 (+8.36), 324 | 6.34 (+6.34), 387 | 13.21 (+13.21), 324 |
| hd-extracted | xor2_1 | combinational | rise_transition | 11.85 (+11.85), 324 | 11.60 (+11.60), 324 | 28.92 (+28.92), 324 |
| hd-extracted | xor2_1 | all | all | 11.14 (+11.14), 1394 | 9.36 (+9.36), 1468 | 19.68 (+19.68), 1394 |
| hdll-extracted | xor2_1 | combinational | cell_fall | 11.21 (+11.21), 415 | 9.23 (+9.23), 415 | 14.50 (+14.50), 415 |
| hdll-extracted | xor2_1 | combinational | cell_rise | 11.16 (+11.16), 324 | 10.06 (+10.06), 324 | 20.25 (+20.25), 324 |
| hdll-extracted | xor2_1 | combinational | fall_transition | 7.76 (+7.76), 324 | 6.06 (+6.06), 375 | 13.83 (+13.83), 324 |
| hdll-extracted | xor2_1 | combinational | rise_transition | 9.91 (+9.91), 324 | 9.75 (+9.75), 324 | 27.47 (+27.47), 324 |
| hdll-extracted | xor2_1 | all | all | 10.36 (+10.36), 1387 | 9.54 (+9.54), 1438 | 19.39 (+19.39), 1387 |

einvp_2 runs fast in every table. Both timing types sit near the bound, so leaving one out would
not bring the other within it.

| configuration | cell | timing_type | table | chain | ramp | kit ramp, TE |
|---|---|---|---|---|---|---|
| hdll-extracted | einvp_2 | combinational | cell_fall | 10.34 (-7.16), 169 | 7.47 (-4.19), 156 | 10.34 (-7.16), 169 |
| hdll-extracted | einvp_2 | combinational | cell_rise | 8.73 (-2.64), 120 | 6.48 (-0.52), 110 | 8.73 (-2.64), 120 |
| hdll-extracted | einvp_2 | combinational | fall_transition | 11.14 (-7.29), 100 | 8.93 (-3.88), 182 | 11.14 (-7.29), 100 |
| hdll-extracted | einvp_2 | combinational | rise_transition | 11.83 (-8.24), 90 | 8.48 (-5.43), 143 | 11.83 (-8.25), 90 |
| hdll-extracted | einvp_2 | three_state_enable | cell_fall | 10.00 (-10.00), 156 | 7.37 (-4.81), 144 | 9.50 (-9.50), 182 |
| hdll-extracted | einvp_2 | three_state_enable | cell_rise | 9.29 (-7.93), 80 | 7.78 (-6.22), 80 | 9.72 (-8.93), 80 |
| hdll-extracted | einvp_2 | three_state_enable | fall_transition | 8.33 (-6.36), 72 | 4.94 (-2.13), 72 | 8.29 (-5.65), 72 |
| hdll-extracted | einvp_2 | three_state_enable | rise_transition | 11.64 (-10.41), 72 | 8.65 (-4.92), 72 | 11.66 (-10.18), 72 |
| hdll-extracted | einvp_2 | all | all | 10.34 (-7.10), 859 | 7.63 (-4.15), 959 | 10.26 (-7.42), 885 |

## Routes and their figures

Rings and paths are the 11-stage ones of make lib, the prediction against the closed ring and the
STA delay against its path deck (the deck of the larger STA arrival, a falling input in every case
here), at fan-outs 1 and 3. Arcs is signoff's arcs check on the cell's items.

| cell | route | kit median | arcs | rings, fo 1 and 3 | paths, fo 1 and 3 | meets every bound |
|---|---|---|---|---|---|---|
| hd-extracted xor2_1 | chain-shaped driver, capacitance only | 11.14% | 34 of 34 | +3.76%, +1.28% | +1.11%, −0.46% | no (median) |
| hd-extracted xor2_1 | resistance (rc) | 19.68% | 34 of 34 | +3.97%, +1.32% | +1.11%, −0.49% | no (median) |
| hd-extracted xor2_1 | kit ramp, A and B | 9.36% | 34 of 34 | +0.29%, −2.38% | −1.94%, −3.74% | yes |
| hdll-extracted xor2_1 | chain-shaped driver, capacitance only | 10.36% | 34 of 34 | +3.49%, +0.84% | +0.68%, −1.03% | no (median) |
| hdll-extracted xor2_1 | resistance (rc) | 19.39% | 34 of 34 | +3.57%, +0.75% | +0.46%, −1.31% | no (median) |
| hdll-extracted xor2_1 | kit ramp, A and B | 9.54% | 34 of 34 | +0.51%, −2.11% | −1.91%, −3.65% | yes |
| hdll-extracted einvp_2 | chain-shaped driver, resistance | 10.34% | 2 of 18 (note below) | +2.68%, −2.05% | +3.26%, −1.76% | no (median) |
| hdll-extracted einvp_2 | the kit's ramp on every pin (the ramp build) | 7.63% | 2 of 18, as above | −4.78%, −10.38% | −4.16%, −9.81% | no (ring at fan-out 3) |
| hdll-extracted einvp_2 | kit ramp, TE | 10.26% | 2 of 18, as above | +2.68%, −2.05% | +3.26%, −1.76% | no (median) |

Resistance makes xor2_1 slower, and it was already slow, as nand3_2 was with resistance (15.2% hd,
13.9% hdll at bf3ad9d). einvp_2 has been extracted with resistance since bf3ad9d, where capacitance
only gave 14.4% against the kit on the ramp driver of that build. The 16 einvp_2 arcs items that
fail in every route are the delay and slew items of A to Z and TE to Z, which signoff loads with
the bare index, as in the configurations where einvp_2 is written. make standin was not run on
them, because the cell is not written.

## The kit's ramp on a pin

signoff's arcs check drives each input by the waveform its own pin names. A probe library
(libs/hd/plain/hd__tt.lib at 8ad8184 with a second normalized_driver_waveform, the kit's ramp,
named on xor2_1's pins only; `signoff run signoff/hd-plain.toml --only arcs`) showed a two-point
PWL in xor2_1's decks and the chain's 23 levels in inv_8's. So the route needs no 'tool:' row and
no stand-in. OpenSTA's write_path_spice drives the first stage of xor2_1's path decks with the same
two-point ramp (kit ramp, A and B run).

Tables made on the kit's ramp carry the ramp's error when a real gate drives the pin, because a
gate's edge is shaped as the chain's. On xor2_1's own rings that error is what the table above
gives (within −2.4% and +0.5%); a chain of xor2_1 driven by another cell was not run.

## hd-extracted einvp_2's three_state_disable

The 0 to Z table (cell_rise) was left out at bf3ad9d, on the ramp, after 6 insertions of index_1
left +2.13 ps on 42.43 ps between 49.4 and 53.1 ps slews. On the chain-shaped driver the same
table refines within the bound: the excluded build of the chain run listed no table past the cap,
the disable's second route passed, and the ramp run's excluded build still misses by the same
+2.13 ps. The timing type is written again in hd-extracted. signoff does not simulate
three_state_disable; the project's second route and the refinement cap judge it.

## Cost

xor2_1's jobs move from the excluded build into the written one, so make lib runs the same decks.
With resistance, xor2_1's extracted builds took 1384 s and 1882 s of one worker against 766 s and
1284 s with capacitance only (rc and chain runs; those excluded builds hold einvp_2 as well). That
route was not kept.
