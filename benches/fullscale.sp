nepconveyorfilter full-scale tone at the corner's own f0, n = 8
.include benches/include/sources.spice
.include circuits/conveyor_a.spice
.include circuits/filter_core.spice
.param ncode=7 qcode=7 test_pin=0 tone_amp=0.5
.include benches/include/core_static.spice
VIN INSRC 0 dc {vdd/2} ac 1 SIN({vdd/2} {tone_amp} 200k)

* saturation voltage of each leg cascode
* Each replica copies the gate, source and drain of one leg cascode at every instant, so its
* VDSAT is that of the cascode at the same current density, peaks included. The leg cascodes
* sit on their mirror's diode drain (ADN, ADP, BDN3, BDP3) and the ZOUT cascodes on RNDO and RPDO.
EAG1 RAG1 0 xcore.xconva.cp 0 1
EAS1 RAS1 0 xcore.adn 0 1
EAD1 RAD1 0 xcore.bp 0 1
XRA1 RAD1 RAG1 RAS1 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
EAG2 RAG2 0 xcore.xconva.cn 0 1
EAS2 RAS2 0 xcore.adp 0 1
EAD2 RAD2 0 xcore.bp 0 1
EAB2 RAB2 0 VDDA 0 1
XRA2 RAD2 RAG2 RAS2 RAB2 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
EBG1 RBG1 0 xcore.xconvb.inp3 0 1
EBS1 RBS1 0 xcore.bdn3 0 1
EBD1 RBD1 0 xcore.bp 0 1
XRB1 RBD1 RBG1 RBS1 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
EBG2 RBG2 0 xcore.xconvb.inn3 0 1
EBS2 RBS2 0 xcore.bdp3 0 1
EBD2 RBD2 0 xcore.bp 0 1
EBB2 RBB2 0 VDDA 0 1
XRB2 RBD2 RBG2 RBS2 RBB2 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
EOG1 ROG1 0 xcore.xconvb.rnog 0 1
EOS1 ROS1 0 xcore.bndo 0 1
EOD1 ROD1 0 OUT 0 1
XRO1 ROD1 ROG1 ROS1 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
EOG2 ROG2 0 xcore.xconvb.rpog 0 1
EOS2 ROS2 0 xcore.bpdo 0 1
EOD2 ROD2 0 OUT 0 1
EOB2 ROB2 0 VDDA 0 1
XRO2 ROD2 ROG2 ROS2 ROB2 sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

.control
set units=degrees

* find f0(8) as the -90 degree point of OUT/IN
ac dec 200 20k 2Meg
let h = v(out)/v(in)
let ph = cph(h)
let mag = abs(h)
meas ac fm90 when ph=-90
meas ac hac find mag at=fm90
let fullscale_f0_khz = fm90/1e3
let ac_gain_db = 20*log10(hac)
echo "fullscale_f0_khz = $&fullscale_f0_khz"
echo "fullscale_ac_gain_db = $&ac_gain_db"
echo "$&fm90" > fullscale_f0.txt
set units=radians
set f0_hz = "$&fm90"
set ac_db = "$&ac_gain_db"

* 1 Vpp at f0, four periods to settle and four to read
* The tone is set with alter, because a reset would leave the saved VDSAT vectors frozen.
let tone = @vin[sin]
let vmid = tone[0]
let amp = tone[1]
alter @vin[sin] = [ $&vmid $&amp $&fm90 ]
let period = 1/fm90
let tstop = 8*period
let tstart = 4*period
let tmax = period/400
save v(out) v(in) v(xcore.bp) v(xcore.adn) v(xcore.adp) v(xcore.bdn3) v(xcore.bdp3)
+ v(xcore.bndo) v(xcore.bpdo)
+ @m.xra1.msky130_fd_pr__nfet_01v8[vdsat] @m.xra2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xro1.msky130_fd_pr__nfet_01v8[vdsat] @m.xro2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran $&tmax $&tstop $&tstart $&tmax

* leg headroom, cascode VDS less its VDSAT
let head_n1_nmos = 1000*vecmin(v(xcore.bp) - v(xcore.adn) - abs(@m.xra1.msky130_fd_pr__nfet_01v8[vdsat]))
let head_n1_pmos = 1000*vecmin(v(xcore.adp) - v(xcore.bp) - abs(@m.xra2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let head_n3_nmos = 1000*vecmin(v(xcore.bp) - v(xcore.bdn3) - abs(@m.xrb1.msky130_fd_pr__nfet_01v8[vdsat]))
let head_n3_pmos = 1000*vecmin(v(xcore.bdp3) - v(xcore.bp) - abs(@m.xrb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let head_out_nmos = 1000*vecmin(v(out) - v(xcore.bndo) - abs(@m.xro1.msky130_fd_pr__nfet_01v8[vdsat]))
let head_out_pmos = 1000*vecmin(v(xcore.bpdo) - v(out) - abs(@m.xro2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let head_n1 = min(head_n1_nmos, head_n1_pmos)
let head_n3 = min(head_n3_nmos, head_n3_pmos)
let head_out = min(head_out_nmos, head_out_pmos)
let fullscale_headroom_mv = min(min(head_n1, head_n3), head_out)
let bp_peak_mv = 1000*(vecmax(v(xcore.bp)) - mean(v(xcore.bp)))
echo "fullscale_head_n1_nmos_mv = $&head_n1_nmos"
echo "fullscale_head_n1_pmos_mv = $&head_n1_pmos"
echo "fullscale_head_n3_nmos_mv = $&head_n3_nmos"
echo "fullscale_head_n3_pmos_mv = $&head_n3_pmos"
echo "fullscale_head_out_nmos_mv = $&head_out_nmos"
echo "fullscale_head_out_pmos_mv = $&head_out_pmos"
echo "fullscale_headroom_mv = $&fullscale_headroom_mv"
echo "fullscale_bp_peak_mv = $&bp_peak_mv"

* fundamental and mean of OUT and IN over the last four periods
linearize v(out) v(in) v(xcore.bp)
let last = length(time) - 2
let t = time[0,$&last]
let vout = v(out)[0,$&last]
let vin = v(in)[0,$&last]
let w = 2*pi*$f0_hz
let out_re = mean(vout*cos(w*t))
let out_im = mean(vout*sin(w*t))
let in_re = mean(vin*cos(w*t))
let in_im = mean(vin*sin(w*t))
let tran_gain_db = 20*log10(sqrt(out_re^2 + out_im^2)/sqrt(in_re^2 + in_im^2))
let fullscale_gain_error_db = tran_gain_db - ($ac_db)
let fullscale_mean_error_mv = 1000*(mean(vout) - mean(vin))
echo "fullscale_tran_gain_db = $&tran_gain_db"
echo "fullscale_gain_error_db = $&fullscale_gain_error_db"
echo "fullscale_mean_error_mv = $&fullscale_mean_error_mv"

* OUT for the spectrum in the post script
wrdata fullscale_out.txt v(out)
.endc
.end
