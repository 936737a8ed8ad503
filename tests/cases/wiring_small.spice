* Wiring capacitance known answer
.subckt conveyor_b VSS X gp gn
X0 X gp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 gp X sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 X VSS 1.5e-14
Cw1 gp X 2e-15
Cw2 X gp 1e-15
Cw3 gn X 0.5f
Cw4 gn VSS 4e-15
C5 gp gn 1e-12
.ends conveyor_b
