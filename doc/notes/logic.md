# Loop logic (ilcm_logic)

The logic closes both loops of the ILCM and brings them up from enable. It runs on clk_half (the reference divided by 2, 61 to 64 MHz) and reads the two BBPD decisions of every clk_half cycle. With injection off it finds the coarse band by counting the divider and the fine code from the beat of the free-running tank. With injection on, it blanks one pulse in M through the pulse generator and sorts the decisions, so the one taken right after a blanked interval steers the DCO fine code (the FTL) while all the others trim the delay line (the DLL). It raises `locked` from the decisions, watches for loss of lock, and holds its settings in registers behind a 3-wire serial port.

Every output is a register clocked by clk_half, so the control lines into the analog blocks change once per cycle and never glitch. The reset input rst_n is asynchronous. It clears a two-flop synchroniser at once, and the rest of the logic is reset synchronously from it, so every output is known after the first clock edge with rst_n low. div64 has its own synchroniser for the counter in its domain.

| File | Module | Does |
|---|---|---|
| rtl/ilcm_logic.sv | ilcm_logic | top: register port and core |
| rtl/register_port.sv | register_port | serial port, registers, status |
| rtl/ilcm_core.sv | ilcm_core | the loops without the register port, coarse and pulse-width registers |
| rtl/reset_sync.sv | reset_sync | reset synchroniser, used in both clock domains |
| rtl/sequencer.sv | sequencer | states, inj_en, cal_fail, setting changes |
| rtl/freq_counter.sv | freq_counter | div64 counter, Gray-code crossing, 256-cycle windows, 16-cycle windows while injecting |
| rtl/band_search.sv | band_search | BAND |
| rtl/fine_search.sv | fine_search | FINE |
| rtl/gating_pattern.sv | gating_pattern | blank, gating rate register, post-blank marker |
| rtl/decision_split.sv | decision_split | bb_a and bb_b to the FTL and the DLL |
| rtl/dll_control.sv | dll_control | search, tap size, fine gear, TRACK gear, tap change at a fine rail |
| rtl/ftl_control.sv | ftl_control | fine code accumulator with its hold and gears |
| rtl/lock_monitor.sv | lock_monitor | lock flag, count watch, loss-of-lock pulse |
| rtl/fine_decoder.sv | fine_decoder | fine code to thermometer and binary lines |

## Ports of ilcm_logic

| Port | Dir | Width | Use |
|---|---|---|---|
| clk_half | in | 1 | clock, reference / 2 |
| rst_n | in | 1 | asynchronous reset, active low |
| bb_a, bb_b | in | 1 | BBPD decisions, bb_a the older |
| div64 | in | 1 | divider output, DCO / 64 |
| ser_sel_n | in | 1 | serial port select, active low |
| ser_clk | in | 1 | serial clock, at most clk_half / 8 |
| ser_in | in | 1 | serial data from the host |
| ser_out | out | 1 | serial read data |
| ser_out_en | out | 1 | high while ser_out drives the shared data pin |
| coarse | out | 5 | DCO coarse bank |
| fine_t | out | 15 | DCO fine thermometer lines, fine_t0 first |
| fine_b | out | 5 | DCO fine binary lines |
| tap | out | 4 | DCDL tap |
| dcdl_fine | out | 8 | DCDL fine code |
| pw | out | 4 | pulse generator width code |
| blank | out | 1 | blank the edge after the next one (see below) |
| inj_en | out | 1 | injection on |
| locked | out | 1 | lock flag |
| lost_lock | out | 1 | a loss of lock was seen since STATUS bit 1 was last cleared |
| cal_fail | out | 1 | FINE or ALIGN failed, held until enable drops |
| rate_error | out | 1 | the undefined gating code was refused since STATUS bit 3 was last cleared |

The data pin is shared by ser_in and ser_out, so the pad drives it from ser_out while ser_out_en is high. ser_sel_n, ser_clk and ser_in each pass a two-flop synchroniser, and the port works on the edges it sees in clk_half.

## Ports of ilcm_core

ilcm_core is the logic without its register port, for benches that set the loops directly (the `loop` bench under d_cosim). Its settings are synchronous to clk_half.

| Port | Dir | Width | Use |
|---|---|---|---|
| clk_half, rst_n, bb_a, bb_b, div64 | in | 1 | as on ilcm_logic |
| enable | in | 1 | leaves RESET, back to RESET when low |
| start_state | in | 2 | 0 whole sequence from BAND, 1 ALIGN's fine gear, 2 TRACK with the FTL held, 3 TRACK in the FTL's tracking gear |
| start_phase | in | 3 | advance of the gating pattern, in clk_half cycles, at the edge that starts injection |
| preset_coarse | in | 5 | coarse code in RESET and on enable |
| preset_fine | in | 9 | DCO fine code in RESET and on enable |
| preset_tap | in | 4 | DCDL tap in RESET and on enable |
| preset_dcdl | in | 8 | DCDL fine code in RESET and on enable |
| tap_size | in | 8 | DCDL fine codes per tap: the search's carry, the tap size measurement's first move and reach, and TRACK's carry until ALIGN has measured it |
| pw_code | in | 4 | pulse width, copied to pw |
| gate_rate | in | 2 | 0 one edge in 2, 1 one in 4, 2 one in 8, 3 refused (the rate in use stays) |
| auto_relock | in | 1 | restart from BAND on loss of lock or a DCDL rail in ALIGN |
| track_off | in | 1 | freeze the FTL in TRACK |
| fine_bound | in | 8 | FINE's beat bound in clk_half cycles |
| coarse .. inj_en | out | | as on ilcm_logic |
| locked, cal_fail | out | 1 | as on ilcm_logic |
| lost_lock | out | 1 | one-cycle pulse for each loss of lock |
| rate_error | out | 1 | gate_rate holds the undefined code 3 |
| state | out | 3 | 0 RESET, 1 INJECT, 2 ALIGN, 3 TRACK, 4 BAND, 5 FINE |
| fine_code | out | 9 | DCO fine code, for observation |

The fine code is 32 times the number of fine_t lines high plus fine_b (code 300 is nine thermometer lines and fine_b = 12). With auto_relock, track_off and start_phase at 0, fine_bound at any value and start_state 1 to 3, ilcm_core behaves as the first-cut logic did on the same ports, with the same blank pattern and decision latency, except for the FTL hold of start_state 2, the DLL's larger TRACK step, the lock flag and the loss-of-lock pulse.

## Registers

A frame is 16 bits, most significant first, sampled on rising ser_clk edges while ser_sel_n is low: a read flag (1 reads), a 7-bit address and 8 data bits. A write takes effect after its 16th bit. In a read, the logic puts the register's bits on ser_out after each falling ser_clk edge from the ninth bit on, so the host samples them on the rising edges of bits 9 to 16. For example, writing 0x01 to CONTROL is the frame 0x0001, and reading STATUS is 0x9000 followed by eight clocks.

| Address | Name | Bits | Reset | Use |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 enable, 1 auto_relock, 2 track_off, 3 manual, 5:4 start_state | 0x00 | with manual low the sequence starts in BAND from mid-scale codes; with manual high it starts in start_state from the preset registers |
| 0x01 | RATE | 1:0 | 1 | gating rate; a write of 3 is refused, the rate stays and STATUS bit 3 is set |
| 0x02 | PULSE | 3:0 | 7 | pulse width code |
| 0x03 | BOUND | 7:0 | 156 | FINE's beat bound in clk_half cycles (156 is about 100 ppm) |
| 0x04 | COARSE | 4:0 | 16 | coarse preset |
| 0x05, 0x06 | FINE_LOW, FINE_HIGH | 7:0, 0 | 256 | fine preset |
| 0x07 | TAP | 3:0 | 8 | DCDL tap preset |
| 0x08 | DCDL | 7:0 | 128 | DCDL fine preset |
| 0x09 | TAP_SIZE | 7:0 | 165 | tap_size; the reset value lies just above the DCDL's taps, and a value short of the tap can end ALIGN away from k = 1 (see DLL) |
| 0x0a | PHASE | 2:0 | 0 | start_phase |
| 0x10 | STATUS | see below | | read only, except that writing 1 clears bit 1 or 3 |
| 0x11 | CODE_COARSE | 4:0 | | coarse code in use |
| 0x12, 0x13 | CODE_FINE_LOW, CODE_FINE_HIGH | 7:0, 0 | | fine code in use |
| 0x14 | CODE_TAP | 3:0 | | DCDL tap in use |
| 0x15 | CODE_DCDL | 7:0 | | DCDL fine code in use |
| 0x16 | CODE_PULSE | 3:0 | | pulse width in use |

STATUS holds these bits.

| Bit | Name | Meaning |
|---|---|---|
| 0 | locked | the lock flag, as on the pin |
| 1 | lost_lock | sticky, set by every loss of lock (the core's one-cycle pulse), so a second loss after a relock is reported too; a write of 1 clears it unless a loss comes in the same cycle |
| 2 | cal_fail | FINE found no fine code, or the DCDL reached a rail in ALIGN; held until enable drops |
| 3 | rate_error | sticky, set by a RATE write of 3, which the port refuses, and by the core's own refusal of code 3; a write of 1 clears it |
| 6:4 | state | 0 RESET, 1 INJECT, 2 ALIGN, 3 TRACK, 4 BAND, 5 FINE |
| 7 | | reads 0 |

The presets reach the core as mid-scale constants while reset is asserted, because the core loads them at the first clock edge in reset, before the register file's own flops are known.

## Sequence

| State | inj_en | What runs | Exit |
|---|---|---|---|
| RESET | 0 | codes held at the presets | enable: start_state is entered |
| BAND | 0 | binary search of the coarse code, one 256-cycle count a step | after 5 steps, to FINE |
| FINE | 0 | beat search of the fine code, one coarse band on at a fine rail | beat period over the bound, to INJECT; cal_fail at a coarse rail or after 24 steps |
| INJECT | 1 | injection at the pulse code and gating rate | after 64 cycles, to ALIGN with a search |
| ALIGN | 1 | DLL: search, fine gear, tap size measurement | 4 reversals at step 1, to TRACK; a DCDL rail sets cal_fail and holds, or with auto_relock goes to BAND |
| TRACK | 1 | FTL, DLL in its TRACK gear, lock flag and loss-of-lock watch | a new pulse width or rate: ALIGN's fine gear with the FTL frozen; loss of lock with auto_relock: BAND |

Dropping enable returns to RESET from any state. A start in ALIGN skips BAND, FINE, the search and the measurement, and starts the fine gear at the preset DCDL codes. A start in TRACK skips ALIGN as well. With start_state 2 the FTL ignores the first HOLD_DECISIONS = 8 post-blank decisions and then starts in its fast gear, because while injection pulls the tank in, the BBPD reads the pull-in as frequency error (about 80 ns of b = 1 in the first transistor loop runs). With start_state 3 the FTL starts in its tracking gear at once, for a loop handed over already in lock. The DLL runs its TRACK gear in both.

## BAND

The counter counts div64 in its own clock domain with a 10-bit binary counter, converts it to Gray code in that domain and passes the Gray code through two flops into clk_half, where it is converted back. A window of 256 clk_half cycles therefore counts 256 div64 edges when the DCO runs at exactly 32 f_ref, and one count is 0.39 %. The search tries each coarse bit from the top, waits 8 cycles for the tank and the synchroniser, and counts one window. A coarse bit adds capacitance, so the bit is kept while the count is at least 256. The search ends on the largest code that is not slow, 5 steps and about 21 us after enable. BAND never raises cal_fail. When even code 1 counts slow, it ends on code 0 and tells FINE to try upward first, which is the case of a target at the top band's fine end.

## FINE

With injection off, the BBPD samples the free-running tank once a reference edge, and the sample's phase moves by 32 eps DCO cycles an edge. The decisions therefore form a square wave with a period of 1/(32 |eps|) edges, 4.9 edges at 0.64 % and 312 edges at 100 ppm. A measurement counts the transitions of the decisions over a window of 2 x BOUND edges (312 edges at the reset value) and ends early once 33 transitions are in. The beat period follows from the spacing of the first and last transition. Slow beats are counted through a majority of five decisions, which removes the chatter of noise while the sample sits near a tank crossing. Fast beats are counted raw, but only when their transitions closed the window, because one noisy decision at a crossing gives two raw transitions an edge apart, which would read as a beat of two edges. The fine code is then stepped by STEP_SCALE (T - 1) / span codes, rounded down and at least one code, where T is the number of transitions and span the edges from the first to the last. With STEP_SCALE = 228 that is 0.95 of the offset that the beat gives at a 65 ppm LSB, the largest fine LSB of the corners (the top band's), so the step falls short of the target at every corner and the search never steps past it: 0.85 of the offset at the 57 ppm LSB of the band that carries 4 GHz at tt. When the window ran to its end, the step is capped at STEP_SCALE T / (edges in the window), so transitions bunched by noise cannot give a large step. For example, a glitch pair and one real transition in 312 edges give at most 2 codes.

The beat tells the size of the offset but not its sign. The first step goes the way the first 256-cycle count points (count below 256 means slow, so up), or the way BAND suggests when the count reads exactly 256. After that the search keeps its direction while the step shrinks and turns when it grows. A window with at most one transition means the beat is longer than the window, so |eps| is below 1/(64 BOUND), and FINE ends. For example, at ff, 121.875 MHz and one edge in two (model, ff parameter set of the development run of the model bench at commit 09c67af, schematic, seed 1), BAND ends on coarse 31 with the DCO 6328 ppm fast, and FINE moves the code from 256 to 165 (+1244 ppm), 147 (+239 ppm), 144 (+71 ppm) and 143, where it ends 15 ppm fast, 13.2 us after it began. The steps after the first each take a whole window of 312 edges, about 3.2 us. A search that must step past code 0 or 511 moves the coarse band by one toward the target, restarts from code 256 and takes its first direction from a new count window. The fine bank spans about 1.4 to 1.6 % either side of code 256 (2.84 to 3.24 %, `dco` bench, schematic), so a DCO that enters FINE further off needs the next band. cal_fail is raised only at coarse 0 or 31 or after 24 steps.

## Blanking and the decision latency

A gating period is M/2 clk_half cycles, and blank is high for the first cycle of each period. The pulse generator retimes blank on the falling ref_d edge, so the pulse it drops is that of the reference edge after the clk_half edge that registered blank. With clk_half rising at edges n, n+2, n+4 and blank registered at edge n, edge n+1 is blanked and edge n+2 is the post-blank edge, the first one sampled after two free-running reference periods. The BBPD hands over bb_a = decision of edge n+2 at the clk_half edge of edge n+4. So the post-blank decision is bb_a read two cycles after the cycle that registered blank. This is the parameter DECISION_LATENCY = 2 of ilcm_logic. Post-blank edges always fall on a clk_half rising edge, so bb_b never carries one.

The gating counter runs from reset, in RESET, BAND and FINE as well. At the clk_half edge that starts injection it is advanced by start_phase cycles, modulo M/2. With enable already high when reset is released, start_phase = 0 gives the first injected cycle the position 1 at M = 4 and 8, so blank rises in the second injected cycle at M = 4 and in the fourth at M = 8 (at M = 8, start_phase = 1 and 2 bring it to the third and second cycle, and 3 to the fifth, because the first blank can come no earlier than the second injected cycle).

The gating rate register takes gate_rate only at the end of a period, so a change never gives a short period. In ALIGN it holds its rate until the DLL has aligned (see Setting changes). The register port refuses a write of code 3, so through the port the core never sees it. Benches that drive ilcm_core directly can apply it, and the core then keeps the rate in use and holds rate_error high, which ilcm_logic also feeds into STATUS bit 3. The rate resets to one in four.

The DLL uses every decision except the post-blank ones. At M = 2 that is bb_b only. A decision counts +1 when b = 1 (injection early, more delay) and -1 when b = 0.

## DLL

In ALIGN's fine gear the DLL votes over windows of four cycles. The first cycle after a move is dropped, because its bb_a still comes from an edge with the old code. The fine gear moves the fine code by the sign of each window's vote, starting with steps of 8 and halving the step at each reversal down to 1. A zero vote holds the code. After 4 reversals (or zero votes) at step 1 the DLL is aligned. A step that would pass fine code 0 or 255 stops at the rail. A vote past the rail moves to the neighbouring tap, with the fine code moved by the tap size so that the delay moves by the step only (as in TRACK), and sets cal_fail only at tap 0 or tap 15.

A shorting pulse holds either zero crossing of the tank, so the DLL has lock points with the pulse 0.5, 1, 1.5 and so on DCO periods after the sample (k), which the BBPD cannot tell apart. Only k = 1 is the design's lock point, and the model judges lock only within a quarter period of it. The search starts at tap 0, fine 0 and climbs SEARCH_STEP = 64 fine codes a window, carried to the next tap with the port's tap size. Its windows are SEARCH_WINDOW = 16 cycles long and only the last three are voted, so that the tank follows each step before the vote; the first lasts JUMP_WINDOW = 32 cycles, because the tank still pulls in from the presets. The tank keeps the crossing it holds, so the decisions turn from early to late (a rise) once per DCO period of delay and from late to early (a fall) halfway between. The search stops at the first rise after a fall. The spacing of the first rise and that one, or twice the spacing of the fall and the rise, is the DCO period P in codes, and half of it is kept for the tap size measurement. A search that reaches tap 15, fine 255 without a stop sets cal_fail.

The rise at the stop lies k - x periods above code 0, where x is the pulse's delay at code 0 in DCO periods. The search sees each turn late, by up to one climb step and by the tank's lag behind the climb, which reaches 0.15 periods in the model on a first turn met while the tank still pulls in. The lock point k = 1 is the lowest turn seen at least 0.25 periods (half of P/2) above code 0, counted from the middle of the last climb step. From a rise seen at least 0.75 P above code 0 the pulse therefore jumps back one half period, to the codes at which the climb saw the fall, and from one at least 1.25 P above code 0 it jumps back two, to the codes of the first rise; below 0.75 P the fine gear starts where the search stopped. That gives k = 1 while x less the lag lies between 0.25 and 0.75. On the corner parameter sets (model bench, development runs at commit 09c67af, schematic) x is 0.48 to 0.51 at tt, 0.55 to 0.58 at ss and 0.39 to 0.41 at ff over the reference range, and `tests/test_model_logic.py` checks these sets against that window with half a climb step of margin. Half a period down, the pulse meets the other crossing at the same phase, so the tank stays where it is. The first gear window after a jump lasts 32 cycles, because the jump can leave the pulse near g's unstable point, where the tank is slow to follow.

We climb in fine steps, 19 to 29 ps over the corners, because a whole tap (45 to 72 ps, model bench) comes near or past the quarter period (62.5 ps) within which g pulls the tank back onto the crossing it holds, and past it the tank falls onto the other crossing. At a carry the climb moves by the step plus the port's error against the tap, and the search still counts the step alone, so the climb and the count of half periods from code 0 hold only with the port near the tap. A port short of the tap is the harmful side: it lengthens each carry, and on the corner parameter sets a cold start held k = 1 at ff with the port from 0.93 to at least 1.33 times the tap, at tt from 0.78 and at ss from 0.75 (model, development runs of commit bc71968 on the parameter sets in `tests/cases`, 90 starts a corner). TAP_SIZE therefore resets to 165 codes, just above the taps of 150 to 161 codes over the corners (model bench). With the DCDL's uneven tap steps at tt (Delay line, section Results) scaled to each corner's mean tap, and to 1.1 times it, every start held k = 1 at 165 codes as well (model, development runs). The jumps go back to codes that the climb has visited rather than by a count of taps, so that an error in the tap_size port does not move the landing.

After the first alignment that follows a search, the DLL measures the tap size. It moves to the neighbouring tap below (or above, when the fine code would leave its range) with the fine code moved by the tap_size port (TAP_SIZE, 165 codes unless written), runs the fine gear again, and takes the difference of the two lock points as the tap size. Each lock point is the mean fine code over AVERAGE_WINDOWS = 8 windows after its gear has settled, because under BBPD noise the code wanders a code or two about the lock point, most at one edge in two, where a window votes on three decisions. It keeps whichever of the two lock points lies nearer fine code 128. When the fine range spans less than two taps, a lock point between 255 minus the tap size and the tap size is out of both neighbours' reach (108 to 147 with the nominal 147-code taps). Reach is judged at the port's tap size, and for a point out of reach the measurement is made half a DCO period up, or a whole period up if that point is out of reach too, and the pulse then returns to the lock point's codes. If the port's size still finds no reach a whole period up, ALIGN tries the nearer neighbour from its rail and the gear walks in from there. A vote past a rail during the measurement waits there for up to RAIL_WINDOWS = 4 windows, because a lock point a code or two inside the rail still gives some votes past it under BBPD noise, and once the gear has settled it waits at the rail for as long as the votes push. If every one of those windows pushes past the rail before the gear has settled, the neighbour's lock point lies past the rail, which a port's tap size that is off can hide from the reach test, and the measurement starts again half a DCO period up from the first lock point. After two such moves the first lock point and the port's value stay in place.

In TRACK the DLL sums the votes over 16 gating periods and moves the fine code by one step with the sign of the sum. From the second window of one sign on (BOOST_AFTER = 1), a window whose sum reaches a net BOOST_VOTES = 32 votes moves it by BIG_STEP = 4 instead. At M = 8 a window lasts 1.02 us and holds 112 votes, so a lag of a step or more reaches the count while BBPD noise about the lock point seldom does. The DLL then follows up to 4 fine steps a window, 1.2 ps/us at ff and 1.7 ps/us at ss, while at rest about 97 % of its moves are still a single code (model at tt, one edge in eight, 100 us). At M = 4 the window holds 48 votes and the count asks for two thirds of them, and at M = 2 the 16 votes never reach it. There a single step a window already gives 0.6 to 0.9 and 1.2 to 1.7 ps/us. We first took the count as half the window's cycles, which is the same at M = 8 but 16 votes at M = 4. In the per-edge checks (`tb/logic/logic_checks.sv`, noiseless, one edge in four) the larger steps then carried the DLL during the FTL's pull-in onto a code 4 steps off, where its votes cancel over the FTL's three-code limit cycle, and the fine code spanned three codes in 97 % of the windows. Without any condition on the sum, a quarter of the moves at rest were 4 codes and the code's spread doubled. With the larger step only after four windows of one sign, the lag on the supply ramp at M = 8 built up to several steps before each catch-up, and the FTL read it as up to 125 ppm. A step that passes fine 255 changes to the next tap and subtracts the tap size from the fine code, and one that passes 0 goes to the tap below and adds it, so the delay moves by the step only. The tap size is the measured one, or the port's when ALIGN did not measure.

## FTL

The FTL acts in TRACK only, on each post-blank decision. A post-blank b = 1 means the DCO gained phase over the blanked interval, so it is fast and the fine code goes down (a higher code is a higher frequency). It has two gears. The fast gear moves the code by 4 LSB at first and halves the step at each reversal, so the step reaches 1 LSB after two reversals. From then on the tracking gear adds each decision to a signed sum (+1 for b = 1, -1 for b = 0) and moves the code by one LSB only when the sum reaches +TRACK_VOTES or -TRACK_VOTES, after which the sum clears. With TRACK_VOTES = 2 the decisions 1, 0, 1, 0 hold the code, and 1, 1 take it down by one. The thermometer and binary lines are decoded from the next code and registered with it. A new code therefore reaches the DCO at the same clk_half edge as the code itself, before the next blanked interval starts. With track_off the code is frozen while the decisions are still counted.

The vote is there because the tank takes a few edges to settle to each new code. The code changes at the clk_half edge that also registers the next blank, so the next post-blank edge follows only two reference periods later, with one injected edge in between. That decision still sees mostly the old code, and the one after it mostly the new code. A loop that moves on every decision therefore acts one decision late and swings over three or four codes. With two votes a stale decision after a move is cancelled by the next one instead of moving the code a second time.

At M = 2 the FTL takes every other post-blank decision. With a decision every clk_half cycle the FTL stepped faster than the tank's phase settles at one injected edge in two, and in the logic bench its code swung over five codes (193 to 197, the tank's phase over +-4 ps) and ended a supply ramp 140 ppm off. With every other decision it runs on the time scale of M = 4 and spans three or four codes.

`reversals` counts the sign changes of the FTL's decisions in both gears, whether or not the code moved, and the lock flag uses it. The sum is cleared whenever the FTL leaves TRACK or is loaded. In FINE the FTL's code register takes FINE's codes.

We chose TRACK_VOTES from the per-edge model of the quick checks (beta = 0.3, one edge in four), over its three lock runs of the first cut (ALIGN start at +150 and -150 ppm, INJECT start at +120 ppm, 4000 reference periods each). The spread is taken after `locked` rises, over every window of 4 consecutive post-blank decisions.

| TRACK_VOTES | Windows spanning at most one code | Mean code against ideal (LSB) | `locked` (reference periods after enable) |
|---|---|---|---|
| 1 (a move on every decision) | 0 % | -0.47 to +0.74 | at 310 to 434 |
| 2 | 77 to 79 % | -0.37 to +0.37 | at 662 to 838 |
| 3 | all | | drops again in every run |
| 4 | | | never |

With three or more votes the code can move at most once in any three decisions, so a window of four never spans two steps. The limit cycle becomes slower but not smaller, though. The code still walks over three codes and holds each for 12 or more reference periods, and the phase offset that a code one LSB off leaves behind lasts long enough for the DLL to see long runs of equal decisions. So `locked` falls with three votes and never rises with four. With two votes the model still runs a limit cycle over three codes, eight decisions long (253, 253, 252, 252, 253, 253, 254, 254 in the +150 ppm run), and one window in four spans two codes.

## Setting changes

A new pulse width or gating rate moves the pulse centre by up to about 20 ps, which the FTL would read as frequency error. When pw_code differs from pw, or the rate register takes a new rate, in TRACK, the sequencer goes back to ALIGN's fine gear at the present codes (no search, no measurement) with the FTL frozen, and TRACK resumes in the FTL's tracking gear once the DLL's decisions alternate. `locked` is low meanwhile.

A setting written during ALIGN is not dropped. The pulse width register and the rate register keep their old values until the DLL has aligned, and the sequencer then runs the fine gear again at the new setting before it enters TRACK. A new rate waits for the end of a gating period, so ALIGN can last up to three cycles longer. In RESET, BAND, FINE and INJECT a new pulse width is taken at once, since ALIGN's search comes after it. For example, a pulse width of 12 written 2 us into a cold start's ALIGN kept the pulse at 7 until the tap size measurement had finished, and the fine gear then took 65 cycles at width 12 (logic bench).

## Lock flag

From the edge that starts injection, the frequency counter runs windows of 16 clk_half cycles, back to back. In injection lock the DCO makes exactly 32 cycles a reference period, so every window counts 16 div64 edges, and the sum of the windows' errors keeps to two neighbouring values (the second appears when a div64 edge sits near a clk_half edge). A DCO that slips moves the sum by one count every 64 slips and never back. The lock monitor therefore keeps the lowest and highest sum since the last restart of its count watch, and restarts the watch when a window would take the sum to a third value.

`locked` rises at the end of a window in TRACK when all of these hold:

| Condition | Value |
|---|---|
| windows in a row, each within one count of 16, none stepping the sum to a third value | QUALIFY_WINDOWS = 4 (about 1 us) |
| through those windows the DLL is steady: it has updated since TRACK began, and its last votes do not run one way for more than STEADY_UPDATES windows | 4 |
| count windows watched since injection began, or since the last restart of the watch | QUALIFY_SPAN = 24 (about 6 us) |
| FTL reversals since TRACK began | LOCK_REVERSALS = 8 |

Once high, the flag holds until a loss of lock or until the sequencer leaves TRACK, whatever the DLL's decisions do. Any loss clears the qualification, which starts again from scratch. On a cold start the watch has run through INJECT and ALIGN, so the flag rises 1.4 to 2.6 us after the model first judges the loop locked (model, nominal and the saved ss parameter sets). In the model's copy at tt the flag no longer drops in the 10 ms temperature ramp at one edge in two, where the first cut's flag dropped 1433 times (model bench at tt, schematic parameters).

We replaced the first cut's rule, an AND of momentary terms, because it could not hold its level. Its FTL reversal count saturated, so a tank that slipped every few tens of edges showed `locked` and `lost_lock` at once. Its DLL term, both signs and no run of 16 x M/2 equal decisions in the last DLL window, had no hysteresis and dropped whenever the FTL's limit cycle held the decisions on one side. At one edge in two that term also failed in about half the windows of a locked loop, which would have kept a qualification over four windows waiting for up to 13 us at ff. The steady-DLL term looks at the DLL's votes instead, which run one way only while the DLL slews.

Note that the count watch cannot see a slow slip. A tank that slips once in 30 to 60 edges, just outside the lock range, takes 64 slips (10 to 25 us) to move the sum by one count, and its DLL decisions alternate, so the flag rises on it. The logic bench keeps two such cases as listed misses. A finer phase count than div64 gives would be needed to catch them within the 2 us that the lock-time budget allows.

## Loss of lock

The lock monitor runs in TRACK and votes once per DLL update, never on single decisions. It declares loss of lock on any of:

- more than 128 DLL updates in a row with one sign, longer than any correction a supply ramp needs,
- a DCDL code at its end (tap 0 and fine 0, or tap 15 and fine 255) or a DCO fine code at 0 or 511 for 64 updates,
- a count error over 2 in one window, or summed over every window since TRACK began.

A DCO that slips adds 1/64 of a count a slip, so the sum passes 2 after 128 to 192 slips at any slip rate. A single 256-cycle window would miss a DCO slipping at 900 ppm, which reads 256.2 a window, and the bench met such a loop with the first cut's lock flag high. A count loss starts the sum and the count watch again.

Each loss is a one-cycle pulse on the core's lost_lock, in the same cycle as the flag falls. The register port sets STATUS bit 1 from every pulse and drives the ilcm_logic pin from that bit, so a second loss after a relock is reported even though the first one was never followed by an enable cycle. With auto_relock the sequencer restarts from BAND with the presets.

## Parameters

| Module | Parameter | Value | Meaning |
|---|---|---|---|
| ilcm_logic, ilcm_core | DECISION_LATENCY | 2 | cycles from blank to its post-blank bb_a, at least 2 |
| sequencer | INJECT_CYCLES | 64 | length of INJECT |
| freq_counter | WINDOW | 256 | clk_half cycles a count in BAND and FINE |
| freq_counter | SHORT_WINDOW | 16 | clk_half cycles a count while injecting |
| band_search | SETTLE | 8 | cycles before each count |
| fine_search | SETTLE | 6 | cycles after a code change before a measurement |
| fine_search | MAX_STEPS | 24 | steps before cal_fail |
| fine_search | STEP_SCALE | 228 | 0.95 x 1e6 / (64 x 65 ppm), fine codes times edges: 0.95 of the offset at the largest fine LSB of the corners |
| fine_search | SIGN_STEP | 160 | a first step larger than this waits for the first count's sign |
| fine_search | SLOW_SPACING | 4 | transitions at least this many edges apart are counted through the majority filter |
| fine_search | ENOUGH_TRANSITIONS | 33 | transitions that end a measurement early |
| dll_control | ALIGN_WINDOW | 4 | cycles per fine gear vote, the first dropped |
| dll_control | SEARCH_WINDOW | 16 | cycles per search vote, the last three voted |
| dll_control | SEARCH_STEP | 64 | fine codes per search step |
| dll_control | JUMP_WINDOW | 32 | cycles of the first search window and of the first gear window after a jump, the last three voted |
| dll_control | ALIGN_FIRST_STEP | 8 | first fine gear step |
| dll_control | ALIGN_REVERSALS | 4 | reversals at step 1 that end ALIGN |
| dll_control | TRACK_PERIODS | 16 | gating periods per DLL step in TRACK |
| dll_control | BOOST_AFTER | 1 | windows of one sign before the larger step |
| dll_control | BIG_STEP | 4 | larger TRACK step in fine codes |
| dll_control | BOOST_VOTES | 32 | net votes a window needs for the larger step |
| dll_control | RAIL_WINDOWS | 4 | windows a measuring fine gear waits at a rail before it measures again half a period up |
| dll_control | AVERAGE_WINDOWS | 8 | windows over which each lock point of the tap size measurement is averaged |
| ftl_control | FAST_STEP | 4 | first FTL step in LSB |
| ftl_control | TRACK_VOTES | 2 | summed post-blank decisions per tracking gear step, 1 to 4 |
| ftl_control | HOLD_DECISIONS | 8 | post-blank decisions ignored after a start in TRACK with start_state 2 (counted after the M = 2 thinning) |
| lock_monitor | WINDOW | 16 | count window while injecting, as SHORT_WINDOW |
| lock_monitor | QUALIFY_WINDOWS | 4 | good windows in a row for locked |
| lock_monitor | QUALIFY_SPAN | 24 | windows of count watch before locked |
| lock_monitor | STEADY_UPDATES | 4 | same-sign DLL votes in a row that still count as steady |
| lock_monitor | LOCK_REVERSALS | 8 | FTL reversals in TRACK before locked |
| lock_monitor | RUN_LIMIT | 128 | same-sign DLL updates for loss of lock |
| lock_monitor | RAIL_UPDATES | 64 | updates at a rail for loss of lock |
| lock_monitor | COUNT_ERROR | 2 | summed count error for loss of lock |

## Running it under d_cosim

`make logic` compiles the top with `iverilog -g2012 -o build/logic/ilcm_logic.vvp -s ilcm_logic rtl/*.sv`, and the development decks' wrapper tb/logic/dev_logic.sv into build/logic/dev_logic.vvp. The wrapper is ilcm_core with the first-cut port list and div64 held low, so start_state 0 must not be used through it. Every file carries `timescale 1ns/1ps`. d_cosim's Icarus shim maps the ports in declaration order, inputs into the first vector and outputs into the second, each bus MSB first. So the development decks' instance reads:

```
Alogic [d_clk_half d_rst_n d_enable d_bb_a d_bb_b d_start1 d_start0 d_pcoarse4 .. d_pcoarse0
+ d_pfine8 .. d_pfine0 d_ptap3 .. d_ptap0 d_pdcdl7 .. d_pdcdl0 d_tapsize7 .. d_tapsize0
+ d_pwcode3 .. d_pwcode0 d_rate1 d_rate0]
+ [d_coarse4 .. d_coarse0 d_fine_t14 .. d_fine_t0 d_fine_b4 .. d_fine_b0 d_tap3 .. d_tap0
+ d_fine7 .. d_fine0 d_pw3 .. d_pw0 d_blank d_inj_en d_locked d_cal_fail d_rate_error
+ d_state2 .. d_state0 d_code8 .. d_code0] logic
.model logic d_cosim simulation="ivlng" sim_args=["../../logic/dev_logic.vvp"] delay=200p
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

tb/decks/dev_loop.sp connects the stand-ins and the logic as the top will. Its INJECT-start twin, dev_loop_inject.sp, was removed when start_state 0 became the whole sequence from BAND, and its results below are those of the first cut. The reference comes from a 50 ohm source with 200 ps edges at 125 MHz. The DCO starts at full swing, and the reference starts late by the amount that gives the wanted initial phase error. The runs use `tran 1n ... 0 2p uic` with trapezoidal integration and `.options interp`, so the 2 ps steps are kept but only 1 ns samples are written. For observation only, the tank is mixed with an ideal 4 GHz carrier (32 f_ref) in I and Q and low-passed twice at 1 ns, and the track-and-hold voltage of the BBPD is saved. Waveforms go to build/runs/<deck>_tt/waves.txt and logic.vcd. `python3 tb/logic/dev_loop_report.py build/runs/dev_loop_tt --free-ppm -6.5` prints the codes, the tank phase lag against the carrier, the mean frequency error over each 128 ns, and the free-running offset implied by the fine code. It also checks bb_a and bb_b against the held tank voltage at every clk_half edge and prints the mean timing of the four edges after each blank-registering edge.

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

ALIGN starts at 49 ns. The initial phase error is gone within 0.5 us, and from then on the mean frequency error of the tank over each 128 ns is within 9 ppm, except around the fine gear's large steps (0.4 to 0.66 us) and the FTL's fast gear (1.55 to 1.94 us), where it reaches 31 ppm. ALIGN ends at 1.60 us with the DCDL fine code dithering between 146 and 148. In TRACK the FTL's fast gear takes the code to 255, back up to 260 and then to 258. Over the last microsecond the fine code runs from 256 to 259 (mean 257.2, +49 ppm free-running), and the DLL walks down one step every 512 ns from 147 to 143 as it follows the frequency change. The recorded run used an earlier lock rule that never raised `locked` in 4 us. Replaying the run's clk_half, bb_a and bb_b through the first-cut RTL of that time in Icarus reproduced every recorded code and raised `locked` at 3.66 us, once a DLL window was free of runs of 16 equal decisions. No cal_fail.

**INJECT start (dev_loop_inject_tt).** Same presets and phase. INJECT runs from 49 ns to 1.07 us with the preset codes. The tap search then climbs from tap 0 and turns at tap 6, and the fine gear settles between 58 and 61. Note that this lock point is tap 6, fine 59 (DCDL about 324 ps), half a DCO period above the ALIGN-start lock at tap 2, fine 146 (about 198 ps). The jump from the presets to tap 0 moved the pulse by about 72 ps, more than a quarter period, so the DCO moved to the other crossing, and the first turn from 1 to 0 above tap 0 is at t_p - t_s = 1.5 T_dco. While the taps climb, the tank follows the pulse at about 600 ppm. TRACK starts at 2.62 us. Over the last microsecond the fine code runs from 257 to 259 (mean 257.9, +79 ppm free-running), and the DLL walks from 60 to 56. The replay through the first-cut RTL matched every code and raised `locked` at 4.18 us. No cal_fail.

**Decision timing.** In both runs every bb_a and bb_b read at a clk_half edge in ALIGN and TRACK (246 and 244 edges) matches the sign of the BBPD's held tank voltage at the edge two and one reference periods earlier. Averaged over the blanks of dev_loop_tt, the timing of the four edges after each blank-registering edge, against the median of the four before it, is -0.34, -0.58, +0.23 and -0.23 ps. Only the second edge stands out on the fast side, as a DCO running +50 to +130 ppm fast should over a blanked interval, which confirms DECISION_LATENCY = 2. The same order shows in dev_loop_inject_tt (+0.30 ps on the second edge).

In these two runs the FTL still moved the fine code by one LSB at every post-blank decision, and its dither was wider than one code. The tank needs a few edges to settle to each new code, so the post-blank decision lagged by about one decision and the code swung over three or four codes. The per-edge model in tb/logic/logic_checks.sv shows the same with β = 0.3 (three codes). Skipping the decision after each move halved the swing in that model but left up to one LSB of mean offset, so it was not adopted. The tracking gear (see FTL) was added instead.

**Tracking gear (dev_loop_tt_track).** The ALIGN-start deck was run again, unchanged, with TRACK_VOTES = 2. ALIGN and the FTL's fast gear are as before, and TRACK starts at 1.60 us. After 2.5 us the fine code spans at most one code in 95 % of the 43 windows of 4 post-blank decisions, against none in dev_loop_tt. Over the last microsecond the code runs from 256 to 258 (mean 257.3, +52 ppm free-running), and the DLL walks from 145 to 143. `locked` rises at 3.66 us, and there is no cal_fail.

## Quick checks

`python3 -m pytest -q tests/test_logic.py` compiles the top with warnings on and runs tb/logic/logic_checks.sv on ilcm_core in Icarus. The testbench checks:

- reset: every output known after the first clock edge with rst_n low, codes at the presets, flags low, and no exit from RESET without enable,
- the decoder at all 512 codes,
- blank spacing at every gating rate set before enable, and that rate 3 is refused with rate_error high and the reset rate kept,
- a rate and pulse width applied in ALIGN's fine gear held while the DLL has not aligned,
- start_phase moving the first blank by whole cycles,
- the FTL's start gears: eight held decisions and a 4 LSB step with start_state 2, a 1 LSB step after two votes with start_state 3,
- the post-blank latency, with bb_a driven high only on the edge two cycles after blank (the code must fall) and at one and three cycles (it must not),
- the lock flag on driven decisions and exact counts: low while every decision is 1, high once the DLL's window votes cancel and the FTL's decisions reverse, then one loss pulse for three missing div64 edges, the flag low in that cycle, and high again only after a whole count watch,
- lock on a per-edge loop model (beta = 0.3, 40 ps taps, 0.4 ps fine steps, 45 ppm LSB, 0.5 % coarse steps, div64 from the model's DCO cycles) from ALIGN at +150 and -150 ppm and through the whole sequence at +120 ppm, with no loss of lock,
- the fine code after lock in the same three runs, which must span at most one code in at least 70 % of the windows of 4 post-blank decisions and have its mean within half an LSB of the ideal code,
- cal_fail from the whole sequence with a delay line that does not move, and with auto_relock a restart from BAND after it,
- a tap change in TRACK when the lock point lies past fine code 255.

One check is a listed miss. The mean fine code of the whole-sequence run after lock must be within half an LSB of the ideal code, and it sat 0.67 LSB (30 ppm) off while the flag rose early, inside the 40 ppm dead zone that the DCDL's 0.4 ps step leaves the FTL (design review, finding 3). With the qualified flag the codes are taken later and the mean is 0.17 LSB off, so the check passes at present. It stays a listed miss, which prints MISS when it fails, and tests/test_logic.py accepts exactly that line. The model is plain per-edge arithmetic, not the project's loop model.

## Logic bench

`make logic-bench`, or `signoff sim signoff/ilcm.toml logic`, runs tb/logic/run_logic_bench.py. It builds ilcm_logic with cocotb's Icarus runner and runs tb/logic/logic_bench.py, which closes both loops around the loop model (model/loop_model.py, `Parameters.nominal()` but for two cold starts on the model bench's tt and ff parameter sets in `tests/cases`, one `Plant` a case). Every clk_half cycle the bench reads the codes from the output lines (the fine code from fine_t and fine_b), steps the plant over the reference edge at the rising clk_half edge with the previous codes and over the next one with the new codes and blank, toggles div64 every 32 of the plant's DCO cycles, and hands both decisions over as bb_a and bb_b at the next rising edge. The register port is driven bit by bit at clk_half / 8 while the loops run. A case judges lock from the model, not from the flag alone: over a 10 us hold the flag must be high 90 % of the time, the plant must not slip, and its free-running offset must average within 100 ppm. Cases that start in TRACK compute their presets from the model (band, fine LSB, path, and the zero of g at pulse code 7) and hand the tank over when injection starts.

| Case | Start | Checks |
|---|---|---|
| cold start at M = 2, 4, 8 (121.875, 125, 128.125 MHz) | whole sequence, tap size port 20 % short | lock within 100 us, hold, tap size measured within 3 codes (or the port's where no neighbouring tap reaches the lock point), pulse within T_dco/8 of one DCO period after the sample |
| cold start from the reset values at M = 2, tt set at 121.875 MHz (noise seed 3) and ff set at 125 MHz | whole sequence, every register at its reset value but CONTROL and RATE | TAP_SIZE reads the model's reset value, then as the cold start above |
| FINE from +0.64, -0.64, +1.1, -1.1 % | whole sequence, DCO moved at FINE's entry | FINE ends within 150 ppm, lock, hold, alignment |
| target at the top band's fine end | whole sequence, coarse 0 0.8 % slow at mid fine | no cal_fail, coarse 0 with fine above 300, hold |
| DCO out of reach | whole sequence, coarse 0 5 % slow | cal_fail in the pin and in STATUS, injection off |
| DCO pushed out of the lock range, twice | TRACK with auto_relock, then +1.2 %, and +1.2 % again after the relock | lost_lock, relock through BAND and FINE, hold, sticky STATUS bit cleared by a write, then the second loss reported in the pin and in STATUS and a second relock |
| tank slipping 1.5 and 4 times the lock range's edge, either side | TRACK with track_off, DCO moved at enable | the tank slips over 100 times in 60 us, and the flag never rises (listed misses, see Lock flag) |
| pulse width write in ALIGN | whole sequence, PULSE written to 12 once ALIGN starts | the write lands in ALIGN, the old width holds until the DLL has aligned, ALIGN runs again at 12, lock, hold |
| supply ramp | TRACK at M = 2, 4 and 8, 1.71 to 1.89 V in 100 us, and at M = 8 down again | no slip, no loss of lock, flag high 90 % of the ramp and never dropping, hold |
| temperature sweep | TRACK at M = 2, 4 and 8, -40 to 125 C in 500 us (20 times the specification's rate) | as the ramp |
| tap change | TRACK near the fine code's upper rail, 1.8 to 1.89 V in 100 us | the tap changes, no delay step over four fine steps, no slip |
| pulse width 7 to 12, gating rate 1 to 2 in TRACK | TRACK | ALIGN runs with the fine code frozen, TRACK resumes, no slip, hold |
| 30 ps phase error, early and late | TRACK with start_state 2 | FTL within one fast step (4 LSB) of its preset over 2 us, lock, hold |
| undefined gating code | TRACK | rate register unchanged, refusal flagged, blank spacing unchanged |
| register read-back | TRACK | every code read back as the outputs held it, settings read as written |

The bench prints `failures`, `cal_fail_flagged` and `reset_unknowns`, and lists each failed check as a miss. A listed miss is a check that is known to fail and stays in. It is printed as a listed miss and kept in the results with `listed` set, but `failures` does not count it. The reset run comes first: every output of ilcm_logic must be 0 or 1 after the first clk_half edge with rst_n low. It found the presets unknown at that edge, which is why the register port hands the core mid-scale constants in reset. With the model's nominal parameters, the figures the model bench measured at tt (57.1 ps taps, 0.388 ps fine steps, 41.2 ppm LSB, 7.8 mV of BBPD noise), every check passes but the four listed slipping-tank checks (failures = 0, cal_fail_flagged = 1, reset_unknowns = 0), over 223,424 clk_half cycles in 48 CPU s (`signoff sim signoff/ilcm.toml logic`, development run). The flag stayed high for 3369 of 3750 cycles in both near cases and for 2153 and 2672 in the cases at four times the edge. The planted fault tests/faults/ftl_blanked_edge.patch, which makes the FTL read the blanked edge, gave 55 failures on a patched copy: offsets of 183 to 451 ppm after the cold starts at one edge in four and eight and 214 to 435 ppm after the FINE starts, slips through every supply ramp, and no loss of lock flagged in some of them.

## Notes

Each entry is a failure met while building this, its cause and its fix.

- **Presets never loaded.** The sequencer asserts load in its last RESET cycle, but the RESET hold to mid-scale had priority in the DLL, FTL and coarse registers. Load now wins over the hold.
- **Unknown outputs in the reset check.** The testbench gave rst_n its 0 in the declaration, which makes no falling edge, so the synchroniser stayed unknown until the second clock edge. The testbench now drives rst_n at time 0, as d_cosim does when it sets every input at the start.
- **Icarus warning in the decoder.** Icarus does not support constant part-selects inside always_comb fully. The decoder uses a generate loop of assigns.
- **Second injection pulse from the pulse generator stand-in.** Its ramp resets through the width window on the falling ref_d edge, which fired a 31 ps pulse 4.1 ns after each real one, and that pulse was not blanked with it. It held the DCO at a phase set by the falling edge, so the first INJECT-start run searched all sixteen taps without a turn and raised cal_fail, and the post-blank excursion showed on the blanked edge. The pulse window is now gated by ref_d being high. dev_loop_tt and dev_loop_inject_tt were run again after the fix.
- **`locked` never rose.** With the first rule (a DLL window that reverses or has a zero vote) the slow DLL, which follows the frequency change for 2 us or more after the FTL's fast gear, moved the same way in every window and `locked` stayed low for the whole 4 us run. The rule now looks at the decisions themselves (both signs, no run of 16), which matches the loss-of-lock rule of the architecture.
- **Tap search outran the tank.** With four-cycle windows the tank lagged further behind each 40 ps tap step, fell onto the other crossing and the search ran to tap 14 (three DCO periods) in the first cold start of the logic bench. The search windows are now 16 cycles long.
- **Lock flag low at M = 8.** The DLL's decisions follow the FTL's limit cycle, and at one edge in eight their runs reach 30 decisions in lock, so a fixed limit of 16 (then 32) kept `locked` low for 30 % of a hold. The limit now doubles with each rate.
- **DLL's larger step swung the code.** With the larger step after two windows of one sign, a 4-step overshoot took three windows to undo and boosted again, a swing of six codes. The larger step now waits for four windows.
- **FINE lost at -1.1 %.** FINE's first step went down, as BAND suggested, which took the DCO past 1.56 % where the beat aliases, and it wandered to cal_fail. The first step now follows the sign of the first count window.
- **Lock flag high on a slipping DCO.** A loop started 900 ppm off slipped a cycle every 35 edges with `locked` high and no loss of lock, since each count read 256. The count error is now summed over TRACK.
- **FTL swing at M = 2.** A decision every cycle outran the tank's phase, and the code swung over five codes. The FTL now takes every other post-blank decision at M = 2.
- **Icarus crash.** A queue declared inside an automatic task made vvp crash at time 0, so the quick checks use fixed arrays there.
- **A second loss went unreported.** STATUS bit 1 was set on a rising edge of lost_lock, which stayed high until enable dropped, so after an auto-relock a second loss set nothing (design review, finding 35). The core now gives a one-cycle pulse for each loss, and the port sets the bit from every pulse.
- **Lock flag and loss of lock at once.** The first cut's flag was an AND of momentary terms with a saturating FTL reversal count, so a slipping tank showed both, and in the model's temperature ramp at one edge in two the flag dropped 1433 times. The flag is now qualified on count windows and held until a loss (see Lock flag).
- **d_cosim outputs are costly.** A 60 ns test took 10 s without the logic, 15 s with d_cosim alone and 20 s with a dac_bridge on all 58 outputs. Only the 43 lines that drive the stand-ins are bridged now, and the rest are written with `eprvcd`.

## Open points

- The search reads the held crossing from where the pulse sits at tap 0, fine 64. At ff and 121.875 MHz that is only 12 ps above half a period on the saved parameter set, before FINE's frequency error pulls the crossing off the pulse, so a faster path there would make a falling crossing read early and the search would end at 1.5 periods. The two-tap jump also lands inside g's pull-in range only for taps near the saved sets' 45 to 73 ps.
- FINE's step assumes a 45 ppm LSB. At the measured 41.2 ppm each step covers 69 % of the offset instead of 75 %, which costs a step, and an LSB over 60 ppm would overshoot.
- At one edge in two the tank's phase still moves over about 6 ps peak to peak at the sample in the logic bench's cold-start hold (-3.2 to +2.9 ps), against 4.0 ps at one edge in four and 2.5 ps at one edge in eight. The jitter budget of the architecture counts 1.0 to 1.5 ps for the FTL, so the model's deterministic jitter at M = 2 and 4 needs a look.
- The lock flag rises on a tank that slips once in a few tens of edges (logic bench, listed misses), because div64 resolves only 64 DCO cycles and the DLL's decisions still alternate. Loss of lock catches such a tank only after 128 to 192 slips.
- The flag's rise sets the lock time. BAND and FINE take 32.4 to 35.1 us at 121.875 MHz, and the model bench's starts lock in at most 43.5 us at tt, 46.3 us at ss and 49.8 us at ff (development runs of the lock-time repair, model), so every corner takes longer than the budget's 41 us. FINE (10 us in the budget, 10.6 to 13.3 us here) and ALIGN (5 us, 5.2 to 11.7 us here) hold most of the excess.
- The logic bench runs the nominal parameters only. The model bench's parameters at each corner can be passed in LOGIC_BENCH_PARAMS, which has not been run.
