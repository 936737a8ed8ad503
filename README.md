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

Every figure below except the Z gain row comes from the schematic (transistor netlists with junction areas and estimated wire loads), simulated in ngspice, and the Verilog-A model has not been simulated yet. Unless the table says otherwise, the figures come from `signoff run signoff/nepconveyorfilter.toml` on the schematic. Conveyor B is now drawn, and that configuration simulates its extracted netlist (capacitance only) in every bench of the filter. So far only the response bench has been run on its current layout, at tt: the f0 ratio error reads 0.86 %, the Q error 3.95 % and the attenuation at 10 f0 37.2 dB. The sleep and start-up figures come from `signoff sim signoff/nepconveyorfilter.toml BENCH --corner CORNER` after the last change to the Z mirror's sleep clamps and to the start-up reading. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C). Limits that are not met are listed in `signoff/pending`.

| Figure | Specification's limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0(n)/f0(1) error, worst of n = 2 to 8 | ≤ 3 % | 1.27 % | 1.82 % | 1.33 % | response |
| f0 ratio error, 20 mismatch samples at tt | ≤ 3 % | 4.38 % worst, 1 sample outside | | | response |
| Q error against 0.707, worst of n = 1 to 8 | ≤ 10 % | 4.95 % | 4.33 % | 9.97 % | response |
| Q error, 20 mismatch samples at tt | ≤ 10 % | 12.9 % worst, 3 samples outside | | | response |
| Attenuation at 10 f0, n = 8 | ≥ 36 dB | 37.3 dB | 37.7 dB | 38.9 dB | response |
| f0 at n = 1 and n = 8 (not trimmed) | 25 kHz, 200 kHz nominal | 24.7 kHz, 195.3 kHz | 20.4 kHz, 160.0 kHz | 30.0 kHz, 236.5 kHz | response |
| Analog supply current, n = 8 | ≤ 120 uA | 92.9 uA | | | supply |
| Settling from EN to 1 % of a 0.4 V step, n = 8 | ≤ 10 us | 6.1 us | 7.7 us | 5.0 us | wake |
| Start-up (bias within 5 %, each X within 5 mV of Y) | ≤ 3 us | 4.4 us | 0.83 us | 4.2 us | wake |
| Power-down analog supply current, VDDD 1.62 V and 1.98 V | ≤ 1 uA | | | 0.49 uA | sleep |
| Self-test frequency against the AC f0, n = 8 | ≤ 5 % | 2.10 % (code 321) | 1.26 % (code 395) | 2.14 % (code 265) | selftest |
| Self-test with IN at VMID + 0.05 V and + 0.15 V | ≤ 5 % | 1.78 %, 1.78 % | | | selftest |
| Phase margin, worst loop, n = 8 | ≥ 60° | 62.6° | 0° (no unity crossing) | 60.7° | loop |
| Phase margin, worst loop, n = 1, n3 = 8 and n3 = 1 | ≥ 60° | 0° (no unity crossing) | 0° (no unity crossing) | 0° (no unity crossing) | loop |
| Passband gain at f0/10, 1 Vpp, woken by the sequencer, n = 8 | ±0.3 dB | −0.078 dB | −0.038 dB | −0.147 dB | system |
| Header drop at the class-AB peaks, 1 Vpp tone | | 7.7 mV | 6.8 mV | 9.1 mV | system |
| THD, 1 Vpp at f0/10, n = 8 (stretch) | ≤ −55 dBc | −47.6 dBc | | | thd |
| Loop Z gain g(n)/g(1) against n, conveyor B alone, extracted layout | ≤ 3 % | 0.47 % | 0.21 % | 0.85 % | zgain (`signoff run signoff/conveyor_b.toml`) |

The sleep figures at tt and ss_cold are in the sign-off report of each CI run (`build/signoff/nepconveyorfilter/report.json`).

The phase margins come from `signoff sim signoff/nepconveyorfilter.toml loop --corner CORNER` on this revision. The loop bench wires both conveyors as in the filter and opens each follower and mirror loop in place at its own operating current. A loop whose gain never reaches 1 between 10 Hz and 1 GHz has no regulation and counts as 0°. At n = 1 the n3 mirror's PMOS half reads so at tt and ff_hot (−3.0 dB and −8.8 dB) and its NMOS half at ss_cold (−13.3 dB). At ss_cold the NMOS halves of the n1 and n2 mirrors read so at every code (−0.7 dB).

The block benches also run once at nine crossings of the supply, temperature, transistor and passive ranges (for example ss at 1.62 V and 125 °C with low R and C), outside CI. `crossings/results.md` holds the table of the last run. `signoff/crossings.toml` holds the q, f0_ratio, attenuation and selftest rows at the six crossings where one of them missed, so CI runs them there.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.62 V to 1.98 V |
| VSS | supply | Ground |
| VDDD | supply | Logic supply, 1.62 V to 1.98 V |
| IN | input | Filter input. Its DC level must stay within VMID ± 0.5 V, because OUT tracks it. During TEST, hold IN at VMID + 0.1 V ± 0.05 V |
| OUT | output | Low-pass output, a capacitor node with no buffer. The ADC's sampling capacitor (1 pF) must be connected and tracking from EN, because it is part of C1 |
| VMID | input | Mid-supply reference, VDDA/2 through at most 100 Ω |
| IBIAS | input | 1 uA reference current into the pin, switched off with EN by the chip's reference. The IP clamps the pin to VSS in sleep |
| CLK | input | 8 MHz clock, VDDD levels |
| RST_N | input | Active-low reset of the logic |
| EN | input | High to wake the filter. Low puts it to sleep at once |
| TEST | input | High at wake to start the self-test |
| N[2:0] | input | f0 code, n = N + 1 |
| Q[2:0] | input | Damping code, n3 = Q + 1 (7 in normal use) |
| CODE[11:0] | output | Self-test count, f_osc = 64 MHz / CODE. 4095 flags an overflow |
| DONE | output | High when CODE is valid, until EN falls |

## Operation

EN high turns the supply headers on at once and starts the chip's reference. The sequencer keeps OUT and BP held at VMID for 8 clock cycles (1 us), so the followers and bias are running when the filter is released. The output then settles to the input within 10 us. EN low asserts the hold and turns the headers off at once, which leaves only leakage on VDDA.

For the self-test, hold TEST high at wake. The logic sets n3 to 1 and the conveyor adds a reversed, limited damping path, so the biquad oscillates near f0. The comparator squares BP against VMID, the logic skips 4 periods and counts CLK over the next 8 into CODE, and DONE rises. At n = 8 a good part reads about 320.

## Building and testing

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | Builds the logic and runs every bench of the whole IP at the typical corner, printing its figures |
| `make layout` | Draws conveyor B in Magic from the schematic decks into `build/layout/conveyor_b.gds` |
| `make layout-plot` | Redraws the picture of the layout in `doc/` with KLayout |
| `make test` | Builds the logic and the layout, runs the project's own tests (`tests/`), then `signoff run` on each configuration in `signoff/` |
| `make crossings` | Runs the response, loop, wake, sleep, selftest and zgain benches once at every crossing in `crossings/crossings.toml` and writes `crossings/results.md` |

`.ci/run` installs what the build uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, the top wiring (`filter_core.spice`, `nepconveyorfilter.spice`) and the logic's co-simulation view (`control_logic.spice`) |
| rtl/ | The control logic in SystemVerilog and its d_cosim wrapper |
| benches/ | One ngspice deck a bench, with the shared bench sources in `benches/include/` |
| scripts/ | Measurements run after a bench (`thd.py`) and the layout picture (`plot_layout.py`) |
| layout/ | The Magic script that draws conveyor B |
| signoff/ | The sign-off configurations, the specification's locked limits and the list of open items |
| tests/ | Tests of the project's own measurements, with their inputs in `tests/cases/` |
| crossings/ | The corners of the crossings run and its last results |
| doc/ | The design review table, the design notes, the layout notes and the layout picture |

## References

- Z. Omasta, Selected Methods of Frequency Filter Design with Innovative Active Elements, master's thesis, Brno University of Technology, 2009: section 7 (signal-flow-graph design, characteristic equation 7.7) and section 3 (CCII and its variable-gain forms).
- Electronically controlled analogue filters with modern active elements, doctoral thesis summary, Brno University of Technology: section 4.1 (dynamic range of the internal nodes, which sets C2/C1 = 4).
- D. Yu. Denisenko, N. N. Prokopenko, Yu. I. Ivanov, Functional Properties and Frequency Characteristics of Low-Sensitivity Active RC Filters on Micropower Operational Amplifiers, Mikroelektronika, 2019: section 2 (how an integrator's finite gain-bandwidth moves f0 and Q).
