nepconveyorfilter output noise and dynamic range
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.param ncode=0 qcode=7 test_pin=0
.include benches/include/core_static.spice
VIN INSRC 0 dc {vdd/2} ac 1

* KLU breaks .noise in ngspice, so this deck keeps the sparse solver.
.options sparse

.control
set units=degrees

* 1 Vpp sine at the output, in V rms
let signal_rms = 0.5/sqrt(2)
let result = vector(4)

foreach code 0 7
  alterparam ncode = $code
  reset
  let n = $code + 1

* find f0 at -90 degrees
  ac dec 50 100 5Meg
  let h = v(out)/v(in)
  let ph = cph(h)
  meas ac fm90 when ph=-90
  let result[0] = fm90
  destroy all
  let f0 = result[0]
  let f10 = 10*result[0]

* integrate the output noise from 10 Hz to f0
  noise v(out) VIN dec 50 10 $&f0
  let result[1] = onoise_total
  destroy all

* integrate to 10 f0 and keep the share of R1 and R2
* Both are res_high_po, whose noise depends on the kit's model, so the share is printed
* to show that the resistors are noisy in this simulator.
  noise v(out) VIN dec 50 10 $&f10 1
  let result[2] = onoise_total
  let r2 = onoise_total_r.xcore.xr2a.rbody^2 + onoise_total_r.xcore.xr2a.rhead^2
  let r2 = r2 + onoise_total_r.xcore.xr2b.rbody^2 + onoise_total_r.xcore.xr2b.rhead^2
  let r1 = onoise_total_r.xcore.xr1a.rbody^2 + onoise_total_r.xcore.xr1a.rhead^2
  let r1 = r1 + onoise_total_r.xcore.xr1b.rbody^2 + onoise_total_r.xcore.xr1b.rhead^2
  let r1 = r1 + onoise_total_r.xcore.xr1c.rbody^2 + onoise_total_r.xcore.xr1c.rhead^2
  let r1 = r1 + onoise_total_r.xcore.xr1d.rbody^2 + onoise_total_r.xcore.xr1d.rhead^2
  let result[3] = r1 + r2
  destroy all

* print the figures of this code
  let noise_f0_uv = 1e6*result[1]
  let noise_10f0_uv = 1e6*result[2]
  let resistor_share_pct = 100*result[3]/result[2]^2
  let dr_f0_db = 20*log10(signal_rms/result[1])
  let dr_10f0_db = 20*log10(signal_rms/result[2])
  echo "f0_n$&n = $&f0"
  echo "noise_uv_f0_n$&n = $&noise_f0_uv"
  echo "noise_uv_10f0_n$&n = $&noise_10f0_uv"
  echo "resistor_share_pct_n$&n = $&resistor_share_pct"
  echo "dr_db_f0_n$&n = $&dr_f0_db"
  echo "dr_db_10f0_n$&n = $&dr_10f0_db"
end
.endc
.end
