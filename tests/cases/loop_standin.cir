loop measurement stand-in: six two-pole loops with known margins
* Each loop has a DC gain of 1000, a pole at 1 kHz and a second pole set by its own parameter.
.param vdd=1.8 p2_0=1e6 p2_1=1e6 p2_2=1e6 p2_3=1e6 p2_4=1e6 p2_5=1e6
VDD vdd 0 {vdd}
VYA ya 0 0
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
IQP iqp 0 0
RQP iqp 0 1k
IQN iqn 0 0
RQN iqn 0 1k
VPA fba xa dc 0 ac 0
E1_0 m1_0 0 fba 0 -1000
R1_0 m1_0 m2_0 1k
C1_0 m2_0 0 {1/(2*3.14159265*1k*1k)}
E2_0 m3_0 0 m2_0 0 1
R2_0 m3_0 xa 1k
C2_0 xa 0 {1/(2*3.14159265*1k*p2_0)}
VPB fbb xb dc 0 ac 0
E1_1 m1_1 0 fbb 0 -1000
R1_1 m1_1 m2_1 1k
C1_1 m2_1 0 {1/(2*3.14159265*1k*1k)}
E2_1 m3_1 0 m2_1 0 1
R2_1 m3_1 xb 1k
C2_1 xb 0 {1/(2*3.14159265*1k*p2_1)}
VPMN snm dnm dc 0 ac 0
E1_2 m1_2 0 snm 0 -1000
R1_2 m1_2 m2_2 1k
C1_2 m2_2 0 {1/(2*3.14159265*1k*1k)}
E2_2 m3_2 0 m2_2 0 1
R2_2 m3_2 dnm 1k
C2_2 dnm 0 {1/(2*3.14159265*1k*p2_2)}
VPMP spm dpm dc 0 ac 0
E1_3 m1_3 0 spm 0 -1000
R1_3 m1_3 m2_3 1k
C1_3 m2_3 0 {1/(2*3.14159265*1k*1k)}
E2_3 m3_3 0 m2_3 0 1
R2_3 m3_3 dpm 1k
C2_3 dpm 0 {1/(2*3.14159265*1k*p2_3)}
VPQN snq dnq dc 0 ac 0
E1_4 m1_4 0 snq 0 -1000
R1_4 m1_4 m2_4 1k
C1_4 m2_4 0 {1/(2*3.14159265*1k*1k)}
E2_4 m3_4 0 m2_4 0 1
R2_4 m3_4 dnq 1k
C2_4 dnq 0 {1/(2*3.14159265*1k*p2_4)}
VPQP spq dpq dc 0 ac 0
E1_5 m1_5 0 spq 0 -1000
R1_5 m1_5 m2_5 1k
C1_5 m2_5 0 {1/(2*3.14159265*1k*1k)}
E2_5 m3_5 0 m2_5 0 1
R2_5 m3_5 dpq 1k
C2_5 dpq 0 {1/(2*3.14159265*1k*p2_5)}
