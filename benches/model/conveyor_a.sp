Conveyor A alone, for the model fit
.include benches/include/sources.spice
.include circuits/conveyor_a.spice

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

* Y driven, X loaded by R2 to VM, Z held at VMID
VY y 0 {vdd/2} ac 1
VM vm 0 {vdd/2}
IX x 0 0
XR2a x r2m 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
XR2b r2m xl 0 sky130_fd_pr__res_high_po W=1.41 L=59.8
VL xl vm 0
VZ z vzm 0
VZM vzm 0 {vdd/2}
XA vdd vdd 0 y x x z n2 n1 n0 nb2 nb1 nb0 iba act slp dn dn dp dp cpd cpd conveyor_a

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
let zre = 0
let zim = 0
let xre = 0
let xim = 0
let rre = 0
let j = 0
let vyj = 0
let izj = 0
let ixj = 0
let izx = 2u
let izf = 20u
let vwlo = 0
let vwhi = 0
let vzlo = 0
let vzhi = 0
let vc = 0
op
let vs = v(vdd)

* sweep the X current at each N code, then take Z against the R2 current at f0(n)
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
  dc IX -20u 20u 5u
  wrdata a_ix_n$&nn v(x) i(vl) i(vz)
  let fz = 25e3*nn

  * drive Y, then the far end of R2
  ac lin 1 $&fz $&fz
  let hz = i(vz)/i(vl)
  let hx = v(x)/v(y)
  let zre = real(hz)
  let zim = imag(hz)
  let xre = real(hx)
  let xim = imag(hx)
  let rre = real(v(x)/i(vl))
  echo "a_z_re_n$&nn = $&zre"
  echo "a_z_im_n$&nn = $&zim"
  echo "a_x_re_n$&nn = $&xre"
  echo "a_x_im_n$&nn = $&xim"
  echo "a_r_n$&nn = $&rre"
  alter VY acmag = 0
  alter VM acmag = 1
  ac lin 1 $&fz $&fz
  let hz = i(vz)/i(vl)
  let zre = real(hz)
  let zim = imag(hz)
  let xre = real(v(x))
  let xim = imag(v(x))
  echo "a_zr_re_n$&nn = $&zre"
  echo "a_zr_im_n$&nn = $&zim"
  echo "a_xr_re_n$&nn = $&xre"
  echo "a_xr_im_n$&nn = $&xim"
  alter VY acmag = 1
  alter VM acmag = 0
  let nn = nn + 1
end

* follower transfer at n = 8 with R2 as its load
dc VY 0 $&vs 0.05
wrdata a_vy v(x) i(vl)

* Z current against Y at n = 8, the far end of R2 moved with Y to hold the X current near zero
let j = 0
while j < 11
  let vyj = 0.5*vs - 0.5 + 0.1*j
  alter VY dc = $&vyj
  alter VM dc = $&vyj
  op
  let izj = i(vz)
  let ixj = i(vl)
  echo "a_y_vy_k$&j = $&vyj"
  echo "a_y_iz_k$&j = $&izj"
  echo "a_y_ix_k$&j = $&ixj"
  let j = j + 1
end

* Z current against the Z voltage at n = 8, at zero and at -2 uA and +2 uA of X current
let vc = 0.5*vs
let vzlo = vc - 0.5
let vzhi = vc + 0.5
alter VY dc = $&vc
alter VM dc = $&vc
echo "a_zv_ix = $&izx"
dc VZM $&vzlo $&vzhi 0.1
wrdata a_zv_0 i(vz) i(vl)
alter IX dc = $&izx
dc VZM $&vzlo $&vzhi 0.1
wrdata a_zv_p i(vz) i(vl)
alter IX dc = -$&izx
dc VZM $&vzlo $&vzhi 0.1
wrdata a_zv_m i(vz) i(vl)

* Z current against the Z voltage at n = 8 at the full-scale X current of a 1 Vpp tone at f0,
* both signs, out to where each half leaves saturation
let vwlo = vc - 0.7
let vwhi = vc + 0.7
echo "a_zw_ix = $&izf"
alter IX dc = $&izf
dc VZM $&vwlo $&vwhi 0.02
wrdata a_zw_p i(vz) i(vl)
alter IX dc = -$&izf
dc VZM $&vwlo $&vwhi 0.02
wrdata a_zw_m i(vz) i(vl)

* class-AB crossover at n = 8 in fine steps of X current
alter IX dc = 0
dc IX -4u 4u 0.5u
wrdata a_fine_n8 v(x) i(vl) i(vz)
.endc
.end
