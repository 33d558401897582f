* A stand-in for a three-state driver whose output current never falls to 10% of its value
* before the enable edge: 1 until 40 ps, then 0.2 from 70 ps on.
.subckt disable_never A TE VGND VNB VPB VPWR Z
VSHAPE shape 0 PWL(0 1 40p 1 70p 0.2)
BDRIVE Z VGND I = 50u * v(shape)
.ends disable_never
