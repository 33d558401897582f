* Path from in ^ to out ^
* written for tests/test_paths.py in write_path_spice's form: a step into two RC stages of 1 kOhm
* and 10 fF each, isolated by a unity buffer. The second stage's output is
* 1 - (1 + t/tau) exp(-t/tau) of the swing tau = 10 ps after the step, which crosses one half at
* t/tau = 1.67835, so the path delay from the step's middle is 16.7835 ps plus half the step's
* 1 fs rise.
v1 in 0 pwl(
+0.000e+00 0.000e+00
+1.000e-10 0.000e+00
+1.00001e-10 1.800e+00
+)
.tran 1e-13 3e-10
.print tran v(in) v(out)
xstage1 in mid stage1
xstage2 mid out stage2
.subckt stage1 in a
R1 in a 1000
C1 a 0 10f
.ends
.subckt stage2 a out
E1 b 0 a 0 1
R2 b out 1000
C2 out 0 10f
.ends

.end
