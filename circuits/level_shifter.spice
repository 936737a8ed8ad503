* Logic to analog level shifter

.subckt level_shifter VDDD VDDH VSS IN OUT OUTB

* input inverter on the logic supply
* PMOS at L 0.35 um because pfet_01v8 at 0.15 um leaks about 0.2 uA/um at ff, 125 C
XMPI INB IN VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
CwINB INB VSS 2f

* pull-downs
* W 1 um at minimum L to overpower the long pull-ups at VDDD 1.62 V against VDDH 1.98 V
XMN1 POSB IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 POS INB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled loads
* W 0.42 um at L 0.35 um keeps them weak and low in leakage
XMP1 POS POSB VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 POSB POS VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
CwPOS POS VSS 2f
* wire load estimate
CwPOSB POSB VSS 2f

* output inverters
XMPO OUT POSB VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO OUT POSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB OUTB POS VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOB OUTB POS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends level_shifter
