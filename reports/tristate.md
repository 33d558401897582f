# Three-state outputs: capacitance with the driver off, disable delay by two routes

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad.

## hd-plain-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | 3.1661 | 2.7902 | 2.9781 | 3.1662 | 2.7901 | written | 2.4370 |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | 2.4853 | 2.6969 | 2.5911 | 2.4853 | 2.6963 |  | 2.4370 |

sky130_fd_sc_hd__einvp_2: index_2 0.0029373 moved to 0.003478147 (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 123.78 | 123.63 | 94.38 | a_27_47# | a_215_309# | pass | listed miss |
| sky130_fd_sc_hd__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 14.48 | 14.39 | 7.60 | TE | a_204_47# | pass | listed miss |

## hd-extracted-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | 4.9791 | 4.2119 | 4.5955 | 4.9790 | 4.2119 | written | 2.4370 |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | 3.9130 | 4.3167 | 4.1149 | 3.9131 | 4.3164 |  | 2.4370 |

sky130_fd_sc_hd__einvp_2: index_2 0.0029373 moved to 0.005095473; 0.00370925 dropped (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 165.36 | 164.27 | 121.35 | a_27_47.t3 | a_215_309.t0 | pass | listed miss |
| sky130_fd_sc_hd__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 25.50 | 23.74 | 11.23 | TE.t1 | a_204_47.t0 | pass | listed miss |

## hdll-plain-tt

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | 3.5426 | 3.1215 | 3.3320 | 3.5424 | 3.1215 | written | 2.5640 |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | 2.4459 | 2.6562 | 2.5510 | 2.4459 | 2.6559 |  | 2.5640 |

sky130_fd_sc_hdll__einvp_2: index_2 0.003064 moved to 0.003832013 (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 125.74 | 125.23 | 94.54 | TEB | sndTEB | pass | listed miss |
| sky130_fd_sc_hdll__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 10.21 | 10.14 | 2.87 | TE | sndA | pass | listed miss |

## hdll-extracted-tt

No three-state output in this library.

## hdll-extracted-tt-excluded

| cell | probe | rise fF | fall fF | mean fF | direct rise fF | direct fall fF | | kit capacitance fF |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | 5.3335 | 4.4738 | 4.9037 | 5.3335 | 4.4739 | written | 2.5640 |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | 4.1040 | 4.5151 | 4.3095 | 4.1041 | 4.5148 |  | 2.5640 |

sky130_fd_sc_hdll__einvp_2: index_2 0.003064 moved to 0.005403686; 0.003758 dropped (not above the output's own capacitance; the kit's offset of 0.5 fF).

| cell | arc | table | slew ns | table ps | stack-node route ps | gate route ps | enable gate | stack node | stack route | gate route |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | disable_A-0 | cell_fall | 0.122474 | 178.56 | 177.53 | 126.45 | a_27_47.t2 | a_235_309.t1 | pass | listed miss |
| sky130_fd_sc_hdll__einvp_2 | disable_A-1 | cell_rise | 0.122474 | 26.95 | 24.09 | 8.84 | TE.t0 | a_214_47.t1 | pass | listed miss |
