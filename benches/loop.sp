Loop gain of every conveyor feedback loop, opened in place
.include circuits/conveyor_a.spice

* supplies and controls
VDD vdd 0 {vdd}
VACT act 0 {vdd}
VSLP slp 0 0
VMIDS vmids 0 {vdd/2}
RMID vmids vmid 100
VTEST test 0 0

* N and Q codes, set per case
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

* reference into the bias block
IREF vdd ibias 1u
Xbias vdd vdd 0 ibias slp iba ibb vdd bias

* probes, one a loop
* Each opens its loop between the pins of a pair: s_NAME drives the loop's input gate and
* d_NAME is the node that the loop returns to. Only the probe of the running loop has an AC of 1.
VP_FOLLOWER_A s_follower_a d_follower_a dc 0 ac 0
VP_FOLLOWER_B s_follower_b d_follower_b dc 0 ac 0
VP_MIRROR_N1_NMOS s_mirror_n1_nmos d_mirror_n1_nmos dc 0 ac 0
VP_MIRROR_N1_PMOS s_mirror_n1_pmos d_mirror_n1_pmos dc 0 ac 0
VP_MIRROR_N2_NMOS s_mirror_n2_nmos d_mirror_n2_nmos dc 0 ac 0
VP_MIRROR_N2_PMOS s_mirror_n2_pmos d_mirror_n2_pmos dc 0 ac 0
VP_MIRROR_N3_NMOS s_mirror_n3_nmos d_mirror_n3_nmos dc 0 ac 0
VP_MIRROR_N3_PMOS s_mirror_n3_pmos d_mirror_n3_pmos dc 0 ac 0

* conveyor A: Y held at VMID, X through R2, Z held at VMID
VYA ya 0 {vdd/2}
VZA za 0 {vdd/2}
XA vdd vdd 0 ya d_follower_a s_follower_a za n2 n1 n0 nb2 nb1 nb0 iba act slp
+ d_mirror_n1_nmos s_mirror_n1_nmos d_mirror_n1_pmos s_mirror_n1_pmos conveyor_a
XR2a vmid r2m 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR2b r2m d_follower_a 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
Cw_xa d_follower_a 0 10f

* lead branch at X of conveyor A, as in filter_core
XRL d_follower_a xl 0 sky130_fd_pr__res_high_po W=0.35 L=53
XCL xl 0 sky130_fd_pr__cap_mim_m3_1 W=51.5 L=51.5

* conveyor B: Y held at VMID, X through R1, Z outputs held at VMID
VYB yb 0 {vdd/2}
VZOUT zout 0 {vdd/2}
VZBP zbp 0 {vdd/2}
XB vdd vdd 0 yb d_follower_b s_follower_b zout zbp n2 n1 n0 nb2 nb1 nb0 q2 q1 q0 qb2 qb1 qb0 test ibb act slp vmid
+ d_mirror_n2_nmos s_mirror_n2_nmos d_mirror_n2_pmos s_mirror_n2_pmos
+ d_mirror_n3_nmos s_mirror_n3_nmos d_mirror_n3_pmos s_mirror_n3_pmos conveyor_b
XR1a vmid r1m 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1b r1m d_follower_b 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
Cw_xb d_follower_b 0 10f

.control
set noaskquit
setplot const
let vs = 0
let pm = vector(8)
let fu = vector(8)
let lf = vector(8)
let worst = vector(4)
let ncase = 0
let k = 0
let i = 0
let w = 0

echo "loop: operating point at n = 8, n3 = 8"
op
let vs = v(vdd)
let ta = 1000*(v(d_follower_a) - v(ya))
let tb = 1000*(v(d_follower_b) - v(yb))
echo "loop: follower tracking error at rest, A $&ta mV, B $&tb mV"

* Z current phase against Y at f0(8), read from the nearest of 0 and 180 degrees, lead positive
alter VYA acmag = 1
alter VYB acmag = 1
ac lin 1 200k 200k
alter VYA acmag = 0
alter VYB acmag = 0
let zpa = 180/pi*cph(i(vza)/v(ya))
let zpb = 180/pi*cph(i(vzout)/v(yb))
let zpa = zpa - 180*floor(zpa/180 + 0.5)
let zpb = zpb - 180*floor(zpb/180 + 0.5)
echo "z_phase_a_deg = $&zpa"
echo "z_phase_b_deg = $&zpb"

* cases: n = 8 with n3 = 8 and 1, then n = 1 with n3 = 8 and 1
while ncase lt 4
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
  let ncode = 8 - 7*nlow
  let qcode = 8 - 7*qlow
  set tag = n{$&ncode}_q{$&qcode}

  let k = 0
  foreach loop follower_a follower_b mirror_n1_nmos mirror_n1_pmos mirror_n2_nmos mirror_n2_pmos mirror_n3_nmos mirror_n3_pmos
    alter vp_{$loop} acmag = 1
    ac dec 40 10 1g
    alter vp_{$loop} acmag = 0

* return ratio from the voltage probe, the loop's input being a gate
    let t = -v(d_{$loop})/v(s_{$loop})
    let mg = abs(t)
    let ph = 180/pi*cph(t)
    let f = real(frequency)
    let last = length(mg) - 1
    let lf[k] = 20*log10(mg[0])

* Scan down from the top for the last fall through unity gain, then interpolate in log f.
* A failed meas would keep an earlier loop's value, so the crossing is found here instead.
    let fu[k] = 0
    let pm[k] = 0
    let i = last
    while i gt 0
      let im = i - 1
      if mg[im] gt 1
        if mg[i] le 1
          let x = log10(mg[im])/(log10(mg[im]) - log10(mg[i]))
          let fu[k] = f[im]*(f[i]/f[im])^x
          let pm[k] = 180 + ph[im] + x*(ph[i] - ph[im])
          let i = 0
        end
      end
      let i = i - 1
    end

* A loop that never falls through unity gain is a miss and counts as 0 degrees.
    let g = pm[k]
    let h = fu[k]
    let l = lf[k]
    if h gt 0
      echo "pm_{$loop}_{$tag}_deg = $&g"
      echo "fu_{$loop}_{$tag}_hz = $&h"
    else
      echo "loop: $loop at $tag never falls through unity gain from 10 Hz to 1 GHz, counted as 0 deg"
      echo "loopgain_lf_db_{$loop}_{$tag} = $&l"
    end
    let k = k + 1
  end

* worst loop of the case
  let w = pm[0]
  let k = 1
  while k lt 8
    if pm[k] lt w
      let w = pm[k]
    end
    let k = k + 1
  end
  let worst[ncase] = w
  echo "pm_{$tag}_deg = $&w"
  let ncase = ncase + 1
end

* worst at n = 8, the n = 1 cases printed above
let pmall = worst[0]
if worst[1] lt pmall
  let pmall = worst[1]
end
echo "pm_deg = $&pmall"
.endc
.end
