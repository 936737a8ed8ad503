* Self-test comparator with hysteresis

.subckt comparator VDDA_SW VDDA VSS VDDD INP INN CEN CENB OUT IBN

* local supply switch
* the whole comparator hangs on RAIL, so that the IBN sink and every branch draw nothing while CEN is low
XMEN RAIL CENB VDDA_SW VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
CwRAIL RAIL VSS 10f

* bias diode and tail reference
XMPD IBN IBN RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR NB IBN RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimate
CwIBN IBN VSS 5f
* wire load estimate
CwNB NB VSS 5f

* input pair and tail
* low-VT pair keeps the tail in saturation with VMID at 0.81 V, ss, -40 C
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
CwTAIL TAIL VSS 2f

* diode and cross-coupled loads
* cross-coupled to diode width ratio 4 sets about 20 mV of hysteresis
XML1 X1 X1 RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 X2 X2 RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX1 X1 X2 RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX2 X2 X1 RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
CwX1 X1 VSS 5f
* wire load estimate
CwX2 X2 VSS 5f

* second stage
XMO1 Y1 X1 RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 D1 X2 RAIL VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO2 D1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate
CwY1 Y1 VSS 3f
* wire load estimate
CwD1 D1 VSS 3f

* output inverters
XMI1P D D1 RAIL VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N D D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P DB D RAIL VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
CwD D VSS 3f
* wire load estimate
CwDB DB VSS 3f

* disable line on the ungated supply
* CEN is solidly low in sleep while CENB collapses with VDDA_SW, so DIS is taken from CEN
XMDP DIS CEN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN DIS CEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCD D DIS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
CwDIS DIS VSS 3f

* shift to the logic supply
* these PMOS sit on VDDD, so their n-well is VDDD: tied to VDDA it would forward-bias with VDDD above VDDA
XMS1 QB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 Q DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 Q DIS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1 Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP OUT QB VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
CwQ Q VSS 2f
* wire load estimate
CwQB QB VSS 2f

.ends comparator
