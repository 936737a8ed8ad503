* Binary Z mirror with buffered input diodes

.subckt zmirror VDD VDDA VSS INP INN DN SN DP SP ZP ZN C2 C1 C0 CB2 CB1 CB0 IBN VBN ACT SLP

* NMOS input diode, takes the PMOS copy current
* The cascode gates of the legs hang on INP, so every leg drain sits at the diode drain
* voltage at any current.
* The diode and leg cascodes are low-VT because they carry the body effect of DN. With standard
* VT, INP rose to 1.29 V at fs, 1.62 V, 125 C with 1.7 uA in the n3 mirror, and the PMOS feed of
* that mirror left saturation, so the damping fell at n = 6 to 8.
XNC0 INP INP DN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode-connected, biases the leg cascodes at the diode current
XNS0 DN VDD EN0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the leg switches
XND0 EN0 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 um2 unit for matching, W/L 1/3 for a lower VGS and diode drain at 125 C than W 1.5 L 8

* NMOS gate line buffer, 1 uA shift and 3 uA follower
* SN is tied to DN outside, so that the loop can be broken for a loop-gain run.
* The standard-VT PMOS shift and the low-VT NMOS follower hold the diode drain between 0.17 V
* and 0.52 V at every corner and code. A lone low-VT PMOS follower let it move from 0.03 V
* (ss_cold) to 0.7 V (ff, 125 C, 1.62 V), with the units in triode at one end and the leg
* cascodes at the other.
XNFB SH IBN VDD VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, only the small gate of XNG hangs on SH
XNF VSS SN SH SH sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own n-well on SH, standard VT so its VGS follows the NMOS units over process and temperature
XNG VDD SH GN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its width against that of XNF sets the diode drain
XNGB GN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 3 uA at the gate line voltage, W/L 1.25 against the W 1 L 2 VBN diode at 1 uA

* Leg switches sit below the cascodes, L 0.5 um to keep off-leg leakage out of the gain at 125 C.

* NMOS leg U
XNLUD0 ENU GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLUS DNU VDD ENU VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLUC ZN INP DNU VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS leg 1
XNL1D0 EN1 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL1S DN1 C0 EN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1C ZN INP DN1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS leg 2
XNL2D0 EN2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2D1 EN2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2S DN2 C1 EN2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2C ZN INP DN2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS leg 4
XNL4D0 EN4 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL4D1 EN4 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL4D2 EN4 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL4D3 EN4 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL4S DN4 C2 EN4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL4C ZN INP DN4 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS input diode, takes the NMOS copy current
* The diode and leg cascodes sit in wells on their own sources. With the wells on VDDA, INN fell
* to 0.11 V at sf, 1.62 V, -40 C with 1.4 uA in the n3 mirror, and the NMOS feed of that mirror
* left saturation.
XPC0 INN INN DP DP sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode-connected, biases the leg cascodes at the diode current
XPS0 DP VSS EP0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the leg switches
XPD0 EP0 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ standard VT, because the low-VT unit drops to a 0.14 V threshold at ff_hot and runs in triode

* PMOS half loop compensation
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3 $ 0.08 pF, for 63 deg at n = 1 at ff, 1.98 V, -40 C

* PMOS gate line buffer, 2 uA
XPFB GP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XPF sets DP, and with it the input node INN, one VGS above GP. At W 16 um and L 0.5 um INN
* sat at 0.10 V at sf, 1.62 V, -40 C once the followers' rest current held there, the quarter
* mirror feeding the n3 mirror in conveyor B ran out of VDS, and Q rose to 29 %.
XPF VDD SP GP VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ standard VT, so its VGS tracks the standard-VT units; W 5 um balances Q between sf cold and the hot low-RC corners

* PMOS leg U
XPLUD0 EPU GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPLUS DPU VSS EPU VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLUC ZP INN DPU DPU sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS leg 1
XPL1D0 EP1 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL1S DP1 CB0 EP1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1C ZP INN DP1 DP1 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS leg 2
XPL2D0 EP2 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL2D1 EP2 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL2S DP2 CB1 EP2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL2C ZP INN DP2 DP2 sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS leg 4
XPL4D0 EP4 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL4D1 EP4 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL4D2 EP4 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL4D3 EP4 GP VDD VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL4S DP4 CB2 EP4 VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL4C ZP INN DP4 DP4 sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* sleep clamps
XSP0 GP ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN0 GN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1 INP SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Pull DP low as well. Otherwise XPF conducts from the clamped GP into VDDA_SW in sleep.
XSN2 DP SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Pull INN low with DP, not to VDDA. With INN high the low-VT diode XPC0 stands off the whole
* supply at VGS = 0 and leaks 0.5 uA at ff_hot. The PMOS legs stay off through GP.
XSN3 INN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends zmirror
