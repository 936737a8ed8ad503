supply measurement stand-in: fixed loads on both supplies
* An extra load istep on the analog supply ends at tstep.
.param iload=50u idload=3u istep=0 tstep=0 vdd=1.8
VDDA vdda 0 {vdd}
VDDD vddd 0 1.8
IA vdda 0 {iload}
ID vddd 0 {idload}
ISTEP vdda 0 PWL(0 {istep} {tstep} {istep} {tstep+1n} 0)
