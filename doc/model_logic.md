# The model's copy of the loop logic

The loop model closes the plant around `model/logic.py`, a copy of ilcm_core in Python. The copy keeps every register of the RTL's modules and moves them once per clk_half edge from the values they held before it, so a run of the model drives the DCO, the DCDL and the pulse generator with the codes the RTL would set on the same decisions. `tests/test_model_logic.py` checks this. It records the decisions and divider counts of a model run, replays them into ilcm_core under Icarus (`tb/logic/replay_core.sv`) and compares state, codes and flags after every cycle. The runs cover cold starts at the three reference frequencies and gating rates, a port tap size 20 % short, a FINE that steps the coarse band at a fine rail, a supply ramp that carries the TRACK gear across a tap, the starts in ALIGN and TRACK, the cold starts at ff and 128.125 MHz on the saved ff parameter set (`tests/cases/model_params_ff.json`), whose first search window is late, and two ss cold starts on the saved ss set (`tests/cases/model_params_ss.json`), one for each crossing.

## What the copy got wrong

Until this change the copy followed the RTL only in BAND and in the DLL's TRACK gear. The figures below come from `tb/bench.py model --params` on the parameter sets of the clean-clone CI run of commit bd8d780 (schematic), with the copy of commit 5094efa.

| Part | The old copy | The RTL, and now the copy |
|---|---|---|
| ALIGN tap search | voted over 4-cycle windows and stepped up a tap each window until an early one was followed by a late one | 16-cycle windows that count only their last 3 cycles; a late first window jumps to tap 1, DCDL fine 255 |
| ALIGN fine gear | set cal_fail when a step would pass a rail | stops at the rail, carries to the neighbouring tap by the tap size outside the measurement, waits at the rail while measuring |
| tap size | the port's value throughout | aligned again one tap away, both lock points averaged over 16 windows, the rounded difference used in TRACK, and the point nearer mid-scale kept |
| FINE | the architecture's beat search: changes over 512 edges, 45 ppm a step, 12 tries, cal_fail at a rail | fine_search: raw and majority-filtered transitions over 2 × bound edges, raw counts only when 33 transitions closed the window, a step of 260 (n - 1) / span capped by 260 n / edges, sign from the first count, one coarse band on at a fine rail, cal_fail at a coarse rail or after 24 steps |
| frequency counter | read the DCO's cycle count at the end of each BAND window | div64 through the Gray-code synchroniser, two cycles late, in free-running 256-cycle windows; the coarse code follows band_search a cycle later |
| FTL at one edge in two | took every post-blank decision | takes every other one |
| start in TRACK | FTL in its fast gear at once | start_state 2: the FTL ignores its first 8 post-blank decisions |
| lock flag | no loss-of-lock monitor | lock_monitor's loss pulse also clears `locked` |

The old FINE and tap search decided the old lock-time row. At tt the 125 MHz starts ended in FINE with cal_fail at fine code 188, from the chatter of the decisions near a crossing, and the 121.875 and 128.125 MHz starts climbed to tap 15 and failed there. At ff all nine starts failed at tap 15.

## Model rows before and after

Model, schematic parameters of bd8d780, `tb/bench.py model --params` at each corner. Before is commit 5094efa, after is this change.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| model.lock_time_us | at most 50 | inf | 45.8 | inf | 48.8 | inf | inf |
| model.offset_ppm | at most 100 | 139 | 108.2 | 158.5 | 112.9 | 7049 | 6912 |
| model.drift_lock_held | 1 | 1 | 1 | 1 | 1 | 0 | 0 |
| model.track_bw_mhz | at most 1.0 | 1.204 | 0.987 | 1.609 | 0.987 | inf | 0.973 |
| CPU s | | 111 | 125 | 96 | 128 | 89 | 121 |

A start spends about 21 µs in BAND, 11 to 21 µs in FINE (about 3 µs a step after the first count), 1 µs in INJECT and 4 to 7 µs in ALIGN. The slowest start at ss (125 MHz, one edge in two) holds lock from 48.8 µs, after five FINE steps.

The FTL's half rate at one edge in two brings the tracking bandwidth there from 1.20 to 0.89 MHz at tt, so the default rate now sets the row. It also changes the supply ramps at that rate, and the worst offset moves to one edge in eight at tt (108.2 ppm, supply falling) and to one edge in two at ss (112.9 ppm, supply falling). The offsets at one edge in eight moved by up to 25 ppm with no change to that gear, only from how TRACK starts (the FTL's hold and the first gating period), so the row varies that much from run to run and sits at the limit at both corners. The lock flag now drops about 1600 times in the 10 ms temperature ramp at one edge in two at tt (none before). Over the first 600 µs of that ramp every drop came from the DLL's settled check, with no loss pulse. The rows do not use the flag.

## The ALIGN search

A shorting pulse holds either zero crossing of the tank, so the DLL has lock points with the pulse 0.5, 1, 1.5 and so on DCO periods (k) after the sample. Only k = 1 is the design's lock point, because at k = 2 the supply ramp runs the DCDL out of range, and the BBPD cannot tell these points apart.

The search climbs from code 0 by 64 fine codes (SEARCH_STEP) per 16-cycle window, of which the last three cycles vote. The climb is slow enough for the injected tank to follow the pulse, and the tank keeps the crossing it holds. So the sample meets a rising crossing, where the decisions turn from early to late (a rise), once per DCO period of delay, and a falling crossing, where they turn from late to early (a fall), halfway between. The search stops at the first rise after a fall, which it reaches half a period after the fall, or a whole period after a rise when it meets a rise first. That spacing gives the half period H in codes.

The rise at the stop lies k - x periods above code 0, where x is the pulse's delay at code 0 in DCO periods. The rule by which the search takes k = 1, the lowest turn seen at least a quarter period above code 0, and the x of the corner parameter sets are given in Loop logic, section DLL. The pulse then jumps back by none, one or two half periods, to the codes at which the climb saw the fall or the first rise. Half a period down, the pulse meets the other crossing at the same phase, so the tank stays where it is. The first search window and the first gear window after a jump last 32 cycles, because the tank is still pulling in from the presets or from the jump.

For example, at tt, 121.875 MHz and one edge in four (model, parameter set of the clean-clone CI run of commit ed7f87e), the pulse at code 0 lies 0.61 periods after the sample and reads late. The decisions turn from late to early in the window at 256 codes (tap 1, fine 110) and back to late in the window at 576 codes, 1.49 periods after the sample. H is 320 codes (330 in the model), and 544 codes (the middle of the last step) is 1.7 H, so the pulse jumps one half period down, to tap 1, fine 110, 1.005 periods after the sample. The gear settles at fine 94.

The fine gear then halves its step from 8 codes at each reversal, in 4-cycle windows. The lock point is averaged over 8 windows and aligned again on a neighbouring tap, started from the port's tap size. The rounded difference of the two averages is the tap size by which TRACK re-centres the fine code at a rail. A lock point whose fine code lies between 255 less the tap size and the tap size (108 to 147 at tt) is out of both neighbours' reach, so there the measurement is made half a period up, and a whole period up if that point is out of reach too. The pulse then returns to the lock point's codes. Reach is judged at the port's tap size, so if the port's size still finds no reach a whole period up, ALIGN tries the nearer neighbour from its rail and the gear walks in from there. Otherwise ALIGN keeps whichever of the two measured points lies nearer mid-scale.

## Lock judgement

`judged_lock` in `model/closed_loop.py` used to require only that the loop is in TRACK without a slip and that the sample lies within T_dco/8 of a rising crossing. The sample time is wrapped to one period, so a loop locked at k = 1.5 or 2 passed. A point now also needs the path delay (pulse centre less sampling instant, recorded in `Record.path`) within T_dco/4 of T_dco. The model bench prints the delay of each start in periods.

With the search of commit 43cd3c7 the correction changes only the ss row, from 48.8 µs to none. Six of the nine ss starts there end at 1.5 or 2 periods.

## Results

Model, saved schematic parameter sets, `build/venv/bin/python3 tb/bench.py model --params <set>` at each corner. The first column of each corner is commit 43cd3c7 with the old judgement, the second the same logic with the new judgement, the third this change. The drift and bandwidth rows start in TRACK and do not pass through the search.

| Row | Limit | tt | | | ss | | | ff | | |
|---|---|---|---|---|---|---|---|---|---|---|
| model.lock_time_us | at most 50 | 46.1 | 46.1 | 48.2 | 48.8 | inf | 47.4 | 48.6 | 48.6 | 52.7 |
| model.offset_ppm | at most 100 | 108.2 | 108.2 | 108.2 | 112.9 | 112.9 | 112.9 | 6912 | 6912 | 6912 |
| model.drift_lock_held | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| model.track_bw_mhz | at most 1.0 | 0.987 | 0.987 | 0.987 | 0.987 | 0.987 | 0.987 | 0.973 | 0.973 | 0.973 |

Every one of the 27 starts now ends with the pulse 0.96 to 1.02 periods after the sample. The ff row misses its limit at 121.875 MHz (51.5 to 52.7 µs over the three gating rates). There BAND and FINE take 41 µs, and after a late first window the climb to 1.5 periods adds about 3.7 µs before the gear and the tap size measurement. The old search locked this start in 48.6 µs because its jump happened to land below 1.5 periods.

With noise seeds 2 to 4 (81 starts, same command with the seed changed in `closed_loop.lock_time`), every start ends within 0.03 periods of k = 1. The slowest are 50.3 µs at tt (seed 4), 46.4 µs at ss and 52.0 µs at ff (seed 3), all at 121.875 MHz. The old search ended 16 of these 81 starts off k = 1: ten at ss at 1.5, 2 or 4 periods, two at ff at 2.5 periods, and the ff start at 128.125 MHz, one edge in two, seed 3 at 0.85 periods without a held lock.

The logic bench (`build/venv/bin/python3 tb/logic/run_logic_bench.py`, model plant, nominal parameters) passes every check, with no unknowns after reset. Its cold starts lock in 51.3, 45.5 and 44.4 µs (45.1 and 43.1 µs before at 125 and 128.125 MHz), and the start at the top band's fine end, with the port's default tap size of 100 codes, in 47.8 µs.

## Lock time at the flag's rise

The copy now follows the qualified lock flag of lock_monitor register for register: the 16-cycle count windows from the start of injection, the count watch over two neighbouring sums, the steady-DLL term, the flag that holds until a loss, and the one-cycle loss pulse. It also follows the pulse width and rate held in ALIGN until the DLL has aligned, the core's own refusal of gating code 3, and the restart from BAND after a DCDL rail in ALIGN with auto-relock. `tests/test_model_logic.py` replays two more runs against the RTL, one with a pulse width and a rate written during ALIGN's search, code 3 written in TRACK and a pulse width written in TRACK, and one that is pushed 1.2 % out of lock in TRACK and relocks from BAND. The replay compares pw and rate_error too, and the stimulus carries the settings of every cycle.

`closed_loop.lock_time` now returns the time of the flag's first rise (`closed_loop.flag_lock`). It returns None, so the row fails, when the flag never rises or rises before the start of the stretch that `judged_lock` accepts, which would be a flag raised on a loop the model does not judge locked. The tests check both with synthetic records, and on the model's cold starts at 121.875 MHz that the flag rises after the model's own judgement.

Model bench at tt, schematic parameters, development runs through `signoff sim` on the same block measurements (identical params.json), before and after this change:

| Row | Limit | Before | After |
|---|---|---|---|
| model.lock_time_us | at most 50 | 46.88 | 48.45 |
| model.offset_ppm | at most 100 | 92.31 | 92.31 |
| model.drift_lock_held | 1 | 1 | 1 |
| model.track_bw_mhz | at most 1.0 | 0.9851 | 0.9851 |
| flag drops, 10 ms temperature ramp at one edge in two | | 1433 | 0 |
| flag drops, supply ramps at one edge in two | | 23 and 28 | 0 |
| CPU s of the bench | | 231 | 222 |

Before, the row was the start of the model's judged stretch. After, it is the flag's rise, 1.4 to 2.1 us later at every start (48.2 to 48.5 us at 121.875 MHz). With the model's nominal parameters and the saved ss and ff sets (`tests/cases/model_params_ss.json`, `tests/cases/model_params_ff.json`) the flag rises 1.5 to 2.6 us after the model's judgement, and the worst starts take 49.5, 49.2 and 55.1 us. At ff, 121.875 MHz BAND and FINE already take about 41 us. No start raised the flag before the model judged it locked.

## The FTL's fractional tracking gear

The FTL now steers an accumulator that carries six bits below the fine LSB. Its step starts at 4 LSB in the fast gear and halves at each reversal of the decisions it acts on, down to the tracking step of 2/64 LSB at one edge in two. The tracking step doubles with each slower gating rate, so the accumulator can move about 2 LSB per microsecond at every rate. A realignment, or a start in TRACK at start_state 3, begins at the tracking step. A first-order delta-sigma clocked at the end of each gating period puts the accumulator on the code lines: the lines carry the accumulator plus the delta-sigma's residue, rounded down, so in lock they move between the two codes around the accumulator at most once a gating period for the delta-sigma and once more when a decision carries the accumulator across a whole code. A clock at the clk_half rate would let the blanked intervals see every second output, which aliases a fraction of one half to 0 or 1 (design review finding 46).

Every post-blank decision is now used, at one edge in two too. After a move of a whole LSB or more (the fast gear), the FTL discards the decisions of the next two clk_half cycles, whose blanked intervals began before the new code reached the tank: two decisions at one edge in two, one at one edge in four and none at one edge in eight. Moves of the tracking gear are a fraction of an LSB, and their decisions in flight are used. The lock monitor counts reversals over every decision the FTL hears, discarded or not.

For example, at tt and 125 MHz the DCO is on target at about code 189.2. In a noiseless model run at one edge in four the accumulator wanders between 188.8 and 189.2 with the DLL's one-code dither, and the code lines sit on 189 with single gating periods at 188 or 190.

`model.ftl_excursion_ps` is the largest peak-to-peak of the sample's timing over whole limit cycles of the fine code, in a noiseless model run at each reference frequency and gating rate (512 gating periods after 30 µs of settling, cut to start and end on the same change of the code). `model.ftl_dj_ps` replays the same fine codes into the plant with the DCDL held, which leaves the FTL's own share of deterministic jitter. The logic bench's hold cases (`ftl_hold_rate0` to `ftl_hold_rate2`, noiseless nominal parameters) print the same swing from the RTL.

Model bench, schematic block runs, `signoff sim` at each corner on the parameter sets of the clean-clone CI run of commit ed7f87e (the bench's own block runs gave identical sets). Before is that CI run for the rows, and the same parameter sets run through the FTL of commit a8fd959 for the excursions.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| model.track_bw_mhz | at most 1.0 | 1.82 | 0.277 | 2.05 | 0.350 | 1.82 | 0.471 |
| model.offset_ppm | at most 100 | 97.9 | 124.6 | 91.2 | 89.5 | 6805 | 5948 |
| model.drift_lock_held | 1 | 1 | 1 | 1 | 1 | 0 | 0 |
| model.lock_time_us | at most 50 | 48.98 | 48.98 | 49.24 | 49.24 | inf | 54.62 |
| model.ftl_excursion_ps | | 4.43 | 2.38 | 4.48 | 2.52 | 10.23 | 2.80 |
| model.ftl_dj_ps | | 4.55 | 2.40 | 4.63 | 2.12 | 10.04 | 2.88 |
| CPU s of the bench | | 409 | 380 | | 430 | | 438 |

The offset row at tt comes from the supply ramp at one edge in eight, where the DLL's TRACK gear lags the path's drift and the FTL reads that lag as frequency error. Over noise seeds 1 to 6 the two ramps there read 78 to 125 ppm with this FTL and 82 to 113 ppm with the old one, and with tracking steps of 3 and 4 the spread is the same. The what-if with the DLL's larger step from the second window of one sign reads 70.8 and 66.2 ppm. The ff rows other than track_bw and the excursions are set by the DCO's temperature drift, which runs the fine code to its rail, and by BAND and FINE, which take about 41 µs at 121.875 MHz.

The tracking step was chosen from the bandwidth row. Steps of 3 and 4 read 0.52 and 0.75 MHz at tt and 0.75 and 1.01 MHz at ff, and the DCO may move to a fine LSB of up to 57 ppm, which raises the bandwidth in proportion.

## Lock time with the two-turn search

The search above, the tap size measured half a period up where no neighbour reaches the lock point, and FINE's larger step (see `doc/design_failures.md`) bring the lock time within its limit at every corner in the model. The figures below come from cold starts of the model at 121.875, 125 and 128.125 MHz and one edge in two, four and eight, with noise seeds 1 to 4, on the parameter sets of the clean-clone CI run of commit ed7f87e (schematic), the saved sets in `tests/cases` and `Parameters.nominal()`. The model bench uses seed 1.

| Parameter set | Starts locked | Slowest, seed 1 (us) | Slowest, seeds 1 to 4 (us) | FINE (us) | ALIGN (us) | Pulse after the sample (periods) | Tap size (codes) |
|---|---|---|---|---|---|---|---|
| tt, ed7f87e | 36 of 36 | 43.5 | 43.7 | 8.6 to 11.7 | 5.7 to 8.2 | 0.99 to 1.00 | 144 to 147 |
| ss, ed7f87e | 36 of 36 | 46.4 | 46.9 | 10.2 to 10.4 | 7.4 to 12.1 | 0.99 to 1.00 | 163 to 164 |
| ff, ed7f87e | 34 of 36 | 41.8 | 44.6 | 5.8 to 10.0 | 5.9 to 11.3 | 0.97 to 1.01 | 138 to 141 |
| ss, saved | 36 of 36 | 46.1 | 47.4 | 10.2 to 10.4 | 7.2 to 12.7 | 0.98 to 1.00 | 166 to 168 |
| ff, saved | 35 of 36 | 41.5 | 44.9 | 5.8 to 10.0 | 6.0 to 10.8 | 0.96 to 1.00 | 139 to 142 |
| nominal | 36 of 36 | 44.1 | 44.1 | 7.6 to 10.6 | 6.0 to 8.8 | 0.98 to 0.99 | 146 to 148 |

BAND takes 20.7 to 21.8 us, INJECT 1.0 to 1.1 us, and TRACK 1.4 to 2.5 us up to the flag's rise. ALIGN takes longer at ss, where the lock point's fine code usually lies out of both neighbours' reach and the tap size is measured half or a whole period up. It exceeds the architecture's 5 us at every corner: the climb to the stop takes about 3 us and the gear and the tap size measurement the rest.

The three starts that never lock are all at ff, 128.125 MHz and one edge in two, with seeds 3 and 4. ALIGN ends there at k = 1 with the sample within 1 ps of the crossing, but in TRACK the FTL raises the fine code from about -66 ppm to over +1000 ppm and the tank slips from then on. The bench's own seed locks this start in 39.6 us.

## The DLL's larger TRACK step

At one edge in eight a TRACK window of the DLL lasts 1.02 µs, so one fine step a window (0.38 ps/µs at tt) falls behind the path's supply drift (0.46 ps/µs at tt). With the larger step only from the fifth window of one sign, the lag built up for four windows before each catch-up, and the FTL read it as frequency error. The TRACK gear now takes its step of 4 codes from the second window of one sign, when the window's sum reaches a net 32 votes. A window at one edge in eight holds 112 votes, so a lag of a step or more reaches that count, and BBPD noise at the lock point seldom does. At one edge in four the count is two thirds of the window's 48 votes, and at one edge in two, where single steps already follow the drift, it is out of reach.

The larger step gives up to 1.2 ps/µs at ff and 1.7 ps/µs at ss at one edge in eight. At rest, over 100 µs at tt and one edge in eight (model, noise seeds 1 to 3), 2 to 6 of about 190 DLL moves are 4 codes and the rest single codes, and no two moves come closer than a window. The logic bench checks both from the RTL (`dll_rest` and `dll_slew`, nominal parameters): 91 of 96 moves by one code at rest, and 1.39 ps/µs over 8 µs when the supply rises 0.18 V in 25 µs.

Model rows, on the parameter sets of the clean-clone CI run of commit ed7f87e (schematic), noise seed 1. Before is commit 6ffbc1b (the new FTL and ALIGN, DLL as before), replayed with `tb/bench.py model --params`. After is this change through `signoff sim` at each corner, whose block runs gave the same parameter sets.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| model.offset_ppm | at most 100 | 124.6 | 87.2 | 89.5 | 81.0 | 6021 | 5899 |
| model.lock_time_us | at most 50 | 43.46 | 43.46 | 46.35 | 46.35 | 41.49 | 41.49 |
| model.drift_lock_held | 1 | 1 | 1 | 1 | 1 | 0 | 0 |
| model.track_bw_mhz | at most 1.0 | 0.277 | 0.197 | 0.350 | 0.235 | 0.346 | 0.478 |
| model.ftl_excursion_ps | | 2.38 | 2.38 | 2.52 | 2.52 | 2.80 | 2.80 |

The offset over noise seeds 1 to 6 (`closed_loop.drift`, one edge in eight, where the row is set) reads as follows. The supply ramps are both directions, 1.71 to 1.89 V in 100 µs, and the temperature ramp is -40 to 125 °C in 10 ms.

| Corner | Supply ramps, before | Supply ramps, after | Temperature ramp, before | Temperature ramp, after |
|---|---|---|---|---|
| tt | 87.3 to 124.6 | 54.8 to 87.2 | 48.7 to 69.4 (seeds 1 to 4) | 59.3 to 79.0 |
| ss | 52.8 to 96.1 | 45.3 to 66.0 | 69.6 (seed 1) | 60.8 to 81.0 |

At one edge in two and four the ramps read 27 to 64 ppm over seeds 1 to 3 at tt and ss. The temperature ramp at one edge in eight reads about 10 ppm more than before, from the few larger steps that noise still takes at rest, and at ss it now sets the row's worst seed. A count of half the window's cycles, the same at one edge in eight, was tried first. At one edge in four it asked for only a third of the votes, and in the noiseless per-edge checks of `tb/logic/logic_checks.sv` the DLL then stopped 4 codes off during the FTL's pull-in, where its votes cancel over a three-code limit cycle of the FTL. A count of a whole window's cycles passed those checks but gave 78 to 98 ppm at tt.

The tracking bandwidth at one edge in four and eight fell from 0.08 to 0.28 MHz to 0.065 to 0.10 MHz at tt and from 0.11 to 0.35 MHz to 0.056 to 0.10 MHz at ss. We read this as the larger step answering part of the tank's phase shift after a step of the DCO's frequency, which leaves less of it for the FTL. At one edge in two, where the larger step is now out of reach, the bandwidth rose, most at ff (0.10 to 0.19 MHz before, 0.20 to 0.48 MHz after), and it sets the row at every corner. At ff the runs at one edge in eight gave the same figures before and after, so neither gear took a larger step there. The ff offset and drift rows are still set by the DCO's temperature drift, which runs the fine code to its rail.

With every start of `closed_loop.lock_time` at the three reference frequencies and gating rates and noise seeds 1 to 4 (108 starts on the same parameter sets), every start locks with the pulse 0.99 to 1.01 periods after the sample. The slowest take 43.5 µs at tt, 46.6 µs at ss and 44.6 µs at ff, all at 121.875 MHz. The ff starts at 128.125 MHz and one edge in two with seeds 3 and 4, which slipped in TRACK with the earlier FTL, now lock in 42.3 and 40.0 µs and hold without a slip for 300 µs, with the DCO within -24 to +17 ppm after 100 µs. They locked the same way before this change, so the new FTL cured them.
