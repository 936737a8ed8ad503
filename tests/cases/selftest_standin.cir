selftest measurement stand-in: known AC f0 and a fixed count
* The AC reference is an ideal low-pass at f0ac. The self-test part holds the code bits at
* the value given and raises DONE at 50 us.
.param f0ac=205k code=320 vdd=1.8 done_at=50u
.param cval=1n lval={1/((2*3.14159265*f0ac)**2*cval)} rval={sqrt(lval/cval)/0.70711}
VINAC inac 0 dc 0.9 ac 1
R1 inac a {rval}
L1 a outac {lval}
C1 outac 0 {cval}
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
