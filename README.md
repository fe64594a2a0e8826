# scissorgate_ilcm

scissorgate_ilcm is an injection-locked LC clock multiplier for the SKY130 1.8 V serial transmitter. It takes a 121.875 to 128.125 MHz reference, multiplies it by 32 and delivers 3.90 to 4.10 GHz to the serializer. An NMOS LC DCO is injection-locked to narrow pulses cut from the reference edges, so its close-in phase noise follows the reference. Because the injection lock range is only a few tenths of a percent, a pulse-gated frequency tracking loop keeps the DCO's free-running frequency at 32 times the reference: the injection pulse is blanked on one reference edge in two, four or eight (one in four by default), a sub-sampling bang-bang detector reads the phase the DCO gains over the blanked period, and an accumulator steers the DCO's fine bank. A digitally controlled delay line on the reference path first aligns the injection and sampling instants, which zeroes the static phase error.

## Block diagram

```
ref_in ─► refbuf ─┬─ ref_b ─► dcdl ─ ref_d ─► pulsegen ─ inj_n ─► dco_core ◄─► coil (pi model)
                  ├─ clk_s ─────────────► bbpd ◄──── tank_p/n ◄──────┤
                  └─ clk_half ─► logic ◄─ bb_a, bb_b                 ├─► cmlbuf ─► out_p/n (serializer)
                                 logic ◄─ div64 ◄─ divider ◄─────────┘
   bias ─► dco_core tail, cmlbuf tail, vct (coil centre tap)
   dco_core ─ inj_well ─► pulsegen (high level of inj_n)
   logic ─► coarse[4:0], fine_t[14:0], fine_b[4:0], tap[3:0], dcdl_fine[7:0], pw[3:0], blank, inj_en
```

## Results

Every figure here comes from the schematic: the DCO core is not drawn yet, so no row is judged on an extracted layout. Figures marked CI come from `signoff run signoff/ilcm.toml` in the clean-clone CI run named below; the others name their run. Rows that are not met or not built are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low | at most 3.90 GHz | 3.634 | 3.410 | 3.859 | `dco` bench, schematic, CI |
| range_high | at least 4.10 GHz | 4.391 | 4.180 | 4.557 | `dco` bench, schematic, CI |
| band_overlap | at least 0.3334 of the fine range | 0.770 | 0.735 | 0.828 | `dco` bench, schematic, CI |
| fine_range | at least 1.5 % | 2.47 | 2.22 | 2.74 | `dco` bench, schematic, CI |
| fine_step | at most 100 ppm | 66.3 | 63.6 | 76.7 | `dco` bench, schematic, CI |
| fine_step_mismatch | at most 100 ppm, 10 seeds | 64.8 to 67.9 | | | `dco` bench, schematic, CI |
| band_overlap_mismatch | at least 0.3334, 10 seeds | 0.767 to 0.781 | | | `dco` bench, schematic, CI |
| largest terminal voltage of the core and bias, printed | under 1.95 V | 1.849 | 1.764 | 1.925 | `dco` bench, schematic, CI |
| DCO drift over -40 to 125 °C, printed | | 14250 ppm | 12984 ppm | 18013 ppm | `dco` bench, schematic, CI |
| lock_tt, lock | locked | locked | not met (settling run judged in its pull-in) | not met (in-lock run's sample moved 3.24 ps at one gating phase) | `loop` bench, settling run (fitted oscillator) and in-lock run (schematic), CI |
| spur | at most -40 dBc | -44.9 | not given (loop not locked) | not given (loop not locked) | `loop` bench, in-lock run, schematic, CI |
| dj | at most 3 ps p-p | 2.80 | not given (not met) | not given (not met) | `loop` bench, in-lock run, schematic, CI |
| settling run's FTL excursion | printed, not judged | 2.14 ps, 1 code | 9.14 ps, 1 code (pull-in) | 2.45 ps, 1 code | `loop` bench, settling run (fitted oscillator), CI |
| power | at most 12 mW at tt | 9.52 | 8.94 | 10.30 | `loop` bench, in-lock run, schematic, CI |
| rj | at most 1.5 ps rms (estimate) | 0.558 | 0.568 | 0.554 | `model` bench, model, CI; the reference path, CML buffer and bias terms are budget figures (listed in `signoff/pending`) |
| offset | at most 100 ppm | 99.2 | 1018 (not met) | 1958 (not met) | `model` bench, model with temperature tables, CI |
| drift_lock | held | 1 | 0 (not met) | 0 (not met) | `model` bench, model, CI |
| lock_time | at most 50 us, to the lock flag's rise | 47.11 | 48.01 | 52.39 (not met) | `model` bench, model, `signoff sim` of commit bc71968 and clean-clone CI run of commit b280a4c |
| lock_time_slow | at most 50 us at tt and ss | 47.11 | 48.01 | | `model` bench, model, `signoff sim` of commit bc71968 and clean-clone CI run of commit b280a4c |
| lock_cold_start | at most 0 cold starts at the reset values that hold no lock at k = 1 | 0 | 0 | 0 | `model` bench, model, `signoff sim` of commit bc71968 and clean-clone CI run of commit b280a4c |
| inj_bw | at most 12 MHz | 6.37 | 6.55 | 5.71 | `model` bench, model from transistor g, CI |
| track_bw | at most 1 MHz | 0.412 | 0.391 | 0.475 | `model` bench, model, CI |
| FTL excursion and its own share, printed | | 2.92 and 2.28 ps | 3.89 and 3.52 ps | 4.10 and 4.10 ps | `model` bench, noiseless model, CI |
| divider_cold | at most 0 tank periods off 64, at ss, -40 °C, 1.71 V | | 0 | | `divider` bench, schematic, CI |
| logic_bench | no failure | 0 | | | `logic` bench, RTL in Icarus, CI |
| logic_cal_fail, logic_reset | flagged, no unknown | 1, 0 | | | `logic` bench, RTL in Icarus, CI |
| agree_settle | at most 20 % | not given (run-in +115 ppm) | not given (+133 ppm) | not given (+90 ppm) | `step` bench, schematic against model, CI |
| agree_peak | at most 20 % | not given | not given | not given | `step` bench, schematic against model, CI |
| flow rows | | not built | | | flow |

The CI run is the clean-clone run of commit e8614df, which differs from the final commit in its pending list, its benches' time-outs and documents only. CI's run of commit 863f990 stopped the loop at tt and ff and the step bench at ff at their time-outs of 60 and 30 minutes; the time-outs now stand at 1.5 to 2.2 times the slowest printed run (`doc/bench_cost.md`). `.ci/run` took 82 minutes on 8 cores, and its benches printed 22443 CPU s (374 CPU minutes), of which the fault reruns took 1872 s; the loop bench printed 3313 to 3427 CPU s a corner. The run of commit 50c4d54 printed 136 CPU minutes in 33 minutes for the same circuits, and the logic bench of commit 09c67af, run alone on the same machine the same day, printed 148 CPU s against 57 in its own CI run, so the machine ran about 2.6 times slower; the budget stays in the pending list (`ci_cpu_budget`). The DCO rows are met at every corner, and every device of the core and bias stays at or under 1.93 V. At tt the loop is locked in both runs: the settling run held +0.29 ppm over a whole limit cycle of the fine code (edges 37 to 53), the DCDL forced up and down was answered the right way, and the in-lock run on transistors held by phase (gating drift 1.43 ps, samples within 2.75 ps) with spur -44.9 dBc and deterministic jitter 2.80 ps. At ss the settling run found its only whole limit cycle of the fine code inside the pull-in, so it is judged unlocked, and at ff the settling run held but the in-lock run's sample at one gating phase moved 3.24 ps over its window, over the 3 ps bound, so neither spur nor jitter is given there. With the coil's temperature coefficient the DCO drifts 1.3 to 1.8 % over -40 to 125 °C, more than the fine span holds, so the temperature ramp slips at ss and ff (offset and drift_lock). The lock time had missed at every corner in the run of commit 50c4d54, because the divider's load on each tank node had risen from 4.3 to 9.3 fF and FINE and ALIGN were tuned for the DCO before it. With FINE's step sized for the largest fine LSB of the corners and ALIGN's stop rule allowing for the tank's lag behind its climb, the model bench gave 43.46, 46.34 and 49.76 us at tt, ss and ff in that run, from starts with the corner's own tap size on the TAP_SIZE port. Its cold starts now have every register at its reset value but CONTROL and RATE, over noise seeds 1 to 4, and with TAP_SIZE resetting to 165 codes, just above the DCDL's taps, every one holds lock one DCO period after the sample, in at most 47.11, 48.01 and 52.39 us at tt, ss and ff (`signoff sim` of commit bc71968, model; the clean-clone CI run of commit b280a4c printed the same figures, with every other row as before, in 88 minutes and 22996 CPU s), so lock_time misses at ff. The step bench's run-in ran 90 to 133 ppm off because its switch well starts at a fixed estimate, so it gives no agreement figure. The attempts at each row still missed are recorded in `doc/attempts.md`, and the cost of every bench run in `doc/bench_cost.md`.

The tuning curves below come from one `dco` bench run at tt on the schematic of commit 4edf0f0, outside CI (`tb/bench.py dco --workdir build/runs/dco_tt`), and are drawn by `tools/plot_tuning.py` from the `tuning.json` that the bench leaves in its run folder. Filled points are measured, and open points and the fine line come from superposition of the single coarse bits and of the fine units and bits.

![DCO band edges at fine codes 0 and 511 for every coarse code, and the fine bank at coarse code 0, dco bench at tt, schematic](doc/img/tuning_tt.png)

The phase noise below is an estimate, because ngspice's devices are silent in transient and no noisy run stands behind it. It is drawn by `tools/plot_phase_noise.py` from the `params.json` that the `model` bench wrote in the clean-clone CI run of commit bd8d780 at tt (schematic), whose impulse sensitivity and `.noise` give 62.78 fs of DCO jitter per reference period. The DCO's free-running random walk is high-passed at the injection bandwidth of pulse code 7 (4.20 MHz). The reference path, CML buffer and bias terms are the architecture's budget figures drawn as white timing noise, not simulated noise, and the DCO follows the reference path only below the injection bandwidth. Over 10 kHz to 40 MHz the DCO term integrates to 0.093 ps rms and the sum to 0.556 ps rms, the model bench's rj figure at tt.

![Single-sideband phase noise of the 4 GHz output by source and their sum, an estimate from the model bench parameter set at tt, schematic, plus budget figures](doc/img/phase_noise_tt.png)

The lock transient below is the plot that the `loop` bench drew in its run folder in the clean-clone CI run of commit 3fca509 at tt (schematic). The settling run starts 30 ps from lock with the fitted oscillator, injection pulls the sample onto the rising crossing, and its judged window runs over one whole limit cycle of the fine code, from edge 37 to 65. The DCDL is then forced about 10 ps up for one gating period, back to the loop's own code for two and down for one, and the sample follows each step. The in-lock run on transistors then holds the sample within 4.2 ps through its window and answers the fine code forced up at the end.

![Sample minus rising crossing, fine code and DCDL code against time, settling and in-lock runs of the loop bench at tt, schematic](doc/img/lock_transient_tt.png)

## Using it

The project needs the installed EDA tools (ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command. `signoff run signoff/ilcm.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the design is not signed off yet.

On a fresh machine two commands do everything. Both create `build/venv` with the Python packages (numpy, scipy, matplotlib, cocotb, pytest) on their first run and netlist the schematics.

| Command | What it does |
|---|---|
| `make lock` | the main job: `signoff sim` of the `loop` bench at tt (`CORNER=ss` or `ff` for another), which prints its figures and copies the lock-transient plot to `doc/img/lock_transient_tt.png` |
| `make test` | the tests of the measurements, the bench readers, the fitted oscillator, the model, the logic and the schematics |

`make logic-bench` runs the logic bench alone, and `make lock-full` the single whole-loop transistor run from the presets (over an hour a corner). `.ci/run` does what CI does: it builds from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and then prints the CPU seconds that each bench printed, summed per configuration (`tools/ci_cost.py`), and its own wall time. `doc/bench_cost.md` lists every simulation run of every bench at tt with its length, step, CPU time and device count. Block benches run one at a time with `python3 tools/rundeck.py tb/decks/NAME.sp --corner tt`.

## Blocks

Every leaf cell is an xschem schematic in `xschem/`, and the sheet is the source: each device carries the reason for its size as a text beside it. The levels above the leaf cells are hand-written SPICE in `spice/`: the coil (`coil.spice`), the DCO with its coil (`dco.spice`), the top (`ilcm.spice`) and the serializer-input replica that loads the output (`serializer_load.spice`).

| Block | Cell | Ports | Notes |
|---|---|---|---|
| Reference buffer | refbuf | vdd vss ref_in ref_b clk_s clk_half | `doc/notes/refbuf.md` |
| Pulse generator | pulsegen | vdd vss ref_d pw0..3 blank inj_en clk_half inj_n vwell | `doc/notes/pulsegen.md` |
| Delay line | dcdl | vdd vss ref_b tap0..3 fine0..7 ref_d | `doc/notes/dcdl.md` |
| DCO core | dco_core | vdd vss tank_p tank_n vbias inj_n coarse0..4 fine_t0..14 fine_b0..4 inj_well | `doc/notes/dco_core.md` |
| Divider | divider | vdd vss tank_p tank_n div64 | `doc/notes/divider.md` |
| BBPD | bbpd | vdd vss tank_p tank_n clk_s bb_a bb_b | `doc/notes/bbpd.md` |
| Tail bias | bias | vdd vss vbias_dco vbias_cml vct | `doc/notes/bias.md` |
| Output buffer | cmlbuf | vdd vss tank_p tank_n vbias out_p out_n | `doc/notes/cmlbuf.md` |
| Logic | rtl/ilcm_logic.sv, rtl/ilcm_core.sv | see `doc/notes/logic.md` | runs on clk_half |

The pulse generator has two ports more than the plan's list. inj_en stops every pulse, because RESET and, later, BAND and FINE need the injection fully off, and blank alone removes at most one edge in two. vwell takes the injection switch's well (the core's inj_well, which follows the tank's peak) as the high level of inj_n, so the off switch never sees a forward V_sg when the tank peaks above vdd. The coil's centre tap sits on vct, which the bias cell regulates at 0.74 vdd. A higher coarse code adds capacitance and lowers the frequency, and a higher fine code removes capacitance and raises it. A higher tap or DCDL fine code adds delay. The BBPD decision is 1 when tank_p is above tank_n at the sampling instant. A decision of 1 asks the DLL for more delay and, on the edge after a blanked one, tells the FTL that the DCO is fast.

The logic drives every control line through a kit sky130_fd_sc_hd inverter in the top, which stands for the logic's output cell. The logic hands those inverters the complement of each line.

## Verification

| Bench | Kind | What it measures |
|---|---|---|
| `dco` | `tb/bench.py dco` | band table, fine steps and overlap, the largest terminal voltages of the core's devices, the injection switch's off current; ten mismatch seeds for the fine step and band overlap |
| `divider` | `tb/bench.py divider` | tank periods in each div64 period with the tank at the DCO's own amplitude, held at ss, -40 °C and 1.71 V (`doc/notes/divider.md`) |
| `loop` | `tb/bench.py loop` | the loop in two runs at its corner: lock, spur, deterministic jitter, power, the corrections after forced offsets, and the CPU time and step of every run |
| `model` | `tb/bench.py model` | the block figures that the loop model takes, and the model rows (`doc/notes/model.md`) |
| `step` | `tb/bench.py step` | 20 ps reference phase steps of each sign on transistors at held codes, against the loop model at the same codes |
| `logic` | `tb/logic/run_logic_bench.py` | the self-checking logic bench, cocotb on Icarus around the loop model, and a reset run (`doc/notes/logic.md`) |
| block decks | `tb/decks/*.sp` | each block's shortest bench, run with `tools/rundeck.py` at a corner |

### The loop bench

A whole-loop transistor run costs about 2.6 CPU seconds per simulated ns at the 2 ps step run alone, and up to twice that in CI, so a run that settles from presets and then holds lock for a window takes about an hour a corner alone. The `loop` bench therefore uses the two-run form of the specification, and every figure names the run it comes from.

Before the runs the bench measures, at its corner: the band and fine code nearest 32 f_ref (two short runs of the DCO alone, then the DCO inside the whole top at three fine codes, which give the offset at the middle code and the slope between the outer two), the injection phase response g at the default pulse code (pulses from the transistor pulse generator on every edge of a detuned reference, `tb/ilcmbench/inject.py`), the delay from the clk_s edge to the pulse centre at three DCDL fine codes and at every tap, and the BBPD's sampling instant (a test sine swept past it at 1 ps an edge). The DCDL preset puts the pulse one DCO period plus the injection lag (the stable point of g) after the sampling instant. The path and sampling-instant runs take a 5 ps maximum step, because the reference buffer's hold chain comes out 14 ps slow at 25 ps.

The injection switch's well charges from the tank's peaks with a time constant of about 200 ns, and its junctions move the DCO by about 3 ppm per mV, so the free-running run in the whole top is run twice. The first finds the tank's peak and common mode, and the second starts the well at that peak and writes the state from which the in-lock run starts, the well and V_ct included. A well left at its operating point moved the in-lock run 800 ppm off at tt (`doc/design_failures.md`).

The settling run keeps the reference buffer, DCDL, pulse generator, BBPD and bias on transistors, with kit inverters on every control line and the logic under d_cosim, and replaces the DCO and divider with a fitted oscillator (`tb/ilcmbench/behavioural.py`). The oscillator's phase integrates its free-running offset at the fine code on its lines, and while inj_n is low it integrates a kernel whose integral over the measured pulse returns the measured g. It starts 30 ps from lock in TRACK with the FTL in its tracking gear, because ALIGN's fine gear needs over a microsecond of settling run (see `doc/design_failures.md`). It runs 70 reference periods: at tt the sample came within 1 ps of the crossing by edge 16 and one limit cycle of the FTL code ran 48 periods. Its judged window is the latest whole limit cycle of the FTL code, from one change of the code to the next change between the same two codes in the same direction (at least 16 periods). Then the DCDL code is forced up by the number of codes nearest 10 ps, twice the limit cycle's largest swing of the sample, for one gating period, returns to the loop's own code for two, and is forced down by as much for one. The DLL's decisions from the second edge after each step, whose sample follows the first moved pulse, must vote the correcting way. Control lines that no reachable code moves share one kit inverter per level, and the logic's log of its lines shows that no shared line moved. With no LC tank in it the run takes a 25 ps maximum step.

The in-lock run has every block on transistors. It is handed over at the first differential peak after the last post-blank sample of the judged window: the DCO, coil, bias, divider and output buffer start from a state written at the last differential peak of the free-running run's first segment, where the coil carries almost no differential current, with the coil's currents set from that state, every other node from the deck's own operating point, and the logic resumes in TRACK at the settling run's codes and gating phase. The logic wrapper drives those codes from t = 0. Five edges let the tank move from the fitted oscillator's phase to its own (the sample jumps about 2 ps at hand-over and is back within 0.5 ps after six edges). The next three whole gating periods, ending where a blank starts, are the window for the count, sample timing, spur, deterministic jitter and power; a shorter window would see less of the FTL's limit cycle. Then the fine code is forced 12 codes up at the blank start, and both post-blank decisions that follow must read the DCO as fast and outvote the window's own decisions. The DCO's control lines keep their own inverters in this run, because the tank's ripple on a shared line moved the free-running frequency by 12.5 ppm. Every run with an LC tank uses one maximum step of 2 ps, because trapezoidal integration slows a tank by (ωh)²/12, and the bench fails if they differ.

The settling run is judged over a whole limit cycle: the output frequency within 20 ppm of 32 f_ref, every sample within T_dco/8 of a rising tank crossing that lies one DCO period plus the injection lag before the pulse (so a lock on the falling crossing or at the pulse's own crossing fails), and decisions of both signs at the FTL and the DLL with each code within three codes. The in-lock run is too short for a frequency bound (20 ppm over 96 ns is a 1.9 ps drift, below the loop's own jitter), so it is judged from phase: 32 cycles in every reference period, every sample within T_dco/8 of that crossing, and the sample at each gating phase moving less than 3 ps from the window's first gating period to its last. Its frequency is printed but not judged. `loop.locked` is 1 only when both runs are locked, the in-lock run keeps the settling run's gating pattern, and every forced offset is answered by decisions of the correcting sign. `loop.spur_dbc` and `loop.dj_pp_ps` are printed only when both runs are locked, and beside them `loop.settle_ftl_excursion_ps` and `loop.settle_ftl_excursion_codes` give the FTL's excursion over the settling run's whole limit cycle, which the in-lock window is too short to hold. They are labelled as the settling run's and are not judged. `make lock-full` runs the whole loop on transistors from the presets in one run, for comparison; it is no sign-off bench.

### The step bench

The `step` bench checks the loop model's injection recursion against transistors. It finds the band from two short runs of the DCO alone and the fine code nearest 32 f_ref from two free runs of its own deck in one ngspice process, then measures g at the default pulse code as the `model` bench does. Its deck has the reference buffer, pulse generator, DCO with its coil and bias, and the tank's readers (BBPD, divider, CML buffer with the serializer-input replica) on transistors. The DCDL is left out, because at held codes it only adds a fixed delay. The codes are held and the blank line comes on for one edge in four, so the transistors and the model run at the same codes.

A free run at the final fine code gives the free-running frequency and the crossing grid. It enables injection after its second reference rise and writes every node voltage and the coil's two currents at a rising tank crossing 2 ns later. The run-in starts from that state and runs two gating periods with the codes held and the blank line on for one edge in four. Its first edge is placed where the model at the held codes repeats itself, for the gating phase that clk_half shows at the hand-over. The run-in is judged as the loop bench judges its runs: the tank within 20 ppm of 32 f_ref over both gating periods, 32 tank cycles in every reference period, and every pulse within T_dco/8 of one DCO period plus the lag after a rising crossing. Before the reference moves, the run-in writes its state again, and three runs start from it in one ngspice process: the reference 20 ps late, 20 ps early, and unmoved for one gating period. A run taken over from a state must follow its predecessor's tank crossings within 0.5 ps. The pulses after the step must move by 20 ps within 0.5 ps against the same edges of the unmoved run, and otherwise, as when the run-in is not in lock, the bench prints no agreement figure. The tank's timing is read at every reference edge and compared with the same edge of the unmoved run, so the gating pattern's own excursion cancels. The model (`held_codes_response` in `model/loop_model.py`, the same pulse recursion as the model's plant) starts from the transistors' timing at the first edge and sees the same pulses and reference phase. For each sign and each of the two, the settling time is the time constant of an exponential fitted to the error at the eight edges after the step, and the peak error is the largest error from the sample after the first injected pulse. `step.settle_err_pct` and `step.peak_err_pct` are the larger disagreement of the two signs, in % of the transistor figure. The bench prints no figure when a run was not in lock before its step.

### The model bench and the lock flag

The `model` bench takes the DCO's temperature drift as a table at -40, 0, 27, 70 and 125 °C and the path's at -40, 27 and 125 °C, at the corner's process and supply, and the model interpolates between them rather than extrapolating one slope. It reads the DCDL's delays from runs held at one code. The delay line's fine units are now varactors with no floating node, and its deck checks that the first and fifth edge after a code change agree within one step. The bench prints the DCO's drift over the whole table (`model.dco_drift_ppm`), and the FTL's noiseless excursion over whole limit cycles (`model.ftl_excursion_ps`) with the share of the FTL's codes alone (`model.ftl_dj_ps`). `model.track_bw_mhz` is the largest tracking bandwidth over the gating rates and over frequency steps from one fine LSB to 100 ppm (FINE's exit error), and a gating rate whose FTL never responds fails the row. `model.lock_time_us` is timed to the rise of the logic's lock flag, and the model fails the row if the flag rises before it judges the loop locked. It is the latest over cold starts with every register at its reset value but CONTROL and RATE, at the three references, the three gating rates and noise seeds 1 to 4, and `model.lock_misses` counts the starts that hold no lock one DCO period after the sample.

The lock flag rises in TRACK after four 16-cycle count windows in a row within one count with a steady DLL, once the count has been watched for 24 windows since injection began, and holds until a loss of lock. Each loss is a one-cycle event that sets STATUS bit 1, so a second loss after an auto-relock is reported (`doc/notes/logic.md`).

ngspice has no periodic noise analysis and its devices are silent in transient, so every jitter figure of a transient run here is deterministic jitter. Random jitter is an estimate of the `model` bench from .noise and the DCO's impulse sensitivity.

## Changes from the 65 nm original

The design follows the pulse-gated ILCM of Elkholy et al. ("A 6.75-to-8.25GHz 2.25mW 190fs rms Integrated-Jitter PVT-Insensitive Injection-Locked Clock Multiplier Using All-Digital Continuous Frequency-Tracking Loop in 65nm CMOS", ISSCC 2015). That design ran at 0.9 V in 65 nm CMOS. This one differs in four ways.

- The output is 4 GHz from a 125 MHz reference, so N drops from 64 to 32. The serializer needs 4 GHz, and the FTL sees half the phase accumulated per blanked interval.
- The coil is a pi model with Q = 10, which is what SKY130's thick metal gives, so the tank is lossier, the tail current is higher and the lock range is wider.
- SKY130 gates switch in 50 to 80 ps, so the injection pulses widen from about 20 ps to 35 to 75 ps, still near a quarter of the 250 ps DCO period where a shorting pulse pulls hardest.
- A divider and a frequency counter are added, so the coarse band can be found by count at start-up.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | coil, DCO with coil, top, serializer-input replica |
| `rtl/` | the logic, one module a file |
| `model/` | the sampled loop model |
| `tb/` | benches: the command benches (`tb/bench.py`, `tb/ilcmbench/`), the logic bench (`tb/logic/`), block decks (`tb/decks/`), behavioural stand-ins for development (`tb/behavioural/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block notes, the design review table, design failures, figures (`doc/img/`) |
| `tests/` | tests; inputs written for them go in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
