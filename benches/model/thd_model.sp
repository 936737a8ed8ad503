Model filter distortion, 1 Vpp
.include benches/include/sources.spice
.include model/conveyors.spice
.include circuits/filter_core.spice
.param ncode=7 qcode=7 test_pin=0 ftone=20k
.include benches/include/core_static.spice
VIN INSRC 0 SIN({vdd/2} 0.5 {ftone})

.control
save v(out)
tran 25n 150u 50u
wrdata thd_out.txt v(out)
.endc
.end
