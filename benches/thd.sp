nepconveyorfilter distortion, 1 Vpp at f0/10
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=2u ncode=7 qcode=7 test_pin=0 ftone=20k clock_cycles=40
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 SIN({vdd/2} 0.5 {ftone})

.control
save v(out)

* The clock stops at 5 us, once the hold is released, because the logic does nothing more in
* normal use. The record starts at 20 us, 16 us after the release, where the wake transient
* has decayed below -100 dBc of the tone.
tran 10n 120u 20u

* two whole periods of OUT for the spectrum
linearize v(out)
wrdata thd_out.txt v(out)
.endc
.end
