* A stand-in for a three-state driver whose output current falls below 10% of its value before
* the enable edge twice: 1 until 40 ps, 0.05 at 70 ps, 0.2 at 90 ps, 0 from 110 ps on. The
* current crosses 10% downward at 68.42 ps and 100 ps and upward at 76.67 ps.
.subckt disable_twice A TE VGND VNB VPB VPWR Z
VSHAPE shape 0 PWL(0 1 40p 1 70p 0.05 90p 0.2 110p 0)
BDRIVE Z VGND I = 50u * v(shape)
.ends disable_twice
