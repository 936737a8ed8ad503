nepconveyorfilter short wake from sleep with a 0.4 V input step
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=1u ncode=7 qcode=7 test_pin=0 clock_cycles=24
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 {vdd/2 + 0.4}

.control
save v(out) v(in) v(en) v(xdut.xcore.xa) v(xdut.xcore.bp) v(xdut.xcore.xb) v(xdut.hold)
+ @m.xdut.xcore.xbias.xmca1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmca2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xbias.xmcb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmcb2.msky130_fd_pr__nfet_01v8[id]
+ i(vdda) i(vddd)

* The clock stops at 3 us, after the hold release, because the logic does nothing more in
* normal use. At tt every figure read as with the clock running, in half the CPU.
tran 5n 14u

* find EN and the final window, the last 2 us of the run
* The harness ramps EN over 5 ns, so its mid-level crossing is 2.5 ns after t_en.
let en_half = 0.5*v(en)[length(v(en)) - 1]
meas tran en_mid when v(en)=$&en_half rise=1
let ten = en_mid - 2.5e-9
let tend = time[length(time) - 1]
let tfrom = tend - 2e-6

* find the final output, then the last time it is outside 1% of the 0.4 V step
meas tran vfinal avg v(out) from=$&tfrom to=$&tend
let outerr = abs(v(out) - vfinal) - 4e-3
meas tran tsettle when outerr=0 cross=last
let settle_us = (tsettle - ten)*1e6

* sum the bias branches of the conveyors
let iba = @m.xdut.xcore.xbias.xmca1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xmca2.msky130_fd_pr__nfet_01v8[id]
let ibb = @m.xdut.xcore.xbias.xmcb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xmcb2.msky130_fd_pr__nfet_01v8[id]
meas tran iba_final avg iba from=$&tfrom to=$&tend
meas tran ibb_final avg ibb from=$&tfrom to=$&tend
let erra = abs(iba/iba_final - 1)/0.05
let errb = abs(ibb/ibb_final - 1)/0.05
let biaserr = (erra + errb + abs(erra - errb))/2

* track each follower about its own offset over the final window
let diffa = v(xdut.xcore.xa) - v(out)
let diffb = v(xdut.xcore.xb) - v(xdut.xcore.bp)
meas tran offset_a avg diffa from=$&tfrom to=$&tend
meas tran offset_b avg diffb from=$&tfrom to=$&tend
let owna = abs(diffa - offset_a)/5e-3
let ownb = abs(diffb - offset_b)/5e-3
let ownerr = (owna + ownb + abs(owna - ownb))/2
let ownbad = (ownerr + biaserr + abs(ownerr - biaserr))/2 - 1

* find the last miss before the hold release, or after it where the release finds the IP not ready
* The state is read 10 ns ahead of the release, because the release itself kicks both followers.
meas tran trelease when v(xdut.hold)=0.9 fall=1
let tready = trelease - 10e-9
meas tran own_bad_at_release find ownbad at=$&tready
meas tran own_a_at_release find owna at=$&tready
meas tran own_b_at_release find ownb at=$&tready
meas tran bias_at_release find biaserr at=$&tready
let endown = ownbad[length(ownbad) - 1]
if endown gt 0
  echo "wake_short: still outside the start-up band about its own offsets at the end of the run"
  let tstart_own = tend
else
  if own_bad_at_release < 0
* Step back from the release to the last sample outside the band and interpolate.
    let k = length(time) - 1
    while time[k] gt tready
      let k = k - 1
    end
    while ownbad[k] lt 0
      let k = k - 1
    end
    let kn = k + 1
    let tstart_own = time[k] + (time[kn] - time[k])*ownbad[k]/(ownbad[k] - ownbad[kn])
  else
    meas tran tstart_own when ownbad=0 cross=last
  end
end
let start_own_us = (tstart_own - ten)*1e6
let release_us = (trelease - ten)*1e6
let offset_a_mv = 1000*offset_a
let offset_b_mv = 1000*offset_b
let offset_max_mv = (abs(offset_a_mv) + abs(offset_b_mv) + abs(abs(offset_a_mv) - abs(offset_b_mv)))/2
let own_a_mv = 5*own_a_at_release
let own_b_mv = 5*own_b_at_release
let bias_error_pct = 5*bias_at_release

* Settling is read only if OUT moves by less than a tenth of the 1 % band over the final window.
meas tran vout_max max v(out) from=$&tfrom to=$&tend
meas tran vout_min min v(out) from=$&tfrom to=$&tend
let final_span_mv = 1000*(vout_max - vout_min)

* compare OUT with IN over the final window
meas tran vin_final avg v(in) from=$&tfrom to=$&tend
let out_in_mv = 1000*(vfinal - vin_final)
let out_in_abs_mv = abs(out_in_mv)

* bias branches against twice the 1 uA reference, and the supplies, over the final window
let bias_a_pct = 100*(iba_final/2e-6 - 1)
let bias_b_pct = 100*(ibb_final/2e-6 - 1)
meas tran idda avg i(vdda) from=$&tfrom to=$&tend
meas tran iddd avg i(vddd) from=$&tfrom to=$&tend
let idd_ua = -idda*1e6
let iddd_ua = -iddd*1e6
echo "final_span_mv = $&final_span_mv"
if final_span_mv < 0.4
  echo "settle_us = $&settle_us"
else
  echo "wake_short: OUT still moves at the end of the run, so settling is not read"
end
echo "start_own_us = $&start_own_us"
echo "release_us = $&release_us"
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "own_a_mv = $&own_a_mv"
echo "own_b_mv = $&own_b_mv"
echo "bias_error_pct = $&bias_error_pct"
echo "out_in_mv = $&out_in_mv"
echo "out_in_abs_mv = $&out_in_abs_mv"
echo "bias_a_pct = $&bias_a_pct"
echo "bias_b_pct = $&bias_b_pct"
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
