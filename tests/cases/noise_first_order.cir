noise measurement stand-in: first-order low-pass, with no -90 degree point
* One pole, from the series resistance and C1.
.param ncode=0 vdd=1.8
.param cval=1n f0v={25e3*(ncode+1)} lval={1/((2*3.14159265*f0v)**2*cval)} rval={sqrt(lval/cval)/0.70711}
VIN in 0 dc 0.9 ac 1
Xcore in out standin_core
.subckt standin_core IN OUT
Xr2a IN M1 standin_segment
Xr2b M1 A standin_segment
R0 A OUT 1k
C1 OUT 0 {cval}
VMID VMID 0 0.9
Xr1a VMID N1 standin_segment
Xr1b N1 N2 standin_segment
Xr1c N2 N3 standin_segment
Xr1d N3 XB standin_segment
.ends
.subckt standin_segment A B
rhead A M {rval/20}
rbody M B {rval/2 - rval/20}
.ends
