Full-scale measurement stand-in: an RLC low-pass at 200 kHz with Q 0.707 and level-1 replicas
.param k3=0 offs=0 nlow=0.3 plow=1.5
VIN in 0 dc 0.9 ac 1 SIN(0.9 0.5 200k)
VDDA VDDA 0 1.8

* low-pass with f0 = 200 kHz and Q = 0.707, then a cubic term and an offset that AC does not see
RF in f1 1125.395
LF f1 outf 0.6332574m
CF outf 0 1n
BOUT out 0 V = v(outf) + k3*(v(outf) - 0.9)^3 + offs

* band-pass node swinging 0.25 V about mid-supply, mirror and ZOUT leg drains and cascode gates at fixed levels
Xcore standin_core
.subckt standin_core
VBP BP 0 SIN(0.9 0.25 200k)
VADN ADN 0 0.3
VADP ADP 0 1.5
VBDN3 BDN3 0 {nlow}
VBDP3 BDP3 0 {plow}
VBNDO BNDO 0 0.25
VBPDO BPDO 0 1.55
Xconva standin_conveyor_a
Xconvb standin_conveyor_b
.ends
.subckt standin_conveyor_a
VCP CP 0 0.9
VCN CN 0 0.85
.ends
.subckt standin_conveyor_b
VINP3 INP3 0 {nlow + 0.6}
VINN3 INN3 0 {plow - 0.65}
VRNOG RNOG 0 0.8
VRPOG RPOG 0 1.0
.ends

* level-1 stand-ins of the kit devices, VDSAT = |VGS| - 0.5 V
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__nfet_01v8 d g s b nstand W={W} L={L}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__pfet_01v8_lvt d g s b pstand W={W} L={L}
.ends
.model nstand nmos level=1 vto=0.5 kp=100u
.model pstand pmos level=1 vto=-0.5 kp=50u
