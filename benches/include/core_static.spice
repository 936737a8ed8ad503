* analog core with static control levels, bench side
* The deck sets ncode, qcode and test_pin, drives node INSRC and loads its own analysis.

* supplies and mid-supply
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VMIDS VMIDSRC 0 {vdd/2}
RMID VMIDSRC VMID 100

* reference, awake
VREFSUP REFSUP 0 {vdd}
Xref IBIAS REFSUP 0 bench_reference

* logic levels as the sequencer leaves them after wake
VPWR PWR_EN 0 {vddd}
VHOLD HOLD 0 0
VTEST TEST_MODE 0 {vddd*test_pin}
VCEN CMP_EN 0 {vddd*test_pin}
VN2 NL2 0 {vddd*floor(ncode/4)}
VN1 NL1 0 {vddd*(floor(ncode/2)-2*floor(ncode/4))}
VN0 NL0 0 {vddd*(ncode-2*floor(ncode/2))}
VQ2 QL2 0 {vddd*floor(qcode/4)}
VQ1 QL1 0 {vddd*(floor(qcode/2)-2*floor(qcode/4))}
VQ0 QL0 0 {vddd*(qcode-2*floor(qcode/2))}

* input through the driver's source resistance
RIN INSRC IN 50

* core and the ADC's sampling capacitance
Xcore VDDA 0 VDDD IN OUT VMID IBIAS PWR_EN HOLD NL2 NL1 NL0 QL2 QL1 QL0 TEST_MODE CMP_EN CMP filter_core
CLOAD OUT 0 1p
