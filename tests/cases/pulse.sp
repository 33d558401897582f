* written for tests/test_rings.py: a pulse of 100 ps period on r0 (rise 10 ps, high 40 ps), whose
* rising mid-rail crossings are 100 ps apart from 5 ps on
.temp 25
Vr r0 0 PULSE(0 1.8 0 10p 10p 40p 100p)
R1 r0 0 1k
.control
tran 1p 2.2n
@MEASURE@
.endc
.end
