supply measurement stand-in without the analog supply source
.param iload=50u idload=3u vdd=1.8
VDDX vddx 0 {vdd}
VDDD vddd 0 1.8
IA vddx 0 {iload}
ID vddd 0 {idload}
