Conveyor B alone, for the model fit
.include benches/include/sources.spice

* supplies, bias and controls
VDD vdd 0 {vdd}
VACT act 0 {vdd}
VSLP slp 0 0
VREFSUP refsup 0 {vdd}
Xref ibias refsup 0 bench_reference
Xbias vdd vdd 0 ibias slp iba ibb ibc bias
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
VTEST test 0 0

* Y driven, X loaded by R1 to VM, both Z outputs held at VMID through VZZ
VY y 0 {vdd/2} ac 1
VM vm 0 {vdd/2}
VZM vzm 0 {vdd/2}
IX x 0 0
XR1a x r1m1 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1b r1m1 r1m2 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1c r1m2 r1m3 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR1d r1m3 xl 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
VL xl vm 0
VZZ vzz 0 {vdd/2}
VZO zout vzz 0
VZB zbp vzz 0
XB vdd vdd 0 y x x zout zbp n2 n1 n0 nb2 nb1 nb0 q2 q1 q0 qb2 qb1 qb0 test iba act slp vzm
+ dn2 dn2 dp2 dp2 dn3 dn3 dp3 dp3 cpd cpd rndo rndo rpdo rpdo conveyor_b

* KLU cuts the time of each sweep point by a factor of five
.option klu

.control
set noaskquit
set wr_singlescale
set wr_vecnames
setplot const
let vs = 0
let nn = 1
let c = 0
let v0 = 0
let v1 = 0
let v2 = 0
let w0 = 0
let w1 = 0
let w2 = 0
let fz = 0
let ore = 0
let oim = 0
let dre = 0
let dim = 0
let xre = 0
let xim = 0
let rre = 0
let j = 0
let vyj = 0
let izj = 0
let idj = 0
let ixj = 0
let mode = 0
let izx = 2u
let izf = 9u
let vwlo = 0
let vwhi = 0
let vzlo = 0
let vzhi = 0
let vc = 0
op
let vs = v(vdd)

* n3 = 8, then n3 = 1 as in the self-test
while mode < 2
  if mode = 1
    alter VQ0 dc = 0
    alter VQ1 dc = 0
    alter VQ2 dc = 0
    alter VQB0 dc = $&vs
    alter VQB1 dc = $&vs
    alter VQB2 dc = $&vs
  end
  let nn = 1

  * sweep the X current at each N code, then take each Z against the R1 current at f0(n)
  while nn < 9
    let c = nn - 1
    let v0 = (c - 2*floor(c/2))*vs
    let v1 = (floor(c/2) - 2*floor(c/4))*vs
    let v2 = floor(c/4)*vs
    let w0 = vs - v0
    let w1 = vs - v1
    let w2 = vs - v2
    alter VN0 dc = $&v0
    alter VN1 dc = $&v1
    alter VN2 dc = $&v2
    alter VNB0 dc = $&w0
    alter VNB1 dc = $&w1
    alter VNB2 dc = $&w2
    if mode = 0
      dc IX -20u 20u 5u
      wrdata b_ix_n$&nn v(x) i(vl) i(vzo) i(vzb)
    else
      dc IX -20u 20u 10u
      wrdata b_tix_n$&nn v(x) i(vl) i(vzo) i(vzb)

      * The test pair follows Y, so it is swept with the test on and left off for the AC run.
      alter VTEST dc = $&vs
      dc VY 0.75 1.05 0.05
      wrdata b_ty_n$&nn v(x) i(vl) i(vzo) i(vzb)
      alter VTEST dc = 0
    end
    let fz = 25e3*nn

    * drive Y, then the far end of R1
    ac lin 1 $&fz $&fz
    let ho = i(vzo)/i(vl)
    let hd = i(vzb)/i(vl)
    let hx = v(x)/v(y)
    let ore = real(ho)
    let oim = imag(ho)
    let dre = real(hd)
    let dim = imag(hd)
    let xre = real(hx)
    let xim = imag(hx)
    let rre = real(v(x)/i(vl))
    if mode = 0
      echo "b_o_re_n$&nn = $&ore"
      echo "b_o_im_n$&nn = $&oim"
      echo "b_d_re_n$&nn = $&dre"
      echo "b_d_im_n$&nn = $&dim"
      echo "b_x_re_n$&nn = $&xre"
      echo "b_x_im_n$&nn = $&xim"
      echo "b_r_n$&nn = $&rre"
    else
      echo "b_u_re_n$&nn = $&dre"
      echo "b_u_im_n$&nn = $&dim"
    end
    alter VY acmag = 0
    alter VM acmag = 1
    ac lin 1 $&fz $&fz
    let ho = i(vzo)/i(vl)
    let hd = i(vzb)/i(vl)
    let ore = real(ho)
    let oim = imag(ho)
    let dre = real(hd)
    let dim = imag(hd)
    let xre = real(v(x))
    let xim = imag(v(x))
    if mode = 0
      echo "b_or_re_n$&nn = $&ore"
      echo "b_or_im_n$&nn = $&oim"
      echo "b_dr_re_n$&nn = $&dre"
      echo "b_dr_im_n$&nn = $&dim"
      echo "b_xr_re_n$&nn = $&xre"
      echo "b_xr_im_n$&nn = $&xim"
    else
      echo "b_ur_re_n$&nn = $&dre"
      echo "b_ur_im_n$&nn = $&dim"
    end
    alter VY acmag = 1
    alter VM acmag = 0
    let nn = nn + 1
  end
  let mode = mode + 1
end

* follower transfer at n = 8 with R1 as its load
alter VQ0 dc = $&vs
alter VQ1 dc = $&vs
alter VQ2 dc = $&vs
alter VQB0 dc = 0
alter VQB1 dc = 0
alter VQB2 dc = 0
dc VY 0 $&vs 0.1
wrdata b_vy v(x) i(vl)

* Z currents against Y at n = 8, the far end of R1 moved with Y to hold the X current near zero
let j = 0
while j < 11
  let vyj = 0.5*vs - 0.5 + 0.1*j
  alter VY dc = $&vyj
  alter VM dc = $&vyj
  op
  let izj = i(vzo)
  let idj = i(vzb)
  let ixj = i(vl)
  echo "b_y_vy_k$&j = $&vyj"
  echo "b_y_iz_k$&j = $&izj"
  echo "b_y_id_k$&j = $&idj"
  echo "b_y_ix_k$&j = $&ixj"
  let j = j + 1
end

* Z currents against the Z voltage at n = 8, n3 = 8, at zero and at -2 uA and +2 uA of X
* current. Both outputs move together, because neither current moves with the other's voltage.
let vc = 0.5*vs
let vzlo = vc - 0.5
let vzhi = vc + 0.5
alter VY dc = $&vc
alter VM dc = $&vc
echo "b_zv_ix = $&izx"
dc VZZ $&vzlo $&vzhi 0.1
wrdata b_zv_0 i(vzo) i(vzb) i(vl)
alter IX dc = $&izx
dc VZZ $&vzlo $&vzhi 0.1
wrdata b_zv_p i(vzo) i(vzb) i(vl)
alter IX dc = -$&izx
dc VZZ $&vzlo $&vzhi 0.1
wrdata b_zv_m i(vzo) i(vzb) i(vl)

* Z currents against the Z voltage at n = 8, n3 = 8 at the full-scale X current of a 1 Vpp tone
* at f0, both signs, out to where each half leaves saturation
let vwlo = vc - 0.7
let vwhi = vc + 0.7
echo "b_zw_ix = $&izf"
alter IX dc = $&izf
dc VZZ $&vwlo $&vwhi 0.02
wrdata b_zw_p i(vzo) i(vzb) i(vl)
alter IX dc = -$&izf
dc VZZ $&vwlo $&vwhi 0.02
wrdata b_zw_m i(vzo) i(vzb) i(vl)

* class-AB crossover at n = 8, n3 = 8 in fine steps of X current
alter IX dc = 0
dc IX -4u 4u 0.5u
wrdata b_fine_n8 v(x) i(vl) i(vzo) i(vzb)
.endc
.end
