# The model's copy of the loop logic

The loop model closes the plant around `model/logic.py`, a copy of ilcm_core in Python. The copy keeps every register of the RTL's modules and moves them once per clk_half edge from the values they held before it, so a run of the model drives the DCO, the DCDL and the pulse generator with the codes the RTL would set on the same decisions. `tests/test_model_logic.py` checks this. It records the decisions and divider counts of a model run, replays them into ilcm_core under Icarus (`tb/logic/replay_core.sv`) and compares state, codes and flags after every cycle. The runs cover cold starts at the three reference frequencies and gating rates, a port tap size 20 % short, a FINE that steps the coarse band at a fine rail, a supply ramp that carries the TRACK gear across a tap, the starts in ALIGN and TRACK, and the cold starts at ff and 128.125 MHz on the saved ff parameter set (`tests/cases/model_params_ff.json`), whose first search window is late.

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

## Lock at ff, 128.125 MHz

At ff the three starts at 128.125 MHz used to end in ALIGN with cal_fail, at tap 0 and DCDL fine 0, at every gating rate. Replayed through ilcm_core, the run ended in the same state at the same cycle, so this was the RTL's behaviour. The trace of the start at one edge in four shows why:

1. FINE ends at fine code 304, -66 ppm from 32 f_ref, and ALIGN starts at 37.3 µs.
2. The first search window at tap 0, fine 128 is late. The pulse is 161 ps after the sample (0.66 T_dco of 243.9 ps), and the tank holds its falling crossing at it.
3. The search jumped to tap 1, fine 255, where the pulse is 247 ps after the sample. That is 86 ps, 0.35 T_dco, later, although the jump was meant to be about half a period. The pulse sat 43.4 ps before the next rising crossing, and g's unstable point is at -49.5 ps (stable point -1.4 ps, β = 0.12 at pulse code 7).
4. Near the unstable point g pulls little, and the tank did not move in the first two 4-cycle windows (the sample stayed 47 to 49 ps before the crossing). The votes were negative, and each window the gear took the pulse 8 codes (2.6 ps) earlier. After the second step the pulse was 50.5 ps before the crossing, past the unstable point.
5. The tank stayed on its falling crossing, and the sample ended up 114 ps before the rising one. Every vote was then negative. The gear walked down through tap 1, carried to tap 0 at fine 132 and set the rail at fine 0 at 40.7 µs.

The jump was one tap plus half the fine range, which is 86 ps at ff against 106 ps at tt and 128 ps at ss, and ff's g is the weakest of the three corners (β 0.12 against 0.25 at tt and 0.22 at ss, code 7).

### The repair

The search now jumps SEARCH_JUMP = 300 fine codes from tap 0, fine 128. dll_control turns the jump into taps with the port's tap size, so it ends at tap 2, fine 428 - 2 × tap_size (fine 148 at ff, 134 at tt and 94 at ss). We count the jump in fine codes because a fine step spreads less over the corners (0.32 to 0.44 ps) than a tap does (45 to 73 ps). The jump cannot be much longer than this. After the jump the gear walks to the nearer lock point, and when the pulse lies past 1.5 T_dco it walks up to k = 2. At ss the pulse at tap 0 sits at 0.98 to 1.03 T_dco, so a jump of more than about half a period there ends at k = 2, and 300 codes are already 130 ps there. A jump of 352 codes (113 ps at ff, 153 ps at ss) ended at k = 2 at ss, 121.875 MHz, at every gating rate, and that start took 51.7 µs.

The table gives where the pulse lands after the jump against g's pull-in range about the rising crossing, at pulse code 7, on the saved parameter sets. The landing is the pulse less the next rising crossing, with the tank still where it held the falling crossing in the first window.

| Corner | Tap size (codes) | Old jump (ps) | New jump (ps) | Old landing (ps) | New landing (ps) | Pull-in range (ps) |
|---|---|---|---|---|---|---|
| ff | 140 | 86 | 97 | -44 to -37 | -33 to -27 | -52 to +76 at 121.875 MHz, -50 to +73 at 128.125 MHz |
| tt | 147 | 106 | 117 | -25 to -18 | -14 to -8 | -55 to +73 at 121.875 MHz, -53 to +69 at 128.125 MHz |
| ss | 167 | 128 | 130 | -2 to +4 | 0 to +7 | -57 to +72 at 121.875 MHz, -54 to +68 at 128.125 MHz |

At ff the pulse still lands only 19 to 23 ps inside the unstable point, so the first gear window after the jump lasts JUMP_WINDOW = 32 cycles and counts only its last 3, as a search window does. The tank then settles on the rising crossing before the gear takes its first 8-code step. In model runs on the saved ff set (with a 32-cycle first search window, which we did not keep), the 128.125 MHz start at one edge in two failed at 300 codes without this window and at 288 codes with it, so the margin at ff is only about 12 codes.

A 32-cycle first search window also locked the ff start at 128.125 MHz, one edge in two, with noise seed 3, which fails with and without this change. We did not keep it, because with it the logic bench's cold start at 121.875 MHz, one edge in two, held the lock flag for only 82 % of its hold window (at least 90 % is required).

### Results

Model, saved schematic parameter sets of the CI run quoted above, `tb/bench.py model --params <set>` at each corner. Before is commit d7692b5, after is this change. The drift and bandwidth rows start in TRACK and do not pass through the search.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| model.lock_time_us | at most 50 | 45.8 | 46.1 | 48.8 | 48.8 | inf | 48.6 |
| model.offset_ppm | at most 100 | 108.2 | 108.2 | 112.9 | 112.9 | 6912 | 6912 |
| model.drift_lock_held | 1 | 1 | 1 | 1 | 1 | 0 | 0 |
| model.track_bw_mhz | at most 1.0 | 0.987 | 0.987 | 0.987 | 0.987 | 0.973 | 0.973 |

At ff every start now locks, the slowest at 121.875 MHz and one edge in two (48.6 µs). The 128.125 MHz starts lock in 43.5 to 44.6 µs, with the pulse one period after the sample.

The ff row is still marginal for reasons outside the search. With noise seeds 2 to 4 some ff starts at 121.875 MHz take 50.7 to 52.5 µs or end at k = 2.5, and the start at 128.125 MHz, one edge in two, with seed 3 does not lock, with the old search as well as the new one. The ff drift row fails at one edge in two (slips in both supply ramps) and in every temperature ramp, as before. At ss six of the nine starts end with the pulse 1.5 or 2 periods after the sample, as they did with the old search. The lock-time row does not check k, and the logic bench does.
