# Design failures

Each block note in `doc/notes/` ends with the failures met while sizing that block. This page keeps the ones met while putting the loop together, each with its cause and fix.

## The whole loop costs more CPU than the plan's estimate

The plan estimated 1.6 s per simulated ns for about 300 devices at the 2 ps step. A free-running run of the whole top at tt, with the first-cut cells and one kit buf_1 on each of the 47 control lines, took 12.3 ms per time point (18.6 s for 1514 points, `build/runs/loop_dev`, schematic), which is 6.2 s/ns. The leaf cells hold 490 transistor instances in their final first cut (DCDL 176, divider 79, DCO core 70, BBPD 57, pulse generator 48, reference buffer 46, bias 11, CML buffer 3), and the buffers added 188 more. The same run with the buffers replaced by resistors took 10.6 s, so the buffers alone cost 43 % of the time.

The whole-loop run at tt (`build/runs/loop_try3`, 617 ns at the 2 ps step, schematic) took 3831 CPU seconds, which is 6.2 s per simulated ns or about 12 ms per time point, against the 25 CPU minutes a corner that the plan allows. It held the 490 leaf transistors, 47 kit inverters, 4 kit buffers and the serializer-input replica. The logic under d_cosim costs little beside them.

Fix so far: every control line now passes through one kit sky130_fd_sc_hd__inv_1, which stands for the logic's output cell, and the logic hands it the complement. That halves the buffer devices. The loop bench starts in TRACK from measured presets rather than in ALIGN, so the run stays near 600 ns. The remaining cost is recorded with the loop bench's figures in the README.

## The delay line's code-0 delay is five times the plan's

The plan assumed about 60 ps through the DCDL at code 0. The first-cut cell takes 329 ps at tt, 427 ps at ss and 253 ps at ff (`tb/decks/dcdl.sp`, schematic), because six gates stand between ref_b and ref_d and the 255 switched-off fine units still load the fine stage. With clk_s taken straight from the reference buffer, the pulse would have landed about 450 ps after the sample at tt, past one DCO period at code 0.

Fix: the reference buffer holds clk_s back with eight inverters (about 220 ps at tt), so the pulse centre sits 155 ps after the sample at tt at code 0 (`tb/decks/pulsegen_path.sp`). At ss the margin is small: the ALIGN start point of the tap search (tap 0, fine 128) lies about 57 ps above code 0, which puts it near one DCO period. This is checked again when ALIGN's tap search runs on transistors.

## ngspice ignores the multiplier of the kit's resistors

`m=` on a res_high_po subcircuit is ignored, so a resistor drawn with `mult=4` kept the value of one segment (operating point of the bias cell, schematic). Fix: parallel segments are drawn as separate devices, and the schematic tests refuse a multiplier on a resistor.

## A second transient after `alter` starts from a wrong operating point

In one ngspice process, a second `tran` after `alter` on the code sources started with the DCO's tail node at 1.69 V instead of about 1.05 V. Fix: a `reset` before every further transient in the dco bench. The loop bench runs each preset in its own process. The reset also drops the injection switch's drain current from the saved vectors, so it read zero in every later transient of a deck until the bench repeated its `save` after each reset.

## The DLL locks at half periods as well as whole ones

A switch that shorts the tank holds either zero crossing, so the DLL has stable points at t_p - t_s = k T_dco for one crossing and (k + 1/2) T_dco for the other. In the development deck started in INJECT, the jump to tap 0 moved the DCO to the other crossing and the tap search stopped at 1.5 periods (`tb/decks/dev_loop_inject.sp`, behavioural blocks). The FTL's sign is the same at both points, because the DLL always settles with a rising crossing at the sample. The half-period point is kept in mind for the drift budget, which assumed one period.

## The logic read its clock and decisions inverted

When the control-line buffers became kit inverters, the four cells on the signals the logic reads (clk_half, bb_a, bb_b, div64) were changed to inverters too. The logic then clocked on the falling clk_half edge and read every BBPD decision inverted, so both loops pushed the wrong way. In the whole-loop run at tt (`build/runs/loop_try3`, schematic) the first pulse landed 2.4 ps from a rising tank crossing with the DCDL 248 ps after the sample, yet the DCO slipped a cycle within 22 reference periods while the FTL walked its code down by 20 LSB. The tank read -0.5 V at the sample while the logic logged b = 1. Fix: the input cells are kit buf_1 again, and a test holds them to non-inverting cells.

## The path run measured the first reference edge

At ss the loop bench stopped with no injection pulse after the first reference edge of its path run (clean-clone CI run, schematic). The pulse generator's retiming flop powers up in either state and may suppress that first pulse. Fix: the path run spends its first period settling and measures from the second edge on.

## The logic left reset with blank unknown

With rst_n released half a reference period after the reference starts, no clk_half edge saw rst_n low, so the gating register never reset and blank stayed unknown through TRACK (`build/runs/loop_early`, the settling part of the tt loop deck, schematic). The pulse generator then saw blank at mid-rail and dropped every other pulse, and the FTL never received a post-blank decision. Even so, injection alone pulled the tank in: its frequency error fell from 614 ppm to 0.1 ppm over about 200 ns after the first pulse. Fix: the loop bench holds rst_n low for 4.5 reference periods, so at least two clk_half edges see it.

## The loop bench stopped on the spectrum before it printed lock

In the clean-clone CI run of the commit "Loop bench: free-running frequency through measure.frequency, no reader wrapper", the tt loop bench stopped with "no carrier at 32 f_ref in the spur window": the output's strongest line in the window was not at 32 f_ref. The bench measured the spectrum before it printed its lock figures, so it exited with an error and the sign-off had no value for lock, power, spur or jitter, and nothing told why the loop had not locked. Fix: the bench prints power, the lock judgement with its reasons and the run figures first; without a carrier it prints why spur_dbc was not measured and leaves the figure out, so the sign-off reports that row as a run without a value.

## The loop started 90 ps off and locked on the wrong crossing

In the tt loop run `build/runs/loop_s3tt` (schematic) the sample sat 89.6 ps after a rising tank crossing when the first pulse came, not the 30 ps the bench set. The logic's registers power up unknown and take the preset ports only at the first clk_half edge in reset, about 25 ns into the run. Until then the dac bridges drove every control line at mid-rail, so the DCO ran at another frequency, and inj_en at mid-rail let one pulse through on the first reference edge; the free-running preset runs, from which the bench carries the tank's phase forward, had neither. From 90 ps the nearest crossing to the pulse was the falling one, so injection pulled the tank onto it (the pulse centre settled about 10 ps before a falling crossing). There the post-blank decision reads the frequency with the wrong sign: every decision came out b = 1, the FTL walked its code down by 32 LSB (about 1300 ppm), the tank slipped a cycle near 350 ns and again near 455 ns, and the output frequency over the lock window was 228 ppm off. The DLL, one fine step per 16 gating periods in TRACK, did not move. Four development runs from the same presets (build/runs/dev_a to dev_d, the DCDL preset moved by -10 to +5 ps) behaved alike: with the control buses held at the presets from the start the sample still sat 82.6 ps after the crossing, because the single pulse on the first reference edge set the tank's phase, and that pulse moves with the reference delay by which the bench sets the phase error. A later development run showed 80 ps with that pulse gone: the dac bridges hold the control lines at mid-rail while ngspice finds its operating point, so the tank starts with another phase than in the free-running preset runs.

Fix, in three parts: the bench's logic wrapper drives each control bus from the preset ports, with injection off, while the logic's own register is still unknown; the reference starts high, so the retiming flop takes inj_en on a falling edge before the first rising one; and the bench measures the tank's crossings in a short run of the loop deck itself (startup) instead of a free-running run, and carries them forward to the first pulse. The DCDL preset also allows for the injection lag: in the runs locked on the falling crossing the crossing sat 12 to 14 ps after the pulse centre at 160 to 320 ppm below 32 f_ref and moved about 1 ps per fine code, about 6 ps at zero detuning (build/runs/dev_a, schematic).

## The tap search lost the tank and locked at half periods

In the logic bench's first cold start the tap search stepped a tap every four cycles, faster than the injected tank could follow a 40 ps step, so the tank fell onto the other crossing and the search ran on to tap 14. With 16-cycle search windows the tank follows, but four of nine whole-sequence starts still locked at 1.5 DCO periods, because the tank held its falling crossing when the search began. Fix: search windows of 16 cycles, and a first search window that reads late sends the taps two up at once and back one a window, so the tank holds a rising crossing before the climb (notes on the loop logic, section DLL).

## The lock flag stayed high on a slipping DCO

A loop handed over 900 ppm off slipped a cycle every 35 edges, yet its DLL decisions formed short runs and its FTL decisions reversed, so `locked` rose, and each 256-cycle count read 256 (logic bench, model). Fix: loss of lock sums the count error over every window since TRACK began, which stays within one count in lock and passes 2 after 128 slips at any rate.

## FINE stepped the wrong way into the beat's alias

Started at -1.1 %, FINE's first step followed BAND's hint down, past 1.56 %, where the beat aliases and reads as a smaller offset, and the search ended in cal_fail (logic bench, model). Fix: the first step follows the sign of FINE's first count window, which is certain whenever the count differs from 256.

## The FTL swung over five codes at one edge in two

At M = 2 the FTL took a post-blank decision every clk_half cycle, faster than the tank's phase settles with one injected edge in two, so its code swung over five codes with the phase at the sample moving about 6 ps, and a supply ramp ended 140 ppm off (logic bench, model). Fix: at M = 2 the FTL takes every other post-blank decision, the time scale of M = 4.

## The settling run costs as much per time point as the whole loop

A first settling deck with the fitted oscillator and the transistor reference buffer, DCDL, pulse generator, BBPD and bias took 5.5 CPU s per simulated ns at the 2 ps step, barely less than the 6.5 s/ns of the whole loop, because about 400 BSIM4 instances remain and every one is evaluated at every time point (`build/runs/settle_cost`, tt, schematic). Without an LC tank the step need not stay at 2 ps: at a 10 ps maximum step it ran at about 1.1 s/ns, and at 25 ps at 0.8 s/ns, where the edges of the reference path and the tank's sine at the BBPD set the time points (75 to 87 a ns). Fix: the settling run and the other runs without a tank take a 25 ps maximum step, and the output buffer, which takes no part in settling, is left out of it.

## The BBPD's test sine walked a third of a cycle an edge

The path run's sine was set 1/96 above 32 f_ref, which moves the sample a third of a DCO cycle each reference period, so its 24 decisions repeated three phases and gave no sampling instant (`build/runs/loop2_tt`, tt). Fix: the sine gains 0.4142 of a cycle a period, which spreads the samples over the cycle, and a second run sweeps the crossing past the first estimate at 1 ps an edge.

## The DCO alone came out 0.65 % slower than in the top

The band search on the DCO alone, with the dco bench's estimate of 60 fF a side for the tank's readers, picked coarse 14 at fine 222, where the DCO in the whole top ran 6470 ppm fast, so the fine preset fell to code 64 and the oscillator's fit had to extrapolate over 158 codes (`build/runs/loop2_tt`, tt, schematic). The in-lock run then started with its sample 42 ps after the crossing and 230 ppm off. Fix: the DCO alone is loaded with 40 fF a side, and the whole top is run at three fine codes 96 apart, from which the offset and slope at the preset come without extrapolation.

## The injection run locked and sampled g over 16 ps

With the deck's detuning taken from the whole top's frequency, the injection run without the tank's readers came out within its own lock range of 32 f_ref, so its pulses landed between -38 and -22 ps of the crossing and the Fourier fit of g over them gave beta 0.355 and a lag of -4.3 ps (`build/runs/loop3_tt`, tt). A second cause was in the reduction: the crossings of each window were counted in half periods from the window's start, so crossings half a half period after it could round either way and the grid fit failed. Fix: the run takes its detuning from its own free-running frequency, the bench refuses a fit whose pulses leave more than 35 % of the half period unsampled, and the crossings are counted from the first one. The refitted g gave beta 0.259 and a lag of -1.8 ps.

## The in-lock run started one edge out of its gating pattern

The in-lock deck forced the reference buffer's toggle flop with `.ic` and then with `.nodeset` in a bare operating-point run, and both were let go: the flop settled with clk_half low, the logic's first clk_half edge came one reference edge early, and the blanked edges fell at 1, 5, 9 of the in-lock run instead of 2, 6, 10 (`build/runs/loop3_tt`, tt). Fix: a 2 ps transient holds the flop through its operating point with `.ic` and writes the whole state with `wrnodev`.

## ALIGN took more than a microsecond in the settling run

Started in ALIGN's fine gear from a DCDL preset about 8 codes off, the DLL moved 8 codes a window twice, then 4 codes four times and 2 codes four times before it reached the single step, at about 830 ns, and had not left ALIGN at 937 ns (`build/runs/loop4_tt`, tt, fitted oscillator with beta 0.26). The tank follows a DCDL move with a time constant of about four edges, so each of ALIGN's four-cycle windows sees little of the last move. At 0.8 s/ns a settling run through ALIGN alone costs about 15 minutes a corner.

A settling run started in TRACK from a DCDL preset computed from the path delays, the stable point of g and a sampling instant measured to about 1 ps did no better (`build/runs/loop5_tt`, tt). The preset sat about 4.5 codes (1.7 ps) above the null that ALIGN had found, every DLL decision of the judged window read 0, and the FTL, which nulls the post-blank edge, raised the fine code from 184 to 187 to turn that static error into a frequency offset, as the design review's finding 11 describes. The TRACK gear's one step per 16 gating periods cannot take the error out within a run. Fix: the settling run starts in ALIGN's fine gear from that preset and lasts 100 reference periods, of which the last 16 are judged, which makes the loop bench longer than 30 minutes a corner (listed as pending).

## The power-up burst was lost on a high clk_half

The bench's wrapper clocks the logic through reset and its start in the first nanosecond, so a loop handed over in lock injects from its first edge. It ORed the burst onto clk_half, which starts high in the in-lock run, so no edge reached the logic and it left reset two clk_half cycles late (Icarus check of the wrapper). Fix: the burst toggles the clock (XOR), which gives rising edges whichever level clk_half starts at.

## The lock flag rises on a slipping tank

In the loop model, a start 0.3 % off with FINE skipped never injection-locks: the tank slips about one cycle every ten reference periods. The RTL's flag still rose after about 3 µs, because a tank that slips every few edges gives the DLL decisions of both signs with no run of 16, and the FTL's post-blank decisions reverse as often as the flag asks (`tests/test_model.py`, the 0.3 % start). The model's lock judgement therefore uses slips and the phase at the sample, not the flag. Fix for the logic: loss of lock and the lock flag must also see a slip, for example from the frequency counter over a window shorter than the beat the lock range allows, or from a run rule on the DLL's updates rather than its decisions.

## ALIGN's tap search stops a tap late or never

With the measured g, the pull per injected edge is at most 4 to 7 ps (tt, pulse code 7), so the tank needs 8 to 13 injected edges to follow a 57 ps tap step, and 12 to 18 at ss (73 ps taps). ALIGN votes over windows of 4 clk_half cycles with the first dropped, so it reads a tank that is still moving. In the model at tt the search stopped one tap past the lock point in most starts, and the fine gear then ran into fine code 0 and set cal_fail, because the search runs at fine code 128, which leaves 128 fine steps (50 ps) below, less than one tap (147 steps). At ss four of the nine searches climbed to tap 15 without a turn. With the RTL's parameters one of the nine starts locked at tt, five at ss and two at ff (model bench runs). Fix, not yet in the RTL: let the tank settle before each vote (a window of at least 12 cycles, or more cycles dropped after a tap move) and search at a fine code that leaves a whole tap below. With a 12-cycle window and the search at fine code 255 every start locked at tt (within 34.7 µs) and at ff (within 57.5 µs, still over the 50 µs of the specification), and at least one still failed at ss.

## The DLL's tracking gear cannot follow the supply ramp at one edge in eight

The path loses 243 ps/V at tt and ss (path deck of the model bench), so the 1.71 to 1.89 V ramp moves the lock point by 44 ps in 100 µs. The RTL's TRACK gear moves one fine step every 16 gating periods, which at one edge in eight is 0.39 ps/µs, so the lag grows and the FTL turns it into an offset of 220 to 280 ppm (model bench at ss). This is the case of the design review's finding 21. The model's what-if with a step of 4 after two windows of one sign brings it to 74 to 96 ppm. Fix: the larger TRACK step of the architecture, not yet in the RTL.

## The FTL is too fast at one edge in two

At one edge in two the FTL decides every 16 ns, and a 3 LSB step of the free-running frequency is taken up with a time constant of 115 to 135 ns, which is 1.18 to 1.38 MHz against the specification's 1 MHz (model bench, all corners). At the default rate it is 0.83 to 0.98 MHz. Fix, not made: a tracking gear that needs more votes at one edge in two, so that the loop's bandwidth does not grow with the gating rate.

## The noise of the coil read too high at low frequency

The first device-noise runs read the differential noise current into the held tank nodes at 500 MHz and got about 1.4e-21 A²/Hz, five times the white noise of the pair. With the tank nodes held by sources, the coil's series loss resistors see almost a short at low frequency and their full 4kT/R reaches the holding sources. Fix: read the density at the DCO frequency, where the coil's own reactance turns the series loss into its parallel equivalent (1e-22 to 3e-22 A²/Hz at tt).

## The kicks covered half of the tank cycle

The first impulse-sensitivity run spaced its kicks by eight periods of the injection deck's frequency, but the kick deck, which has estimated tank loads in place of the reader blocks, runs 0.6 % slower. The kicks then walked over half a cycle only. Fix: a short free-running run of the kick deck itself sets the spacing.

## The model bench runs past its 30 minutes under signoff

The model bench was sized from the cost of its decks started directly (3.4 CPU s per simulated ns for the injection deck alone, 5 with other runs on the machine). Under `signoff sim` at tt every ngspice run took about 40 % longer, and the bench ran out of its 30 minutes twice: once in the second injection run with 12 pulses a code, and once, with 8 pulses, in the model rows after 30 minutes of simulation. Started directly, the same bench took 25 to 30 minutes at ss and ff. Fix: most runs of the injection deck leave out the tank's readers, and one run with them carries every frequency to the loaded tank. Both pulse codes share one g run with a pulse every 16 DCO periods, the path and BBPD runs take 5 ps steps, the path's temperature run has one edge and the kick run 20 kicks. At tt the ngspice runs took 477 CPU s against 1661 before (schematic, `doc/notes/model.md`, section Cost), and the bench about 10 minutes under `signoff sim`.

## The in-lock DCO ran about 260 ppm slow

In the tt run `build/runs/loop6_tt` (schematic) the in-lock run's gating pattern continued the settling run's, but its samples moved from 11 ps after the rising crossing to 8 ps before it within the 12-edge window, and the output ran 262 ppm slow over it. The pulses held the tank, at a stable point shifted by a free-running offset of a few hundred ppm, which the whole top's free-running run had not shown at that fine code (it gave 132 ppm fast at code 189 and 38.5 ppm a code). Two differences between the runs stand out. The free-running run ended at fine code 281, and the in-lock run started its core from that state at code 185, while the banks' bias resistors hold a unit's plates for microseconds. And the tank's amplitude, taken in the first segment, was 0.686 V against 0.575 V in lock. Fix: the free-running run measures its middle code last and takes the amplitude and common mode there, so the in-lock core starts from a state at the preset band and a few fine codes from the handover code. It did not remove it. In the clean-clone CI run of commit 200bbea the in-lock run at ss held its samples within 5.4 ps of the rising crossing but with the pulse centre 34 ps before one DCO period plus the lag after it, where g pulls by about -4 ps an edge, so its DCO ran about 500 ppm slower than the fitted oscillator at the same codes, and the window's frequency was 37 ppm off. A cause not yet ruled out is g itself: it is measured with a pulse on every edge, so the tank's amplitude and the mean delay a0 of a pulse (1.4 to 1.5 ps) differ from a loop that blanks one edge in four and recovers for two reference periods.

## ALIGN did not leave its fine gear within the settling run at any corner

In the clean-clone CI run of the commit "Loop bench: the free-running run ends on the middle code, whose state and amplitude start the in-lock run; settling run of 132 reference periods" (schematic, fitted oscillator), no corner's settling run left ALIGN within its 1.06 us. At tt the DCDL code reached the single step near 630 ns and then moved 85, 86, 87, 86 over the following windows without the four reversals that end ALIGN; at ss it stepped 131, 130, 129, 128 one window after another, and at ff (beta 0.12) it overshot from the preset 99 to 139 and was still walking down in steps of 4 at 700 ns. The tank follows a DCDL step with a time constant of 4 to 8 edges, so one four-cycle window of votes still reads the code before last, and the votes keep one sign for several windows. The judged window therefore never saw TRACK, and `loop.locked` stayed 0 although the settling run held injection lock. Fix to come: ALIGN's fine-gear window longer than the tank's response, or a settling run in TRACK from a DCDL code that a short ALIGN run of its own has trimmed.


## The in-lock run started on code 0 for its first 250 ps

d_cosim starts every output at 0 and sends the logic's first values one bridge delay (200 ps) later, and ngspice finds the operating point with those zeros. The in-lock run's DCO therefore started on coarse and fine code 0 and reached its band a quarter of a nanosecond later. Its first period came out 236 ps, and the tank met the first pulse 13 ps off (clean-clone CI run of commit 200bbea, tt, schematic). The core also passed through its reset codes during the power-up burst. Fix: the bench compiles the hand-over codes into the logic wrapper as the start levels of its control lines and inverts those lines in the bridges, so the blocks see the hand-over codes from t = 0, at the operating point too. The wrapper holds the presets until its burst ends. The first in-lock period then came out 250.7 ps (development run at tt, schematic).

## The free-running state was written off the peak, after a code change

The free-running run stopped at the first time point after the last segment with a positive differential voltage and a negative slope. When the segment ended in the falling quarter of a cycle, that point lay up to a quarter period after the peak (27 ps in one tt run), and the in-lock run, which maps the state onto the fitted oscillator's peak, started as far off. The state was also written 3 ns after the fine code had moved by 96 codes, while a switched unit's plates settle for microseconds, and in that tt run the in-lock tank's crossing moved by 3 ps against the pulses over its window, as a DCO still settling would (development run of the `loop` bench at tt, schematic). Fix: the middle code runs first, from the operating point, and two breakpoints find its last peak (first the negative half cycle, then the first point past the peak). The hand-over moves by the gap between the free-running tank's next rising crossing and a sine's (3.0 ps at tt), which covers the step or two by which the state lies past the peak and the tank's harmonics. UIC also started the coil's currents at zero, so the in-lock tank came 7.7 ps late against the free-running run's own continuation (development run at tt, schematic). The free-running run now writes the currents of the coil's two halves at the state, and the in-lock run sets them as the inductors' initial currents. The restart after a breakpoint nudged the tank by about 0.2 ps, which read as 180 ppm over a 2 ns window, so the middle code's window now closes before the breakpoints. The start kick's coil current had also left the tank at three times its amplitude at first, and its frequency still moving at 5 ns, so the kick is now 0.03 V a side, near the steady amplitude.

## A line through three fine codes missed the middle one by 60 ppm

The fitted oscillator took its offset and slope from a line through the whole top's frequencies at three fine codes 96 apart. The fine bank is not that straight, and the line's value at the middle code was 103 ppm fast where the middle code itself ran 40 ppm fast (CI run of commit 200bbea, tt). Fix: the offset is the middle code's own and the slope is the chord of the outer two.

## The path runs read clk_s 14 ps late

At a 25 ps maximum step the reference buffer's eight-inverter hold chain came out 14 ps slower than at 2 ps (518.2 ps against 504.1 ps from the reference edge to clk_s, sampling-instant deck at tt, schematic). The whole top at the same step gave 506 ps, because its oscillator and logic hold its steps near 11 ps. The presets therefore mixed two time bases, and the settling run's first sample came 17.8 ps after the crossing instead of 30 ps. Fix: the path and sampling-instant runs take a 5 ps step (504.7 ps), which costs them about three times as much.

## The path run read each DCDL fine code before it had settled

A fine unit of the delay line is a switch whose source diffusion floats, so after a code change the newly switched units charge over several rising edges. The path run changed the code every edge, so it read each code partly as the one before. At tt it gave 210.6, 201.2 and 244.4 ps for fine codes 64, 128 and 192 on tap 0, and held two edges each, code 128 still read 201.2 and then 226.4 ps. Chains held at one code from their operating point gave 268.5, 292.8 and 317.7 ps for the same codes on tap 1, a straight line of 0.38 ps a code (development runs at tt, 5 ps step, schematic). The DLL moves the fine code by one LSB at a time in TRACK, where the memory is a fraction of a step, but it matters for the presets. Fix: the path run holds the fine code at 128 and steps only the taps, which have no such memory, and two chains held at fine codes 64 and 192 from their operating points give the fine slope on the chosen tap.

## Four edges of decisions did not show a two-step DCDL correction

In the clean-clone CI run of commit bd8d780 (schematic) the tt loop locked in both runs: the settling run held 14.8 ppm with every sample within 1.6 ps of the rising crossing, and the in-lock run on transistors held -3.7 ppm and 2.1 ps through its window, with a spur of -50.5 dBc and 2.46 ps p-p of deterministic jitter. `loop.locked` still read 0, because the DLL decisions in the four edges after the DCDL was forced two steps up leaned +0.31 against the window, the same way as after the step down. A two-step move shifts the pulse by 0.77 ps, while the FTL's tracking-gear limit cycle walks the sample by about 2 ps over tens of reference periods, so three DLL decisions after the step mostly show where the limit cycle is. The development run of the same bench at tt, started without signoff's simulator settings, had answered -0.21 and +0.46 and judged the loop locked. Fix: the settling run's window is no longer its last 16 reference periods. It spans the latest whole limit cycle of the FTL code, from one change of the code to the next change between the same two codes in the same direction, and the run is 72 periods long so that one fits after the pull-in. Its ss window had run 24.5 ppm fast because 16 periods held only the rising half of a cycle. The DCDL is forced by a step well above the limit cycle's swing for two gating periods, and the DLL's decisions in that segment must then vote the correcting way outright, rather than against the window's mean.

A first version forced 6 ps up and then straight down (clean-clone CI run of commit 939fdbb, schematic). At tt it was answered -1.00 and +0.33, but at ss, where the limit cycle swings the sample by 5 ps p-p, the step up was answered +0.33, because the FTL code stepped up one code at the step and the tank drifted early by about 0.4 ps an edge while it followed the pulse. The step down also started from the tank still lagging the step up, so at tt two of its six decisions came before the tank had crossed back. The offset is now the number of codes nearest 10 ps, twice the largest swing, and the code returns to the loop's own for two gating periods between the two signs, so each sign starts from the settled loop. In a development run at tt under signoff's simulator settings the window ran from edge 17 to 65, held -2.1 ppm and 2.1 ps, and the DCDL forced 26 codes up and down answered -1.00 and +1.00.

## The tap search lost the rising crossing on its way back

When the model's nominal parameters became the figures the model bench measured at tt (BBPD noise 7.8 mV against 1 mV, fine LSB 41.2 ppm against 50.9 ppm, g from the transistor injection run), the logic bench went from no failure to 27 (clean-clone CI run of commit 200bbea, model). The failures fell into the four groups of this and the next three entries, plus one in the bench itself.

The cold start at one edge in two locked with the pulse 1.52 DCO periods after the sample, and FINE from +0.64 % at 1.50 periods. In both the tank held its falling crossing at tap 0, so the first search window read late and the search jumped two taps up, where the tank took a rising crossing. The taps then came back one a window, and the first step back lost that crossing again. With the measured g at pulse code 7, the stable point sits 2.7 ps before the crossing and the unstable points 54.1 ps before and 70.9 ps after it, so a pulse moved more than 51 ps earlier falls onto the other crossing, and a 57.1 ps tap step down always does. A tap step up is safe at tt with 13 ps to spare.

Fix: a late first window now moves the search to the top of tap 1 (fine 255), 106 ps later at tt, where the tank takes the rising crossing past one period, and the fine gear walks down to the lock point in steps of 8 codes (tap 1, fine 68 to 100 at the three reference frequencies). The fine gear no longer fails when a step would pass a rail. It stops at the rail, and outside the tap size measurement it carries to the neighbouring tap with the tap size, as TRACK does.

## FINE took a noise glitch for a fast beat

In the whole bench the cold start at one edge in eight stayed in FINE, where noise had sent the fine code from 228 to 488, so the DLL never left its presets and the pulse sat 2.72 periods after the sample. Near 50 ppm the sample drifts 0.4 ps an edge across the crossing, and with 7.8 mV of BBPD noise (0.52 ps) one decision of the other sign gives two raw transitions an edge apart. FINE counted raw whenever the transitions came closer than four edges, so it read a beat of two edges, stepped 260 codes, and because the step had grown it also turned. Fix: raw counts are used only when the transitions closed the window (33 of them), and every step is capped by 260 times the number of transitions over the edges of the whole window, so bunched transitions give a small step.

## FINE cannot reach 1.1 % within one band

With a fine LSB of 41.2 ppm the fine bank spans 1.05 % either side of code 256, so a DCO that enters FINE 1.1 % off needs a code past the rail. FINE ran to code 0 (or 511), raised cal_fail and stayed in FINE at +347 or -620 ppm. Fix: at a fine rail FINE moves the coarse band by one toward the target (about 0.58 %), restarts from code 256 and takes the sign from a new count window. It fails only at coarse 0 or 31 or after 24 steps. From 1.1 % either way it now ends within 150 ppm and locks.

## The tap size measurement stopped a step short of the rail

At 121.875 MHz the lock point on tap 0 lies within a few codes of fine 255, and the measurement's fine gear gave it up because a step of 8 from 253 would pass code 255, which read as out of reach, so the port's 117 codes stayed. Once the step stops at the rail, noise still gives some votes past it at a lock point one or two codes inside. With that mended, runs with other seeds measured up to 151 codes against the model's 147, because at one edge in two a window votes on three decisions and the code wanders a code or two about each lock point. Fix: while measuring, the gear waits at the rail for up to four windows (RAIL_WINDOWS) before the gear has settled and for as long as the votes push once it has, and each lock point is the mean code over 16 windows after its gear has settled (AVERAGE_WINDOWS). The three cold starts then measured 147, 147 and 146 codes.

## The logic bench handed the tank over one reference edge early

The TRACK start with +30 ps of phase error slipped 54 cycles in its hold, with the FTL 40 codes from its preset and the lock flag high throughout. The bench set the tank's phase at the start of the clk_half cycle in which injection turned on, but the edge at that clock edge still ran on the old codes (the RESET presets, 3740 ppm slow), which moved the tank by another 30 ps. The first pulse therefore came 60 ps early, past g's unstable point, and the tank took the falling crossing, where every post-blank decision reads slow. The -30 ps start passed only because the two errors cancelled. Fix: the bench sets the phase after that edge, at the first edge that injects. The logic is unchanged. Note that a TRACK start more than about 50 ps early still ends on the falling crossing, with the FTL walking away and the lock flag high, as the loop bench's start 90 ps off did.

## Cold starts with other seeds still miss now and then

With the fixes of the five entries above the logic bench gives no failure (192,312 clk_half cycles, model). Its cold starts, FINE starts and 30 ps TRACK starts were also run with the plant's seed and starting phase changed (seeds 2 to 13 for the cold starts and 2 to 4 for the others, 54 runs, model). Three cold starts at one edge in two held the lock flag for only 87 to 89 % of the hold, against the 90 % the case asks, while the DLL and FTL wandered together by a few codes in TRACK. One more cold start at 121.875 MHz locked at fine 110 on tap 1, at the edge of the 39-code range that neither neighbouring tap reaches, and kept the port's tap size. No fix yet, and TRACK is unchanged.

## The model's copy of the logic lagged the RTL

The model rows judged a Python copy of the logic that was older than the RTL's BAND search, the DLL's boosted TRACK step and its tap search over long windows. The copy kept a BAND bit only on a count over 256 and counted straight after the trial bit, whereas band_search keeps it on a count of at least 256 and waits 8 cycles first. The copy therefore ended a code low whenever the count came to exactly 256. Its TRACK gear moved one code a window, whereas dll_control moves 4 once more than 4 windows in a row had one sign, and its run limit for the lock flag did not grow with the gating rate. At one edge in eight the copy's DLL lagged the path's supply drift, and the FTL turned the lag into 559 ppm.

Fix: BAND and TRACK in `model/logic.py` now follow the RTL. With the cut bench's parameters at tt (schematic, model) the offset is 139 ppm, worst at one edge in two with the supply rising, and 118 ppm at one edge in eight. That is still over the 100 ppm limit, so the rest of the shortfall is the design's. Lock time is still inf, and that row means little until two more parts follow the RTL. ALIGN in the copy votes over four-cycle windows in the tap search, without the RTL's 16-cycle search window, its return from a falling-crossing lock and its tap-size measurement. FINE follows the architecture rather than rtl/fine_search.sv, which filters the decisions' chatter near a crossing. At 125 MHz, where BAND now lands on the preset coarse code, the copy's FINE reaches fine code 188 and then sets cal_fail on that chatter.

Since then the copy keeps every register of ilcm_core and is checked against it in Icarus cycle by cycle (`doc/model_logic.md`). On the parameter sets of the clean-clone CI run of commit bd8d780 (model) lock time came to 45.8 us at tt and 48.8 us at ss. At ff the starts at 128.125 MHz still end in ALIGN with cal_fail, and that is the RTL's own search.

## The model bench found no pulse behind a wide injection switch

With the planted fault of an injection switch four times too wide, the model bench stopped at ff, so the fault's row could not be judged (clean-clone CI run of commit 5094efa). The path run at 125 C, which gives the path's temperature drift, read no injection pulse, because the pulse generator pulls the switch's gate only to 1.02 V from 1.89 V there, and the bench looked for the pulse at half the supply. Fix: the pulse centre is taken at half the pulse's own depth, between the idle level and its lowest point, which is the half-supply crossing for a rail-to-rail pulse, and a dip shallower than a fifth of the supply still counts as no pulse. The bench prints a note for every pulse that stays above half the supply. With the fault in, `signoff sim` of the model bench at ff then gave an injection bandwidth of 10.7 MHz.

## The step deck's pulse came before its own clk_s edge

The first `step` bench run at tt (schematic, development run) read the tank at each clk_s edge, as the loop bench reads its samples. Without the DCDL the pulse comes about 374 ps after the reference rise, 130 ps before clk_s, so the timing read at the step's own edge already held that edge's pulse (15.4 ps of a 20 ps step), while the model's recursion reads the tank before each pulse. The model's errors then no longer decayed from the step, and the exponential fit gave a negative time constant. Fix: the tank is read at the reference rise itself, which the bench places and which comes before every pulse.

## Both signs of the step shared one run

The bench first stepped the reference 20 ps late for two gating periods and then back. At ff, where g's slope at the stable point is 0.08 in the step deck, the first step had decayed only to about 10 ps when the second came, so the second started from another state, with half the error, and its fitted time constant disagreed with the model's by 18.7 % (development run at ff, schematic). Fix: each sign gets a run of its own, identical up to its step, so both steps meet the same gating phase and state.

## The DLL locked 1.5 or 2 periods after the sample at ss

Six of the nine ss cold starts on the saved schematic parameter sets ended with the pulse 1.5 or 2 DCO periods after the sample, and the model's lock-time row still passed (model, `tb/bench.py model --params`). The row judged lock by the sample's distance from a rising crossing, which is wrapped to one period. In the search, the pulse at tap 0, fine 128 sat at 0.98 to 1.03 periods at ss, so a late first window could come from a rising crossing just past k = 1 as well as from a falling crossing. The search took every late first window for a falling crossing and jumped 300 fine codes up, past 1.5 periods, and the gear went on to the next lock point.

Fix: the lock judgement also requires the pulse within a quarter period of one period after the sample. The search starts at fine 64, where the pulse lies between half a period and one period at every corner, climbs in 64-code steps that the tank follows, and stops at the first late window after an early one. After a late first window that stop is the falling crossing's lock at 1.5 periods, and the pulse jumps 2 taps down onto the rising crossing at one period. Every cold start now ends at k = 1 at all three corners (notes on the model's copy of the loop logic, section The ALIGN search).

## The model's g was read before the tank had recovered

The `step` bench's first runs put the model's settling time after a 20 ps step within 3.9 % of the transistors' at tt but 41.1 % slower at ff, for the step down (development runs, schematic against model). The model bench measured g with a pulse every 16 DCO periods, about 4 ns, to halve its injection run, although the shift a pulse causes keeps settling for about 6 ns while the amplitude recovers. At ff, where g's slope at the stable point is only 0.08, the step down takes the pulse 33 ps before the crossing, where g is weakest, and the early reading mattered most there. With g from a pulse every reference period, evaluated on the same transistor runs, the step down disagreed by 10.3 % and the step up by 6.1 %. Fix: the model bench measures g with a pulse every reference period, read at the next sampling instant as the loop sees it, which adds about 60 ns to its injection run.

## The lock flag's count watch held off a locked loop for good

The first form of the qualified lock flag also asked that the count sum, taken again from zero on entering TRACK, be back at zero at the qualifying window, so that a slipping tank's single count step would keep the flag low. In the logic bench's supply ramp at one edge in four the tank was handed over with a phase step at the start of injection, the first window read 15, and the flag never rose in 100 us although the model held lock with its sample within 2 ps (development run, model plant). A div64 edge near a clk_half edge does the same in silicon whenever the DLL moves the tank's phase by a fraction of a cycle.

Fix: the flag asks only that the sum keep to two neighbouring values over the count watch, and a step to a third restarts the watch. The price is that a tank slipping once in 30 to 60 edges passes the watch, which the logic bench keeps as listed misses.

## The DLL's settled term failed in half the windows at one edge in two

With the lock flag qualified on four windows in a row, each with a settled DLL in the first cut's sense (both signs and no run of 16 x M/2 equal decisions), the model's cold start at ff, 125 MHz and one edge in two raised the flag 12.7 us after the model judged it locked (52.6 against 39.9 us, saved ff parameter set). The FTL's limit cycle holds the decisions on one side for a whole 16-decision DLL window in about half the windows of a locked loop.

Fix: the DLL counts as steady once it has updated in TRACK and its window votes do not run one way for more than four windows, the point where its TRACK gear starts its larger step. The same start now raises the flag 2.0 us after the model's judgement, and the decision-run check is gone from dll_control.

## The model bench read the DCDL's delays on the first edge after a code change

The model bench's path run changed the DCDL code a quarter period before each edge and read the delay on the very next one. A fine unit's node floats, so that edge still carried the previous code's history (design review finding 33). Fix: every code, supply and temperature now gets a run of its own in one ngspice process, held from the operating point, and the delay is read on the second and third edge, which agree within 0.04 ps at tt. At tt (schematic) the fine step moved from 0.388 to 0.392 ps, the supply drift at tap 0, fine 128 from -267.1 to -253.6 ps/V and the delay at code 0 from 157.8 to 157.3 ps. The tap stayed at 57.2 ps.

## The DCO drifts 0.68 % over temperature at tt

The model took the DCO's temperature drift as one slope through its frequencies at -40 and 125 °C. The bench's new temperature table at tt (schematic, preset codes 15 and 189) reads +746 ppm at -40 °C, +611 at 0 °C, -1887 at 70 °C and -6086 at 125 °C from 27 °C: about -3 ppm/K when cold and -76 ppm/K when hot. The swing of 6832 ppm is more than the 0.5 % that the architecture allows for the sweep. The path's delay at tap 0, fine 128 rises at both ends, by 1.17 ps at -40 °C and 1.67 ps at 125 °C, where the old slope put -1.17 ps at -40 °C. At tt the temperature ramps still hold lock, with offsets of 62 to 96 ppm. Fix: the model interpolates both tables in place of the slope. The drift itself is not fixed, and the flatter bias of design review finding 32 is still needed.

## The FTL tracks faster than 1 MHz

With the tracking bandwidth taken as the largest over steps from one LSB to 100 ppm, the FTL reads 1.82 MHz at tt, at one edge in four with a 55 ppm step, against 1.0 MHz allowed (model, on the parameter set of the `signoff sim` run at tt). Its fine code answers every step within about 17 edges. The earlier figure, 0.99 MHz, came from one step of 3 LSB, read where the mean of eight seeds crossed 1 - 1/e. The tracking gear moves one code every two net votes. As a what-if on the same parameter set (model only, drift and offset not rerun), four votes a code gave 1.21 MHz and eight gave 0.51 MHz. Fix: not made, because the vote count belongs to the RTL and the model's copy of it.

## Shared drivers on the DCO's lines moved its frequency

To cut the loop bench's cost, the control lines that stay still through a run were tied to one kit inverter per level. In the free-running run of the whole top at tt this moved the DCO from -102.0 to -114.5 ppm at the same codes, and the settling run that followed from the shifted fit ran another limit cycle (a two-code cycle of 32 periods in place of the three-code cycle of 48). Every fine and coarse unit returns part of the tank's swing to its line, and on a shared line those currents add, so the line carries many times the ripple of a line with its own inverter. Tying only the DCDL, pulse generator and inj_en lines moved the frequency by less than 0.01 ppm (development runs of the free-running deck at tt, schematic). Fix: in the decks with the transistor DCO its lines keep their own inverters, and only the settling run, whose fitted oscillator reads its lines without loading them, shares the DCO's lines too.

## A forced DCDL step was read from an edge that could not see it

With the DCDL's forced steps cut from two gating periods to one, the settling run at tt read -0.33 and +0.33 for the steps up and down, against -1.00 and +1.00 with two periods. The step comes half a nanosecond after an edge, and that edge's pulse is the first one moved, but its sample comes a DCO period before the pulse, so its decision still reads the unmoved tank. With three DLL decisions in a period that one decision held the vote near zero (development run of the loop bench at tt, schematic). Fix: the decisions of each forced segment are read from the second edge after the step to the first edge after the next one, and the run lasts one edge longer so that the last of them is read.

## The step's first pulse moves 0.5 ps short of the reference

The `step` bench now checks that a 20 ps reference step moves every later pulse by 20 ps within 0.5 ps, read against a run without the step from the same hand-over. At tt the pulse of the step's own edge moved 19.49 ps for the step up and 19.56 ps for the step down, and the shortfall then shrank with the tank's error (19.61, 19.71, 19.79, 19.84 and 19.88 ps on the next injected edges of the step up), so the first edge misses the check by 0.01 ps (development run at tt, schematic). The shortfall follows the tank's distance from the pulse, about 2.5 % of it, so the tank most likely pulls inj_n through the injection switch's gate capacitance. The model takes the pulses to move with the reference. No fix yet, so the bench gives no agreement figure at tt.

## The step bench's run-in was still settling when it was judged

The step bench first put the run-in's first pulse on g's stable point for the deck's frequency offset, with the offset's walk spread evenly over the injected edges. The blanked edge walks by the whole offset and the injected ones pull the tank back, so the tank settled towards another point of its pattern through both gating periods of the run-in, and the loop bench's lock judgement read -19.6 ppm against its 20 ppm limit (development run at tt, schematic). Fix: the run-in starts where the model at the held codes repeats itself for the gating phase that clk_half gives at the hand-over. This gave -13.7 ppm, because the transistors' pattern still sits about 1.3 ps from the model's. A free run whose reference was held still until the edge before the run-in, tried for the old gating phase, ran the tank at -127.2 ppm against -95.3 with the reference running, so the free run keeps its reference running and the gating phase is read from clk_half instead.

## The DCDL forced up at ss is answered the wrong way

In the clean-clone CI run of commit 487e26e the settling run at ss answered the DCDL forced 26 codes up with a net DLL vote of +1.00, which asks for still more delay, while the step down was answered +1.00 as it should be. The CI run of commit 198f06f, with two gating periods a segment and decisions read from the first edge, had answered -0.33 and +1.00. At ss the settling run is not locked before the forced segments (its FTL code spans four codes), so the sample sits up to 4.9 ps from the crossing and drifts with the FTL's limit cycle during the one gating period of the step. The cause has not been traced further. The fix is expected with the FTL's dither (design review findings 37 and 46), after which the segment lengths will be checked again at ss.

## The fine code forced in the in-lock run at ff cannot outvote the window

At ff the in-lock run held by phase, but every post-blank decision of its window already read the DCO as fast (net vote +1.00), because the settling run handed over at +29 ppm with the FTL still pulling in. The two decisions after the fine code was forced 12 codes up were both 1, but they could not outvote the window, so the run was judged not locked. The check stays as it is. At ff the settling run has to reach lock before the hand-over (injection beta 0.12, see the pending lock row).

## Lowering the centre tap left the tank with too little amplitude

With the coil's centre tap moved from vdd to the regulated V_ct (0.75 vdd) and the 2 mA tail kept, the amplitude in the band that carries 4 GHz fell to 0.25 V at ss, 0.29 V at tt and 0.37 V at ff, against the 0.41 to 0.56 V the plan expected (dco bench, development runs, schematic). At V_ct = 1.35 V the oscillator is current-limited, and the loaded tank's resistance is about half the coil's own: at tt and coarse 16 the amplitude was 0.28, 0.41 and 0.53 V at 2, 3 and 4 mA. A larger tail cannot be fixed in the bias, because at ff the top band already reaches 0.505 V on 1.415 V at 2 mA, and the amplitude also follows the band (about f^2) and the bias current's process spread. An amplitude limiter in the core (rectified peak divided to 0.8 against the tank's mean, an OTA pulling the tail's gate through 20 kOhm) went into a limit cycle in the top band: the tail's gate swung between 0.58 and 1.10 V and the frequency moved by thousands of ppm, because the peak detector charges within a cycle and discharges over tens of ns. Fix so far: none; the tail stays at 20 units so that no device exceeds 1.95 V, and an amplitude loop with a detector that settles both ways within a few cycles is still to be built.

## The DCO drifts 1.3 to 1.8 % over temperature

With the coil's loss carrying the top metal's temperature coefficient, the dco bench's sweep from -40 to 125 C in the band nearest 4 GHz moves the frequency by 1.30 % at ss, 1.42 % at tt and 1.80 % at ff (development runs, schematic). The amplitude stays within 4 % over each sweep, because the constant-gm bias is PTAT and the coil's Q falls at about the same rate, so amplitude is not the cause. At tt with a fixed 2 mA tail (ideal bias) the sweep gave 1.63 % with the coil's coefficient and 0.69 % without it, and the fine code made no difference (fine codes 0 and 511 gave the same drift), so about 0.9 % comes from the coil, more than the 0.6 % of sqrt(1 - 1/Q^2) alone, and the rest from the core's devices rather than the fine bank. Fix: none yet; the drift is printed by the dco bench at every corner and by the model bench as model.dco_drift_ppm.

## Bit 0's series node rose to 2.10 V at ff and 125 C

In the dco bench at ff with 125 C and 1.89 V, the minimum device of fine bit 0 saw 2.10 V from gate to channel (development run, schematic). Its gate sits on the node between it and its series cap_vpp, which a diode-connected nfet from vdd held at vdd less a threshold at its lowest; the tank's swing, coupled through the series cap, then carried the node's top about 0.5 V higher, and at 125 C the threshold is lowest. Fix: the diode now hangs from vseries, a tap at 0.83 vdd on the coarse plates' divider, so the node tops out near 1.75 V there.

## The injection switch's well sat 0.115 V below the tank at ff and 125 C

With lvt well ties the switch's well stayed 0.115 V below the tank's peak in steady state at ff, 125 C and 1.89 V, over the 0.1 V that the design allows. It was not a start-up lag: doubling the ties' width made it 0.121 V, because the ties leak the well toward the low tank node through their channel with no gate drive for half of every cycle, and at 125 C an lvt device leaks more than it charges at the peak. A longer lvt tie (L = 1) gave 0.107 V and moved the band table down by 0.9 %. Standard-Vt ties of the same size left 0.050 V there, but at tt and ss they charge the well so weakly that it lags every code change of the dco bench's fine walk: the superposition check rose from 3 to 24 ppm at tt and from 7 to 35 ppm at ss, and the largest fine step to 89 and 95 ppm against the 100 ppm row. Standard-Vt ties twice as wide (W = 12) did not restore the settling either (check 29 ppm, step 88 ppm at tt). Fix: none yet; the lvt ties stay, and the crossing stands open at 0.114 V.

## An initial condition on the tank nodes left V_ct 0.3 V low

The injection deck started its tank from an initial condition of V_ct plus and minus 0.15 V on the two tank nodes. In the operating point those forced nodes, rather than the centre tap, carried the tail's 2 mA, so the regulator's follower sat at its 25 uA floor; once released, V_ct fell from 1.33 to 1.05 V within 2 ns and was still at 1.07 V 5.4 ns later, while the regulator's amplifier slewed (development rerun of the model bench's free-running deck at tt, schematic). The model bench's first run at tt therefore read the tank's common mode as 1.05 V and handed that to the BBPD's sweep. Fix: the injection, model and loop free runs start the tank with the same 4 mA, 100 ps differential current kick as the dco bench, so the operating point draws the tail's current from V_ct; the free-running deck then reads a common mode of 1.32 V.

## The first-cut BBPD does not decide at the lowered common mode

With the tank at V_ct = 1.32 V and 0.28 V of amplitude a side, the model bench's sweep of the DC-coupled first-cut BBPD at tt read bb_b high throughout (1.79 to 1.81 V), so the bench stopped with no turn across the sweep and printed no injection or tracking figure (development run, schematic). Its input pair and kickback cancellation were sized for a tank at vdd. Fix: the BBPD AC-coupled from the tank, as the design review asks (findings 28 and 31); until then the model, step and loop benches cannot run past the BBPD at the new common mode.

## The pulse generator drained the switch's well

The first pulse generator for the standard-Vt switch took its trailing edge and its high level from vwell, the switch's well node in the DCO core. Each pulse recharges inj_n, about 0.4 pC, and the core's two 6 um well ties top the well up only near the tank's peaks. In the pulsegen deck the well settled 0.2 to 0.25 V below the peak (51 uA drawn at tt), and in the injection bench's transistor core, whose tank then swung 0.3 V a side, inj_n's high level fell from 1.77 to 1.24 V over 15 pulses while the pulse widths grew from 40 to 160 ps (development runs at tt, schematic). Fix: the trailing edge now comes from vdd through a pfet stack whose top device a delay chain opens for about 100 ps, after which a 6 um pfet holds inj_n at vwell. The well now gives charge only when it sits above vdd, and the cell refills it from vdd when it sits below (-9 uA at tt, that is into the well).

## The injection bench read its free-running frequency during the V_ct regulator's start

With the regulated centre tap, the injection bench could not fit g at tt: the tank's crossings before each pulse were 0.9 ps off a grid at the free-running period. The deck's free window (3.5 to 5.5 ns) lies inside the regulator's start, where V_ct dips to 1.17 V and then climbs with a time constant of about 8 ns behind its 10 pF, so the period measured there was 0.11 % longer than the one the tank ran at by the time of the pulses (development run of tools/inject_codes.py at tt, schematic). Starting V_ct at its nominal level through the deck's initial conditions did not help: the tail's start still pulls it to 1.17 V, and it reaches 1.34 V only after about 26 ns. Fix so far: tools/inject_codes.py takes a longer run-in (--settle-ns 28) before its free window. The injection deck now starts the tank with a current kick instead of initial conditions on the tank nodes, and with it the benches' own 3.5 ns run-in fits g again: at tt it gave beta 0.199 and 0.272 at codes 7 and 15 against 0.205 and 0.283 after 28 ns, but a stable point 7 ps later (11.1 against 3.7 to 4.5 ps at code 7, common mode 1.323 against 1.339 V), so the free window may still lie in the regulator's settling.

## The pulse generator's pull-up stack stayed shut at ss

With the trailing edge taken from vdd through a pfet stack, the stack's top device is reopened by a delay chain once late_bar is high again. In the injection path deck at ss the delay line leaves ref_d low for only 2.3 ns (its falling edge comes about 2 ns late), and late (1 um reset nfet) and late_bar (two 4 um pfets in series) had not recovered by the next edge, so the chain held the stack shut and only the 6 um hold pfet ended the pulse: widths of 221, 310 and 330 ps at codes 0, 7 and 15 (tb/decks/pulsegen_path.sp at ss, schematic). The stand-in deck, whose ref_d is low for 4 ns, did not show it. Fix: a 3 um reset nfet in LA, 12 um NOR pull-ups and a chain whose last stages are 1 and 2 um, so the stack is open again within the low phase; the path deck at ss then gave 46, 66 and 83 ps.

## The delay line's fine code settled over several edges

In the first cut a fine unit of the delay line was an nfet switch whose source floated, and each fine line carried a gate capacitor of 16 times the switch channel (about 1.1 pF on fine7) against the channels' coupling. Behind the kit inv_1 that drives it in the top, fine7 took 14.2 ns to reach 90 % of vdd, so the line itself, as well as the floating sources, kept the previous code. With the code changed from 64 to 128 half a reference period before the next edge, the first edge read 328.5 ps and the fifth 371.4 ps, and on the way back 339.0 and 347.2 ps (probe deck with the dcdl bench's code-change cases at tt, schematic). Fix: the bank is made of pfet varactors whose source and drain sit on a driven node, each bit with a driver that scales with its varactors and a small line buffer, so no node floats and fine7 draws about 13 fF. The dcdl bench now reads the first and the fifth edge after each of six code changes and fails when they differ by more than one fine LSB. They agree within 0.008 ps at every corner.

## The offset at tt read over 100 ppm after the delay line changed

With the varactor delay line, a development run of the `model` bench at tt (schematic) read an offset of 139.5 ppm, worst at one edge in eight with the supply rising, where the clean-clone CI run of commit 487e26e had read 97.9 ppm. The bench read a DCDL step of 0.374 ps (0.392 before), a tap of 57.17 ps and -258.9 ps/V at tap 0, fine 128, all from chains held at one code whose edges agreed within 0.04 ps. Replays of that run's parameter set (`tb/bench.py model --params`) gave 120.2 ppm as written, 124.6 ppm with the step set to 0.392 ps, and 120.4 ppm with every delay-line figure set to the first cut's (step 0.392 ps, tap 57.2 ps, path 157.3 ps, -253.6 ps/V). The delay line therefore does not cause the excess. The replay of an unchanged parameter set also differs from the run that wrote it by 19 ppm, so the row moves by that much with nothing changed in its inputs. No fix yet. The DLL's TRACK gear at one edge in eight, and the spread between runs of one parameter set, need a look.

## The BBPD's sampling instant followed the tank's common mode

With its input pair on the tank nodes, the BBPD's sampling instant moved 40 to 160 ps per volt of the tank's common mode (design review finding 28), and its input gates followed the tank's peaks to 2.36 V at ff (finding 31). Fix: the inputs are AC-coupled through 53 fF MIM capacitors and biased at about 0.72 vdd from a res_high_po divider. In `tb/decks/bbpd_offset.sp` at tt (schematic) the sampling instant read the same at V_ct = 1.25, 1.35 and 1.45 V to within the search's 49 fs. The lower gate bias moved the sampling instant from 30.4 to 48.2 ps after the clk_s edge at tt, which the injection path's fixed delay must allow for.

## The CML buffer's gates would peak above 1.95 V at the DCO's amplitude

The buffer's 130 fF coupling caps passed about 0.9 of the tank's swing onto gates biased at 0.85 vdd, so the DCO's 0.56 V amplitude would have put the gates near 2.03 V at tt and 2.1 V at ff (estimate from the coupling ratio, not simulated). Fix: 43 fF coupling caps with 20 fF MIM caps from each gate to vss pass about half of the swing. The gates then peaked at 1.84 V at tt in `tb/decks/cmlbuf.sp` (schematic), with 0.61 to 0.74 V p-p of differential output.

## Clock feedthrough lifts dynamic nodes of the BBPD and the divider above the rails

Once the block decks printed the largest terminal voltages of every device, the BBPD showed up to 2.08 V at tt and 2.21 V at ff from drain to source of a clocked feedback pfet in its retiming flops (node previous_hold_p1 against previous_master), and its comparator outputs (set_b, reset_b) reached 2.0 to 2.14 V against vss. The divider showed 2.19, 2.03 and 2.30 V at tt, ss and ff on MN2_1 of its first TSPC stage (gate a1 against drain b1). These are development runs of the bbpd and divider decks (schematic), over their steady windows. The nodes float while a clocked device turns off, and the clock edge couples them 0.2 to 0.4 V past vdd or below vss. None of them touches the tank, and the same flops and TSPC stage were in the first cut. No fix yet: the flops need their clocked devices moved to the rail side or a transmission-gate keeper, and the TSPC's first stage less coupling from its clock onto a1. The terminal-voltage checks in both sets of decks stay failing until then.

## The FTL's delta-sigma added the old fraction's carry to the new code

The first cut of the FTL's delta-sigma kept its carry in a register clocked at the end of each gating period and added it to the accumulator's integer part as it stood after every decision. A tracking gear that dithers across an integer then pairs the integer below with the carry of a fraction near one, and the integer above with none, and the other way round. At tt, one edge in eight, the accumulator moved between 188.94 and 189.06 while the code lines alternated between 188 and 190, a two-code swing around a mean that needed none (noiseless model, development run). Fix: the code lines carry the accumulator plus the delta-sigma's residue, rounded down, so they follow the accumulator at once and differ from it by less than one LSB.

## One LSB held for a gating period bounds the FTL's dither

With the decisions in flight discarded and a delta-sigma updated once per gating period, the FTL's limit cycle left 0.96 to 2.4 ps p-p at the sample at tt, down from 1.6 to 4.4 ps (noiseless model, whole limit cycles, the FTL's codes replayed with the DCDL held, schematic parameters of the clean-clone CI run of commit ed7f87e). A 41 ppm code held for one gating period moves the sample by about 1 ps at one edge in four and beta 0.25, and the accumulator's own wander of a few tenths of an LSB, which follows the DLL's one-code dither through the FTL's decision threshold, makes that step occur both up and down whenever it crosses an integer. The architecture's 1.0 ps share needs a smaller LSB (20 ppm or less) for that reason, and the delta-sigma cannot update faster without the aliasing of design review finding 46. Fix: not made in the logic. The LSB belongs to the DCO.

## ALIGN's early-to-late turns are a whole period apart

The plan's ALIGN search took two successive early-to-late turns of a climb to be half a DCO period apart, because a pulse holds either crossing of the tank. With the climb slow enough for the injected tank to follow (64 codes per 16-cycle window), the tank keeps the crossing it holds, so the sample meets a rising crossing once per DCO period of delay. In the model at tt and 121.875 MHz the two early-to-late turns lay 640 codes apart, a whole period, with a late-to-early turn between them (model, parameter set of the clean-clone CI run of commit ed7f87e). A climb through two such turns also costs up to two periods of climb, about 25 windows at ff. Fix: the search stops at the first early-to-late turn after a late-to-early one, half a period apart, or at the second early-to-late turn when it meets one of those first. k at the stop follows from its position over the half period and the pulse's delay at code 0, and the pulse jumps back by whole half periods, which leaves the tank where it is.

## The first ALIGN window read a tank still pulling in

At ff, 128.125 MHz and one edge in two, the first search window at code 0 read the tank while it was still pulling in from the INJECT presets, so the climb saw a late-to-early turn 120 codes early and took the half period as 256 codes against 378 (model, same parameter set). Fix: the first search window lasts 32 cycles, as the gear window after a jump does.

## FINE took 16 to 20 us

FINE stepped 3/4 of the offset at a 45 ppm LSB, which is 0.68 of it at the measured 41 ppm, so it took five measurements of about 3.1 us each, and it waited up to 3 us for its first count window to give the offset's sign. Lock took 48.98 us at tt and 49.24 us at ss in the clean-clone CI run of commit 487e26e (model). Fix: FINE steps 0.95 of the offset at 45 ppm and takes its first step without the count when that step is at most 160 codes, going down, because BAND leaves the DCO fast unless it ends slow on code 1. A larger first step still waits for the count. Without that wait a start 1.1 % slow stepped the wrong way, its beat aliased past the edge rate and looked slower, and FINE left at -3.1 % (logic bench, FINE from -1.10 %).

## A lock point out of both neighbouring taps' reach kept the port's tap size

ALIGN measured the tap size by aligning again one tap away. A lock point whose fine code lies between 255 less the tap size and the tap size (108 to 147 at tt, 92 to 163 at ss) is out of both neighbours' reach, and there ALIGN kept the port's value, which TRACK then used at a fine rail. Fix: such a point is measured half a DCO period up, where the pulse meets the other crossing at the same phase, and a whole period up if that point is out of reach too; the pulse then returns to the lock point's codes. Each measured point is averaged over 8 windows rather than 16, which keeps the measured size within 2 codes of the model's. Reach is judged at the port's tap size, so with the port 20 % long (176 codes against 147) ALIGN once saw no reachable neighbour at the lock point or at either shifted point and kept the port's value (logic bench, cold start with the long port). When the port's size finds no reach there, ALIGN now tries the nearer neighbour from its rail, and the gear walks in to the true point.

## The DLL's TRACK gear lagged the supply ramp at one edge in eight

With the larger TRACK step taken only from the fifth window of one sign, the DLL at M = 8 moved one fine step a window (0.38 ps/us at tt) while the path drifted 0.46 ps/us, so the lag grew for four windows before each catch-up. The FTL read the lag as frequency error, and model.offset_ppm at tt read 124.6 ppm (model bench replay on the schematic parameter set of the clean-clone CI run of commit ed7f87e, noise seed 1), 87 to 125 ppm over seeds 1 to 6. Taking the larger step from the second window of one sign cut the ramp to 44 to 75 ppm, but under BBPD noise at rest a quarter of the DLL's moves then became 4 codes. Fix: the larger step from the second window of one sign, and only when the window's sum reaches a net 32 votes, which at one edge in eight a lag of a step or more gives and noise at rest seldom does.

## The DLL's larger step stopped 4 codes off in the per-edge checks

The first count for the larger TRACK step was half the window's clk_half cycles, which is 32 votes at one edge in eight but 16 of 48 at one edge in four. In the noiseless per-edge checks (`tb/logic/logic_checks.sv`, ALIGN starts at +150 and -150 ppm, one edge in four) the larger steps during the FTL's pull-in carried the DLL to a code 4 steps from where single steps settle. There its votes cancelled exactly over a three-code limit cycle of the FTL, so it stayed, and the fine code spanned more than one code in 97 % of the windows against the check's 30 %. Fix: a fixed count of 32 net votes, which at one edge in four asks for two thirds of the window, and which the 16 votes at one edge in two never reach.

## The in-lock run drifted 800 ppm while the switch's well charged

With the new core and pulse generator merged, the loop bench at tt settled with the fitted oscillator but the in-lock run on transistors ran 804 ppm off 32 f_ref, and its sample moved 52 ps through the window. The injection switch's well (inj_well, with the pulse generator's 9.8 pF on vwell) starts at its operating point, about V_ct plus 70 mV, and charges from the tank's peaks with a time constant of about 200 ns. Its junctions sit on the tank, so the DCO moved 3.2 ppm per mV of well: a 60 ns free run of the whole top drifted +330 ppm with the well rising from 1.39 to 1.43 V, and runs started at 1.50 and 1.60 V moved towards about 1.56 V from both sides. The free-running run that sets the presets and fits the oscillator read the frequency of an unsettled well, and the in-lock run started from it. The loop bench now runs the free run twice: the first finds the tank's peak, and the second starts the well there and writes the state that the in-lock run starts from, the well and V_ct included. The tt loop then held in both runs. The well still settles about 40 mV below the peak, and the step and model benches start it at a fixed estimate (listed as `well_settling`).

## The settling run found its limit cycle in the pull-in at ss and ff

With the FTL's fractional tracking gear the fine code can hold one value for tens of periods, so at ss and ff the settling run's latest whole limit cycle of the code (a change and the next change between the same two codes in the same direction, at least 16 periods) lay at edges 10 to 30 and 9 to 41, inside the pull-in from the 30 ps start, and the run was judged there (-49 and -48 ppm, samples within 5.9 and 11.1 ps) and found unlocked. At tt a later cycle (edges 37 to 65) was found and held. The judgement was not changed; a settling run long enough for the slower FTL to show a whole cycle after the pull-in costs about 4.6 CPU s a period (listed as `settle_window`).

## The divider stopped dividing at slow transistors, -40 °C and 1.71 V

Runs of the whole top at ss, -40 °C and 1.71 V gave the DCO 0.14 to 0.23 V a side in the bands that BAND visits, and div64 counted no band correctly. From a supply ramp it gave one edge in the whole run, so BAND would reject every trial bit and end on code 0. The divider deck driven at 0.23 V a side there gave a single div64 interval of 296 tank periods, while at 0.41 V it counted. The cause was the input stage, a self-biased standard-Vt inverter. At that crossing the two thresholds add up to about 1.65 V, so the inverter biased at its switching point was nearly off and had a gain of about 1 at 4 GHz, and the next two inverters, coupled directly, never crossed the squaring stage's threshold. The divider decks had driven 0.41 to 0.56 V a side and run only at tt, ss (125 °C) and ff, where the same stage still had gain.

Fix: three gain stages of lvt devices, each behind its own coupling capacitor with its own feedback bias, and the decks drive the DCO's own amplitude (0.10 to 0.56 V a side). lvt devices alone were not enough. Directly coupled lvt stages sat off each other's switching point once the swing grew, so the squaring stage stuck or gave clock0 a duty cycle of 26 %, and 2/1 um stages lost their gain to the coupling capacitors and wiring. The `divider` bench's row `divider_cold` now holds the count at that crossing, and the divider deck counts at every crossing of supply, temperature, process and passives within each crossing's band range (`doc/notes/divider.md`). The cell's power rose from 1.08 to 1.78 mW at tt, 0.1 mW of it for a gate-only load that balances the tank_n side.

## Lock from enable slowed to 58 us after the divider's repair

The divider with lvt gain stages loads each tank node with 9.3 fF against 4.3 fF, so at the same codes the DCO runs 950 to 1800 ppm lower, 21 to 31 fine codes. FINE stepped 0.95 of the offset at a 45 ppm LSB, which is 1.2 to 1.4 times the offset at the corners' 56 to 65 ppm, so it stepped past the target and its turn rule then stepped the wrong way: FINE took up to 22.8 us at tt and 24.1 us at ss (development run of the model bench at commit 09c67af, model). ALIGN's search sees each turn late by the tank's lag behind the climb, up to 0.15 DCO periods on a first turn met while the tank still pulls in, and its stop rule (the lowest turn at least 0.125 periods above code 0) then took the turn at half a period from some starts. Lock from enable came to 52.7 us and no held lock from one start at tt, 58.3 us at ss, and no held lock from four starts at ff (clean-clone CI run of commit 50c4d54, model).

Fix: FINE steps 0.95 of the offset at 65 ppm, the largest fine LSB of the corners, and ALIGN takes k = 1 at the lowest turn seen at least 0.25 periods above code 0. The architecture's 0.2 periods, which leaves out the lag, ended 7 of 27 ff starts at half a period (model, noise seeds 1 to 3). With the new FINE a lock point 9 codes from the neighbouring tap's rail showed that the tap size measurement kept a port's size 20 % short when the neighbour's point lay past the rail (logic bench, cold start at one edge in two and 121.875 MHz); such a measurement now starts again half a period up. The model bench's starts then lock in at most 43.5 us at tt, 46.3 us at ss and 49.8 us at ff (development runs of commit 09c67af with these changes, model), and noise seeds 2 and 3 give at most 46.3, 47.9 and 52.4 us.

## CI stopped the loop and step benches at their time-outs

CI's run of commit 863f990 ended SIGNOFF FAIL after 88 minutes of sign-off, with no failed row: the loop bench at tt and ff passed its 60-minute time-out and the step bench at ff its 30-minute one, so those runs gave no figures. The same benches had printed 3440 CPU s for the loop at ss and about 1750 CPU s a corner for the step bench in that run, and 3049 to 3238 and 1477 to 1610 CPU s in the clean-clone run of the same commit, where they finished. The circuits and benches were those of runs that had printed 1809 to 2004 and 451 to 465 CPU s a corner (clean-clone CI runs of commits 35ec428 and 487e26e). The machine ran every bench about twice as slowly: the logic bench of commit 09c67af, run alone, printed 111 CPU s against 57 in its own CI run, and the loop bench at tt, run alone under `signoff sim`, printed 2878 CPU s against 1721 in the cost table, with the same lock, spur, jitter and power as before. The time-outs had been set at about 1.1 times the slowest runs of the slow machine.

Fix, a stopgap: the time-outs were raised to 1.5 to 2.2 times the slowest printed run (`doc/bench_cost.md`, section Time-outs), so that CI ends with every figure. This does not mend the cause. The loop's 51 to 58 CPU minutes a corner on that machine are over the 40 allowed a bench and corner, within which a 60-minute time-out would be enough; the loop's cost has to be cut by about a third (`ci_cpu_budget`), and its time-out then goes back to 60 minutes.

## A cold start with TAP_SIZE at its reset value ended away from k = 1

TAP_SIZE reset to 100 codes, about a third short of the DCDL's taps of 150 to 161 codes over the corners (model bench). A cold start from enable has only the registers' reset values, and ALIGN uses the port's size before it measures one: the search carries to the next tap with it, and the tap size measurement moves to the neighbouring tap by it and judges reach with it. Each carry then moved the pulse by the climb step plus the port's error, while the search counted the step alone, so the count of half periods from code 0 erred and the climb could pass the quarter period within which g holds the tank on its crossing. The model bench gave every start the corner's own tap size, which a chip from reset does not have, so it did not show this. With every register at its reset value but CONTROL and RATE, the model rows replayed on the parameter sets in `tests/cases` held no lock one DCO period after the sample in 1, 1 and 20 of 36 starts at tt, ss and ff (noise seeds 1 to 4); the ff starts ended at 0.54 periods. With seeds 1 to 10 (development runs of the model on the same sets, 90 starts a corner) 2, 5 and 48 starts missed, ending at 2.05 periods at tt, 1.53 at ss, and 0.54 or 3.04 periods or in cal_fail at ff.

Fix: TAP_SIZE resets to 165 codes, in the register port and the model's copy. A port short of the tap is the harmful side. In development runs of the model on the same sets (90 starts a corner, seeds 1 to 10, commit bc71968) a cold start held k = 1 at ff with the port from 0.93 to at least 1.33 times the tap, at tt from 0.78 and at ss from 0.75; with the DCDL's uneven tap steps at tt scaled to each corner's mean tap, and to 1.1 times it, every start held k = 1 at 165 as well. The model bench's lock rows now run cold starts at the reset values over noise seeds 1 to 4 and count the starts without a held lock at k = 1 (row `lock_cold_start`), and the logic bench runs two cold starts at the reset values on the tt and ff sets. Lock within 50 us still misses at ff, where the starts take up to 52.4 us (`lock_time` in the pending list).
