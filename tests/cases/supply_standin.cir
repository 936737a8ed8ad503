supply measurement stand-in: fixed loads on both supplies
.param iload=50u idload=3u vdd=1.8
VDDA vdda 0 {vdd}
VDDD vddd 0 1.8
IA vdda 0 {iload}
ID vddd 0 {idload}
