nepconveyorfilter AC reference for the self-test, n = 8 in normal use
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.param ncode=7 qcode=7 test_pin=0
.include benches/include/core_static.spice
VIN INSRC 0 dc {vdd/2} ac 1

.control
set units=degrees
ac dec 200 10k 2Meg
let ph = cph(v(out)/v(in))
meas ac f0ac when ph=-90
let f0_ac_hz = f0ac
echo "f0_ac_hz = $&f0_ac_hz"
.endc
.end
