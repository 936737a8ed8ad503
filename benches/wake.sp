nepconveyorfilter wake from sleep with a 0.4 V input step
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=2u ncode=7 qcode=7 test_pin=0
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 {vdd/2 + 0.4}

.control
save v(out) v(in) v(en) v(xdut.xcore.xa) v(xdut.xcore.bp) v(xdut.xcore.xb) v(xdut.hold)
+ @m.xdut.xcore.xbias.xmca1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmca2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xbias.xmcb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmcb2.msky130_fd_pr__nfet_01v8[id]
tran 5n 16u

* keep OUT, IN, EN and HOLD for the datasheet plot
set wr_vecnames
set wr_singlescale
wrdata wake.dat v(out) v(in) v(en) v(xdut.hold)

* final output, then the last time it is outside 1% of the 0.4 V step
meas tran vfinal avg v(out) from=14u to=16u
let outerr = abs(v(out) - vfinal) - 4e-3
meas tran tsettle when outerr=0 cross=last
let settle_us = (tsettle - 2e-6)*1e6

* bias branches of the conveyors (the comparator's branch is off outside self-test)
let iba = @m.xdut.xcore.xbias.xmca1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xmca2.msky130_fd_pr__nfet_01v8[id]
let ibb = @m.xdut.xcore.xbias.xmcb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xmcb2.msky130_fd_pr__nfet_01v8[id]
meas tran iba_final avg iba from=14u to=16u
meas tran ibb_final avg ibb from=14u to=16u
let erra = abs(iba/iba_final - 1)/0.05
let errb = abs(ibb/ibb_final - 1)/0.05
let biaserr = (erra + errb + abs(erra - errb))/2

* follower tracking error, each X against its own Y
let tracka = abs(v(xdut.xcore.xa) - v(out))/5e-3
let trackb = abs(v(xdut.xcore.xb) - v(xdut.xcore.bp))/5e-3
let trackerr = (tracka + trackb + abs(tracka - trackb))/2
let startbad = (trackerr + biaserr + abs(trackerr - biaserr))/2 - 1

* last miss before the hold release, or after it where the release finds the IP not ready
* The state is read 10 ns ahead of the release, because the release itself kicks both followers.
meas tran trelease when v(xdut.hold)=0.9 fall=1
let tready = trelease - 10e-9
meas tran bad_at_release find startbad at=$&tready
meas tran track_a_at_release find tracka at=$&tready
meas tran track_b_at_release find trackb at=$&tready
meas tran bias_at_release find biaserr at=$&tready
* A branch still outside its band when the run ends has not started, so the whole run is read.
let endbad = startbad[length(startbad) - 1]
if endbad gt 0
  echo "wake: still outside the start-up band at the end of the run"
  let tstart = time[length(time) - 1]
else
  if bad_at_release < 0
* Step back from the release to the last sample outside the band and interpolate, so that a
* crossing within one step of the release is found by the same samples that find read.
    let k = length(time) - 1
    while time[k] gt tready
      let k = k - 1
    end
    while startbad[k] lt 0
      let k = k - 1
    end
    let kn = k + 1
    let tstart = time[k] + (time[kn] - time[k])*startbad[k]/(startbad[k] - startbad[kn])
  else
    meas tran tstart when startbad=0 cross=last
  end
end

* repeat the test with each follower read against its own settled offset over the final window
let diffa = v(xdut.xcore.xa) - v(out)
let diffb = v(xdut.xcore.xb) - v(xdut.xcore.bp)
meas tran offset_a avg diffa from=14u to=16u
meas tran offset_b avg diffb from=14u to=16u
let owna = abs(diffa - offset_a)/5e-3
let ownb = abs(diffb - offset_b)/5e-3
let ownerr = (owna + ownb + abs(owna - ownb))/2
let ownbad = (ownerr + biaserr + abs(ownerr - biaserr))/2 - 1
meas tran own_bad_at_release find ownbad at=$&tready
let endown = ownbad[length(ownbad) - 1]
if endown gt 0
  echo "wake: still outside the start-up band about its own offsets at the end of the run"
  let tstart_own = time[length(time) - 1]
else
  if own_bad_at_release < 0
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
let start_own_us = (tstart_own - 2e-6)*1e6
let offset_a_mv = 1000*offset_a
let offset_b_mv = 1000*offset_b

let track_a_mv = 5*track_a_at_release
let track_b_mv = 5*track_b_at_release
let bias_error_pct = 5*bias_at_release
let start_us = (tstart - 2e-6)*1e6
let release_us = (trelease - 2e-6)*1e6
meas tran vout_final avg v(out) from=14u to=16u
meas tran vin_final avg v(in) from=14u to=16u
let out_in_offset_mv = 1000*(vout_final - vin_final)
* Settling and offset are read only if OUT moves by less than a tenth of the 1 % band
* over the final window, which a run too short for a low n does not reach.
meas tran vout_max max v(out) from=14u to=16u
meas tran vout_min min v(out) from=14u to=16u
let final_span_mv = 1000*(vout_max - vout_min)
echo "final_span_mv = $&final_span_mv"
if final_span_mv < 0.4
  echo "settle_us = $&settle_us"
  echo "out_in_offset_mv = $&out_in_offset_mv"
else
  echo "wake: OUT still moves at the end of the run, so settling and offset are not read"
end
echo "start_us = $&start_us"
echo "start_own_us = $&start_own_us"
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "release_us = $&release_us"
echo "track_a_mv = $&track_a_mv"
echo "track_b_mv = $&track_b_mv"
echo "bias_error_pct = $&bias_error_pct"
.endc
.end
