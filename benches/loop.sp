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
* d_NAME is the node that the loop returns to. VP_NAME injects a voltage and II_NAME a current
* into s_NAME, and only the probe of the running loop has an AC of 1.
VP_FOLLOWER_A s_follower_a d_follower_a dc 0 ac 0
VP_FOLLOWER_B s_follower_b d_follower_b dc 0 ac 0
VP_MIRROR_N1_NMOS s_mirror_n1_nmos d_mirror_n1_nmos dc 0 ac 0
VP_MIRROR_N1_PMOS s_mirror_n1_pmos d_mirror_n1_pmos dc 0 ac 0
VP_MIRROR_N2_NMOS s_mirror_n2_nmos d_mirror_n2_nmos dc 0 ac 0
VP_MIRROR_N2_PMOS s_mirror_n2_pmos d_mirror_n2_pmos dc 0 ac 0
VP_MIRROR_N3_NMOS s_mirror_n3_nmos d_mirror_n3_nmos dc 0 ac 0
VP_MIRROR_N3_PMOS s_mirror_n3_pmos d_mirror_n3_pmos dc 0 ac 0
VP_COPY_A s_copy_a d_copy_a dc 0 ac 0
VP_COPY_B s_copy_b d_copy_b dc 0 ac 0
VP_ZOUT_NMOS s_zout_nmos d_zout_nmos dc 0 ac 0
VP_ZOUT_PMOS s_zout_pmos d_zout_pmos dc 0 ac 0
II_FOLLOWER_A 0 s_follower_a dc 0 ac 0
II_FOLLOWER_B 0 s_follower_b dc 0 ac 0
II_MIRROR_N1_NMOS 0 s_mirror_n1_nmos dc 0 ac 0
II_MIRROR_N1_PMOS 0 s_mirror_n1_pmos dc 0 ac 0
II_MIRROR_N2_NMOS 0 s_mirror_n2_nmos dc 0 ac 0
II_MIRROR_N2_PMOS 0 s_mirror_n2_pmos dc 0 ac 0
II_MIRROR_N3_NMOS 0 s_mirror_n3_nmos dc 0 ac 0
II_MIRROR_N3_PMOS 0 s_mirror_n3_pmos dc 0 ac 0
II_COPY_A 0 s_copy_a dc 0 ac 0
II_COPY_B 0 s_copy_b dc 0 ac 0
II_ZOUT_NMOS 0 s_zout_nmos dc 0 ac 0
II_ZOUT_PMOS 0 s_zout_pmos dc 0 ac 0

* conveyor A: Y set per case, X through R2, Z held at VMID
VYA ya 0 {vdd/2}
VZA za 0 {vdd/2}
XA vdd vdd 0 ya d_follower_a s_follower_a za n2 n1 n0 nb2 nb1 nb0 iba act slp
+ d_mirror_n1_nmos s_mirror_n1_nmos d_mirror_n1_pmos s_mirror_n1_pmos d_copy_a s_copy_a conveyor_a
XR2a vmid r2m 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR2b r2m d_follower_a 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
Cw_xa d_follower_a 0 10f

* lead branch at X of conveyor A, as in filter_core
XRL d_follower_a xl 0 sky130_fd_pr__res_high_po W=0.35 L=53
XCL xl 0 sky130_fd_pr__cap_mim_m3_1 W=48.85 L=48.85

* conveyor B: Y set per case, X through R1, Z outputs held at VMID
VYB yb 0 {vdd/2}
VZOUT zout 0 {vdd/2}
VZBP zbp 0 {vdd/2}
XB vdd vdd 0 yb d_follower_b s_follower_b zout zbp n2 n1 n0 nb2 nb1 nb0 q2 q1 q0 qb2 qb1 qb0 test ibb act slp vmid
+ d_mirror_n2_nmos s_mirror_n2_nmos d_mirror_n2_pmos s_mirror_n2_pmos
+ d_mirror_n3_nmos s_mirror_n3_nmos d_mirror_n3_pmos s_mirror_n3_pmos
+ d_copy_b s_copy_b d_zout_nmos s_zout_nmos d_zout_pmos s_zout_pmos conveyor_b
XR1a vmid r1m1 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1b r1m1 r1m2 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1c r1m2 r1m3 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1d r1m3 d_follower_b 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
Cw_xb d_follower_b 0 10f

* KLU takes a third off each operating point, which every AC analysis repeats
.option klu

.control
set noaskquit
setplot const
let vs = 0
let vmid = 0
let worst = 0*vector(8)
let pm = 0
let fu = 0
let lf = 0
let ncase = 0
let i = 0
let w = 0
let wother = 0
let yworst = 1000 + 0*vector(2)
compose nlows values 0 0 1 1 0 0 1 1
compose qlows values 0 0 0 0 0 1 0 1
compose ysteps values 2 0 2 0 1 1 1 1
save v(vdd) v(d_follower_a) v(d_follower_b) v(ya) v(yb) i(vza) i(vzout)
+ v(s_follower_a) v(s_follower_b) v(s_mirror_n1_nmos) v(s_mirror_n1_pmos) v(s_mirror_n2_nmos)
+ v(s_mirror_n2_pmos) v(s_mirror_n3_nmos) v(s_mirror_n3_pmos) v(s_copy_a) v(s_copy_b)
+ v(s_zout_nmos) v(s_zout_pmos)
+ i(vp_follower_a) i(vp_follower_b) i(vp_mirror_n1_nmos) i(vp_mirror_n1_pmos) i(vp_mirror_n2_nmos)
+ i(vp_mirror_n2_pmos) i(vp_mirror_n3_nmos) i(vp_mirror_n3_pmos) i(vp_copy_a) i(vp_copy_b)
+ i(vp_zout_nmos) i(vp_zout_pmos)

echo "loop: operating point at n = 8, n3 = 8"
op
let vs = v(vdd)
let vmid = v(ya)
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
destroy $curplot

* cases: Y 0.4 V above and below VMID at n = 8 and 1, then Y at VMID at n = 8 and 1, each with
* n3 = 8 and 1
* Every Z output is held, so the Q code reaches the n3 mirror alone. The n3 = 1 cases open it and
* take the other loops from the n3 = 8 case before. The Y cases move the follower and leg
* currents, open the loops that depend on them, and their worst counts in each later case of the
* same n.
while ncase lt 8
  let nlow = nlows[ncase]
  let qlow = qlows[ncase]
  let yshift = 0.4*(ysteps[ncase] - 1)
  let vn = (1 - nlow)*vs
  let vnb = nlow*vs
  let vq = (1 - qlow)*vs
  let vqb = qlow*vs
  let vy = vmid + yshift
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
  alter VYA dc = $&vy
  alter VYB dc = $&vy
  let ncode = 8 - 7*nlow
  let qcode = 8 - 7*qlow
  set tag = n{$&ncode}_q{$&qcode}
  set loops = ( follower_a follower_b copy_a copy_b zout_nmos zout_pmos mirror_n1_nmos mirror_n1_pmos mirror_n2_nmos mirror_n2_pmos mirror_n3_nmos mirror_n3_pmos )
  if qlow gt 0
    set loops = ( mirror_n3_nmos mirror_n3_pmos )
  end
  if yshift gt 0
    set tag = n{$&ncode}_yhigh
    set loops = ( follower_a follower_b copy_a copy_b zout_nmos zout_pmos )
  end
  if yshift lt 0
    set tag = n{$&ncode}_ylow
    set loops = ( follower_a follower_b copy_a copy_b zout_nmos zout_pmos )
  end

  let w = 1000
  let k = 0
  foreach loop $loops

* return ratio from a voltage and a current injection (Tian), so that the load of the loop's
* input gate stays on the node that it senses
    alter vp_{$loop} acmag = 1
    ac dec 20 10 1g
    alter vp_{$loop} acmag = 0
    set vplot = $curplot
    alter ii_{$loop} acmag = 1
    ac dec 20 10 1g
    alter ii_{$loop} acmag = 0
    let v1 = {$vplot}.s_{$loop}
    let i1 = {$vplot}.vp_{$loop}#branch
    let v2 = v(s_{$loop})
    let i2 = i(vp_{$loop})
    let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    destroy {$vplot}
    let mg = abs(t)
    let ph = 180/pi*cph(t)
    let f = real(frequency)
    let last = length(mg) - 1
    let lf = 20*log10(mg[0])

* Scan down from the top for the last fall through unity gain, then interpolate in log f.
* A failed meas would keep an earlier loop's value, so the crossing is found here instead.
    let fu = 0
    let pm = 0
    let i = last
    while i gt 0
      let im = i - 1
      if mg[im] gt 1
        if mg[i] le 1
          let x = log10(mg[im])/(log10(mg[im]) - log10(mg[i]))
          let fu = f[im]*(f[i]/f[im])^x
          let pm = 180 + ph[im] + x*(ph[i] - ph[im])
          let i = 0
        end
      end
      let i = i - 1
    end
    destroy $curplot

* A loop that never falls through unity gain is a miss and counts as 0 degrees.
    echo "loopgain_lf_db_{$loop}_{$tag} = $&lf"
    if fu gt 0
      echo "pm_{$loop}_{$tag}_deg = $&pm"
      echo "fu_{$loop}_{$tag}_hz = $&fu"
    else
      echo "loop: $loop at $tag never falls through unity gain from 10 Hz to 1 GHz, counted as 0 deg"
    end
    if pm lt w
      let w = pm
    end

* keep the worst of the ten loops ahead of the n3 mirror for the n3 = 1 case after
    let k = k + 1
    if k eq 10
      let wother = w
    end
  end

  if yshift gt 0
    let yworst[nlow] = w
  end
  if yshift lt 0
    if w lt yworst[nlow]
      let yworst[nlow] = w
    end
  end
  if yshift eq 0
    if qlow gt 0
      if wother lt w
        let w = wother
      end
    end
    if yworst[nlow] lt w
      let w = yworst[nlow]
    end
  end
  let worst[ncase] = w
  echo "pm_{$tag}_deg = $&w"
  let ncase = ncase + 1
end

* worst at n = 8, the n = 1 cases printed above
let pmall = worst[4]
if worst[5] lt pmall
  let pmall = worst[5]
end
echo "pm_deg = $&pmall"
.endc
.end
