# Control logic

The control logic wakes and sleeps the filter, passes the codes to the analog side and counts the self-test oscillation. It is synthesisable SystemVerilog in `rtl/control.sv`, runs on VDDD and is clocked by the chip's 8 MHz reference. In the transistor runs it acts through d_cosim: `make build` compiles it with its wrapper `rtl/control_cosim.sv` into `build/control.vvp`, which `circuits/control_logic.spice` loads.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 8 MHz reference |
| rst_n | in | 1 | Reset, active low, asserted asynchronously |
| en | in | 1 | Wake request, high while the filter is in use |
| test | in | 1 | Self-test request, captured at wake |
| n | in | 3 | f0 code, n = code + 1 |
| q | in | 3 | Damping code, n3 = code + 1 (7 in normal use) |
| cmp | in | 1 | Comparator output, asynchronous |
| pwr_en | out | 1 | Supply headers on, equal to en & rst_n |
| hold | out | 1 | OUT and BP held at VMID |
| n_bits | out | 3 | n, passed through |
| q_bits | out | 3 | q, or 0 (n3 = 1) in self-test |
| test_mode | out | 1 | Test pair on and damping at n3 = 1 |
| cmp_en | out | 1 | Comparator on |
| code | out | 12 | Self-test count |
| done | out | 1 | Self-test count complete |

## Wake and sleep

When en rises with rst_n high, pwr_en follows at once and the analog supply comes up. A reset gates the supply off as sleep does. Every register is cleared while en or rst_n is low. The clear is asserted asynchronously, but it is released through a two-flop synchroniser on clk, so every other register leaves reset on a clock edge with a full clock period of recovery, whatever the phase of en. The hold is released on the tenth rising clk edge after en rises, which is 1.125 us to 1.25 us after en. An en that rises within the recovery window of an edge may be taken one edge later, and the hold is then released on the eleventh edge.

When en falls or rst_n goes low, pwr_en falls and hold, test_mode, cmp_en, code and done return to their sleep levels at once. The codes n and q pass straight through to n_bits and q_bits at all times.

## Self-test

Hold test high when you raise en. The request passes straight through to test_mode from the rise of en, so the analog side sees the test codes as soon as it is powered. It is captured on the third clk edge, the first after the clear's release, and test is ignored from then until the next wake. If test is low at that edge, the wake is a normal one.

In self-test, q_bits is 0 and the comparator is on. Its output passes a two-flop synchroniser. After the hold release the logic skips four rising edges of cmp and counts clk from the fifth to the thirteenth, so the count spans eight periods of the oscillation:

    code = 8 f_CLK / f_osc = 64 MHz / f_osc, within one count

done rises with the last count, and code then holds until en falls. Read code before you drop en, because sleep clears it. The counter runs from the hold release, so an oscillator that never starts ends at 4095 with done, 4105 clk edges after en. A valid reading lies between 0 and 4094 (2560 at n = 1 and 320 at n = 8 for a nominal f0).

## Verification

| Command | Bench | What it checks |
|---|---|---|
| `make logic` | `benches/logic/control_tb.sv` | Self-checking testbench, prints `failures = N` |
| `make logic-reset` | `benches/logic/reset_tb.sv` | Reset from power-up, prints `unknown_outputs = N` |
| `make flow` | `flow/config.mk`, `flow/constraint.sdc`, `flow/final_checks.tcl` | Stock OpenROAD flow and final timing, prints slack and violations |

The same scripts run as the command benches logic, logic_reset and flow of `signoff/nepconveyorfilter.toml`, one run each, because no SPICE corner bears on them. Each writes its work files to the sign-off run's folder, or to `build/` when you run it through make.

### Testbench

The testbench wraps the logic in a behavioural model of the analog side. BP oscillates with a period of 1/(n × 25 kHz), offset at each n by a fixed-seed error of up to 2 %, and only while test_mode is set and the hold is released. Its amplitude grows to 186 mV with a time constant of half a period. The comparator squares it with ±20 mV of hysteresis and 40 ns of delay. The testbench checks the following cases and counts every failed check:

- the hold release on exactly the tenth clk edge after en, and no change of hold between edges;
- en rising at 2499 offsets from a clk edge, 50 ps apart, across one period, each followed by a captured self-test (every 25th run to done);
- en falling at every one of the first 560 cycles of a self-test, at a phase that moves from cycle to cycle, and at the first 20 cycles of a normal wake, with the sleep levels checked at once and a normal wake after each;
- test held, dropped after capture, raised after capture, raised before capture and dropped before capture;
- n and q changed at random times in normal mode and in self-test;
- an oscillator that never starts, which must end at 4095 with done on edge 4105;
- the code at all eight n against 8 periods of the model's oscillation, which must agree within one count, and the code held after done.

An RTL simulation has no recovery window, so a race between en and the clock cannot show in it. The testbench therefore also checks that the synchronised clear inside the logic (wake_rst_n) leaves reset only on a clk edge, at every offset of en. The timing of that release is judged by the recovery and removal checks of the flow.

### Reset test

The reset test instantiates the logic 216 times, once for each combination of input levels during reset: clk at 0, 1, X or running, en at 0 or 1, test and cmp at 0, 1 or X, and three settings of n and q. Every instance starts from the unknown state of power-up. rst_n goes low at 10 ns and stays low for four clock periods, and every output bit is then checked for X or Z. Reset is then released with defined inputs and a running clock, and the outputs are checked again after each of 40 cycles. en is always driven to a level, because pwr_en follows it and rst_n without a register. The codes are levels for the same reason.

### Flow

The flow is the stock OpenROAD-flow-scripts flow for sky130hd, driven by `scripts/flow_bench.py`. Synthesis reads the SystemVerilog with read_slang. The flow repairs timing at two corners of the kit's sky130_fd_sc_hd libraries, slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C), the kit's nearest to the logic supply range of 1.62 V to 1.98 V. The kit has no library of these cells at 125 °C. The die is 110 um square, and the placement is fixed by OR_SEED = 1. The flow uses NUM_CORES cores (1 if it is not set) and takes about 70 s on two.

| Constraint | Value |
|---|---|
| clk | 125 ns, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| Inputs (rst_n, en, test, n, q, cmp) | 25 ns latest and 0 ns earliest after clk, driven by sky130_fd_sc_hd__buf_2, no hold check |
| Outputs | 25 ns before the next clk, 10 fF load |
| Derate | 0.95 early and 1.05 late on every delay |

The inputs carry no hold check because none of them is launched from clk. en, rst_n and cmp pass through synchronisers, test is static when it is captured, and the codes reach only outputs. The clear from the synchroniser is launched from clk, so its recovery and removal checks at every other register are timed like any register path.

After the flow, `flow/final_checks.tcl` loads the final database and its extracted parasitics in OpenROAD with one corner at a time and the project's constraints. It reports the worst setup and hold slack (recovery and removal included), the worst recovery and removal slack at the clear pins, the antenna violations and the signal nets with no wire. The routing DRC count is read from the detailed router's log and checked against its report. The script prints the worse of the two corners for each slack.

## Results

The figures below come from `signoff sim signoff/nepconveyorfilter.toml BENCH --corner tt` runs of this revision (benches logic, logic_reset and flow). The slacks are from the routed layout with extracted parasitics.

| Figure | Specification's limit | Result |
|---|---|---|
| Testbench failures (235 607 checks) | 0 | 0 |
| Unknown outputs after reset (216 instances) | 0 | 0 |
| Worst setup slack, 5 % derate | ≥ 0 ns | 72.68 ns (slow corner) |
| Worst hold slack, 5 % derate | ≥ 0 ns | 0.101 ns (fast corner) |
| Worst recovery slack of the clear | | 99.85 ns (fast corner, en to the synchroniser) |
| Worst removal slack of the clear | | 0.101 ns (fast corner) |
| DRC, antenna and unrouted violations | 0 | 0 |

Synthesis merges test_captured into the first stage of the wake shift register, which always holds the same value, so the design has 31 flip-flops. The placed and routed design area is 1916 um² at 25 % utilisation of the core, and the stock flow puts a buffer on every port.

| n | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Model's 8 periods, in clk cycles | 2557.54 | 1289.91 | 841.01 | 645.85 | 512.88 | 434.07 | 363.37 | 324.92 |
| Code | 2558 | 1289 | 841 | 646 | 513 | 434 | 364 | 325 |

In the transistor runs of this revision at tt, with the logic through d_cosim, the system bench reads a passband gain of −0.116 dB, the wake bench a start-up of 0.90 us and a settling time of 6.39 us, with the hold released 1.148 us after en, and the selftest bench a code of 319 at n = 8, 0.76 % from the AC f0. These runs used the schematic of every block except conveyor B, which is extracted from its layout.

The routed netlist of an earlier revision, whose supply enable did not yet follow rst_n, was also run once through the same testbench, outside the make targets, with the kit's functional cell models at zero delay and the clear probe moved to the register clear_sync[1]. It made 235 607 checks with no failure. No simulation with the cells' delays was run.
