nepconveyorfilter whole IP with its logic, woken from sleep, tone at f0/10
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.include circuits/control_logic.spice
.include circuits/nepconveyorfilter.spice
.param t_en=2u ncode=7 qcode=7 test_pin=0 ftone=20k
.include benches/include/harness.spice
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
VIN INSRC 0 SIN({vdd/2} 0.5 {ftone})

.control
save v(out) v(in) v(vdda) v(xdut.xcore.vdda_sw) v(xdut.hold) v(xdut.xcore.bp)
+ v(xdut.xcore.adn) v(xdut.xcore.adp) v(xdut.xcore.bdn3) v(xdut.xcore.bdp3)
+ v(xdut.xcore.bndo) v(xdut.xcore.bpdo)
tran 10n 65u 15u

* header drop at the class-AB peaks
let drop = v(vdda) - v(xdut.xcore.vdda_sw)
let header_drop_mv = 1000*vecmax(drop)
echo "header_drop_mv = $&header_drop_mv"

* least voltage across the Z-leg cascodes at the class-AB peaks
* Every leg unit sits at its mirror's diode drain, so what is left for the cascode is the
* output node less that drain: n1 and n3 legs into BP, the quarter-mirror legs into OUT.
let head_n1_nmos = 1000*vecmin(v(xdut.xcore.bp) - v(xdut.xcore.adn))
let head_n1_pmos = 1000*vecmin(v(xdut.xcore.adp) - v(xdut.xcore.bp))
let head_n3_nmos = 1000*vecmin(v(xdut.xcore.bp) - v(xdut.xcore.bdn3))
let head_n3_pmos = 1000*vecmin(v(xdut.xcore.bdp3) - v(xdut.xcore.bp))
let head_out_nmos = 1000*vecmin(v(out) - v(xdut.xcore.bndo))
let head_out_pmos = 1000*vecmin(v(xdut.xcore.bpdo) - v(out))
let zleg_headroom_mv = min(min(min(head_n1_nmos, head_n1_pmos), min(head_n3_nmos, head_n3_pmos)), min(head_out_nmos, head_out_pmos))
echo "head_n1_nmos_mv = $&head_n1_nmos"
echo "head_n1_pmos_mv = $&head_n1_pmos"
echo "head_n3_nmos_mv = $&head_n3_nmos"
echo "head_n3_pmos_mv = $&head_n3_pmos"
echo "head_out_nmos_mv = $&head_out_nmos"
echo "head_out_pmos_mv = $&head_out_pmos"
echo "zleg_headroom_mv = $&zleg_headroom_mv"

* fundamental of OUT and IN over one whole period, from about 12 us after the hold release
linearize v(out) v(in)
let w = 2*pi*20e3
let vo = v(out) - mean(v(out))
let vi = v(in) - mean(v(in))
let out_re = mean(vo*cos(w*time))
let out_im = mean(vo*sin(w*time))
let in_re = mean(vi*cos(w*time))
let in_im = mean(vi*sin(w*time))
let aout = 2*sqrt(out_re^2 + out_im^2)
let ain = 2*sqrt(in_re^2 + in_im^2)
let passband_gain_db = 20*log10(aout/ain)
let passband_phase_deg = (180/pi)*cph((out_im + j(out_re))/(in_im + j(in_re)))
let out_amplitude_v = aout
echo "passband_gain_db = $&passband_gain_db"
echo "passband_phase_deg = $&passband_phase_deg"
echo "out_amplitude_v = $&out_amplitude_v"
.endc
.end
