# Design notes

Each note gives a failure met while designing the first transistor cut, its cause and the fix. Block figures come from plain ngspice runs of the block alone at the corner named, made while designing. Whole-IP figures come from `signoff sim` on the schematic.

## Conveyors

- **Second stable state in the Z mirror diode.** The input sense follower had a fixed-bias cascode in the diode branch, and the DC solution found the follower off, the NMOS gate line at VDD and the diode in triode. The cascode was removed from the diode branch, the follower now senses the diode drain, and a diode-connected cascode in the input branch biases the leg cascodes.
- **Z legs in triode.** Units at 1.09 V of VGS needed more than 0.55 V across them but got 0.17 V, so the gain was 0.61 of nominal and the f0 ratio error 4.6 %. The units were made 12 um² at about 0.2 V overdrive, with leg cascodes that track the diode.
- **Quarter mirrors in triode.** At W 1 um and L 2 um they carried 2.7 uA in triode and gave a 5.4 % ratio error. They were widened to W 4 um (NMOS) and W 8 um (PMOS), which gave 0.53 % at tt.
- **Conveyor B over its current budget.** The follower rested at 5.5 uA a side, which put conveyor B at 83 uA. The class-AB replica units were widened to set 4 uA at rest (conveyor B 64.7 uA at tt, still 6.7 uA over its share, the IP at 92.9 uA within the 120 uA limit).
- **Low margin of the NMOS mirror loops.** The regulation loops had 34° to 43°. The buffer was run at 3 uA and widened, with 0.16 pF on DN, and 0.13 pF on DP fixed the n3 PMOS half at ss_cold (55.7° before).
- **Follower loop gain meaningless inside the biquad.** The filter loop forces the X current of conveyor A to zero at low frequency, so a probe inside the biquad reads the filter, not the follower. The loop bench runs each conveyor alone with its own resistor and its Z outputs held, and opens every mirror loop in place through the probe pins of the conveyors.
- **Mirror halves with no regulation.** With every loop opened in place, the NMOS halves of the n1 and n2 mirrors have a loop gain of −0.7 dB at ss_cold at every code. At n = 1 the n3 mirror is fed with one quarter of the copy current, and its PMOS half reads −3.0 dB at tt and −8.8 dB at ff_hot, its NMOS half −13.3 dB at ss_cold. The gain reads the same at 10 Hz and at 1 kHz, so these halves copy without regulation. Not fixed yet, and the stability rows are open.
- **Z mirror units in triode.** The low-VT PMOS units have a 0.14 V threshold and a 0.54 V VDSAT at ff_hot, so they ran in triode whatever their buffer did, and the n3 PMOS half never reached unity loop gain at n = 1. On the NMOS side, one low-VT PMOS follower on the gate line set the diode drain anywhere from 0.03 V (ss_cold) to 0.7 V (ff, 1.62 V, 125 °C), which put the units in triode at one end and the leg cascodes at the other (Q error 13.8 % and f0 ratio error 3.1 % at that crossing with a shorter follower). The PMOS units and their buffer XPF are now standard VT, and the NMOS gate line is driven through a standard-VT PMOS level shift (XNF, in its own n-well) and a low-VT NMOS follower (XNG, 3 uA), so the diode drain stays at 0.17 V to 0.52 V. In an operating-point run of the schematic at the three corners and nine crossings, at n = 1 and 8, every unit keeps at least 90 mV of VDS above VDSAT.
- **Standard-VT PMOS units too long.** At W 1.5 um and L 7.5 um the units needed 1.38 V of VSG at ss_cold, which left the PMOS leg switches (gate on VSS) too little overdrive, and they dropped 0.3 V to 0.4 V. The units are W 3 um and L 4 um, still 12 um².
- **Mirror loops too fast once saturated.** NMOS units at W 3 um and L 4 um doubled the loop transconductance and the margin fell to 45° to 55°. The units are W 2 um and L 6 um, and the diode-drain capacitors were enlarged (0.22 pF on n1 and n2, 0.36 pF and 0.13 pF on n3, 0.08 pF on every PMOS half), which gives at least 66.8° in every mirror loop at the three corners and nine crossings with conveyor B extracted.
- **Gate line sink drew twice its current.** XNGB was first sized for a 0.5 uA VBN diode, which runs at 1 uA, and the IP drew 132 uA. It is W 2.5 um at L 2 um (3 uA).
- **Follower offset at 125 °C.** The folded cascodes XPC1 and XPC2 at L 0.5 um have their drains at B1 (about 0.6 V) and GP (1.2 V to 1.6 V), so drain-induced barrier lowering set P1 and P2 16 mV apart at tt and 43 mV at ff_hot, and the top sources near the edge of saturation turned that into 4.8 mV of X to Y offset in follower B at ff_hot. The cascodes are W 16 um at L 1 um (0.25 mV to 1.93 mV at the three corners and nine crossings). At L 2 um the top sources went into triode, the rest current rose by 20 % to 65 %, and the follower slewed out of sleep too slowly (3.37 us of start-up at ss_cold).
- **Right-half-plane zero of the follower output.** The Miller capacitors fed their gate lines directly, and follower B had 55.0° at ss_cold. A low-VT device in triode in series with each capacitor (XRZP and XRZN, about 12 kΩ and 8 kΩ at tt) moves the zero out of the loop's band and gives follower B 65.5° to 79.6° at the three corners and nine crossings. With twice that resistance the loop gain at ss_cold flattened near unity above the crossover, which moved from 5 MHz to 29 MHz.
- **Random offset of the followers.** With mismatch, the X to Y offset had a sigma of about 5.7 mV in both followers at tt (wake bench, 10 samples), and the DC error of OUT against IN a sigma of 10.6 mV. In one ss_cold sample of the response bench (sample 6) that offset put the f0 ratio 7.0 % out at n = 8, while the other 19 stayed within 2.62 %. A sensitivity run at rest (four times the area of one group at a time, same seeds) named the input pairs, with the summing stage second once the pairs are large. The pairs are now four times their area at the same W/L (W 2 um L 1 um NMOS and W 4 um L 0.7 um PMOS fingers), which halves the offset and brings the worst of the 20 samples at ss_cold to 2.25 %. Pairs at 9 and 25 times the area left follower B at 62.1° and 58.7° at ff_hot, and long narrow pairs slowed the follower enough to push start-up past 3 us.
- **Leakage of the off leg switches at ff_hot.** Switches at L 0.15 um leaked enough at 125 °C to give a 4.0 % ratio error. Every leg switch and dummy is at L 0.5 um (0.97 % at ff_hot).
- **Q high at n = 8.** Follower and mirror lags gave +7.9 % at tt and +10.2 % at ff_hot. A Miller capacitance of 0.8 pF from X to each gate line of conveyor B leads in its Z currents and offsets the loop's lags (+9.2 % at ff_hot from the block biquad run). A larger capacitance brought Q closer to 0.707 but slowed the follower, so it was not taken.
- **Sleep path through the PMOS buffer.** With VDDA_SW held at 0 V, the PMOS-half buffer conducted 258 uA from the clamped gate line into VDDA_SW. DP is now clamped low in sleep (2.3 nA at tt).
- **Self-test oscillation not limited.** The reversed test legs of the first cut carried about 4 uA of class-AB quiescent current a half at n = 8, while the amplitude target needs a net limit of about 2 uA, so a series limiter on each half either cut the small-signal gain or let the amplitude run. Its gate was also referred to the rail while its source sat above a cascode, so the limit rose as the legs saturated. In a static run of the core at tt, BP grew until it clipped at 0.03 V and 1.62 V, and the oscillation ran at 174.5 kHz against an AC f0 of 195 kHz. The reversed path is now a differential pair in weak inversion that senses BP against VMID and sources into BP through a PMOS mirror. Its tail is n units of about 0.11 uA switched by the N code, so its gm scales with n and its tanh limit sets the amplitude independently of n. In the same static run BP settles at 0.184 V with the oscillation at 198.9 kHz (tt, n = 8), and at 0.152 V and 24.65 kHz at n = 1.
- **Reversed gain set too high.** A tail unit of 0.17 uA left the amplitude at 0.34 V and still growing, because the loop lags at n3 = 1 remove part of the normal damping, so the effective reversed-to-normal ratio was about 3 rather than 2. The unit was cut to 0.11 uA (L 18 um).
- **Self-test frequency above the AC f0.** The oscillation runs at the loop's own f0 (198.0 kHz in an AC run with n3 = 1 at tt), while the n3 = 8 reading (195.3 kHz) is pulled down by the delay of the damping path. The difference is 1.8 % at tt and 2.5 % at ff_hot, over the 2 % budget line for this term. Faster damping-path poles or a lead at X_B would reduce it, and neither is built yet.
- **Sleep current over the limit at ff_hot.** The first sign-off run read 2.06 uA at ff_hot. An operating-point run of the core in sleep showed 0.52 uA in each of the three Z mirrors, through the low-VT diode XPC0, which stood off the whole supply at VGS = 0 between INN (clamped to VDDA) and DP (clamped to VSS), and 0.2 uA in each follower through the low-VT class-AB device XFP between GP and GN. INN is now clamped to VSS with DP, and the PMOS legs stay off through GP. The whole IP then draws 0.49 uA at ff_hot.
- **Q high at the crossings of the ranges.** With low R and C against slow or typical transistors, and with fast transistors at 1.62 V and 125 °C, f0 is high for the speed of the transistors, and the loop's excess phase raised Q with n. Revision f8b2468 read up to 27.2 % of Q error at those six crossings, and the self-test clipped at four of them because no n3 = 1 damping was left. The follower's input stage now runs at 1.5 times its current with 0.5 pF Miller capacitors, the PMOS-half buffer of each Z mirror runs at 2 uA, the lead branch at X of conveyor B has a 400 k series resistor, and the NMOS-half buffer sits in its own n-well on GN, so the diode drain tracks the units across corners. On revision 750bac5 with conveyor B extracted (`signoff sim` of the response bench with `--samples 0`, one run each), the Q error reads 2.8 % to 7.0 % at the six crossings and the f0 ratio error 1.41 % at worst. The self-test reads 0.016 % at ss, 1.62 V and −40 °C with low R and C, where BP settles at a 132 mV peak. At ff, 1.62 V and 125 °C with low R and C, Q still rises from 0.711 at n = 1 to 0.757 at n = 8, and one of 20 mismatch samples there reads 11.0 %, so the loop is still too slow for that crossing with mismatch.
- **Follower B not settled at the hold release.** When the hold was released 0.9 us after EN, follower B was 7.3 mV (tt) and 11.5 mV (ff_hot) from its Y, against the 5 mV start-up condition, and the start-up row read 4.4 us and 4.2 us. At tt the self-test tail units loaded the gate lines, and their gate area was cut to a quarter. At ff_hot most of the error was the follower's own offset at 125 °C (above). Even then, BP still moves during the hold because the Z current of conveyor A (up to about 30 uA with IN 0.4 V from VMID) ramps up through the BP hold gate and the VMID source, and follower B lags it. With conveyor B extracted, follower B was 6.1 mV from BP at the release at tt (start-up 2.10 us) and 4.9 mV at ss_cold, and start-up read 3.08 us and 3.92 us at two crossings with 125 °C. The sequencer now holds OUT and BP for ten clock cycles (1.25 us) instead of eight. Follower B is then within 0.9 mV to 1.9 mV of BP at the release at the three corners, start-up reads 0.77 us to 0.92 us at the three corners and nine crossings, and settling reads 8.24 us at worst (ff, 1.98 V, 125 °C with high R and C) against 10 us (`signoff sim` of the wake bench, conveyor B extracted).

## Mismatch

**Q and f0 ratio spread over mismatch.** The first cut missed both mismatch rows. In the response bench at tt with its 20 fixed-seed samples, q_error_pct reached 12.7 % (3 samples over 10 %) and ratio_error_pct 4.52 % (1 sample over 3 %). Q spread about its own nominal by 3.4 % to 3.6 % (one sigma) at every n, which is far more than the damping-array and n3 mismatch line of the budget allows. To find the cause, one device group at a time was enlarged 4 times in area at the same W/L (W and L both doubled, junction areas scaled), and the response bench was run again with the same seeds. The table gives the spread of Q about each n's nominal, the spread of f0(n)/f0(1) about its nominal, and the absolute worst figures that the rows read (response bench, tt, schematic, 20 samples).

| Group enlarged 4 times | sigma Q, n = 1 and 8 | worst Q from nominal | worst q_error_pct | sigma f0 ratio, n = 8 | worst f0 ratio from nominal | worst ratio_error_pct |
|---|---|---|---|---|---|---|
| none (first cut) | 3.6 %, 3.4 % | 7.5 % | 12.7 % | 1.12 % | 3.16 % | 4.52 % |
| follower output units and quarter copies, both halves | 2.9 %, 2.2 % | 6.7 % | 10.2 % | 1.09 % | 2.40 % | 3.65 % |
| the same, PMOS half only | 3.4 %, 3.4 % | 7.3 % | 13.1 % | 1.30 % | 3.50 % | 5.12 % |
| Z mirror input and leg units (n1, n2 and n3) | 3.5 %, 3.4 % | 7.9 % | 13.1 % | 1.13 % | 3.28 % | 4.39 % |
| the same, n3 mirror only | 3.5 %, 3.4 % | 7.7 % | 12.6 % | 1.11 % | 3.13 % | 4.56 % |
| quarter mirrors of conveyor B | 3.3 %, 3.4 % | 7.8 % | 13.7 % | 0.80 % | 1.99 % | 3.42 % |
| follower bias mirrors, tails and the bias block units | 3.8 %, 3.8 % | 8.5 % | 14.1 % | 1.06 % | 2.83 % | 4.20 % |
| the same with the class-AB replica stacks (1) | 4.0 %, 3.8 % | 9.6 % | 16.0 % | 1.06 % | 2.51 % | 2.38 % |
| Z mirror cascodes, switches and buffers (2) | 3.6 %, 3.6 % | 8.0 % | 23.5 % | 1.40 % | 3.95 % | 6.85 % |
| follower input pairs, summing stage and class-AB control (1) | 4.1 %, 3.8 % | 10.2 % | 13.6 % | 1.42 % | 2.97 % | 3.49 % |

(1) The rest current of the followers moved, so the spread is not a clean comparison, but the per-sample f0 ratio errors changed sign and size, which the other runs did not do. (2) The mirror loops slowed and nominal Q rose 9.6 % at n = 8.

The NMOS output units and their quarter copy (W 1 um L 1 um) set the spread of Q. The copy ratio sets kA and kB, which cancel in f0(n)/f0(1) but not in Q, and enlarging the PMOS half alone changed nothing. The 12 um² Z mirror units hardly matter for either row, n3 included. The f0 ratio is set first by the quarter mirrors of conveyor B. Their input current follows n, so the VT mismatch of their units gives a gain error that changes with n instead of cancelling in the ratio. Next come the class-AB replica stacks, the floating class-AB devices and their bias. Their mismatch moves the rest current and with it the follower lag, which shifts the −90° reading of f0 in proportion to n. Poly and MIM mismatch, from the kit's coefficients (0.22 % for a 14.05 kΩ segment, 0.02 % for a 1 pF unit), add about 0.1 % to Q and nothing to the ratio, and were not simulated on their own.

The sizes below were chosen from four combined runs. The devices keep their W/L, so the operating point and the saturation margins stay as they were. XRN1 and XRP1 were then widened until the IP drew its old current again, because the longer devices raised the rest current of the output units by 24 % at the old replica ratio. Note that every Z mirror gate line is unchanged.

| Cell | Devices | Before | After | Gate capacitance added (per conveyor) |
|---|---|---|---|---|
| follower | XOP1 to XOP4, XCP0 | W 2 L 1 | W 4 L 2 | 0.12 pF on GP |
| follower | XON1 to XON4, XCN0 | W 1 L 1 | W 2 L 2 | 0.08 pF on GN |
| follower | XFP, XFN | W 1 L 0.5 | W 2 L 1 | about 0.01 pF on each of GP and GN |
| follower | XRN1, XRP1 | W 2 L 1, W 4 L 1 | W 5.3 L 2, W 10.6 L 2 | none, bias only |
| follower | XRN2, XRP2 | W 2 L 0.5 | W 4 L 1 | none, bias only |
| follower | XBP4, XBN3 | W 1 L 2 | W 2 L 4 | none, bias only |
| conveyor_b | XRND0 to XRND3, XRNO, XRNQ | W 4 L 2 | W 8 L 4 | ZP2 from 0.25 pF to 0.97 pF |
| conveyor_b | XRPD0 to XRPD3, XRPO, XRPQ | W 8 L 2 | W 16 L 4 | ZN2 from 0.34 pF to 1.46 pF |

The capacitances are the cgg of one device at its rest current from an operating-point run at tt, times the device count. Both conveyors carry the follower changes.

| Response bench, tt, schematic | First cut | Sized |
|---|---|---|
| nominal Q, n = 1 and 8 | 0.693, 0.742 | 0.699, 0.753 |
| nominal ratio_error_pct | 1.41 % | 1.70 % |
| sigma of Q about nominal, n = 1 and 8 | 3.6 %, 3.4 % | 2.3 %, 1.9 % |
| worst Q from nominal, 20 samples | 7.5 % | 4.9 % |
| q_error_pct, worst of 20 | 12.7 % (3 over) | 9.94 % (none over) |
| sigma of f0(8)/f0(1) about nominal | 1.12 % | 0.62 % |
| worst f0 ratio from nominal, 20 samples | 3.16 % | 1.18 % |
| ratio_error_pct, worst of 20 | 4.52 % (1 over) | 2.81 % (none over) |

Both rows are now met, but q_mismatch holds by only 0.06 % because the nominal Q at n = 8 is 6.5 % high from the loop delay. The added capacitance slows the loop, so nominal Q rose 0.9 % at n = 1 and 1.6 % at n = 8, and the nominal f0(8)/f0(1) fell 0.3 %. Most of this comes from the quarter mirror gates on ZP2 and ZN2 (0.6 % of Q at n = 8 with the quarter mirrors alone) and from the slower output units at the old rest current. Once the loop delay is removed and the nominal is re-centred, the worst sample lies about 5 % from 0.707 and the worst f0 ratio about 1.2 % from its nominal.

An operating point of the response deck at ss transistors, 1.62 V and −40 °C gives 62.2 uA (62.1 uA before). Every resized output unit, copy and quarter-mirror unit keeps its VDS within 3 mV of the first cut, with a VDSAT equal to or below its old value. In an operating point at n = 8 and tt the IP draws 93.3 uA (93.0 uA before). The zgain bench of conveyor_b at ss_cold reads ratio_error_pct 0.34 % (0.38 % before). The loop bench reads the same worst phase margin as before (63.2° at tt, 61.4° at ss_cold), with follower A at 71.2° against 72.7° at tt. It opens the n1 and n3 mirror loops only, so the slower quarter mirror gate lines of conveyor B are not in it. The wake, selftest and supply benches were not run on these sizes, and neither was the class-AB peak current at 1.62 V.

## Power-down, bias, shifters and comparator

- **Hysteresis too small.** A cross-coupled to diode load ratio of 1.5 gave ±3.7 mV. A ratio of 4 gives ±20.5 mV at tt.
- **PMOS leakage on the ungated supply.** pfet_01v8 at L 0.15 um leaks 0.2 uA/um at ff_hot and pfet_01v8_lvt at L 0.35 um 1 uA/um, so every PMOS on VDDA is at L 0.35 um or more. Low-VT devices are used only in the hold gates, whose off gates are reverse-biased by at least 0.5 V.
- **Regular-VT hold gates too weak.** At mid-rail they measured 12 kΩ (NMOS) and 1.8 MΩ (PMOS) for 10 um at ss_cold, so the hold gates are low-VT.
- **Charge injection at hold release.** The 48 um OUT gate injected −3.0 mV into 10 pF. At 24 um it injects −1.4 mV.
- **Header inrush.** A header gate pull-down of W 2 um at L 0.15 um turned VDDA_SW on in 4 ns and drew several mA. W 0.42 um at L 1 um gives 40 ns to 52 ns.
- **Level-shifter wells.** The shifters on VDDA_SW have their PMOS bodies at VDDA_SW, not at VDDA, because the cell has no VDDA pin. No node of a shifter is driven from outside the gated domain, so nothing forward-biases in sleep (checked in a sleep run of the blocks at ff_hot).

## Logic and benches

- **Logic dead after an AC analysis.** In the selftest bench an AC analysis ran before the transient, and d_cosim then reported "mismatched XSPICE/co-simulator input counts: 11/0", so DONE never rose. The transient now runs first and the AC reference second.
- **Comparator branch in the start-up reading.** The comparator's bias branch is off outside self-test (5 pA), so its relative error never settled and the start-up read 4.3 us. The start-up reads the conveyor branches only, up to the hold release, because once the hold is released X follows the signal.
- **Worst-of tracking started at 1.** `vector(4)` holds 0, 1, 2 and 3, so the worst Q error started at 1 % and hid smaller errors. The response bench now starts from `0*vector(4)`, and the known-answer tests in `tests/` catch it.
- **Control-language traps.** In `let`, `>` is read as an output redirect (use `gt`), unit suffixes such as `5m` are not accepted, and `j()` is a function. A vector made in one plot is lost once `linearize` or a new analysis makes another, so the benches print it at once or keep it in a vector made before the first analysis.
- **A loop below unity gain read as stable.** The first loop bench scored a loop whose gain never reached 1 as 180°, which hid the mirror halves above. Such a loop now counts as 0° in the worst, and the bench prints its low-frequency gain instead of a margin.
- **Start-up crossing inside one time step.** At ss_cold follower B entered its 5 mV band within one 10 ns step of the point read before the release. The `find` at that point read it inside the band, while `when ... cross=last` found no crossing before it, so the run gave no start-up figure. The bench now steps back through the samples from the release to the last one outside the band and interpolates. A branch still outside its band when the run ends reads as the whole run, where it used to read the last time it left the band.
- **Crossing table lost the loop figures.** `signoff sim` prints a long figure list on one summary line and cuts it with "and N more", so pm_deg never reached the table. `make crossings` now reads the figures that the summary cuts from the run's own log.
- **Missing compiled logic.** Without `build/control.vvp`, ngspice only warns and runs with the logic dead. The Makefile builds it before every simulation target, and the benches fail when DONE or the hold release never comes.
- **Self-test lost at wake.** The clear of every register was rst_n & en, released asynchronously by EN. An EN that rises within the recovery window of a clock edge can release test_captured on that edge but not test_latched, which then holds 0, so the self-test is lost and DONE never rises. Neither Icarus nor d_cosim shows it, because an RTL simulation has no recovery window. The clear is now released through two flip-flops on CLK and the wake shift register is two stages shorter, so the hold is still released on the tenth edge. The logic testbench checks at 2499 phases of EN that the internal clear leaves reset only on a clock edge, and the flow times its recovery and removal.
- **$isunknown on an array element.** In the reset test, Icarus returned 1 from `$isunknown` on a bit of an unpacked array element whatever its value, so every output read as unknown. The test now copies each bit and compares it with 0 and 1.
- **Outputs read on the clock edge.** The testbench read done and the hold in the same time step as the clock edge, before the registers had updated, so the overflow edge came out one late. Every check now waits 1 ns after the edge, and counts edges from the rise of EN.
- **Hold buffers from the clock uncertainty.** With 0.25 ns of clock uncertainty on hold as well as setup, the flow added 25 delay cells to the register paths. Jitter does not enter a hold check between registers on the same edge, so hold now has 0.05 ns. Two delay cells remain, on the clear's fanout for removal, and the worst hold slack is 0.149 ns at the fast corner.
- **Data file name read as a vector.** In the response bench, `wrdata response_n$&n.dat` made ngspice look for a vector named `n.dat` and print an error, which voids a `signoff` run. The files are now named `response_n1` to `response_n8`, with nothing after the substituted number.
- **Noise band lost with its plot.** The first noise bench kept the measured f0 in a vector of the AC plot, which `destroy all` removed, so the noise analysis was given a stop frequency of 0 and aborted ("Frequency of 0 is invalid"). The bench now keeps its figures in a vector made before the first analysis.
- **Supply on during reset.** PWR_EN followed EN alone, so a part held in reset with EN high had its analog supply on and drew active current while the hold kept the filter idle. PWR_EN is now EN and RST_N, so a reset gates the supply off as sleep does. The logic testbench checks it.
- **Settling read at n = 1 before the output settled.** The wake run lasts 30 us, which is shorter than the settling at n = 1 (about 40 us), and the bench took its final value from the last 5 us, so it printed a settling time and an offset of an output still on its way. The bench now prints both only if OUT moves by less than a tenth of the 1 % band over that window, and says so otherwise. The settling row is judged at n = 8 only, where OUT moves by less than 1 uV over that window at tt.
- **CI over its time.** With the model, logic and flow benches added, the crossings sign-off (about 85 minutes of CPU, 51 of them in the self-test runs) would have taken CI past 30 minutes on 8 cores. It now runs outside CI as `make crossings-signoff`, beside `make crossings`, whose table is committed. The first CI run without it still took 1896 s, because the planted fault on the model reran the model bench at three corners, two at a time (505 s for the faults). That fault now fails a copy of the model's ratio row held at the typical corner only, so it reruns one model bench, and CI took 1639 s.

## Conveyor model

- **Model f0 3.6 % high at n = 8.** The first fit took the lead of each Z path from a run with Y driven and applied it to the X current. In the filter the X current of conveyor A is mostly set by IN, while the follower's Miller current that the mirrors copy follows the X voltage, so the model had the lead where the transistors have a lag of 1.4° at 200 kHz. The bench now also drives the far end of the load, which gives the lag of the mirror path, and takes the Miller copy as a capacitance on X from the difference of the two runs. f0 of the model then agrees within 0.2 % at tt.
- **Small-signal gain read low from the sweep.** With 5 uA steps the X current sweep read the Z gain up to 1 % below the AC run, because it cannot resolve the class-AB crossover. The mean gain of each code now comes from the in-phase AC response, and the sweep sets only the split between the halves and the compression.
- **Class-AB rest current not found for conveyor B.** The quarter mirrors in front of Z_B+ and the n3 mirror hide the split, and the fit ran to the end of its grid with gain errors of ±50 % on the halves. Conveyor B now takes the rest current fitted on conveyor A, which has the same follower. The Z rest currents of the two halves cancel in the model, because with an offset of its own the fit at ss_cold (rest current 10 uA, halves at +51 % and −53 %) put 21 uA into BP and the model filter lost its operating point.
- **Damping at n3 = 1 read as undamping.** With the test pair on, the AC run of the damping output reads the pair's current as well. The damping at n3 = 1 is now taken with the test pair off, and the pair alone from a Y sweep with the test on.
- **Rest current at the end of its grid.** At ff_hot the Z current of conveyor A bends as a plain parabola over the sweep, so the fit of the rest current ran to the top of its grid. With the grid up to 100 uA the split between the halves grew to match (+38 % and −39 %), and conveyor B's sourcing half came out with a negative gain. The grid now ends at 9.8 uA, near the rest current of the output devices, and its top is a valid fit, because only the ratio of the split to the rest current bends Z.
- **Model THD 10 dB under the transistors.** At f0/10, n = 8 and tt the model filter read -56.9 dBc (H2 -57.5 dBc) against -47.1 dBc (H2 -47.3 dBc) from the thd bench. With the transistor conveyor B and the model of conveyor A the filter read -47.5 dBc, and with the transistor conveyor A and the model of B -54.7 dBc, so conveyor B sets it. The block benches held both Z outputs at VMID, while Z_B+ drives OUT through its whole 0.5 V swing. A first fit of the static current of Z_B+ against its own voltage (a quartic over VMID ± 0.5 V) brought the model to -51.2 dBc, and the gain change with that voltage (-2.4 %/V) to -50.6 dBc. A block transient with the filter's voltages on Y and on Z_B+ then showed 37 nA of second harmonic from the model's damping output where the transistors give 2.3 nA. The split of its halves had come from the ±20 uA sweep, which reaches compression at n = 8, and read +9.6 % and -12.2 % against -2.8 % and +0.2 % from a ±4 uA sweep. With the split of every output at n = 8 taken from the narrow sweep the model reads -47.9 dBc (H2 -48.0 dBc) at tt.
- **Narrow-sweep split lost at ss_cold.** At ss_cold the damping output compresses on one side already within ±4 uA (29 % short of its nominal current at -4 uA), and with the rest current at the top of its grid no split of the halves fitted with both gains positive (sink half -0.06). The bench now keeps the split of the wide sweep for such an output and says so in its log.
- **Model f0 higher with the Z output conductance.** The 81 nA/V of Z_B+ at OUT raises f0 of the model filter by about 0.45 % at every n, which put the worst f0 error against the transistors at 1.15 % (n = 1) at tt, from 0.69 %. The Y input capacitance of the conveyors (14 fF) is too small to offset it, and the term that lowers f0 of the transistor filter is still not found.
- **Operating point of the model filter lost.** With ideal Z current outputs, OUT and BP have no conductance of their own, and after `reset` the operating point went into gmin stepping without end at n = 3. Each Z output now has 1 GΩ to half supply.
- **Slow sweep points.** Every operating point of a block bench needs dynamic gmin stepping, 0.15 s for conveyor A and about 0.5 s for the extracted conveyor B, also with KLU and larger iteration limits. The sweeps use 5 uA and 50 mV steps to keep the model bench near 4 minutes of one core.

## Start-up with offset, short mismatch runs and the sleeping supply

- **Follower offset read as a failure to start.** The start-up figure start_us counts a follower as started once its X stays within 5 mV of its Y. The random X to Y offset of a follower has a sigma of several mV, so a part whose offset is above 5 mV never enters that band and start_us reads the whole run (28 us), although the part settles as fast as any other. The wake benches now also print start_own_us, the same test with X − Y of each follower taken against its own average over the final window, and print those averages as offset_a_mv and offset_b_mv. start_us is unchanged and still feeds the start-up rows of the specification. Because a settled offset of any size passes start_own_us, the offsets are printed beside it. In the wake bench at tt (`signoff sim`, schematic with conveyor B extracted) start_own_us reads 0.890 us against 0.898 us for start_us, with both offsets at 0.69 mV. With a 6 mV source ahead of the Y input of follower A, placed in a copy of the core for that run only, the wake bench at tt read start_us 28 us (the whole run), start_own_us 0.890 us, offset_a_mv 6.69 mV and 6.40 us of settling. In 20 mismatch samples of the short wake bench at tt the offsets had a sigma of 3.8 mV (follower A) and 4.9 mV (follower B), 8 samples had more than 5 mV in one follower or both, and start_own_us read 0.69 us to 0.99 us and settling 6.28 us to 6.55 us.
- **Mismatch runs of the wake too long for CI.** A wake run takes about 456 time points per microsecond from start to end, because every edge of the 8 MHz clock is a breakpoint, so its cost follows the simulated time and not the time step (4.1 s per microsecond at tt). Twenty samples of the 30 us wake bench would cost about 45 minutes of CPU. The short wake bench (wake_short) raises EN at 1 us and stops 13 us after it, and takes its final values and the follower offsets from the last 2 us. At tt it reads 6.407 us of settling and 0.890 us of start-up about the own offsets, against 6.409 us and 0.890 us from the wake bench. The short supply bench (supply_short) raises EN at 1 us and averages from 2.5 us to 3.5 us after EN (eight clock periods), where the current is within 0.04 uA of its 15 us to 25 us average in the supply bench. At tt it reads 118.05 uA against 118.08 uA from the supply bench. In the first two mismatch samples it reads 0.14 uA and 0.17 uA below the supply bench (113.66 uA and 127.89 uA against 113.80 uA and 128.06 uA). In 20 mismatch samples at tt it reads 95.5 uA to 135.2 uA (sigma 9.3 uA), and 9 samples are over the 120 uA limit. One sample of the short wake bench takes about 75 s of CPU and one of the short supply bench about 26 s, when two run at once, so the three mismatch rows add about 2100 s of CPU to a CI run.
- **Gated supply afloat in sleep at ff_hot.** With the headers off, the header leakage at ff_hot was more than the sleeping blocks draw from VDDA_SW, and the rail floated up to 1.77 V. A pull-down of W 0.42 um and L 1 um (XMPD in powerdown) now holds VDDA_SW at VSS while SLP is asserted. SLP falls within a few ns of EN through its strong driver, while the header gate ramps over about 50 ns, so the pull-down is off before the headers conduct. In the sleep bench (`signoff sim`, schematic with conveyor B extracted) VDDA_SW reads 1.6 mV at ff_hot, 2.5 uV at tt and 0.35 uV at ss_cold. The sleep current reads 0.225 uA at ff_hot, 0.68 nA at tt and 0.53 nA at ss_cold at both VDDD levels. At ff_hot it was 0.196 uA before, and rose because the headers now stand off the whole supply. Settling and start-up in the wake bench are unchanged at tt (6.409 us, 0.898 us, and 0.871 us at n = 1) and at ss_cold (8.204 us, 0.885 us and 0.882 us, within 20 ps of a run without the pull-down), and read 5.271 us, 0.884 us and 0.829 us at ff_hot.
- **Level shifter defined twice.** Every run log warns "redefinition of .subckt level_shifter, ignored". powerdown holds no copy of the shifter and instantiates the level_shifter cell, but a listed cell is netlisted together with the subcircuits under it, so level_shifter arrives once with powerdown and once as a listed cell. ngspice keeps the first definition, which is the same text, so no figure moves. powerdown is now a leaf. Its two shifters (XlsEN and XlsHOLD) sit in filter_core beside the other eight, and ENH, ENHB, HOLDH and HOLDHB are powerdown ports.

## Supply and the feed-forward zero

Figures in this section marked "block run" come from plain ngspice runs of the core (static controls as in the response bench, n = 8) with conveyor B extracted, made while designing. The others name their `signoff sim` run.

- **Supply spread over mismatch.** The IP drew 117.8 uA at tt and 102.4 uA to 135.6 uA over the 20 fixed-seed samples of the supply bench, 10 of them over the 120 uA limit. Most of it is a fixed multiple of the class-AB rest current of the followers (58 output units' worth: in conveyor B the output units, their copies, the n2 legs, the Z_B+ leg, the n3 feeds and the n3 legs, and in conveyor A the output units, copies and n1 legs), and the rest current moves with the mismatch of the class-AB loop. XRN1 and XRP1 are now 5 output units wide instead of 2.8, so a unit rests at about 0.9 uA instead of 1.25 uA. A first cut that also made the replica and bias devices longer (XRN2 and XRP2 at L 2 um, XBP4 and XBN3 at L 8 um) for matching cut the spread a little more, but the rest current then fell by 13 % from tt to ff_hot instead of 6 %, and Q at n = 8 rose to 0.752 at ff_hot and 0.777 at ss, 1.62 V, 125 °C with low R and C (block runs). Those devices keep their old sizes. The IP now draws 98.3 uA at tt and 82.2 uA to 112.6 uA over the 20 samples (`signoff sim` of the supply bench with its samples, conveyor B extracted), and conveyor B draws 66.5 uA (zgain bench).
- **Zero near 2.5 MHz in the response.** Every current drawn from X of conveyor B passes through its output units and is copied into Z_B+ along with the R1 current, so a capacitance C at X gives a zero at 1/(2π R1 C) in OUT/IN. At fs, 1.62 V, −40 °C with low R and C, atten_10f0_db read 36.00 dB, and OUT/IN stood 4.0 dB above the ideal second order at 10 f0. With the lead branch at X of conveyor B removed it read 36.78 dB, with the follower's Miller capacitors of conveyor B removed 38.55 dB, with both removed 39.66 dB, and with the Miller capacitors returned to the rails 38.47 dB (block runs, one change at a time). The Miller capacitors were the main path and the lead branch the second.
- **Compensation at the gate lines.** The follower's 0.5 pF capacitors now return to VSS through the same triode devices. With R1 twice R2, follower B has twice the loop gain of follower A and read 5.4° of phase margin at tt with the follower's capacitors alone, so conveyor B adds 2 pF from each gate line to VSS (XCGP, XCGN). In a copy of the loop bench without the lead branch at X of conveyor B, which the core no longer has, follower B reads 62.8°, 63.1° and 72.1° at tt, ss_cold and ff_hot, and follower A 79.3°, 88.5° and 80.8° (block runs). The loop bench then still placed the old branch there and read 65.9° for follower B at tt and ss_cold. It now places the lead branch at X of conveyor A, as filter_core does, and read 61.7°, 61.5° and 71.5° for follower B at tt, ss_cold and ff_hot on revision e626605. The margin at the cold crossings was short, and the gate-line capacitors gained a triode device each (see Model of the lead branch and CI time), after which follower B reads 88.1°, 90.3° and 93.2° (revision 2273814).
- **Lead branch at X of conveyor A.** The lead branch moved to X of conveyor A (53 k and 5.3 pF), where its Z current leads in the filter loop but stays out of the path from IN to OUT. OUT/IN at 10 f0 now lies within about ±0.5 dB of the ideal second order at tt and at fs, 1.62 V, −40 °C with low R and C. Follower B lost the Miller lead that grew with its own lag, so Q spreads more over corners than before. At 5.6 pF the response bench read q_error_pct 7.86 % at ss, 1.62 V, 125 °C with low R and C and 7.77 % at ff, 1.98 V, −40 °C with high R and C, against 6.9 % at worst before, and f0_ratio_mismatch read 3.004 % at tt (sample 16), because the lead at n = 8 pulled f0(8) up. At 5.3 pF that sample reads 2.84 % and the ss, 1.62 V, 125 °C crossing 8.69 % (reruns of those two decks only).

## Linearity of Z_B+

Each cascode of the ZOUT legs of conveyor B (XRNOC, XRPOC) has its gate driven by a five-transistor amplifier of its own, which holds the drain of the leg unit (RNDO, RPDO) at the drain of the quarter-mirror input units (RND0, RPD0). The copy ratio then stays the same over the swing of OUT, and the output resistance of Z_B+ rises by the amplifier gain of about 40 dB. The NMOS half is sensed by a standard-VT PMOS pair and the PMOS half by a standard-VT NMOS pair, so that the body effect places the common source of each pair beyond the cascode gate that it drives. The tails take a quarter of the IBN and VBN unit currents.

| Device | Size | Purpose |
|---|---|---|
| XRNA1, XRNA2 | pfet_01v8, W 4 L 2 | pair sensing RND0 and RNDO |
| XRNL1, XRNL2 | nfet_01v8, W 2 L 4 | load mirror |
| XRNAT | pfet_01v8_lvt, W 1 L 8, gate on IBN | tail, 0.23 uA at tt |
| XCNO | cap_mim_m3_1, 7 um by 7 um | 0.1 pF on RNOG |
| XRPA1, XRPA2 | nfet_01v8, W 3 L 3 | pair sensing RPD0 and RPDO |
| XRPL1, XRPL2 | pfet_01v8_lvt, W 2 L 4 | load mirror |
| XRPAT | nfet_01v8, W 0.5 L 4, gate on VBN | tail, 0.32 uA at tt |
| XCPO | cap_mim_m3_1, 7 um by 7 um | 0.1 pF on RPOG |
| XRPOC | pfet_01v8_lvt, W 32 L 0.5 (was W 8) | lower VDSAT, for the top of the swing at 1.62 V |

The leg units (XRNO, XRPO) and the NMOS cascode (XRNOC) keep their sizes, so the copy ratio is still set by units matched to the input units. The layout script places the new devices with the other devices of conveyor B, and `make layout` and `signoff extract signoff/conveyor_b.toml conveyor_b` match.

The block figures below come from plain ngspice runs of the extracted conveyor B alone, as in the zgain bench (n = 8, n3 = 8, Y stepped by 0.1 V about VMID), with ZOUT swept over VMID ± 0.5 V. The gain is that of ZOUT against the X current.

| Extracted conveyor B | Before, tt | After, tt | Before, ss_cold | After, ss_cold | Before, ff_hot | After, ff_hot |
|---|---|---|---|---|---|---|
| output conductance at VMID | 76.3 nA/V | 1.0 nA/V | 38.2 nA/V | 0.6 nA/V | 39.4 nA/V | 1.2 nA/V |
| largest output conductance in the swing | 177 nA/V | 1.8 nA/V | 109 nA/V | 1.5 nA/V | 79.2 nA/V | 1.8 nA/V |
| gain at VMID | 0.5046 | 0.5014 | 0.4974 | 0.4975 | 0.5089 | 0.5015 |
| gain slope against the ZOUT voltage | −2.39 %/V | −0.031 %/V | −3.64 %/V | −0.066 %/V | −1.67 %/V | −0.046 %/V |

Each amplifier loop, opened at the gate of its sensing device with ZOUT held, has 71.0° to 75.0° of phase margin at 2.0 MHz to 2.6 MHz and 29.8 dB to 41.4 dB of gain at low frequency, at tt, ss_cold and ff_hot with ZOUT at 0.4 V, 0.9 V and 1.4 V (extracted conveyor B, block runs). The loop bench does not open these loops, because they have no probe pins. In ten mismatch draws of the block schematic at tt, the spread of the ZOUT gain was 1.51 % (one sigma) against 1.66 % with the fixed cascodes, so the amplifier offsets add less than the cascode mismatch that they remove.

- **Z_B+ current bent by its own voltage.** The ZOUT legs had fixed-bias cascodes at L 0.5 um. The PMOS unit XRPO runs 12 mV above its VDSAT, so its drain conductance was 2.9 uA/V at 2.6 uA, and the cascode gain of about 22 passed it to OUT as 93 nA/V (schematic) that rose to 200 nA/V at VMID + 0.5 V, with a gain slope of −2.35 %/V. The thd bench read −47.6 dBc (H2 −47.7 dBc) on this branch before the change. With the regulated cascodes it reads −51.3 dBc.
- **Remaining distortion outside Z_B+.** Two diagnostic runs of the thd deck, each with one Z output replaced by a linear controlled source of the nominal gain, show where the rest comes from. With Z_B+ ideal the filter reads −51.5 dBc, so Z_B+ now adds almost nothing. With Z_A− ideal it reads −61.7 dBc (H2 −63.0 dBc), which is about the X to Y error of follower A over the swing of OUT (H2 0.32 mV). The second harmonic left at −51.8 dBc therefore comes from the Z path of conveyor A (the class-AB copies of follower A and the n1 mirror), which carries 2.6 uA of X current at f0/10 into BP. No further change to the ZOUT legs can reach −55 dBc, so attempts 2 and 3 were made on the Z path of conveyor A (see the next section).

| Attempt | Change | thd | H2 | H3 |
|---|---|---|---|---|
| before | fixed cascodes | −47.6 dBc | −47.7 dBc | −64.6 dBc |
| 1 | regulated cascodes, 50 fF, small pairs | −51.3 dBc | −51.7 dBc | −62.0 dBc |
| 1, final sizes | pairs and loads 8 um² to 9 um², 0.1 pF | −51.3 dBc | −51.8 dBc | −62.0 dBc |
| 1, revision 15f0cd5 | as 1, after the rest current and lead branch changes | −55.4 dBc | −56.3 dBc | −63.3 dBc |
| 2 | regulated copy cascodes in both halves of each follower | −59.8 dBc | −61.8 dBc | −65.8 dBc |
| 3 | regulated copy cascode in the PMOS half only, small pair | −59.8 dBc | −61.8 dBc | −65.6 dBc |

- **Attempt 2, not kept.** Each copy cascode of the followers (XCPC, XCNC) had an amplifier like those of the ZOUT legs, which held CPD at OP and CND at ON, with 8 um² and 9 um² pairs, quarter tails and 0.1 pF. The distortion fell by 4.5 dB, but the pair gates load OP and ON inside the follower loop, so follower B fell to 59.99° at ss_cold (59.85° in the stability_n1 rows) and the IP drew 99.93 uA at tt.
- **Attempt 3, kept.** Only the PMOS half has the amplifier, with a pair of W 1.5 um and L 1.5 um and a tail of 0.17 uA. The NMOS half needs none, because ON moves by only about 20 mV over the swing. With small pairs in both halves the bench read −59.7 dBc and follower B 60.82° at ss_cold, while the PMOS half alone reads −59.8 dBc with 61.47°.

Every thd figure is from a `signoff sim` run of the thd bench at tt with `--samples 0`, with conveyor B extracted and the other blocks as schematics. The row for revision 15f0cd5, attempt 2 and the run with small pairs in both halves ran on that revision with the change in place, and attempt 3 on a37a709.

The IP figures after the change, from `signoff sim` runs with conveyor B extracted and the other blocks as schematics, are in the table below. The response rows take the worst of 20 mismatch samples where they have samples.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_error_pct, nominal (before) | 0.14 % | 0.14 % | 1.27 % (0.72 %) |
| ratio_error_pct, worst of 20 samples | 1.58 % | 1.60 % | 2.52 % |
| q_error_pct, nominal (before) | 1.74 % | 0.93 % | 2.05 % (3.21 %) |
| q_error_pct, worst of 20 samples | 5.71 % | 6.88 % | 5.45 % |
| atten_10f0_db, nominal (before) | 36.90 dB | 36.68 dB | 37.15 dB (37.24 dB) |
| loop pm_deg, worst loop (before) | 63.40° | not run | 60.28° (60.41°) |
| supply idd_ua at n = 8 (before) | 118.54 uA (118.08 uA) | not run | not run |

- **f0 ratio at ff_hot moved by the linear Z_B+.** With the fixed cascodes the Z_B+ gain of the extracted block rose 1.20 % from n = 1 to n = 8 at ff_hot (0.49 % at tt), because the output conductance grows with the leg current. That error raised f0(8)/f0(1) by about half as much and offset part of a negative error elsewhere in the filter. With the regulated cascodes the block ratio is within 0.07 % at both corners, so the nominal f0 ratio error at ff_hot rose from −0.72 % to −1.27 % at n = 8, and the worst of the mismatch samples reads 2.52 % against the 3 % limit. The negative error lies outside the ZOUT legs and is not yet traced.

The loop margin is set by follower B in both runs, and the 0.13° lost at ff_hot comes from the extracted load of the new devices. The selftest, wake, sleep and system benches, the crossings, and the thd bench with mismatch samples were not run on this change.

## Linearity of Z_A−

In conveyor A, Y is OUT and X follows it over the whole 1 Vpp, while the X current is only about 2.6 uA at f0/10. Block runs of conveyor A alone show where its Z current bends. They are plain ngspice runs of the schematic at n = 8 with Z held at VMID, the X current forced to 0 and ±2 uA, and Y swept over VMID ± 0.5 V.

The PMOS output cascode XOPC nears the edge of saturation at the top of the swing. At tt its source OP rises by 72 mV over the swing (1.516 V to 1.588 V, with 0.19 V across XOPC at VMID + 0.5 V), while the copy drain CPD moves by only 36 mV. The output units and their quarter copy then run at different VSD, so the Z current at zero X current moves by 141 nA over the swing with a curvature of −202 nA/V², and the Z gain moves by 0.81 %. The NMOS cascode holds ON within 19 mV, and the NMOS copy stays within 1.5 nA of a quarter of its units.

The copy cascode XCPC now has its gate driven by a five-transistor amplifier, which holds CPD at OP. It is sensed by a standard-VT NMOS pair, whose body effect places its common source below the cascode gate CPG, and its tail is an eighth of the VBN diode in W/L.

| Device | Size | Purpose |
|---|---|---|
| XCPA1, XCPA2 | nfet_01v8, W 1.5 L 1.5 | pair sensing OP and CPD |
| XCPL1, XCPL2 | pfet_01v8_lvt, W 2 L 4 | load mirror |
| XCPAT | nfet_01v8, W 0.5 L 8, gate on VBN | tail, 0.17 uA at tt |
| XCCP | cap_mim_m3_1, 7 um by 7 um | 0.1 pF on CPG |

| Conveyor A, block runs | Before, tt | After, tt | Before, ss_cold | After, ss_cold | Before, ff_hot | After, ff_hot |
|---|---|---|---|---|---|---|
| Z current at zero X current, over the swing | −117.7 nA to +23.3 nA | −5.5 nA to +1.2 nA | −102.1 nA to +16.8 nA | −10.7 nA to −1.3 nA | −60.3 nA to +20.4 nA | +8.9 nA to +13.1 nA |
| curvature of that current | −202 nA/V² | 0.4 nA/V² | −217 nA/V² | 8.1 nA/V² | −58.1 nA/V² | 0.0 nA/V² |
| Z gain over the swing | 1.9918 to 2.0079 | 1.9944 to 1.9989 | 1.9816 to 2.0097 | 1.9890 to 1.9963 | 1.9970 to 2.0100 | 1.9973 to 2.0002 |
| OP − CPD over the swing | −13.7 mV to +21.8 mV | −2.0 mV to −1.5 mV | −18.5 mV to +17.6 mV | −2.3 mV to −1.8 mV | −9.7 mV to +29.0 mV | −3.3 mV to −2.7 mV |

The curvature is that of a quadratic fit over the swing, and the Z gain is taken between X currents of +2 uA and −2 uA. The amplifier loop, opened at the gate of XCPA2, has 73.7° to 80.0° of phase margin at 1.8 MHz to 2.1 MHz and 28.8 dB to 36.6 dB of gain at low frequency, at the three corners with Y at VMID and VMID ± 0.5 V (block runs). Follower B carries the same amplifier. The layout script places its devices in conveyor B, which grows from 50833 um² to 57148 um², and DRC and LVS of signoff/conveyor_b.toml pass.

The IP figures at a37a709 are in the table below, with those of 15f0cd5 in parentheses. They come from `signoff sim` runs with `--samples 0`, conveyor B extracted and the other blocks as schematics.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| thd_dbc | −59.76 dBc (−55.36 dBc) | not run | not run |
| ratio_error_pct | 0.89 % (0.94 %) | 0.90 % (0.92 %) | 0.78 % (0.74 %) |
| q_error_pct | 2.70 % (2.62 %) | 1.78 % (1.79 %) | 4.10 % (4.27 %) |
| atten_10f0_db | 40.38 dB (40.48 dB) | 40.62 dB (40.65 dB) | 42.59 dB (42.80 dB) |
| loop pm_deg, worst loop | 61.72° (62.57°) | 61.47° (62.25°) | 70.49° (70.50°) |
| loop pm_n1_q8_deg | 61.69° (62.53°) | 61.38° (62.15°) | 71.53° (72.17°) |
| supply idd_ua | 99.15 uA (98.83 uA) | not run | not run |
| wake settle_us | 4.31 us | 5.51 us | 3.93 us |
| wake start_us, n = 8 and n = 1 | 0.94 us, 0.91 us | 0.98 us, 0.98 us | 0.93 us, 0.91 us |

Follower B sets the loop margin at tt and ss_cold, and the amplifier on OP costs it about 0.8°. The wake bench was not run on 15f0cd5. The selftest, sleep and system benches, the crossings, and every mismatch row were not run on this change.

- **Distortion left in follower A.** The second harmonic left at −61.8 dBc is close to the −63.0 dBc of the earlier run with Z_A− ideal, which was put down to the X to Y error of follower A. In the block runs that error is 0.75 mV at VMID and 1.84 mV at VMID − 0.5 V (tt), where the NMOS input pair has lost most of its tail current (0.36 uA against 3.5 uA at VMID). The input stage was not changed.

## Model of the lead branch and CI time

- **Model f0 off with the lead branch inside conveyor A.** With the lead branch (53 k and 5.3 pF) inside the conveyor_a cell, the model bench read model_f0 2.44 % at tt against the 2 % limit and model_f0_ratio 2.34 % (`signoff sim` of the model bench at tt). The bench fits conveyor A alone, so the branch became part of the fitted Z path. Its current at f0(8) has an in-phase part of about a third of its quadrature part, because the series resistor puts its pole at 0.57 MHz, and the model's capacitance term c copies only a quadrature current. The branch now sits in filter_core at XA, as the earlier branch at X of conveyor B did. The transistor circuit is the same, the model conveyor copies the branch current through its own X as the follower does, and the model bench reads model_f0 0.89 % and model_f0_ratio 0.60 % at tt. The loop bench places the same branch at X of conveyor A.
- **CI time.** Three mismatch rows (wake_short and supply_short with 20 samples each) add about 2000 s of CPU to a CI run, which would have taken it past 30 minutes on 8 cores. The system bench now reads its one period of the tone from 15 us to 65 us instead of two periods from 50 us to 150 us (636 s of CPU at tt before). The filter has settled to far below the ±0.3 dB row by then, because its own time constant at n = 8 is about 1.1 us. The self-test command bench stops its run two periods after the count should end at the AC f0 of the same corner (73 us at 200 kHz) instead of at 100 us, because every microsecond of a run with the clock costs about 4 s of CPU.
- **Follower B short of margin at cold crossings.** The first `make crossings` run of the gate-line compensation (revision 135dff1) read the worst loop at 47.99° at ff, 1.98 V, −40 °C with high R and C, 54.0° at fs, 1.62 V, −40 °C with low R and C and 59.8° at tt, 1.62 V, −40 °C with low R and C, each time follower B, whose crossover rose to 11.5 MHz there (8.1 MHz at tt). The three corners of CI read 61.5° at worst and did not show it. Each 2 pF gate-line capacitor of conveyor B now returns to VSS through an nfet_01v8 of W 1 um and L 2 um in triode with its gate on VDDA (7.8 k at tt, 4.8 k at ff, 1.98 V, −40 °C, 14 k at ss, 1.62 V, 125 °C). Its zero sits above the crossover and follows it, because both rise with the mobility at −40 °C. Follower B then read 74.3° and 81.7° at the two worst crossings and the worst loop 68.1° and 71.4° (`signoff sim crossings/signoff.toml loop`, block runs while designing). The Q error at those crossings moved by less than 0.2 %.
- **Operating point of the model filter lost at one crossing.** At ff, 1.62 V, 125 °C with low R and C the model bench read f0_error_pct 1341 %, because the operating point of the model filter at n = 7 settled with BP at 26.5 V, where the ideal Z currents of the model balance again. The model wrapper of conveyor B now sets a .nodeset of half supply on ZOUT and ZBP. In a rerun of that model filter deck the operating point at n = 7 came back at BP 0.808 V and f0 215.4 kHz, against 214.1 kHz for the transistors.
- **CI over its time.** The CI run of revision c52e6fa (`.ci/run` on a clean clone with an empty HOME) ended in SIGNOFF PASS for both configurations, 28 of 28 rows and 3 of 3 faults, but took 2661 s on 8 cores, against 30 minutes. The spec group took 2242 s and the faults 328 s. signoff starts the runs in the order of the rows, so the six runs of selftest_input_range, the last project row but the model rows, started 25 minutes in and ran alone for about 12 minutes. Under full load a run takes 1.5 to 1.9 times its time on an idle machine, so the eight CPUs give about five cores of throughput. Listing selftest_input_range first among the project rows and cutting the short wake bench to the 9 us after EN that its rows need are the next steps; neither has been run.

## Swing of BP at f0

The halving described here was taken out again once the three changes of this round were run together, because it raised Q at ff_hot with mismatch past the limit (see the last section). The figures below are those of the halved swing.

For this biquad |BP/IN| at f0 is 2Q sqrt(C1 R1/(C2 R2)). With C2 = 40 pF and R1 = 56.2 k it was 1.0, so a 1 Vpp tone at f0 swung BP over VMID ± 0.5 V, and at 1.62 V the Z legs into BP left saturation. Two fixes were open: halve BP's swing, or widen the compliance of every leg into BP and OUT with cascode biases that track the leg current and low-VDSAT legs. BP's swing was halved with C2 = 80 pF (twenty 4 pF units) and R1 = R2 = 28.1 k. The products C2 R1 and C2 R1 R2 set Q and f0 and are kept, and so is the X current of conveyor B, because BP and R1 fall together.

The halving was taken because it also serves the planned fourth-order cascade. With ideal Qs the BP node of its high-Q section peaks at 1.07 to 1.2 times the input near the corner frequency. With BP at half the input that section stays inside the followers' range as it is, so the extra raise of its C2 and G1' by about 1.3 that the cascade would otherwise need falls away. Widening the compliance would have needed new cascode bias circuits and their current in every mirror, while the halving adds no device and no current. Its cost is 40 pF more MIM capacitance, about 20,000 um² of plate area.

### Self-test re-sized

R1 halved doubles the n3 = 1 damping current per volt of BP, so the self-test pair would have lost its margin over it. Each tail unit of the pair (XTUD0 to XT4D3) now runs at 0.22 uA (W 0.5 um, L 4.5 um, the same gate area as before), and the pair is twice as wide (W 16 um, L 1 um) to stay in weak inversion. The pair's gm and its tanh limit both double, so the ratio to the damping and the amplitude in volts are kept. The layout script redraws conveyor B from the netlist, and `signoff extract signoff/conveyor_b.toml conveyor_b` matches.

| Self-test, n = 8 (`signoff sim ... selftest`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| freq_error_pct | 2.69 % (code 308) | 0.27 % (code 389) | 3.01 % (code 251) |
| freq_error_pct, IN at VMID + 0.05 V and + 0.15 V | 2.69 %, 2.36 % | 0.25 %, 0.52 % | 3.01 %, 3.01 % |
| BP amplitude at the twelfth period | 144 mV | 154 mV | 251 mV |

The old sizing read 2.50 %, 2.24 % and 3.71 % on revision 2273814 (C2 = 40 pF, R1 = 56.2 k).

### Full-scale tone at f0

The fullscale bench (`benches/fullscale.sp`) runs the static core at n = 8 and n3 = 8 without the clock. It finds the corner's own f0(8) as the −90° point of OUT/IN in a short AC run, then applies 1 Vpp at that frequency through the bench's 50 Ω, lets four periods pass and reads the next four. It prints the gain of OUT at f0 against the AC gain at the same frequency, the mean of OUT against that of IN, and the least headroom of each group of legs. The headroom of a leg is the VDS of its cascode (output node less the mirror's diode drain, or less RNDO and RPDO for the ZOUT legs) less the VDSAT that the cascode has at the same instant. A replica device in the bench copies the gate, source and drain voltages of each cascode, so its VDSAT follows the leg current through the peaks. THD comes from `scripts/thd.py`, which reads the frequency that the deck writes. The rows are every leg in saturation, gain within 0.3 dB of the AC figure, THD at most −40 dBc and the mean within 10 mV. The goal for THD is −50 dBc.

The runs below are `signoff sim` of the fullscale bench with `--samples 0`, conveyor B extracted, on the halved swing (revision b24d6ac with the bench added). The last two columns come from a configuration with those corners added.

| Figure | tt | ss_cold | ff_hot | ss, 1.62 V, 125 °C, low R and C | sf, 1.62 V, −40 °C, low R and C |
|---|---|---|---|---|---|
| f0(8) found by the AC run | 202.4 kHz | 165.0 kHz | 247.6 kHz | 252.1 kHz | 269.6 kHz |
| Gain against the AC gain | −0.18 dB | −2.46 dB | −0.60 dB | −0.99 dB | −9.55 dB |
| THD (H2, H3) | −37.7 dBc (−38.5, −46.8) | −20.4 dBc (−20.6, −35.2) | −32.3 dBc (−34.0, −38.2) | −27.5 dBc (−29.8, −31.9) | −18.0 dBc (−18.3, −30.6) |
| Mean of OUT against IN | −0.5 mV | −163.5 mV | −3.1 mV | +55.3 mV | −276.1 mV |
| Headroom, n1 legs of conveyor A, NMOS and PMOS | +22 mV, −531 mV | +57 mV, −244 mV | −36 mV, −416 mV | −373 mV, −703 mV | +361 mV, −101 mV |
| Headroom, n3 legs of conveyor B, NMOS and PMOS | +248 mV, +110 mV | +273 mV, +42 mV | +289 mV, +220 mV | +87 mV, +5 mV | +548 mV, +46 mV |
| Headroom, ZOUT legs of conveyor B, NMOS and PMOS | +279 mV, +306 mV | +120 mV, +492 mV | +288 mV, +332 mV | +141 mV, +95 mV | +134 mV, +708 mV |
| BP peak above its mean | 249 mV | 157 mV | 265 mV | 259 mV | 84 mV |

Every corner misses. The halving keeps the legs of conveyor B in saturation, but not the n1 legs of conveyor A, and those set every row.

- **n1 mirror of conveyor A short at the peak current.** The halving leaves the Z current of conveyor A as it was, because that current charges the doubled C2 through the halved swing. At f0 it peaks at about twice the 22 uA X current, 35° ahead of BP, so the PMOS half sources 82 % of its peak while BP is near its top. Its units (standard VT, W 3 um, L 4 um) then need 1.5 V of VSG at tt, and the gate-line buffer takes the diode drain DP down with the gate line, from 1.27 V at rest to 0.91 V. The leg cascodes' drains on BP sit at 1.15 V, so they are in triode (leg 4 keeps only 17 mV across its cascode). At tt the legs still copy (leg 4 carries 4.006 times the diode current), and the tone reads −0.18 dB but −37.7 dBc. At ss_cold the diode chain of the PMOS half (unit 0.35 V, always-on switch 0.42 V, low-VT diode 0.80 V at 2.6 uA) leaves the follower's NMOS copy drain CN at 0.05 V. The copy is then in triode, the half's input stops at 2.66 uA against about 5 uA asked for, and the positive half of BP is cut (157 mV peak against 250 mV), which moves the mean of OUT by −164 mV. These figures come from plain ngspice runs of the bench's own deck at tt and ss_cold with the mirror nodes saved. Note that the headroom row takes the cascode's source at the diode drain DP, as the rows ask. Once a leg cascode is in triode its own source rises above DP, so the row reads more than the leg itself lacks (leg 4 keeps 17 mV across its cascode at tt where the row reads −531 mV).
- **First try on the n1 PMOS half.** In a plain ngspice run at ss_cold with the PMOS units and switches of conveyor A's Z mirror four times as wide (conveyor B left as drawn), BP reached 304 mV, but the gain read +1.11 dB against the AC figure, THD −27.3 dBc and the mean −68.5 mV, and the n1 NMOS and n3 PMOS legs fell to −79 mV and −88 mV. Wider units alone do not close it, and they change the mirror loops. A second try raised DP instead, with the PMOS switches four times as wide and the gate-line buffer XPF at W 0.5 um and L 4 um (W 1 um and L 2 um in a milder variant), again in conveyor A only. At tt every leg then stays in saturation (least headroom +24 mV, gain +0.04 dB, mean +5.8 mV), but THD still reads −37.0 dBc, so the distortion at tt does not come from the legs' compliance. At ss_cold and at sf, 1.62 V, −40 °C with low R and C, BP then overshoots to 280 mV to 350 mV, the gain reads +0.73 dB to +1.70 dB and −4.9 dB to −6.0 dB, and the n3 PMOS legs of conveyor B fall to −35 mV to −134 mV. Once conveyor A can source its current, the damping path runs out at its peaks, Q rises with the swing, and BP grows further. Neither change was kept. At sf the follower's NMOS copy drain CND sits at 0.015 V at the peak and the PMOS input diode of the n1 mirror stops at 1.65 uA, the same input starvation as at ss_cold but deeper.
- **Distortion at f0 that does not scale with the tone.** The same bench with smaller tones (`--at tone_amp`, amplitude about VMID) reads the figures below. At ff_hot H2 stays near −36 dBc down to 0.2 Vpp, and a rerun with a five times finer time step read the same (−36.0 dBc), so it is the circuit and not the integration. An even harmonic that holds its level as the tone falls points at a gain that differs between the sourcing and sinking halves of a class-AB Z path. A plain ngspice run of the deck at ff_hot with 0.2 Vpp and the leg currents of conveyor A saved shows where it starts. The X current of conveyor A carries H2 at −39.0 dBc (fed back from OUT), its Z current at −33.6 dBc, BP at −28.1 dBc, X_B at −30.1 dBc and OUT at −36.1 dBc, 6 dB under X_B as an integrator gives. So H2 is made at BP, partly in Z_A and for the larger part (about 0.3 uA of the 0.48 uA of H2 current into C2) in the damping path, while the path from X_B to OUT stays linear. The PMOS half of conveyor A's n1 mirror carries twice the signal current of its NMOS half (6.1 uA against 3.0 uA at the fundamental), so the split between the halves is far from even at 125 °C. It was not traced further.

| Tone at f0(8) | tt | ss_cold | ff_hot | ss, 1.62 V, 125 °C, low R and C | sf, 1.62 V, −40 °C, low R and C |
|---|---|---|---|---|---|
| 0.2 Vpp: headroom, gain, THD, mean | +149 mV, −0.01 dB, −45.4 dBc, −1.7 mV | +50 mV, −0.00 dB, −51.1 dBc, −0.5 mV | +291 mV, −0.09 dB, −35.8 dBc, −4.1 mV | +60 mV, −0.12 dB, −32.8 dBc, −0.7 mV | −22 mV, −0.66 dB, −26.5 dBc, −7.7 mV |
| 0.3 Vpp | +76 mV, −0.04 dB, −41.5 dBc, −1.7 mV | −14 mV, +0.01 dB, −50.1 dBc, −2.2 mV | +199 mV, −0.18 dB, −33.4 dBc, −4.2 mV | −38 mV, −0.20 dB, −30.8 dBc, −0.0 mV | −53 mV, −1.72 dB, −21.8 dBc, −33.3 mV |
| 0.5 Vpp | −56 mV, −0.10 dB, −38.3 dBc, −1.5 mV | −118 mV, −0.16 dB, −29.3 dBc, −23.0 mV | +37 mV, −0.37 dB, −32.1 dBc, −4.7 mV | not run | not run |
| 0.7 Vpp | not run | −186 mV, −0.92 dB, −23.3 dBc, −70.1 mV | not run | not run | not run |

- **Third try, the whole impedance level doubled.** For a given f0 and BP swing the Z current of conveyor A is set by C2 alone (C2 times the slope of BP, plus the damping current, which scales the same way), so halving every capacitor and doubling every resistor halves the signal currents of both conveyors and keeps every node swing. In a scratch copy of the circuits of 9d26733, R1 and R2 were 56.2 k (four segments each), C2 40 pF, C1 4 pF of MIM plus the ADC's 1 pF, and the lead branch 106 k and 2.65 pF. The fullscale bench (`signoff sim --samples 0`, conveyor B extracted) then read, at tt, ss_cold and ff_hot: headroom of the n1 PMOS legs −221 mV, −306 mV and −68 mV, gain −0.09 dB, −0.27 dB and −0.32 dB, THD −41.5 dBc, −32.4 dBc and −35.6 dBc, and mean −2.3 mV, −23.0 mV and −7.1 mV. The response bench read Q 4.2 % low at n = 8 at tt (the lead branch was not trimmed again). Half the current brings the gain within its row at tt and ss_cold and THD within it at tt, but the n1 PMOS legs of conveyor A still leave saturation at every corner and ss_cold still misses THD and the mean. It also doubles the load resistance of follower A, which has no compensation for it, and makes the ADC's 1 pF a fifth of C1. It was not kept. Both the input chain of the n1 PMOS half (copy drain, switch and low-VT diode in series at 1.62 V) and the legs' own compliance need a redesign before a 1 Vpp tone at f0 holds, and the rows stay open.

Every row of the bench holds up to 0.3 Vpp at tt and 0.2 Vpp at ss_cold, and none holds at ff_hot or at the two added corners at 0.2 Vpp. The datasheet gives that range.

### Other benches after the change

`signoff sim` at tt with `--samples 0`, conveyor B extracted, after the self-test re-size, against the figures of revision 2273814 (C2 = 40 pF, R1 = 56.2 k) in parentheses. The response bench reads f0 25.02 kHz (24.96 kHz) and 202.4 kHz (201.4 kHz) at n = 1 and 8, ratio_error_pct 1.11 % (0.88 %), q_error_pct 1.23 % (2.61 %) and atten_10f0_db 41.4 dB (40.7 dB). The wake bench reads settle_us 4.35 us (4.31 us), start_us 0.75 us (0.88 us) at n = 8 and 0.83 us (0.94 us) at n = 1, and OUT − IN −1.7 mV (−1.7 mV). The system bench reads passband_gain_db −0.022 dB (−0.022 dB), the least Z-leg headroom at f0/10 183 mV on the ZOUT NMOS leg, and a header drop of 8.2 mV. The noise bench reads 186 uV and 181 uV from 10 Hz to f0 at n = 1 and 8 (186 uV, 180 uV), a dynamic range of 65.6 dB and 65.8 dB, and a resistor share of 0.09 % at n = 1 (0.06 %). The Q error fell and the f0 ratio error rose by 0.23 %, while the wake, system and noise figures moved by less than 0.15 us, 0.01 dB and 1 uV. The other corners, the mismatch rows, the loop, supply, sleep and thd benches and the crossings were not run on this change.

### Compliance of the conveyor model

The Verilog-A model had a polynomial in each Z output's own voltage but no edge, and its THD for 1 Vpp at f0(8) at ss_cold read −26.9 dBc (H2 −28.6 dBc) against −20.5 dBc (H2 −20.6 dBc) on the transistors. The block benches now sweep each Z output over vc ± 0.7 V at the full-scale X current of that tone (±20 uA in conveyor A, ±9 uA in conveyor B, n = 8, n3 = 8). At ss_cold they show that the outputs do not reach a voltage edge first. Every edge lies 0.64 V to 0.75 V from vc, beyond BP's swing, but the halves that source into BP run out of current at vc already. Conveyor A's sourcing half gives 18.6 uA where 40 uA is asked, and the damping output 14.8 uA where 36 uA is asked, which is the input starvation of the PMOS halves found above. The model therefore has both, a soft current limit of each half and a voltage edge (see the conveyor model document), and the wide X sweeps are fitted with the limits held. The split of the halves is still read from the fine sweep without them. The damping limits follow 8/n3, because the test sweep at n3 = 1 would not fit with the n3 = 8 limits.

| Model bench and model filter at f0(8), n = 8 | tt | ss_cold |
|---|---|---|
| model_f0 (f0_error_pct) | 0.62 % (0.62 % before) | 0.20 % (0.51 % before) |
| model_f0_ratio | 0.77 % (0.77 % before) | 1.01 % (0.79 % before) |
| THD, 1 Vpp at the model's own f0(8) (H2, H3) | not run | −20.4 dBc (−20.6 dBc, −34.5 dBc), against −20.5 dBc (−20.6 dBc, −35.3 dBc) on transistors and −26.9 dBc before |
| THD, 1 Vpp at f0/10 | not run | −46.5 dBc (−55.1 dBc before) |
| THD, 0.2 Vpp at f0(8) | not run | −33.0 dBc, against −51.1 dBc on transistors and −41.8 dBc before |

The model runs are `signoff sim ... model --samples 0` on the circuits of this branch, and the THD points are plain ngspice runs of the records' deck with those cards. The limits cost the model accuracy at small signals. At ss_cold the damping half's limit (3.7 uA of X current) sits only 1.4 times above the rest current that the model gives that half, so the soft limit already bends it at rest and adds H2 at any level. Sharper limits (eighth order) and limits on the current above rest were tried and read −21.0 dBc and −17.2 dBc at full scale and −30.1 dBc and −36.8 dBc at 0.2 Vpp, so neither was kept. The model's rest current of conveyor B's halves is conveyor A's, and a rest of its own for the damping path is the next step. At tt the limits lie above the full-scale X currents (31.6 uA against 20 uA in conveyor A, 13.3 uA and 14.7 uA against 9 uA in the damping path), and the model bench reads as before. At ff_hot the model bench reads model_f0 0.89 % and model_f0_ratio 0.83 %. `make records` was not run.

## Process skew corners

The changes described here met every row of the sweep on their own circuits but were taken out once they were run together with the other changes of this round, because the mismatch, supply and model rows then missed (see the last section). The circuits are again those of revision 2273814 in these places, and DR29 and DR30 are open.

The crossings held one skewed corner, and Q and start-up missed at others. At sf (slow NMOS, fast PMOS) with low R and C at 1.62 V the Q error read 22.2 % at −40 °C and 17.0 % at 125 °C, and at fs (fast NMOS, slow PMOS) with high R and C at 1.98 V and 125 °C the start-up read 4.00 us against the 3 us row (revision b24d6ac, `signoff sim sweep/sweep.toml` of the response and wake benches with `--samples 0`, conveyor B extracted). Every figure below comes from such runs unless it is called a block run. Block runs are plain ngspice operating points of the schematic of conveyor A or conveyor B alone at the corner named, with Y and the Z outputs at VMID. The in-place runs are the response deck of a `signoff sim` run at n = 8 with each Z output split from its node by a 0 V source.

- **Class-AB rest current lost at slow NMOS and fast PMOS.** XFP and the replica XRP2 had their n-wells on VDDA while their sources sit near 0.9 V at sf, 1.62 V, −40 °C, and their body effect put VCP at 0.03 V. XBN3 then ran in triode at 0.47 uA instead of 1 uA, and the output units rested at 0.32 uA against 0.85 uA at tt (block run). Follower B crossed unity gain at 2.5 MHz, the Z phase of conveyor B at 200 kHz read −11.4°, and the NMOS half of the n3 mirror never reached unity loop gain at n = 1, so both stability_n1 rows read 0° (loop bench). XFP and XRP2 now sit in n-wells on their own sources, so the translinear loop holds without body effect. XRP1 is widened from W 20 um to W 32 um, which keeps the rest current at tt near 0.83 uA and the supply under 100 uA.
- **Damping lost once the rest current was back.** Q at n = 8 then rose to 0.913 at sf, 1.62 V, −40 °C with low R and C (29 %), although every Z phase had improved. In place, the damping current at n = 8 read 134 uS against 169 uS before. The quarter mirror unit XRNQ that feeds the PMOS half of the n3 mirror in conveyor B had 0.094 V across it, because the input node INN3 sat at 0.10 V, one low-VT VSG below DP, and DP sits one XPF VGS above the unit gate line (block run). A narrower, longer XPF raises DP and INN. At W 4 um and L 1 um INN3 reads 0.17 V, the damping 162 uS and Q 6.8 %, but at fs, 1.98 V, 125 °C and n = 1 the higher DP put the n3 input unit in triode (its leg units carried 17 % more than it, block run) and Q read 9.4 %. XPF is W 5 um at L 1 um, with Q at 7.9 % and 6.8 % at those two corners. PMOS leg switches four times wider did not move Q (28.8 %).
- **Follower B compensation sized for the old R1.** The 2 pF gate-line capacitors XCGP and XCGN were sized when R1 was twice R2. With the rest current restored and no capacitors, follower B read 32.7° at 24.9 MHz at ff, 1.98 V, −40 °C with high R and C and 31.4° at sf, 1.62 V, −40 °C with low R and C (loop bench). At sf, 1.62 V, −40 °C, 0.5 pF gave 63.4° at 12.1 MHz, 1 pF 77.2° at 8.5 MHz and 2 pF 90.7° at 5.5 MHz, with the Z phase of conveyor B at −4.7°, −5.1° and −6.0°. The capacitors are now 1 pF. Follower A is loaded by the lead branch at X of conveyor A above 0.6 MHz, which is why follower B still needs capacitors of its own.
- **Systematic offset when hot.** The top sources XPS1 and XPS2 were IBN mirrors at 1.6 uA a square, with a VDSAT of 0.34 V at fs, 1.98 V, 125 °C, while the cascode bias left them 0.2 V to 0.25 V. There the low-VT output units rest at only 0.29 V of VSG, so GP sits within 0.3 V of VDD, XPC2 ran in triode with 0.06 V across it, and P2 stood 30 mV above P1. Both top sources were in triode at unequal VSD, which gave 2.93 mV of X to Y offset (block run) and 2.76 mV and 2.87 mV in the wake bench. The top sources now run from their own diode XBPS on VPS, fed by XBNS from VBN, at about a tenth of the density of the IBN mirrors, as four units a side of the diode's own size, so they stay saturated. VPS is pulled to VSS in sleep, so its diode pulls it up at wake.
- **Top sources starved by a width ratio.** The first cut of that bias used one W 24 um top source against a W 2 um diode. Over the corners the ratio ran from 6.2 to 8.8 instead of 12, from the narrow-width effect and the diode's larger VSD. At ss, 1.62 V, −40 °C the top sources then carried 1.87 uA against 1.81 uA from each side of the NMOS pair, the folded cascodes ran at 0.05 uA, the class-AB control lost hold of the rest current (1.98 uA a unit) and Q read 267 %. With units of the diode's own size the ratio holds within a few percent.
- **Supply current.** The top-source diode adds 0.6 uA a follower, and the restored rest current about 2 uA. With XRP1 at W 26 um the supply bench read 102.6 uA at tt, at W 30 um 100.2 uA, and at W 32 um 98.7 uA against 99.2 uA before.
- **Start-up at cold, slow corners.** The start-up improved at the hot fs corner, but at ss and fs, 1.62 V, −40 °C with high R and C follower A is still 29.6 mV and 29.3 mV from OUT 10 ns before the hold release, and the start-up reads 2.40 us and 2.08 us. In a block run of conveyor A at ss, 1.62 V, −40 °C with X held 0.4 V from Y through R2, as in the hold, the follower settles 0.09 mV from Y (0.28 mV before), so the error at the release is a slow wake of follower A and not a static one. With the VPS sleep clamp left out, the wake bench read 20.7 mV at the release and the same 2.40 us at ss, 1.62 V, −40 °C. With five top-source units a side instead of four, so that they match the 3.6 uA NMOS tail better while it slews, the start-up read 1.09 us and 1.54 us at the two corners, but Q at sf, 1.62 V, 125 °C with low R and C rose to 18.3 %, so it was not taken. It is not fixed.

### Sweep of the 40 corners

`make sweep` runs the response, loop and wake benches once at every combination of process (tt, ss, ff, sf, fs), supply end, temperature end and R and C end, and writes `sweep/results.md`. The run of revision 824d803 took 3260 s with three jobs beside other simulations, and every row is met at all 40 corners. The sweep's worst corners by Q and start-up are now among the crossings, or are ss_cold itself, so `make crossings` and `make crossings-signoff` run every bench there.

| Figure | Limit | Worst of the 40 | Corner |
|---|---|---|---|
| Q error, worst of n = 1 to 8 | ≤ 10 % | 8.13 % | sf, 1.62 V, 125 °C, low R and C |
| f0(n)/f0(1) error | ≤ 3 % | 1.91 % | fs, 1.98 V, −40 °C, high R and C |
| Attenuation at 10 f0, n = 8 | ≥ 36 dB | 39.79 dB | ss, 1.98 V, −40 °C, high R and C |
| Settling, n = 8 | ≤ 10 us | 6.82 us | fs, 1.62 V, 125 °C, high R and C |
| Start-up, n = 8 | ≤ 3 us | 2.40 us | ss, 1.62 V, −40 °C, high R and C |
| Phase margin, worst loop (n = 8, and n = 1 with n3 = 8 and 1) | ≥ 60° | 61.58° (follower A at 26.4 MHz) | ss, 1.62 V, −40 °C, high R and C |

The Q error stays above 7 % at three corners (8.13 %, 7.92 % at sf, 1.62 V, −40 °C and 7.83 % at ff, 1.62 V, 125 °C, all with low R and C), and the start-up above 2 us at two. Follower A has lost margin at ss_cold (61.6° against 77.5° before), because the restored rest current there is 0.97 uA a unit against 0.60 uA (block run with XRP1 at W 26 um), which raises its crossover.

| Figure | Corner | Before (b24d6ac) | After (824d803) | Bench |
|---|---|---|---|---|
| Q error | sf, 1.62 V, −40 °C, low R and C | 22.2 % | 7.92 % | response |
| Q error | sf, 1.62 V, 125 °C, low R and C | 17.0 % | 8.13 % | response |
| Q error | ss, 1.62 V, −40 °C, low R and C | 7.62 % | 1.98 % | response |
| Start-up | fs, 1.98 V, 125 °C, high R and C | 4.00 us | 1.59 us | wake |
| Follower offsets A and B | fs, 1.98 V, 125 °C, high R and C | 2.76 mV, 2.87 mV | 0.68 mV, 0.69 mV | wake |
| Worst loop | sf, 1.62 V, −40 °C, low R and C | 0° (n = 1), 81.7° (n = 8) | 73.1° | loop |
| Worst loop | ss_cold | 77.5° (revision 2273814) | 61.6° | loop |

At tt the response bench reads a Q error of 2.11 % (Q 0.692 at n = 8), the loop bench 71.8° at worst, and the supply bench 98.7 uA (revision 824d803).

- **Self-test at sf, 1.62 V, −40 °C still slow.** The selftest bench (`signoff sim crossings/signoff.toml selftest`) at the two worst corners by Q reads 3.63 % (code 248) at sf, 1.62 V, 125 °C with low R and C, but at sf, 1.62 V, −40 °C with low R and C it stops with DONE never risen. A copy of its transient deck run to 100 us shows BP oscillating at a steady 111 mV peak from the release, with DONE rising at 56.8 us, after the 54.8 us that the bench allows. The count reads 261, that is 245.2 kHz against an AC f0 of 271.5 kHz, 9.7 % low against the 5 % row. The cause is not traced, and it stands in signoff/pending.

Q is now low at tt and high at the sf corners, because the lead branch at X of conveyor A is passive and does not follow the NMOS speed. In place at sf, 1.62 V, −40 °C the damping is still 4 % short of its ratio to the Z_B+ gain (XRP1 at W 30 um, XPF at W 4 um), which accounts for about half of the spread between that corner and tt.

## Every amplifier loop opened

The figures in this section come from the loop changes on C2 = 80 pF and R1 = 28.1 k. On the passives of revision 2273814, which the circuits have again, the loop bench reads the figures of the sign-off report.

The PMOS copy cascode amplifier of each follower and the NMOS and PMOS ZOUT leg cascode amplifiers of conveyor B now sense through their own pins, as the mirror loops do. The sensing gate sits on the pin (CPS in the follower and both conveyors, RNSO and RPSO in conveyor B) and the node it holds on the other (CPD, RNDO, RPDO). filter_core ties each pair, so the IP is the same circuit as before.

The loop bench opens all twelve loops in place: both followers, the two halves of each of the three Z mirrors, both copy amplifiers and both ZOUT amplifiers. Each loop has a voltage probe between its pins and a current source into the sensing pin, and the return ratio comes from one AC run of each (Tian's method). The load of the sensing gate therefore stays on the node that it senses, which a voltage probe alone leaves out. The bench runs these cases:

| Case | n | n3 | Y of both conveyors | Loops opened |
|---|---|---|---|---|
| n8_q8, n1_q8 | 8, 1 | 8 | VMID | all twelve |
| n8_q1, n1_q1 | 8, 1 | 1 | VMID | the n3 mirror halves, the others taken from n3 = 8 |
| n8_yhigh, n1_yhigh | 8, 1 | 8 | VMID + 0.4 V | followers, copy and ZOUT amplifiers |
| n8_ylow, n1_ylow | 8, 1 | 8 | VMID − 0.4 V | followers, copy and ZOUT amplifiers |

With every Z output held, the Q code reaches only the n3 mirror, so the n3 = 1 cases open it alone. The worst of the Y cases at a code counts in pm_n8_q8_deg and pm_n8_q1_deg (and so in pm_deg and the stability row) or in pm_n1_q8_deg and pm_n1_q1_deg (the project rows stability_n1_q8 and stability_n1_q1). A loop whose gain never reaches 1 between 10 Hz and 1 GHz still counts as 0°. Each loop prints its low-frequency gain as loopgain_lf_db_LOOP_CASE.

- **ZOUT loops short of margin at n = 1.** The ZOUT leg carries n/16 of follower B's current in each half, so the pole at RNDO and RPDO falls with n and with the current of its half, while the amplifier's crossover stays near 1 MHz to 2.5 MHz. With 0.1 pF on each amplifier output the loop bench read the PMOS loop at 53.5° (tt) and 43.1° (ss_cold) at n = 1 with Y at VMID − 0.4 V, and the NMOS loop at 61.1° (tt) and 58.8° (ff_hot) at n = 1 with Y at VMID + 0.4 V (`signoff sim` of the loop bench on the probe pins of 3b5cce7 with the old capacitors). XCNO and XCPO are now 0.39 pF each. XCNO at 0.22 pF still read 53.7° at ss, 1.62 V, −40 °C with low R and C (`signoff sim crossings/signoff.toml loop`), and 0.39 pF reads 65.6° there (branch state 44a04fd).
- **Voltage probe alone read high margins.** On the circuit of b24d6ac at tt, the return ratio with the gate load kept reads follower A at 77.0° against 79.0° from the voltage probe alone, follower B at 95.6° against 97.1°, and the worst mirror half (n3 PMOS, n = 8, n3 = 1) at 71.2° against 72.3°.
- **PMOS ZOUT amplifier out of range at 125 °C.** At ff_hot and n = 1 its loop gain is 10.1 dB at VMID and 5.7 dB with Y at VMID − 0.4 V, against 29 dB to 40 dB elsewhere. The low-VT cascode XRPOC (W 32 um, L 0.5 um) carries the leg current of about 0.25 uA with its gate 60 mV above its source, so RPOG sits 0.12 V under VDDA_SW and the load of the amplifier leaves saturation. RPDO then sits 12.8 mV from RPD0 (20.8 mV with Y at VMID − 0.4 V), where the other corners and codes hold it within 0.3 mV. Not fixed: a longer or standard-VT cascode needs more gate drive and gives up the top of the OUT swing at 1.62 V that its width was chosen for.
- **Copy cascode out of headroom at 1.62 V.** With Y 0.4 V above VMID, 14 uA leaves X through the 28.1 k resistor and the quarter copy carries 3.5 uA. The input diode stack of the n1 (n2) mirror then puts CP at 1.44 V, while CPD sits at 1.49 V, so XCPC has 40 mV across it and the amplifier has nothing left to regulate (ss, 1.62 V, 125 °C with low R and C, operating point of the loop deck). The copy loop gain falls to 6.4 dB at ss_cold, −7.0 dB at that crossing and −40.5 dB at fs, 1.62 V, −40 °C with low R and C, where the bench scores the loop as 0°. A longer pair (W 0.42 um, L 8 um) or twice the tail current moved the gain at the crossing only to −4.3 dB and −3.5 dB, so neither was kept. The copy's headroom at the top of the swing is not fixed.
- **System bench lost its ZOUT probes.** The system bench read the headroom of the ZOUT legs at v(xdut.xcore.xconvb.rndo) and rpdo. Once RNDO and RPDO became ports of conveyor B, the extracted cell had no inner net of that name, and the run ended in errors with no passband figure. The bench now reads the filter_core nets BNDO and BPDO, and at tt reads −0.0227 dB with 182.6 mV of ZOUT headroom (`signoff sim` of the system bench, branch state 4a70eb4).
- **Follower A at the ends of its range.** The followers were never opened away from VMID before. Follower A reads 63.8° at ss_cold with Y 0.4 V above VMID (83.8° at VMID), and 56.4° at ff, 1.98 V, −40 °C with high R and C with Y 0.4 V below VMID (64.9° at VMID). Its compensation was not changed here.

Worst margin of each loop over all cases, with XCNO and XCPO at 0.39 pF (`signoff sim` of the loop bench at branch state 44a04fd, conveyor B extracted):

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower a | 71.3° (n1 yhigh) | 63.8° (n8 yhigh) | 65.4° (n1 yhigh) |
| follower b | 84.4° (n8 yhigh) | 85.7° (n1 yhigh) | 79.8° (n8 yhigh) |
| mirror n1 nmos | 75.8° (n1 q8) | 79.8° (n1 q8) | 75.0° (n1 q8) |
| mirror n1 pmos | 75.0° (n1 q8) | 77.6° (n1 q8) | 76.4° (n1 q8) |
| mirror n2 nmos | 73.5° (n1 q8) | 77.9° (n1 q8) | 72.5° (n1 q8) |
| mirror n2 pmos | 73.7° (n1 q8) | 75.4° (n1 q8) | 75.0° (n1 q8) |
| mirror n3 nmos | 72.3° (n8 q1) | 77.4° (n8 q1) | 70.4° (n8 q1) |
| mirror n3 pmos | 71.3° (n8 q1) | 75.3° (n8 q1) | 71.4° (n8 q1) |
| copy a | 75.0° (n1 ylow) | 77.1° (n1 ylow) | 73.3° (n1 ylow) |
| copy b | 75.1° (n8 ylow) | 75.8° (n8 ylow) | 74.1° (n1 ylow) |
| zout nmos | 80.7° (n1 yhigh) | 80.3° (n1 yhigh) | 79.2° (n1 yhigh) |
| zout pmos | 75.1° (n1 ylow) | 69.2° (n1 ylow) | 82.0° (n1 yhigh) |

Low-frequency loop gain of each amplifier (same runs), and how far the amplifier holds its sensed node from the node it copies (operating point of the loop deck, sensed node minus held node):

| Amplifier | Corner | n = 8: VMID, +0.4 V, −0.4 V | n = 1: VMID, +0.4 V, −0.4 V | Held difference, least to most |
|---|---|---|---|---|
| copy a | tt | 36.1, 32.3, 36.6 dB | 36.1, 32.3, 36.6 dB | −2.0 mV to −1.8 mV |
| copy a | ss_cold | 28.8, 6.4, 32.8 dB | 28.8, 6.4, 32.8 dB | −6.5 mV to −2.0 mV |
| copy a | ff_hot | 36.5, 33.6, 36.7 dB | 36.5, 33.6, 36.7 dB | −3.2 mV to −3.1 mV |
| copy b | tt | 36.1, 32.2, 36.6 dB | 36.1, 32.2, 36.6 dB | −2.0 mV to −1.8 mV |
| copy b | ss_cold | 28.7, 6.4, 32.8 dB | 28.7, 6.4, 32.8 dB | −6.4 mV to −2.0 mV |
| copy b | ff_hot | 36.5, 33.7, 36.7 dB | 36.5, 33.7, 36.7 dB | −3.2 mV to −3.1 mV |
| zout nmos | tt | 41.5, 41.6, 40.3 dB | 41.7, 41.8, 41.5 dB | 2.1 mV to 2.2 mV |
| zout nmos | ss_cold | 42.1, 42.2, 41.8 dB | 42.3, 42.3, 42.2 dB | 1.8 mV to 1.8 mV |
| zout nmos | ff_hot | 40.5, 40.8, 38.2 dB | 41.0, 41.2, 40.6 dB | 2.1 mV to 2.7 mV |
| zout pmos | tt | 39.6, 36.7, 39.9 dB | 40.2, 39.9, 40.2 dB | −0.2 mV to −0.1 mV |
| zout pmos | ss_cold | 36.7, 29.2, 38.2 dB | 38.8, 37.4, 39.3 dB | −0.3 mV to −0.2 mV |
| zout pmos | ff_hot | 33.3, 31.3, 32.6 dB | 10.1, 32.3, 5.7 dB | −0.2 mV to 20.8 mV |

Where the gain is 28 dB or more, the remaining difference is the amplifier's own systematic offset (about 2 mV to 3 mV), so the copy sees the drain voltage of its units as designed. Where the gain falls to 10 dB or less, the held node drifts by the difference that a fixed cascode would leave, divided by about 1 plus that gain, and the copy ratio moves with the unit's drain conductance: the PMOS half of Z_B+ at n = 1 and 125 °C, and the PMOS copy of both followers at the top of the swing at 1.62 V.

The loop bench was also run once at each crossing of `crossings/signoff.toml` (`signoff sim crossings/signoff.toml loop`, branch state 3b5cce7, with XCNO still at 0.22 pF). The two crossings that read 0° do so because the copy loops at Y 0.4 V above VMID have no gain left (above); every other loop there keeps 63° or more.

| Crossing | pm_deg (n = 8) | pm_n1_q8_deg | Worst loop, case | Worst amplifier loop, case |
|---|---|---|---|---|
| ss, 1.62 V, −40 °C | 67.8° | 66.9° | zout pmos, n1 ylow: 66.9° | zout pmos, n1 ylow: 66.9° |
| ss, 1.62 V, −40 °C, low R and C (1) | 73.2° | 64.3° | zout pmos, n1 ylow: 64.3° | zout pmos, n1 ylow: 64.3° (zout nmos 65.6°) |
| ss, 1.62 V, 125 °C, low R and C | 0.0° | 0.0° | copy a, n8 yhigh: 0.0° | copy a, n8 yhigh: 0.0° |
| tt, 1.62 V, −40 °C, low R and C | 61.5° | 61.5° | follower a, n8 yhigh: 61.5° | zout pmos, n1 ylow: 70.9° |
| tt, 1.62 V, 125 °C, low R and C | 71.4° | 71.4° | follower a, n8 yhigh: 71.4° | zout nmos, n1 yhigh: 71.9° |
| ff, 1.62 V, 125 °C | 69.3° | 69.3° | follower a, n1 yhigh: 69.3° | zout nmos, n1 yhigh: 73.8° |
| ff, 1.62 V, 125 °C, low R and C | 69.2° | 69.2° | follower a, n1 yhigh: 69.2° | zout nmos, n1 yhigh: 71.9° |
| ff, 1.98 V, −40 °C, high R and C | 56.4° | 56.4° | follower a, n1 ylow: 56.4° | copy a, n1 ylow: 75.8° |
| ff, 1.98 V, 125 °C, high R and C | 66.1° | 66.1° | follower a, n1 yhigh: 66.1° | zout nmos, n1 yhigh: 75.8° |
| fs, 1.62 V, −40 °C, low R and C | 0.0° | 0.0° | copy a, n8 yhigh: 0.0° | copy a, n8 yhigh: 0.0° |

(1) Rerun with XCNO at 0.39 pF, as built now. With 0.22 pF the NMOS ZOUT loop read 53.7° there at n = 1 with Y high.

## OUT against IN after the wake

The short wake bench reads start-up about each follower's own settled offset and settling about OUT's own final value, so neither compares OUT with IN. It now also prints, over its final 2 us (12 us to 14 us, with IN 0.4 V above VMID and n = 8):

| Figure | Meaning |
|---|---|
| out_in_mv, out_in_abs_mv | OUT − IN and its magnitude |
| offset_max_mv | the larger of the two settled follower offsets |
| bias_a_pct, bias_b_pct | IBA and IBB against twice the 1 uA reference |
| idd_ua, iddd_ua | average current from VDDA and VDDD, which supply_current_mismatch reads |

The project row out_in_mismatch holds out_in_abs_mv to 50 mV, and follower_offset_mismatch holds the larger settled follower offset (offset_max_mv) to 20 mV, both on the 20 fixed-seed samples at tt. In the run of this branch with XCNO and XCPO at 0.39 pF (`signoff sim signoff/nepconveyorfilter.toml wake_short --corner tt --samples 20 -j 2`) the figures spread as follows:

| Figure | Least | Most | Mean | Sigma |
|---|---|---|---|---|
| out_in_mv | −16.7 mV | 22.0 mV | −0.2 mV | 9.1 mV |
| offset_a_mv | −6.8 mV | 7.9 mV | 0.8 mV | 3.8 mV |
| offset_b_mv | −7.8 mV | 7.3 mV | 0.9 mV | 3.6 mV |
| bias_a_pct | −8.4 % | 10.0 % | 0.9 % | 5.8 % |
| bias_b_pct | −10.5 % | 8.8 % | 0.6 % | 5.8 % |
| idd_ua | 80.4 uA | 112.9 uA | 101.2 uA | 9.4 uA |
| start_own_us | 0.78 us | 0.95 us | 0.84 us | 0.05 us |
| settle_us | 3.81 us | 4.64 us | 4.32 us | 0.23 us |

The short wake deck with the clock stopped at 3 us (branch state 9b26ca6) read the same five rows on the same samples in 485 s on two cores, against 888 s: start-up 0.952 us, settling 4.643 us, |OUT − IN| 21.96 mV, follower offset 7.92 mV and supply 112.89 uA at worst, all met.

OUT − IN spreads more than the offset of follower A alone (sigma 9.1 mV against 3.8 mV), because the rest-current mismatch of the class-AB halves in each Z output must be balanced by an X current, which R2 and R1 turn into a voltage. The 50 mV line lies about 5.5 sigma out, and the 20 mV line on the offsets about 5 sigma. The two bias branches move together in each sample, because both mirror the same input unit of the bias block.

- **Offset of follower B never reaches OUT.** The deliberate test patch tests/faults/follower_b_y_offset.patch puts 60 mV ahead of follower B's Y. It was applied to a copy of this branch at 44a04fd and the short wake run there with its 20 samples at tt (`signoff sim ... wake_short --samples 20 -j 2`, 968 s on two slots). OUT − IN moved by only +0.019 mV to +0.023 mV in every sample, so out_in_mismatch still read 22.0 mV at worst and passed, and start-up (1.04 us) and settling (4.44 us) passed as well. At DC no current flows in C1, so Z_B+ and with it the X current of conveyor B are zero, X_B sits at VMID, and an offset of follower B only moves BP. OUT is set by X_A = IN and the offset of follower A. offset_b_mv read 52.2 mV to 67.3 mV in the same run, against 7.8 mV at most without the patch, so the row follower_offset_mismatch was added to judge it. Its figure is the larger of the two printed offsets, which the patched run gives as 52.2 mV at least. The patch is not a fault of the sign-off configuration, because it reruns 20 samples, about 15 minutes on two cores.

## CI time

signoff starts the runs in the order of the rows, and the locked rows come first in that order. The project rows now start with selftest_input_range, whose six self-test runs are the longest of the configuration, followed by the model, wake and loop rows, and end with the mismatch rows of the short wake, whose twenty short runs fill the tail. The benches are listed longest first as well.

- **Clock running through runs that do not need it.** Every edge of the 8 MHz clock is a breakpoint, so a clocked microsecond costs 3 to 12 times an unclocked one (table below). The logic does nothing in normal use after the hold release, and nothing that VDDA sees in sleep. The harness clock now stops after clock_cycles periods when a deck sets it (0, the default, runs it to the end). The thd bench stops it at 5 us, after the wake at 2 us and the hold release, and the sleep bench at 2 us, after reset. The short wake bench stops it at 3 us (below). The system, wake, supply and self-test benches keep the clock running.
- **THD record started late.** The thd run threw away its first 50 us. The filter's own time constant at n = 8 is about 1.1 us, so its wake transient has decayed far below the harmonics well before 20 us. The record of two periods now runs from 20 us to 120 us. On this branch at tt the old and new thd decks read the same figures to the printed digit (thd_dbc −59.715 dBc, h2 −61.710 dBc, h3 −65.564 dBc), in 677 s and 117 s of CPU.
- **Sleep reading still falling at 10 us.** In one 20 us sleep run the supply read over 5 us to 6 us is still 18 % (tt) and 71 % (ss_cold) above its 10 us to 20 us average, because the leakage of the sleeping IP falls slowly at cold and typical temperature. The window therefore cannot move earlier without changing the reading, and the run keeps its length and window. With the clock stopped at 2 us the reading over 10 us to 20 us stays the same within 0.04 %:

| Corner | 5 us to 6 us, clock running | 10 us to 20 us, clock running | 10 us to 20 us, clock stopped at 2 us | CPU, running and stopped |
|---|---|---|---|---|
| tt | 0.926 nA | 0.7845 nA | 0.7845 nA | 86 s, 15 s |
| ss_cold | 1.088 nA | 0.6381 nA | 0.6383 nA | 76 s, 14 s |
| ff_hot | 0.2319 uA | 0.2315 uA | 0.2315 uA | 107 s, 20 s |

- **Short supply bench not settled.** On the same 20 samples at tt, supply_short (IN at VMID, averaged 2.5 us to 3.5 us after EN) read 4.4 uA to 15.5 uA above what wake_short reads over its last 2 us (IN 0.4 V above VMID, 11 us to 13 us after EN), 8.2 uA on average with a sigma of 2.5 uA, and its sample 16 read 121.03 uA against the 120 uA limit. The supply bench itself, which averages from 13 us to 23 us after EN, sides with wake_short on the same samples:

| Part | supply | wake_short | supply_short |
|---|---|---|---|
| nominal | 99.15 uA | 99.12 uA | |
| sample 1 | 111.75 uA | 111.68 uA | 119.74 uA |
| sample 2 | 100.94 uA | 100.79 uA | 105.18 uA |

Why supply_short has not settled 2.5 us after EN was not traced. Its readings cannot be set against those of earlier revisions sample by sample either: at b24d6ac supply_short reads 96.7 uA and 111.8 uA for samples 1 and 2, so the draw behind a sample number changes when the extracted conveyor B changes. supply_current_mismatch therefore reads wake_short.idd_ua, and the supply_short bench and its deck are gone. Over the 20 samples wake_short reads 80.4 uA to 112.9 uA (`signoff sim` with 20 samples at tt, branch state 44a04fd, and the supply bench with two samples on the same state).
- **Clock running through the short wake.** The short wake now stops the clock at 3 us, 2 us after EN and after the hold release. At tt it read every figure as with the clock running (settling 4.27491 us against 4.27489 us, start-up, offsets, OUT − IN and supply the same to the printed digit) in 44.5 s of CPU against 95.4 s. The wake and system benches still run the clock to the end.

Cost of a clocked and an unclocked microsecond (CPU of one run at tt on this branch):

| Run | Clocked | Unclocked | CPU | Clocked µs | Unclocked µs |
|---|---|---|---|---|---|
| thd, clock to the end | 150 us | 0 | 677 s | 4.5 s | |
| thd, clock stopped at 5 us | 5 us | 115 us | 117 s | | 0.82 s |
| sleep, clock to the end | 20 us | 0 | 86 s | 4.3 s | |
| sleep, clock stopped at 2 us | 2 us | 18 us | 15 s | | 0.37 s |
| wake_short, clock to the end | 14 us | 0 | 95 s | 6.8 s | |
| wake_short, clock stopped at 3 us | 3 us | 11 us | 45 s | | 2.2 s |

The unclocked microseconds of the short wake cost more than those of the thd run because the filter is still settling through most of them.

CPU of one run of each bench at tt on this branch, from `signoff sim --samples 0 -j 1` with two runs at a time while other simulations used the machine, and the runs that a CI run makes:

| Bench | CPU a run | Runs in CI (spec rows, faults) |
|---|---|---|
| selftest | 468 s to 508 s | 9 (3 corners, and 2 IN levels at 3 corners) |
| system | 388 s | 3 |
| model | 295 s | 3, and 1 for a fault |
| supply | 153 s | 1 |
| thd | 117 s (677 s with the old deck) | 1 |
| wake | 109 s | 6 (n = 8 and n = 1 at 3 corners) |
| loop | 94 s to 108 s (49 s for the old bench at tt) | 3 |
| wake_short | 45 s (95 s with the clock running) | 20 |
| response | 46 s | 3 and 60 samples, and 3 for a fault |
| supply_short (gone) | about 29 s a sample | none now (20 before) |
| sleep | 19 s (89 s with the clock running) | 6 (3 corners, 2 VDDD levels) |
| noise | 31 s | none, no row reads it |
| flow | 85 s | 1 |
| zgain (`signoff/conveyor_b.toml`) | 34 s | 3, with DRC and LVS (73 s for the whole configuration on two cores) |
| logic, logic_reset | 10 s, 2 s | 1 each, and 1 logic run for a fault |

The loop times are those of tt, ss_cold and ff_hot. The wake_short figure is that of the nominal part, and the supply_short figure the wall time of its 20-sample run on two cores divided by 10.

The runs of the spec group add up to about 11700 s of CPU on these figures, against about 14000 s before (thd 560 s, sleep 420 s, the short wake 880 s and supply_short 580 s less, the loop bench 160 s more). Scheduled in row order on eight cores they take at least 1480 s, against 1870 s for the old runs, and the spec group of the CI run of revision c52e6fa took 1.2 times that bound (2242 s). With the same factor the spec group would take about 1770 s, the faults about 330 s and the build, the tests and the configuration of conveyor B about 100 s, so CI would take about 37 minutes on 8 cores. This estimate has not been checked by a CI run. The 24 minutes cannot be reached by ordering the rows and trimming these benches alone: the self-test runs hold about 4400 s of CPU, the response runs with their samples about 2900 s and the system runs about 1200 s, and the self-test and system runs keep the clock running.

## The three changes together, and what was kept

The swing, skew and loop changes were each designed and run on their own circuits. Together they missed rows that each had met, so the skew changes and the halved swing were taken out again, and the circuits are now those of the loop changes on the passives of revision 2273814.

- **Follower A short of margin.** The 40-corner sweep of the merged revision 0c68f32 (`make sweep`, conveyor B extracted, 1658 s on eight jobs, `sweep/results.md`) read follower A at 55.1° at ss_cold and at 52.9° to 57.6° at six more corners at −40 °C, because the restored rest current raised its crossover and the loop bench now opens it with Y 0.4 V above and below VMID. Gate-line capacitors on follower A, returned through triode devices as in conveyor B, held it (67.0° at ss_cold with 0.25 pF), but raised Q at sf, 1.62 V, 125 °C with low R and C from 8.10 % to 9.35 % (0.25 pF), 9.83 % (0.35 pF), 10.57 % (0.5 pF) and 13.0 % (1 pF), from `signoff sim sweep/sweep.toml` runs of the loop and response benches at those corners.
- **Mismatch rows of the merged circuits.** With those 0.25 pF capacitors, `signoff sim` of the sign-off benches with their own samples read q_mismatch at 20.6 % (ss_cold, sample 1, Q at n = 8 rising to 0.853) and 13.3 % (sample 7), f0_ratio_mismatch at 3.73 % (ss_cold, sample 14) and supply_current_mismatch at 123.4 uA (tt, sample 6), and the model bench stopped at tt because the fit found a class-AB half with a negative Z gain (source 4.21, sink −0.754). Each of these follows the class-AB rest current and the Z mirror's gate-line buffer that the skew changes had moved.
- **Q at ff_hot with the halved swing.** Without the skew changes but with C2 = 80 pF and R1 = 28.1 k, the response bench read Q 7.75 % at ff_hot and 11.1 % at worst over the 20 samples there (sample 7), against 4.23 % and 7.99 % on revision 2273814. Halving R1 halved follower B's loop gain, and its crossover fell from 10.5 MHz to 4.7 MHz at tt. A larger lead capacitor at X of conveyor A brought Q back (6.0 pF: 9.47 % at worst at ff_hot; 6.8 pF: 7.84 %), but raised the f0 ratio error at tt to 1.86 % (6.0 pF) and 2.31 % (6.4 pF) nominal, where sample 14 had read 2.06 % above nominal, so f0_ratio_mismatch would fail there.

The sweep table in `sweep/results.md` is now that of revision 62d0a76 (see the last section). The full-scale rows, which the halving did not meet either, stand in `signoff/pending` with the figures of the passives as they are now.


The CI run of revision 85bcd80 (`.ci/run` on a clean clone with an empty HOME and nothing else running) ended in SIGNOFF PASS for conveyor_b and SIGNOFF OPEN for nepconveyorfilter, whose only open rows are the four full-scale rows, and took 1538 s on 8 cores: 342 tests, the spec group in 1047 s and the three faults in 402 s. That is under the 30 minutes that CI should take but over the 24-minute goal that would leave room for the cascade's rows.

## Input level and the class-AB rest current

f0(n)/f0(1) at n = 8 rests on the lead branch at X of conveyor A cancelling the conveyors' lags at 200 kHz, and those lags follow the class-AB rest current of the followers, because each follower loop crosses over in proportion to the transconductance of its output units. Three cases put the f0 ratio over 3 %: IN at VMID − 0.4 V at ss_cold (3.11 %), IN at VMID − 0.5 V at ss, 1.62 V, 125 °C with high R and C (3.81 %), and mismatch at ss, 1.98 V, −40 °C with high R and C (1.73 % nominal, 3.01 % at worst of 30 samples). Unless named otherwise, every figure here is from `signoff sim` of the response or loop bench with `--samples 0`, conveyor B extracted, and the operating points are whole-core runs of the response deck.

- **Class-AB control fed by the NMOS pair's current.** The current through XFP and XFN is XPS2's less half the NMOS tail, and the rest current of the output units falls as that current rises. Below about Y = VBN the NMOS pair of follower A starves, its tail node falls to 1 mV, and at ss_cold with Y = 0.41 V the branch current rose from 0.14 uA to 0.50 uA (XFN) while a unit's rest current fell from 0.56 uA to 0.23 uA. Four runs at ss_cold with both NMOS tails switched off showed which part matters: off alone 1.87 % and Q 14.1 %, off with the top sources halved (branch restored) 0.95 % and 6.2 %, off with the PMOS tail doubled (gm restored) 1.59 % and 9.8 %, both 0.72 % and 3.3 %, against 0.90 % and 1.7 % as built. The branch current matters more than the input gm.
- **Tail steered into the PMOS tail.** A switch XSW on VBN at TN, whose current a PMOS mirror fed 1:1 into the PMOS tail and an NMOS mirror drew in halves from P1 and P2, held both. It read 0.38 % at ss_cold with IN at VMID − 0.4 V, but follower A then had 20.0° at ss_cold with Y 0.4 V below VMID in the loop bench (loop gain 78.6 dB, crossing at 68 MHz), because the doubled PMOS pair meets the 14 uA that the bench draws through the NMOS units there. Not kept.
- **Tail steered into P1 and P2 alone.** XSW1 and XSW2 (W 4 um L 4 um, gates on VBN) take the starved tail from P1 and P2, so the class-AB branch holds while the input gm falls to that of the PMOS pair. That read 0.35 % at ss_cold with IN at VMID − 0.4 V, and 57.9° for follower A with Y low. Half of the tail steered and half dumped gave 63.6° but 1.58 %. Follower A now has 0.1 pF gate-line capacitors with triode returns, like conveyor B, which give 72.0° there with full steering.
- **Rest current over supply, temperature and process.** With IN at VMID a unit rested at 0.31 uA (sf, 1.62 V, −40 °C) to 1.40 uA (fs, 1.98 V, −40 °C), and between 1.62 V and 1.98 V at ss, −40 °C it went from 0.56 uA to 1.09 uA, which is the ss, 1.98 V, −40 °C case above. Three causes. The PMOS replica stack had no headroom at 1.62 V and −40 °C, because XRP2 and XFP carried the body effect of their sources, and VCP sat at 57 mV (ss) and 24 mV (sf) with XBN3 in triode. The NMOS tail at W 3 um fell in another model width bin than the W 1 um VBN diode, and their ratio fell 14 % from −40 °C to 125 °C, which moved the class-AB branch by 50 %. XFP at L 1 um saw GP − GN, which follows the supply. XRP2 and XFP now sit in wells on their sources at L 2 um, XFN and XRN2 are low-VT at L 2 um, XBN3 has a diode of its own (XBN5, fed by XBP5), the tail is three copies of the VBN diode, and XRN1 and XRP1 are 4.5 units wide. A unit now rests at 0.71 uA to 0.99 uA over the same 20 combinations (0.83 uA at tt), and XBN3 keeps at least 37 mV over its VDSAT at ss, sf and fs, 1.62 V, −40 °C.

| Case | Revision 267e2dc | Revision 538effa | With XPF at W 5 um |
|---|---|---|---|
| ss_cold, IN at VMID − 0.4 V | 3.11 %, Q 8.0 % | 0.47 %, Q 0.79 % | 0.33 %, Q 0.62 % |
| ss, 1.62 V, 125 °C, high R and C, IN at VMID − 0.5 V | 3.81 %, Q 7.2 % | 1.87 %, Q 3.3 % | 1.90 %, Q 3.2 % |
| ss, 1.98 V, −40 °C, high R and C, nominal | 1.73 %, Q 6.9 % | 1.11 %, Q 4.5 % | 1.11 %, Q 4.6 % |
| the same, 30 samples (sweep configuration) | 0.56 % to 3.01 %, Q up to 9.9 % | 0.52 % to 2.59 %, Q up to 7.2 % | not run |
| the same, 60 samples (crossings row) | not run | 0.46 % to 2.72 % | 0.45 % to 3.28 %, 2 over 3 % |
| tt, 20 samples | up to 2.20 %, Q up to 6.25 % | 0.48 % to 1.60 %, Q up to 4.33 % | 0.36 % to 2.24 %, Q up to 5.94 % |
| worst loop at tt, ss_cold and ff_hot | 66.98°, 63.84°, 65.40° | 71.73°, 75.34°, 68.13° | 69.88°, 71.59°, 67.01° |

The tt samples and the loops of revision 267e2dc are from its CI run (the same circuits as revision 85bcd80). The lead still does the cancelling, so the f0 ratio is still highest where the followers are fastest (1.11 % nominal at ss, 1.98 V, −40 °C against 0.40 % at tt), but the spread of the rest current that moved it is about a third of what it was.

- **Damping lost at sf, 1.62 V, −40 °C.** Once the rest current held there, the 40-corner sweep of revision 538effa read Q 29.1 % with low R and C and 19.4 % with high R and C (15.6 % and 4.59 % on revision 267e2dc). XPF, the PMOS gate-line buffer of each Z mirror, sets DP and with it INN one VGS above GP, and at W 16 um L 0.5 um INN of the n3 mirror sat near 0.10 V, so the quarter mirror that feeds it ran out of VDS and the damping fell. At W 5 um L 1 um the two read 9.67 % and 3.39 %.
- **f0 ratio spread with XPF at W 5 um.** The narrower buffer widened the spread over mismatch. The 60 samples at ss, 1.98 V, −40 °C with high R and C read 0.45 % to 3.28 % (two over 3 %) against 0.46 % to 2.72 % before it, and the 20 samples at tt 2.24 % against 1.60 %. XPF at W 8 um L 1 um put Q at sf, 1.62 V, −40 °C with low R and C back at 16.2 % and the f0 ratio at sf, 1.62 V, −40 °C with high R and C at 2.62 %, so W 5 um stays and the crossings row stands in `signoff/pending`. The f0 ratio now runs from 0.21 % to 2.12 % over the 40 corners, highest where the followers are fastest, so the fixed lead still leaves too little room for the mismatch at the cold corners.
- **Q margin at the hot low-R-and-C corners at 1.62 V.** At fs, 1.62 V, 125 °C with low R and C Q reads 9.72 % against 5.13 % on revision 267e2dc, and at ss, 1.62 V, 125 °C with low R and C 9.30 % against 8.34 %. Before the XPF change, copies with the steering and follower A's capacitors on the old bias read 5.78 % there, and copies with the new bias and the capacitors but no steering 10.1 %, at the same rest current (0.85 uA a unit), so the new bias makes the followers slower at that corner by some other path. Halving XFP and XRP2 left it at 10.1 %. It is not traced, and these corners have no mismatch margin left.

- **Model fit without a valid split.** With XPF at W 5 um the model bench stopped at tt in CI: the rest current fitted on conveyor A came out at the top of its grid (9.79 uA), and with it no split of the damping output's halves in conveyor B had both gains positive at any n (source 5.84, sink −1.38 at n = 1). Where the AC gain error of a code is known, the bench now holds that code's halves equal at that error, fits only the compression, and says so in its log.
- **Full scale at tt.** With 1 Vpp at f0(8), where the legs into BP already run up to 0.9 V out of saturation (DR25), the fullscale bench at tt read a gain of −0.33 dB against the AC figure and −39.6 dBc of THD on revision 538effa, against −0.27 dB and −42.0 dBc before, and −0.33 dB and −40.8 dBc in the CI run of revision 93ff79d. The steering alone gave −0.31 dB and −40.3 dBc, and the class-AB bias alone −0.30 dB and −39.7 dBc (copies of the core, one run each). At ff_hot THD improved from −38.2 dBc to −41.8 dBc. The rest current was then moved in copies of revision e9bced7 by the width of both replica diodes (XRN1 and XRP1, 9 um and 18 um as built), with the fullscale bench at tt and the response bench at four crossings at 1.62 V and one at 1.98 V (`signoff sim`, `--samples 0`, conveyor B extracted, one run each):

| XRN1 and XRP1 | Gain error at tt (AC, 1 Vpp) | Q, ss, 1.62 V, 125 °C, low R and C | Q, fs, 1.62 V, 125 °C, low R and C | Q, sf, 1.62 V, −40 °C, low R and C | f0 ratio, ss, 1.98 V, −40 °C, high R and C |
|---|---|---|---|---|---|
| 12 um, 24 um (rest lower) | −0.45 dB (−2.93, −3.38 dB) | 12.76 % | 8.80 % | 6.99 % | 0.82 % |
| 9 um, 18 um (as built) | −0.33 dB (−3.09, −3.41 dB) | 9.30 % | 9.72 % | 9.67 % | 1.11 % |
| 8 um, 16 um | −0.30 dB (−3.14, −3.43 dB) | 8.18 % | 10.26 % | 16.47 % | 1.24 % |
| 7 um, 14 um (rest higher) | −0.25 dB (−3.19, −3.45 dB) | 7.31 % | 12.81 % | 25.17 % | 1.33 % |

The gain of the 1 Vpp tone itself moves by less than 0.07 dB over the four. The error follows the AC gain, which falls as the faster followers lag less at small signal. Every width that brings the error within 0.3 dB at tt puts Q at sf, 1.62 V, −40 °C with low R and C over 10 %, and a lower rest current, which helps there and at ss, 1.98 V, −40 °C, puts Q at ss, 1.62 V, 125 °C over 10 %. Removing follower A's gate-line capacitors gave −0.32 dB, and −0.33 dB with the wire loads below. The widths stay as built, and the full-scale gain at tt stands at −0.33 dB. These rows wait on the repair of conveyor A's n1 PMOS half and stand in `signoff/pending`.

The CI run of revision 93ff79d (`.ci/run` on a clean clone with an empty HOME and nothing else running) ended in SIGNOFF PASS for conveyor_b and SIGNOFF OPEN for nepconveyorfilter (the four full-scale rows) and took 1966 s on 8 cores, with 345 tests, the spec group in 1360 s and the three faults in 499 s. That is over the 30 minutes that CI should take. The two rows with IN 0.4 V from VMID add six response runs (about 280 s of CPU), and the faults took 97 s longer than in the run of revision 85bcd80. No bench was shortened for it.

## Wire loads of conveyor A

Conveyor A is not drawn, so its follower and Z mirror carry wire loads taken from the same nets of the drawn conveyor B. Those figures came from an older extraction, made before conveyor B gained its gate-line capacitors and before the class-AB bias rework widened XFP and XRP2. `make wiring` on the layout of revision e9bced7 reads 87 fF on gp and 83 fF on gn against the 38 fF and 31 fF that conveyor A carried, and 50 fF and 61 fF on cn and the Z node against 42 fF and 52 fF. With the extracted totals in conveyor A and its 0.1 pF gate-line capacitors kept, Q read 10.28 % at fs, 1.62 V, 125 °C with low R and C and 10.13 % at sf, 1.62 V, −40 °C with low R and C, both over the limit (9.72 % and 9.67 % before), and 9.90 % at ss, 1.62 V, 125 °C with low R and C. Halving the capacitors gave 10.06 %, 9.95 % and 9.64 %. Without them Q read 9.82 %, 9.77 % and 9.36 %, and follower A kept at least 70.3° at all 20 corners at −40 °C in the loop bench, with Y 0.4 V above and below VMID (71.1° at ss_cold, where it had read 58° before the capacitors were added on the old wire loads). The gate-line wiring now does what the capacitors did, so they were taken out. Each figure is from `signoff sim` of the response or loop bench with `--samples 0`, conveyor B extracted, on copies of revision e9bced7. The Z mirror change of the next section moved the drawn nets again (gp 105 fF, DP2 33 fF, cp 47 fF, cn 45 fF in `make wiring` of revision 6a07ef4), and conveyor A carries those figures from revision b8eda26 on. Every figure of the README and the datasheet is from runs with them.

## Q over mismatch at low R and C and 1.62 V

The crossings at 1.62 V with low R and C carry the highest nominal Q error of the 40 corners (9.4 % to 9.8 %), because f0(8) rises to 240 to 270 kHz there and the conveyors' lag grows with it, while the lead branch gives the same phase at f0 at every corner. Over mismatch Q at n = 8 spreads by about 2.5 % (one sigma) there, against about 1.6 % on revision 267e2dc. `signoff sim sweep/sweep.toml response --samples 20` (conveyor B extracted) read:

| Crossing, low R and C | Revision 847969e | Revision 267e2dc |
|---|---|---|
| fs, 1.62 V, 125 °C | Q 7.22 % to 15.45 % (14 of 20 over 10 %), f0 ratio up to 1.48 % | Q 2.73 % to 7.81 % (none over), f0 ratio up to 1.52 % |
| ss, 1.62 V, 125 °C | Q 6.43 % to 14.42 % (9 over), f0 ratio up to 2.41 % | Q 3.98 % to 11.99 % (6 over), f0 ratio up to 2.98 % |
| sf, 1.62 V, −40 °C | Q 5.95 % to 28.74 % (12 over), f0 ratio up to 5.30 % (2 over 3 %) | not run (15.6 % nominal) |

Two rows of `crossings/signoff.toml` (q_mismatch_lowrc and f0_ratio_mismatch_lowrc, 20 samples at each of the three crossings) hold these cases, and both stand in `signoff/pending`. At fs, 1.62 V, 125 °C the loop bench reads z_phase_a_deg +2.56° and z_phase_b_deg −6.96° against +3.13° and −6.29° on revision 267e2dc, so both conveyors lag more there, with the rest current of a unit the same (0.85 uA against 0.85 uA in an operating point of the response deck at n = 8). Smaller floating class-AB devices (XFP and XRP2 at L 1 um and half the area, XFN and XRN2 likewise, alone and together) read 9.98 %, 11.09 % and 11.48 % there, so their gate capacitance is not the cause.

## Damping of the n3 mirror at 1.62 V

At sf, 1.62 V, −40 °C and at fs, 1.62 V, 125 °C, both with low R and C, Q rose faster than n at n = 6 to 8, and a DC loss of damping did most of it, not phase. The n3 mirror's input current grows with n (1.4 uA to 1.7 uA at n = 8), and its two input nodes ran out of room for the quarter mirrors that feed them. At sf the PMOS input diode XPC0 (low VT, its well on VDDA) carried 0.7 V of body effect from DP, which raised its threshold to 0.87 V and put INN3 at 0.109 V, with 9 mV across the feed cascode XRNQC. At fs the NMOS diode XNC0 carried the body effect of DN3 at 0.60 V and put INP3 at 1.29 V, with XRPQC and XRPC0 in triode. In the loop-bench circuit the damping gain at 50 kHz and n = 8 was 7.7 % short of eight times that of n = 1 at sf and 1.7 % short at fs. At ss, 1.62 V, 125 °C with low R and C the feeds keep their room and Q rises about in proportion to n, from the conveyors' lag. Schematic copies of the deck with 0.3 V more room for one feed cascode at a time confirmed each cause (Q at n = 8 from 0.790 to 0.719 at sf with XRNQC, from 0.766 to 0.735 at fs with XRPQC).

The Z mirror's NMOS diode and leg cascodes are now low-VT, and its PMOS diode and leg cascodes sit in wells on their own sources. Both changes apply to every Z mirror. In conveyor A's n1 mirror the well ties also made conveyor A lead more (z_phase_a_deg +4.7° to +5.25° at tt), which moved the f0 ratio at ss, 1.98 V, −40 °C with high R and C from 1.11 % to 1.32 %. The lead capacitor at X of conveyor A was trimmed from 5.3 pF to 4.8 pF to give that back, and the followers' rest current was raised from about 0.83 uA to 0.99 uA a unit at tt (XRN1 W 7 um, XRP1 W 14 um), which speeds the conveyors where the transistors are slow and hot. The table gives `signoff sim` of the response bench with `--samples 0`, conveyor B extracted (copies of revision 847969e, the last column revision 6a07ef4), as f0 ratio error and Q error.

| Corner | Revision 847969e | Z mirror change | and 4.8 pF | and rest current raised |
|---|---|---|---|---|
| fs, 1.62 V, 125 °C, low R and C | 0.55 %, 9.82 % | 0.20 %, 4.50 % | 0.40 %, 5.77 % | 0.31 %, 5.14 % |
| ss, 1.62 V, 125 °C, low R and C | 1.42 %, 9.36 % | 0.99 %, 7.11 % | 1.28 %, 8.45 % | 0.92 %, 6.09 % |
| sf, 1.62 V, −40 °C, low R and C | 1.60 %, 9.77 % | 0.43 %, 0.75 % | 0.62 %, 2.03 % | 0.58 %, 0.83 % |
| ss, 1.98 V, −40 °C, high R and C | 1.11 %, 4.53 % | 1.32 %, 5.55 % | 0.81 %, 4.31 % | 1.00 %, 5.18 % |
| sf, 1.62 V, −40 °C, high R and C | 2.12 %, 3.43 % | 1.22 %, 4.15 % | 0.73 %, 2.90 % | 0.85 %, 3.33 % |
| tt, 1.98 V, −40 °C, high R and C | not run | 1.50 %, 6.40 % | 0.98 %, 5.17 % | 1.15 %, 5.98 % |
| tt, 1.62 V, 125 °C, low R and C | not run | 0.90 %, 5.26 % | 1.16 %, 6.56 % | 0.91 %, 4.40 % |

With the rest current raised, the fullscale bench at tt reads a gain error of −0.29 dB (−3.20 dB AC, −3.49 dB with 1 Vpp) and −41.6 dBc of THD, and the supply bench 107.0 uA at tt (98.1 uA before). Over the 20 fixed-seed samples of the short wake at tt the supply runs from 99.95 uA to 118.19 uA against the 120 uA limit, because the rest current of the output units and quarter copies is copied into every Z mirror. A rest current between the two (XRN1 W 8 um, XRP1 W 16 um) read Q 7.13 % at ss, 1.62 V, 125 °C with low R and C and −0.33 dB at tt.

Runs on the well ties alone showed a larger XCDP (0.16 pF) moving along the same trade between ss, 1.62 V, 125 °C with low R and C and ss, 1.98 V, −40 °C with high R and C, and the feed cascodes taken out pulled Q at n = 1 down to 0.675 through drain-voltage mismatch, so neither was kept.

### Leads inside the Z mirrors

A lead that follows the lag was tried in a copy of revision 847969e. Probes on the Z paths in the loop deck at 200 kHz and n = 8 (conveyor B from its schematic) put the lag mostly in the Z mirrors' input diodes: −3.1° in the n1 mirror of conveyor A and −2.3° in the n2 mirror of conveyor B at tt, −1.5° in follower B, −1.1° in the quarter mirror and ZOUT leg, and about 0.9° in follower A, with the quarter copies of each follower cancelling within 0.1°. The lead branch at X of conveyor A gave about +8.9°. A MIM capacitor on the cascode source of each mirror leg, weighted like the legs, draws a current that passes through the cascode into Z in phase with the input signal, so each leg leads by C/gm of the same input diode, the same law as its lag. The zmirror cell brought its leg cascode sources out as pins, conveyors A and B hung 0.45 pF a unit on the n1 and n2 mirrors and 0.25 pF a unit on the n3 mirror, the lead branch at X of conveyor A kept 53 k with 0.5 pF for follower A's load (39.5° with Y 0.4 V below VMID at ss_cold without it, 68.4° with it), and XPF was W 2.5 um.

| Response bench, `--samples 0` | tt | ss, 1.98 V, −40 °C, high R and C | sf, 1.62 V, −40 °C, high R and C | fs, 1.62 V, 125 °C, low R and C | ss, 1.62 V, 125 °C, low R and C | sf, 1.62 V, −40 °C, low R and C |
|---|---|---|---|---|---|---|
| Revision 847969e, f0 ratio and Q error | 0.40 %, 1.06 % | 1.11 %, 4.53 % | 2.12 %, 3.43 % | 0.55 %, 9.82 % | 1.42 %, 9.36 % | 1.60 %, 9.77 % |
| Leads in the mirrors | 0.10 %, 0.61 % | 0.43 %, 0.99 % | 0.57 %, 3.29 % | 0.55 %, 8.55 % | 1.15 %, 6.05 % | 0.21 %, 5.96 % |

The loop bench then read z_phase_a_deg +0.94° and z_phase_b_deg −1.70° at tt, every loop kept at least 67.2° at tt, ss_cold and ff_hot, and the supply read 98.1 uA. The f0 ratio over the corners fell to a third, but the hot low-R-and-C corners still lag, because follower B and conveyor B's quarter mirror slow down there more than the mirror leads grow, and attenuation at 10 f0 fell to 36.6 dB at worst (more lead gave 3.9 % Q at ss, 1.62 V, 125 °C but 35.6 dB). The capacitors add about 9,100 um² of MIM. Neither the mismatch rows, the model bench (whose fit stopped once before with a lead inside conveyor A), the fullscale, self-test and wake benches nor the 40 corners were run on it, so it was not merged. It is the direction for the z_phase_budget item in `signoff/pending`.

The same leads on top of revision 6a07ef4 (the Z mirror change, 4.8 pF replaced by the 0.5 pF branch, XPF at W 5 um) read Q at most 4.58 % at the six corners, but the f0 ratio 3.51 % at sf, 1.62 V, −40 °C with high R and C and attenuation 35.95 dB at ss, 1.62 V, 125 °C with low R and C, and with the rest current of revision 847969e 35.65 dB there. The mirror leads need their own sizing against the Z mirror change and a roll-off above f0 before they can replace the lead branch.

### CI run

The CI run of revision 2cc067e (`.ci/run` on a clean clone with an empty HOME and nothing else running) ended in SIGNOFF PASS for conveyor_b and SIGNOFF OPEN for nepconveyorfilter (the four full-scale rows, of which the gain, THD and mean rows are now met at tt) and took 2410 s on 8 cores, with 345 tests, the spec group in 1792 s and the three faults in 511 s. The spec group took 432 s longer than in the run of revision 93ff79d. Which benches took the extra time was not measured. It is over the 30 minutes that CI should take. `make records` of revision 2cc067e went through only after the recipe stopped ending at the fullscale run, whose rows miss and end it with status 1. Its THD record reads 10 dB to 12 dB more second harmonic in the model than in the transistors (`doc/model.md`).
