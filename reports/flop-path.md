# The flop's timed path

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad.

## Flop path

rtl/flop_pipe.v places sdfrtp_1 as the launch flop, 11 stages of inv_8 and sdfrtp_1 as the capture flop on one clock, the capture flop's D being the last stage's only load. It is mapped with the written library as a chain is, with no abc. sta/flop_path.tcl times it with SCE and SCD tied low and RESET_B high by case analysis, a 2 ns propagated clock at the inv_8 chain's rising slew, and the capture flop's Q loaded by the least load of its clock-to-Q tables. Both edges of Q are timed.

Each configuration is gated on three figures:

- the clock-to-Q delay and the setup of the report against the written tables' bilinear values at the path's own slews and load, within 0.1 ps,
- the launch path (the clock to the capture flop's D) against its write_path_spice deck, within 10%,
- a positive slack.

The deck is timed on the clock's second edge. Its launch flop's D is moved between the first two edges, so the first edge sets Q, and the capture flop is placed as the last load. The deck's clock-to-Q is listed, not gated.

| library | netlist | Q | clock slew ps | Q load fF | clock-to-Q ps | table ps | deck ps | D slew ps | setup ps | table ps | launch path ps | deck ps | error | slack ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | extracted | rise | 36.47 | 19.136 | 438.16 | 438.16 | 428.90 | 9.86 | 291.92 | 291.92 | 854.61 | 828.48 | +3.15% | 853.5 |
| hd | extracted | fall | 36.47 | 17.013 | 402.89 | 402.89 | 394.41 | 15.25 | 144.07 | 144.07 | 829.08 | 800.25 | +3.60% | 1026.8 |
| hd | plain | rise | 27.95 | 16.441 | 291.20 | 291.20 | 287.87 | 5.95 | 161.12 | 161.12 | 611.57 | 595.63 | +2.68% | 1227.3 |
| hd | plain | fall | 27.95 | 14.670 | 245.20 | 245.20 | 238.67 | 8.95 | 66.74 | 66.74 | 571.94 | 551.74 | +3.66% | 1361.3 |
| hdll | extracted | rise | 56.26 | 20.756 | 498.98 | 498.98 | 497.67 | 14.22 | 352.67 | 352.67 | 972.17 | 954.39 | +1.86% | 675.2 |
| hdll | extracted | fall | 56.26 | 18.123 | 448.99 | 448.99 | 444.93 | 22.68 | 158.60 | 158.60 | 938.16 | 913.93 | +2.65% | 903.2 |
| hdll | plain | rise | 38.30 | 18.022 | 310.75 | 310.75 | 311.09 | 8.00 | 178.86 | 178.86 | 663.86 | 651.77 | +1.85% | 1157.3 |
| hdll | plain | fall | 38.30 | 15.993 | 266.63 | 266.63 | 262.67 | 12.23 | 72.41 | 72.41 | 622.84 | 604.67 | +3.00% | 1304.7 |
