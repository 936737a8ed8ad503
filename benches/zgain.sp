Conveyor B Z gain against code

* supplies and controls
VDD vdd 0 {vdd}
VACT act 0 {vdd}
VSLP slp 0 0
VMID vmid 0 {vdd/2}
VTEST test 0 0

* N and Q codes, n = 8 and n3 = 8 to start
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

* 2 uA bias through a PMOS and NMOS mirror
VBS vbs 0 {vdd}
IREF vbs bref 2u
XMB1 bref bref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 bmir bref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 bmir bmir vbs vbs sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 bp2 bmir vbs vbs sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 bp2 bp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 ibn bp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* conveyor under test, Z outputs held at VMID
VY y 0 {vdd/2}
VIX x xr 0
XR1 xr xm 0 sky130_fd_pr__res_high_po W=1.41 L=243.2
VXM xm vmid 0
VZOUT zout 0 {vdd/2}
VZBP zbp 0 {vdd/2}
XB vdd vdd 0 y x x zout zbp n2 n1 n0 nb2 nb1 nb0 q2 q1 q0 qb2 qb1 qb0 test ibn act slp vmid
+ dn2 dn2 dp2 dp2 dn3 dn3 dp3 dp3 cpd cpd rndo rndo rpdo rpdo conveyor_b

.control
set noaskquit
setplot const
let vs = 0
let iq = 0
let gz = vector(8)
let gd = vector(8)
let nn = 1
let worst = 0
let k = 1
let gv = vector(11)
let izv = vector(11)
let gmax = 0
let j = 0
let vx = 0
let vlo = 0
let vhi = 0
let ix1 = 0
let iz1 = 0
let gq1 = 0
let gtest = 0

echo "zgain: operating point at n = 8, n3 = 8"
op
let vs = v(vdd)
let iq = -1e6*i(vdd)
echo "conveyor_b_supply_ua = $&iq"

* code sweep, Z gain from a 0.1 V step of Y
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
  dc VY 0.85 0.95 0.1
  let dix = i(vix)[1] - i(vix)[0]
  let gz[c] = (i(vzout)[1] - i(vzout)[0])/dix
  let gd[c] = (i(vzbp)[1] - i(vzbp)[0])/dix
  let gzp = gz[c]
  let gdp = gd[c]
  echo "zgain: n = $&nn zout_gain = $&gzp zbp_gain = $&gdp"
  let nn = nn + 1
end

* ratio error against n
while k < 8
  let e = 100*abs(gz[k]/gz[0]/(k+1) - 1)
  let r = gz[k]/gz[0]
  let kk = k + 1
  echo "g_ratio_n$&kk = $&r"
  if e > worst
    let worst = e
  end
  let k = k + 1
end
echo "ratio_error_pct = $&worst"

* signs against I_X and gains against nominal at n = 8
let zs = gz[7]/abs(gz[7])
let ds = gd[7]/abs(gd[7])
echo "zout_sign = $&zs"
echo "zbp_sign = $&ds"
let g8 = gz[7]*16/8
let d8 = -gd[7]*16/64
echo "zout_gain_over_nominal_n8 = $&g8"
echo "zbp_gain_over_nominal_n8 = $&d8"

* X swept over VMID +/- 0.5 V at n = 8, Z outputs held at VMID
* Each point takes I_X = -1.8 uA and +1.8 uA by moving the far end of R1 with X.
alter VN0 dc = $&vs
alter VN1 dc = $&vs
alter VN2 dc = $&vs
alter VNB0 dc = 0
alter VNB1 dc = 0
alter VNB2 dc = 0
let j = 0
while j < 11
  let vx = 0.4 + 0.1*j
  let vlo = vx - 0.1
  let vhi = vx + 0.1
  alter VY dc = $&vx
  alter VMID dc = $&vhi
  op
  let ix1 = i(vix)
  let iz1 = i(vzout)
  alter VMID dc = $&vlo
  op
  let gv[j] = (i(vzout) - iz1)/(i(vix) - ix1)
  let izv[j] = (i(vzout) + iz1)/2 - gv[j]*(i(vix) + ix1)/2
  let gj = gv[j]
  echo "zgain: V_X = $&vx zout_gain = $&gj"
  let j = j + 1
end
let j = 0
while j < 11
  let dg = 100*abs(gv[j]/gv[5] - 1)
  if dg > gmax
    let gmax = dg
  end
  let j = j + 1
end
echo "dr7_gain_change_pct = $&gmax"

* Z current shift at I_X = 0 over the sweep, as a DC gain error of a conveyor driving 28.1 kOhm
let eps = 100*abs((izv[10] - izv[0])/gv[5]*28.1e3/1.0)
echo "dr7_gain_error_pct = $&eps"
alter VY dc = 0.9
alter VMID dc = 0.9

* damping at n3 = 1, normal and in test
alter VQ0 dc = 0
alter VQ1 dc = 0
alter VQ2 dc = 0
alter VQB0 dc = $&vs
alter VQB1 dc = $&vs
alter VQB2 dc = $&vs
dc VY 0.85 0.95 0.1
let gq1 = (i(vzbp)[1] - i(vzbp)[0])/(i(vix)[1] - i(vix)[0])
echo "zbp_gain_q1_n8 = $&gq1"
alter VTEST dc = $&vs
dc VY 0.85 0.95 0.1
let gtest = (i(vzbp)[1] - i(vzbp)[0])/(i(vix)[1] - i(vix)[0])
echo "zbp_gain_test_n8 = $&gtest"
let tr = gtest/gq1
echo "test_damping_over_q1 = $&tr"

* large-signal test current, Y at VMID +/- 0.4 V
dc VY 0.5 1.3 0.8
let itlo = 1e6*i(vzbp)[0]
let ithi = 1e6*i(vzbp)[1]
echo "zbp_test_current_y_low_ua = $&itlo"
echo "zbp_test_current_y_high_ua = $&ithi"
.endc
.end
