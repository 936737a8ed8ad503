zgain measurement stand-in with the damping output missing
* ZOUT sources n/16 of I_X and ZBP sinks n n3/16 of it, times (1 + err/100) at code err_code.
.param vdd=1.8 err_code=-1 err=0 zout_sign=1
VDD vdd 0 {vdd}
RDD vdd 0 18k
VACT act 0 {vdd}
VSLP slp 0 0
VMID vmid 0 {vdd/2}
VTEST test 0 0
VTESTB testb 0 {vdd}
VN2 n2 0 {vdd}
VN1 n1 0 {vdd}
VN0 n0 0 {vdd}
VNB2 nb2 0 0
VNB1 nb1 0 0
VNB0 nb0 0 0
VQ2 q2 0 {vdd}
VQ1 q1 0 {vdd}
VQ0 q0 0 {vdd}
VQB2 qb2 0 0
VQB1 qb1 0 0
VQB0 qb0 0 0

* follower and resistor
VY y 0 {vdd/2}
EX x 0 y 0 1
VIX x xr 0
RX xr xm 56.2k
VXM xm vmid 0

* code-dependent Z outputs into held nodes
BN ncode 0 V = (v(n0) + 2*v(n1) + 4*v(n2))/{vdd}
BQ qcode 0 V = (v(q0) + 2*v(q1) + 4*v(q2))/{vdd}
VZOUT zout 0 {vdd/2}
BZOUT 0 zout I = {zout_sign}*(v(ncode) + 1)/16*(1 + {err}/100*(abs(v(ncode) - {err_code}) < 0.5))*i(vix)
