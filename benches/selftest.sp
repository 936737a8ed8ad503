nepconveyorfilter self-test oscillation against the AC f0
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=2u ncode=7 qcode=7 test_pin=1 test_in_offset=0.1
.include benches/include/harness.spice
VIN INSRC 0 {vdd/2 + test_in_offset}

* second core in normal use, static controls, for the AC reference
Xrefac IBIASAC REFAC 0 bench_reference
VREFAC REFAC 0 {vdd}
VACPWR ACPWR 0 {vddd}
VACLO ACLO 0 0
VINAC INAC 0 dc {vdd/2} ac 1
Xac VDDA 0 VDDD INAC OUTAC VMID IBIASAC ACPWR ACLO VDDD VDDD VDDD VDDD VDDD VDDD ACLO ACLO CMPAC filter_core
CLOADAC OUTAC 0 1p

.control
set units=degrees
let keep = 0*vector(2)

* self-test run first, because d_cosim does not survive an analysis before it
save v(xdut.xcore.bp) v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.hold) v(outac) v(inac)
tran 10n 100u
let last = length(time) - 1
let done_v = v(done)[last]
if done_v < 0.9
  echo "selftest_error: DONE never rose"
  quit 1
end

* read the code
let code = 0
let weight = 2048
foreach bit code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
  let b = v($bit)[last]
  let code = code + weight*(b gt 0.9)
  let weight = weight/2
end
let keep[1] = code
let f_osc_hz = 64e6/code

* BP amplitude in each period after the hold release
meas tran trel when v(xdut.hold)=0.9 fall=1
let period = 1/f_osc_hz
let k = 0
while k < 12
  let t1 = trel + k*period
  let t2 = t1 + period
  meas tran bpmax max v(xdut.xcore.bp) from=$&t1 to=$&t2
  meas tran bpmin min v(xdut.xcore.bp) from=$&t1 to=$&t2
  let kk = k + 1
  let pk = 1000*(bpmax - bpmin)/2
  echo "bp_peak_mv_$&kk = $&pk"
  let k = k + 1
end
let keep[0] = f_osc_hz
destroy all

* AC f0 in normal use, n = 8
ac dec 200 10k 2Meg
let ph = cph(v(outac)/v(inac))
meas ac f0ac when ph=-90
let f0_ac_hz = f0ac
let f_osc_hz = keep[0]
let code = keep[1]
let freq_error_pct = abs(f_osc_hz/f0_ac_hz - 1)*100
echo "code = $&code"
echo "f_osc_hz = $&f_osc_hz"
echo "f0_ac_hz = $&f0_ac_hz"
echo "freq_error_pct = $&freq_error_pct"
.endc
.end
