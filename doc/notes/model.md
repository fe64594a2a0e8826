# Loop model

The loop model follows the DCO one reference edge at a time. Its state is the DCO's phase at the BBPD's sampling instant, counted in DCO cycles less 32 a reference period, so a phase of 0 puts the sample exactly on a rising crossing of tank_p - tank_n. At each edge the BBPD reads the sign of the tank voltage at that phase, the injection pulse (unless blanked) pulls the nearest crossing of either sign, and the free-running DCO then adds its offset from 32 f_ref until the next sample. The codes, supply and temperature set the free-running frequency and the delay from sample to pulse. The loop logic runs in Python beside it, one clk_half cycle every two edges. Every figure it uses comes from transistor runs of the blocks at the corner, made by the `model` bench.

## Equations

With φ[n] the phase at the sample of edge n (cycles), f the free-running DCO frequency, D the pulse centre less the sampling instant and ε = f/(32 f_ref) - 1:

```
b[n]     = 1 if A sin(2π φ[n]) + v_os + v[n] > 0
x[n]     = wrap(φ[n] + f D, 1/2) / f                         pulse centre less the nearest crossing
φ[n+1]   = φ[n] - f g(x[n]; pw) (1 - blank[n]) + 32 ε + f w[n]
g(x; pw) = a0 + a1 cos(2π x/P) + b1 sin(2π x/P) + a2 cos(4π x/P) + b2 sin(4π x/P),   P = T_dco/2
```

This is the recursion of the architecture (section Timing) written in phase. θ = wrap(φ, 1) T_dco is the timing of the sample after the nearest rising crossing, and the sine in the decision wraps it modulo T_dco. g is periodic in T_dco/2 because the switch shorts the tank and pulls either crossing. A positive g delays the tank. In lock g(x) = ε T_ref on every injected edge, so the stable point x* has g(x*) = ε T_ref with 0 < g'(x*) < 2, and β = g'(x*). Without offset the injection bandwidth is f_inj = -ln(1 - β) f_ref / 2π. g is carried to another DCO period by scaling x and g with the period.

The free-running frequency and the path delay are

```
f = band[coarse] (1 + lsb (fine - 256)) (1 + kv (vdd - vdd0) + rf(T) - 1)
D = (D0 + tap t_tap + dcdl_fine t_fine) (1 + pv (vdd - vdd0) + rd(T) - 1)
```

so both codes are quantized to their measured steps. rf and rd are the DCO's frequency and the path's delay at T over their values at the corner's own temperature, read linearly between the points of the bench's temperature tables. A temperature outside a table is refused rather than extrapolated. A parameter set without tables (older runs, `Parameters.nominal()`) falls back to one slope per kelvin. The DCO's own noise w is a random walk of σ_w a reference period, and v is the detector's input noise. A cycle slip is counted whenever the unwrapped phase moves a whole cycle from where it last rested, with half a cycle of hysteresis so that a lock on the other crossing is not counted as a slip.

## Parameters

`model/loop_model.py` holds them in `Parameters`. `Parameters.nominal()` returns first-cut tt figures typed in from the runs named in its source, and `Parameters.from_json()` reads the set that the `model` bench writes to `params.json` in its run folder. A missing, unknown, garbled or non-finite entry is refused.

| Parameter | Meaning | Taken from |
|---|---|---|
| band, fine_lsb | free-running frequency at fine code 256 of each coarse code, fine step | free-running runs of the injection deck without its readers at three coarse codes and fine codes 256 and 384, carried to the loaded tank (see below); bands further off are extrapolated by the measured coarse step |
| pushing | frequency change per volt | the injection deck with its readers at 1.71 and 1.89 V |
| temp_table, tempco | frequency over its value at the corner's temperature at -40, 0, 27, 70 and 125 °C (and the corner's own), and the chord from -40 to 125 °C, which is printed only | the injection deck without its readers at the preset codes |
| injection | g at pulse codes 7 and 15 | `tb/ilcmbench/inject.py`, one run without the readers: 7 pulses at code 7, then 8 at code 15 |
| amplitude | differential peak of the tank | free-running run at the preset coarse code and fine code 384, scaled like the band |
| aperture, bbpd_noise | sampling instant after the clk_s edge; the sweep's step at the turn, taken as a uniform timing error and turned into volts at the tank's slope | BBPD sweep |
| path_delay, tap_delay, dcdl_step | pulse centre less sampling instant at code 0, one tap, one fine step | path deck at (tap, fine) = (0, 128), (0, 191) and (4, 128) |
| path_vdd | fractional change of that delay per volt at tap 0, fine 128 | path deck at the far end of the supply range |
| path_temp_table, path_temp | the delay at tap 0, fine 128 over its value at the corner's temperature at -40, 27 and 125 °C (and the corner's own), and the chord | path deck |
| dco_jitter | free-running timing noise a reference period | impulse sensitivity and .noise |

The bench's decks are these. Every one uses the corner's header and netlist from signoff. Runs of one deck whose settings are known in advance share one ngspice process: each further transient starts with `reset`, and the codes and temperature are set again after it with `alter` and `option temp`, because `reset` drops both. The tank decks take a 2 ps maximum step, and the path and BBPD decks 5 ps, because only their edges need a fine step (at tt the path delays moved by at most 0.3 ps and the sampling instant by 0.1 ps against 2 ps).

| Deck | Blocks | Measures |
|---|---|---|
| injection (`inject.deck`) | reference buffer, pulse generator, DCO with coil, bias, BBPD, divider, CML buffer with the serializer-input replica, kit inverters on every control line and kit buffers on the logic inputs; reference from 50 Ω with 200 ps edges | free-running frequency, amplitude and common mode; with injection on, g |
| BBPD sweep | reference buffer, BBPD, tank from two sine sources 1 ps a reference period faster than 32 f_ref | sampling instant |
| path | reference buffer, DCDL, pulse generator, BBPD clock load, DCO with its tail off as the load of inj_n | pulse centre less sampling instant, one run for each code, supply and temperature, each held from the operating point |
| kicks | DCO with coil and bias, estimated tank loads, 20 kicks of 10 fC | delay per coulomb against the kick's phase |
| .noise | the same DCO with the tank held at eight points of its cycle, one process | differential noise current into the tank |

The injection deck leaves out the DCDL, so the pulse generator takes ref_b straight from the reference buffer. Only the pulse's width and shape matter for g, and the DCDL would add a third of the deck's cost.

The model bench also leaves out the tank's readers (BBPD, divider, CML buffer and serializer replica) in most of its runs of the injection deck, with 45 fF a side plus the 15 fF of wiring in their place. That halves the cost of a run, but the estimate is too large: at tt the tank without the readers runs 0.65 % slower, which is 1.3 % of its capacitance. One run with the readers at coarse 16 and fine 256 gives that excess u as a fraction of the unloaded tank, and each frequency f of the other runs is carried to the loaded tank as f / sqrt(1 - u (f / f16)²), since the excess is a fixed capacitance. Band, fine step, coarse step, preset and temperature drift then agree with the runs that kept the readers within 0.1 % at tt. Pushing does not, because the readers' own load moves with the supply (6.5 % higher without them), so the two supply runs keep the readers.

The path deck holds each DCDL code from the operating point for its whole run, because a fine unit's node floats and a delay read on the first edges after a code change carries the previous code's history (design review finding 33). The first edge from the operating point comes 0.35 ps early at tt, and the next four agree within 0.1 ps, so the bench reads the second and third edge and fails when they differ by more than 0.3 ps. The two supply runs of the DCO get a process each, because the deck's initial condition and reference swing follow the supply and cannot be altered. In one process they read 70 to 80 ppm away from separate runs at tt, whereas the temperature runs agree with separate runs to the last digit.

### Cost

Every simulation of the bench at tt, run under `signoff sim` with the other benches of the project sharing the machine. Before is commit d4c020c (`build/signoff/dev_model_before_tt`), after is the present bench (`build/signoff/dev_model_tt`). Devices are the deck's flattened elements, kit transistors, resistors, capacitors and sources each counted once.

| Run | Devices | Simulated, step | CPU s before | CPU s after |
|---|---|---|---|---|
| DCO with readers: coarse 16, and the preset at 1.71 and 1.89 V | 487 | 5.5 ns at 2 ps, 3 processes | 25 | 29 |
| DCO without readers: probe, bands and fine code 384 | 292 | 5.5 ns at 2 ps, 4 runs in 4 processes before and 3 after | 21 | 19 |
| DCO without readers: temperature | 292 | 5.5 ns at 2 ps, 2 runs before, 5 in one process after | 10 | 23 |
| BBPD clock, sweep | 134, 138 | 6 and 109 ns at 5 ps | 15 | 17 |
| path | 485 | 39.5 and 7.5 ns at 5 ps before, 6 runs of 23.5 ns in one process after | 30 | 85 |
| g, both pulse codes | 292 | 129 ns at 2 ps | 95 | 98 |
| kicks | 121 | 6.5 and 47 ns before, 47 ns after | 12 | 10 |
| .noise at eight points | 123 | 8 processes before, one after | 3 | 0.3 |
| ngspice in all | | 24 processes before, 13 after | 210 | 282 |
| model rows (Python) | | | 68 | 73 |

The path runs cost most of the increase: four held codes and two more temperatures in place of one run that changed its code every edge. Loading the kit's models takes about 0.8 CPU s a process here (a 20 ps transient of the injection deck), so grouping saves little, and the runs are cut by what each measurement needs instead: three edges a held code, one kicked run that reads its own free-running frequency before the first kick. The bench took 355 CPU s at tt in all and about 7 minutes, against 8 CPU minutes allowed. The model rows' share is from a later run of the same bench (`build/signoff/dev_model_final_tt`, the same rows to the last digit), after the loop model kept its last temperature-table lookup. CI's load has about doubled the CPU of earlier forms of the bench.

Earlier, before the readers were left out of most tank runs, the same runs took 1661 CPU s (clean-clone CI run of commit 200bbea). A run started directly reads no .spiceinit, whereas signoff sets `ngbehavior=hsa`. At tt that moved the DCO's temperature drift from -41.4 to -47.8 ppm/K, so runs meant for comparison with CI use signoff's settings (`SPICE_USERINIT_DIR` at a copy of its .spiceinit).

### Measuring g

`phase_response()` first runs the deck with injection off to find the free-running frequency. It then sets the reference so that 32 f_ref sits 0.6 % below it, which makes the tank walk about 0.38 of a half period between edges, so the pulses land at spread phases, and runs the deck again with a pulse on every edge. For each pulse the crossings of both signs in the last 2 ns before it are fitted to a grid at the free-running period, and the grid crossing nearest the pulse centre gives x. The same fit in the last 2 ns before the next pulse, at the next sampling instant, carried back on the free-running period, gives the delay that the pulse caused. The delays are then fitted with the two-harmonic Fourier series above.

The model bench takes both codes from one run without the readers. The pulse code moves from 7 to 15 three quarters of a reference period after the seventh pulse, and that pulse is read against the grid before the first code-15 pulse, so each code gets 7 points. The reference puts 32 f_ref 0.6 % below the free-running frequency, so a pulse comes every reference period and g is read at the next sampling instant, as the loop sees it. The bench first pulsed every 16 DCO periods (about 4 ns), to halve the run. The tank has not quite recovered by then (its phase still moves by about 0.2 ps between 2 and 4 ns after a pulse), and at tt β came out 3 % lower at code 7 than with a pulse every 32 periods. At ff, where g is weak, the `step` bench then found the model's settling after a 20 ps step down 41 % slower than the transistors' with g from the 16-period run, and 10 % slower with g from the 32-period run (development runs at ff, schematic), so the bench went back to a pulse every reference period.

### DCO noise

Each kick moves the tank's crossings by h(φ) Δq, where φ is the kick's phase from a rising crossing. The noise decks hold tank_p and tank_n at V_cm ± (A/2) sin φ for eight values of φ and read the differential noise current S_i(φ) into the held nodes at the DCO frequency. There the coil's series loss shows up as its parallel equivalent, whereas at low frequency the held nodes would short it. White noise then moves the timing by a variance of ⟨h² S_i⟩/2 per second, which gives σ_w for one reference period. Injection removes the DCO's random walk below f_inj, so its share of the jitter from 10 kHz to 40 MHz is

```
σ² = σ_w² f_ref / (2π²) · (atan(40 MHz / f_inj) - atan(10 kHz / f_inj)) / f_inj
```

with f_inj from β at the default pulse code, scaled by the share of injected edges (3/4 at the default rate). Flicker noise is left out. It upconverts to close-in phase noise, which injection removes below f_inj (about 4.5 MHz at the default rate), so it adds little above 10 kHz as long as its corner is well below that, which the bench does not check yet. The reference path, the CML buffer and the bias are not measured yet, so `model.rj_added_ps` adds their budget figures from the architecture (0.5, 0.1 and 0.2 ps) in quadrature. The figure is therefore an estimate, as the specification says, and only its DCO part comes from simulation.

## The logic in Python

`model/logic.py` is a register-level copy of ilcm_core. It runs one clk_half cycle a call and keeps the registers of each module of `rtl/` (sequencer, frequency counter, BAND, FINE, gating, decision split, DLL, FTL and loss of lock), with the parameters of `doc/notes/logic.md`. The logic reads bb_a and bb_b of the two edges before each rising clk_half edge, and the codes it sets act from the next edge. The frequency counter reads the divider's count two cycles late, as the RTL's Gray-code synchroniser does. A start in TRACK is the RTL's start_state 2, with the FTL held for its first 8 post-blank decisions. Two starts are the model's own: INJECT at the presets, and BAND handing straight over to INJECT with `fine_enabled` off.

`tests/test_model_logic.py` replays the decisions and divider counts of model runs into ilcm_core under Icarus and compares state, codes and flags after every cycle. `doc/model_logic.md` lists what the copy got wrong before it was brought in line.

## Rows

| Row | How the model gets it |
|---|---|
| model.lock_time_us | enable at mid-scale presets, BAND included, at 121.875, 125 and 128.125 MHz and one edge in 2, 4 and 8, noise seed 1; the time is the rise of the logic's lock flag, and it counts only if the model already judges the loop locked there: the last stretch in TRACK without a slip, with the sample within T_dco/8 of the rising crossing and the pulse within T_dco/4 of one period after the sample, lasting at least 20 µs of a 100 µs run; the worst of the nine; each start's time in each state up to the flag and FINE's walk (codes on entering and leaving FINE, and the number of moves) are printed |
| model.drift_lock_held | from lock at one end, supply ramped from 1.71 to 1.89 V and from 1.89 to 1.71 V in 100 µs, temperature from -40 to 125 °C in 10 ms, at each gating rate; 1 when no run slips a cycle |
| model.offset_ppm | largest mean ε over any 1 µs in those runs |
| model.inj_bw_mhz | f_inj at pulse code 15 at 128.125 MHz |
| model.track_bw_mhz | from lock, the free-running frequency is stepped up and down by 1 LSB, 100 ppm (FINE's exit error) and two steps evenly spaced in log between them; for each step the fine code's mean response over eight seeds and both signs is fitted with 1 - exp(-t/τ), and the figure is 1/(2π τ), the largest over steps and gating rates |
| model.rj_added_ps | see DCO noise |

The lock judgement does not use the logic's `locked` flag. A tank that slips every few edges gives the DLL alternating decisions and the FTL its reversals, so the flag rises on a loop that is not injection-locked (tests/test_model.py, the 0.3 % start), and a locked loop's flag drops whenever a DLL window holds a run of 16 equal decisions.

The drift and bandwidth runs start in TRACK at the lock point's codes, so that they show whether lock holds, apart from how it is reached.

The FTL is a bang-bang loop, so its bandwidth depends on how far the disturbance takes the sample compared with the loop's own jitter at the detector. The model carries that jitter itself (the DCO's and the detector's noise and the dither of both loops), so each step run sees the detector's gain at the loop's own jitter, and taking the largest figure over steps from one LSB to 100 ppm keeps the row from hanging on one chosen step. The fit uses every edge of the 8 µs response, so it does not jump when the mean moves in steps of 1/16 as a single crossing of 1 - 1/e does. A step whose mean response never reaches 1 - 1/e, or a loop that does not hold lock before the step, fails the row: the bench prints inf and the reason. Beside each rate it prints the sample's rms jitter in lock and the FTL's bandwidth linearized with the detector's gain there, √(2/π)/σ. That linear figure leaves out the loop's delay and comes out 3 to 6 times the step runs' figure, so it is a cross-check and not the row.

## Results

Every figure here comes from the schematic, through the model where the row says so. Run folders are under `build/` and are not kept in the repository.

### Injection phase response at tt

`phase_response()` at tt with coarse 15, fine 189 and pulse code 7, 30 pulses (run `build/runs/inject_tt`, 847 CPU s):

| Figure | Value |
|---|---|
| free-running frequency, amplitude (differential peak), common mode | 4.000119 GHz, 0.591 V, 1.797 V |
| mean pulse width | 54.6 ps |
| a0, a1, b1, a2, b2 | 1.494, -0.946, 5.769, 0.101, -0.283 ps |
| rms residual of the fit | 0.03 ps |
| stable point, β | x = -2.50 ps (the crossing lags the pulse centre), β = 0.257 |
| f_inj at 125 MHz | 5.90 MHz |
| pull per injected edge | -4.39 to +7.37 ps |

a0 is positive, so a pulse delays the tank on average and the lock range is lopsided: with every edge injected it runs from -550 to +920 ppm, and the DCO may run faster than 32 f_ref by more than it may run slower. The bench's own run at tt, with 10 pulses, gave the same coefficients within 0.1 ps.

### Model bench

| Figure | tt | ss | ff |
|---|---|---|---|
| preset coarse, fine | 15, 189 | 6, 175 | 27, 249 |
| fine LSB (256 to 384) | 41.2 ppm | 39.8 ppm | 41.6 ppm |
| coarse step | 0.58 % | 0.61 % | 0.45 % |
| pushing | +0.28 %/V | +0.18 %/V | +0.21 %/V |
| temperature drift | -41 ppm/K | -19 ppm/K | -105 ppm/K |
| tank amplitude, differential peak | 0.599 V | 0.674 V | 0.581 V |
| sampling instant after clk_s | 27.6 ps | 43.6 ps | 18.9 ps |
| pulse centre less sample at DCDL code 0 | 157.9 ps | 195.5 ps | 120.3 ps |
| DCDL tap, fine step | 57.1 ps, 0.388 ps | 72.6 ps, 0.435 ps | 45.0 ps, 0.324 ps |
| path drift at tap 0, fine 128 | -243 ps/V | -242 ps/V | -218 ps/V |
| g at code 7: width, β | 54.6 ps, 0.255 | 62.1 ps, 0.232 | 45.0 ps, 0.253 |
| g at code 15: width, β | 74.4 ps, 0.298 | 86.0 ps, 0.249 | 60.1 ps, 0.316 |
| DCO noise a reference period | 63 fs | 64 fs | 63 fs |

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| rj_added_ps (estimate; DCO part) | at most 1.5 | 0.555 (0.092) | 0.556 (0.098) | 0.555 (0.092) |
| lock_time_us | at most 50 | no lock in 8 of 9 starts | no lock in 4 of 9 starts | no lock in 7 of 9 starts |
| drift_lock_held | 1 | 1 | 1 | 0 |
| offset_ppm | at most 100 | 450 | 283 | 7736 |
| inj_bw_mhz | at most 12 | 7.21 | 5.84 | 7.75 |
| track_bw_mhz | at most 1.0 | 1.18 | 1.20 | 1.38 |

The block figures come from these runs, all schematic. tt: `signoff sim signoff/ilcm.toml model --corner tt` at commit fd65b49 (10 pulses a code, 1574 CPU s in ngspice and 29 minutes in all, kept as `build/runs/model_tt_sim2`). ss: `tb/bench.py model --corner ss` at commit 545379b (`build/runs/model_ss`, 1511 CPU s, 30 minutes). ff: the same command at fd65b49 (`build/runs/model_ff`, 1221 CPU s, 25 minutes). The rows above are the model rerun from those runs' parameter sets with the present code (`tb/bench.py model --params`), which differs from the runs' own rows only in the tracking bandwidth, now read from every edge of the mean of eight seeds.

Before the cut the bench did not fit its 30 minutes under `signoff sim`. At tt with 8 pulses a code (commit 6235a41) its ngspice runs alone took 30 minutes there, and signoff stopped it while the model rows ran. Every ngspice run took about 40 % longer under signoff than started directly, with other runs sharing the machine. The cut bench takes about 10 minutes (see Cost).

Four rows fail, and each points at the logic or a block rather than at the model:

- Lock time. ALIGN's tap search reads the tank before it has followed a tap step, and it searches at fine code 128, which leaves less than a tap below (see the design failures). With a 12-cycle ALIGN window and the search at fine code 255 the worst start locked in 34.7 µs at tt and 57.5 µs at ff, and at least one start still failed at ss.
- Offset. At one edge in eight the DLL's tracking gear follows the path's supply drift at 0.39 ps/µs against 0.44 ps/µs of drift, and the lag reads as 240 to 520 ppm. A step of 4 after two windows of one sign keeps it within 64 to 98 ppm at every corner. The supply ramps at one edge in two and four give 74 to 104 ppm, so they sit at the limit as well. These figures came from a copy of the logic without the RTL's boosted TRACK step. With BAND and TRACK as in the RTL the cut bench's tt parameters give 139 ppm, worst at one edge in two with the supply rising (replay of the cut bench's parameter set, model).
- Drift at ff. The DCO drifts -105 ppm/K at ff, 1.7 % over -40 to 125 °C, more than the fine bank can take from the code it locked at (fine 249 of 511, 41.6 ppm a step). The FTL reaches fine code 0 and the loop slips. The bias cell's temperature coefficient (27 % down at -40 °C and 40 % up at 125 °C at tt) is the likely cause.
- Tracking bandwidth. At one edge in two the FTL decides every 16 ns and its bandwidth is 1.18 to 1.38 MHz. At the default rate it is 0.83 to 0.98 MHz, and at one edge in eight 0.41 MHz.

`python3 tb/bench.py model --params RUN/params.json` reruns the model rows from a bench run's parameter set, without simulating.

### The cut bench at tt

The same figures before and after the cut, both schematic at tt with signoff's simulator settings. Before is the clean-clone CI run of commit 200bbea, after is `tb/bench.py model` on the cut bench.

| Figure | before | after |
|---|---|---|
| preset coarse, fine | 15, 189 | 15, 189 |
| fine LSB, coarse step | 41.16 ppm, 0.583 % | 41.17 ppm, 0.583 % |
| pushing, temperature drift | 0.278 %/V, -41.32 ppm/K | 0.278 %/V, -41.37 ppm/K |
| sampling instant, sweep step at the turn | 27.58 ps, 1.80 ps | 27.59 ps, 1.77 ps |
| pulse centre less sample at code 0, tap, fine step | 157.9, 57.09, 0.388 ps | 157.7, 57.19, 0.388 ps |
| path drift | -266.8 ps/V, 0.0189 ps/K | -267.2 ps/V, 0.0185 ps/K |
| g at code 7: width, β | 54.6 ps, 0.2548 | 53.8 ps, 0.2454 |
| g at code 15: width, β | 74.4 ps, 0.2934 | 73.5 ps, 0.3007 |
| DCO noise a reference period | 63.2 fs | 62.8 fs |
| model.rj_added_ps | 0.555 | 0.556 |
| model.inj_bw_mhz | 7.08 | 7.29 |
| model.offset_ppm | 585 | 559 |
| model.track_bw_mhz | 1.21 | 1.20 |
| model.drift_lock_held | 1 | 1 |
| model.lock_time_us | inf | inf |
| ngspice CPU s | 1661 | 477 |

The rows of this table were computed with the logic copy of that time. With BAND and TRACK as in the RTL the same parameters give an offset of 139 ppm and lock time inf, the other rows unchanged (see the design failures).

Only g moved by more than 2 %. β fell by 3.7 % at code 7 and rose by 2.5 % at code 15, from the readers' load estimate and the shorter spacing of the pulses (see Measuring g) and from the seven points that each fit has. The injection bandwidth follows β at code 15 (+3 %), and the offset at one edge in eight, where the FTL turns the DLL's lag into frequency through g at code 7, fell by 4.5 %. The tracking bandwidth at one edge in two is fragile. It is read where the mean of eight seeds' code responses, which moves in steps of 1/24, crosses 1 - 1/e = 0.632, just above the step at 15/24. In an earlier form of the cut, whose fine LSB was 1.3 % low, it came out at 1.92 MHz, and putting back that run's LSB, band or g alone gave 1.56, 1.54 and 1.38 MHz.

### Temperature tables, held delays and the tracking bandwidth at tt

Both runs are `signoff sim signoff/ilcm.toml model --corner tt` on the schematic, before at commit d4c020c (`build/signoff/dev_model_before_tt`) and after on the present bench (`build/signoff/dev_model_tt`). The model rows are the model's, on the parameter set of each run.

| Figure | before | after |
|---|---|---|
| DCDL fine step, tap | 0.388, 57.19 ps | 0.392, 57.17 ps |
| pulse centre less sample at code 0 | 157.8 ps | 157.3 ps |
| path drift with supply | -267.1 ps/V | -253.6 ps/V |
| path drift with temperature | 0.0175 ps/K, one slope | table below (chord 0.0030 ps/K) |
| DCO drift with temperature | -41.37 ppm/K, one slope | table below (same chord) |
| g at code 7, code 15: β | 0.2524, 0.3062 | 0.2532, 0.3072 |
| DCO noise a reference period | 62.78 fs | 62.89 fs |
| model.rj_added_ps | 0.555 | 0.555 |
| model.lock_time_us | 46.88 | 47.40 |
| model.drift_lock_held | 1 | 1 |
| model.offset_ppm | 92.31 | 97.91 |
| model.inj_bw_mhz | 7.454 | 7.483 |
| model.track_bw_mhz | 0.985 (one 3 LSB step, crossing of 1 - 1/e) | 1.82 (largest over steps and rates, fitted) |
| CPU: ngspice, model rows | 210 s, 68 s | 282 s, 73 s |

The g run now sets its reference from the free-running run at the preset codes, one of the temperature table's, rather than from a line between fine codes 256 and 384, which moved β by 0.3 %. The kicked run takes its spacing from the same frequency and reads its own before the first kick, which moved the DCO noise by 0.2 %. The offset's worst case moved from one edge in four (92.3 ppm) to one edge in eight (97.9 ppm, 86.5 before), both with the supply rising. The temperature ramps give 62 to 96 ppm (61 to 77 before).

| Temperature | DCO frequency from 27 °C | path delay at tap 0, fine 128, from 27 °C |
|---|---|---|
| -40 °C | +746 ppm | +1.17 ps |
| 0 °C | +611 ppm | |
| 70 °C | -1887 ppm | |
| 125 °C | -6086 ppm | +1.67 ps |

The DCO's drift is far from one slope: about -3 ppm/K below 0 °C and -76 ppm/K above 70 °C, 0.68 % over the sweep (see the design failures). The path's delay rises at both ends, whereas the old slope made it fall by 1.17 ps at -40 °C. Only tt was run. At ff, where one slope gave an offset of 6783 ppm and drift_lock 0, the bench has not been run with the tables.

At one edge in four the fine code answers every step within about 17 edges, so the FTL's bandwidth is 1.4 to 1.8 MHz there and 1.2 to 1.5 MHz at one edge in two, and the row fails. At one edge in eight it falls from 1.15 MHz at one LSB to 0.69 MHz at 100 ppm. The sample's jitter in lock is 1.53, 1.08 and 0.91 ps rms at one edge in two, four and eight.

### The planted fault

`tests/faults/injection_switch_width.patch` draws the injection switch 160 µm wide in place of 40 µm. Applied to a copy of the project, `phase_response()` at tt, coarse 15, fine 191, pulse code 15 and 10 pulses gave β = 0.532 (x = -9.5 ps) against 0.298, so the injection bandwidth at 128.125 MHz rises from 7.2 to 15.5 MHz, over the specification's 12 MHz (run `build/runs/fault_copy/build/runs/fault_tt`, 369 CPU s). With the cut bench's g run (no readers, a pulse every 16 DCO periods) the patched copy gave β = 0.578 at code 15 against 0.301, which is 17.6 MHz (tt, schematic, 67 CPU s). The fault is a `[[fault]]` of `signoff/ilcm.toml` that must fail the inj_bw row. With the temperature tables and held DCDL runs in the bench, the patch applied to a copy of the project and `signoff sim signoff/ilcm.toml model --corner tt` gave β = 0.567 at code 15 and model.inj_bw_mhz = 17.05 against 12 (schematic, 274 CPU s of ngspice and 88 s of model rows). The other corners were not run. It has not been run through `signoff run`.
