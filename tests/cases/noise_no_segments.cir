noise measurement stand-in: no R1 and R2 segments
* As the noise stand-in, with each segment a single resistor that has no head.
.param ncode=0 vdd=1.8
.param cval=1n f0v={25e3*(ncode+1)} lval={1/((2*3.14159265*f0v)**2*cval)} rval={sqrt(lval/cval)/0.70711}
VIN in 0 dc 0.9 ac 1
Xcore in out standin_core
.subckt standin_core IN OUT
Xr2a IN M1 standin_plain
Xr2b M1 A standin_plain
L1 A OUT {lval}
C1 OUT 0 {cval}
VMID VMID 0 0.9
Xr1a VMID N1 standin_plain
Xr1b N1 N2 standin_plain
Xr1c N2 N3 standin_plain
Xr1d N3 XB standin_plain
.ends
.subckt standin_plain A B
rplain A B {rval/2}
.ends
