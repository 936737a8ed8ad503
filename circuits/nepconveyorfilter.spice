* nepconveyorfilter top
.subckt nepconveyorfilter VDDA VSS VDDD IN OUT VMID IBIAS CLK RST_N EN TEST N2 N1 N0 Q2 Q1 Q0
+ CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* wake sequencer, code paths and self-test counter
Xlogic VDDD VSS CLK RST_N EN TEST N2 N1 N0 Q2 Q1 Q0 CMP PWR_EN HOLD NL2 NL1 NL0 QL2 QL1 QL0
+ TEST_MODE CMP_EN CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE
+ control_logic

* analog core
Xcore VDDA VSS VDDD IN OUT VMID IBIAS PWR_EN HOLD NL2 NL1 NL0 QL2 QL1 QL0 TEST_MODE CMP_EN CMP filter_core
.ends nepconveyorfilter
