* Conveyor A, Z sinking n/4 of the X current

.subckt conveyor_a VDDA_SW VDDA VSS Y X FB Z N2 N1 N0 NB2 NB1 NB0 IBN ACT SLP DN SN DP SP CPD CPS

* follower with quarter copies
XF VDDA_SW VDDA VSS Y FB X CP CN GP GN VCASP VCASN VBN IBN ACT SLP CPD CPS follower

* n1 mirror, both halves onto Z
XZ VDDA_SW VDDA VSS CP CN DN SN DP SP Z Z N2 N1 N0 NB2 NB1 NB0 IBN VBN ACT SLP zmirror

* n1 mirror loop compensation
* The PMOS half has its capacitor inside the mirror. Each pole of this mirror adds loop delay,
* so it is kept as fast as its margin allows.
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ 0.22 pF, the saturated units raise the loop gain

* wire load estimate of the follower and mirror
* The follower and mirror cells carry no wire loads, because conveyor B is drawn from them.
* Each figure is the total extracted capacitance of the same net in conveyor B (make wiring),
* with Z taken as ZBP and DN and DP as DN2 and DP2. The gate-line wiring alone keeps follower A
* stable with Y 0.4 V below VMID, so it has no gate-line capacitors, which raised Q at low R and C.
CwGP GP VSS 105f
CwGN GN VSS 84f
CwX X VSS 23f
CwCP CP VSS 47f
CwCN CN VSS 45f
CwZ Z VSS 61f
CwDN DN VSS 11f
CwDP DP VSS 33f
.ends conveyor_a
