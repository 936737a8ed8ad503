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

The figures below are those of the CI run of revision 2cc067e (`.ci/run` on a clean clone with an empty HOME and nothing else running, 2410 s on 8 cores), whose circuits and benches are those of this revision. Conveyor B is simulated from its extracted layout (capacitance only) and every other block from its schematic (transistor netlists with junction areas and estimated wire loads). The model rows come from the Verilog-A conveyor model that the model bench fits at the same corner. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C), and the mismatch rows take the 20 fixed-seed samples that `signoff` draws at each corner that the row names. The run ended in SIGNOFF PASS for conveyor_b and SIGNOFF OPEN for nepconveyorfilter, whose four full-scale rows are not met and stand in `signoff/pending`. The table is the run's own summary (`build/signoff/nepconveyorfilter/spec/table.md`).

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| f0(n)/f0(1) against n, worst of n = 2 to 8 | at most 3 % | 0.80808 % | ss_cold | 0.37027 to 0.80808 % | met on the schematic |
| f0(n)/f0(1) against n, worst of n = 2 to 8, fixed-seed mismatch | at most 3 % | 1.5296 % | tt sample 8 | 0.34081 to 1.5296 % | met on the schematic |
| Q against 0.707, worst of n = 1 to 8 | at most 10 % | 2.024 % | ss_cold | 0.79922 to 2.024 % | met on the schematic |
| Q against 0.707, worst of n = 1 to 8, fixed-seed mismatch | at most 10 % | 8.1485 % | tt sample 1 | 0.64577 to 8.1485 % | met on the schematic |
| Attenuation at ten times the measured f0, n = 8 | at least 36 dB | 40.086 dB | ss_cold | 40.086 to 41.256 dB | met on the schematic |
| Analog supply current, active, n = 8 | at most 120 uA | 107.02 uA | tt | 107.02 uA | met on the schematic |
| Enable to output within 1% of its 0.4 V step, n = 8 | at most 10 us | 5.8986 us | ss_cold | 3.5724 to 5.8986 us | met on the schematic |
| Enable to every bias branch within 5% of its final current and each follower X within 5 mV of its Y | at most 3 us | 1.0675 us | ss_cold | 1.0076 to 1.0675 us | met on the schematic |
| Analog supply current in power-down, logic supply at both ends | at most 1 uA | 0.24047 uA | ff_hot vddd=1.98 | 0.00049902 to 0.24047 uA | met on the schematic |
| Self-test oscillation against the AC-measured f0, n = 8 | at most 5 % | 3.4498 % | ff_hot | 2.0108 to 3.4498 % | met on the schematic |
| Phase margin, worst of every feedback loop (both followers and each regulated mirror), n = 8 | at least 60 deg | 62.623 deg | ff_hot | 62.623 to 69.36 deg | met on the schematic |
| Whole IP with its logic, woken from sleep, gain at f0/10, n = 8 | at least -0.3, at most 0.3 dB | -0.034259 dB | ss_cold | -0.034259 to -0.01176 dB | met on the schematic |
| Whole IP with its logic, woken from sleep, gain at f0/10, n = 8, typical corner | at least -0.3, at most 0.3 dB | -0.020135 dB | tt | -0.020135 dB | met on the schematic |
| THD, 1 Vpp at f0/10, n = 8 | at most -55 dBc | -65.93 dBc | tt | -65.93 dBc | met on the schematic (stretch) |
| Verilog-A model f0 against the transistors, worst of n = 1 to 8 | at most 2 % | 1.1368 % | ff_hot | 0.91252 to 1.1368 % | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 | tt | 0 | met |
| Outputs left unknown after reset | at most 0 | 0 | tt | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 ns | 72.679 ns | tt | 72.679 ns | met |
| Worst hold slack, fast corner, 5% derate | at least 0 ns | 0.1014 ns | tt | 0.1014 ns | met |
| DRC, antenna and unrouted violations of the routed logic | at most 0 | 0 | tt | 0 | met |
| Self-test frequency error with IN at both ends of VMID + 0.1 V +/- 0.05 V | at most 5 % | 3.4498 % | ff_hot test_in_offset=0.05 | 2.0108 to 3.4498 % | met on the schematic |
| f0(n)/f0(1) against n of the model filter, its conveyors fitted at the same corner, worst of n = 2 to 8 | at most 3 % | 0.64904 % | ff_hot | 0.45475 to 0.64904 % | met on the schematic |
| f0(n)/f0(1) against n of the model filter at the typical corner, worst of n = 2 to 8 | at most 3 % | 0.45475 % | tt | 0.45475 % | met on the schematic |
| Start-up as in the startup row, woken at n = 1, where the n3 mirror runs at its lowest current | at most 3 us | 1.0615 us | ss_cold ncode=0 | 1.0073 to 1.0615 us | met on the schematic |
| Phase margin, worst loop, n = 1 with n3 = 8, where the n3 mirror runs at one eighth of its current | at least 60 deg | 63.874 deg | ff_hot | 63.874 to 67.116 deg | met on the schematic |
| Phase margin, worst loop, n = 1 with n3 = 1 | at least 60 deg | 63.874 deg | ff_hot | 63.874 to 67.116 deg | met on the schematic |
| Enable to every bias branch within 5% of its final current and each follower X within 5 mV of its Y about its own settled offset, fixed-seed mismatch | at most 3 us | 1.1286 us | tt sample 18 | 0.93585 to 1.1286 us | met on the schematic |
| Enable to output within 1% of its 0.4 V step, n = 8, fixed-seed mismatch | at most 10 us | 4.7366 us | tt sample 20 | 3.3984 to 4.7366 us | met on the schematic |
| \|OUT - IN\| at the end of the short wake, n = 8, IN 0.4 V above VMID, fixed-seed mismatch | at most 50 mV | 39.887 mV | tt sample 19 | 0.178 to 39.887 mV | met on the schematic |
| Larger of the two followers' settled X - Y offsets at the end of the short wake, fixed-seed mismatch | at most 20 mV | 10.904 mV | tt sample 7 | 1.1462 to 10.904 mV | met on the schematic |
| Analog supply current, active, n = 8, over the last 2 us of the short wake, fixed-seed mismatch | at most 120 uA | 118.19 uA | tt sample 17 | 99.953 to 118.19 uA | met on the schematic |
| Least headroom over saturation of every Z leg into BP and OUT, 1 Vpp at the corner's own f0, n = 8 | at least 0 mV | -766.26 mV | ss_cold | -766.26 to -555.09 mV | missed on the schematic |
| Gain of 1 Vpp at the corner's own f0 against the AC gain there, n = 8 | at least -0.3, at most 0.3 dB | -0.46405 dB | ss_cold | -0.46405 to -0.29419 dB | missed on the schematic |
| THD of OUT, 1 Vpp at the corner's own f0, n = 8 | at most -40 dBc | -29.223 dBc | ss_cold | -43.695 to -29.223 dBc | missed on the schematic |
| Mean of OUT against the mean of IN, 1 Vpp at the corner's own f0, n = 8 | at least -10, at most 10 mV | -27.322 mV | ss_cold | -27.322 to -3.207 mV | missed on the schematic |
| f0(n)/f0(1) against n, worst of n = 2 to 8, IN at VMID - 0.4 V | at most 3 % | 1.0169 % | ff_hot in_offset=-0.4 | 0.34136 to 1.0169 % | met on the schematic |
| f0(n)/f0(1) against n, worst of n = 2 to 8, IN at VMID + 0.4 V | at most 3 % | 0.67072 % | ff_hot in_offset=0.4 | 0.34243 to 0.67072 % | met on the schematic |

The model's records, too long for CI, are in `records/` (`make records` of revision 2cc067e, tt). Its THD for 1 Vpp runs from −64.4 to −32.2 dBc between f0/20 and f0 at n = 1 and n = 8, and reads −56.1 dBc at f0/10 and n = 8 where the transistors read −65.9 dBc in the same run, so the model overstates the second harmonic and its curve is pessimistic. Its self-test code runs from 2572 at n = 1 to 310 at n = 8, where the transistors read 313. The datasheet is `doc/datasheet.md`.

The sleep current, the phase margins at n = 1 and the Z gain of conveyor B alone are judged in the same runs and in every CI run, and their figures are in the sign-off report (`build/signoff/NAME/report.json`).

The loop bench wires both conveyors as in the filter, with the lead branch at X of conveyor A, and opens every feedback loop in place at its own operating current: both followers, the two halves of each Z mirror, the copy cascode amplifier of each follower and the two ZOUT leg cascode amplifiers of conveyor B. It reads each return ratio from a voltage and a current injection, so the load of the sensing gate stays on its node, at n = 8 and n = 1 and with the Y inputs at VMID and 0.4 V above and below it. A loop whose gain never reaches 1 between 10 Hz and 1 GHz has no regulation and counts as 0°. The design notes give the margin and gain of each loop.

The block benches also run once at sixteen crossings of the supply, temperature, transistor and passive ranges (for example ss at 1.62 V and 125 °C with low R and C, fs at 1.62 V and −40 °C with low R and C, and sf at 1.62 V and −40 °C with low R and C). `make crossings` writes the table of its last run to `crossings/results.md`, and `make crossings-signoff` runs the rows of the response, selftest, loop, wake, model and fullscale benches at every crossing through `signoff run crossings/signoff.toml`, with more rows over mismatch and the input level: 60 fixed-seed samples of the f0 ratio at ss, 1.98 V, −40 °C with high R and C, 20 samples of Q and of the f0 ratio at each of the three crossings with low R and C at 1.62 V, and IN at VMID − 0.5 V at ss, 1.62 V, 125 °C with high R and C. Both targets stay outside CI, which they would lengthen by more than 20 minutes. `crossings/results.md` is the run of revision b8eda26 at all sixteen crossings, whose circuits are those of this revision (its table was written again from that run's logs after the script learned to take the worst of a row with two limits): every row is met there but the full-scale rows, the stability rows where a cascode amplifier has no loop gain, and the model rows at sf, 1.62 V, −40 °C with low R and C, where the model's fit stops. `make crossings-signoff` was not run whole on this revision. The mismatch rows were run on their own with `signoff sim crossings/signoff.toml response --samples N` on revision b8eda26, whose circuits are those of this revision: the f0 ratio reads 0.43 % to 2.22 % over the 60 samples, and over the 20 samples Q reads 0.65 % to 9.44 % at sf, 1.62 V, −40 °C, 3.04 % to 7.69 % at fs, 1.62 V, 125 °C and 3.97 % to 9.37 % at ss, 1.62 V, 125 °C, with the f0 ratio at most 2.23 %. The row with IN at VMID − 0.5 V reads 1.76 % at ss, 1.62 V, 125 °C with high R and C in the same kind of run. The rows that are known to miss at the crossings are listed in `signoff/pending`.

`make sweep` runs the response, loop and wake benches once at all 40 combinations of process (tt, ss, ff, sf, fs), supply end, temperature end and R and C end, outside CI, and writes `sweep/results.md` with the worst of each figure and its corner. Its committed table is the run of revision b8eda26, whose circuits are those of this revision. Every Q, f0 ratio, attenuation and settling figure is met at the 40 corners (Q 6.61 % and the f0 ratio 1.24 % at worst). Start-up misses at fs, 1.62 V, 125 °C with low R and C (3.02 us), and the stability rows at eight corners where a cascode amplifier has no loop gain, and both stand in `signoff/pending`.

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
