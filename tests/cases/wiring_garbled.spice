* Wiring capacitance with an unreadable value
.subckt conveyor_b VSS X gp
Cw0 X VSS 1.5e-14
Cw1 gp X two
.ends conveyor_b
