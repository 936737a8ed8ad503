Design review
=============

The plan was reviewed before any circuit existed, by working concrete failing cases through it with the ideal equations and the PDK's model files. Each finding changed the plan, and the table gives the fix and the bench that covers it. A second reading of the plan and the specification added the cases R1 to R4, which had not been simulated when they were raised. A review of the built first cut, with one crossing of the ranges simulated, added DR12 to DR15. Runs of the finished IP outside CI, on parts with mismatch and at a further crossing, added DR16 to DR19. A review of the IP after those repairs, with a full-scale tone at f0, every amplifier loop opened and the responses swept over 40 corners, added DR25 to DR30, and runs with IN away from VMID added DR31. The findings DR20 to DR24 concern the fourth-order cascade, which is not built yet. The figures named here come from the schematic, in ``signoff run`` of this revision unless the entry says otherwise. The same benches run at ss_cold and ff_hot, and with 20 fixed-seed mismatch samples where a row asks for them, in every ``signoff run``. Their figures are in the sign-off report, and every row that misses at some corner is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Binary Z arrays hung on the follower's gate lines carry 5 to 9 pF, so the follower reaches only 1 to 3 MHz and Q at n = 8 is 15 % to 18 % high. Arrays sized for speed mismatch by about 3 %.
     - High
     - Small fixed copies (one quarter) of the output devices feed regulated low-impedance mirror inputs, and the arrays hang on those mirrors. Unit legs of 12 um² at about 0.2 V overdrive.
     - response at n = 1 to 8 (ratio 1.27 % at tt, 1.82 % worst corner, and 4.38 % worst of 20 mismatch samples, so f0_ratio_mismatch is open), loop at n = 8 with every loop opened in place (see DR14), wake start-up.
   * - DR2
     - The Z current copies the current into the X node's capacitance, a lead of ωR·C_X, which with the follower's lag sets Q at n = 8.
     - High
     - f0 is read at −90° of OUT/IN and Q as \|H(f0)\|/\|H(0)\|. The lead of a Miller capacitance on conveyor B (0.8 pF from X to each gate line) is used to offset the loop's lags. The ±0.7° phase budget for each conveyor is not met yet (tt: Z_A −3.8°, Z_B +1.1°, damping −1.2° at 200 kHz, from a block run while designing).
     - q row (4.95 % at tt, 9.97 % at ff_hot, and 12.9 % worst of the mismatch samples, so q_mismatch is open).
   * - DR3
     - A direct copy used as Z_B− is Z+, which puts a real pole at +0.52 ω0 and latches OUT to a rail at release.
     - High
     - Mirror stages are counted: Z_A− through one mirror, Z_B+ through two, the damping path through three (see R1). Separate PMOS and NMOS halves everywhere.
     - zgain prints the sign of each Z current (zout_sign +1, zbp_sign −1). response DC gain (−0.15 dB worst, ff_hot) and wake OUT against IN after release (−8.6 mV worst, ss_cold).
   * - DR4
     - In self-test a reversed, current-limited leg alone turns the growth linear, so BP reaches the rails and clipping pulls the frequency 3 % to 30 % low.
     - High
     - The normal n3 = 1 damping stays on and a reversed path of about twice its gain is limited so that the net damping turns positive at large amplitude. The reversed path is a weak-inversion differential pair on BP against VMID whose tail scales with n, so its tanh limit sets the amplitude (0.18 V at n = 8, 0.15 V at n = 1 in static runs of the core at tt). The first cut's per-half series limiter did not limit (see the design notes).
     - selftest prints the BP amplitude of every period after release (bp_peak_mv_1 to 12).
   * - DR5
     - A delay in the damping path moves the AC f0 by ω0τ/(2Q) but hardly moves the oscillation, so a slow n3 mirror gives a self-test error of 2 % to 18 %.
     - Medium
     - The damping path has the same number of mirror stages as the loop (R1). Its delay still moves the AC f0 by 1.8 % at tt and 2.5 % at ff_hot against the oscillation (static runs of the core), over the 2 % budget line at ff_hot. Faster damping-path poles are not built yet.
     - selftest at every corner (2.14 % worst, ff_hot).
   * - DR6
     - Speed lines were set at ss_cold, but f0(8) is highest at ff_hot (248 kHz) where the input pairs' gm is lowest.
     - Medium
     - Every speed requirement is checked at ff_hot.
     - loop and response at ff_hot, in the sign-off run.
   * - DR7
     - The follower's output devices see a VDS that follows OUT while the cascoded Z copies do not, so the DC gain is 1/(1 + R2·Σgds), about −0.64 dB.
     - High
     - The output devices are cascoded from the Z legs' cascode bias.
     - zgain sweeps V_X over VMID ± 0.5 V at fixed I_X (dr7_gain_change_pct, 1.5 % at tt). function at every corner (−0.147 dB worst, ff_hot).
   * - DR8
     - At 1.62 V the headroom line had no margin, and it was taken at quiescent current while the class-AB peaks reach 4 times that.
     - Medium
     - Cascode biases track the leg current, and the headers are sized for 10 mV each at 150 uA (a block run while designing gave 7.6 mV each at ss_cold).
     - system prints header_drop_mv (9.1 mV for the pair at ff_hot, the worst corner). The least saturation margin of the Z-leg devices is not printed yet.
   * - DR9
     - In sleep the 1 uA reference had nowhere to go: clamped to VSS it counts as supply current, left open it drives the pin until a junction conducts.
     - High
     - The bench's reference is switched by EN, and the bias block clamps IBIAS to VSS in sleep.
     - sleep at every corner (0.49 uA at ff_hot). wake counts the reference's own turn-on.
   * - DR10
     - A start-up figure read as the followers' distance to their final value is a second settling time, because X follows the signal once the hold is released.
     - Medium
     - start_us reads the tracking error \|V(X) − V(Y)\| of each follower and the current of every conveyor bias branch, up to the hold release.
     - wake prints start_us, release_us (tt: 0.90 us) and each follower's error 10 ns before the release. The row is open: follower B is still settling at the release, 7.3 mV (tt) and 11.5 mV (ff_hot) from its Y (design notes).
   * - DR11
     - A pfet_01v8 header wide enough for 20 mV leaks 0.34 to 0.7 uA at ff_hot, and ten shifters on the ungated supply add more.
     - High
     - Two pfet_01v8 headers in series at L = 0.5 um, and only the EN and HOLD shifters on VDDA. A run of the header pair alone at ff_hot gave 2 nA while designing.
     - sleep at ff_hot with VDDD at 1.62 V and 1.98 V (0.49 uA after the Z mirror clamp fix in the design notes).
   * - R1
     - The loop has three mirror stages and the damping path had one, so the uncancelled mirror lags shift the −90° f0 reading by −(φA + φB − φd)/(2Q), about −3 % at n = 8 at ff_hot.
     - High
     - The n3 mirror is fed from behind the n2 mirror through a 1:1 quarter mirror, so both paths have three stages.
     - response f0 ratio at every corner (1.82 % worst, ss_cold).
   * - R2
     - A mirror loop that is unstable at low n would pass every row, because only n = 8 gets a loop run and a transient.
     - Medium
     - The loop bench also runs n = 1 with n3 = 1 and 8, and n = 8 with n3 = 1, and the project holds each to 60°.
     - loop figures pm_n1_q1_deg, pm_n1_q8_deg, pm_n8_q1_deg and pm_n8_q8_deg. A short wake transient at n = 1 is not run yet.
   * - R3
     - An ADC that connects its empty sampling capacitor only after the 10 us settling pulls OUT down by about 130 mV, which takes 4.3 us to recover.
     - Medium
     - The OUT pin's description requires the ADC's sampling capacitor to be connected and tracking from EN, and every bench loads OUT with 1 pF from the start.
     - wake and system load OUT with 1 pF from EN.
   * - R4
     - The self-test reads a good filter as slow when IN is away from mid-supply, because OUT oscillates about IN and clips.
     - Medium
     - The IN pin's description requires VMID + 0.1 V ± 0.05 V during TEST.
     - selftest runs at VMID + 0.1 V, and the project row selftest_input_range at VMID + 0.05 V and + 0.15 V (1.78 % at tt).
   * - DR12
     - At ss, 1.62 V and 125 °C with low R and C, f0 is as high as at ff_hot while the transistors are slow, so the loop's excess phase raises Q with n. Low R and C at −40 °C give the highest f0.
     - High
     - The lags were cut instead of offset. The follower's input stage runs at 1.5 times its current, a low-VT device in triode in series with each Miller capacitor moves the output stage's right-half-plane zero out of the band, and the Z mirror units stay in saturation at every corner (standard-VT PMOS units, a two-stage drive of the NMOS gate line). The lead branch at X of conveyor B had a 400 k series resistor (it has since moved to X of conveyor A, see DR18). Both temperature ends with low R and C are among the crossings.
     - response at the ten crossings (``make crossings`` of revision 2273814, ``crossings/results.md``) with conveyor B extracted: the Q error reads 8.42 % at the crossing named here and 0.91 % to 8.42 % at all ten, and the f0 ratio error 1.91 % at worst. ``make crossings-signoff`` runs the response, selftest, loop and wake rows at all ten, outside CI.
   * - DR13
     - The test pair holds the self-test amplitude only while part of the n3 = 1 damping survives the loop's excess phase. At the crossing of DR12 none is left, BP grows until it clips, and the code reads far below the AC f0.
     - High
     - Fixed by the cut in loop delay of DR12, which leaves enough n3 = 1 damping for the test pair to hold the amplitude. At ss, 1.62 V and −40 °C with low R and C, BP settles at a 132 mV peak.
     - selftest at the ten crossings (``make crossings`` of revision 2273814), with the BP peak of every period: 1.28 % to 3.76 % against the 5 % limit (3.44 % at the crossing of DR12), and 2.24 % to 3.71 % at the three corners (``signoff sim`` of the same revision, conveyor B extracted). The selftest row of ``crossings/signoff.toml`` (``make crossings-signoff``) runs at all ten crossings.
   * - DR14
     - The loop bench opened the n1 loops on a separate mirror and the n3 loops on a mirror fed from ideal sources at the typical copy current, never the n2 loops, and scored a loop whose gain never reached 1 as 180°.
     - High
     - Both conveyors bring the probe points of every mirror loop out as pins, tied in filter_core. The loop bench wires both conveyors as in the filter, each with its own resistor and its Z outputs held at VMID, and opens each of the eight loops in place at its own current, with the n3 mirror fed from the quarter mirror. A loop that never falls through unity gain between 10 Hz and 1 GHz prints its low-frequency gain and counts as 0°.
     - loop prints the margin of every loop at n = 8 and n = 1, each with n3 = 8 and n3 = 1, with conveyor B extracted. With the mirror units saturated every loop falls through unity gain. The worst at n = 8 reads 72.3° at tt, 77.5° at ss_cold and 70.4° at ff_hot (``signoff sim`` of revision 2273814), and 68.1° at worst over the ten crossings (``make crossings`` of the same revision).
   * - DR15
     - The clear of the logic was rst_n & en, released asynchronously by EN. An EN that rises within the recovery window of a CLK edge can release test_captured on that edge but not test_latched, which then holds 0, so the self-test is lost and DONE never rises. No zero-delay RTL run or d_cosim run shows it.
     - High
     - The clear is asserted at once and released through a two-flop synchroniser on CLK, which clears every other register. The wake shift register is two stages shorter, so the hold is still released on the tenth CLK edge after EN, and TEST still passes straight through until it is captured on the third edge.
     - logic bench: EN rising at 2499 phases of CLK 50 ps apart, the internal clear checked to leave reset only on a CLK edge and every self-test captured (failures 0; 4367 failures against the old RTL). flow: recovery and removal of the clear at every register, worst removal slack 0.101 ns at the fast corner with a 5 % derate. system −0.116 dB, wake start-up 0.90 us and settling 6.39 us, selftest 0.76 % at tt (``signoff sim``, conveyor B extracted).
   * - DR16
     - The class-AB rest current of the followers is set by a VT-difference loop and copied about 58 times into output units, their copies and the mirror legs, so the supply follows its mismatch. At tt the IP drew 117.8 uA, and 102.4 uA to 135.6 uA over the 20 fixed-seed samples of the supply bench, 10 of them over the 120 uA limit.
     - High
     - The replica devices of the class-AB bias (XRN1, XRP1) are 5 output units wide instead of 2.8, so an output unit rests at about 0.9 uA instead of 1.25 uA. The replica and bias devices keep their lengths, because longer ones made the rest current fall 13 % from tt to ff_hot and raised Q at 125 °C.
     - supply at tt, 99.15 uA, and the project row supply_current_mismatch on the short supply bench with 20 fixed-seed samples at tt, 90.9 uA to 113.0 uA (``signoff sim`` of revision 2273814, schematic with conveyor B extracted). With IBIAS 5 % off its value the supply bench reads the figures of the datasheet's IBIAS row.
   * - DR17
     - The start-up figure counts a follower as started once its X stays within 5 mV of its Y. A follower's random offset has a sigma of about 4 mV, so a part with more than 5 mV never enters the band and reads the whole run (28 us then), although it settles like any other. A 6 mV source ahead of follower A's Y showed this at n = 8 and n = 1.
     - Medium
     - The wake benches also print start_own_us, the same test with each follower's X − Y taken about its own average over the final window, and print those offsets. The locked startup row keeps start_us. The short wake bench (EN at 1 us, 14 us in all) carries the project rows startup_mismatch and settling_mismatch with 20 fixed-seed samples at tt.
     - wake_short with its samples at tt: start_own_us 0.82 us to 1.02 us and settling 4.09 us to 4.61 us (``signoff sim`` of revision 2273814). The bench's known answers include a follower with a settled 8 mV offset, which reads no start-up against its Y and 0.54 us about its own offset.
   * - DR18
     - OUT/IN at n = 8 stood 4 dB above the ideal second order at 10 f0 at fs, 1.62 V, −40 °C with low R and C, where the attenuation read 36.00 dB. Every current drawn from X of conveyor B passes through its output units into Z_B+, so a capacitance at X gives a zero at 1/(2π R1 C). Runs that removed one path at a time read 38.55 dB without the follower's Miller capacitors from X, 36.78 dB without the lead branch at X of conveyor B and 39.66 dB without both.
     - High
     - The follower's compensation capacitors return to VSS from its gate lines, and conveyor B adds 2 pF from each gate line of follower B. The lead branch moved to X of conveyor A (53 k and 5.3 pF in filter_core), whose Z current leads in the filter loop but stays out of the path from IN to OUT.
     - response at tt, ss_cold and ff_hot: 40.67 dB, 40.82 dB and 43.18 dB at 10 f0, and 40.17 dB, 40.56 dB and 41.71 dB worst of the 20 samples at each corner (``signoff sim`` of revision 2273814). The fs crossing is in ``crossings/`` and ``crossings/signoff.toml``. ``make crossings`` of the same revision reads 40.18 dB there and 39.91 dB at worst over the ten crossings (ff, 1.98 V, −40 °C with high R and C).
   * - DR19
     - The specification names L 0.35 um for the followers' PMOS input pair, which was drawn at L 0.7 um. A shorter pair has less gate capacitance and more transconductance, so follower B, which has twice the loop gain of follower A, can lose margin at ff_hot.
     - Low
     - The pair is drawn at L 0.35 um with W 8 um a finger, the same 2.8 um² of gate a finger, so its offset stays. With the earlier Miller compensation follower B read 60.4° at ff_hot against 63.6° before. The gate-line compensation of DR18 replaced it, and a first ``make crossings`` run of that found follower B at 48.0° at ff, 1.98 V, −40 °C with high R and C. Each 2 pF gate-line capacitor now returns to VSS through an nfet_01v8 in triode, whose zero follows the crossover up at −40 °C.
     - loop at tt, ss_cold and ff_hot: follower B 88.1°, 90.3° and 93.2° at n = 8, the worst loop 72.3°, 77.5° and 70.4° (``signoff sim`` of revision 2273814, schematic with conveyor B extracted), and 68.1° at worst over the ten crossings (``make crossings`` of the same revision).
   * - DR25
     - For this biquad \|BP/IN\| at f0 is 2Q·sqrt(C1R1/(C2R2)), which is 1.0, so 1 Vpp at f0(8) swings BP over VMID ± 0.5 V. At ss_cold the n1 PMOS legs into BP ran 259 mV short of saturation, BP clipped at VMID + 0.30 V, OUT read −5.6 dB against −3.0 dB with −20.3 dBc of THD, and the mean of OUT fell 141 mV below IN. The system and THD benches put their tone at 20 kHz and never showed it.
     - High
     - Not fixed. C2 = 80 pF with R1 = 28.1 k halved BP's swing but left the Z current of conveyor A (about 44 uA peak at n = 8), whose n1 PMOS half still ran out of input and leg compliance, and it raised Q at ff_hot with mismatch to 11.1 %, so it was taken out. Two tries on the n1 PMOS half and a whole impedance level doubled (half the currents) are in the design notes. The four full-scale rows stand in ``signoff/pending``, and the datasheet states the input range near f0 that holds.
     - fullscale at tt, ss_cold and ff_hot as four project rows (every leg in saturation, gain within 0.3 dB of the AC figure, THD at most −40 dBc, mean within 10 mV), and at every crossing. In the CI run of revision 85bcd80 the legs into BP read −929 mV, −520 mV and −822 mV of headroom at tt, ss_cold and ff_hot, the gain −0.27 dB, −2.50 dB and −0.64 dB against the AC figure, THD −42.0 dBc, −20.3 dBc and −38.2 dBc, and the mean −3.1 mV, −141.4 mV and −6.4 mV.
   * - DR26
     - Four cascode amplifier loops (the PMOS copy cascode of each follower, the NMOS and PMOS ZOUT leg cascodes of conveyor B) were never opened. At ff_hot, n = 1, Y_B at VMID + 0.4 V the ZOUT NMOS loop read 56.9°, and at n = 1 the PMOS ZOUT amplifier had only 6 to 10 dB of loop gain.
     - High
     - Each sensing node is a pair of pins, tied in filter_core. The loop bench opens all twelve loops in place with the sensing gate's load kept (a voltage and a current injection, Tian's method), at n = 8 and n = 1 and with Y at VMID and VMID ± 0.4 V. The ZOUT amplifier capacitors are 0.39 pF. The loop gain of each amplifier at n = 1 and n = 8 is tabled in the design notes. Two cases are not fixed: the PMOS ZOUT amplifier keeps only 5.7 dB to 10 dB of gain at ff_hot and n = 1, and the copy amplifiers lose their cascode's headroom at 1.62 V with Y 0.4 V above VMID, where two crossings read 0°.
     - loop at the three corners in every ``signoff run`` (rows stability, stability_n1_q8 and stability_n1_q1 take the worst of all twelve loops and of the Y cases), in the 40-corner sweep and at the crossings. In the CI run of revision 85bcd80 the worst loop reads 66.98°, 63.84° and 65.40° at tt, ss_cold and ff_hot at n = 8 (follower A, Y 0.4 V above VMID, at ss_cold), and 63.84° at n = 1.
   * - DR27
     - CI took 27 min 16 s to 44 min against 30 minutes before the cascade adds its rows. thd ran 645 s with the clock running for 150 us, the six sleep runs ran the clock for 20 us, and the longest runs (selftest_input_range) started last.
     - Medium
     - Rows and benches are listed longest first. The bench clock stops once the logic has done its part in the thd (5 us), sleep (2 us) and short wake (3 us) benches, whose figures read the same within 0.04 %. The THD record starts at 20 us. The sampled supply is read from the short wake, because supply_short had not settled (it read 4.4 uA to 15.5 uA above the short wake on the same samples, while the supply bench agrees with the short wake within 0.15 uA). A clocked microsecond costs 4.3 s to 6.8 s of CPU against 0.37 s to 2.2 s unclocked. The CPU time of each bench is tabled in the design notes.
     - .ci/run on a clean clone. The CI run of revision 85bcd80 on a clean clone with nothing else running took 1538 s on 8 cores (the spec group 1047 s, the faults 402 s), against the 24-minute goal.
   * - DR28
     - Nothing compared OUT with IN after the wake, so a sample that wakes into a wrong but steady state passed start-up and settling.
     - Medium
     - The short wake prints OUT − IN, both follower offsets and each bias branch against its nominal current. The project rows out_in_mismatch (\|OUT − IN\| at most 50 mV) and follower_offset_mismatch (larger settled follower offset at most 20 mV) judge the 20 fixed-seed samples at tt. A 60 mV source ahead of follower B's Y (a deliberate test patch run once outside CI) moved OUT − IN by only 0.02 mV, because at DC no current flows in C1 and an offset of follower B only moves BP. It read 52.2 mV to 67.3 mV of follower offset, which the second row catches.
     - wake_short with its samples at tt: \|OUT − IN\| 21.96 mV at worst, the larger follower offset 7.92 mV at worst, start-up about the own offsets 0.96 us and settling 4.58 us at worst, and the supply 80.4 uA to 112.9 uA (CI run of revision 85bcd80).
   * - DR29
     - At sf, 1.62 V, −40 °C with low R and C, Q rose with n to 0.817 (15.6 %) and the self-test never finished. XFP and the replica XRP2 have their n-wells on VDDA, and their body effect at slow NMOS and fast PMOS puts VCP at 0.03 V, so the class-AB rest current falls to 0.32 uA a unit and follower B slows.
     - High
     - Fixed for Q. The class-AB bias of DR31 holds the rest current, and the Z mirror's input diodes and leg cascodes (low-VT NMOS, PMOS in wells on their sources) keep the n3 mirror's feeds in saturation. Q there reads 1.02 % (make sweep of revision b8eda26) and at most 9.44 % over 20 mismatch samples. The self-test there was not rerun.
     - the 40-corner sweep (``make sweep``, ``sweep/results.md`` of revision b8eda26) and the crossings, which hold the sweep's worst corners.
   * - DR30
     - At fs, 1.98 V, 125 °C with high R and C, with no mismatch, start-up read 3.94 us against 3 us, because both followers settled 2.8 mV from their Y. The top sources of the folded summing stage run in triode at unequal VSD.
     - Medium
     - Partly fixed. With the class-AB bias of DR31 the start-up there reads 1.14 us, but at fs, 1.62 V, 125 °C with low R and C it reads 3.02 us, with both followers 2.0 mV and 2.2 mV from Y (make sweep of revision b8eda26). The top-source bias that fixed it was taken out with the skew changes.
     - wake over the 40-corner sweep and at fs, 1.98 V, 125 °C with high R and C in the crossings.
   * - DR31
     - f0 ratio 3.11 % at ss_cold, IN 0.4 V below VMID, 3.01 % over mismatch at ss, 1.98 V, −40 °C.
     - High
     - Starved NMOS tail drawn from P1 and P2, class-AB rest current held.
     - response at VMID ± 0.4 V, two crossings.
