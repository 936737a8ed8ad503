# Conveyor model

The Verilog-A model in `model/conveyor.va` describes one variable-gain CCII with the equations below. It is compiled by `make build` with OpenVAF into `build/conveyor.osdi`. `model/conveyors.spice` wraps it in two subcircuits, `conveyor_a` and `conveyor_b`, with the pin order of the transistor conveyors, so that `circuits/filter_core.spice` runs on the model when you include `model/conveyors.spice` in place of `circuits/conveyor_a.spice` and leave the transistor `conveyor_b` out of the cells. The passives, bias, power-down, level shifters and comparator of the model filter are then exactly those of the transistor filter. The wrappers expect two model cards, `conveyor_a_fit` and `conveyor_b_fit`, which the model bench writes at each corner.

## Equations

The follower drives an internal node from Y, about the half supply vc = (V(vdd) + V(vss))/2:

    v1 = vc + vos + a1 u + a2 u^2 + a3 u^3,   u = V(y) - vc
    v2 = v1 clipped softly to [vlo, vhi] (corner width vsoft)
    v3 = v2 / (1 + s tauf)
    V(x) = v3 - (rx + s lx) Ix

Ix is the current that X sources into its load. The inductance lx stands for the output impedance that rises as the follower's loop gain falls.

Each Z path copies Ix, together with the current of a capacitance on X that stands for the follower's Miller compensation, through a first-order lead or lag:

    Ic = (Ix (1 + s max(t, 0)) + s c V(x)) / (1 + s max(-t, 0))

The class-AB output splits Ic into a sourcing (PMOS) and a sinking (NMOS) half with the rest current iq:

    Isrc = sqrt(Ic^2/4 + iq^2) + Ic/2,   Isnk = sqrt(Ic^2/4 + iq^2) - Ic/2

and each Z output sources

    Iz = zsign n / zdiv ((1 + g1 w + g2 w^2) ((1 + ep) (Isrc - iq) - (1 + en) (Isnk - iq) + k Ic^3)
                         + o1 w + o2 w^2 + o3 w^3 + o4 w^4),   w = V(Z) - vc

with ep and en the gain errors of the two halves and k the compression at large currents. The terms in w follow the voltage of the output itself. The output legs are cascoded, but their current still falls as the output rises (81 nA/V at rest for Z_B+ at n = 8 and tt, about 12 MΩ), more steeply near the ends of the swing, and the gain of Z_B+ falls by 2.4 %/V with it (zo1 to zo4 and zg1, zg2 on the main output, do1 to do4 and dg1, dg2 on the damping output). The rest currents of the halves cancel at Z, so the model has no Z offset. A gain error that differs between the halves gives an even-order term, because Isrc and Isnk are not odd in Ic.

| Output | Used by | Gain | Per-code parameters |
|---|---|---|---|
| z | conveyor A (Z_A-) | -n/4 | ezp, ezn, kz, tz, cz |
| z | conveyor B (Z_B+, into OUT) | +n/16 | ezp, ezn, kz, tz, cz |
| zd | conveyor B (damping, into BP), n3 > 1 | -n n3/16 | edp, edn, kd, td, cd |
| zd | conveyor B (damping, into BP), n3 = 1 | -n/16 | eup, eun, ku, tu, cu |

Every per-code parameter has eight values, with suffix 0 to 7 for n = 1 to 8. Each Z output also has an output resistance rz (1 GΩ) to vc, which holds the integrator nodes in the operating point.

Each half also has the compliance that its legs and its mirror input reach at full scale. The current of a half is limited softly (fourth order) to its largest value, and the half is then cut by a logistic edge in the voltage of its output:

    Isrc' = L(Isrc, imax) / (1 + exp((w - vhi)/wz)),   L(i, imax) = i / (1 + (i/imax)^4)^(1/4)

for the half that sources into the output, and the same with (vlo - w) for the half that sinks from it. izhi and izlo are the largest currents (in amperes of X current) of the sourcing and sinking halves of the main output, vzhi and vzlo the voltages about vc where each keeps half its current, and wz the width of both edges. The damping output has idhi, idlo, vdhi, vdlo and wd, and its limits follow 8/n3 because the n3 legs set them. The defaults (1 A, ±10 V) leave a half in saturation.

The Z current also moves with the voltage at Y at zero X current (the rest currents of the mirror halves follow the output devices' drain voltages). Each output adds

    Iy = zsign n / zdiv (zy1 u + zy2 u^2 + zy3 u^3)

(dy1 to dy3 on the damping output).

The even-order distortion of the filter at f0/10 is set by conveyor B. Z_B+ drives OUT, which swings by the whole 0.5 V peak, and the curvature of its output current against that voltage, entered at OUT, reaches the output through a transimpedance of n3 × 4 R2 / n, about 110 kΩ at n = 8. The split of the halves adds a smaller part, and the Y terms of conveyor A the rest.

In test mode conveyor B adds the weak-inversion pair, which sources into BP above VMID:

    Itest = it(n) tanh((V(y) - V(vmid) - vtos) / vtslope)

The code and test pins are read with a smooth threshold (tanh over vbit = 50 mV) at half of V(vdd, vss). At the logic levels the weight of each code is exactly 0 or 1, so the model takes the fitted figures of that code. The model has no time-domain events, so OpenVAF compiles it as it is.

## Fit

The model bench (`signoff sim signoff/nepconveyorfilter.toml model --corner CORNER`) runs each conveyor alone through the corner header and netlist of the run, with the kit's R2 (conveyor A) or R1 (conveyor B) on X and the Z outputs held at VMID (`benches/model/conveyor_a.sp`, `benches/model/conveyor_b.sp`). Conveyor B is its extracted layout. `scripts/model_bench.py` fits the parameters with `scripts/conveyor_fit.py`.

| Parameters | Run | Fit |
|---|---|---|
| rx | X current swept from -20 uA to +20 uA at n = 8 | slope of V(x) for currents up to 5 uA |
| vos, a1, a2, a3, vlo, vhi | Y swept over the supply, X on its load | cubic over vc ± 0.5 V of V(x) + rx Ix, limits from the extremes |
| lx, tauf | AC at 200 kHz, far end of the load driven, then Y driven | output impedance from V(x), pole from V(x)/V(y) with that impedance taken out |
| iq, split and k of each half | X current swept at each N code | least squares of Iz for each rest current on a grid; iq comes from conveyor A at n = 8 and is used for every output of both conveyors |
| split of the halves at n = 8 | X current swept from -4 uA to +4 uA in 0.5 uA steps at n = 8 | least squares of Iz as above, with the rest current held; k is then refitted on the wide sweep with the new split held |
| zo1 to zo4, zg1, zg2, do1 to do4, dg1, dg2 | Z voltage swept over vc ± 0.5 V at n = 8, at X currents of -2 uA, 0 and +2 uA | quartic of Iz at zero X current and quadratic of the gain between ±2 uA against its value at vc, per unit of nominal gain, over vc ± 0.5 V for Z_B+ and vc ± 0.3 V for the outputs into BP |
| izhi, izlo, idhi, idlo | Z voltage swept over vc ± 0.7 V in 20 mV steps at n = 8 (n3 = 8), at the full-scale X current of a 1 Vpp tone at f0 (±20 uA in conveyor A, ±9 uA in conveyor B) | a half that delivers under 97 % of the nominal gain at vc gets the limit that gives its current there |
| vzhi, vzlo, wz, vdhi, vdlo, wd | same run | the 99 %, 90 % and 50 % points of each output's current against its value at vc, outward from vc, as a logistic edge; an edge not reached within the sweep stays at ±10 V |
| mean gain error of each code | AC at f0(n) = n × 25 kHz, far end of the load driven | in-phase part of Iz over the load current |
| t of each code | same run | phase of Iz over the load current |
| c of each code | AC at f0(n), Y driven | the extra phase over the load-driven run, divided by the load |
| zy1 to zy3, dy1 to dy3 | Y stepped over vc ± 0.5 V at n = 8, the far end of the load moved with Y | cubic of the Z current at zero X current, per unit of nominal gain |
| it, vtslope, vtos | Y swept by ± 0.15 V in test mode at each code | tanh fit of Iz of zd with the n3 = 1 damping taken out |

The split of the halves at n = 8 comes from the narrow sweep because the wide one reaches the compression of the outputs, whose asymmetry it read as a split up to ten times that near the crossover (+9.6 % and -12.2 % on the damping output, against -2.8 % and +0.2 %). The model then gave 37 nA of second harmonic at BP where the transistors give 2 nA. Where an output already compresses within the narrow sweep, so that no split fits with both halves positive (the damping output at ss_cold), the bench keeps the split of the wide sweep and says so in its log. The outputs into BP leave saturation beyond about vc ± 0.3 V, where their current bends too sharply for the quartic, so they are fitted over that span. Both Z outputs of conveyor B are swept together, because neither current moves with the other's voltage. The mean gain error comes from the AC run because the 5 uA steps of the sweep cannot resolve the class-AB crossover, and read the small-signal gain up to 1 % low. The Miller copy c must be kept apart from the lag t, because in the filter the current of conveyor A is mostly set by IN, while its X voltage follows OUT. A single lead fitted with Y driven put f0(8) of the model 3.6 % above the transistor filter at tt.

The bench then runs `benches/response.sp` on the transistor filter and on the model filter, and prints every fitted parameter as `a_NAME` and `b_NAME`, the f0 of both filters at each n, the model's Q, its f0(n)/f0(1) error (`model_ratio_error_pct`) and its Q error (`model_q_error_pct`), and `f0_error_pct`, the worst of |f0_model/f0_transistor - 1| over n = 1 to 8. The bench fails when a simulation or a fit fails (for example a half with a negative gain, a path whose phase is beyond 30°, or a follower whose phase leads).

## Results

The figures below are from `signoff sim signoff/nepconveyorfilter.toml model --corner CORNER` runs of revision 2273814, whose circuits are those of this revision, with conveyor B from its extracted layout. The model filter's f0 is compared with the transistor filter's at every n.

| Figure | Specification's limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 of the model against the transistors, worst of n = 1 to 8 (f0_error_pct) | ≤ 2 % | 0.90 % | 0.78 % | 1.08 % |
| f0(n)/f0(1) error of the model filter, worst of n = 2 to 8 (model_ratio_error_pct) | ≤ 3 % | 0.57 % | 0.64 % | 1.12 % |
| Q error of the model filter, worst of n = 1 to 8 (model_q_error_pct) | not judged | 2.15 % | 1.67 % | 5.99 % |

The lead branch at X of conveyor A lies in filter_core, outside the conveyor that the bench fits, so the model filter carries it as a real resistor and capacitor whose current the model conveyor copies through its X, as the follower does. With the branch inside the fitted conveyor, model_f0 read 2.44 % at tt, because the capacitance term c copies only a current in quadrature with V(x), while the branch current has an in-phase part at f0(8). The bench takes about 4 to 5 minutes of one core at each corner. No corner needed the split of the wide sweep on this revision.

The model's THD at f0/10 and n = 8 is in `records/thd.md`, beside the figure of the transistor thd bench from a run that the record names.

With the patch `tests/faults/conveyor_a_code_bits_swapped.patch` applied (the two low code bits of conveyor A swapped), the model bench at tt read a model f0(n)/f0(1) error of 22.3 % against 0.42 % on an earlier revision, while the model still followed the transistors (f0_error_pct 1.33 %). That run was not repeated on this revision. The fault entry checks the model_f0_ratio_typical row in every CI run.

## Records

`make records` runs three benches at tt side by side, one core each: the model bench into `build/records/tt`, the transistor thd bench into `build/records/thd_tt` and the transistor selftest bench with IN at VMID + 0.1 V into `build/records/selftest_tt`. The short fullscale bench runs after the thd bench into `build/records/fullscale_tt`, and the THD record sets its THD, H2 and H3 of 1 Vpp at the transistor filter's own f0(8) beside the model's at f0(8). `scripts/model_records.py` then reads the model cards and figures of the first run and writes `records/thd.md` (THD, H2 and H3 of the model filter from f0/20 to f0 at n = 1 and n = 8, 1 Vpp) and `records/selftest_code.md` (the self-test code at every n, from the model filter in test mode with the compiled logic through d_cosim). Each record sets the transistor figure of the same corner (THD, H2 and H3 at f0/10 and n = 8, or the code at n = 8) beside the model's, and its first line names the three runs and their revision. The thd bench prints H2 and H3 beside THD for this. `make records CORNER=ss_cold` writes the same records for another corner with the corner's name in the file name. The records take about 20 minutes of three cores and are not part of CI.

## Limits of the model

The terms against the voltage of Y and of each Z output are fitted at n = 8 (n3 = 8 for the damping output) and scaled with n like the gains, and the split of the halves near the crossover is taken from a narrow sweep at n = 8 only. The other codes keep the split of the wide sweep, which can read the compression of the outputs as a split, so the even-order distortion of the model is least sure at n = 1 to 7. The outputs into BP are fitted over vc ± 0.3 V and do not carry the sharp rise of their current when BP swings further, near f0. At f0/10 and n = 8 the model's H2 is 10.5 dB over and its H3 3.9 dB under those of the transistors (`records/thd.md`, revision 2cc067e), where revision 504e0b1 read H2 about 5 dB and H3 about 4 dB under. On this revision the fit puts the rest current of conveyor A at the top of its grid (9.79 uA), and conveyor B's damping output has no valid split of its halves at any n, so the model holds them equal. Which term raises H2 was not traced. On an earlier revision H3 was 7 dB under. A plain ngspice run of the filter with the transistor conveyor A and the earlier model of B read H3 at -61.0 dBc against -65.7 dBc with both models, so the missing term is in conveyor A, and it is not found yet. The current limits of the halves are read at n = 8 only, and at ss_cold the damping half's limit sits close enough to the rest current that the model gives it to bend it at rest, so the model reads more distortion than the transistors at small levels there (−33.0 dBc against −51.1 dBc for 0.2 Vpp at f0(8)). The model also leaves out the input capacitance of Y (14 fF at tt), the mismatch of the devices and the supply current.
