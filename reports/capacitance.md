# Pin capacitance: switching, side-held and clamp-held charges

Made by `python -m umber_ring characterise --library hd hdll --netlist plain extracted --corner tt -j 8` at commit bf3ad9d. Each edge runs at the chain's characteristic slew of that edge, with a fan-out-of-one load.

## Miller parts, plain netlists

Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.

| cell | pin | edge | hd switching | hd side-held | hd clamp-held | hd Miller (side) | hd Miller (clamp) | hdll switching | hdll side-held | hdll clamp-held | hdll Miller (side) | hdll Miller (clamp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | 15.234 | — | 13.936 | — | 1.298 | 16.638 | — | 15.540 | — | 1.098 |
| inv_8 | A | fall | 13.541 | — | 13.553 | — | -0.012 | 14.711 | — | 14.721 | — | -0.010 |
| nand3_2 | A | rise | 3.368 | 2.938 | 3.207 | 0.430 | 0.161 | 3.748 | 3.354 | 3.616 | 0.394 | 0.131 |
| nand3_2 | A | fall | 3.479 | 2.855 | 3.394 | 0.624 | 0.085 | 3.780 | 3.258 | 3.687 | 0.522 | 0.093 |
| nand3_2 | B | rise | 3.565 | 3.585 | 3.536 | -0.020 | 0.029 | 3.955 | 3.978 | 3.937 | -0.023 | 0.019 |
| nand3_2 | B | fall | 3.444 | 3.532 | 3.394 | -0.088 | 0.050 | 3.744 | 3.917 | 3.687 | -0.173 | 0.056 |
| nand3_2 | C | rise | 3.777 | 3.628 | 3.763 | 0.150 | 0.014 | 4.162 | 4.022 | 4.156 | 0.140 | 0.006 |
| nand3_2 | C | fall | 3.430 | 3.575 | 3.394 | -0.145 | 0.036 | 3.728 | 3.959 | 3.687 | -0.231 | 0.041 |
| o22ai_1 | A1 | rise | 1.932 | 1.796 | 1.834 | 0.135 | 0.098 | 2.105 | 1.986 | 2.033 | 0.119 | 0.072 |
| o22ai_1 | A1 | fall | 1.735 | 1.769 | 1.743 | -0.034 | -0.008 | 1.899 | 1.953 | 1.907 | -0.054 | -0.008 |
| o22ai_1 | A2 | rise | 1.990 | 1.288 | 1.865 | 0.702 | 0.126 | 2.171 | 1.363 | 2.062 | 0.808 | 0.109 |
| o22ai_1 | A2 | fall | 1.558 | 1.384 | 1.554 | 0.173 | 0.004 | 1.686 | 1.474 | 1.682 | 0.212 | 0.004 |
| o22ai_1 | B1 | rise | 1.918 | 1.789 | 1.644 | 0.130 | 0.274 | 2.062 | 1.978 | 1.847 | 0.084 | 0.215 |
| o22ai_1 | B1 | fall | 1.727 | 1.765 | 1.742 | -0.038 | -0.015 | 1.891 | 1.950 | 1.906 | -0.058 | -0.015 |
| o22ai_1 | B2 | rise | 2.003 | 1.279 | 1.644 | 0.723 | 0.359 | 2.175 | 1.354 | 1.847 | 0.820 | 0.327 |
| o22ai_1 | B2 | fall | 1.561 | 1.380 | 1.554 | 0.182 | 0.007 | 1.690 | 1.470 | 1.682 | 0.220 | 0.007 |
| mux2i_1 | A0 | rise | 1.965 | 1.423 | 1.644 | 0.542 | 0.321 | 2.125 | 1.621 | 1.847 | 0.504 | 0.278 |
| mux2i_1 | A0 | fall | 1.577 | 1.282 | 1.552 | 0.294 | 0.024 | 1.708 | 1.448 | 1.681 | 0.259 | 0.027 |
| mux2i_1 | A1 | rise | 1.965 | 1.423 | 1.643 | 0.542 | 0.322 | 2.125 | 1.621 | 1.846 | 0.504 | 0.278 |
| mux2i_1 | A1 | fall | 1.577 | 1.282 | 1.553 | 0.295 | 0.024 | 1.708 | 1.448 | 1.681 | 0.260 | 0.027 |
| mux2i_1 | S | rise | 4.003 | 3.874 | 3.920 | 0.129 | 0.084 | 4.385 | 4.269 | 4.315 | 0.116 | 0.071 |
| mux2i_1 | S | fall | 3.521 | 3.540 | 3.527 | -0.019 | -0.006 | 3.849 | 3.888 | 3.854 | -0.039 | -0.005 |
| xor2_1 | A | rise | 3.734 | — | 3.665 | — | 0.069 | 4.106 | — | 4.054 | — | 0.053 |
| xor2_1 | A | fall | 3.542 | — | 3.546 | — | -0.004 | 3.908 | — | 3.911 | — | -0.003 |
| xor2_1 | B | rise | 3.632 | — | 3.887 | — | -0.254 | 4.063 | — | 4.282 | — | -0.219 |
| xor2_1 | B | fall | 3.042 | — | 3.042 | — | -0.000 | 3.382 | — | 3.381 | — | 0.001 |
| einvp_2 | A | rise | 3.900 | — | 3.286 | — | 0.614 | 4.251 | — | 3.693 | — | 0.559 |
| einvp_2 | A | fall | 3.109 | — | 3.102 | — | 0.007 | 3.363 | — | 3.356 | — | 0.008 |
| einvp_2 | TE | rise | 2.936 | 2.934 | 2.933 | 0.002 | 0.003 | 3.018 | 3.014 | 3.012 | 0.005 | 0.007 |
| einvp_2 | TE | fall | 2.672 | 2.672 | 2.672 | -0.000 | 0.000 | 2.742 | 2.742 | 2.742 | -0.000 | 0.000 |

Inside the series stacks of nand3_2 and o22ai_1 the two Miller parts differ: holding the output with a side input also changes the channel charge of the device that input turns off, which the clamp leaves as it is. Seen (difference past the gate's bound):

- hd nand3_2 A rise: side-held Miller part 0.430 fF, clamp-held 0.161 fF
- hdll nand3_2 A rise: side-held Miller part 0.394 fF, clamp-held 0.131 fF
- hd nand3_2 A fall: side-held Miller part 0.624 fF, clamp-held 0.085 fF
- hdll nand3_2 A fall: side-held Miller part 0.522 fF, clamp-held 0.093 fF
- hd nand3_2 B fall: side-held Miller part -0.088 fF, clamp-held 0.050 fF
- hdll nand3_2 B fall: side-held Miller part -0.173 fF, clamp-held 0.056 fF
- hd nand3_2 C rise: side-held Miller part 0.150 fF, clamp-held 0.014 fF
- hdll nand3_2 C rise: side-held Miller part 0.140 fF, clamp-held 0.006 fF
- hd nand3_2 C fall: side-held Miller part -0.145 fF, clamp-held 0.036 fF
- hdll nand3_2 C fall: side-held Miller part -0.231 fF, clamp-held 0.041 fF
- hd o22ai_1 A2 rise: side-held Miller part 0.702 fF, clamp-held 0.126 fF
- hdll o22ai_1 A2 rise: side-held Miller part 0.808 fF, clamp-held 0.109 fF
- hd o22ai_1 A2 fall: side-held Miller part 0.173 fF, clamp-held 0.004 fF
- hdll o22ai_1 A2 fall: side-held Miller part 0.212 fF, clamp-held 0.004 fF
- hd o22ai_1 B1 rise: side-held Miller part 0.130 fF, clamp-held 0.274 fF
- hdll o22ai_1 B1 rise: side-held Miller part 0.084 fF, clamp-held 0.215 fF
- hd o22ai_1 B2 rise: side-held Miller part 0.723 fF, clamp-held 0.359 fF
- hdll o22ai_1 B2 rise: side-held Miller part 0.820 fF, clamp-held 0.327 fF
- hd o22ai_1 B2 fall: side-held Miller part 0.182 fF, clamp-held 0.007 fF
- hdll o22ai_1 B2 fall: side-held Miller part 0.220 fF, clamp-held 0.007 fF

## Miller parts, extracted netlists

Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.

| cell | pin | edge | hd switching | hd side-held | hd clamp-held | hd Miller (side) | hd Miller (clamp) | hdll switching | hdll side-held | hdll clamp-held | hdll Miller (side) | hdll Miller (clamp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | 17.667 | — | 15.809 | — | 1.858 | 19.464 | — | 17.340 | — | 2.124 |
| inv_8 | A | fall | 15.461 | — | 15.437 | — | 0.025 | 16.604 | — | 16.663 | — | -0.059 |
| nand3_2 | A | rise | 3.926 | 3.477 | 3.719 | 0.449 | 0.207 | 4.313 | 3.843 | 4.086 | 0.469 | 0.226 |
| nand3_2 | A | fall | 4.029 | 3.423 | 3.914 | 0.606 | 0.115 | 4.291 | 3.777 | 4.207 | 0.514 | 0.084 |
| nand3_2 | B | rise | 4.218 | 4.214 | 4.163 | 0.005 | 0.055 | 4.663 | 4.648 | 4.593 | 0.015 | 0.070 |
| nand3_2 | B | fall | 4.091 | 4.178 | 4.011 | -0.087 | 0.080 | 4.426 | 4.596 | 4.368 | -0.170 | 0.058 |
| nand3_2 | C | rise | 4.408 | 4.207 | 4.382 | 0.201 | 0.026 | 4.784 | 4.578 | 4.751 | 0.206 | 0.033 |
| nand3_2 | C | fall | 4.028 | 4.161 | 3.971 | -0.133 | 0.058 | 4.307 | 4.519 | 4.266 | -0.212 | 0.041 |
| o22ai_1 | A1 | rise | 2.312 | 2.148 | 2.200 | 0.164 | 0.112 | 2.525 | 2.342 | 2.398 | 0.183 | 0.127 |
| o22ai_1 | A1 | fall | 2.087 | 2.126 | 2.093 | -0.039 | -0.006 | 2.252 | 2.307 | 2.259 | -0.055 | -0.007 |
| o22ai_1 | A2 | rise | 2.609 | 1.820 | 2.424 | 0.788 | 0.185 | 2.799 | 1.923 | 2.603 | 0.876 | 0.196 |
| o22ai_1 | A2 | fall | 2.092 | 1.918 | 2.084 | 0.174 | 0.008 | 2.219 | 2.036 | 2.216 | 0.184 | 0.003 |
| o22ai_1 | B1 | rise | 2.527 | 2.277 | 2.117 | 0.249 | 0.409 | 2.728 | 2.446 | 2.284 | 0.282 | 0.443 |
| o22ai_1 | B1 | fall | 2.210 | 2.256 | 2.229 | -0.046 | -0.019 | 2.338 | 2.409 | 2.362 | -0.071 | -0.023 |
| o22ai_1 | B2 | rise | 2.524 | 1.692 | 2.049 | 0.833 | 0.475 | 2.649 | 1.747 | 2.175 | 0.902 | 0.475 |
| o22ai_1 | B2 | fall | 1.979 | 1.797 | 1.963 | 0.182 | 0.016 | 2.055 | 1.881 | 2.048 | 0.174 | 0.008 |
| mux2i_1 | A0 | rise | 2.346 | 1.789 | 1.987 | 0.557 | 0.360 | 2.567 | 1.968 | 2.170 | 0.599 | 0.397 |
| mux2i_1 | A0 | fall | 1.945 | 1.692 | 1.907 | 0.253 | 0.038 | 2.075 | 1.843 | 2.049 | 0.232 | 0.026 |
| mux2i_1 | A1 | rise | 2.531 | 1.922 | 2.114 | 0.609 | 0.416 | 2.741 | 2.077 | 2.276 | 0.663 | 0.465 |
| mux2i_1 | A1 | fall | 2.062 | 1.797 | 2.023 | 0.265 | 0.039 | 2.167 | 1.920 | 2.144 | 0.247 | 0.024 |
| mux2i_1 | S | rise | 4.904 | 4.764 | 4.817 | 0.140 | 0.087 | 5.267 | 5.115 | 5.168 | 0.152 | 0.099 |
| mux2i_1 | S | fall | 4.275 | 4.317 | 4.280 | -0.042 | -0.004 | 4.526 | 4.597 | 4.531 | -0.071 | -0.005 |
| xor2_1 | A | rise | 4.269 | — | 4.196 | — | 0.073 | 4.644 | — | 4.560 | — | 0.084 |
| xor2_1 | A | fall | 4.076 | — | 4.077 | — | -0.002 | 4.403 | — | 4.406 | — | -0.003 |
| xor2_1 | B | rise | 4.697 | — | 4.924 | — | -0.227 | 5.042 | — | 5.272 | — | -0.231 |
| xor2_1 | B | fall | 3.903 | — | 3.904 | — | -0.000 | 4.196 | — | 4.199 | — | -0.004 |
| einvp_2 | A | rise | 4.396 | — | 3.808 | — | 0.589 | 4.826 | — | 4.162 | — | 0.663 |
| einvp_2 | A | fall | 3.683 | — | 3.634 | — | 0.049 | 3.930 | — | 3.898 | — | 0.032 |
| einvp_2 | TE | rise | 3.581 | 3.577 | 3.576 | 0.004 | 0.005 | 3.721 | 3.718 | 3.717 | 0.003 | 0.004 |
| einvp_2 | TE | fall | 3.347 | 3.347 | 3.347 | -0.000 | 0.000 | 3.449 | 3.449 | 3.448 | -0.000 | 0.000 |

Inside the series stacks of nand3_2 and o22ai_1 the two Miller parts differ: holding the output with a side input also changes the channel charge of the device that input turns off, which the clamp leaves as it is. Seen (difference past the gate's bound):

- hd nand3_2 A rise: side-held Miller part 0.449 fF, clamp-held 0.207 fF
- hdll nand3_2 A rise: side-held Miller part 0.469 fF, clamp-held 0.226 fF
- hd nand3_2 A fall: side-held Miller part 0.606 fF, clamp-held 0.115 fF
- hdll nand3_2 A fall: side-held Miller part 0.514 fF, clamp-held 0.084 fF
- hd nand3_2 B rise: side-held Miller part 0.005 fF, clamp-held 0.055 fF
- hdll nand3_2 B rise: side-held Miller part 0.015 fF, clamp-held 0.070 fF
- hd nand3_2 B fall: side-held Miller part -0.087 fF, clamp-held 0.080 fF
- hdll nand3_2 B fall: side-held Miller part -0.170 fF, clamp-held 0.058 fF
- hd nand3_2 C rise: side-held Miller part 0.201 fF, clamp-held 0.026 fF
- hdll nand3_2 C rise: side-held Miller part 0.206 fF, clamp-held 0.033 fF
- hd nand3_2 C fall: side-held Miller part -0.133 fF, clamp-held 0.058 fF
- hdll nand3_2 C fall: side-held Miller part -0.212 fF, clamp-held 0.041 fF
- hd o22ai_1 A1 rise: side-held Miller part 0.164 fF, clamp-held 0.112 fF
- hdll o22ai_1 A1 rise: side-held Miller part 0.183 fF, clamp-held 0.127 fF
- hd o22ai_1 A2 rise: side-held Miller part 0.788 fF, clamp-held 0.185 fF
- hdll o22ai_1 A2 rise: side-held Miller part 0.876 fF, clamp-held 0.196 fF
- hd o22ai_1 A2 fall: side-held Miller part 0.174 fF, clamp-held 0.008 fF
- hdll o22ai_1 A2 fall: side-held Miller part 0.184 fF, clamp-held 0.003 fF
- hd o22ai_1 B1 rise: side-held Miller part 0.249 fF, clamp-held 0.409 fF
- hdll o22ai_1 B1 rise: side-held Miller part 0.282 fF, clamp-held 0.443 fF
- hd o22ai_1 B2 rise: side-held Miller part 0.833 fF, clamp-held 0.475 fF
- hdll o22ai_1 B2 rise: side-held Miller part 0.902 fF, clamp-held 0.475 fF
- hd o22ai_1 B2 fall: side-held Miller part 0.182 fF, clamp-held 0.016 fF
- hdll o22ai_1 B2 fall: side-held Miller part 0.174 fF, clamp-held 0.008 fF

## Miller parts, extracted, left out netlists

Charges over the swing in fF: switching, side-held, clamp-held; Miller part = switching less held.

| cell | pin | edge | hd switching | hd side-held | hd clamp-held | hd Miller (side) | hd Miller (clamp) |
|---|---|---|---|---|---|---|---|
| einvp_2 | A | rise | 4.396 | — | 3.808 | — | 0.589 |
| einvp_2 | A | fall | 3.683 | — | 3.634 | — | 0.049 |
| einvp_2 | TE | rise | 3.581 | 3.577 | 3.576 | 0.004 | 0.005 |
| einvp_2 | TE | fall | 3.347 | 3.347 | 3.347 | -0.000 | 0.000 |

## Against the direct charge runs

Gate: 3.0% or 0.05 fF, the larger. 363 figures; the largest difference is 0.0025 fF.

## hd-plain-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | A | rise_capacitance | 15.2339 | 15.2356 | -0.0017 | pass |
| sky130_fd_sc_hd__inv_8 | A | fall_capacitance | 13.5414 | 13.5412 | +0.0002 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | rise charge over swing | 13.9359 | 13.9359 | -0.0001 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | fall charge over swing | 13.5535 | 13.5528 | +0.0007 | pass |
| sky130_fd_sc_hd__nand3_2 | A | rise_capacitance | 3.3682 | 3.3684 | -0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | A | fall_capacitance | 3.4790 | 3.4788 | +0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | rise charge over swing | 2.9380 | 2.9380 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | fall charge over swing | 2.8547 | 2.8547 | +0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | rise charge over swing | 3.2070 | 3.2070 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | fall charge over swing | 3.3939 | 3.3939 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B | rise_capacitance | 3.5652 | 3.5652 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B | fall_capacitance | 3.4439 | 3.4441 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | rise charge over swing | 3.5850 | 3.5851 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | fall charge over swing | 3.5324 | 3.5324 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | rise charge over swing | 3.5362 | 3.5362 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | fall charge over swing | 3.3940 | 3.3940 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | C | rise_capacitance | 3.7773 | 3.7773 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C | fall_capacitance | 3.4299 | 3.4299 | +0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | rise charge over swing | 3.6278 | 3.6279 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | fall charge over swing | 3.5747 | 3.5747 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | rise charge over swing | 3.7632 | 3.7632 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | fall charge over swing | 3.3939 | 3.3939 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | rise_capacitance | 1.9317 | 1.9318 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | fall_capacitance | 1.7350 | 1.7350 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | rise charge over swing | 1.7963 | 1.7963 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | fall charge over swing | 1.7690 | 1.7690 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | rise charge over swing | 1.8339 | 1.8339 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | fall charge over swing | 1.7426 | 1.7426 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | rise_capacitance | 1.9903 | 1.9902 | +0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | fall_capacitance | 1.5577 | 1.5577 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | rise charge over swing | 1.2884 | 1.2884 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | fall charge over swing | 1.3844 | 1.3844 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | rise charge over swing | 1.8646 | 1.8646 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | fall charge over swing | 1.5539 | 1.5539 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | rise_capacitance | 1.9184 | 1.9183 | +0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | fall_capacitance | 1.7270 | 1.7270 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | rise charge over swing | 1.7887 | 1.7887 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | fall charge over swing | 1.7652 | 1.7652 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | rise charge over swing | 1.6442 | 1.6442 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | fall charge over swing | 1.7422 | 1.7422 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | rise_capacitance | 2.0027 | 2.0028 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | fall_capacitance | 1.5613 | 1.5613 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | rise charge over swing | 1.2794 | 1.2794 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | fall charge over swing | 1.3797 | 1.3797 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | rise charge over swing | 1.6442 | 1.6442 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | fall charge over swing | 1.5539 | 1.5539 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise_capacitance | 1.9650 | 1.9651 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | fall_capacitance | 1.5766 | 1.5766 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | rise charge over swing | 1.4229 | 1.4229 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | fall charge over swing | 1.2822 | 1.2822 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | rise charge over swing | 1.6436 | 1.6436 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | fall charge over swing | 1.5524 | 1.5524 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise_capacitance | 1.9650 | 1.9650 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | fall_capacitance | 1.5771 | 1.5770 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | rise charge over swing | 1.4229 | 1.4229 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | fall charge over swing | 1.2823 | 1.2823 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | rise charge over swing | 1.6432 | 1.6432 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | fall charge over swing | 1.5529 | 1.5529 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | rise_capacitance | 4.0033 | 4.0031 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | fall_capacitance | 3.5211 | 3.5210 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | rise charge over swing | 3.8741 | 3.8740 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | fall charge over swing | 3.5404 | 3.5405 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | rise charge over swing | 3.9196 | 3.9195 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | fall charge over swing | 3.5270 | 3.5269 | +0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | A | rise_capacitance | 3.7340 | 3.7340 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A | fall_capacitance | 3.5424 | 3.5424 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | rise charge over swing | 3.6654 | 3.6655 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | fall charge over swing | 3.5462 | 3.5462 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B | rise_capacitance | 3.6324 | 3.6325 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B | fall_capacitance | 3.0419 | 3.0419 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | rise charge over swing | 3.8867 | 3.8867 | -0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | fall charge over swing | 3.0422 | 3.0422 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A | rise_capacitance | 3.9003 | 3.9006 | -0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | A | fall_capacitance | 3.1089 | 3.1089 | -0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | rise charge over swing | 3.2861 | 3.2861 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | fall charge over swing | 3.1017 | 3.1018 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | rise_capacitance | 2.9358 | 2.9359 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | fall_capacitance | 2.6721 | 2.6723 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | rise charge over swing | 2.9341 | 2.9342 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | fall charge over swing | 2.6721 | 2.6723 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | rise charge over swing | 2.9328 | 2.9329 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | fall charge over swing | 2.6720 | 2.6722 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | rise charge over swing | 2.9302 | 2.9302 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | fall charge over swing | 2.6533 | 2.6537 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | rise charge over swing | 2.4302 | 2.4304 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | fall charge over swing | 2.6038 | 2.6039 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z | capacitance (A=0, the larger state) | 2.7918 | 2.7920 | -0.0002 | pass |

## hd-extracted-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | A | rise_capacitance | 17.6671 | 17.6661 | +0.0010 | pass |
| sky130_fd_sc_hd__inv_8 | A | fall_capacitance | 15.4613 | 15.4608 | +0.0005 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | rise charge over swing | 15.8092 | 15.8095 | -0.0003 | pass |
| sky130_fd_sc_hd__inv_8 | A:clamp | fall charge over swing | 15.4368 | 15.4364 | +0.0004 | pass |
| sky130_fd_sc_hd__nand3_2 | A | rise_capacitance | 3.9264 | 3.9266 | -0.0002 | pass |
| sky130_fd_sc_hd__nand3_2 | A | fall_capacitance | 4.0293 | 4.0294 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | rise charge over swing | 3.4775 | 3.4775 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | A:side | fall charge over swing | 3.4230 | 3.4229 | +0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | rise charge over swing | 3.7195 | 3.7195 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | A:clamp | fall charge over swing | 3.9143 | 3.9143 | +0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B | rise_capacitance | 4.2181 | 4.2179 | +0.0003 | pass |
| sky130_fd_sc_hd__nand3_2 | B | fall_capacitance | 4.0912 | 4.0912 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | rise charge over swing | 4.2135 | 4.2136 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:side | fall charge over swing | 4.1781 | 4.1781 | +0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | rise charge over swing | 4.1630 | 4.1630 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | B:clamp | fall charge over swing | 4.0115 | 4.0115 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C | rise_capacitance | 4.4077 | 4.4078 | -0.0001 | pass |
| sky130_fd_sc_hd__nand3_2 | C | fall_capacitance | 4.0283 | 4.0283 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | rise charge over swing | 4.2067 | 4.2068 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:side | fall charge over swing | 4.1610 | 4.1610 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | rise charge over swing | 4.3820 | 4.3820 | -0.0000 | pass |
| sky130_fd_sc_hd__nand3_2 | C:clamp | fall charge over swing | 3.9706 | 3.9706 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | rise_capacitance | 2.3116 | 2.3116 | -0.0001 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1 | fall_capacitance | 2.0865 | 2.0865 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | rise charge over swing | 2.1478 | 2.1479 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:side | fall charge over swing | 2.1255 | 2.1255 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | rise charge over swing | 2.1998 | 2.1998 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A1:clamp | fall charge over swing | 2.0925 | 2.0925 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | rise_capacitance | 2.6087 | 2.6087 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2 | fall_capacitance | 2.0921 | 2.0921 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | rise charge over swing | 1.8204 | 1.8204 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:side | fall charge over swing | 1.9180 | 1.9180 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | rise charge over swing | 2.4240 | 2.4240 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | A2:clamp | fall charge over swing | 2.0837 | 2.0837 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | rise_capacitance | 2.5266 | 2.5266 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1 | fall_capacitance | 2.2097 | 2.2097 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | rise charge over swing | 2.2772 | 2.2772 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:side | fall charge over swing | 2.2557 | 2.2557 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | rise charge over swing | 2.1172 | 2.1172 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B1:clamp | fall charge over swing | 2.2287 | 2.2287 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | rise_capacitance | 2.5244 | 2.5244 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2 | fall_capacitance | 1.9791 | 1.9790 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | rise charge over swing | 1.6918 | 1.6918 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:side | fall charge over swing | 1.7970 | 1.7970 | +0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | rise charge over swing | 2.0492 | 2.0492 | -0.0000 | pass |
| sky130_fd_sc_hd__o22ai_1 | B2:clamp | fall charge over swing | 1.9629 | 1.9629 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise_capacitance | 2.3461 | 2.3461 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 | fall_capacitance | 1.9454 | 1.9453 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | rise charge over swing | 1.7886 | 1.7886 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:side | fall charge over swing | 1.6920 | 1.6919 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | rise charge over swing | 1.9865 | 1.9865 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0:clamp | fall charge over swing | 1.9070 | 1.9070 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise_capacitance | 2.5306 | 2.5306 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 | fall_capacitance | 2.0618 | 2.0618 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | rise charge over swing | 1.9216 | 1.9216 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:side | fall charge over swing | 1.7968 | 1.7968 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | rise charge over swing | 2.1144 | 2.1144 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1:clamp | fall charge over swing | 2.0231 | 2.0231 | -0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | rise_capacitance | 4.9040 | 4.9038 | +0.0002 | pass |
| sky130_fd_sc_hd__mux2i_1 | S | fall_capacitance | 4.2752 | 4.2753 | -0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | rise charge over swing | 4.7639 | 4.7639 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:side | fall charge over swing | 4.3167 | 4.3167 | +0.0001 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | rise charge over swing | 4.8168 | 4.8168 | +0.0000 | pass |
| sky130_fd_sc_hd__mux2i_1 | S:clamp | fall charge over swing | 4.2796 | 4.2797 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A | rise_capacitance | 4.2695 | 4.2694 | +0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A | fall_capacitance | 4.0758 | 4.0758 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | rise charge over swing | 4.1963 | 4.1963 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | A:clamp | fall charge over swing | 4.0774 | 4.0774 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B | rise_capacitance | 4.6971 | 4.6971 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B | fall_capacitance | 3.9033 | 3.9033 | +0.0001 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | rise charge over swing | 4.9238 | 4.9238 | -0.0000 | pass |
| sky130_fd_sc_hd__xor2_1 | B:clamp | fall charge over swing | 3.9037 | 3.9037 | +0.0000 | pass |
| sky130_fd_sc_hd__einvp_2 | A | rise_capacitance | 4.3962 | 4.3964 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | A | fall_capacitance | 3.6829 | 3.6832 | -0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | rise charge over swing | 3.8075 | 3.8077 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | fall charge over swing | 3.6342 | 3.6346 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | rise_capacitance | 3.5805 | 3.5806 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | fall_capacitance | 3.3473 | 3.3476 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | rise charge over swing | 3.5770 | 3.5771 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | fall charge over swing | 3.3473 | 3.3476 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | rise charge over swing | 3.5758 | 3.5759 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | fall charge over swing | 3.3469 | 3.3473 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | rise charge over swing | 4.2651 | 4.2652 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | fall charge over swing | 3.9413 | 3.9417 | -0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | rise charge over swing | 3.7928 | 3.7930 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | fall charge over swing | 3.7935 | 3.7936 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z | capacitance (A=0, the larger state) | 4.1032 | 4.1034 | -0.0002 | pass |

## hd-extracted-tt-excluded

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | A | rise_capacitance | 4.3962 | 4.3964 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | A | fall_capacitance | 3.6829 | 3.6832 | -0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | rise charge over swing | 3.8075 | 3.8077 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | A:clamp | fall charge over swing | 3.6342 | 3.6346 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | rise_capacitance | 3.5805 | 3.5806 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE | fall_capacitance | 3.3473 | 3.3476 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | rise charge over swing | 3.5770 | 3.5771 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:side | fall charge over swing | 3.3473 | 3.3476 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | rise charge over swing | 3.5758 | 3.5759 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | TE:clamp | fall charge over swing | 3.3469 | 3.3473 | -0.0004 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | rise charge over swing | 4.2651 | 4.2652 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=0 | fall charge over swing | 3.9413 | 3.9417 | -0.0003 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | rise charge over swing | 3.7928 | 3.7930 | -0.0002 | pass |
| sky130_fd_sc_hd__einvp_2 | Z@A=1 | fall charge over swing | 3.7935 | 3.7936 | -0.0001 | pass |
| sky130_fd_sc_hd__einvp_2 | Z | capacitance (A=0, the larger state) | 4.1032 | 4.1034 | -0.0002 | pass |

## hdll-plain-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_8 | A | rise_capacitance | 16.6381 | 16.6386 | -0.0004 | pass |
| sky130_fd_sc_hdll__inv_8 | A | fall_capacitance | 14.7111 | 14.7106 | +0.0006 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | rise charge over swing | 15.5398 | 15.5401 | -0.0004 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | fall charge over swing | 14.7212 | 14.7205 | +0.0007 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | rise_capacitance | 3.7479 | 3.7471 | +0.0009 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | fall_capacitance | 3.7804 | 3.7804 | +0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | rise charge over swing | 3.3544 | 3.3545 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | fall charge over swing | 3.2579 | 3.2579 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | rise charge over swing | 3.6165 | 3.6166 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | fall charge over swing | 3.6872 | 3.6872 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | rise_capacitance | 3.9554 | 3.9555 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | fall_capacitance | 3.7437 | 3.7437 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | rise charge over swing | 3.9783 | 3.9783 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | fall charge over swing | 3.9169 | 3.9169 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | rise charge over swing | 3.9367 | 3.9368 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | fall charge over swing | 3.6873 | 3.6873 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | rise_capacitance | 4.1622 | 4.1623 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | fall_capacitance | 3.7282 | 3.7282 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | rise charge over swing | 4.0218 | 4.0218 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | fall charge over swing | 3.9591 | 3.9591 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | rise charge over swing | 4.1560 | 4.1561 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | fall charge over swing | 3.6872 | 3.6872 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | rise_capacitance | 2.1049 | 2.1050 | -0.0001 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | fall_capacitance | 1.8991 | 1.8990 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | rise charge over swing | 1.9859 | 1.9859 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | fall charge over swing | 1.9531 | 1.9531 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | rise charge over swing | 2.0326 | 2.0326 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | fall charge over swing | 1.9067 | 1.9067 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | rise_capacitance | 2.1714 | 2.1711 | +0.0003 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | fall_capacitance | 1.6861 | 1.6861 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | rise charge over swing | 1.3633 | 1.3633 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | fall charge over swing | 1.4743 | 1.4743 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | rise charge over swing | 2.0620 | 2.0620 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | fall charge over swing | 1.6821 | 1.6822 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | rise_capacitance | 2.0625 | 2.0625 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | fall_capacitance | 1.8913 | 1.8913 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | rise charge over swing | 1.9782 | 1.9783 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | fall charge over swing | 1.9497 | 1.9496 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | rise charge over swing | 1.8475 | 1.8475 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | fall charge over swing | 1.9064 | 1.9064 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | rise_capacitance | 2.1746 | 2.1746 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | fall_capacitance | 1.6895 | 1.6895 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | rise charge over swing | 1.3542 | 1.3542 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | fall charge over swing | 1.4698 | 1.4698 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | rise charge over swing | 1.8475 | 1.8475 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | fall charge over swing | 1.6821 | 1.6822 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | rise_capacitance | 2.1251 | 2.1251 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | fall_capacitance | 1.7075 | 1.7075 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | rise charge over swing | 1.6208 | 1.6208 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | fall charge over swing | 1.4482 | 1.4482 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | rise charge over swing | 1.8468 | 1.8468 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | fall charge over swing | 1.6808 | 1.6808 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | rise_capacitance | 2.1249 | 2.1249 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | fall_capacitance | 1.7080 | 1.7080 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | rise charge over swing | 1.6207 | 1.6207 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | fall charge over swing | 1.4483 | 1.4483 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | rise charge over swing | 1.8465 | 1.8465 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | fall charge over swing | 1.6813 | 1.6813 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | rise_capacitance | 4.3853 | 4.3852 | +0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | fall_capacitance | 3.8486 | 3.8486 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | rise charge over swing | 4.2692 | 4.2691 | +0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | fall charge over swing | 3.8880 | 3.8879 | +0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | rise charge over swing | 4.3147 | 4.3146 | +0.0001 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | fall charge over swing | 3.8540 | 3.8541 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | rise_capacitance | 4.1065 | 4.1066 | -0.0001 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | fall_capacitance | 3.9080 | 3.9081 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | rise charge over swing | 4.0537 | 4.0537 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | fall charge over swing | 3.9110 | 3.9111 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | rise_capacitance | 4.0628 | 4.0629 | -0.0001 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | fall_capacitance | 3.3819 | 3.3819 | +0.0001 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | rise charge over swing | 4.2822 | 4.2823 | -0.0001 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | fall charge over swing | 3.3810 | 3.3811 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | rise_capacitance | 4.2515 | 4.2517 | -0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | fall_capacitance | 3.3632 | 3.3633 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | rise charge over swing | 3.6926 | 3.6927 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | fall charge over swing | 3.3555 | 3.3556 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | rise_capacitance | 3.0185 | 3.0183 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | fall_capacitance | 2.7419 | 2.7420 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | rise charge over swing | 3.0137 | 3.0136 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | fall charge over swing | 2.7419 | 2.7420 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | rise charge over swing | 3.0119 | 3.0117 | +0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | fall charge over swing | 2.7418 | 2.7419 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | rise charge over swing | 3.2691 | 3.2690 | +0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | fall charge over swing | 2.9619 | 2.9623 | -0.0004 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | rise charge over swing | 2.3912 | 2.3914 | -0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | fall charge over swing | 2.5690 | 2.5689 | +0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z | capacitance (A=0, the larger state) | 3.1155 | 3.1156 | -0.0002 | pass |

## hdll-extracted-tt

| cell | pin | figure | written fF | direct run fF | difference fF | gate |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_8 | A | rise_capacitance | 19.4638 | 19.4664 | -0.0025 | pass |
| sky130_fd_sc_hdll__inv_8 | A | fall_capacitance | 16.6040 | 16.6036 | +0.0004 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | rise charge over swing | 17.3395 | 17.3398 | -0.0003 | pass |
| sky130_fd_sc_hdll__inv_8 | A:clamp | fall charge over swing | 16.6634 | 16.6630 | +0.0004 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | rise_capacitance | 4.3127 | 4.3125 | +0.0002 | pass |
| sky130_fd_sc_hdll__nand3_2 | A | fall_capacitance | 4.2912 | 4.2913 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | rise charge over swing | 3.8433 | 3.8433 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:side | fall charge over swing | 3.7772 | 3.7771 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | rise charge over swing | 4.0863 | 4.0863 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | A:clamp | fall charge over swing | 4.2074 | 4.2074 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | rise_capacitance | 4.6633 | 4.6634 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B | fall_capacitance | 4.4255 | 4.4255 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | rise charge over swing | 4.6483 | 4.6484 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:side | fall charge over swing | 4.5960 | 4.5960 | +0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | rise charge over swing | 4.5931 | 4.5932 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | B:clamp | fall charge over swing | 4.3680 | 4.3680 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | rise_capacitance | 4.7842 | 4.7842 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C | fall_capacitance | 4.3069 | 4.3070 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | rise charge over swing | 4.5779 | 4.5779 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:side | fall charge over swing | 4.5193 | 4.5193 | -0.0000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | rise charge over swing | 4.7512 | 4.7512 | -0.0001 | pass |
| sky130_fd_sc_hdll__nand3_2 | C:clamp | fall charge over swing | 4.2658 | 4.2658 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | rise_capacitance | 2.5247 | 2.5247 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1 | fall_capacitance | 2.2520 | 2.2520 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | rise charge over swing | 2.3421 | 2.3421 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:side | fall charge over swing | 2.3069 | 2.3069 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | rise charge over swing | 2.3982 | 2.3982 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A1:clamp | fall charge over swing | 2.2591 | 2.2591 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | rise_capacitance | 2.7992 | 2.7993 | -0.0001 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2 | fall_capacitance | 2.2194 | 2.2194 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | rise charge over swing | 1.9228 | 1.9228 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:side | fall charge over swing | 2.0357 | 2.0357 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | rise charge over swing | 2.6029 | 2.6029 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | A2:clamp | fall charge over swing | 2.2163 | 2.2163 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | rise_capacitance | 2.7279 | 2.7279 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1 | fall_capacitance | 2.3382 | 2.3382 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | rise charge over swing | 2.4463 | 2.4463 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:side | fall charge over swing | 2.4089 | 2.4088 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | rise charge over swing | 2.2844 | 2.2844 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B1:clamp | fall charge over swing | 2.3616 | 2.3616 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | rise_capacitance | 2.6494 | 2.6494 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2 | fall_capacitance | 2.0552 | 2.0552 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | rise charge over swing | 1.7475 | 1.7475 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:side | fall charge over swing | 1.8808 | 1.8808 | +0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | rise charge over swing | 2.1746 | 2.1746 | -0.0000 | pass |
| sky130_fd_sc_hdll__o22ai_1 | B2:clamp | fall charge over swing | 2.0477 | 2.0476 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | rise_capacitance | 2.5673 | 2.5672 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0 | fall_capacitance | 2.0749 | 2.0748 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | rise charge over swing | 1.9681 | 1.9681 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:side | fall charge over swing | 1.8428 | 1.8428 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | rise charge over swing | 2.1703 | 2.1703 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A0:clamp | fall charge over swing | 2.0494 | 2.0494 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | rise_capacitance | 2.7406 | 2.7406 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1 | fall_capacitance | 2.1675 | 2.1675 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | rise charge over swing | 2.0771 | 2.0771 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:side | fall charge over swing | 1.9201 | 1.9201 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | rise charge over swing | 2.2758 | 2.2758 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | A1:clamp | fall charge over swing | 2.1437 | 2.1437 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | rise_capacitance | 5.2671 | 5.2671 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S | fall_capacitance | 4.5260 | 4.5261 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | rise charge over swing | 5.1149 | 5.1150 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:side | fall charge over swing | 4.5973 | 4.5973 | -0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | rise charge over swing | 5.1679 | 5.1679 | +0.0000 | pass |
| sky130_fd_sc_hdll__mux2i_1 | S:clamp | fall charge over swing | 4.5314 | 4.5314 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | rise_capacitance | 4.6439 | 4.6439 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A | fall_capacitance | 4.4025 | 4.4025 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | rise charge over swing | 4.5600 | 4.5600 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A:clamp | fall charge over swing | 4.4059 | 4.4059 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | rise_capacitance | 5.0416 | 5.0416 | -0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B | fall_capacitance | 4.1956 | 4.1956 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | rise charge over swing | 5.2722 | 5.2722 | +0.0000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B:clamp | fall charge over swing | 4.1992 | 4.1992 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | rise_capacitance | 4.8256 | 4.8258 | -0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | A | fall_capacitance | 3.9298 | 3.9301 | -0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | rise charge over swing | 4.1625 | 4.1627 | -0.0002 | pass |
| sky130_fd_sc_hdll__einvp_2 | A:clamp | fall charge over swing | 3.8983 | 3.8987 | -0.0004 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | rise_capacitance | 3.7206 | 3.7207 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE | fall_capacitance | 3.4487 | 3.4491 | -0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | rise charge over swing | 3.7179 | 3.7181 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:side | fall charge over swing | 3.4487 | 3.4491 | -0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | rise charge over swing | 3.7168 | 3.7169 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | TE:clamp | fall charge over swing | 3.4484 | 3.4488 | -0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | rise charge over swing | 4.5101 | 4.5101 | -0.0000 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=0 | fall charge over swing | 4.1815 | 4.1818 | -0.0003 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | rise charge over swing | 3.9795 | 3.9796 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z@A=1 | fall charge over swing | 3.9419 | 3.9420 | -0.0001 | pass |
| sky130_fd_sc_hdll__einvp_2 | Z | capacitance (A=0, the larger state) | 4.3458 | 4.3460 | -0.0002 | pass |

## Planted faults that the gate cannot catch

- hd-plain-tt sky130_fd_sc_hd__nand3_2/B: the side-held charge (3.5851, 3.5324 fF) lies within the gate's bound of the switching charge (3.5652, 3.4441 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__nand3_2/B: the clamp-held charge (3.5362, 3.3940 fF) lies within the gate's bound of the switching charge (3.5652, 3.4441 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__nand3_2/C: the clamp-held charge (3.7632, 3.3939 fF) lies within the gate's bound of the switching charge (3.7773, 3.4299 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__mux2i_1/S: the clamp-held charge (3.9195, 3.5269 fF) lies within the gate's bound of the switching charge (4.0031, 3.5210 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__xor2_1/A: the clamp-held charge (3.6655, 3.5462 fF) lies within the gate's bound of the switching charge (3.7340, 3.5424 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__einvp_2/TE: the side-held charge (2.9342, 2.6723 fF) lies within the gate's bound of the switching charge (2.9359, 2.6723 fF), so writing it as the pin's would not be caught
- hd-plain-tt sky130_fd_sc_hd__einvp_2/TE: the clamp-held charge (2.9329, 2.6722 fF) lies within the gate's bound of the switching charge (2.9359, 2.6723 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__nand3_2/A: rise 3.9266 fF and fall 4.0294 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hd-extracted-tt sky130_fd_sc_hd__nand3_2/B: the side-held charge (4.2136, 4.1781 fF) lies within the gate's bound of the switching charge (4.2179, 4.0912 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__nand3_2/B: the clamp-held charge (4.1630, 4.0115 fF) lies within the gate's bound of the switching charge (4.2179, 4.0912 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__nand3_2/C: the clamp-held charge (4.3820, 3.9706 fF) lies within the gate's bound of the switching charge (4.4078, 4.0283 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__mux2i_1/S: the side-held charge (4.7639, 4.3167 fF) lies within the gate's bound of the switching charge (4.9038, 4.2753 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__mux2i_1/S: the clamp-held charge (4.8168, 4.2797 fF) lies within the gate's bound of the switching charge (4.9038, 4.2753 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__xor2_1/A: the clamp-held charge (4.1963, 4.0774 fF) lies within the gate's bound of the switching charge (4.2694, 4.0758 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__einvp_2/TE: the side-held charge (3.5771, 3.3476 fF) lies within the gate's bound of the switching charge (3.5806, 3.3476 fF), so writing it as the pin's would not be caught
- hd-extracted-tt sky130_fd_sc_hd__einvp_2/TE: the clamp-held charge (3.5759, 3.3473 fF) lies within the gate's bound of the switching charge (3.5806, 3.3476 fF), so writing it as the pin's would not be caught
- hd-extracted-tt-excluded sky130_fd_sc_hd__einvp_2/TE: the side-held charge (3.5771, 3.3476 fF) lies within the gate's bound of the switching charge (3.5806, 3.3476 fF), so writing it as the pin's would not be caught
- hd-extracted-tt-excluded sky130_fd_sc_hd__einvp_2/TE: the clamp-held charge (3.5759, 3.3473 fF) lies within the gate's bound of the switching charge (3.5806, 3.3476 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__nand3_2/A: rise 3.7471 fF and fall 3.7804 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__nand3_2/B: the clamp-held charge (3.9368, 3.6873 fF) lies within the gate's bound of the switching charge (3.9555, 3.7437 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__nand3_2/C: the clamp-held charge (4.1561, 3.6872 fF) lies within the gate's bound of the switching charge (4.1623, 3.7282 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__mux2i_1/S: the side-held charge (4.2691, 3.8879 fF) lies within the gate's bound of the switching charge (4.3852, 3.8486 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__mux2i_1/S: the clamp-held charge (4.3146, 3.8541 fF) lies within the gate's bound of the switching charge (4.3852, 3.8486 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__xor2_1/A: the clamp-held charge (4.0537, 3.9111 fF) lies within the gate's bound of the switching charge (4.1066, 3.9081 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__einvp_2/TE: the side-held charge (3.0136, 2.7420 fF) lies within the gate's bound of the switching charge (3.0183, 2.7420 fF), so writing it as the pin's would not be caught
- hdll-plain-tt sky130_fd_sc_hdll__einvp_2/TE: the clamp-held charge (3.0117, 2.7419 fF) lies within the gate's bound of the switching charge (3.0183, 2.7420 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__nand3_2/A: rise 4.3125 fF and fall 4.2913 fF lie within the gate's bound of each other, so a swapped edge would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__nand3_2/B: the clamp-held charge (4.5932, 4.3680 fF) lies within the gate's bound of the switching charge (4.6634, 4.4255 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__nand3_2/C: the clamp-held charge (4.7512, 4.2658 fF) lies within the gate's bound of the switching charge (4.7842, 4.3070 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__mux2i_1/S: the side-held charge (5.1150, 4.5973 fF) lies within the gate's bound of the switching charge (5.2671, 4.5261 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__mux2i_1/S: the clamp-held charge (5.1679, 4.5314 fF) lies within the gate's bound of the switching charge (5.2671, 4.5261 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__xor2_1/A: the clamp-held charge (4.5600, 4.4059 fF) lies within the gate's bound of the switching charge (4.6439, 4.4025 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__einvp_2/TE: the side-held charge (3.7181, 3.4491 fF) lies within the gate's bound of the switching charge (3.7207, 3.4491 fF), so writing it as the pin's would not be caught
- hdll-extracted-tt sky130_fd_sc_hdll__einvp_2/TE: the clamp-held charge (3.7169, 3.4488 fF) lies within the gate's bound of the switching charge (3.7207, 3.4491 fF), so writing it as the pin's would not be caught
