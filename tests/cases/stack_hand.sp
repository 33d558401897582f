* the hd nand3_2 chain reduced outside the project's code: the top pair X6 and X8 (0.65 um each, A) as one device of
* 1.3 um, and B's and C's pairs (1.3 um each) as one of 1/(1/1.3 + 1/1.3) = 0.65 um on B; the PMOS
* devices copied from the kit's netlist. Inputs rising together, a full nand3_2 as the load.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.subckt hand_reduced A B C VGND VNB VPB VPWR Y
XP1 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP7 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP10 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP11 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XTOP Y A mid VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XBOT mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends hand_reduced
VPWR vpwr 0 1.8
VHI hi 0 1.8
VIN in 0 PWL(@PWL@)
XDUT in in in 0 0 vpwr vpwr y hand_reduced
XLOAD y hi hi 0 0 vpwr vpwr l sky130_fd_sc_hd__nand3_2
.control
set num_threads=1
tran 0.5p @TSTOP@ 0 0.5p
meas tran d trig v(in) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "UR d = $&d"
.endc
.end
