nepconveyorfilter short active supply current
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=1u ncode=7 qcode=7 test_pin=0
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 {vdd/2}

.control
save i(vdda) i(vddd)
tran 10n 4.5u

* average over 8 clock periods from 2.5 us after EN
meas tran iavg avg i(vdda) from=3.5u to=4.5u
meas tran idavg avg i(vddd) from=3.5u to=4.5u
let idd_ua = -iavg*1e6
let iddd_ua = -idavg*1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
