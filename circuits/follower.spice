* Class-AB rail-to-rail follower

.subckt follower VDD VDDA VSS Y FB X CP CN GP GN VCASP VCASN VBN IBN ACT SLP CPD CPS

* reference diode on IBN
XBP0 IBN IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 2 um for mirror accuracy

* NMOS bias, 1 uA
XBP1 VBN IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, 1 uA
XBP2 VCASN IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leaves about 0.28 V across the output and quarter-mirror units

* PMOS cascode bias, 1 uA
XBP3 VCASP VCASP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leaves about 0.27 V across the output and quarter-mirror units
XBN2 VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-AB bias for the NMOS output, replica stack at 0.9 uA
* The replicas are wider than the output units, so they run at a lower density and set the
* units below the replica current. The rest current times the branch current through XFP and
* XFN is about fixed, so that branch (XPS2 less half the NMOS tail) must not move with
* temperature (see XNT). Both loops are set to carry about equal shares of the branch, so that
* neither replica stack alone sets the rest current.
XBP4 VCN IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 4 um against channel-length modulation, VCN leaves it at least 0.32 V at 1.62 V -40 C
XRN2 VCN VCN RN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt like XFN for 0.12 V more VSD at XBP4, a third of XFN's W for equal shares in XFN and XFP
XRN1 RN RN VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 3.5 output units wide at their L, sets about 1 uA a unit at rest at tt

* class-AB bias for the PMOS output, replica stack at 0.9 uA
* XRP2 and XFP sit in wells on their sources. Without the body effect the stack is 0.1 V to
* 0.2 V lower, and VCP keeps XBN3 saturated at 1.62 V -40 C (it fell to 24 mV at sf).
* XBN3 has its own low-density diode XBN5, so it saturates near 0.1 V and, at L 4 um, its
* current moves little with VCP, which follows the supply.
XRP1 RP RP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 3.5 output units wide at their L, sets about 1 uA a unit at rest at tt
XRP2 VCP VCP RP RP sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two thirds of XFP's W, body on its source like XFP
XBP5 VBR IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XBP4, about 0.9 uA into XBN5
XBN5 VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for XBN3 alone, same size as XBN3
XBN3 VCP VBR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 1 at 0.9 uA saturates near 0.1 V, L 4 um against channel-length modulation, 16 um2 for matching

* NMOS input pair, 3 uA tail
* The tail is three copies of the W 1 L 2 diode XBN0. One W 3 device sat in another width bin,
* and its ratio to XBN0 fell 14 % from -40 C to 125 C, which moved the branch through XFP and
* XFN by 50 % and the rest current with it.
XNT TN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of three XBN0 copies
XNT2 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of three XBN0 copies
XNT3 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of three XBN0 copies
* Each side is two fingers, interdigitated ABBA in the layout.
XN1A P2 Y TN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the area for half the random offset, W/L kept for the loop bandwidth
XN1B P2 Y TN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the area for half the random offset, W/L kept for the loop bandwidth
XN2A P1 FB TN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the area for half the random offset, W/L kept for the loop bandwidth
XN2B P1 FB TN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the area for half the random offset, W/L kept for the loop bandwidth

* tail steering below the NMOS pair's input range
* Once Y falls below VBN the NMOS pair starves, and XSW1 and XSW2 take its tail current from
* P1 and P2 in its place. The class-AB control then carries its mid-supply current, so the rest
* current holds. Without them it fell to 40 % with Y 0.4 V below VMID at ss_cold, and f0(8) with it.
XSW1 P1 VBN TN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, their split sets the offset with Y low
XSW2 P2 VBN TN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, their split sets the offset with Y low

* PMOS input pair, 3 uA tail
XPT TP IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1A N2 Y TP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.35 um, 2.8 um2 a finger as at L 0.7 um, so the offset stays
XP1B N2 Y TP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.35 um, 2.8 um2 a finger as at L 0.7 um, so the offset stays
XP2A N1 FB TP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.35 um, 2.8 um2 a finger as at L 0.7 um, so the offset stays
XP2B N1 FB TP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.35 um, 2.8 um2 a finger as at L 0.7 um, so the offset stays

* folded summing stage, top sources and cascodes
XPS1 P1 IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPS2 P2 IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC1 B1 VCASP P1 VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 1 um against the DIBL that moved P2 off P1, wide so XPS1 and XPS2 keep their VSD
XPC2 GP VCASP P2 VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folded summing stage, bottom mirror and cascodes
XNM1 N1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNM2 N2 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC1 B1 VCASN N1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC2 GN VCASN N2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floating class-AB control
XFP GN VCP GP GP sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on GP against the body effect, L 2 um because at L 1 um the supply moved the rest current through GP-GN, wide for a low VSG
XFN GP VCN GN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt for headroom at VCN, L 2 um as XFP

* output devices, four units a side, cascoded like the Z legs
* The units and their quarter copies are at L 2 um because the copy ratio sets kA and kB, and so Q.
* The NMOS copy at W 1 um L 1 um gave most of the Q spread over mismatch.
XOP1 OP GP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA a unit at rest, 8 um2 for the copy ratio
XOP2 OP GP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOP3 OP GP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOP4 OP GP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPC X VCASP OP VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four leg cascodes
XON1 ON GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA a unit at rest, 4 um2 for the copy ratio
XON2 ON GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON3 ON GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON4 ON GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONC X VCASN ON VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four leg cascodes

* copies at one quarter
XCP0 CPD GP VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one output unit
XCPC CP CPG CPD VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN0 CND GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one output unit
XCNC CN VCASN CND VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy cascode amplifier, PMOS half
* XOPC nears the edge of saturation at the top of the swing of X, so OP rises with X while CPD
* stays put. The amplifier holds CPD at OP, so the copy sees the drain voltage of the units.
* ON moves by only about 20 mV over the swing, and an amplifier on the NMOS half did not lower
* the distortion.
* CPS is tied to CPD outside, so that the loop can be broken for a loop-gain run.
XCPAT CPT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, an eighth of the W 1 L 2 VBN diode
XCPA1 CPM OP CPT VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate on OP, which lies in the follower loop, W/L 1 and body effect keep the pair below CPG
XCPA2 CPG CPS CPT VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCPL1 CPM CPM VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 4 um for load matching
XCPL2 CPG CPM VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCP CPG VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF, keeps the loop crossover near 2 MHz

* gate line compensation
* The capacitors return to VSS, not to X. Any capacitor current drawn from X passes through
* the output units and is copied into Z, which put a zero near 2.5 MHz into the response.
XCM1 MP VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 0.5 pF
XCM2 MN VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 0.5 pF

* compensation zero
* Each capacitor meets its gate line through a device in triode, 8 k to 12 k at tt, which puts
* a zero near the output pole and buys phase at crossover.
XRZP MP VSS GP VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 k at tt, 7 k at ff_hot, near 80 k at ss_cold where GP sits only 0.87 V up
XRZN MN VDDA GN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 k at tt, 12 k at ss_cold, gate on the ungated rail so MN follows GN in sleep

* sleep clamps
XSP0 IBN ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 VCASP ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2 VCP ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 GP ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN0 VBN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1 VCASN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN2 VCN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN5 VBR SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN3 GN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN4 B1 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends follower
