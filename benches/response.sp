nepconveyorfilter response against code
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.param ncode=7 qcode=7 test_pin=0
* DC level of IN against VMID (a row sets in_offset=-0.4 or 0.4)
.param in_offset=0
.include benches/include/core_static.spice
VIN INSRC 0 dc {vdd/2+in_offset} ac 1

.control
set units=degrees
set wr_vecnames
set wr_singlescale
let f0 = vector(8)
let q = vector(8)
let worst = 0*vector(4)

* sweep the code
let code = 0
while code < 8
  alterparam ncode = $&code
  reset
  ac dec 100 100 20Meg
  let h = v(out)/v(in)
  let ph = cph(h)
  let mag = abs(h)
  meas ac fm90 when ph=-90
  meas ac hpk find mag at=fm90
  let f0[code] = fm90
  let q[code] = hpk/mag[0]
  let qerr = abs(q[code]/0.70711 - 1)*100
  if qerr > worst[1]
    let worst[1] = qerr
  end
  let n = code + 1
  let qn = q[code]

* keep the magnitude for the datasheet plot
  let gain_db = db(h)
  wrdata response_n$&n gain_db

  echo "f0_n$&n = $&fm90"
  echo "q_n$&n = $&qn"
  if code = 7
    let f10 = 10*fm90
    meas ac h10 find mag at=$&f10
    let worst[2] = -20*log10(h10/mag[0])
    let worst[3] = 20*log10(mag[0])
  end
  destroy all
  let code = code + 1
end

* ratio error, worst of n = 2 to 8
let k = 1
while k < 8
  let rerr = abs(f0[k]/((k+1)*f0[0]) - 1)*100
  if rerr > worst[0]
    let worst[0] = rerr
  end
  let k = k + 1
end
let ratio_error_pct = worst[0]
let q_error_pct = worst[1]
let atten_10f0_db = worst[2]
let dc_gain_db = worst[3]
echo "ratio_error_pct = $&ratio_error_pct"
echo "q_error_pct = $&q_error_pct"
echo "atten_10f0_db = $&atten_10f0_db"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
