# Three-state outputs: capacitance with the driver off, disable delay by two routes

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit 6536932.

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

No three-state output in this library (einvp_2 is left out, signoff/exclude.toml).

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

No three-state output in this library (einvp_2 is left out, signoff/exclude.toml).
