* Conveyor B, loop and damping outputs

.subckt conveyor_b VDDA_SW VDDA VSS Y X FB ZOUT ZBP N2 N1 N0 NB2 NB1 NB0 Q2 Q1 Q0 QB2 QB1 QB0 TEST IBN ACT SLP VMID
+ DN2 SN2 DP2 SP2 DN3 SN3 DP3 SP3 CPD CPS RNDO RNSO RPDO RPSO

* follower with quarter copies
XF VDDA_SW VDDA VSS Y FB X CP CN GP GN VCASP VCASN VBN IBN ACT SLP CPD CPS follower

* gate line compensation of follower B
* R1 is twice R2, so follower B has twice the loop gain of follower A and needs these on top of
* the follower's own 0.5 pF. Each returns to VSS through a device in triode, whose zero above
* the crossover buys phase where the transistors are fast and cold. Its resistance falls at
* -40 C, so the zero follows the crossover up.
XCGP GP CGPZ sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ 2 pF
XRGP CGPZ VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7.8 k at tt, 4.8 k at ff, 1.98 V, -40 C
XCGN GN CGNZ sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ 2 pF
XRGN CGNZ VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7.8 k at tt, 4.8 k at ff, 1.98 V, -40 C

* n2 mirror, halves kept apart
* Each regulation loop is closed outside the cell (DN2 to SN2, DP2 to SP2), so that a loop-gain
* run can open it in place.
XZ2 VDDA_SW VDDA VSS CP CN DN2 SN2 DP2 SP2 ZP2 ZN2 N2 N1 N0 NB2 NB1 NB0 IBN VBN ACT SLP zmirror

* n2 mirror loop compensation, as for n1
XCDN2 DN2 VSS sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ 0.22 pF, the saturated units raise the loop gain

* NMOS quarter mirror on the PMOS half of n2
* Its input current follows n, so the VT mismatch of its units moves the gain with n and
* enters f0(n)/f0(1). The units are 32 um2 (NMOS) and 64 um2 (PMOS) to keep that small.
XRND0 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input side four units, L 4 um for matching
XRND1 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRND2 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRND3 RND0 ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNC0 ZP2 VCASN RND0 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNO RNDO ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ZOUT leg, one unit
XRNOC ZOUT RNOG RNDO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ZOUT leg cascode amplifier, NMOS half
* It holds RNDO at the input units' drain RND0, so the copy ratio stays put while ZOUT swings.
* Pair and load are 8 um2 to 9 um2, so that their offset moves the copy less than the cascodes did.
* RNSO and RPSO are tied to RNDO and RPDO outside, so that each loop can be broken for a
* loop-gain run.
XRNAT RNOT IBN VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a quarter of the W 1 L 2 IBN copies
XRNA1 RNOM RND0 RNOT VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard VT with body effect, so the pair sits above the cascode gate
XRNA2 RNOG RNSO RNOT VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNL1 RNOM RNOM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNL2 RNOG RNOM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNO RNOG VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.39 pF, keeps the crossover under the RNDO pole, which falls with n and sits lowest at n = 1 with Y_B high
XRNQ RNDQ ZP2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feed of the n3 mirror, one unit
XRNQC INN3 VCASN RNDQ VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS quarter mirror on the NMOS half of n2
XRPD0 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input side four units, L 4 um for matching
XRPD1 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPD2 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPD3 RPD0 ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPC0 ZN2 VCASP RPD0 VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRPO RPDO ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ZOUT leg, one unit
XRPOC ZOUT RPOG RPDO VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low VDSAT, so ZOUT reaches VMID + 0.5 V at 1.62 V

* ZOUT leg cascode amplifier, PMOS half
XRPAT RPOT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, a quarter of the W 1 L 2 VBN diode
XRPA1 RPOM RPD0 RPOT VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ body effect and W/L 1 keep the pair below the cascode gate
XRPA2 RPOG RPSO RPOT VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRPL1 RPOM RPOM VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPL2 RPOG RPOM VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPO RPOG VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.39 pF, as XCNO, with the RPDO pole lowest at n = 1 with Y_B low
XRPQ RPDQ ZN2 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feed of the n3 mirror, one unit
XRPQC INP3 VCASP RPDQ VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n3 mirror, both halves onto ZBP
XZ3 VDDA_SW VDDA VSS INP3 INN3 DN3 SN3 DP3 SP3 ZBP ZBP Q2 Q1 Q0 QB2 QB1 QB0 IBN VBN ACT SLP zmirror

* n3 mirror loop compensation
* Its input runs from 0.25 uA (n = 1) to 2 uA, so both halves need a capacitor on the diode
* drain. The NMOS half at n = 8 with n3 = 1 and ff_hot has the least margin.
XCDN3 DN3 VSS sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4 $ 0.36 pF, n = 8 with n3 = 1 at ff_hot sets it
XCDP3 DP3 VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 0.13 pF, with 0.08 pF inside the mirror

* test transconductor, BP against VMID, on only in test
* The weak-inversion pair sources current into BP above VMID at about 1.7 times the n3 = 1
* damping (about twice the damping left at f0 after the loop lags). Its tail scales with n,
* so the tanh limit sets the amplitude near 0.15 to 0.25 V whatever the code.
XTN1 TD1 Y TS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8 keeps the pair in weak inversion at 0.7 uA a side
XTN2 ZBP VMID TS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP1 TD1 TD1 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 2 um for mirror accuracy
XTP2 ZBP TD1 VDDA_SW VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, one unit of 1/9 of VBN per leg of the N code
XTS TS TEST TL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ test switch
XTUS TL VDDA_SW TUS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the code switches
XTUD0 TUS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/18 against the W 1 L 2 VBN diode, 0.11 uA, at a quarter of the gate area so VBN starts quickly
XT1S TL N0 T1S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1D0 T1S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2S TL N1 T2S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2D0 T2S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2D1 T2S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4S TL N2 T4S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4D0 T4S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4D1 T4S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4D2 T4S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4D3 T4S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9 ad=0.145 as=0.145 pd=1.58 ps=1.58



* sleep clamps
XSP0 ZN2 ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 TD1 ACT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2 TD1 TEST VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ also off in normal use
XSN0 ZP2 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends conveyor_b
