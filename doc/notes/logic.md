# Loop logic (ilcm_logic)

The logic closes both loops of the ILCM. It runs on clk_half (the reference divided by 2, 61 to 64 MHz) and reads the two BBPD decisions of every clk_half cycle. It blanks one injection pulse in M through the pulse generator, and sorts the decisions so that the one taken right after a blanked interval steers the DCO fine code (the FTL) while all the others trim the delay line (the DLL). A small sequencer takes it from reset through injection and alignment to tracking, and raises `locked` from the decisions alone.

Every output is a register clocked by clk_half, so the control lines into the analog blocks change once per cycle and never glitch. The reset input rst_n is asynchronous. It clears a two-flop synchroniser at once, and the rest of the logic is reset synchronously from it, so every output is known after the first clock edge with rst_n low.

| File | Module | Does |
|---|---|---|
| rtl/ilcm_logic.sv | ilcm_logic | top, the core with its settings on ports |
| rtl/ilcm_core.sv | ilcm_core | the loops without the register port, coarse and pulse-width registers |
| rtl/reset_sync.sv | reset_sync | rst_n synchroniser |
| rtl/sequencer.sv | sequencer | RESET, INJECT, ALIGN, TRACK, inj_en, locked, cal_fail |
| rtl/gating_pattern.sv | gating_pattern | blank, gating rate register, post-blank marker |
| rtl/decision_split.sv | decision_split | bb_a and bb_b to the FTL and the DLL |
| rtl/dll_control.sv | dll_control | tap search, fine gear, slow gear, tap change at a fine rail |
| rtl/ftl_control.sv | ftl_control | fine code accumulator with its gears |
| rtl/fine_decoder.sv | fine_decoder | fine code to thermometer and binary lines |

## Ports

The ports of ilcm_core are listed below. ilcm_logic has the same ports without div64, start_phase, auto_relock, track_off, fine_bound and lost_lock, and ties those inputs to 0.

| Port | Dir | Width | Use |
|---|---|---|---|
| clk_half | in | 1 | clock, reference / 2 |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | leaves RESET, back to RESET when low |
| bb_a, bb_b | in | 1 | BBPD decisions, bb_a the older |
| div64 | in | 1 | divider output, not used yet |
| start_state | in | 2 | 0 INJECT, 1 ALIGN, 2 TRACK with the FTL held, 3 TRACK in the FTL's tracking gear |
| start_phase | in | 3 | advance of the gating pattern, in clk_half cycles, at the edge that starts injection |
| preset_coarse | in | 5 | coarse code in RESET and on enable |
| preset_fine | in | 9 | DCO fine code in RESET and on enable |
| preset_tap | in | 4 | DCDL tap in RESET and on enable |
| preset_dcdl | in | 8 | DCDL fine code in RESET and on enable |
| tap_size | in | 8 | DCDL fine codes per tap, for the tap change in TRACK |
| pw_code | in | 4 | pulse width, copied to pw |
| gate_rate | in | 2 | 0 one edge in 2, 1 one in 4, 2 one in 8, 3 refused |
| auto_relock, track_off | in | 1 | not used yet |
| fine_bound | in | 8 | not used yet |
| coarse | out | 5 | DCO coarse bank |
| fine_t | out | 15 | DCO fine thermometer lines, fine_t0 first |
| fine_b | out | 5 | DCO fine binary lines |
| tap | out | 4 | DCDL tap |
| dcdl_fine | out | 8 | DCDL fine code |
| pw | out | 4 | pulse generator width code |
| blank | out | 1 | blank the edge after the next one (see below) |
| inj_en | out | 1 | injection on |
| locked | out | 1 | lock flag |
| lost_lock | out | 1 | low until loss of lock is built |
| cal_fail | out | 1 | DCDL rail or failed tap search in ALIGN, held until RESET |
| rate_error | out | 1 | gate_rate holds the undefined code 3 |
| state | out | 3 | 0 RESET, 1 INJECT, 2 ALIGN, 3 TRACK |
| fine_code | out | 9 | DCO fine code, for observation |

The fine code is 32 times the number of fine_t lines high plus fine_b (code 300 is nine thermometer lines and fine_b = 12).

## Sequence

| State | inj_en | What runs | Exit |
|---|---|---|---|
| RESET | 0 | codes held at the preset ports, which sit at mid-scale (coarse 16, fine 256, tap 8, DCDL fine 128) until the register port exists | enable: start_state is entered |
| INJECT | 1 | injection at pw_code and the gating rate, codes at their presets | after 64 cycles, to ALIGN with a tap search |
| ALIGN | 1 | DLL: tap search (from INJECT only), then the fine gear | 4 reversals at step 1, to TRACK; a DCDL rail sets cal_fail and holds |
| TRACK | 1 | FTL, and the DLL in its slow gear | none (loss of lock is not built) |

Dropping enable returns to RESET from any state. A start in ALIGN skips the tap search and starts the fine gear at the preset DCDL codes. A start in TRACK skips ALIGN as well. With start_state 2 the FTL ignores the first HOLD_DECISIONS = 8 post-blank decisions and then starts in its fast gear, because while injection pulls the tank in, the BBPD reads the pull-in as frequency error (about 80 ns of b = 1 in the first transistor loop runs). With start_state 3 the FTL starts in its tracking gear at once, for a loop handed over already in lock. The DLL runs its TRACK gear in both.

## Blanking and the decision latency

A gating period is M/2 clk_half cycles, and blank is high for the first cycle of each period. The pulse generator retimes blank on the falling ref_d edge, so the pulse it drops is that of the reference edge after the clk_half edge that registered blank. With clk_half rising at edges n, n+2, n+4 and blank registered at edge n, edge n+1 is blanked and edge n+2 is the post-blank edge, the first one sampled after two free-running reference periods. The BBPD hands over bb_a = decision of edge n+2 at the clk_half edge of edge n+4. So the post-blank decision is bb_a read two cycles after the cycle that registered blank. This is the parameter DECISION_LATENCY = 2 of ilcm_logic. Post-blank edges always fall on a clk_half rising edge, so bb_b never carries one.

The gating counter runs from reset, in RESET as well. At the clk_half edge that leaves RESET it is advanced by start_phase cycles, modulo M/2. With enable already high when reset is released, start_phase = 0 gives the first injected cycle the position 1 at M = 4 and 8, so blank rises in the second injected cycle at M = 4 and in the fourth at M = 8 (at M = 8, start_phase = 1 and 2 bring it to the third and second cycle, and 3 to the fifth, because the first blank can come no earlier than the second injected cycle).

The gating rate register takes gate_rate only at the end of a period, so a change never gives a short period. Code 3 is refused, the previous rate stays and rate_error is high while code 3 is applied. The rate resets to one in four.

The DLL uses every decision except the post-blank ones. At M = 2 that is bb_b only. A decision counts +1 when b = 1 (injection early, more delay) and -1 when b = 0.

## DLL

In ALIGN the DLL votes over windows of four cycles. The first cycle after a move is dropped, because its bb_a still comes from an edge with the old code. The tap search starts at tap 0 with the fine code at 128 and climbs one tap a window. It stops at the first window whose vote is zero or negative after an earlier positive one, which is the first alignment at which the decisions turn from 1 to 0 as the delay grows. The lock point then lies between the last tap and this one, so the fine code restarts at 128 - tap_size/2 on this tap. The fine gear moves the fine code by the sign of each window's vote, starting with steps of 8 and halving the step at each reversal down to 1. A zero vote holds the code. After 4 reversals (or zero votes) at step 1 the sequencer moves to TRACK. A step that would pass fine code 0 or 255 sets cal_fail, and so does a tap search that reaches tap 15 without a stop.

In TRACK the DLL sums the votes over 16 gating periods and moves the fine code by one step with the sign of the sum. At fine 255 a further step up changes to the next tap and sets the fine code to 256 - tap_size, and at fine 0 a step down goes to the tap below with the fine code at tap_size - 1. The delay then moves by one fine step as usual, provided tap_size is right. tap_size is a port for now and is set from the dcdl bench.

## FTL

The FTL acts in TRACK only, on each post-blank decision. A post-blank b = 1 means the DCO gained phase over the blanked interval, so it is fast and the fine code goes down (a higher code is a higher frequency). It has two gears. The fast gear moves the code by 4 LSB at first and halves the step at each reversal, so the step reaches 1 LSB after two reversals. From then on the tracking gear adds each decision to a signed sum (+1 for b = 1, -1 for b = 0) and moves the code by one LSB only when the sum reaches +TRACK_VOTES or -TRACK_VOTES, after which the sum clears. With TRACK_VOTES = 2 the decisions 1, 0, 1, 0 hold the code, and 1, 1 take it down by one. The thermometer and binary lines are decoded from the next code and registered with it. A new code therefore reaches the DCO at the same clk_half edge as the code itself, before the next blanked interval starts.

The vote is there because the tank takes a few edges to settle to a new code. The code changes at the clk_half edge that also registers the next blank, so the next post-blank edge follows only two reference periods later, with one injected edge in between. That decision still sees mostly the old code, and the one after it mostly the new code. A loop that moves on every decision therefore acts one decision late and swings over three or four codes. With two votes a stale decision after a move is cancelled by the next one instead of moving the code a second time.

`reversals` counts the sign changes of the FTL's decisions in both gears, whether or not the code moved, and the lock flag uses it. The sum is cleared whenever the FTL leaves TRACK or is loaded.

We chose TRACK_VOTES from the per-edge model of the quick checks (β = 0.3, one edge in four), over its three lock runs (ALIGN start at +150 and -150 ppm, INJECT start at +120 ppm, 4000 reference periods each). The spread is taken after `locked` rises, over every window of 4 consecutive post-blank decisions.

| TRACK_VOTES | Windows spanning at most one code | Mean code against ideal (LSB) | `locked` (reference periods after enable) |
|---|---|---|---|
| 1 (a move on every decision) | 0 % | -0.47 to +0.74 | at 310 to 434 |
| 2 | 77 to 79 % | -0.37 to +0.37 | at 662 to 838 |
| 3 | all | | drops again in every run |
| 4 | | | never |

With three or more votes the code can move at most once in any three decisions, so a window of four never spans two steps. The limit cycle becomes slower but not smaller, though. The code still walks over three codes and holds each for 12 or more reference periods, and the phase offset that a code one LSB off leaves behind lasts long enough for the DLL to see runs of 16 equal decisions. So `locked` falls with three votes and never rises with four. With two votes the model still runs a limit cycle over three codes, eight decisions long (253, 253, 252, 252, 253, 253, 254, 254 in the +150 ppm run), and one window in four spans two codes. Lock also comes later than with one vote. The FTL reaches 8 reversals within about 55 clk_half cycles of TRACK in all three runs, and the wait is for the DLL's run-length rule while the slower FTL settles.

## Lock flag

`locked` is high in TRACK once the FTL's decisions have reversed sign 8 times and the DLL's decisions alternate. The DLL's decisions count as alternating when the last TRACK window held decisions of both signs and no run of 16 equal ones, which is the opposite of the loss-of-lock rule in the architecture (section Logic). A DLL that slews after the FTL has moved the frequency gives long runs of one sign, so `locked` waits for it. The flag is a level and drops again if a window shows such a run.

## Parameters

| Module | Parameter | Value | Meaning |
|---|---|---|---|
| ilcm_logic | DECISION_LATENCY | 2 | cycles from blank to its post-blank bb_a, at least 2 |
| sequencer | INJECT_CYCLES | 64 | length of INJECT |
| sequencer | LOCK_REVERSALS | 8 | FTL reversals before locked |
| dll_control | ALIGN_WINDOW | 4 | cycles per ALIGN vote, the first dropped |
| dll_control | ALIGN_FIRST_STEP | 8 | first fine gear step |
| dll_control | ALIGN_REVERSALS | 4 | reversals at step 1 that end ALIGN |
| dll_control | TRACK_PERIODS | 16 | gating periods per DLL step in TRACK |
| dll_control | RUN_LIMIT | 16 | equal DLL decisions in a row that deny lock |
| ftl_control | FAST_STEP | 4 | first FTL step in LSB |
| ftl_control | TRACK_VOTES | 2 | summed post-blank decisions per tracking gear step, 1 to 4 |

## Running it under d_cosim

`make logic` compiles the top with `iverilog -g2012 -o build/logic/ilcm_logic.vvp -s ilcm_logic rtl/*.sv`. No wrapper is needed. Every file carries `timescale 1ns/1ps`. d_cosim's Icarus shim maps the ports in declaration order, inputs into the first vector and outputs into the second, each bus MSB first. So the instance reads:

```
Alogic [d_clk_half d_rst_n d_enable d_bb_a d_bb_b d_start1 d_start0 d_pcoarse4 .. d_pcoarse0
+ d_pfine8 .. d_pfine0 d_ptap3 .. d_ptap0 d_pdcdl7 .. d_pdcdl0 d_tapsize7 .. d_tapsize0
+ d_pwcode3 .. d_pwcode0 d_rate1 d_rate0]
+ [d_coarse4 .. d_coarse0 d_fine_t14 .. d_fine_t0 d_fine_b4 .. d_fine_b0 d_tap3 .. d_tap0
+ d_fine7 .. d_fine0 d_pw3 .. d_pw0 d_blank d_inj_en d_locked d_cal_fail d_rate_error
+ d_state2 .. d_state0 d_code8 .. d_code0] logic
.model logic d_cosim simulation="ivlng" sim_args=["../../logic/ilcm_logic.vvp"] delay=200p
```

That is 47 inputs and 58 outputs. The path is relative to the run folder build/runs/<deck>_<corner>. Note that d_cosim's own delay defaults to 1 ns. We set 200 ps, which stands for clock-to-output plus the output buffers. The inputs come through one adc_bridge (threshold 0.9 V, 1 ps delays) and the outputs that drive the analog blocks through one dac_bridge (0 and 1.8 V, 50 ps edges). The observation outputs (state, fine_code, locked, cal_fail, rate_error) are not bridged. Each dac_bridge output costs about as much as a small B-source at every time step, so the development decks write the digital nodes with `eprvcd` instead.

## Behavioural stand-ins

tb/behavioural holds one subcircuit per analog block with the same name and port order as the transistor cell. They are for development only, use ideal B-sources, lines and XSPICE gates, and never go into a sign-off deck.

| Block | How it is modelled | Timing |
|---|---|---|
| refbuf | tanh squarer, 100 ps ideal line, XSPICE toggle flop for clk_half | ref_b and clk_s about 100 ps after ref_in, 25 ps edges |
| dcdl | code voltage held from the rising ref_b edge, ramp and comparator | 60 ps + 40 ps a tap + 0.4 ps a fine step |
| pulsegen | ramp from the rising ref_d edge, window comparator, XSPICE retiming of blank AND clk_half on the falling ref_d edge | starts 15 ps after ref_d, 35 + 2.67 ps a code wide (56 ps at code 8) |
| dco | 2 x 1 nH coil with 2.51 ohm each (Q = 10 at 4 GHz), fixed tank capacitors, a multiplied sense capacitor for the coded part, tanh pair on a 2 mA tail, conductance switch of 10 mS while inj_n is low, 1 to 5 fF on every control line | 4.0 GHz at coarse 16, fine 256, 0.55 % a coarse step, 45 ppm a fine LSB |
| divider | XSPICE comparator and six toggle flops | div64 |
| bbpd | buffered track and hold on the tank that opens across the rising clk_s edge, comparator latched 20 ps later, two flops on the falling clk_s edge | b = 1 when tank_p > tank_n |
| bias | 0.4167 vdd on both outputs | 0.75 V |
| cmlbuf | tanh pair into 200 ohm loads, 1.6 mA tail | |

With these numbers t_p - t_s is about DCDL delay + 40 ps, so the lock at one DCO period falls near tap 2 to 3 with the fine code mid-range.

## Development loop

tb/decks/dev_loop.sp and tb/decks/dev_loop_inject.sp connect the stand-ins and the logic as the top will. The reference comes from a 50 ohm source with 200 ps edges at 125 MHz. The DCO starts at full swing, and the reference starts late by the amount that gives the wanted initial phase error. The runs use `tran 1n ... 0 2p uic` with trapezoidal integration and `.options interp`, so the 2 ps steps are kept but only 1 ns samples are written. For observation only, the tank is mixed with an ideal 4 GHz carrier (32 f_ref) in I and Q and low-passed twice at 1 ns, and the track-and-hold voltage of the BBPD is saved. Waveforms go to build/runs/<deck>_tt/waves.txt and logic.vcd. `python3 tb/logic/dev_loop_report.py build/runs/dev_loop_tt --free-ppm -6.5` prints the codes, the tank phase lag against the carrier, the mean frequency error over each 128 ns, and the free-running offset implied by the fine code. It also checks bb_a and bb_b against the held tank voltage at every clk_half edge and prints the mean timing of the four edges after each blank-registering edge.

tb/decks/dev_loop_free.sp is the same loop held in RESET, with injection off and the fine code at 256. Its tank phase slope gives the free-running offset at code 256 under the same 2 ps steps. tb/decks/dev_loop_dco.sp measures the stand-in DCO alone at codes 256, 255 and 0.

All figures below come from the behavioural stand-ins at 1.8 V and 2 ps steps, not from the schematic. The runs are at tt only because the stand-ins have no corners.

| Run | Figure | Value |
|---|---|---|
| dev_loop_dco_tt | DCO alone, coarse 16, fine 256 | 3.999973 GHz (-6.8 ppm) |
| dev_loop_dco_tt | fine LSB at 255 to 256, and averaged over 0 to 256 | 46 ppm, 45.2 ppm |
| dev_loop_free_tt | free-running offset in the loop, code 256 | -6.5 ppm |
| dev_loop_tt | CPU time, 4 us simulated | 830 s (0.21 s per ns) |
| dev_loop_inject_tt | CPU time, 5 us simulated | 975 s (0.20 s per ns) |

So code 256 is within 7 ppm of 32 f_ref in the loop, and the preset fine code 259 is 128 ppm fast. The free-running offset of any code is -6.5 + 45 (code - 256) ppm.

**ALIGN start (dev_loop_tt).** Presets: coarse 16, fine 259 (+128 ppm), tap 2, DCDL fine 108, pulse code 8, one edge in four. The reference starts 32 ps late against the DCO (read from the held tank voltage before injection starts). Note that the DCDL preset is 38 steps below the lock point, because the lock point moved when the pulse generator stand-in was mended (see the notes), so this run shows more of the fine gear than a start a few steps off would.

| Time (ns) | State | Tap | DCDL fine | Fine code | Free-running offset (ppm) |
|---|---|---|---|---|---|
| 128 | ALIGN | 2 | 116 | 259 | +128 |
| 512 | ALIGN | 2 | 152 | 259 | +128 |
| 1024 | ALIGN | 2 | 146 | 259 | +128 |
| 1664 | TRACK | 2 | 147 | 255 | -52 |
| 1920 | TRACK | 2 | 147 | 258 | +84 |
| 2688 | TRACK | 2 | 145 | 258 | +84 |
| 3712 | TRACK | 2 | 143 | 258 | +84 |
| 3968 | TRACK | 2 | 143 | 258 | +84 |

ALIGN starts at 49 ns. The initial phase error is gone within 0.5 us, and from then on the mean frequency error of the tank over each 128 ns is within 9 ppm, except around the fine gear's large steps (0.4 to 0.66 us) and the FTL's fast gear (1.55 to 1.94 us), where it reaches 31 ppm. ALIGN ends at 1.60 us with the DCDL fine code dithering between 146 and 148. In TRACK the FTL's fast gear takes the code to 255, back up to 260 and then to 258. Over the last microsecond the fine code runs from 256 to 259 (mean 257.2, +49 ppm free-running), and the DLL walks down one step every 512 ns from 147 to 143 as it follows the frequency change. The recorded run used an earlier lock rule that never raised `locked` in 4 us. Replaying the run's clk_half, bb_a and bb_b through the present RTL in Icarus reproduces every recorded code and raises `locked` at 3.66 us, once a DLL window is free of runs of 16 equal decisions. No cal_fail.

**INJECT start (dev_loop_inject_tt).** Same presets and phase. INJECT runs from 49 ns to 1.07 us with the preset codes. The tap search then climbs from tap 0 and turns at tap 6, and the fine gear settles between 58 and 61. Note that this lock point is tap 6, fine 59 (DCDL about 324 ps), half a DCO period above the ALIGN-start lock at tap 2, fine 146 (about 198 ps). The jump from the presets to tap 0 moved the pulse by about 72 ps, more than a quarter period, so the DCO moved to the other crossing, and the first turn from 1 to 0 above tap 0 is at t_p - t_s = 1.5 T_dco. While the taps climb, the tank follows the pulse at about 600 ppm. TRACK starts at 2.62 us. Over the last microsecond the fine code runs from 257 to 259 (mean 257.9, +79 ppm free-running), and the DLL walks from 60 to 56. The replay through the present RTL matches every code and raises `locked` at 4.18 us. No cal_fail.

**Decision timing.** In both runs every bb_a and bb_b read at a clk_half edge in ALIGN and TRACK (246 and 244 edges) matches the sign of the BBPD's held tank voltage at the edge two and one reference periods earlier. Averaged over the blanks of dev_loop_tt, the timing of the four edges after each blank-registering edge, against the median of the four before it, is -0.34, -0.58, +0.23 and -0.23 ps. Only the second edge stands out on the fast side, as a DCO running +50 to +130 ppm fast should over a blanked interval, which confirms DECISION_LATENCY = 2. The same order shows in dev_loop_inject_tt (+0.30 ps on the second edge).

In these two runs the FTL still moved the fine code by one LSB at every post-blank decision, and its dither was wider than one code. The tank needs a few edges to settle to each new code, so the post-blank decision lagged by about one decision and the code swung over three or four codes. The per-edge model in tb/logic/logic_checks.sv shows the same with β = 0.3 (three codes). Skipping the decision after each move halved the swing in that model but left up to one LSB of mean offset, so it was not adopted. The tracking gear (see FTL) was added instead.

**Tracking gear (dev_loop_tt_track).** The ALIGN-start deck was run again, unchanged, with TRACK_VOTES = 2. ALIGN and the FTL's fast gear are as before, and TRACK starts at 1.60 us. After 2.5 us the fine code spans at most one code in 95 % of the 43 windows of 4 post-blank decisions, against none in dev_loop_tt. Over the last microsecond the code runs from 256 to 258 (mean 257.3, +52 ppm free-running), and the DLL walks from 145 to 143. `locked` rises at 3.66 us, and there is no cal_fail.

## Quick checks

`python3 -m pytest -q tests/test_logic.py` compiles the top with warnings on and runs tb/logic/logic_checks.sv in Icarus. The testbench checks:

- reset: every output known after the first clock edge with rst_n low, codes at the presets, flags low, and no exit from RESET without enable,
- the decoder at all 512 codes,
- blank spacing at every gating rate, and that rate 3 is refused with rate_error high and the old rate kept,
- the post-blank latency, with bb_a driven high only on the edge two cycles after blank (the code must fall) and at one and three cycles (it must not),
- lock on a per-edge loop model (β = 0.3, 40 ps taps, 0.4 ps fine steps, 45 ppm LSB) from ALIGN at +150 and -150 ppm, and from INJECT with a tap search at +120 ppm, within 4000 reference periods,
- the fine code after lock in the same three runs, which must span at most one code in at least 70 % of the windows of 4 post-blank decisions and have its mean within half an LSB of the ideal code,
- cal_fail from INJECT with a delay line that does not move,
- a tap change in TRACK when the lock point lies past fine code 255.

All pass. The model is plain per-edge arithmetic, not the project's loop model.

## Not built

The BAND search, the FINE beat search, the frequency counter on div64, the serial register port and loss-of-lock handling are not part of this logic. The presets, tap_size, pw_code and gate_rate are ports that the register port will drive later.

## Notes

Each entry is a failure met while building this, its cause and its fix.

- **Presets never loaded.** The sequencer asserts load in its last RESET cycle, but the RESET hold to mid-scale had priority in the DLL, FTL and coarse registers. Load now wins over the hold.
- **Unknown outputs in the reset check.** The testbench gave rst_n its 0 in the declaration, which makes no falling edge, so the synchroniser stayed unknown until the second clock edge. The testbench now drives rst_n at time 0, as d_cosim does when it sets every input at the start.
- **Icarus warning in the decoder.** Icarus does not support constant part-selects inside always_comb fully. The decoder uses a generate loop of assigns.
- **Second injection pulse from the pulse generator stand-in.** Its ramp resets through the width window on the falling ref_d edge, which fired a 31 ps pulse 4.1 ns after each real one, and that pulse was not blanked with it. It held the DCO at a phase set by the falling edge, so the first INJECT-start run searched all sixteen taps without a turn and raised cal_fail, and the post-blank excursion showed on the blanked edge. The pulse window is now gated by ref_d being high. dev_loop_tt and dev_loop_inject_tt were run again after the fix.
- **`locked` never rose.** With the first rule (a DLL window that reverses or has a zero vote) the slow DLL, which follows the frequency change for 2 us or more after the FTL's fast gear, moved the same way in every window and `locked` stayed low for the whole 4 us run. The rule now looks at the decisions themselves (both signs, no run of 16), which matches the loss-of-lock rule of the architecture.
- **d_cosim outputs are costly.** A 60 ns test took 10 s without the logic, 15 s with d_cosim alone and 20 s with a dac_bridge on all 58 outputs. Only the 43 lines that drive the stand-ins are bridged now, and the rest are written with `eprvcd`.

## Open points

- With a switch that shorts the tank, either zero crossing can be the one held at the pulse, and the BBPD polarity then puts the stable DLL points at t_p - t_s = T_dco/2 + k T_dco for one crossing and k T_dco for the other. The DLL therefore locks at one DCO period only when the DCO holds the right crossing, and dev_loop_inject_tt locked at 1.5 T_dco. The tap search finds the first stable point above the tap-0 delay either way.
- The run-length rule for `locked` does not see a DCO that slips at a beat shorter than about 32 reference edges, because its decisions then form runs under 16. Loss of lock, which is not built, has the same blind spot.
- At one edge in two the FTL's decision arrives one decision later than at the default rate. In the three lock runs of the per-edge model repeated at this rate with TRACK_VOTES = 2, 75 % of the windows of 4 decisions still span at most one code, but the mean code sits up to 0.93 LSB from the ideal code (up to 1.56 LSB with a move on every decision).
- The FTL centre after 2 to 3 us of TRACK is +49 to +79 ppm free-running, with the DLL still walking. Longer runs are needed to show where the two loops settle.
