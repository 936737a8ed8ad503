* Bias current distribution

.subckt bias VDDA_SW VDDA VSS IBIAS SLP IBA IBB IBC

* input cascode and degeneration resistor
* IBIAS x 240 kOhm, about 0.24 V, sets the VDS of every mirror unit and stays below the cascode VT
XMCI RBOT IBIAS CI VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 IBIAS RBOT VSS sky130_fd_pr__res_high_po W=0.35 L=240
* input mirror unit
* W 1.5 um L 3 um per unit, W/L 0.5 for about 0.1 V overdrive at 1 uA and 4.5 um2 for matching
XMI CI RBOT VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire load estimate
CwCI CI VSS 2f

* IBA output, two units
XMA1 SA RBOT VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA2 SA RBOT VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCA1 IBA IBIAS SA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA2 IBA IBIAS SA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
CwSA SA VSS 2f
* wire load estimate
CwIBA IBA VSS 20f

* IBB output, two units
XMB1 SB RBOT VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2 SB RBOT VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCB1 IBB IBIAS SB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB2 IBB IBIAS SB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
CwSB SB VSS 2f
* wire load estimate
CwIBB IBB VSS 20f

* IBC output, one unit
XMC1 SC RBOT VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCC1 IBC IBIAS SC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
CwSC SC VSS 2f
* wire load estimate
CwIBC IBC VSS 20f

* gate lines
* wire load estimate
CwIBIAS IBIAS VSS 10f
* wire load estimate
CwRBOT RBOT VSS 10f

* sleep clamps
* L 0.5 um so that their leakage at ff, 125 C stays below 0.1% of the reference
XMSI IBIAS SLP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR RBOT SLP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
