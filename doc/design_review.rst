Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was shown with a failing case,
and each is fixed in the architecture. The last column names the test or run in
this project that covers the fix, or says that the part is not built yet (those
parts are listed in ``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After the coarse band search the DCO can still sit 0.5 % off, outside an
       injection lock range of about 0.1 to 0.35 %. The DCO slips, ALIGN chases a
       rotating phase and TRACK never pulls in.
     - high
     - A FINE state between BAND and INJECT steps the fine code until the
       free-running beat seen by the BBPD is slow enough. The model's g is periodic
       and the lock range comes from the measured g.
     - Logic bench cases starting FINE at +-0.64 % and +-1.1 % (exits at +48, -28,
       +91 and -26 ppm, then lock). The model's lock time from mid-scale does not
       meet its row yet (listed).
   * - 2
     - Lock judged from the frequency count cannot see a slipping DCO, because
       inside injection lock the count is exactly 256.
     - high
     - Lock is judged from the BBPD (DLL decisions alternating, FTL decisions
       reversing 8 times). Loss of lock uses same-sign DLL decisions, a code at a
       rail, or a gross count error.
     - Logic bench case with the DCO pushed out of the lock range (lost_lock, then
       relock through BAND and FINE); supply ramps and temperature sweeps with no
       false loss of lock. The model's drift run counts slips (``model.drift_lock_held``).
   * - 3
     - A DCDL step of up to 2 ps hides the FTL's signal (0.3 ps per 50 ppm), so
       the FTL stalls 167 to 330 ppm off.
     - high
     - DCDL fine step at most 0.5 ps at every corner, with an 8-bit fine load.
     - DCDL bench (``tb/decks/dcdl.sp``) at tt, ss and ff; ``loop.dj_pp_ps``.
   * - 4
     - Trapezoidal integration slows the tank by (wh)^2/12. Codes found at one
       step and used at another are off by about 1200 ppm.
     - high
     - One maximum step of 2 ps for every run whose codes feed another and for
       the whole loop.
     - The ``loop`` bench prints the step of its preset runs and of the loop run,
       and fails when they differ.
   * - 5
     - A settling band of 2 ps lies inside the loop's own dither, so settling time
       after a phase step depends on the dither phase.
     - medium
     - Steps of both signs at the same gating phase, settling as a fitted time
       constant, peak error from the first injected edge.
     - The ``step`` bench: steps of each sign two gating periods apart at the
       same gating phase, each edge compared with the same edge of the gating
       period before the steps, an exponential fitted over the eight edges of
       each sign, transistors against the model at the same codes.
       ``tests/test_step.py`` holds a known exponential and a wrong beta.
   * - 6
     - With the DLL locked at k = 2 periods, the supply ramp moves the delay by
       70 ps and runs the DCDL out of range.
     - high
     - Lock point at k = 1, DCDL range at least 2 T_dco at ff and 1.89 V.
     - DCDL bench range at ff; the ALIGN tap search from code 0
       (``rtl/dll_control.sv``); the ``model`` bench's drift run, which takes the
       path's measured supply and temperature drift; the model's lock judgement,
       which counts a start as locked only with the pulse within a quarter
       period of one period after the sample (``tests/test_model.py`` holds
       locks at 1.5 and 2 periods that must fail).
   * - 7
     - A lock window of 4.1 us costs about 46 CPU minutes on transistors.
     - high
     - Lock judged from the waveforms over the latest whole limit cycle of the
       FTL code in the settling run, spur and jitter from 12 periods in lock.
     - The ``loop`` bench, which prints the CPU time of every run (see 16 and 25).
   * - 8
     - The injection switch is worst at ff and 125 C, where its threshold has
       fallen by about 0.14 V and it loads the tank.
     - medium
     - Switch sized at ff, 125 C, 1.89 V.
     - ``dco`` bench (``inj_off_pct``). Its crossing run at ff, 125 C, 1.89 V gave
       0.23 % of the tail (schematic).
   * - 9
     - A minimum nfet gate switches 116 to 133 ppm, over the 100 ppm fine-step
       limit.
     - high
     - The two smallest binary bits use a reduced unit, designed near 45 ppm.
     - ``dco.fine_step_ppm`` at each corner and with mismatch.
   * - 10
     - BAND flagged cal_fail for a target that the top band reaches only at the
       end of its fine range.
     - medium
     - cal_fail only when FINE cannot reach its bound.
     - Logic bench cases with the target at the top band's fine end (coarse 0, fine
       412, locked) and with a DCO that no code brings in (cal_fail).
   * - 11
     - A DLL updating every gating period fights the FTL: 6 to 13 ps of jitter and
       up to 220 ppm of offset.
     - high
     - In TRACK the DLL runs at least 16 times slower than the FTL and moves the
       fine DCDL code only; FTL fast gear at most 4 LSB.
     - Built in ``rtl/dll_control.sv`` and ``rtl/ftl_control.sv``; ``loop.dj_pp_ps``;
       ``model.offset_ppm`` with quantized codes (not met yet, listed).
   * - 12
     - Pulses of 110 ps pull the DCO in one direction only, so no stable point
       exists.
     - high
     - Pulse widths 35 to 75 ps, default about 55 ps.
     - Pulse generator bench (``tb/decks/pulsegen.sp``); the ``model`` bench
       measures g at pulse codes 7 and 15 at each corner, each with a stable point
       (beta 0.25 to 0.32 at code 15). Code 0 is not measured yet.
   * - 13
     - A recursion without phase wrapping and with a linear g reports lock where
       the circuit never locks.
     - high
     - Phase wrapped modulo T_dco in the model's detector, g tabulated over a
       whole T_dco/2.
     - ``tests/test_model.py``: a start 0.3 % out with FINE disabled slips and stays
       unlocked.
   * - 14
     - The tank peaks near vdd + 0.22 V, which forward-biases the switch's
       junctions when its n-well sits at vdd.
     - medium
     - The switch's well is biased so no junction forward-biases by more than
       0.1 V.
     - ``dco`` bench, which prints the largest terminal voltages. The well follows
       the higher tank node. Its crossing run at ff, 125 C, 1.89 V still gave
       0.124 V of forward bias, which is listed as open.
   * - 15
     - How the DLL crosses from one tap to the next was undefined, and a linear
       code map jumps back about 8 ps.
     - medium
     - ALIGN picks the tap that centres the lock point in the fine range; TRACK
       moves the fine code only and re-centres it by the tap size at a rail.
     - Logic bench case that forces a tap change in TRACK (tap 0 to 1, no step over
       4 fine steps, no slip).

Second review
-------------

These cases were found by reading the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - During the 100 us supply ramp the path drifts 35 ps, so almost every DLL
       decision has one sign and 16 in a row declare loss of lock.
     - high
     - Count one decision per DLL update and set the limit above the longest
       legitimate correction (for example 128 updates).
     - Built in ``rtl/lock_monitor.sv``: one vote per DLL update, limit 128. Logic
       bench supply ramps and temperature sweeps at every gating rate.
   * - A2
     - Started mid-scale, the bang-bang DLL settles at two DCO periods or more,
       where supply drift outruns its slew.
     - high
     - ALIGN starts at DCDL code 0 and searches upward only to the first stable
       alignment.
     - Built in ``rtl/dll_control.sv``. In the development deck started in INJECT
       (behavioural blocks) the search stopped at the first stable point, which was
       1.5 DCO periods because the jump to tap 0 moved the tank to its other crossing.
       The drift model is not built yet.
   * - A3
     - A pulse-width write in TRACK moves the pulse centre by up to 20 ps and the
       FTL detunes the DCO by 500 to 700 ppm before the slow DLL catches up.
     - high
     - On a width write, freeze the FTL and run the DLL in ALIGN's fast gear
       until its decisions alternate.
     - Built: a width or rate write in TRACK freezes the FTL and runs ALIGN's fine
       gear. Logic bench cases: pulse width 7 to 12 and rate 1 to 2 written in TRACK.
   * - A4
     - The whole-loop run ends before the TRACK DLL updates once, so an inverted
       DCDL polarity would still pass lock, spur and jitter.
     - high
     - Add a short transistor run in ALIGN's gear from a few DCDL steps off on each
       side, and force one DLL step in the jitter window.
     - The ``loop`` bench's settling run forces the DCDL about 10 ps up and, after
       two gating periods back at its own code, 10 ps down, two gating periods
       each (``correction_dcdl_up``, ``correction_dcdl_down``). That run has the fitted oscillator in place of
       the transistor DCO; on transistors only the fine code is forced, and no
       short ALIGN run exists (both listed).
   * - A5
     - FINE exits with up to 500 ppm left, ALIGN absorbs it as 14 ps of DCDL, and
       TRACK gives it back only at the DLL's slow rate, past the 50 us budget.
     - high
     - FINE exits within about 100 ppm, with its step from the measured beat
       period; TRACK acquisition budgeted from the DLL's slew at M = 8.
     - FINE is built and exits within 26 to 91 ppm in the logic bench. The model's
       lock time is 45.8 us at tt and 48.8 us at ss, and at ff the starts at
       128.125 MHz end in ALIGN with cal_fail (listed).

Review of the first loop
------------------------

The first-cut blocks, benches, logic and development records were read again
once the first whole-loop runs existed, and the changed plan was read once more
after that. These findings change the loop bench, the blocks or the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The whole transistor loop costs 5 to 13 CPU seconds per simulated ns, so a
       run that settles and then holds lock takes one to two hours a corner.
     - high
     - The ``loop`` bench runs in two parts: a settling run with an oscillator and
       divider fitted at the corner (the other blocks on transistors), and a short
       in-lock run with every block on transistors.
     - The ``loop`` bench prints the CPU time and step of every run
       (``cpu_s_settle``, ``cpu_s_inlock``, ``step_ps``, ``settle_step_ps``).
   * - 17
     - Started in TRACK with a 30 ps phase error, the FTL's fast gear reads the
       injection pull-in as frequency error and walks 8 codes the wrong way.
     - high
     - start_state 2 holds the FTL for 8 post-blank decisions; start_state 3 starts
       in the tracking gear. The settling run starts 30 ps off in TRACK's tracking
       gear (start_state 3), because ALIGN's fine gear needs over a microsecond of
       settling run; no short ALIGN run of its own shows the trim yet (listed).
     - Logic bench cases: TRACK start with +-30 ps. ``loop`` settling run.
   * - 18
     - The lock judgement was tighter than the loop's own limit cycle and blind to
       a lock on the falling crossing or at k = 0.
     - high
     - Lock is judged over whole gating periods: frequency within 20 ppm, every
       sample within T_dco/8 of a rising crossing that lies one DCO period plus
       the injection lag before the pulse, decisions of both signs at the FTL and
       the DLL, and codes within their dither (three codes each).
     - ``tests/test_measure.py``: a code move that shifts the phase passes, a lock
       on the falling crossing and one at k = 0 fail.
   * - 19
     - The DLL never acted in the transistor run, and the alignment rested on a
       typed-in lag and aperture table.
     - high
     - The bench measures the injection lag (stable point of g) and the BBPD's
       sampling instant at its corner, and the DCDL preset comes from the path
       delays, with the fine slope from chains held at one code each; the settling
       run forces the DCDL code about 10 ps up and down; the in-lock run forces
       the fine code 12 codes up. Each must be answered by
       decisions of the correcting sign.
     - ``loop`` bench: ``correction_dcdl_up``, ``correction_dcdl_down``,
       ``correction_fine``.
   * - 20
     - Spur and jitter were printed from runs that never locked.
     - medium
     - They are printed only when the in-lock run holds lock through its window.
     - ``tests/test_measure.py``: an unlocked record gives no spur or jitter.
   * - 21
     - The DLL's TRACK gear moves one fine step per 16 gating periods, too slow for
       the supply ramp at one edge in eight; the FTL turns the lag into 200 to 550
       ppm.
     - high
     - A second TRACK step of 4 codes after 4 windows of one sign (1.8 ps/us at
       M = 8), single steps at rest.
     - Logic bench supply ramps at every rate with no slip. ``model.offset_ppm`` is
       still 450 ppm at tt in the model's ramp (listed).
   * - 22
     - With the centre tap on vdd the tank peaks at 2.21 V (tt) and 2.36 V (ff),
       past the 1.95 V the models cover; the bias current rises 40 % to 125 C.
     - high
     - A regulated centre-tap feed near 1.4 V and a flatter bias were designed, but
       at 1.33 V the injection's beta fell from 0.26 to 0.09 at tt and the settling
       run's ALIGN had not converged after 665 ns, so they are not in the loop yet.
     - Not met yet (listed as dco_tank_peak and bias_temperature).
   * - 23
     - Injection bandwidth was known only at tt, from an ideal pulse source.
     - high
     - g is measured with the transistor pulse generator at every corner.
     - ``model.inj_bw_mhz``: 7.2, 5.8 and 7.8 MHz at tt, ss and ff (``model``
       bench runs started directly).
   * - 24
     - The BBPD, divider and CML benches drive 0.3 V a side, while the DCO delivers
       0.41 to 0.56 V.
     - medium
     - Re-run them at the DCO's amplitude and common mode.
     - Not done on the cells in the loop (listed with the common-mode repair).
   * - 25
     - The in-lock run cannot wait for a DLL update, and a settling run on
       transistors with a behavioural oscillator still costs 3,000 to 7,000 CPU s
       at the 2 ps step.
     - high
     - Corrections are shown by the sign of the next decisions after a forced
       offset. The settling run has no LC tank, so it takes a 25 ps maximum step;
       its cost was measured before its length was set (0.8 s per simulated ns at
       tt, against 6 s for the whole loop on transistors).
     - ``loop`` bench CPU time of each run.
   * - 26
     - A fixed drop to lower the common mode starves the PMOS switch at ss.
     - high
     - A regulated feed rather than a fixed drop; the switch widened for ss.
     - Not in the loop yet, see 22.
   * - 27
     - The coarse bank's off plates, biased at vdd, swing to 2.05 to 2.27 V.
     - medium
     - Off plates biased from V_ct.
     - Not in the loop yet, see 22.
   * - 28
     - A DC-coupled BBPD's sampling instant moves 40 to 160 ps per volt of common
       mode, so an error in the fitted tank's DC level moves the trimmed DCDL.
     - medium
     - The fitted oscillator takes its common mode from the whole top's free-running
       run, and the bench measures the BBPD's sampling instant with a test sine at
       that common mode and amplitude.
     - ``loop`` bench: ``tank_common_mode_v`` and ``sampling_delay_ps``.
   * - 29
     - Codes and tank phase alone do not start a transistor tank in lock: with
       UIC every other node starts at 0 V, and without it the coil carries about
       0.2 A at the operating point.
     - medium
     - The in-lock run starts with UIC from the deck's own operating point, and
       the DCO, coil, bias, divider and output buffer from a state written at a
       differential peak of the free-running run, where the coil's current is near
       zero, and the coil's currents are set from that state. That run starts at
       the middle code from its operating point and writes the state before any
       code change. The hand-over is at the matching phase
       after a post-blank sample, the logic wrapper drives the hand-over codes from
       t = 0, and the logic resumes in TRACK at the same gating phase. One gating
       period passes before the judged window.
     - ``loop`` in-lock run: the count of every reference period in the window,
       and the blanked edges continuing the settling run's pattern.

Review of the corners
---------------------

The landed design after the first loop, the two-run ``loop`` bench, the logic,
the model, the ``model`` and ``step`` benches and three faults was read again
with DC sweeps of the injection switch, a bandwidth sweep of the model's FTL,
timing variants of the whole-top deck and a repeat of the ``loop`` bench at tt.
The changed plan was then read once more (findings 42 to 46), and one finding
came from that review's own loop run (47).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The hvt injection switch, its well at the tank's peak, carries 0.45 to
       0.56 V of body bias while it conducts: 3.7 mS at ff against 9.4 at tt with
       the gate at 0 V, and almost nothing at V_ct = 1.4 V with the real pulse's
       0.3 to 0.5 V bottom. This is the beta of 0.12 at ff.
     - high
     - A standard-Vt switch of about 60 um, a pulse generator that pulls inj_n
       within 50 mV of ground, and g measured with the transistor pulse generator
       at every corner and code.
     - Built: a standard-Vt pfet_01v8 of W = 60 um (nf = 12), well on
       inj_well, and a pulse generator whose output stage takes its high level
       from that well. ``tools/inject_codes.py`` (transistor pulse generator into
       the transistor core) finds a stable point of g at codes 0, 7 and 15 at
       every corner, beta 0.087 to 0.283. The ``model`` bench prints beta and
       ``model.inj_bw_mhz`` at every corner. inj_n reaches within 50 mV of
       ground only at the wider codes (listed as ``injection_switch_svt``).
   * - 31
     - Fine MOS capacitors see up to 2.31 V gate to channel, the off coarse
       pull-downs 2.30 V, the lvt pair 2.16 to 2.3 V drain to source, and the
       BBPD's input gates 2.36 V.
     - high
     - V_ct regulated near 1.35 V, off coarse plates near 1.0 V, the BBPD
       AC-coupled, the 2 mA tail and pair kept.
     - Built: V_ct at 0.74 vdd from a native-Vt follower under an amplifier
       with 11 pF of MIM, off coarse plates at about 1.0 V, the BBPD, divider and
       CML buffer AC-coupled. The ``dco`` bench prints every core and bias device's
       largest terminal voltage at every corner, at most 1.93 V. The BBPD's
       retiming flops and the divider's first TSPC stage still reach 2.03 to
       2.30 V by clock feedthrough in their decks (listed as
       ``block_benches_at_dco_swing``).
   * - 32
     - The DCO drifts -97 ppm/K at ff and -16 ppm/K at ss, and the model
       extrapolated the slope at the corner's own temperature over 165 K, which
       runs the fine code to its rail (offset 6783 ppm, drift_lock 0 at ff).
     - high
     - The model takes the DCO's frequency and the path delays at three or more
       temperatures as a table; a flatter bias and V_ct at 1.35 V.
     - The ``model`` bench takes the DCO's frequency at -40, 0, 27, 70 and
       125 °C and the path's delay at -40, 27 and 125 °C, and the model
       interpolates them and refuses a temperature outside the table (tests in
       ``tests/test_model.py``). V_ct is regulated and the tail tracks the coil's
       Q, so the amplitude moves under 4 % over the sweep, but with the coil's
       temperature coefficient the DCO drifts 1.3 to 1.8 % over the sweep
       (``model.dco_drift_ppm``, listed as ``dco_temperature_drift``).
   * - 33
     - A DCDL fine unit's source floats, so the delay on the first edges after a
       code change is stale (201.2 then 226.4 ps at code 128), and the ``model``
       bench read its fine step and tap there.
     - high
     - Fine units that leave no node floating; the ``model`` bench reads delays
       from chains held at one code.
     - Built: the fine units are pfet varactors driven from scaled inverters, so
       no node floats. ``tb/decks/dcdl.sp`` prints the delay on the first and
       fifth edge after six code changes and fails when they differ by more than
       one fine step (0.008 ps at most at tt, ss and ff). The ``model`` bench's
       held-code check stays.
   * - 34
     - The pulse width and depth track process: 39.8 to 87.4 ps at ss and 29.3
       to 60.4 ps at ff, bottoming at 0.44 to 0.50 V.
     - medium
     - A stronger output stage and width cells starved from a flat bias, so the
       default code holds 45 to 60 ps at every corner.
     - ``tb/decks/pulsegen.sp`` loads inj_n with the real switch on a tank at
       V_ct and prints width and bottom at every code and corner. The default
       code does not hold 45 to 60 ps at every corner, and no code map is built
       in the logic (listed as ``pulse_width_corners``).
   * - 35
     - ``locked`` is an AND of momentary terms, so a slipping tank shows locked
       and lost together, and the DLL's settled term drops 1600 times in the
       model's temperature ramp. A second loss after an auto-relock sets no
       status bit.
     - high
     - Lock qualified over several consecutive clean count windows and settled
       DLL windows, cleared on any loss; the sticky bit set from a one-cycle loss
       event.
     - ``rtl/lock_monitor.sv`` and its copy in the model. Logic bench
       cases: a second push after relock is reported (passes); the supply and
       temperature ramps never drop the flag (pass); a tank slipping at 1.5 and
       4 times the lock range's edge still raises the flag (listed misses, and
       listed as ``logic_lock_flag``).
   * - 36
     - ALIGN's search decided the crossing from one window and jumped back a
       fixed two taps, which lands 30 to 57 ps late at ff and 128.125 MHz.
     - high
     - Climb to the next early-to-late turn, take the half period from two
       successive turns and choose k = 1 from that spacing.
     - Built: the search climbs from code 0 to the first early-to-late turn after
       a late-to-early one (half a period) or after another early-to-late one (a
       whole period, since the injected tank follows the climb), counts k at the
       stop from the half period and jumps back to k = 1 by whole half periods.
       ``tests/test_model_logic.py`` replays ff and ss cold starts against the
       RTL; the logic bench starts at 121.875 and 128.125 MHz at every gating
       rate.
   * - 37
     - The FTL acts one decision late, which gives a three-code limit cycle, and
       one 41 to 50 ppm LSB leaves about 1.3 ps at the sample, so dj is 3.09 ps
       at tt.
     - high
     - Discard the decisions in flight, take every post-blank decision, and a
       delta-sigma fraction or an LSB of 20 ppm or less.
     - Built: decisions in flight after a whole-LSB move are discarded, every
       post-blank decision is used at one edge in two, and six fractional bits
       drive a first-order delta-sigma (``tests/test_ftl.py``). The model prints
       ``model.ftl_excursion_ps`` and ``model.ftl_dj_ps``; the FTL's share is
       still 2.1 to 2.9 ps against its 1.0 ps (listed as ``logic_ftl_dither``).
       ``loop.dj_pp_ps`` at every corner.
   * - 38
     - ``track_bw`` was the response time to a 3 LSB step, so the limit was met
       or missed by the choice of step, and a rate that never responded read 0.
     - medium
     - The largest bandwidth over gating rates and disturbances from one LSB to
       the FINE exit error, with the detector's gain at the loop's own jitter; a
       rate that does not respond fails.
     - ``model.track_bw_mhz`` by that rule, with tests that a rate that
       never responds fails and that the row does not hang on one step. With the
       fractional FTL it reads 0.2 to 0.5 MHz (development runs of the
       ``model`` bench).
   * - 39
     - Spur and jitter were printed at ss and ff from the in-lock window alone
       although the settling run failed; the fine-code correction was read from
       one decision; the ``step`` bench never checked that its pulses moved.
     - medium
     - Spur and jitter only when both runs are locked; the correction read from
       at least two post-blank decisions against the unforced run; the step's
       pulse shift measured.
     - ``measure.loop_figures`` gives no spur or jitter from an unlocked
       settling run with a locked in-lock run (test). The fine-code correction
       needs two post-blank decisions, all pushing back, above the unforced
       window's vote (``tests/test_loop.py``). The ``step`` bench measures each
       pulse's shift against an unmoved run from the same hand-over; at tt the
       step's own pulse moved 19.49 ps, so its agreement rows give no figure
       (listed).
   * - 40
     - Of model.rj_added_ps (0.556 ps) only 0.09 ps is simulated; the reference
       path, CML buffer and bias terms are budget figures.
     - medium
     - Every term from .noise at the bias points of its edge and that edge's
       slew.
     - Not built: only the DCO term comes from .noise and the impulse
       sensitivity (listed as ``rj_budget_terms``).
   * - 41
     - CI took 97 minutes on 8 cores and its benches 380 CPU minutes.
     - high
     - Cut each run to its measured need, simulate the step bench's run-in once,
       group short runs into one ngspice process, and keep the ``model`` bench
       within 8 CPU minutes a corner.
     - ``.ci/run`` prints the CPU seconds that each bench printed, per
       configuration, and the wall time. ``doc/bench_cost.md`` lists every run
       of every bench at tt; the README gives the clean-clone CI figures.
   * - 42
     - An nfet follower cannot hold V_ct at 1.35 V while sourcing the tail, and
       at 1.71 V the off switch, gate at vdd, sees about 0.2 V of forward V_sg.
     - high
     - A PMOS pass device under an amplifier or a native-Vt follower; the pulse
       generator's last stage takes its high level from the switch's well.
     - Built: a native-Vt follower under an amplifier, and the pulse
       generator's vwell port. The ``dco`` bench prints V_ct and the switch's off
       current at every corner (at most 7.5 uA at ff, 125 °C, 1.89 V).
   * - 43
     - A lock flag qualified over several 256-cycle windows and a two-turn ALIGN
       search would take lock time to 50.2 to 55.6 us.
     - high
     - Qualify on short count windows started at INJECT; cost ALIGN per step;
       time lock to the flag's rise, which never comes before the model judges
       the loop locked.
     - The flag qualifies on 16-cycle count windows started at INJECT.
       ``model.lock_time_us`` is timed to its rise, and the model fails the row
       when the flag rises before it judges the loop locked (tests in
       ``tests/test_model_logic.py``).
   * - 44
     - The coil's resistance has no temperature coefficient, though the top
       metal's moves Q from about 13 to 7.5 over the sweep, 0.4 to 0.6 % of
       frequency.
     - high
     - The coil's series resistance carries the metal's coefficient; amplitude
       regulation; a fine span of about 2.9 %.
     - Built: the coil's loss carries tc1 = 3.4e-3 /K; the tail tracks Q. The
       ``dco`` bench prints the drift over the sweep at every corner; the fine
       span is 2.84 to 2.95 % in the band that carries 4 GHz but the drift does
       not fit inside it (listed as ``dco_temperature_drift``).
   * - 45
     - A run of ten to twelve cycles holds two or three FTL decisions, so the
       FTL's limit cycle never appears in the in-lock window.
     - high
     - The in-lock run keeps three whole gating periods, then the offset at a
       blank start and two post-blank decisions; the FTL's excursion over whole
       limit cycles from the settling run printed beside the jitter.
     - ``loop`` in-lock run: a five-edge run-in, three whole gating periods,
       then the fine code forced at a blank start and two post-blank decisions.
       ``loop.settle_ftl_excursion_ps`` and ``loop.settle_ftl_excursion_codes``
       are printed beside ``loop.dj_pp_ps`` from the settling run, and
       ``model.ftl_excursion_ps`` from the model.
   * - 46
     - A delta-sigma LSB toggled at the clk_half rate aliases with the gating.
     - medium
     - Update it once per gating period, or a fine LSB of 20 ppm or less.
     - Built: the delta-sigma is clocked at the end of each gating period, and
       the model runs it at that clock and blank phase (``tests/test_ftl.py``).
   * - 47
     - The in-lock run judged a 20 ppm bound over 96 ns, a 1.9 ps drift, less
       than the loop's own jitter.
     - medium
     - Judge the in-lock run from phase and print its frequency unjudged.
     - ``measure.judge_phase_lock`` judges the in-lock run; tests: a 2 ps
       drift over 64 ns passes as locked, 3.2 ps fails, a lost cycle fails.

Review of the landed design
---------------------------

The design after the corners' third attempt was read again. Rows carry the
review's numbers; a finding of that review without a row here has no test or
run in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57, 58
     - With 56 to 65 ppm LSBs FINE overshoots; ALIGN, seeing turns late, stops
       at half a period.
     - high
     - FINE's step from 65 ppm; k = 1 at the lowest turn 0.25 T up.
     - Row ``lock_time_slow``; corner-set model tests.
   * - --
     - TAP_SIZE's reset value, a third short of the taps, ends cold starts
       half a period or more from k = 1.
     - high
     - Reset to 165, just above the taps.
     - Row ``lock_cold_start``; logic bench and RTL replay starts.

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss, -40 °C, 1.71 V the standard-Vt input stage has unity gain at
       4 GHz, so div64 stops and BAND cannot start.
     - high
     - Three lvt stages, each AC-coupled and self-biased.
     - Row ``divider_cold``; the divider deck at the crossings.
