system measurement stand-in: OUT is IN scaled about mid-supply
.param gain=1 vdd=1.8 drop=5m
VIN in 0 SIN(0.9 0.5 20k)
EOUT out 0 vol = {0.9 + gain*(v(in) - 0.9)}
VDDA vdda 0 {vdd}
Xdut vdda hold standin_top
.subckt standin_top VDDA HOLD
VHOLD HOLD 0 0
Xcore VDDA standin_core
.ends
.subckt standin_core VDDA
ESW VDDA_SW 0 vol = {v(VDDA) - drop}
RSW VDDA_SW 0 1k
.ends
