# nepconveyorfilter

nepconveyorfilter is a programmable second-order Butterworth low-pass filter for the sensor ADC of an industrial transmitter chip on SKY130. Its pole frequency is f0 = n × 25 kHz, with n = 1 to 8 set by a 3-bit code, and its Q is 0.707. It is powered only for each conversion, so it wakes within 10 us and sleeps at leakage. A built-in self-test turns the biquad into an oscillator near f0 and counts its period against the 8 MHz clock.

The filter is a two-integrator loop of two second-generation current conveyors (CCII). Each conveyor is a rail-to-rail class-AB follower from Y to X whose output current is copied, through regulated low-impedance mirrors, into binary-weighted Z arrays with a gain of n/k. The loop is derived by the signal-flow-graph method, so its characteristic polynomial is D = n1 n2 G1' G2' + n2 n3 p C1 G1' + p² C1 C2. With n1 = n2 = n, f0 scales by n while Q = sqrt(G2' C2 / (G1' C1)) / n3 holds, with n3 = 8 in normal use.

```
          R2 28.1 k                                                   R1 56.2 k
  IN ---/\/\/--- X_A [conveyor_a, Y_A = OUT]      [conveyor_b, Y_B = BP] X_B ---/\/\/--- VMID
                     Z_A- (n/4) -------------> BP <---- damping Z- (n n3/16)
                                                OUT <-- Z_B+ (n/16)
  OUT: C1 = 9 pF MIM + 1 pF ADC load to VSS      BP: C2 = 40 pF MIM to VSS
  powerdown: two pfet_01v8 headers VDDA -> VDDA_SW, hold gates OUT/BP -> VMID while HOLD
  bias: IBIAS mirrored to each block   comparator: BP against VMID in self-test
  control (SystemVerilog): wake sequencer, code paths, self-test counter
```

## Results

The figures below come from `signoff sim CONFIGURATION BENCH --corner CORNER` runs of revision 2273814, whose circuits and benches are those of this revision, one bench at one corner, with conveyor B simulated from its extracted layout (capacitance only) and every other block from its schematic (transistor netlists with junction areas and estimated wire loads). The model rows come from the Verilog-A conveyor model that the model bench fits at the same corner. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C). The mismatch rows take the worst of the 20 fixed-seed samples that `signoff` draws at each corner (seeds 1 to 20, the same in every run and in CI). Limits that are not met are listed in `signoff/pending`. The CI run of revision c52e6fa ended in SIGNOFF PASS for both configurations in 2661 s on 8 cores, which is over the 30 minutes that CI should take (see the design notes).

| Figure | Specification's limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0(n)/f0(1) error, worst of n = 2 to 8 | ≤ 3 % | 0.88 % | 0.90 % | 0.80 % | response |
| Q error against 0.707, worst of n = 1 to 8 | ≤ 10 % | 2.61 % | 1.72 % | 4.23 % | response |
| Attenuation at 10 f0, n = 8 | ≥ 36 dB | 40.7 dB | 40.8 dB | 43.2 dB | response |
| f0 ratio error, worst of 20 mismatch samples | ≤ 3 % | 2.20 % | 2.37 % | 1.94 % | response |
| Q error, worst of 20 mismatch samples | ≤ 10 % | 6.19 % | 8.44 % | 7.99 % | response |
| Attenuation at 10 f0, worst of 20 mismatch samples | ≥ 36 dB | 40.2 dB | 40.6 dB | 41.7 dB | response |
| f0 at n = 1 and n = 8 (not trimmed) | 25 kHz, 200 kHz nominal | 24.96 kHz, 201.4 kHz | 20.36 kHz, 164.3 kHz | 30.87 kHz, 245.9 kHz | response |
| Analog supply current, n = 8 | ≤ 120 uA | 99.2 uA | | | supply |
| Analog supply current, n = 8, 20 mismatch samples | ≤ 120 uA | 90.9 uA to 113.0 uA | | | supply_short |
| Settling from EN to 1 % of a 0.4 V step, n = 8 | ≤ 10 us | 4.31 us | 5.51 us | 3.94 us | wake |
| Start-up (bias within 5 %, each X within 5 mV of Y), n = 8 and n = 1 | ≤ 3 us | 0.88 us, 0.94 us | 0.99 us, 0.99 us | 0.97 us, 0.96 us | wake |
| Start-up about each follower's own offset, and settling, 20 mismatch samples | ≤ 3 us, ≤ 10 us | 0.82 us to 1.02 us, 4.09 us to 4.61 us | | | wake_short |
| Self-test frequency against the AC f0, n = 8 | ≤ 5 % | 2.50 % (code 310) | 2.24 % (code 381) | 3.71 % (code 251) | selftest |
| Self-test with IN at VMID + 0.05 V and + 0.15 V | ≤ 5 % | 2.50 %, 2.50 % | 2.24 %, 2.24 % | 3.71 %, 3.71 % | selftest |
| Phase margin, worst loop, n = 8 | ≥ 60° | 72.3° | 77.5° | 70.4° | loop |
| Passband gain at f0/10, 1 Vpp, woken by the sequencer, n = 8 | ±0.3 dB | −0.022 dB | −0.034 dB | −0.014 dB | system |
| THD, 1 Vpp at f0/10, n = 8 (stretch) | ≤ −55 dBc | −59.8 dBc | | | thd |
| Model f0 against the transistors, worst of n = 1 to 8 | ≤ 2 % | 0.90 % | 0.78 % | 1.08 % | model |
| Model f0(n)/f0(1) error, worst of n = 2 to 8 | ≤ 3 % | 0.57 % | 0.64 % | 1.12 % | model |
| Logic testbench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | logic, logic_reset |
| Logic worst setup slack (slow) and hold slack (fast), 5 % derate | ≥ 0 ns | 72.68 ns, 0.101 ns | | | flow |
| Logic routing violations (DRC, antenna, unrouted) | 0 | 0 | | | flow |

The model's records, too long for CI, are in `records/` (`make records` of revision 504e0b1, whose circuits are those of this revision, tt). Its THD for 1 Vpp runs from −71.0 to −48.8 dBc between f0/20 and f0 at n = 1 and n = 8, and reads −65.1 dBc at f0/10 and n = 8 where the transistors read −59.8 dBc in the same run. Its self-test code runs from 2568 at n = 1 to 308 at n = 8, where the transistors read 310. The datasheet is `doc/datasheet.md`.

The sleep current, the phase margins at n = 1 and the Z gain of conveyor B alone are judged in the same runs and in every CI run, and their figures are in the sign-off report (`build/signoff/NAME/report.json`).

The loop bench wires both conveyors as in the filter, with the lead branch at X of conveyor A, and opens every feedback loop in place at its own operating current: both followers, the two halves of each Z mirror, the copy cascode amplifier of each follower and the two ZOUT leg cascode amplifiers of conveyor B. It reads each return ratio from a voltage and a current injection, so the load of the sensing gate stays on its node, at n = 8 and n = 1 and with the Y inputs at VMID and 0.4 V above and below it. A loop whose gain never reaches 1 between 10 Hz and 1 GHz has no regulation and counts as 0°. The design notes give the margin and gain of each loop.

The block benches also run once at fourteen crossings of the supply, temperature, transistor and passive ranges (for example ss at 1.62 V and 125 °C with low R and C, fs at 1.62 V and −40 °C with low R and C, and sf at 1.62 V and −40 °C with low R and C). `make crossings` writes the table of its last run to `crossings/results.md`, and `make crossings-signoff` runs the response, selftest, loop, wake and model rows at every crossing through `signoff run crossings/signoff.toml`. Both stay outside CI, which they would lengthen by more than 20 minutes. In the `make crossings` run of revision 2273814 every row is met at the first ten crossings: the Q error reads 8.42 % at worst, the f0 ratio error 1.91 %, the attenuation at 10 f0 39.9 dB at least, the self-test error 3.76 %, the worst phase margin 68.1°, the start-up 1.08 us, the settling 5.56 us and the model's f0 error 1.16 %.

`make sweep` runs the response, loop and wake benches once at all 40 combinations of process (tt, ss, ff, sf, fs), supply end, temperature end and R and C end, outside CI, and writes `sweep/results.md` with the worst of each figure and its corner. In its run of revision 824d803 (3260 s with three jobs) every row is met at all 40 corners: the Q error reads 8.13 % at worst, the f0 ratio error 1.91 %, the attenuation at 10 f0 39.8 dB at least, the settling 6.82 us, the start-up 2.40 us and the worst phase margin 61.6°.

## Operation

EN high turns the supply headers on at once and starts the chip's reference. The sequencer keeps OUT and BP held at VMID until the tenth CLK edge after EN rises (1.125 to 1.25 us), so the followers and bias are running when the filter is released. The logic's clear is asserted at once by EN low or RST_N low and released through a two-flop synchroniser on CLK, so EN may rise at any phase of CLK. The output then settles to the input within 10 us. EN low asserts the hold and turns the headers off at once, which leaves only leakage on VDDA.

For the self-test, hold TEST high at wake. It passes straight through to the analog side from EN's rise and is captured on the third CLK edge. The logic sets n3 to 1 and turns on a weak-inversion differential pair on BP against VMID, whose current undamps the loop, so the biquad oscillates near f0 with its amplitude set by the pair. The comparator squares BP against VMID, the logic skips 4 periods and counts CLK over the next 8 into CODE, and DONE rises. At n = 8 a good part reads about 310 at the typical corner.

## Building and testing

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, OpenVAF, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | Builds the logic and runs every bench of the whole IP at the typical corner, printing its figures |
| `make layout` | Draws conveyor B in Magic from the schematic decks into `build/layout/conveyor_b.gds` |
| `make layout-plot` | Redraws the picture of the layout in `doc/` with KLayout |
| `make test` | Builds the logic and the layout, runs the project's own tests (`tests/`), then `signoff run` on each configuration in `signoff/` |
| `make logic`, `make logic-reset` | Run the self-checking logic testbench and the reset test in Icarus |
| `make flow` | Takes the logic through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners (`NUM_CORES` cores) |
| `make records` | Fits the model at one corner (`CORNER`, default tt) and writes the THD and self-test records in `records/` |
| `make plots`, `make model-plots` | Run the response and wake benches at tt and draw the datasheet's plots in `doc/`, and draw the self-test code and THD plots from the records |
| `make crossings-signoff` | Runs `signoff` on the rows of the response, selftest, loop, wake and model benches at every crossing (`crossings/signoff.toml`), outside CI |
| `make crossings` | Runs the response, loop, wake, sleep, selftest, model and zgain benches once at every crossing in `crossings/crossings.toml` and writes `crossings/results.md` |
| `make sweep` | Runs the response, loop and wake benches once at all 40 combinations of process, supply end, temperature end and R and C end (`sweep/sweep.toml`, written by `scripts/sweep_corners.py`) and writes `sweep/results.md`, outside CI (`SWEEP_JOBS`, default 3) |

`.ci/run` installs what the build uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, the top wiring (`filter_core.spice`, `nepconveyorfilter.spice`) and the logic's co-simulation view (`control_logic.spice`) |
| rtl/ | The control logic in SystemVerilog and its d_cosim wrapper |
| flow/ | The OpenROAD flow settings, constraints and final checks of the logic |
| benches/ | One ngspice deck a bench, with the shared bench sources in `benches/include/` and the logic's testbenches in `benches/logic/` |
| scripts/ | Measurements run after a bench (`thd.py`), the command benches (self-test, model and its fit, logic, reset test, flow), the records and crossings tables, and the plots |
| model/ | The Verilog-A conveyor model and its wrappers in the conveyors' pin order |
| records/ | Records of the model too long for CI (THD across the band, self-test code at every n), written by `make records` |
| layout/ | The Magic script that draws conveyor B |
| signoff/ | The sign-off configurations, the specification's locked limits and the list of open items |
| tests/ | Tests of the project's own measurements, with their inputs in `tests/cases/` |
| crossings/ | The corners of the crossings run and its last results |
| sweep/ | The 40 corners of the sweep and its last results |
| doc/ | The datasheet and its plots, the design review table, the design notes, the layout notes and picture, the model's guide (`model.md`) and the logic's guide (`logic.md`) |

## References

- Z. Omasta, Selected Methods of Frequency Filter Design with Innovative Active Elements, master's thesis, Brno University of Technology, 2009: section 7 (signal-flow-graph design, characteristic equation 7.7) and section 3 (CCII and its variable-gain forms).
- Electronically controlled analogue filters with modern active elements, doctoral thesis summary, Brno University of Technology: section 4.1 (dynamic range of the internal nodes, which sets C2/C1 = 4).
- D. Yu. Denisenko, N. N. Prokopenko, Yu. I. Ivanov, Functional Properties and Frequency Characteristics of Low-Sensitivity Active RC Filters on Micropower Operational Amplifiers, Mikroelektronika, 2019: section 2 (how an integrator's finite gain-bandwidth moves f0 and Q).
