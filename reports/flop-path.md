# The flop's timed path

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit df45f36.

## Flop path

rtl/flop_pipe.v places sdfrtp_1 as the launch flop, 11 stages of inv_8 and sdfrtp_1 as the capture flop on one clock, the capture flop's D being the last stage's only load. It is mapped with the written library as a chain is, with no abc. sta/flop_path.tcl times it with SCE and SCD tied low and RESET_B high by case analysis, a 2 ns propagated clock at the inv_8 chain's rising slew, and the capture flop's Q loaded by the least load of its clock-to-Q tables. Both edges of Q are timed.

Each configuration is gated on three figures:

- the clock-to-Q delay and the setup of the report against the written tables' bilinear values at the path's own slews and load, within 0.1 ps,
- the launch path (the clock to the capture flop's D) against its write_path_spice deck, within 10%,
- a positive slack.

The deck is timed on the clock's second edge. Its launch flop's D is moved between the first two edges, so the first edge sets Q, and the capture flop is placed as the last load. The deck's clock-to-Q is listed, not gated.

| library | netlist | Q | clock slew ps | Q load fF | clock-to-Q ps | table ps | deck ps | D slew ps | setup ps | table ps | launch path ps | deck ps | error | slack ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | extracted | rise | 36.47 | 19.136 | 438.16 | 438.16 | 428.90 | 9.86 | 296.27 | 296.27 | 854.61 | 828.48 | +3.15% | 849.1 |
| hd | extracted | fall | 36.47 | 17.013 | 402.88 | 402.88 | 394.41 | 15.25 | 149.34 | 149.34 | 829.07 | 800.25 | +3.60% | 1021.6 |
| hd | plain | rise | 27.95 | 16.441 | 291.20 | 291.20 | 287.87 | 5.95 | 163.87 | 163.87 | 611.57 | 595.63 | +2.68% | 1224.6 |
| hd | plain | fall | 27.95 | 14.670 | 245.20 | 245.20 | 238.67 | 8.95 | 71.52 | 71.52 | 571.94 | 551.74 | +3.66% | 1356.5 |
| hdll | extracted | rise | 56.26 | 20.756 | 498.98 | 498.98 | 497.67 | 14.22 | 358.35 | 358.35 | 972.17 | 954.39 | +1.86% | 669.5 |
| hdll | extracted | fall | 56.26 | 18.123 | 448.99 | 448.99 | 444.93 | 22.68 | 165.19 | 165.19 | 938.16 | 913.93 | +2.65% | 896.6 |
| hdll | plain | rise | 38.30 | 18.022 | 310.75 | 310.75 | 311.09 | 8.00 | 184.19 | 184.19 | 663.85 | 651.77 | +1.85% | 1152.0 |
| hdll | plain | fall | 38.30 | 15.993 | 266.63 | 266.63 | 262.67 | 12.23 | 78.37 | 78.37 | 622.84 | 604.67 | +3.00% | 1298.8 |
