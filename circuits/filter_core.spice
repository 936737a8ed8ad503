* nepconveyorfilter analog core
.subckt filter_core VDDA VSS VDDD IN OUT VMID IBIAS PWR_EN HOLD NL2 NL1 NL0 QL2 QL1 QL0 TEST_MODE CMP_EN CMP

* power gating, hold and sleep signals, EN and HOLD shifted onto the ungated supply
XlsEN VDDD VDDA VSS PWR_EN ENH ENHB level_shifter
XlsHOLD VDDD VDDA VSS HOLD HOLDH HOLDHB level_shifter
Xpower VDDA VDDA_SW VSS ENH ENHB HOLDH HOLDHB OUT BP VMID ACT SLP powerdown

* decoupling of the gated supply
XCdec1 VDDA_SW VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 ; 2 pF each, 10 pF in all, holds VDDA_SW during class-AB peaks
XCdec2 VDDA_SW VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4
XCdec3 VDDA_SW VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4
XCdec4 VDDA_SW VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4
XCdec5 VDDA_SW VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

* bias
Xbias VDDA_SW VDDA VSS IBIAS SLP IBA IBB IBC bias

* control bits into the gated analog domain
XlsN2 VDDD VDDA_SW VSS NL2 N2 NB2 level_shifter
XlsN1 VDDD VDDA_SW VSS NL1 N1 NB1 level_shifter
XlsN0 VDDD VDDA_SW VSS NL0 N0 NB0 level_shifter
XlsQ2 VDDD VDDA_SW VSS QL2 Q2 QB2 level_shifter
XlsQ1 VDDD VDDA_SW VSS QL1 Q1 QB1 level_shifter
XlsQ0 VDDD VDDA_SW VSS QL0 Q0 QB0 level_shifter
XlsT  VDDD VDDA_SW VSS TEST_MODE TEST TESTB level_shifter
XlsC  VDDD VDDA_SW VSS CMP_EN CEN CENB level_shifter

* conveyor A: Y = OUT, X through R2 to IN, Z_A- into BP
Xconva VDDA_SW VDDA VSS OUT XA XA BP N2 N1 N0 NB2 NB1 NB0 IBA ACT SLP ADN ADN ADP ADP ACPD ACPD conveyor_a
XR2a IN R2M VSS sky130_fd_pr__res_high_po W=1.41 L=59.8 ; two 14.05 k segments, R2 = 28.1 k
XR2b R2M XA VSS sky130_fd_pr__res_high_po W=1.41 L=59.8

* lead branch at X of conveyor A
* Conveyor A copies the current of this branch into BP with that of R2, so it leads in the
* filter loop and offsets the mirror and follower lags, while it stays out of the path from IN
* to OUT. At X of conveyor B it put a zero into the response. Both parts are passives and f0
* scales as 1/(R C), so the lead at f0 is the same at every corner. The series resistor keeps
* follower A's load resistive above about 0.6 MHz.
XRL XA XL VSS sky130_fd_pr__res_high_po W=0.35 L=53 ; about 53 k
XCL XL VSS sky130_fd_pr__cap_mim_m3_1 W=48.85 L=48.85 ; 4.8 pF

* conveyor B: Y = BP, X through R1 to VMID, Z_B+ into OUT, damping into BP
Xconvb VDDA_SW VDDA VSS BP XB XB OUT BP N2 N1 N0 NB2 NB1 NB0 Q2 Q1 Q0 QB2 QB1 QB0 TEST IBB ACT SLP VMID
+ BDN2 BDN2 BDP2 BDP2 BDN3 BDN3 BDP3 BDP3 BCPD BCPD BNDO BNDO BPDO BPDO conveyor_b
XR1a VMID R1M1 VSS sky130_fd_pr__res_high_po W=1.41 L=59.8 ; four 14.05 k segments, R1 = 56.2 k
XR1b R1M1 R1M2 VSS sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1c R1M2 R1M3 VSS sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1d R1M3 XB VSS sky130_fd_pr__res_high_po W=1.41 L=59.8

* integrating capacitors, 1 pF units, bottom plates to VSS
XC1_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 ; C1 = 9 pF, the ADC's 1 pF makes 10 pF
XC1_2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_3 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_4 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_5 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_6 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_7 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_8 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC1_9 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC2_1 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 ; C2 = 40 pF as ten 4 pF units
XC2_2 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_3 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_4 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_5 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_6 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_7 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_8 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_9 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XC2_10 BP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6

* self-test comparator, BP against VMID
Xcmp VDDA_SW VDDA VSS VDDD BP VMID CEN CENB CMP IBC comparator

* wire load estimates
Cw_out OUT VSS 30f
Cw_bp BP VSS 30f
Cw_xa XA VSS 10f
Cw_xb XB VSS 10f
.ends filter_core
