response measurement stand-in: first-order low-pass, which never reaches -90 degrees
.param ncode=7 vdd=1.8
VIN in 0 dc 0.9 ac 1
R1 in out 1k
C1 out 0 {1/(2*3.14159265*1k*25e3*(ncode+1))}
