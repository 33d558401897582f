# Pin capacitance: switching, side-held and clamp-held charges

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 6` at commit cdac8ad. Each edge runs at the chain's characteristic slew of that edge, with a fan-out-of-one load.

## Miller parts, plain netlists

Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.

| cell | pin | edge | hd switching | hd side-held | hd clamp-held | hd Miller (side) | hd Miller (clamp) | hdll switching | hdll side-held | hdll clamp-held | hdll Miller (side) | hdll Miller (clamp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | 16.441 | — | 13.947 | — | 2.494 | 18.022 | — | 15.552 | — | 2.470 |
| inv_8 | A | fall | 14.670 | — | 13.606 | — | 1.064 | 15.993 | — | 14.781 | — | 1.212 |
| nand3_2 | A | rise | 3.970 | 2.883 | 3.195 | 1.086 | 0.774 | 4.344 | 3.301 | 3.605 | 1.042 | 0.739 |
| nand3_2 | A | fall | 3.963 | 2.912 | 3.401 | 1.051 | 0.562 | 4.372 | 3.328 | 3.695 | 1.044 | 0.677 |
| nand3_2 | B | rise | 3.931 | 3.644 | 3.570 | 0.287 | 0.361 | 4.308 | 4.039 | 3.970 | 0.269 | 0.338 |
| nand3_2 | B | fall | 3.799 | 3.573 | 3.401 | 0.227 | 0.398 | 4.200 | 3.968 | 3.695 | 0.231 | 0.504 |
| nand3_2 | C | rise | 3.982 | 3.645 | 3.782 | 0.338 | 0.201 | 4.367 | 4.039 | 4.176 | 0.328 | 0.191 |
| nand3_2 | C | fall | 3.721 | 3.614 | 3.401 | 0.107 | 0.319 | 4.135 | 4.010 | 3.695 | 0.125 | 0.440 |
| o22ai_1 | A1 | rise | 1.984 | 1.798 | 1.836 | 0.186 | 0.148 | 2.179 | 1.988 | 2.035 | 0.191 | 0.144 |
| o22ai_1 | A1 | fall | 1.815 | 1.820 | 1.775 | -0.004 | 0.040 | 2.000 | 2.018 | 1.954 | -0.018 | 0.046 |
| o22ai_1 | A2 | rise | 2.019 | 1.290 | 1.868 | 0.729 | 0.152 | 2.215 | 1.365 | 2.065 | 0.849 | 0.149 |
| o22ai_1 | A2 | fall | 1.639 | 1.330 | 1.546 | 0.309 | 0.093 | 1.778 | 1.417 | 1.675 | 0.361 | 0.103 |
| o22ai_1 | B1 | rise | 2.017 | 1.797 | 1.644 | 0.220 | 0.374 | 2.215 | 1.988 | 1.847 | 0.227 | 0.368 |
| o22ai_1 | B1 | fall | 1.854 | 1.820 | 1.775 | 0.034 | 0.079 | 2.040 | 2.017 | 1.954 | 0.023 | 0.087 |
| o22ai_1 | B2 | rise | 2.055 | 1.290 | 1.644 | 0.765 | 0.411 | 2.253 | 1.365 | 1.847 | 0.888 | 0.406 |
| o22ai_1 | B2 | fall | 1.700 | 1.330 | 1.546 | 0.370 | 0.154 | 1.847 | 1.417 | 1.675 | 0.430 | 0.172 |
| mux2i_1 | A0 | rise | 2.054 | 1.402 | 1.643 | 0.652 | 0.410 | 2.251 | 1.603 | 1.847 | 0.649 | 0.405 |
| mux2i_1 | A0 | fall | 1.747 | 1.401 | 1.546 | 0.345 | 0.201 | 1.910 | 1.601 | 1.675 | 0.309 | 0.235 |
| mux2i_1 | A1 | rise | 2.054 | 1.402 | 1.643 | 0.652 | 0.410 | 2.251 | 1.603 | 1.847 | 0.649 | 0.405 |
| mux2i_1 | A1 | fall | 1.747 | 1.401 | 1.546 | 0.346 | 0.201 | 1.910 | 1.601 | 1.675 | 0.309 | 0.235 |
| mux2i_1 | S | rise | 4.040 | 3.880 | 3.926 | 0.161 | 0.115 | 4.434 | 4.275 | 4.321 | 0.159 | 0.112 |
| mux2i_1 | S | fall | 3.899 | 3.839 | 3.821 | 0.060 | 0.078 | 4.287 | 4.238 | 4.201 | 0.049 | 0.086 |
| xor2_1 | A | rise | 3.784 | — | 3.669 | — | 0.115 | 4.170 | — | 4.058 | — | 0.113 |
| xor2_1 | A | fall | 3.663 | — | 3.595 | — | 0.068 | 4.049 | — | 3.972 | — | 0.076 |
| xor2_1 | B | rise | 3.336 | — | 3.892 | — | -0.556 | 3.744 | — | 4.287 | — | -0.544 |
| xor2_1 | B | fall | 3.225 | — | 3.343 | — | -0.118 | 3.620 | — | 3.763 | — | -0.143 |
| einvp_2 | A | rise | 4.109 | — | 3.287 | — | 0.822 | 4.505 | — | 3.693 | — | 0.811 |
| einvp_2 | A | fall | 3.367 | — | 3.082 | — | 0.285 | 3.648 | — | 3.338 | — | 0.310 |
| einvp_2 | TE | rise | 2.970 | 2.971 | 2.971 | -0.001 | -0.001 | 3.066 | 3.067 | 3.067 | -0.001 | -0.001 |
| einvp_2 | TE | fall | 2.770 | 2.770 | 2.767 | 0.000 | 0.003 | 2.840 | 2.840 | 2.837 | -0.000 | 0.003 |

Inside the series stacks of nand3_2 and o22ai_1 the two Miller parts differ: holding the output with a side input also changes the channel charge of the device that input turns off, which the clamp leaves as it is. Seen (difference past the gate's bound):

- hd nand3_2 A rise: side-held Miller part 1.086 fF, clamp-held 0.774 fF
- hdll nand3_2 A rise: side-held Miller part 1.042 fF, clamp-held 0.739 fF
- hd nand3_2 A fall: side-held Miller part 1.051 fF, clamp-held 0.562 fF
- hdll nand3_2 A fall: side-held Miller part 1.044 fF, clamp-held 0.677 fF
- hd nand3_2 B rise: side-held Miller part 0.287 fF, clamp-held 0.361 fF
- hdll nand3_2 B rise: side-held Miller part 0.269 fF, clamp-held 0.338 fF
- hd nand3_2 B fall: side-held Miller part 0.227 fF, clamp-held 0.398 fF
- hdll nand3_2 B fall: side-held Miller part 0.231 fF, clamp-held 0.504 fF
- hd nand3_2 C rise: side-held Miller part 0.338 fF, clamp-held 0.201 fF
- hdll nand3_2 C rise: side-held Miller part 0.328 fF, clamp-held 0.191 fF
- hd nand3_2 C fall: side-held Miller part 0.107 fF, clamp-held 0.319 fF
- hdll nand3_2 C fall: side-held Miller part 0.125 fF, clamp-held 0.440 fF
- hdll o22ai_1 A1 fall: side-held Miller part -0.018 fF, clamp-held 0.046 fF
- hd o22ai_1 A2 rise: side-held Miller part 0.729 fF, clamp-held 0.152 fF
- hdll o22ai_1 A2 rise: side-held Miller part 0.849 fF, clamp-held 0.149 fF
- hd o22ai_1 A2 fall: side-held Miller part 0.309 fF, clamp-held 0.093 fF
- hdll o22ai_1 A2 fall: side-held Miller part 0.361 fF, clamp-held 0.103 fF
- hd o22ai_1 B1 rise: side-held Miller part 0.220 fF, clamp-held 0.374 fF
- hdll o22ai_1 B1 rise: side-held Miller part 0.227 fF, clamp-held 0.368 fF
- hdll o22ai_1 B1 fall: side-held Miller part 0.023 fF, clamp-held 0.087 fF
- hd o22ai_1 B2 rise: side-held Miller part 0.765 fF, clamp-held 0.411 fF
- hdll o22ai_1 B2 rise: side-held Miller part 0.888 fF, clamp-held 0.406 fF
- hd o22ai_1 B2 fall: side-held Miller part 0.370 fF, clamp-held 0.154 fF
- hdll o22ai_1 B2 fall: side-held Miller part 0.430 fF, clamp-held 0.172 fF

## Miller parts, extracted netlists

Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.

| cell | pin | edge | hd switching | hd side-held | hd clamp-held | hd Miller (side) | hd Miller (clamp) | hdll switching | hdll side-held | hdll clamp-held | hdll Miller (side) | hdll Miller (clamp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | 19.136 | — | 15.819 | — | 3.317 | 20.756 | — | 17.348 | — | 3.408 |
| inv_8 | A | fall | 17.013 | — | 15.476 | — | 1.537 | 18.123 | — | 16.708 | — | 1.415 |
| nand3_2 | A | rise | 4.595 | 3.393 | 3.704 | 1.202 | 0.891 | 4.990 | 3.760 | 4.072 | 1.230 | 0.918 |
| nand3_2 | A | fall | 4.581 | 3.469 | 3.920 | 1.111 | 0.661 | 4.880 | 3.839 | 4.214 | 1.040 | 0.666 |
| nand3_2 | B | rise | 4.708 | 4.261 | 4.191 | 0.447 | 0.517 | 5.188 | 4.693 | 4.619 | 0.495 | 0.568 |
| nand3_2 | B | fall | 4.557 | 4.213 | 4.018 | 0.343 | 0.539 | 4.893 | 4.646 | 4.375 | 0.247 | 0.518 |
| nand3_2 | C | rise | 4.681 | 4.221 | 4.398 | 0.460 | 0.283 | 5.056 | 4.591 | 4.765 | 0.465 | 0.291 |
| nand3_2 | C | fall | 4.389 | 4.193 | 3.977 | 0.196 | 0.412 | 4.631 | 4.563 | 4.273 | 0.068 | 0.359 |
| o22ai_1 | A1 | rise | 2.364 | 2.149 | 2.202 | 0.215 | 0.162 | 2.561 | 2.343 | 2.400 | 0.218 | 0.160 |
| o22ai_1 | A1 | fall | 2.168 | 2.161 | 2.116 | 0.007 | 0.052 | 2.339 | 2.355 | 2.298 | -0.016 | 0.041 |
| o22ai_1 | A2 | rise | 2.651 | 1.822 | 2.427 | 0.829 | 0.224 | 2.827 | 1.924 | 2.606 | 0.903 | 0.221 |
| o22ai_1 | A2 | fall | 2.193 | 1.856 | 2.076 | 0.337 | 0.117 | 2.303 | 1.973 | 2.208 | 0.330 | 0.095 |
| o22ai_1 | B1 | rise | 2.627 | 2.286 | 2.115 | 0.342 | 0.512 | 2.799 | 2.453 | 2.283 | 0.345 | 0.516 |
| o22ai_1 | B1 | fall | 2.386 | 2.297 | 2.253 | 0.089 | 0.134 | 2.511 | 2.464 | 2.406 | 0.047 | 0.104 |
| o22ai_1 | B2 | rise | 2.583 | 1.701 | 2.047 | 0.882 | 0.536 | 2.687 | 1.755 | 2.173 | 0.932 | 0.514 |
| o22ai_1 | B2 | fall | 2.161 | 1.739 | 1.955 | 0.423 | 0.207 | 2.199 | 1.811 | 2.037 | 0.388 | 0.162 |
| mux2i_1 | A0 | rise | 2.440 | 1.749 | 1.986 | 0.691 | 0.454 | 2.627 | 1.930 | 2.170 | 0.697 | 0.457 |
| mux2i_1 | A0 | fall | 2.121 | 1.777 | 1.888 | 0.344 | 0.233 | 2.227 | 1.942 | 2.029 | 0.285 | 0.198 |
| mux2i_1 | A1 | rise | 2.669 | 1.884 | 2.114 | 0.785 | 0.555 | 2.829 | 2.041 | 2.275 | 0.787 | 0.554 |
| mux2i_1 | A1 | fall | 2.288 | 1.906 | 2.015 | 0.382 | 0.273 | 2.364 | 2.046 | 2.134 | 0.318 | 0.230 |
| mux2i_1 | S | rise | 4.950 | 4.769 | 4.824 | 0.181 | 0.126 | 5.298 | 5.119 | 5.174 | 0.179 | 0.124 |
| mux2i_1 | S | fall | 4.791 | 4.746 | 4.709 | 0.045 | 0.082 | 5.090 | 5.071 | 5.024 | 0.019 | 0.066 |
| xor2_1 | A | rise | 4.269 | — | 4.196 | — | 0.073 | 4.644 | — | 4.560 | — | 0.084 |
| xor2_1 | A | fall | 4.076 | — | 4.077 | — | -0.002 | 4.403 | — | 4.406 | — | -0.003 |
| xor2_1 | B | rise | 4.697 | — | 4.924 | — | -0.227 | 5.042 | — | 5.272 | — | -0.231 |
| xor2_1 | B | fall | 3.903 | — | 3.904 | — | -0.000 | 4.196 | — | 4.199 | — | -0.004 |
| einvp_2 | A | rise | 4.696 | — | 3.832 | — | 0.863 | — | — | — | — | — |
| einvp_2 | A | fall | 3.991 | — | 3.646 | — | 0.345 | — | — | — | — | — |
| einvp_2 | TE | rise | 3.666 | 3.668 | 3.668 | -0.002 | -0.002 | — | — | — | — | — |
| einvp_2 | TE | fall | 3.483 | 3.483 | 3.481 | -0.000 | 0.002 | — | — | — | — | — |

Inside the series stacks of nand3_2 and o22ai_1 the two Miller parts differ: holding the output with a side input also changes the channel charge of the device that input turns off, which the clamp leaves as it is. Seen (difference past the gate's bound):

- hd nand3_2 A rise: side-held Miller part 1.202 fF, clamp-held 0.891 fF
- hdll nand3_2 A rise: side-held Miller part 1.230 fF, clamp-held 0.918 fF
- hd nand3_2 A fall: side-held Miller part 1.111 fF, clamp-held 0.661 fF
- hdll nand3_2 A fall: side-held Miller part 1.040 fF, clamp-held 0.666 fF
- hd nand3_2 B rise: side-held Miller part 0.447 fF, clamp-held 0.517 fF
- hdll nand3_2 B rise: side-held Miller part 0.495 fF, clamp-held 0.568 fF
- hd nand3_2 B fall: side-held Miller part 0.343 fF, clamp-held 0.539 fF
- hdll nand3_2 B fall: side-held Miller part 0.247 fF, clamp-held 0.518 fF
- hd nand3_2 C rise: side-held Miller part 0.460 fF, clamp-held 0.283 fF
- hdll nand3_2 C rise: side-held Miller part 0.465 fF, clamp-held 0.291 fF
- hd nand3_2 C fall: side-held Miller part 0.196 fF, clamp-held 0.412 fF
- hdll nand3_2 C fall: side-held Miller part 0.068 fF, clamp-held 0.359 fF
- hd o22ai_1 A1 rise: side-held Miller part 0.215 fF, clamp-held 0.162 fF
- hdll o22ai_1 A1 rise: side-held Miller part 0.218 fF, clamp-held 0.160 fF
- hdll o22ai_1 A1 fall: side-held Miller part -0.016 fF, clamp-held 0.041 fF
- hd o22ai_1 A2 rise: side-held Miller part 0.829 fF, clamp-held 0.224 fF
- hdll o22ai_1 A2 rise: side-held Miller part 0.903 fF, clamp-held 0.221 fF
- hd o22ai_1 A2 fall: side-held Miller part 0.337 fF, clamp-held 0.117 fF
- hdll o22ai_1 A2 fall: side-held Miller part 0.330 fF, clamp-held 0.095 fF
- hd o22ai_1 B1 rise: side-held Miller part 0.342 fF, clamp-held 0.512 fF
- hdll o22ai_1 B1 rise: side-held Miller part 0.345 fF, clamp-held 0.516 fF
- hdll o22ai_1 B1 fall: side-held Miller part 0.047 fF, clamp-held 0.104 fF
- hd o22ai_1 B2 rise: side-held Miller part 0.882 fF, clamp-held 0.536 fF
- hdll o22ai_1 B2 rise: side-held Miller part 0.932 fF, clamp-held 0.514 fF
- hd o22ai_1 B2 fall: side-held Miller part 0.423 fF, clamp-held 0.207 fF
- hdll o22ai_1 B2 fall: side-held Miller part 0.388 fF, clamp-held 0.162 fF

## Miller parts, extracted, left out netlists

Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.

| cell | pin | edge | hdll switching | hdll side-held | hdll clamp-held | hdll Miller (side) | hdll Miller (clamp) |
|---|---|---|---|---|---|---|---|
| einvp_2 | A | rise | 5.055 | — | 4.190 | — | 0.865 |
| einvp_2 | A | fall | 4.210 | — | 3.916 | — | 0.293 |
| einvp_2 | TE | rise | 3.787 | 3.789 | 3.789 | -0.002 | -0.002 |
| einvp_2 | TE | fall | 3.569 | 3.569 | 3.567 | -0.000 | 0.002 |

## Against the direct charge runs

Gate: 3.0% or 0.05 fF, the larger. 404 figures; the largest difference is 0.0060 fF.

## hd-plain-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | A | rise_capacitance | 16.4414 | 16.4432 | -0.0018 | pass |
| sky130_fd_sc_hd__inv_8 | A | fall_capacitance | 14.6697 | 14.6726 | -0.0029 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | rise charge over swing | 13.9473 | 13.9506 | -0.0033 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | fall charge over swing | 13.6056 | 13.6078 | -0.0023 | pass |
| sky130_fd_sc_hd__nand3_2 | A | rise_capacitance | 3.9696 | 3.9688 | +0.0008 | pass |
| sky130_fd_sc_hd__nand3_2 | A | fall_capacitance | 3.9632 | 3.9633 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | rise charge over swing | 2.8833 | 2.8828 | +0.0005 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | fall charge over swing | 2.9124 | 2.9126 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | rise charge over swing | 3.1955 | 3.1950 | +0.0005 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | fall charge over swing | 3.4013 | 3.4014 | -0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | B | rise_capacitance | 3.9309 | 3.9301 | +0.0007 | pass |
| sky130_fd_sc_hd__nand3_2 | B | fall_capacitance | 3.7994 | 3.7995 | -0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | rise charge over swing | 3.6439 | 3.6433 | +0.0006 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | fall charge over swing | 3.5725 | 3.5727 | -0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | rise charge over swing | 3.5696 | 3.5690 | +0.0006 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | fall charge over swing | 3.4013 | 3.4014 | -0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | C | rise_capacitance | 3.9825 | 3.9818 | +0.0007 | pass |
| sky130_fd_sc_hd__nand3_2 | C | fall_capacitance | 3.7206 | 3.7209 | -0.0003 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | rise charge over swing | 3.6445 | 3.6439 | +0.0006 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | fall charge over swing | 3.6140 | 3.6141 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | rise charge over swing | 3.7818 | 3.7812 | +0.0006 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | fall charge over swing | 3.4013 | 3.4014 | -0.0002 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | rise_capacitance | 1.9840 | 1.9837 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | fall_capacitance | 1.8153 | 1.8152 | +0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | rise charge over swing | 1.7978 | 1.7975 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | fall charge over swing | 1.8197 | 1.8197 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | rise charge over swing | 1.8363 | 1.8361 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | fall charge over swing | 1.7749 | 1.7748 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | rise_capacitance | 2.0194 | 2.0189 | +0.0004 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | fall_capacitance | 1.6390 | 1.6390 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | rise charge over swing | 1.2903 | 1.2901 | +0.0002 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | fall charge over swing | 1.3297 | 1.3296 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | rise charge over swing | 1.8677 | 1.8675 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | fall charge over swing | 1.5461 | 1.5460 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | rise_capacitance | 2.0174 | 2.0172 | +0.0002 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | fall_capacitance | 1.8537 | 1.8537 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | rise charge over swing | 1.7974 | 1.7972 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | fall charge over swing | 1.8196 | 1.8195 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | rise charge over swing | 1.6435 | 1.6433 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | fall charge over swing | 1.7749 | 1.7748 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | rise_capacitance | 2.0550 | 2.0548 | +0.0002 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | fall_capacitance | 1.7003 | 1.7002 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | rise charge over swing | 1.2899 | 1.2897 | +0.0002 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | fall charge over swing | 1.3299 | 1.3299 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | rise charge over swing | 1.6435 | 1.6433 | +0.0003 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | fall charge over swing | 1.5461 | 1.5460 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise_capacitance | 2.0537 | 2.0535 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | fall_capacitance | 1.7469 | 1.7469 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | rise charge over swing | 1.4020 | 1.4018 | +0.0003 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | fall charge over swing | 1.4014 | 1.4014 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | rise charge over swing | 1.6435 | 1.6432 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | fall charge over swing | 1.5460 | 1.5460 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise_capacitance | 2.0537 | 2.0535 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | fall_capacitance | 1.7470 | 1.7470 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | rise charge over swing | 1.4021 | 1.4018 | +0.0003 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | fall charge over swing | 1.4013 | 1.4013 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | rise charge over swing | 1.6435 | 1.6432 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | fall charge over swing | 1.5461 | 1.5461 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | rise_capacitance | 4.0402 | 4.0402 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | fall_capacitance | 3.8993 | 3.8992 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | rise charge over swing | 3.8796 | 3.8793 | +0.0003 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | fall charge over swing | 3.8389 | 3.8389 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | rise charge over swing | 3.9257 | 3.9255 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | fall charge over swing | 3.8213 | 3.8212 | +0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | A | rise_capacitance | 3.7836 | 3.7836 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A | fall_capacitance | 3.6631 | 3.6627 | +0.0004 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | rise charge over swing | 3.6688 | 3.6689 | -0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | fall charge over swing | 3.5953 | 3.5949 | +0.0004 | pass |
| sky130_fd_sc_hd__xor2_1 | B | rise_capacitance | 3.3357 | 3.3360 | -0.0003 | pass |
| sky130_fd_sc_hd__xor2_1 | B | fall_capacitance | 3.2245 | 3.2242 | +0.0003 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | rise charge over swing | 3.8917 | 3.8919 | -0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | fall charge over swing | 3.3428 | 3.3424 | +0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | A | rise_capacitance | 4.1092 | 4.1092 | -0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A | fall_capacitance | 3.3671 | 3.3680 | -0.0009 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | rise charge over swing | 3.2869 | 3.2869 | -0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | fall charge over swing | 3.0824 | 3.0833 | -0.0010 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | rise_capacitance | 2.9701 | 2.9704 | -0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | fall_capacitance | 2.7696 | 2.7702 | -0.0007 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | rise charge over swing | 2.9712 | 2.9716 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | fall charge over swing | 2.7696 | 2.7702 | -0.0007 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | rise charge over swing | 2.9713 | 2.9717 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | fall charge over swing | 2.7667 | 2.7674 | -0.0007 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | rise charge over swing | 3.1661 | 3.1662 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | fall charge over swing | 2.7902 | 2.7901 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | rise charge over swing | 2.4853 | 2.4853 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | fall charge over swing | 2.6969 | 2.6963 | +0.0006 | pass |
| sky130_fd_sc_hd__einvp_2 | Z | capacitance (A=0, the larger state) | 2.9781 | 2.9782 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | fall_capacitance | 1.7658 | 1.7656 | +0.0002 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | rise_capacitance | 1.9658 | 1.9656 | +0.0001 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK@Q | fall charge over swing | 1.7651 | 1.7649 | +0.0002 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK@Q | rise charge over swing | 1.9488 | 1.9488 | +0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | D | fall_capacitance | 0.9381 | 0.9379 | +0.0002 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | D | rise_capacitance | 1.0666 | 1.0667 | -0.0001 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | fall_capacitance | 1.8600 | 1.8601 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | rise_capacitance | 1.8663 | 1.8660 | +0.0002 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B@Q | fall charge over swing | 1.8528 | 1.8528 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B@Q | rise charge over swing | 1.9050 | 1.9047 | +0.0003 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCD | fall_capacitance | 1.1185 | 1.1183 | +0.0002 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCD | rise_capacitance | 1.1996 | 1.1996 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCE | fall_capacitance | 2.1364 | 2.1361 | +0.0003 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCE | rise_capacitance | 2.3413 | 2.3413 | +0.0000 | pass |

## hd-extracted-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | A | rise_capacitance | 19.1357 | 19.1386 | -0.0028 | pass |
| sky130_fd_sc_hd__inv_8 | A | fall_capacitance | 17.0130 | 17.0108 | +0.0022 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | rise charge over swing | 15.8189 | 15.8196 | -0.0007 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | fall charge over swing | 15.4756 | 15.4736 | +0.0021 | pass |
| sky130_fd_sc_hd__nand3_2 | A | rise_capacitance | 4.5946 | 4.5940 | +0.0007 | pass |
| sky130_fd_sc_hd__nand3_2 | A | fall_capacitance | 4.5809 | 4.5802 | +0.0007 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | rise charge over swing | 3.3925 | 3.3921 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | fall charge over swing | 3.4694 | 3.4690 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | rise charge over swing | 3.7040 | 3.7036 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | fall charge over swing | 3.9203 | 3.9198 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | B | rise_capacitance | 4.7083 | 4.7077 | +0.0006 | pass |
| sky130_fd_sc_hd__nand3_2 | B | fall_capacitance | 4.5567 | 4.5564 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | rise charge over swing | 4.2611 | 4.2607 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | fall charge over swing | 4.2134 | 4.2130 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | rise charge over swing | 4.1912 | 4.1907 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | fall charge over swing | 4.0176 | 4.0172 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | C | rise_capacitance | 4.6813 | 4.6813 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C | fall_capacitance | 4.3891 | 4.3888 | +0.0003 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | rise charge over swing | 4.2211 | 4.2207 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | fall charge over swing | 4.1928 | 4.1923 | +0.0005 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | rise charge over swing | 4.3984 | 4.3979 | +0.0005 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | fall charge over swing | 3.9768 | 3.9764 | +0.0004 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | rise_capacitance | 2.3639 | 2.3639 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | fall_capacitance | 2.1678 | 2.1678 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | rise charge over swing | 2.1489 | 2.1489 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | fall charge over swing | 2.1606 | 2.1607 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | rise charge over swing | 2.2024 | 2.2024 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | fall charge over swing | 2.1157 | 2.1157 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | rise_capacitance | 2.6507 | 2.6508 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | fall_capacitance | 2.1933 | 2.1934 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | rise charge over swing | 1.8222 | 1.8222 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | fall charge over swing | 1.8562 | 1.8563 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | rise charge over swing | 2.4271 | 2.4271 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | fall charge over swing | 2.0760 | 2.0761 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | rise_capacitance | 2.6274 | 2.6275 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | fall_capacitance | 2.3864 | 2.3865 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | rise charge over swing | 2.2856 | 2.2856 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | fall charge over swing | 2.2972 | 2.2973 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | rise charge over swing | 2.1153 | 2.1153 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | fall charge over swing | 2.2526 | 2.2526 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | rise_capacitance | 2.5832 | 2.5832 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | fall_capacitance | 2.1613 | 2.1614 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | rise charge over swing | 1.7013 | 1.7013 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | fall charge over swing | 1.7388 | 1.7389 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | rise charge over swing | 2.0474 | 2.0474 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | fall charge over swing | 1.9546 | 1.9546 | -0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise_capacitance | 2.4396 | 2.4396 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | fall_capacitance | 2.1211 | 2.1212 | -0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | rise charge over swing | 1.7490 | 1.7490 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | fall charge over swing | 1.7774 | 1.7774 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | rise charge over swing | 1.9857 | 1.9857 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | fall charge over swing | 1.8879 | 1.8879 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise_capacitance | 2.6691 | 2.6691 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | fall_capacitance | 2.2883 | 2.2883 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | rise charge over swing | 1.8840 | 1.8840 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | fall charge over swing | 1.9062 | 1.9062 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | rise charge over swing | 2.1138 | 2.1138 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | fall charge over swing | 2.0148 | 2.0148 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | rise_capacitance | 4.9498 | 4.9498 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | fall_capacitance | 4.7908 | 4.7910 | -0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | rise charge over swing | 4.7691 | 4.7692 | -0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | fall charge over swing | 4.7459 | 4.7460 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | rise charge over swing | 4.8239 | 4.8239 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | fall charge over swing | 4.7091 | 4.7092 | -0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | A | rise_capacitance | 4.2695 | 4.2695 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A | fall_capacitance | 4.0758 | 4.0758 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | rise charge over swing | 4.1963 | 4.1963 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | fall charge over swing | 4.0774 | 4.0774 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B | rise_capacitance | 4.6972 | 4.6972 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B | fall_capacitance | 3.9033 | 3.9033 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | rise charge over swing | 4.9238 | 4.9238 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | fall charge over swing | 3.9037 | 3.9037 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A | rise_capacitance | 4.6957 | 4.6957 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A | fall_capacitance | 3.9914 | 3.9912 | +0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | rise charge over swing | 3.8324 | 3.8323 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | fall charge over swing | 3.6460 | 3.6457 | +0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | rise_capacitance | 3.6660 | 3.6660 | +0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | fall_capacitance | 3.4829 | 3.4827 | +0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | rise charge over swing | 3.6676 | 3.6675 | +0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | fall charge over swing | 3.4829 | 3.4827 | +0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | rise charge over swing | 3.6677 | 3.6676 | +0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | fall charge over swing | 3.4811 | 3.4809 | +0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | rise charge over swing | 4.9791 | 4.9790 | +0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | fall charge over swing | 4.2119 | 4.2119 | -0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | rise charge over swing | 3.9130 | 3.9131 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | fall charge over swing | 4.3167 | 4.3164 | +0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | Z | capacitance (A=0, the larger state) | 4.5955 | 4.5955 | +0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | fall_capacitance | 2.1663 | 2.1658 | +0.0004 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | rise_capacitance | 2.3518 | 2.3517 | +0.0001 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK@Q | fall charge over swing | 2.1656 | 2.1651 | +0.0005 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | CLK@Q | rise charge over swing | 2.3434 | 2.3433 | +0.0001 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | D | fall_capacitance | 1.4680 | 1.4676 | +0.0004 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | D | rise_capacitance | 1.5694 | 1.5694 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | fall_capacitance | 3.6767 | 3.6767 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | rise_capacitance | 3.6868 | 3.6859 | +0.0010 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B@Q | fall charge over swing | 3.6507 | 3.6507 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B@Q | rise charge over swing | 3.7354 | 3.7344 | +0.0010 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCD | fall_capacitance | 1.8045 | 1.8041 | +0.0005 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCD | rise_capacitance | 1.8958 | 1.8958 | -0.0000 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCE | fall_capacitance | 3.4816 | 3.4807 | +0.0009 | pass |
| sky130_fd_sc_hd__sdfrtp_1 | SCE | rise_capacitance | 3.7915 | 3.7915 | -0.0000 | pass |

## hdll-plain-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_8 | A | rise_capacitance | 18.0221 | 18.0262 | -0.0041 | pass |
| sky130_fd_sc_hdll__inv_8 | A | fall_capacitance | 15.9930 | 15.9951 | -0.0022 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | rise charge over swing | 15.5516 | 15.5543 | -0.0026 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | fall charge over swing | 14.7812 | 14.7824 | -0.0012 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | rise_capacitance | 4.3437 | 4.3442 | -0.0004 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | fall_capacitance | 4.3723 | 4.3724 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | rise charge over swing | 3.3013 | 3.3015 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | fall charge over swing | 3.3284 | 3.3285 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | rise charge over swing | 3.6051 | 3.6053 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | fall charge over swing | 3.6953 | 3.6955 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | rise_capacitance | 4.3078 | 4.3080 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | fall_capacitance | 4.1997 | 4.1999 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | rise charge over swing | 4.0385 | 4.0387 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | fall charge over swing | 3.9683 | 3.9684 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | rise charge over swing | 3.9703 | 3.9704 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | fall charge over swing | 3.6953 | 3.6955 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | rise_capacitance | 4.3670 | 4.3673 | -0.0003 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | fall_capacitance | 4.1352 | 4.1354 | -0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | rise charge over swing | 4.0394 | 4.0395 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | fall charge over swing | 4.0098 | 4.0099 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | rise charge over swing | 4.1756 | 4.1758 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | fall charge over swing | 3.6953 | 3.6955 | -0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | rise_capacitance | 2.1791 | 2.1791 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | fall_capacitance | 1.9996 | 1.9996 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | rise charge over swing | 1.9883 | 1.9882 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | fall charge over swing | 2.0175 | 2.0175 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | rise charge over swing | 2.0351 | 2.0351 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | fall charge over swing | 1.9538 | 1.9538 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | rise_capacitance | 2.2146 | 2.2146 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | fall_capacitance | 1.7784 | 1.7784 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | rise charge over swing | 1.3653 | 1.3652 | +0.0001 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | fall charge over swing | 1.4169 | 1.4169 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | rise charge over swing | 2.0652 | 2.0652 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | fall charge over swing | 1.6749 | 1.6749 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | rise_capacitance | 2.2149 | 2.2149 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | fall_capacitance | 2.0403 | 2.0403 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | rise charge over swing | 1.9879 | 1.9879 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | fall charge over swing | 2.0174 | 2.0174 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | rise charge over swing | 1.8468 | 1.8468 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | fall charge over swing | 1.9538 | 1.9538 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | rise_capacitance | 2.2529 | 2.2525 | +0.0004 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | fall_capacitance | 1.8469 | 1.8469 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | rise charge over swing | 1.3649 | 1.3649 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | fall charge over swing | 1.4172 | 1.4172 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | rise charge over swing | 1.8468 | 1.8468 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | fall charge over swing | 1.6749 | 1.6749 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | rise_capacitance | 2.2515 | 2.2515 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | fall_capacitance | 1.9098 | 1.9099 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | rise charge over swing | 1.6027 | 1.6027 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | fall charge over swing | 1.6011 | 1.6012 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | rise charge over swing | 1.8468 | 1.8468 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | fall charge over swing | 1.6749 | 1.6749 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | rise_capacitance | 2.2515 | 2.2515 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | fall_capacitance | 1.9099 | 1.9100 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | rise charge over swing | 1.6027 | 1.6027 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | fall charge over swing | 1.6010 | 1.6011 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | rise charge over swing | 1.8468 | 1.8468 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | fall charge over swing | 1.6749 | 1.6750 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | rise_capacitance | 4.4335 | 4.4334 | +0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | fall_capacitance | 4.2869 | 4.2870 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | rise charge over swing | 4.2747 | 4.2744 | +0.0003 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | fall charge over swing | 4.2383 | 4.2384 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | rise charge over swing | 4.3212 | 4.3210 | +0.0002 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | fall charge over swing | 4.2009 | 4.2010 | -0.0001 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | rise_capacitance | 4.1704 | 4.1704 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | fall_capacitance | 4.0487 | 4.0487 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | rise charge over swing | 4.0578 | 4.0578 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | fall charge over swing | 3.9722 | 3.9722 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | rise_capacitance | 3.7435 | 3.7438 | -0.0003 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | fall_capacitance | 3.6202 | 3.6201 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | rise charge over swing | 4.2872 | 4.2873 | -0.0001 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | fall charge over swing | 3.7630 | 3.7630 | +0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | rise_capacitance | 4.5049 | 4.5048 | +0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | fall_capacitance | 3.6483 | 3.6488 | -0.0005 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | rise charge over swing | 3.6934 | 3.6934 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | fall charge over swing | 3.3382 | 3.3389 | -0.0007 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | rise_capacitance | 3.0660 | 3.0659 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | fall_capacitance | 2.8404 | 2.8410 | -0.0005 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | rise charge over swing | 3.0669 | 3.0668 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | fall charge over swing | 2.8404 | 2.8410 | -0.0005 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | rise charge over swing | 3.0670 | 3.0669 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | fall charge over swing | 2.8371 | 2.8376 | -0.0005 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | rise charge over swing | 3.5426 | 3.5424 | +0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | fall charge over swing | 3.1215 | 3.1215 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | rise charge over swing | 2.4459 | 2.4459 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | fall charge over swing | 2.6562 | 2.6559 | +0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z | capacitance (A=0, the larger state) | 3.3320 | 3.3320 | +0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK | fall_capacitance | 1.8851 | 1.8850 | +0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK | rise_capacitance | 2.0726 | 2.0718 | +0.0007 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK@Q | fall charge over swing | 1.8845 | 1.8844 | +0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK@Q | rise charge over swing | 2.0629 | 2.0622 | +0.0006 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | D | fall_capacitance | 0.9903 | 0.9903 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | D | rise_capacitance | 1.1190 | 1.1189 | +0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B | fall_capacitance | 1.9967 | 1.9968 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B | rise_capacitance | 2.0099 | 2.0099 | +0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B@Q | fall charge over swing | 1.9573 | 1.9574 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B@Q | rise charge over swing | 2.0454 | 2.0455 | -0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCD | fall_capacitance | 1.1851 | 1.1851 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCD | rise_capacitance | 1.2804 | 1.2805 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCE | fall_capacitance | 2.2631 | 2.2631 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCE | rise_capacitance | 2.4799 | 2.4800 | -0.0001 | pass |

## hdll-extracted-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_8 | A | rise_capacitance | 20.7562 | 20.7622 | -0.0060 | pass |
| sky130_fd_sc_hdll__inv_8 | A | fall_capacitance | 18.1230 | 18.1220 | +0.0010 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | rise charge over swing | 17.3482 | 17.3494 | -0.0011 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | fall charge over swing | 16.7081 | 16.7068 | +0.0013 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | rise_capacitance | 4.9902 | 4.9902 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | fall_capacitance | 4.8796 | 4.8795 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | rise charge over swing | 3.7597 | 3.7597 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | fall charge over swing | 3.8395 | 3.8394 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | rise charge over swing | 4.0720 | 4.0720 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | fall charge over swing | 4.2141 | 4.2140 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | rise_capacitance | 5.1876 | 5.1875 | +0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | fall_capacitance | 4.8925 | 4.8925 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | rise charge over swing | 4.6928 | 4.6928 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | fall charge over swing | 4.6458 | 4.6457 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | rise charge over swing | 4.6193 | 4.6193 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | fall charge over swing | 4.3750 | 4.3749 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | rise_capacitance | 5.0565 | 5.0564 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | fall_capacitance | 4.6315 | 4.6314 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | rise charge over swing | 4.5911 | 4.5910 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | fall charge over swing | 4.5632 | 4.5631 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | rise charge over swing | 4.7653 | 4.7653 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | fall charge over swing | 4.2726 | 4.2725 | +0.0001 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | rise_capacitance | 2.5609 | 2.5606 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | fall_capacitance | 2.3393 | 2.3391 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | rise charge over swing | 2.3429 | 2.3429 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | fall charge over swing | 2.3554 | 2.3552 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | rise charge over swing | 2.4004 | 2.4005 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | fall charge over swing | 2.2979 | 2.2977 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | rise_capacitance | 2.8269 | 2.8267 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | fall_capacitance | 2.3035 | 2.3033 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | rise charge over swing | 1.9244 | 1.9244 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | fall charge over swing | 1.9731 | 1.9730 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | rise charge over swing | 2.6056 | 2.6056 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | fall charge over swing | 2.2085 | 2.2083 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | rise_capacitance | 2.7988 | 2.7988 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | fall_capacitance | 2.5105 | 2.5103 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | rise charge over swing | 2.4533 | 2.4533 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | fall charge over swing | 2.4636 | 2.4634 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | rise charge over swing | 2.2826 | 2.2826 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | fall charge over swing | 2.4064 | 2.4062 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | rise_capacitance | 2.6873 | 2.6873 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | fall_capacitance | 2.1988 | 2.1987 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | rise charge over swing | 1.7551 | 1.7551 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | fall charge over swing | 1.8110 | 1.8109 | +0.0002 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | rise charge over swing | 2.1728 | 2.1728 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | fall charge over swing | 2.0370 | 2.0369 | +0.0002 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | rise_capacitance | 2.6269 | 2.6269 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | fall_capacitance | 2.2272 | 2.2272 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | rise charge over swing | 1.9297 | 1.9297 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | fall charge over swing | 1.9422 | 1.9423 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | rise charge over swing | 2.1695 | 2.1695 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | fall charge over swing | 2.0290 | 2.0290 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | rise_capacitance | 2.8288 | 2.8289 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | fall_capacitance | 2.3643 | 2.3643 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | rise charge over swing | 2.0414 | 2.0414 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | fall charge over swing | 2.0464 | 2.0464 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | rise charge over swing | 2.2753 | 2.2753 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | fall charge over swing | 2.1344 | 2.1345 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | rise_capacitance | 5.2982 | 5.2983 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | fall_capacitance | 5.0904 | 5.0903 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | rise charge over swing | 5.1189 | 5.1189 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | fall charge over swing | 5.0711 | 5.0711 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | rise charge over swing | 5.1737 | 5.1738 | -0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | fall charge over swing | 5.0241 | 5.0241 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | rise_capacitance | 4.6439 | 4.6439 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | fall_capacitance | 4.4025 | 4.4025 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | rise charge over swing | 4.5600 | 4.5600 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | fall charge over swing | 4.4059 | 4.4059 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | rise_capacitance | 5.0417 | 5.0417 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | fall_capacitance | 4.1956 | 4.1956 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | rise charge over swing | 5.2722 | 5.2722 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | fall charge over swing | 4.1992 | 4.1992 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK | fall_capacitance | 2.2617 | 2.2617 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK | rise_capacitance | 2.4540 | 2.4528 | +0.0012 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK@Q | fall charge over swing | 2.2614 | 2.2614 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | CLK@Q | rise charge over swing | 2.4487 | 2.4475 | +0.0012 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | D | fall_capacitance | 1.5783 | 1.5783 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | D | rise_capacitance | 1.6822 | 1.6822 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B | fall_capacitance | 3.8373 | 3.8373 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B | rise_capacitance | 3.8570 | 3.8571 | -0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B@Q | fall charge over swing | 3.7654 | 3.7654 | +0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | RESET_B@Q | rise charge over swing | 3.9061 | 3.9062 | -0.0001 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCD | fall_capacitance | 1.7548 | 1.7548 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCD | rise_capacitance | 1.8559 | 1.8559 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCE | fall_capacitance | 3.5320 | 3.5320 | -0.0000 | pass |
| sky130_fd_sc_hdll__sdfrtp_1 | SCE | rise_capacitance | 3.8510 | 3.8508 | +0.0001 | pass |

## hdll-extracted-tt-excluded

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__einvp_2 | A | rise_capacitance | 5.0555 | 5.0555 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | fall_capacitance | 4.2095 | 4.2093 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | rise charge over swing | 4.1904 | 4.1904 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | fall charge over swing | 3.9161 | 3.9159 | +0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | rise_capacitance | 3.7873 | 3.7873 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | fall_capacitance | 3.5686 | 3.5684 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | rise charge over swing | 3.7889 | 3.7888 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | fall charge over swing | 3.5686 | 3.5684 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | rise charge over swing | 3.7890 | 3.7890 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | fall charge over swing | 3.5671 | 3.5669 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | rise charge over swing | 5.3335 | 5.3335 | +0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | fall charge over swing | 4.4738 | 4.4739 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | rise charge over swing | 4.1040 | 4.1041 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | fall charge over swing | 4.5151 | 4.5148 | +0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z | capacitance (A=0, the larger state) | 4.9037 | 4.9037 | +0.0000 | pass |

## Planted faults that the gate cannot catch

- hd-plain-tt sky130_fd_sc_hd__nand3_2/A: rise 3.9688 fF and fall 3.9633 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hd-plain-tt sky130_fd_sc_hd__mux2i_1/S: the clamp-held charge (3.9255, 3.8212 fF) lies within the gate's bound of the switching charge (4.0402, 3.8992 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__einvp_2/TE: the side-held charge (2.9716, 2.7702 fF) lies within the gate's bound of the switching charge (2.9704, 2.7702 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__einvp_2/TE: the clamp-held charge (2.9717, 2.7674 fF) lies within the gate's bound of the switching charge (2.9704, 2.7702 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__nand3_2/A: rise 4.5940 fF and fall 4.5802 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hd-extracted-tt sky130_fd_sc_hd__mux2i_1/S: the clamp-held charge (4.8239, 4.7092 fF) lies within the gate's bound of the switching charge (4.9498, 4.7910 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__xor2_1/A: the clamp-held charge (4.1963, 4.0774 fF) lies within the gate's bound of the switching charge (4.2695, 4.0758 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__einvp_2/TE: the side-held charge (3.6675, 3.4827 fF) lies within the gate's bound of the switching charge (3.6660, 3.4827 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__einvp_2/TE: the clamp-held charge (3.6676, 3.4809 fF) lies within the gate's bound of the switching charge (3.6660, 3.4827 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__nand3_2/A: rise 4.3442 fF and fall 4.3724 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__nand3_2/B: rise 4.3080 fF and fall 4.1999 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__mux2i_1/S: the clamp-held charge (4.3210, 4.2010 fF) lies within the gate's bound of the switching charge (4.4334, 4.2870 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__xor2_1/A: the clamp-held charge (4.0578, 3.9722 fF) lies within the gate's bound of the switching charge (4.1704, 4.0487 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__einvp_2/TE: the side-held charge (3.0668, 2.8410 fF) lies within the gate's bound of the switching charge (3.0659, 2.8410 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__einvp_2/TE: the clamp-held charge (3.0669, 2.8376 fF) lies within the gate's bound of the switching charge (3.0659, 2.8410 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__nand3_2/A: rise 4.9902 fF and fall 4.8795 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__mux2i_1/S: the clamp-held charge (5.1738, 5.0241 fF) lies within the gate's bound of the switching charge (5.2983, 5.0903 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__xor2_1/A: the clamp-held charge (4.5600, 4.4059 fF) lies within the gate's bound of the switching charge (4.6439, 4.4025 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt-excluded sky130_fd_sc_hdll__einvp_2/TE: the side-held charge (3.7888, 3.5684 fF) lies within the gate's bound of the switching charge (3.7873, 3.5684 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt-excluded sky130_fd_sc_hdll__einvp_2/TE: the clamp-held charge (3.7890, 3.5669 fF) lies within the gate's bound of the switching charge (3.7873, 3.5684 fF), so writing it as the pin's would not be caught
