wake measurement stand-in without the IN node
* OUT steps from 0.9 V to 1.3 V at 3 us with time constant tau; each X starts off its Y by an
* error that decays from EN at 2 us, IN sits out_in below the final OUT, and the bias branches
* rise from EN with time constant tau_bias to ia_end and ib_end a device. Each follower keeps
* its own offset (off_a, off_b), and follower B can drift at drift_b V/s.
.param tau=1u err_a=20m tau_a=0.2u err_b=30m tau_b=0.3u tau_bias=0.05u off_a=0 off_b=0 drift_b=0 t_hold=3u vdd=1.8
.param out_in=0 ia_end=1u ib_end=1u iload=90u idload=2u istep=0 tstep=0
VDDA vdda 0 1.8
IA vdda 0 {iload}
ISTEP vdda 0 PWL(0 {istep} {tstep} {istep} {tstep+1n} 0)
VDDD vddd 0 1.8
ID vddd 0 {idload}
VEN en 0 PWL(0 0 2u 0 2.005u 1.8)
BOUT out 0 V = {0.9} + 0.4*(time > 3u)*(1 - exp(-(time - 3u)/{tau}))
Xdut out standin_top
.subckt standin_top OUT
VHOLD HOLD 0 PWL(0 1.8 {t_hold} 1.8 {t_hold+5n} 0)
Xcore OUT standin_core
.ends
.subckt standin_core OUT
BXA XA 0 V = v(OUT) + {err_a}*exp(-max(time - 2u, 0)/{tau_a}) + {off_a}
VBP BP 0 0.9
BXB XB 0 V = v(BP) - {err_b}*exp(-max(time - 2u, 0)/{tau_b}) + {off_b} + {drift_b}*max(time - 2u, 0)
Xbias standin_bias
.ends
.subckt standin_bias
BGA GA 0 V = 0.5 + sqrt(2*{ia_end}*(1 - exp(-max(time - 2u, 0)/{tau_bias}))/100u)
BGB GB 0 V = 0.5 + sqrt(2*{ib_end}*(1 - exp(-max(time - 2u, 0)/{tau_bias}))/100u)
VD D 0 1
Xmca1 D GA standin_fet
Xmca2 D GA standin_fet
Xmcb1 D GB standin_fet
Xmcb2 D GB standin_fet

.ends
.subckt standin_fet D G
Msky130_fd_pr__nfet_01v8 D G 0 0 standin_nmos W=1u L=1u
.model standin_nmos nmos level=1 vto=0.5 kp=100u lambda=0
.ends
