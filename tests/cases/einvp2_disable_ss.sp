* Probe for the second review's case 2 (three_state_disable and the pull resistor); not part of
* the build. hd einvp_2 at ss (1.44 V, -40 C): Z driven high (A=0, TE=1), a pull resistor to ground
* and 50 fF on Z; TE falls at 100 ps over 83 ps. Per resistor: Z's level just before the edge, the
* time from TE's 50% point until Z has moved 10% of the swing from that level (dz), and until the
* driver's current in a 0 V source has fallen to 10% of its pre-edge value (di).
* Run: replace @MODELS@ with $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, write the kit's
* sky130_fd_sc_hd__einvp_2 subckt into einvp.sp beside it, and run ngspice -b on this file.
.lib "@MODELS@" ss
.include einvp.sp
.temp -40
.param rpull=500k
VPWR vpwr 0 1.44
VGND vgnd 0 0
VA a 0 0
VTE te 0 PWL(0 1.44 100p 1.44 183p 0)
XDUT a te vgnd vgnd vpwr vpwr zc sky130_fd_sc_hd__einvp_2
VSENSE zc z 0
RPULL z 0 {rpull}
CL z 0 50f
.control
set num_threads=1
foreach r 10k 100k 500k
  alterparam rpull = $r
  reset
  tran 1p 40n 0 5p
  meas tran vpre find v(z) at=99p
  meas tran ipre find i(vsense) at=99p
  let v90 = vpre - 0.1*1.44
  let i10 = ipre*0.1
  meas tran tz when v(z)=v90 fall=1
  meas tran ti when i(vsense)=i10 fall=1
  let dz = tz - 141.5p
  let di = ti - 141.5p
  echo "R=$r vpre=$&vpre dz=$&dz di=$&di"
end
.endc
.end
