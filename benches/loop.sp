Loop gain of the conveyor feedback loops
.include circuits/conveyor_a.spice

* supplies and controls
VDD vdd 0 {vdd}
VACT act 0 {vdd}
VSLP slp 0 0
VMIDS vmids 0 {vdd/2}
RMID vmids vmid 100
VTEST test 0 0

* N and Q codes, set per run
VN2 n2 0 {vdd}
VN1 n1 0 {vdd}
VN0 n0 0 {vdd}
VNB2 nb2 0 0
VNB1 nb1 0 0
VNB0 nb0 0 0
VQ2 q2 0 {vdd}
VQ1 q1 0 {vdd}
VQ0 q0 0 {vdd}
VQB2 qb2 0 0
VQB1 qb1 0 0
VQB0 qb0 0 0

* 2 uA bias into each IBN through bench mirrors
VBS vbs 0 {vdd}
IREF vbs bref 2u
XMB1 bref bref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 iba bref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 ibb bref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 ibm bref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* each conveyor with its own resistor, Y and the Z outputs held by sources
* The follower loops are opened between X and FB by a probe source.
VYA ya 0 {vdd/2}
XR2 xa vmid 0 sky130_fd_pr__res_high_po W=1.41 L=120.8
VPA fba xa dc 0 ac 0
VZA za 0 {vdd/2}
XA vdd vdd 0 ya xa fba za n2 n1 n0 nb2 nb1 nb0 iba act slp adn adn adp adp conveyor_a
VYB yb 0 {vdd/2}
XR1 xb vmid 0 sky130_fd_pr__res_high_po W=1.41 L=243.2
VPB fbb xb dc 0 ac 0
VZOUT zout 0 {vdd/2}
VZBP zbp 0 {vdd/2}
XB vdd vdd 0 yb xb fbb zout zbp n2 n1 n0 nb2 nb1 nb0 q2 q1 q0 qb2 qb1 qb0 test ibb act slp vmid
+ bdn2 bdn2 bdp2 bdp2 bdn3 bdn3 bdp3 bdp3 conveyor_b

* follower and n1 mirror as wired in conveyor A, mirror loops opened at the buffer inputs
XRM ym xm 0 sky130_fd_pr__res_high_po W=1.41 L=120.8
VYM ym 0 {vdd/2}
XFM vdd vdd 0 ym xm xm cpm cnm gpm gnm vcaspm vcasnm vbnm ibm act slp follower
VPMN snm dnm dc 0 ac 0
VPMP spm dpm dc 0 ac 0
XZM vdd vdd 0 cpm cnm dnm snm dpm spm zm zm n2 n1 n0 nb2 nb1 nb0 ibm vbnm act slp zmirror
VZM zm 0 {vdd/2}

* n3 mirror fed at its n2-dependent input current, drain loads of the feeding legs estimated
* The feed is n2 x 0.97 uA / 4, from the copy current of the tt operating point.
IQP vdd inpq 1.94u
IQN innq 0 1.94u
CwQP inpq 0 10f
CwQN innq 0 10f
VPQN snq dnq dc 0 ac 0
VPQP spq dpq dc 0 ac 0
XZQ vdd vdd 0 inpq innq dnq snq dpq spq zq zq q2 q1 q0 qb2 qb1 qb0 ibm vbnm act slp zmirror
VZQ zq 0 {vdd/2}

.control
set noaskquit
setplot const
let vs = 0
let pm = vector(6)
let cnt = 0
let fuv = vector(6)
let worst = vector(4)
let ncase = 0
let probe = 0
let icopy = 0

echo "loop: operating point at n = 8, n3 = 8"
op
let vs = v(vdd)
let vcheck = v(xa) - v(ya)
echo "loop: follower A tracking error at rest = $&vcheck V"

* cases: n = 8 with n3 = 8 and 1, then n = 1 with n3 = 8 and 1
while ncase < 4
  let nlow = floor(ncase/2)
  let qlow = ncase - 2*floor(ncase/2)
  let vn = (1 - nlow)*vs
  let vnb = nlow*vs
  let vq = (1 - qlow)*vs
  let vqb = qlow*vs
  alter VN0 dc = $&vn
  alter VN1 dc = $&vn
  alter VN2 dc = $&vn
  alter VNB0 dc = $&vnb
  alter VNB1 dc = $&vnb
  alter VNB2 dc = $&vnb
  alter VQ0 dc = $&vq
  alter VQ1 dc = $&vq
  alter VQ2 dc = $&vq
  alter VQB0 dc = $&vqb
  alter VQB1 dc = $&vqb
  alter VQB2 dc = $&vqb

* n3 input current is n2 times a quarter of the copy current
  let n2v = 8 - 7*nlow
  let iq3 = n2v*0.97e-6/4
  alter IQP dc = $&iq3
  alter IQN dc = $&iq3

  let probe = 0
  while probe < 6
    alter @VPA[acmag] = 0
    alter @VPB[acmag] = 0
    alter @VPMN[acmag] = 0
    alter @VPMP[acmag] = 0
    alter @VPQN[acmag] = 0
    alter @VPQP[acmag] = 0
    if probe = 0
      alter @VPA[acmag] = 1
    end
    if probe = 1
      alter @VPB[acmag] = 1
    end
    if probe = 2
      alter @VPMN[acmag] = 1
    end
    if probe = 3
      alter @VPMP[acmag] = 1
    end
    if probe = 4
      alter @VPQN[acmag] = 1
    end
    if probe = 5
      alter @VPQP[acmag] = 1
    end
    ac dec 40 1k 1g

* return ratio from the voltage probe, the forward input being a gate
    if probe = 0
      let t = -v(xa)/v(fba)
    end
    if probe = 1
      let t = -v(xb)/v(fbb)
    end
    if probe = 2
      let t = -v(dnm)/v(snm)
    end
    if probe = 3
      let t = -v(dpm)/v(spm)
    end
    if probe = 4
      let t = -v(dnq)/v(snq)
    end
    if probe = 5
      let t = -v(dpq)/v(spq)
    end
    let mg = abs(t)
    let ph = 180/pi*cph(t)

* unity-gain crossing interpolated, margin read there
* A loop whose gain stays below 1 at every frequency is counted as 180 degrees.
    let mg0 = mg[0]
    if mg0 gt 1
      meas ac fu when mg=1 fall=last
      meas ac phu find ph at=$&fu
      let pm[probe] = 180 + phu
      let fuv[probe] = fu
      let p = pm[probe]
      echo "loop: case $&ncase probe $&probe unity gain at $&fu Hz, margin $&p deg"
    else
      let pm[probe] = 180
      let fuv[probe] = 0
      echo "loop: case $&ncase probe $&probe loop gain below 1 at every frequency"
    end
    let probe = probe + 1
  end

  let w = pm[0]
  let probe = 1
  while probe < 6
    if pm[probe] < w
      let w = pm[probe]
    end
    let probe = probe + 1
  end
  let worst[ncase] = w

* each loop under its own name at n = 8, n3 = 8
  if ncase = 0
    let a = pm[0]
    let b = pm[1]
    let c = pm[2]
    let d = pm[3]
    let e = pm[4]
    let g = pm[5]
    echo "pm_follower_a_deg = $&a"
    echo "pm_follower_b_deg = $&b"
    echo "pm_mirror_n1_nmos_deg = $&c"
    echo "pm_mirror_n1_pmos_deg = $&d"
    echo "pm_mirror_n3_nmos_deg = $&e"
    echo "pm_mirror_n3_pmos_deg = $&g"
    let a = fuv[0]
    let b = fuv[1]
    let c = fuv[2]
    let d = fuv[3]
    let e = fuv[4]
    let g = fuv[5]
    echo "fu_follower_a_hz = $&a"
    echo "fu_follower_b_hz = $&b"
    echo "fu_mirror_n1_nmos_hz = $&c"
    echo "fu_mirror_n1_pmos_hz = $&d"
    echo "fu_mirror_n3_nmos_hz = $&e"
    echo "fu_mirror_n3_pmos_hz = $&g"
  end
  let ncase = ncase + 1
end

let w88 = worst[0]
let w81 = worst[1]
let w18 = worst[2]
let w11 = worst[3]
echo "pm_n8_q8_deg = $&w88"
echo "pm_n8_q1_deg = $&w81"
echo "pm_n1_q8_deg = $&w18"
echo "pm_n1_q1_deg = $&w11"
let pmall = w88
if w81 < pmall
  let pmall = w81
end
echo "pm_deg = $&pmall"
.endc
.end
