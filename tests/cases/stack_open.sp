* a garbled nand3: the chain stops at n2, which reaches no device towards VGND
.subckt garbled_nand3 A B C VGND VNB VPB VPWR Y
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 n3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends garbled_nand3
