* A three-state inverter whose pull-up has two enable devices of different gates in parallel, so
* the enable device of that half is not one gate.
.subckt ur_einvp A TE VGND VNB VPB VPWR Z
X0 p1 teb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
X1 p1 teb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
X2 Z A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X6 teb TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 teb2 TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X8 teb2 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ur_einvp
