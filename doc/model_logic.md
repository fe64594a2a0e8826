# The model's copy of the loop logic

The loop model closes the plant around `model/logic.py`, a copy of ilcm_core in Python. The copy keeps every register of the RTL's modules and moves them once per clk_half edge from the values they held before it, so a run of the model drives the DCO, the DCDL and the pulse generator with the codes the RTL would set on the same decisions. `tests/test_model_logic.py` checks this. It records the decisions and divider counts of a model run, replays them into ilcm_core under Icarus (`tb/logic/replay_core.sv`) and compares state, codes and flags after every cycle. The runs cover cold starts at the three reference frequencies and gating rates, a port tap size 20 % short, a FINE that steps the coarse band at a fine rail, a supply ramp that carries the TRACK gear across a tap, and the starts in ALIGN and TRACK.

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

At ff the three starts at 128.125 MHz end in ALIGN with cal_fail, at tap 0 and DCDL fine 0, at every gating rate. Replayed through ilcm_core, the run ends in the same state at the same cycle, so this is the RTL's behaviour. The trace of the start at one edge in four shows why:

1. FINE ends at fine code 304, -66 ppm from 32 f_ref, and ALIGN starts at 37.3 µs.
2. The first search window at tap 0, fine 128 is late. The pulse is 161 ps after the sample (0.66 T_dco of 243.9 ps), and the tank holds its falling crossing at it.
3. The search jumps to tap 1, fine 255, where the pulse is 247 ps after the sample. That is 86 ps, 0.35 T_dco, later, whereas the RTL's comment counts on about half a period. The pulse sits 43.4 ps before the next rising crossing, and g's unstable point is at -49.5 ps (stable point -1.4 ps, β = 0.12 at pulse code 7).
4. Near the unstable point g pulls little, and the tank does not move in the first two 4-cycle windows (the sample stays 47 to 49 ps before the crossing). The votes are negative, and each window the gear takes the pulse 8 codes (2.6 ps) earlier. After the second step the pulse is 50.5 ps before the crossing, past the unstable point.
5. The tank stays on its falling crossing, and the sample ends up 114 ps before the rising one. Every vote is then negative. The gear walks down through tap 1, carries to tap 0 at fine 132 and sets the rail at fine 0 at 40.7 µs.

The jump is one tap plus half the fine range, which is 86 ps at ff against 106 ps at tt and 128 ps at ss, and ff's g is the weakest of the three corners (β 0.12 against 0.25 at tt and 0.22 at ss, code 7). At 121.875 and 125 MHz the jump lands nearer the stable point and ff locks in 47.8 and 36.4 µs. Either a jump of about half a DCO period, or a first fine-gear window long enough for the tank to follow the jump (the search window is 16 cycles), would give the tank time to settle on the rising crossing. Both are changes to dll_control and have not been tried.
