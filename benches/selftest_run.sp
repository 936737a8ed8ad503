nepconveyorfilter self-test run with its logic
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=2u ncode=7 qcode=7 test_pin=1 test_in_offset=0.1
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 {vdd/2 + test_in_offset}

.control
save v(xdut.xcore.bp) v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.hold)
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
echo "code = $&code"
echo "f_osc_hz = $&f_osc_hz"
.endc
.end
