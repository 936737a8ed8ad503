* Conveyor A, Z sinking n/4 of the X current

.subckt conveyor_a VDDA_SW VDDA VSS Y X FB Z N2 N1 N0 NB2 NB1 NB0 IBN ACT SLP DN SN DP SP CPD CPS

* follower with quarter copies
XF VDDA_SW VDDA VSS Y FB X CP CN GP GN VCASP VCASN VBN IBN ACT SLP CPD CPS follower

* gate line compensation of follower A
* With Y 0.4 V below VMID and its X current on the NMOS units, follower A crossed near 39 MHz
* with 58 degrees at ss_cold.
XCGP GP CGPZ sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF, more slows the Z path where Q is highest
XRGP CGPZ VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode return as in conveyor B
XCGN GN CGNZ sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF
XRGN CGNZ VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n1 mirror, both halves onto Z
XZ VDDA_SW VDDA VSS CP CN DN SN DP SP Z Z N2 N1 N0 NB2 NB1 NB0 IBN VBN ACT SLP zmirror

* n1 mirror loop compensation
* The PMOS half has its capacitor inside the mirror. Each pole of this mirror adds loop delay,
* so it is kept as fast as its margin allows.
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ 0.22 pF, the saturated units raise the loop gain

* wire load estimate of the follower and mirror
* The follower and mirror cells carry no wire loads, because conveyor B is drawn from them.
* Each figure is the extracted capacitance of the same net in conveyor B.
CwGP GP VSS 38f
CwGN GN VSS 31f
CwX X VSS 42f
CwCP CP VSS 42f
CwCN CN VSS 42f
CwZ Z VSS 52f
CwDN DN VSS 12f
CwDP DP VSS 19f
.ends conveyor_a
