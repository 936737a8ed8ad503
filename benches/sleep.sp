nepconveyorfilter power-down supply current
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=1 ncode=7 qcode=7 test_pin=0 clock_cycles=16
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 {vdd/2 + 0.4}

.control
save i(vdda) v(out) v(xdut.xcore.vdda_sw)

* The clock stops at 2 us, once reset is released, because the sleeping IP draws nothing from
* VDDA through the logic. The leakage still falls slowly at tt, so the window stays at 10 us to 20 us.
tran 20n 20u

* average once reset and the held nodes have settled
meas tran iavg avg i(vdda) from=10u to=20u
meas tran vsw avg v(xdut.xcore.vdda_sw) from=10u to=20u
let idd_ua = -iavg*1e6
let vdda_sw_v = vsw
echo "idd_ua = $&idd_ua"
echo "vdda_sw_v = $&vdda_sw_v"
.endc
.end
