* Power gating, sleep clamps and hold

.subckt powerdown VDDA VDDA_SW VSS ENH ENHB HOLDH HOLDHB OUT BP VMID ACT SLP

* ACT driver
* every PMOS on VDDA is at L 0.35 um or longer to avoid the 0.2 uA/um leakage of 0.15 um at ff, 125 C
XMA1P ACTB ENH VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA1N ACTB ENH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* W 16 um and 6 um for a few ns into 40 clamp gates of 200 fF
XMA2P ACT ACTB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMA2N ACT ACTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wire load estimate
CwACTB ACTB VSS 5f

* SLP driver
XMS1P SLPB ENHB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1N SLPB ENHB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMS2P SLP SLPB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMS2N SLP SLPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wire load estimate
CwSLPB SLPB VSS 5f

* header gate driver
* the driver PMOS is the gate clamp, holding both header gates at VDDA in sleep
XMG1P GATEB ENHB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1N GATEB ENHB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2P GATE GATEB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* weak pull-down at L 1 um ramps VDDA_SW over about 50 ns to limit the inrush into the decoupling
XMG2N GATE GATEB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
CwGATEB GATEB VSS 3f
* wire load estimate
CwGATE GATE VSS 20f

* series headers
* W 240 um for 9 mV each at 150 uA, ss, 1.62 V, -40 C; two in series and L 0.5 um for sleep leakage
XMH1 MIDH GATE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=240 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9
XMH2 VDDA_SW GATE MIDH VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=240 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9
* wire load estimate
CwMIDH MIDH VSS 20f

* gated supply pull-down in sleep
* Hold VDDA_SW at VSS on SLP, because at ff_hot the headers leak more than the sleeping blocks draw
* and the rail floats up. W 0.42 um at L 1 um sinks that leakage with a few mV on the rail.
XMPD VDDA_SW SLP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold gate drivers
XMN1P HNB HOLDH VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1N HNB HOLDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2P HN HNB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2N HN HNB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1P HPB HOLDHB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1N HPB HOLDHB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2P HP HPB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2N HP HPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimate
CwHNB HNB VSS 3f
* wire load estimate
CwHPB HPB VSS 3f
* wire load estimate
CwHN HN VSS 10f
* wire load estimate
CwHP HP VSS 10f

* hold transmission gates
* low-VT devices, because at VMID both regular-VT devices are near cut-off at 1.62 V, -40 C
* with OUT and BP within VMID +/- 0.5 V the off gates stay reverse biased, so low-VT leakage is no concern
* OUT gate at W 24 um, about 0.2 kOhm at tt, because only a few uA reach OUT during the hold and injection into 10 pF must stay small
XMTON OUT HN VMID VSS sky130_fd_pr__nfet_01v8_lvt L=0.42 W=24 nf=2 ad=6.96 as=6.96 pd=50.3 ps=50.3
XMTOP OUT HP VMID VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=2 ad=6.96 as=6.96 pd=50.3 ps=50.3
* BP gate at W 48 um, about 0.1 kOhm at tt, against up to 30 uA from the Z output of conveyor A
XMTBN BP HN VMID VSS sky130_fd_pr__nfet_01v8_lvt L=0.42 W=48 nf=4 ad=13.92 as=13.92 pd=100.3 ps=100.3
XMTBP BP HP VMID VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=4 ad=13.92 as=13.92 pd=100.3 ps=100.3

.ends powerdown
