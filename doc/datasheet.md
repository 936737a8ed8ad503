# nepconveyorfilter datasheet

nepconveyorfilter is a programmable second-order Butterworth low-pass filter for the sensor ADC of an industrial transmitter chip on SKY130. It sits between the sensor front end and the ADC and removes what would alias. You set its pole frequency with a 3-bit code to f0 = n × 25 kHz (n = 1 to 8), and its Q is 0.707. The filter is powered only while you convert, so it wakes within 10 us and draws leakage in sleep. A built-in self-test turns the filter into an oscillator near f0 and counts its period against the 8 MHz clock, so a tester can check f0 through a digital code.

Nothing is trimmed. The absolute f0 follows the kit's poly resistors and MIM capacitors (about 0.81 to 1.24 times nominal over the corners), while the steps in n, Q and the gain stay within the figures below.

## Block diagram

The filter is a two-integrator loop of two second-generation current conveyors (CCII). Each conveyor is a rail-to-rail class-AB follower from its Y input to its X terminal, and the current that leaves X is copied into binary-weighted current mirrors (the Z outputs) with a gain set by the code.

- Conveyor A has OUT on Y and reaches IN through R2 (28.1 kΩ). Its Z output sinks n/4 of the X current from the band-pass node BP.
- Conveyor B has BP on Y and reaches VMID through R1 (56.2 kΩ). One Z output sources n/16 of its X current into OUT. A second one, through the n3 mirror, sinks n n3/16 of it from BP and sets the damping.
- C1 (9 pF of MIM plus the 1 pF ADC load) integrates on OUT and C2 (40 pF of MIM) on BP, both to VSS.
- A power-down block switches the analog supply through two PMOS headers and holds OUT and BP at VMID while HOLD is asserted.
- A bias block mirrors IBIAS into every block. A comparator with hysteresis compares BP with VMID during the self-test only.
- The control logic (SystemVerilog, on VDDD) sequences the wake, passes the codes to the analog core through level shifters and counts the self-test.

The loop gives H = n1 n2 G1' G2' / (n1 n2 G1' G2' + n2 n3 p C1 G1' + p² C1 C2) with G1' = G1/16 and G2' = G2/4, where n1 and n2 are the gains of conveyors A and B. Both are set to n by the N code, and n3 by the Q code. The pole frequency then scales with n, the DC gain is 1 and Q = sqrt(G2' C2 / (G1' C1)) / n3 does not depend on n.

## Pins

The pins are those of the subcircuit nepconveyorfilter in `circuits/nepconveyorfilter.spice`.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | analog | Analog supply. The IP gates it internally and draws only leakage while EN is low. |
| VSS | ground | both | Ground of both domains and the substrate |
| VDDD | supply | logic | Logic supply of the control logic and the level shifters' inputs |
| IN | input | analog | Filter input, referred to VMID |
| OUT | output | analog | Low-pass output. OUT is the node of C1, so the ADC's sampling capacitance is part of the filter (see Operating conditions). |
| VMID | input | analog | Mid-supply reference (VDDA/2). R1 returns to it, and the hold ties OUT and BP to it. |
| IBIAS | input | analog | Bias current from the chip's reference, sunk by the IP. It is clamped to VSS while EN is low. |
| CLK | input | logic | 8 MHz clock for the wake sequencer and the self-test counter |
| RST_N | input | logic | Reset of the control logic, active low |
| EN | input | logic | High wakes the filter, low puts it to sleep |
| TEST | input | logic | High when EN rises selects the self-test |
| N2, N1, N0 | input | logic | Pole frequency code, n = N + 1 |
| Q2, Q1, Q0 | input | logic | Damping code, n3 = Q + 1. Hold Q at 7 (n3 = 8) for Q = 0.707. |
| CODE11 to CODE0 | output | logic | Self-test count of 8 MHz cycles over 8 oscillation periods |
| DONE | output | logic | High once CODE holds a finished count |

## Operating conditions

| Parameter | Condition |
|---|---|
| VDDA, VDDD | 1.62 V to 1.98 V |
| Temperature | −40 °C to 125 °C |
| CLK | 8 MHz |
| IBIAS | 1 uA ± 5 % into the IP, switched on and off with EN, with nothing forced into the pin while EN is low |
| VMID | VDDA/2 through at most 100 Ω |
| IN | VMID ± 0.5 V (1 Vpp) well below f0, less near f0 (see Normal operation), from a source of 50 Ω or less |
| OUT load | 1 pF to VSS (the ADC's sampling capacitance), with no resistive load because OUT is driven by a current output |

Keep VDDD up whenever VDDA is up. Without VDDD the enable level shifter has no defined state and can turn the supply headers on.

The OUT load is part of C1. Both f0 and Q scale as 1/sqrt(9 pF + C_load), so a load of 2 pF lowers both by about 5 %.

## Functional description

### Normal operation

You set N and Q before you raise EN and hold them while the filter runs. The logic passes both codes straight to the analog core, so a change while the filter runs moves f0 or Q at once, with a transient. In normal use Q is 7.

When EN rises, the supply headers turn on and the chip's reference should start at the same time. The logic keeps HOLD asserted until the tenth CLK edge after EN rises (1.125 to 1.25 us), with OUT and BP tied to VMID while the bias and the followers settle. The logic's clear is asserted at once and released through a two-flop synchroniser on CLK, so EN may rise at any phase of CLK. It then releases the hold, and OUT follows IN through the filter. At n = 8, OUT is within 1 % of a step 0.4 V above VMID 4.3 us after EN at the typical corner and within 10 us at every corner (see Results). A step below VMID settles later, because OUT first moves the wrong way after the hold is released. The filter's own part of that time scales as 1/f0, so at a lower n you must allow longer.

When EN falls, HOLD is asserted and the headers turn off at once. The analog supply current then falls to leakage, and OUT and BP stay at VMID. While RST_N is low, the logic keeps HOLD asserted and the headers off, as in sleep, whatever EN is.

The DC gain is 1 (0 dB within 0.01 dB), so OUT follows the DC level of IN. Keep IN within VMID ± 0.5 V. That is the 1 Vpp swing at which the system bench holds the passband gain within its limit at every corner, 1.62 V included. Near f0 the range is smaller, because BP swings as far as IN there and the Z current of conveyor A peaks at about twice the X current. With 1 Vpp at the corner's own f0 at n = 8 (fullscale bench), the legs into BP leave saturation at every corner. THD stays under −40 dBc and the mean of OUT within 10 mV of IN at tt and ff_hot (−40.8 dBc and +0.3 mV at tt), but the gain falls 0.33 dB below the AC figure at tt and 0.48 dB at ff_hot, and at ss_cold the tone reads −1.65 dB, −21.7 dBc and −119 mV. Smaller tones at f0 were measured only on a variant with half the BP swing (design notes), so the range near f0 on these passives is not given here, and a 1 Vpp tone at f0 is not within it at 1.62 V.

### Self-test

Hold TEST high when EN rises. TEST passes straight through to the analog core from EN's rise, and the logic captures it on the third CLK edge after EN. It sets n3 to 1 and turns on a weak-inversion differential pair on BP. The pair undamps the loop, so the filter oscillates near f0 with an amplitude that the pair's own limit sets, well inside the followers' range. The comparator squares BP against VMID. After the hold release the logic skips 4 periods and counts CLK over the next 8 into CODE, then raises DONE.

The oscillation frequency is f_osc = 64 MHz / CODE, which you compare with the f0 that you expect for the code you set. The nominal code is 2560/n, and a good part read 313 at n = 8 at the typical corner. Because f0 is not trimmed, CODE follows the corner (385 at ss_cold and 254 at ff_hot for n = 8). A count that reaches 4095 stops there with DONE high, which means that the oscillation did not start or is too slow to count. Only n = 8 is judged on transistors. The code at every n comes from the model (`records/selftest_code.md`), which reads 308 at n = 8 against 310 on transistors.

## Results

Every figure below comes from the CI run of revision 2cc067e (`signoff run signoff/nepconveyorfilter.toml` in `.ci/run` on a clean clone), except the IBIAS and noise rows, which come from `signoff sim signoff/nepconveyorfilter.toml BENCH --corner CORNER` on revision b8eda26 (the same circuits), and the model records (`make records` on revision 2cc067e). Conveyor B is simulated from its extracted layout (capacitance only) and every other block from its schematic, with junction areas and estimated wire loads. The column "From" marks this as "schematic, B extracted". The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C). The mismatch column gives the worst of the 20 fixed-seed samples that `signoff` draws at tt (seeds 1 to 20, the same draw in every run and in CI). The runs that made each figure are listed after the table.

| Figure | Specification's limit | tt | ss_cold | ff_hot | Mismatch, worst of 20 | From | Bench |
|---|---|---|---|---|---|---|---|
| f0 at n = 1 and n = 8 (not trimmed) | 25 kHz, 200 kHz nominal | 24.84 kHz, 199.5 kHz | 20.21 kHz, 163.0 kHz | 30.56 kHz, 243.6 kHz | | schematic, B extracted | response |
| f0(n)/f0(1) error against n, worst of n = 2 to 8 | ≤ 3 % | 0.37 % | 0.81 % | 0.67 % | 1.53 % (tt) | schematic, B extracted | response |
| The same with IN at VMID − 0.4 V and VMID + 0.4 V | ≤ 3 % | 0.68 %, 0.34 % | 0.34 %, 0.38 % | 1.02 %, 0.67 % | | schematic, B extracted | response |
| Q error against 0.707, worst of n = 1 to 8 | ≤ 10 % | 2.01 % | 2.02 % | 0.80 % | 8.15 % (tt) | schematic, B extracted | response |
| Attenuation at 10 f0, n = 8 | ≥ 36 dB | 40.5 dB | 40.1 dB | 41.3 dB | | schematic, B extracted | response |
| DC gain, n = 8 | | −0.001 dB | +0.000 dB | +0.000 dB | | schematic, B extracted | response |
| Analog supply current, active, n = 8 | ≤ 120 uA (tt) | 107.0 uA | | | 118.2 uA (tt, 100.0 uA at least) | schematic, B extracted | supply, wake_short |
| Analog supply current, active, n = 8, IBIAS 0.95 uA and 1.05 uA | | 102.2 uA, 111.8 uA | | | | schematic, B extracted | supply |
| Logic supply current, active, n = 8 | | 0.10 uA | | | | schematic, B extracted | supply |
| Analog supply current in sleep, VDDD at 1.62 V and 1.98 V | ≤ 1 uA | 0.74 nA, 0.74 nA | 0.50 nA, 0.50 nA | 0.240 uA, 0.240 uA | | schematic, B extracted | sleep |
| Settling from EN to 1 % of a step 0.4 V above VMID, n = 8 | ≤ 10 us | 3.67 us | 5.90 us | 3.57 us | 4.74 us (tt) | schematic, B extracted | wake, wake_short |
| Start-up (bias within 5 %, each X within 5 mV of its Y), n = 8 and n = 1 | ≤ 3 us | 1.03 us, 1.01 us | 1.07 us, 1.06 us | 1.01 us, 1.01 us | | schematic, B extracted | wake |
| Start-up with each X about its own settled offset, n = 8 | ≤ 3 us | 1.03 us | 1.07 us | 0.98 us | 1.13 us (tt) | schematic, B extracted | wake, wake_short |
| OUT against IN after settling, n = 8 | | −2.6 mV | +0.1 mV | −5.7 mV | 39.9 mV (tt, largest magnitude) | schematic, B extracted | wake, wake_short |
| Self-test frequency against the AC f0, n = 8 | ≤ 5 % | 2.50 % (code 313) | 2.01 % (code 385) | 3.45 % (code 254) | | schematic, B extracted | selftest |
| Self-test with IN at VMID + 0.05 V and + 0.15 V | ≤ 5 % | 2.50 %, 2.50 % | 2.01 %, 2.01 % | 3.45 %, 3.45 % | | schematic, B extracted | selftest |
| Phase margin, worst loop, n = 8, Y at VMID and VMID ± 0.4 V | ≥ 60° | 66.0° | 69.4° | 62.6° | | schematic, B extracted | loop |
| Phase margin, worst loop, n = 1 with n3 = 8 and with n3 = 1 | ≥ 60° | 66.3°, 66.3° | 67.1°, 67.1° | 63.9°, 63.9° | | schematic, B extracted | loop |
| Passband gain at f0/10, 1 Vpp, woken by the sequencer, n = 8 | ±0.3 dB | −0.020 dB | −0.034 dB | −0.012 dB | | schematic, B extracted | system |
| THD, 1 Vpp at f0/10, n = 8 (stretch) | ≤ −55 dBc | −65.9 dBc (H2 −66.6 dBc, H3 −80.5 dBc) | | | | schematic, B extracted | thd |
| Full-scale tone, 1 Vpp at the corner's own f0, n = 8: gain against the AC gain (1) | ±0.3 dB | −0.29 dB | −0.46 dB | −0.41 dB | | schematic, B extracted | fullscale |
| Full-scale tone: THD (1) | ≤ −40 dBc | −41.5 dBc | −29.2 dBc | −43.7 dBc | | schematic, B extracted | fullscale |
| Full-scale tone: mean of OUT against IN (1) | ±10 mV | −3.2 mV | −27.3 mV | −8.2 mV | | schematic, B extracted | fullscale |
| Full-scale tone: least leg headroom above VDSAT, legs into BP (1) | ≥ 0 mV | −705 mV | −766 mV | −555 mV | | schematic, B extracted | fullscale |
| Output noise, 10 Hz to f0, n = 1 and n = 8 | | 204 uV, 196 uV | 208 uV, 196 uV | 203 uV, 197 uV | | estimate, schematic, B extracted | noise |
| Dynamic range for 1 Vpp, 10 Hz to f0, n = 1 and n = 8 | | 64.8 dB, 65.1 dB | 64.6 dB, 65.1 dB | 64.8 dB, 65.1 dB | | estimate, schematic, B extracted | noise |
| Model f0 against the transistors, worst of n = 1 to 8 | ≤ 2 % | 0.91 % | 0.95 % | 1.14 % | | model, fitted to schematic with B extracted | model |
| Model f0(n)/f0(1) error, worst of n = 2 to 8 | ≤ 3 % | 0.45 % | 0.52 % | 0.65 % | | model | model |
| THD, 1 Vpp, f0/20 to f0, n = 1 and n = 8 | | −64.4 to −32.2 dBc (−56.1 dBc at f0/10, n = 8, against −65.9 dBc on transistors) | | | | model | model record |
| Self-test code at n = 1 to 8 | | 2572, 1282, 852, 636, 507, 419, 357, 310 (313 on transistors at n = 8) | | | | model, with the transistor comparator and the compiled logic | model record |
| Logic bench, failed checks | 0 | 0 (of 235,607 checks) | | | | logic RTL | logic |
| Logic reset test, unknown outputs | 0 | 0 | | | | logic RTL | logic_reset |
| Logic setup and hold slack, 5 % derate | ≥ 0 ns | setup 72.68 ns (slow), hold 0.101 ns (fast) | | | | logic flow, routed | flow |
| Logic routing violations (DRC, antenna, unrouted) | 0 | 0 | | | | logic flow, routed | flow |
| Area | | about 0.17 mm² | | | | estimate, conveyor B drawn | see Area |

(1) These rows are the project's own, from the fullscale bench. The mean, THD and gain rows are met at tt, the mean and THD rows also at ff_hot, and the headroom row at no corner, and all four stand in `signoff/pending`.

The figures assume IBIAS within ±5 % of 1 uA. The supply current follows IBIAS almost in proportion, because every bias branch and the class-AB rest current are mirrored from it, so with IBIAS 5 % high the nominal part draws 111.8 uA. The current spreads widely over mismatch, and a part in the upper tail of that spread can draw more than 120 uA, more so with IBIAS high. f0, Q and the self-test do not depend on IBIAS to first order.

### Runs

The table's figures come from the CI run of revision 2cc067e, which runs every bench of `signoff/nepconveyorfilter.toml` at its corners and the 20 samples of its mismatch rows, and `signoff/conveyor_b.toml` for conveyor B alone (2410 s on 8 cores for the whole CI run). The IBIAS rows come from `signoff sim signoff/nepconveyorfilter.toml supply --corner tt --samples 0 --at ibias_ua=0.95,1.05` and the noise rows from the noise bench at the three corners with `--samples 0`, both on revision b8eda26. The design notes give the CPU time of each bench.

The flow times the logic at the kit's slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) sky130_fd_sc_hd Liberty corners, with a 5 % derate on early and late delays. The kit has no standard-cell Liberty at 125 °C, so the logic is not timed at the top of the temperature range. Its slack of more than half the 125 ns period leaves a wide margin there.

In sleep, a pull-down of W 0.42 um and L 1 um in the power-down block holds the gated supply VDDA_SW at VSS while the headers are off. Without it, the header leakage at ff_hot was more than the sleeping blocks draw and VDDA_SW floated up to 1.77 V. The sleep current at ff_hot is the leakage of the headers, which now stand off the whole supply.

## Plots

![Response against n](response.png)

Magnitude of OUT/IN against frequency for n = 1 to 8 at tt (schematic, conveyor B extracted). `scripts/plot_datasheet.py` drew the curves from the data that the response bench wrote in the tt run of `make plots` on revision 2cc067e, the circuits of the table above. The floor near −70 dB above a few MHz is feedthrough from IN through the followers and mirrors.

![Wake settling](wake.png)

OUT, IN, EN and HOLD after EN rises with IN 0.4 V above VMID, n = 8 at tt (schematic, conveyor B extracted). The band is ±1 % of the step (±4 mV) around the final value, averaged from 14 us to 16 us as in the bench. The plot comes from the wake run at tt of `make plots` on revision 2cc067e, which reads 3.67 us of settling and 1.03 us of start-up, as the table does.

![Self-test code against n](selftest_code.png)

Self-test code against n at tt, from the model filter in test mode with the transistor comparator and the compiled logic (`records/selftest_code.md`, written by `make records`), beside the nominal 2560/n. `make model-plots` draws it from `records/selftest_code.csv`.

![THD against frequency](thd.png)

THD of the model filter for 1 Vpp from f0/20 to f0 at n = 1 and n = 8, tt (`records/thd.md`, written by `make records` on revision 2cc067e). At f0/10 and n = 8 the model reads −56.1 dBc and the transistors −65.9 dBc (thd bench of the same run), and at f0 −32.9 dBc against −41.5 dBc (fullscale bench). The model overstates the second harmonic by 10 dB to 12 dB, so this curve is pessimistic. The term that raises it was not traced. `make model-plots` draws it from `records/thd.csv`.

![Conveyor B layout](conveyor_b.png)

The drawn conveyor B, 58,600 um² in its bounding box, drawn by `layout/conveyor_b.tcl` and pictured by `make layout-plot`. The layout notes (`doc/layout.md`) describe it.

## Noise and dynamic range

The noise figures are estimates from a `.noise` analysis of the filter core in ngspice. The noise bench (`benches/noise.sp`) sets the core up as the response bench does, with the codes and HOLD held at their levels after wake, and integrates the output noise from 10 Hz to the measured f0 and to 10 f0 at n = 1 and n = 8. The dynamic range is 20 log10(0.354 V / noise) for a 1 Vpp sine at OUT. They are estimates because ngspice has no periodic noise analysis, so noise that the clock could fold into the band is not included. The clocked parts are off in normal filtering (the comparator is powered only in self-test, and the logic holds its levels once the hold is released), so the analysis covers every device that filters. Flicker noise dominates, so the lower limit of 10 Hz matters.

The table gives the figures of `signoff sim signoff/nepconveyorfilter.toml noise --corner CORNER --samples 0` on revision b8eda26 (schematic, conveyor B extracted).

| Corner | n | f0 | Noise, 10 Hz to f0 | Noise, 10 Hz to 10 f0 | Dynamic range to f0 | Dynamic range to 10 f0 |
|---|---|---|---|---|---|---|
| tt | 1 | 24.85 kHz | 204.3 uV | 225.8 uV | 64.8 dB | 63.9 dB |
| tt | 8 | 199.5 kHz | 195.9 uV | 235.3 uV | 65.1 dB | 63.5 dB |
| ss_cold | 1 | 20.21 kHz | 208.2 uV | 226.7 uV | 64.6 dB | 63.9 dB |
| ss_cold | 8 | 163.0 kHz | 195.9 uV | 228.9 uV | 65.1 dB | 63.8 dB |
| ff_hot | 1 | 30.56 kHz | 202.6 uV | 226.7 uV | 64.8 dB | 63.9 dB |
| ff_hot | 8 | 243.6 kHz | 197.5 uV | 249.4 uV | 65.1 dB | 63.0 dB |

Flicker noise dominates. A plain ngspice run of the noise bench's netlist at tt and n = 1 on an earlier revision, with the follower's Miller capacitors at X and the class-AB rest current 40 % higher, printed the share of every device from 10 Hz to 250 kHz (20 points a decade). It put most of the noise in NMOS mirror units in the current path of conveyor B: the two quarter-mirror units that feed ZOUT and the n3 mirror (XRNO and XRNQ) gave 21 % and 17 % of the noise power, a leg unit of the n3 mirror's NMOS half 21 %, and the NMOS copy unit XCN0 of follower A 11 %. That run is not part of the project and was not repeated on this revision.

R1 and R2 give 0.05 % of the noise power at n = 1 at tt (resistor_share_pct of the noise bench), about what their thermal noise predicts (R2 alone gives 3.6 uV over the filter's noise bandwidth of 1.11 f0), so the kit's poly resistors are noisy in this analysis. No device in the netlist is an nfet_g5v0d10v5, whose fully-on model gives negative thermal noise. The bench runs with the sparse solver, because KLU breaks .noise in ngspice.

## Area

Only conveyor B is drawn. The rest of the area is an estimate, made as follows from the drawn sizes in the netlists, and it leaves out the top-level wiring, the pads and any guard rings.

| Part | Area (um²) | How it was found |
|---|---|---|
| Conveyor B | 58,600 | Drawn. Bounding box of 188.0 um × 311.7 um, read with KLayout from the layout that `make layout` draws on revision 6a07ef4. |
| Conveyor A | 58,600 | Taken as equal to conveyor B. Conveyor A has no n3 mirror, quarter mirrors, test pair or gate-line capacitors, so this is on the high side. |
| C1, C2, decoupling and lead-branch MIM capacitors | 34,800 | Plate areas in `circuits/filter_core.spice` (9 of 22.2 um square, 10 of 44.6 um, 5 of 31.4 um and one of 48.85 um, 31,643 um² in all) plus 10 % for spacing and plate contacts |
| R1, R2, the lead-branch resistor and the bias resistor | 1,500 | Drawn W and L of each res_high_po, plus 1.3 um of spacing beside each strip and 2.2 um of head at each end |
| Bias, comparator, power-down and 10 level shifters | 15,800 | Each transistor finger taken as (W + 1 um) × (L + 1 um), summed, and multiplied by 9.9, the ratio of conveyor B's drawn area less its MIM capacitors to the same sum over its own devices, both taken on revision dd1d2a1. The power-down block takes 11,200 um² of this, 7,800 um² of it in its two headers of W 240 um. The sleep pull-down added since adds under 30 um². |
| Control logic | 2,500 | Yosys synthesis of `rtl/control.sv` onto sky130_fd_sc_hd at tt (112 cells, 1,270 um² of cell area), at 50 % placement density |
| Total | about 172,000 (0.17 mm²) | Estimate |

In this estimate the MIM capacitors are placed beside the circuit, not over it.
