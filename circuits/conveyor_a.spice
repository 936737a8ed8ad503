* Conveyor A, Z sinking n/4 of the X current

.subckt conveyor_a VDDA_SW VDDA VSS Y X FB Z N2 N1 N0 NB2 NB1 NB0 IBN ACT SLP

* follower with quarter copies
XF VDDA_SW VDDA VSS Y FB X CP CN GP GN VCASP VCASN VBN IBN ACT SLP follower

* n1 mirror, both halves onto Z
XZ VDDA_SW VDDA VSS CP CN DN DN DP DP Z Z N2 N1 N0 NB2 NB1 NB0 IBN VBN ACT SLP zmirror

* wire load estimate
CwCP CP VSS 5f
CwCN CN VSS 5f
.ends conveyor_a
