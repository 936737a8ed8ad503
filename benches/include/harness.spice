* whole IP with its logic, bench side
* The deck sets t_en, ncode, qcode and test_pin, defines the model control_vvp of the compiled
* logic, drives node INSRC and loads its own analysis.

* supplies and mid-supply
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VMIDS VMIDSRC 0 {vdd/2}
RMID VMIDSRC VMID 100

* reference on a supply that EN switches
VREFSUP REFSUP 0 PWL(0 0 {t_en} 0 {t_en+50n} {vdd})
Xref IBIAS REFSUP 0 bench_reference

* clock, reset and control pins
Xclk CLK VDDD 0 bench_clock
VRST RST_N 0 PWL(0 0 200n 0 205n {vddd})
VEN EN 0 PWL(0 0 {t_en} 0 {t_en+5n} {vddd})
VTEST TEST 0 {vddd*test_pin}
VN2 N2 0 {vddd*floor(ncode/4)}
VN1 N1 0 {vddd*(floor(ncode/2)-2*floor(ncode/4))}
VN0 N0 0 {vddd*(ncode-2*floor(ncode/2))}
VQ2 Q2 0 {vddd*floor(qcode/4)}
VQ1 Q1 0 {vddd*(floor(qcode/2)-2*floor(qcode/4))}
VQ0 Q0 0 {vddd*(qcode-2*floor(qcode/2))}

* input through the driver's source resistance
RIN INSRC IN 50

* IP and the ADC's sampling capacitance
Xdut VDDA 0 VDDD IN OUT VMID IBIAS CLK RST_N EN TEST N2 N1 N0 Q2 Q1 Q0
+ CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE nepconveyorfilter
CLOAD OUT 0 1p
