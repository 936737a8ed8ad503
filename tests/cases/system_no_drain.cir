system measurement stand-in without the n3 mirror's NMOS drain
.param gain=1 vdd=1.8 drop=5m nlow=0.3 plow=1.5
VIN in 0 SIN(0.9 0.5 20k)
EOUT out 0 vol = {0.9 + gain*(v(in) - 0.9)}
VDDA vdda 0 {vdd}
Xdut vdda hold out standin_top
.subckt standin_top VDDA HOLD OUT
VHOLD HOLD 0 0
Xcore VDDA OUT standin_core
.ends
.subckt standin_core VDDA OUT
ESW VDDA_SW 0 vol = {v(VDDA) - drop}
RSW VDDA_SW 0 1k
* band-pass node swinging 0.1 V about mid-supply, mirror drains at fixed levels
VBP BP 0 SIN(0.9 0.1 20k)
VADN ADN 0 0.3
VADP ADP 0 1.5
VBDP3 BDP3 0 {plow}
VBNDO BNDO 0 0.25
VBPDO BPDO 0 1.55
.ends
