* Conveyor B, loop and damping outputs

.subckt conveyor_b VDDA_SW VDDA VSS Y X FB ZOUT ZBP N2 N1 N0 NB2 NB1 NB0 Q2 Q1 Q0 QB2 QB1 QB0 TEST TESTB IBN ACT SLP

* follower with quarter copies
XF VDDA_SW VDDA VSS Y FB X CP CN GP GN VCASP VCASN VBN IBN ACT SLP follower

* n2 mirror, halves kept apart
XZ2 VDDA_SW VDDA VSS CP CN DN2 DN2 DP2 DP2 ZP2 ZN2 N2 N1 N0 NB2 NB1 NB0 IBN VBN ACT SLP zmirror

* NMOS quarter mirror on the PMOS half of n2
XRND0 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input side four units
XRND1 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRND2 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRND3 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNC0 ZP2 VCASN RND0 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNO RNDO ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ZOUT leg, one unit
XRNOC ZOUT VCASN RNDO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNQ RNDQ ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feed of the n3 mirror, one unit
XRNQC INN3 VCASN RNDQ VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS quarter mirror on the NMOS half of n2
XRPD0 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input side four units
XRPD1 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPD2 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPD3 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPC0 ZN2 VCASP RPD0 VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRPO RPDO ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ZOUT leg, one unit
XRPOC ZOUT VCASP RPDO VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPQ RPDQ ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feed of the n3 mirror, one unit
XRPQC INP3 VCASP RPDQ VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n3 mirror, both halves onto ZBP
XZ3 VDDA_SW VDDA VSS INP3 INN3 DN3 DN3 DP3 DP3 ZBP ZBP Q2 Q1 Q0 QB2 QB1 QB0 IBN VBN ACT SLP zmirror

* reversed test legs, two units a side with a series current limit
* The limiters sit above the cascodes while their replicas have sources on the rails,
* so the limit comes out well below the replica current.
XRNT0 RNDT ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNT1 RNDT ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNTC RNCT VCASN RNDT VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNTS RNST TEST RNCT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNTL ZBP NLIM RNST VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limit set by the NLIM replica
XRPT0 RPDT ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPT1 RPDT ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPTC RPCT VCASP RPDT VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPTS RPST TESTB RPCT VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPTL ZBP PLIM RPST VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limit set by the PLIM replica

* limit replicas, current n x 2 uA switched by the N code in test
XLPD PLIM PLIM VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPS PLIM TEST LND VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNUD0 LNSU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNUS LND VDDA_SW LNSU VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1D0 LNS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN1S LND N0 LNS1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2D0 LNS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2D1 LNS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2S LND N1 LNS2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4D0 LNS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4D1 LNS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4D2 LNS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4D3 LNS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4S LND N2 LNS4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLND NLIM NLIM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNS NLIM TESTB LPD VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPUD0 LPSU IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPUS LPD VSS LPSU VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1D0 LPS1 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1S LPD NB0 LPS1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2D0 LPS2 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2D1 LPS2 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2S LPD NB1 LPS2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP4D0 LPS4 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4D1 LPS4 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4D2 LPS4 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4D3 LPS4 IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4S LPD NB2 LPS4 VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* extra Miller capacitance on the follower of B
* With R1 above 1/gm of the input stage, the capacitor current copied into the Z outputs
* leads. This lead offsets the mirror and follower lags of the loop at f0(8).
XCMB1 GP X sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF
XCMB2 GN X sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF

* sleep clamps
XSP0 ZN2 ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 PLIM ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN0 ZP2 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1 NLIM SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load estimate
CwCP CP VSS 5f
CwCN CN VSS 5f
CwZP2 ZP2 VSS 10f
CwZN2 ZN2 VSS 10f
CwINP3 INP3 VSS 5f
CwINN3 INN3 VSS 5f
CwPLIM PLIM VSS 3f
CwNLIM NLIM VSS 3f
.ends conveyor_b
