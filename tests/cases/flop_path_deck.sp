* Path from launch/Q ^ to capture/D v
.include "models.sp"
.include "path.rise_1.subckt"
.tran 1e-13 6.2e-09

.print tran v(clk) v(launch/CLK) v(launch/Q) v(s\[1\].st/A) v(s\[1\].st/Y) v(capture/D)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+1.583e-10 0.000e+00
+2.417e-10 1.800e+00
+1.158e-09 1.800e+00
+1.242e-09 0.000e+00
+2.158e-09 0.000e+00
+2.242e-09 1.800e+00
+3.158e-09 1.800e+00
+3.242e-09 0.000e+00
+6.200e-09 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk launch/CLK stage1
xstage2 launch/CLK launch/Q s\[1\].st/A stage2
xstage3 s\[1\].st/A s\[1\].st/Y capture/D stage3

***************
* Stage subckts
***************

.subckt stage1 clk launch/CLK
* Net clk
* Net has no parasitics.
R1 clk capture/CLK 1.000e-04
R2 clk launch/CLK 1.000e-04
.ends

.subckt stage2 launch/CLK launch/Q s\[1\].st/A
* Gate launch CLK -> Q
xlaunch launch/CLK launch/D launch/RESET_B launch/SCD launch/SCE launch/VGND launch/VNB launch/VPB launch/VPWR launch/Q sky130_fd_sc_hd__sdfrtp_1
v1 launch/D 0 1.800
v2 launch/RESET_B 0 1.800
v3 launch/SCD 0 0.000
v4 launch/SCE 0 0.000
v5 launch/VGND 0 0.000
v6 launch/VNB 0 0.000
v7 launch/VPB 0 1.800
v8 launch/VPWR 0 1.800

* Load pins
* Net n[0]
* Net has no parasitics.
R1 launch/Q s\[1\].st/A 1.000e-04
.ends

.subckt stage3 s\[1\].st/A s\[1\].st/Y capture/D
* Gate s\[1\].st A -> Y
xs\[1\].st s\[1\].st/A s\[1\].st/VGND s\[1\].st/VNB s\[1\].st/VPB s\[1\].st/VPWR s\[1\].st/Y sky130_fd_sc_hd__inv_8
v1 s\[1\].st/VGND 0 0.000
v2 s\[1\].st/VNB 0 0.000
v3 s\[1\].st/VPB 0 1.800
v4 s\[1\].st/VPWR 0 1.800

* Load pins
* Net n[1]
* Net has no parasitics.
R1 s\[1\].st/Y capture/D 1.000e-04
.ends

.end
