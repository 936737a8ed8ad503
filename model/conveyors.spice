* Conveyor models in the pin order of the transistor conveyors

* The model cards conveyor_a_fit and conveyor_b_fit come from the fit of the model bench.
* Pins that only serve the transistor circuit (bias, sleep, mirror loop links) are tied off
* through 1 GOhm, so that a node that has nothing else on it is never left floating.

.subckt conveyor_a VDDA_SW VDDA VSS Y X FB Z N2 N1 N0 NB2 NB1 NB0 IBN ACT SLP DN SN DP SP CPD CPS
NA VDDA_SW VSS Y X Z VSS VSS VSS N2 N1 N0 VSS VSS VSS conveyor_a_fit
RFB FB X 1G
RIBN IBN VSS 1G
RDN DN VSS 1G
RSN SN VSS 1G
RDP DP VSS 1G
RSP SP VSS 1G
RCPD CPD VSS 1G
RCPS CPS VSS 1G
.ends conveyor_a

.subckt conveyor_b VDDA_SW VDDA VSS Y X FB ZOUT ZBP N2 N1 N0 NB2 NB1 NB0 Q2 Q1 Q0 QB2 QB1 QB0 TEST IBN ACT SLP VMID
+ DN2 SN2 DP2 SP2 DN3 SN3 DP3 SP3 CPD CPS RNDO RNSO RPDO RPSO
NB VDDA_SW VSS Y X ZOUT ZBP VMID TEST N2 N1 N0 Q2 Q1 Q0 conveyor_b_fit
* Start the operating point with both integrator nodes at half supply. The Z outputs are
* ideal currents, and from another start the solver can settle on BP tens of volts away.
.nodeset v(ZOUT)={vdd/2} v(ZBP)={vdd/2}
RFB FB X 1G
RIBN IBN VSS 1G
RDN2 DN2 VSS 1G
RSN2 SN2 VSS 1G
RDP2 DP2 VSS 1G
RSP2 SP2 VSS 1G
RDN3 DN3 VSS 1G
RSN3 SN3 VSS 1G
RDP3 DP3 VSS 1G
RSP3 SP3 VSS 1G
RCPD CPD VSS 1G
RCPS CPS VSS 1G
RRNDO RNDO VSS 1G
RRNSO RNSO VSS 1G
RRPDO RPDO VSS 1G
RRPSO RPSO VSS 1G
.ends conveyor_b
