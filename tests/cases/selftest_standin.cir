selftest measurement stand-in: a fixed count
* The code bits hold the value given and DONE rises at done_at.
.param code=320 vdd=1.8 done_at=50u
VDONE done 0 PWL(0 0 {done_at} 0 {done_at+5n} 1.8)
VC11 code11 0 {1.8*(floor(code/2048)-2*floor(code/4096))}
VC10 code10 0 {1.8*(floor(code/1024)-2*floor(code/2048))}
VC9 code9 0 {1.8*(floor(code/512)-2*floor(code/1024))}
VC8 code8 0 {1.8*(floor(code/256)-2*floor(code/512))}
VC7 code7 0 {1.8*(floor(code/128)-2*floor(code/256))}
VC6 code6 0 {1.8*(floor(code/64)-2*floor(code/128))}
VC5 code5 0 {1.8*(floor(code/32)-2*floor(code/64))}
VC4 code4 0 {1.8*(floor(code/16)-2*floor(code/32))}
VC3 code3 0 {1.8*(floor(code/8)-2*floor(code/16))}
VC2 code2 0 {1.8*(floor(code/4)-2*floor(code/8))}
VC1 code1 0 {1.8*(floor(code/2)-2*floor(code/4))}
VC0 code0 0 {1.8*(code-2*floor(code/2))}
VMID vmid 0 0.9
Xdut standin_top
.subckt standin_top
VHOLD HOLD 0 PWL(0 1.8 3u 1.8 3.005u 0)
Xcore standin_core
.ends
.subckt standin_core
VBP BP 0 SIN(0.9 0.3 200k)
.ends
