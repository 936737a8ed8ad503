loop measurement stand-in: twelve two-pole loops with known margins
* Each loop has a DC gain set by its own parameter, a pole at 1 kHz and a second pole set
* by its own parameter. The gain of the first loop is scaled by 1 + n8_gain_0 while the N code
* is 8, and that of the ZOUT NMOS loop by 1 + yhigh_gain_10 while Y sits 0.4 V above VMID.
.param vdd=1.8 p2_0=1e6 p2_1=1e6 p2_2=1e6 p2_3=1e6 p2_4=1e6 p2_5=1e6 p2_6=1e6 p2_7=1e6 p2_8=1e6 p2_9=1e6 p2_10=1e6 p2_11=1e6
.param zlag_a=2 zlag_b=0.5 zsign_a=1 zsign_b=-1 n8_gain_0=0 yhigh_gain_10=0
.param gain_0=1000 gain_1=1000 gain_2=1000 gain_3=1000 gain_4=1000 gain_5=1000 gain_6=1000 gain_7=1000 gain_8=1000 gain_9=1000 gain_10=1000 gain_11=1000
VDD vdd 0 {vdd}
VYA ya 0 0
VYB yb 0 0
VN0 vn0 0 0
VN1 vn1 0 0
VN2 vn2 0 0
VNB0 vnb0 0 0
VNB1 vnb1 0 0
VNB2 vnb2 0 0
VQ0 vq0 0 0
VQ1 vq1 0 0
VQ2 vq2 0 0
VQB0 vqb0 0 0
VQB1 vqb1 0 0
VQB2 vqb2 0 0
VP_FOLLOWER_A s_follower_a d_follower_a dc 0 ac 0
II_FOLLOWER_A 0 s_follower_a dc 0 ac 0
B1_0 m1_0 0 V = -gain_0*(1 + n8_gain_0*v(vn0)/1.8)*v(s_follower_a)
R1_0 m1_0 m2_0 1k
C1_0 m2_0 0 {1/(2*3.14159265*1k*1k)}
E2_0 m3_0 0 m2_0 0 1
R2_0 m3_0 d_follower_a 1k
C2_0 d_follower_a 0 {1/(2*3.14159265*1k*p2_0)}
VP_FOLLOWER_B s_follower_b d_follower_b dc 0 ac 0
II_FOLLOWER_B 0 s_follower_b dc 0 ac 0
E1_1 m1_1 0 s_follower_b 0 {-gain_1}
R1_1 m1_1 m2_1 1k
C1_1 m2_1 0 {1/(2*3.14159265*1k*1k)}
E2_1 m3_1 0 m2_1 0 1
R2_1 m3_1 d_follower_b 1k
C2_1 d_follower_b 0 {1/(2*3.14159265*1k*p2_1)}
VP_MIRROR_N1_NMOS s_mirror_n1_nmos d_mirror_n1_nmos dc 0 ac 0
II_MIRROR_N1_NMOS 0 s_mirror_n1_nmos dc 0 ac 0
E1_2 m1_2 0 s_mirror_n1_nmos 0 {-gain_2}
R1_2 m1_2 m2_2 1k
C1_2 m2_2 0 {1/(2*3.14159265*1k*1k)}
E2_2 m3_2 0 m2_2 0 1
R2_2 m3_2 d_mirror_n1_nmos 1k
C2_2 d_mirror_n1_nmos 0 {1/(2*3.14159265*1k*p2_2)}
VP_MIRROR_N1_PMOS s_mirror_n1_pmos d_mirror_n1_pmos dc 0 ac 0
II_MIRROR_N1_PMOS 0 s_mirror_n1_pmos dc 0 ac 0
E1_3 m1_3 0 s_mirror_n1_pmos 0 {-gain_3}
R1_3 m1_3 m2_3 1k
C1_3 m2_3 0 {1/(2*3.14159265*1k*1k)}
E2_3 m3_3 0 m2_3 0 1
R2_3 m3_3 d_mirror_n1_pmos 1k
C2_3 d_mirror_n1_pmos 0 {1/(2*3.14159265*1k*p2_3)}
VP_MIRROR_N2_NMOS s_mirror_n2_nmos d_mirror_n2_nmos dc 0 ac 0
II_MIRROR_N2_NMOS 0 s_mirror_n2_nmos dc 0 ac 0
E1_4 m1_4 0 s_mirror_n2_nmos 0 {-gain_4}
R1_4 m1_4 m2_4 1k
C1_4 m2_4 0 {1/(2*3.14159265*1k*1k)}
E2_4 m3_4 0 m2_4 0 1
R2_4 m3_4 d_mirror_n2_nmos 1k
C2_4 d_mirror_n2_nmos 0 {1/(2*3.14159265*1k*p2_4)}
VP_MIRROR_N2_PMOS s_mirror_n2_pmos d_mirror_n2_pmos dc 0 ac 0
II_MIRROR_N2_PMOS 0 s_mirror_n2_pmos dc 0 ac 0
E1_5 m1_5 0 s_mirror_n2_pmos 0 {-gain_5}
R1_5 m1_5 m2_5 1k
C1_5 m2_5 0 {1/(2*3.14159265*1k*1k)}
E2_5 m3_5 0 m2_5 0 1
R2_5 m3_5 d_mirror_n2_pmos 1k
C2_5 d_mirror_n2_pmos 0 {1/(2*3.14159265*1k*p2_5)}
VP_MIRROR_N3_NMOS s_mirror_n3_nmos d_mirror_n3_nmos dc 0 ac 0
II_MIRROR_N3_NMOS 0 s_mirror_n3_nmos dc 0 ac 0
E1_6 m1_6 0 s_mirror_n3_nmos 0 {-gain_6}
R1_6 m1_6 m2_6 1k
C1_6 m2_6 0 {1/(2*3.14159265*1k*1k)}
E2_6 m3_6 0 m2_6 0 1
R2_6 m3_6 d_mirror_n3_nmos 1k
C2_6 d_mirror_n3_nmos 0 {1/(2*3.14159265*1k*p2_6)}
VP_MIRROR_N3_PMOS s_mirror_n3_pmos d_mirror_n3_pmos dc 0 ac 0
II_MIRROR_N3_PMOS 0 s_mirror_n3_pmos dc 0 ac 0
E1_7 m1_7 0 s_mirror_n3_pmos 0 {-gain_7}
R1_7 m1_7 m2_7 1k
C1_7 m2_7 0 {1/(2*3.14159265*1k*1k)}
E2_7 m3_7 0 m2_7 0 1
R2_7 m3_7 d_mirror_n3_pmos 1k
C2_7 d_mirror_n3_pmos 0 {1/(2*3.14159265*1k*p2_7)}
VP_COPY_A s_copy_a d_copy_a dc 0 ac 0
II_COPY_A 0 s_copy_a dc 0 ac 0
E1_8 m1_8 0 s_copy_a 0 {-gain_8}
R1_8 m1_8 m2_8 1k
C1_8 m2_8 0 {1/(2*3.14159265*1k*1k)}
E2_8 m3_8 0 m2_8 0 1
R2_8 m3_8 d_copy_a 1k
C2_8 d_copy_a 0 {1/(2*3.14159265*1k*p2_8)}
VP_COPY_B s_copy_b d_copy_b dc 0 ac 0
II_COPY_B 0 s_copy_b dc 0 ac 0
E1_9 m1_9 0 s_copy_b 0 {-gain_9}
R1_9 m1_9 m2_9 1k
C1_9 m2_9 0 {1/(2*3.14159265*1k*1k)}
E2_9 m3_9 0 m2_9 0 1
R2_9 m3_9 d_copy_b 1k
C2_9 d_copy_b 0 {1/(2*3.14159265*1k*p2_9)}
VP_ZOUT_NMOS s_zout_nmos d_zout_nmos dc 0 ac 0
II_ZOUT_NMOS 0 s_zout_nmos dc 0 ac 0
B1_10 m1_10 0 V = -gain_10*(1 + yhigh_gain_10*max(v(yb), 0)/0.4)*v(s_zout_nmos)
R1_10 m1_10 m2_10 1k
C1_10 m2_10 0 {1/(2*3.14159265*1k*1k)}
E2_10 m3_10 0 m2_10 0 1
R2_10 m3_10 d_zout_nmos 1k
C2_10 d_zout_nmos 0 {1/(2*3.14159265*1k*p2_10)}
VP_ZOUT_PMOS s_zout_pmos d_zout_pmos dc 0 ac 0
II_ZOUT_PMOS 0 s_zout_pmos dc 0 ac 0
E1_11 m1_11 0 s_zout_pmos 0 {-gain_11}
R1_11 m1_11 m2_11 1k
C1_11 m2_11 0 {1/(2*3.14159265*1k*1k)}
E2_11 m3_11 0 m2_11 0 1
R2_11 m3_11 d_zout_pmos 1k
C2_11 d_zout_pmos 0 {1/(2*3.14159265*1k*p2_11)}
* Z currents that lag each Y by a known phase at 200 kHz, with opposite signs
VZA za 0 0
EZA zra 0 ya 0 1
RZA zra zca 1k
CZA zca 0 {tan(zlag_a*3.14159265/180)/(2*3.14159265*200k*1k)}
GZA za 0 zca 0 {zsign_a*1m}
VZOUT zout 0 0
EZB zrb 0 yb 0 1
RZB zrb zcb 1k
CZB zcb 0 {tan(zlag_b*3.14159265/180)/(2*3.14159265*200k*1k)}
GZB zout 0 zcb 0 {zsign_b*1m}
