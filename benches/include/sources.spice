* bench sources

* 8 MHz clock through a kit buffer
* A deck may stop the clock after clock_cycles periods (0 runs it to the end). Every clock edge
* is a breakpoint, so a clocked microsecond costs several times an unclocked one.
.param clock_cycles=0
.subckt bench_clock CLK VDDD VSS
VCLK CLKSRC VSS PULSE(0 {vddd} 20n 2n 2n 60.5n 125n {clock_cycles})
RCLK CLKSRC CLKIN 50
Xbuf CLKIN VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__buf_2
.ends bench_clock

* chip reference, asleep with its own supply
* The reference current follows REFSUP so that nothing is forced into IBIAS while the bench
* supply is down. A run can set ibias_ua (signoff sim --at ibias_ua=1.05) to try the IBIAS
* tolerance.
.param ibias_ua=1
.subckt bench_reference IBIAS REFSUP VSS
BREF GATE VSS I = {ibias_ua*1u} * max(min(v(REFSUP)/{vdd}, 1), 0)
XMD GATE GATE REFSUP REFSUP sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO IBIAS GATE REFSUP REFSUP sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_reference
