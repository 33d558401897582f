# The flop's timed path

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit 4b4b111.

## Flop path

rtl/flop_pipe.v places sdfrtp_1 as the launch flop, 11 stages of inv_8 and sdfrtp_1 as the capture flop on one clock, the capture flop's D being the last stage's only load. It is mapped with the written library as a chain is, with no abc. sta/flop_path.tcl times it with SCE and SCD tied low and RESET_B high by case analysis, a 2 ns propagated clock at the inv_8 chain's rising slew, and the capture flop's Q loaded by the least load of its clock-to-Q tables. Both edges of Q are timed.

Each configuration is gated on three figures:

- the clock-to-Q delay and the setup of the report against the written tables' bilinear values at the path's own slews and load, within 0.1 ps,
- the launch path (the clock to the capture flop's D) against its write_path_spice deck, within 10%,
- a positive slack.

The deck is timed on the clock's second edge. Its launch flop's D is moved between the first two edges, so the first edge sets Q, and the capture flop is placed as the last load. The deck's clock-to-Q is listed, not gated.

| library | netlist | Q | clock slew ps | Q load fF | clock-to-Q ps | table ps | deck ps | D slew ps | setup ps | table ps | launch path ps | deck ps | error | slack ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | extracted | rise | 36.47 | 19.136 | 437.73 | 437.73 | 428.90 | 9.86 | 307.06 | 307.06 | 854.25 | 828.48 | +3.11% | 838.7 |
| hd | extracted | fall | 36.47 | 17.013 | 400.96 | 400.96 | 394.41 | 15.25 | 148.78 | 148.78 | 827.10 | 800.25 | +3.36% | 1024.1 |
| hd | plain | rise | 27.95 | 16.441 | 290.85 | 290.85 | 287.87 | 5.95 | 163.01 | 163.01 | 611.27 | 595.63 | +2.63% | 1225.7 |
| hd | plain | fall | 27.95 | 14.670 | 243.82 | 243.82 | 238.67 | 8.95 | 70.48 | 70.48 | 570.65 | 551.74 | +3.43% | 1358.9 |
| hdll | extracted | rise | 56.26 | 20.756 | 498.79 | 498.79 | 497.67 | 14.22 | 369.98 | 369.98 | 971.99 | 954.39 | +1.84% | 658.0 |
| hdll | extracted | fall | 56.26 | 18.123 | 448.36 | 448.36 | 444.93 | 22.68 | 170.73 | 170.73 | 937.48 | 913.93 | +2.58% | 891.8 |
| hdll | plain | rise | 38.30 | 18.022 | 310.65 | 310.65 | 311.09 | 8.00 | 183.47 | 183.47 | 663.79 | 651.77 | +1.84% | 1152.7 |
| hdll | plain | fall | 38.30 | 15.993 | 265.77 | 265.77 | 262.67 | 12.23 | 76.86 | 76.86 | 622.01 | 604.67 | +2.87% | 1301.1 |
