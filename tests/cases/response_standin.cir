response measurement stand-in: ideal second-order low-pass
* f0 = 25 kHz x (ncode + 1) and Q = 0.7071, each with an error planted at one code
.param ncode=7 vdd=1.8
.param f0_code=-1 f0_pct=0 f0_code2=-1 f0_pct2=0 q_code=-1 q_pct=0 q_code2=-1 q_pct2=0
.param f0v={25e3*(ncode+1)*(1 + 0.01*f0_pct*(ncode==f0_code) + 0.01*f0_pct2*(ncode==f0_code2))}
.param qv={0.70711*(1 + 0.01*q_pct*(ncode==q_code) + 0.01*q_pct2*(ncode==q_code2))}
.param cval=1n lval={1/((2*3.14159265*f0v)**2*cval)} rval={sqrt(lval/cval)/qv}
VIN in 0 dc 0.9 ac 1
R1 in a {rval}
L1 a out {lval}
C1 out 0 {cval}
