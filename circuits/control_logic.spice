* Control logic through d_cosim

* The compiled logic is loaded through the model control_vvp, which every deck
* that runs the logic defines, because the run folder holds the
* compiled file under a path that only the deck knows:
*   .model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=100p
* NB2 to NB0 carry n_bits and QB2 to QB0 carry q_bits. The deck must define
* .param vddd, which sets the input threshold and the output high level.

.subckt control_logic VDDD VSS CLK RST_N EN TEST N2 N1 N0 Q2 Q1 Q0 CMP
+ PWR_EN HOLD NB2 NB1 NB0 QB2 QB1 QB0 TEST_MODE CMP_EN
+ CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* Sense the inputs at half the logic supply
* A 100 ps bridge delay keeps event order without moving edges against the
* 125 ns clock period.
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(TEST VSS)
+ %vd(N2 VSS) %vd(N1 VSS) %vd(N0 VSS) %vd(Q2 VSS) %vd(Q1 VSS) %vd(Q0 VSS) %vd(CMP VSS)]
+ [clk_d rst_n_d en_d test_d n2_d n1_d n0_d q2_d q1_d q0_d cmp_d] control_in
.model control_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* Run the compiled logic
acore [clk_d rst_n_d en_d test_d n2_d n1_d n0_d q2_d q1_d q0_d cmp_d]
+ [pwr_en_d hold_d nb2_d nb1_d nb0_d qb2_d qb1_d qb0_d test_mode_d cmp_en_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ control_vvp

* Drive the outputs between VSS and the logic supply
* The 2 ns edges are slower than a standard cell's, to limit the time-step
* refinement that 23 outputs force, and still short against the clock period.
aout [pwr_en_d hold_d nb2_d nb1_d nb0_d qb2_d qb1_d qb0_d test_mode_d cmp_en_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [%vd(pwr_en_a VSS) %vd(hold_a VSS) %vd(nb2_a VSS) %vd(nb1_a VSS) %vd(nb0_a VSS)
+ %vd(qb2_a VSS) %vd(qb1_a VSS) %vd(qb0_a VSS) %vd(test_mode_a VSS) %vd(cmp_en_a VSS)
+ %vd(code11_a VSS) %vd(code10_a VSS) %vd(code9_a VSS) %vd(code8_a VSS) %vd(code7_a VSS) %vd(code6_a VSS)
+ %vd(code5_a VSS) %vd(code4_a VSS) %vd(code3_a VSS) %vd(code2_a VSS) %vd(code1_a VSS) %vd(code0_a VSS)
+ %vd(done_a VSS)] control_out
.model control_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=2n t_fall=2n

* Add the drive resistance of a small standard cell
rpwr_en pwr_en_a PWR_EN 1k
rhold hold_a HOLD 1k
rnb2 nb2_a NB2 1k
rnb1 nb1_a NB1 1k
rnb0 nb0_a NB0 1k
rqb2 qb2_a QB2 1k
rqb1 qb1_a QB1 1k
rqb0 qb0_a QB0 1k
rtest_mode test_mode_a TEST_MODE 1k
rcmp_en cmp_en_a CMP_EN 1k
rcode11 code11_a CODE11 1k
rcode10 code10_a CODE10 1k
rcode9 code9_a CODE9 1k
rcode8 code8_a CODE8 1k
rcode7 code7_a CODE7 1k
rcode6 code6_a CODE6 1k
rcode5 code5_a CODE5 1k
rcode4 code4_a CODE4 1k
rcode3 code3_a CODE3 1k
rcode2 code2_a CODE2 1k
rcode1 code1_a CODE1 1k
rcode0 code0_a CODE0 1k
rdone done_a DONE 1k

.ends control_logic
