# BBPD

The bang-bang phase detector samples the sign of the tank voltage on every rising clk_s edge and hands the logic the last two decisions. A StrongARM comparator reads tank_p and tank_n through coupling capacitors, an SR latch holds its decision, and two flops on the falling clk_s edge shift it into bb_b and the previous one into bb_a. The decision b is 1 when tank_p is above tank_n at the sampling instant t_s. Because the tank is sub-sampled, one decision per reference edge, b tells the loop whether the tank's zero crossing came before or after t_s.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| tank_p, tank_n | input | tank nodes, common mode V_ct near 1.35 V, 0.41 to 0.56 V peak a side, AC-coupled |
| clk_s | input | sampling clock from the reference buffer, rising edge samples |
| bb_a | output | decision of the edge before the latest one |
| bb_b | output | latest decision |

Both outputs change shortly after the falling clk_s edge and hold for a whole reference period. At a rising clk_half edge the logic therefore reads bb_a as the decision of the edge at which clk_half last rose and bb_b as the decision of the following edge.

## Design

The schematic is xschem/bbpd.sch.

### Input coupling

Each tank node drives its input gate through a 53 fF cap_mim_m3_1 (CCP, CCN, 5 x 5 um). RBP and RBN (res_high_po_0p35, about 42 kOhm) tie the gates (in_p, in_n) to in_bias, which a res_high_po divider (RBT, RBB) holds at about 0.72 vdd (1.29 V at tt) and CBIAS (about 200 fF) keeps quiet. With about 8 fF of gate behind it, each coupling cap passes 0.86 of the tank's swing, so at 0.56 V a side the gates swing from 0.78 to 1.84 V at tt.

We AC-couple the inputs for two reasons. With the gates on the tank, the sampling instant moved 40 to 160 ps per volt of the tank's common mode (design review finding 28), and the gates followed the tank's peaks. Now the common mode never reaches the comparator, and the gate bias is chosen for the comparator alone.

The high-pass corner is near 60 MHz (2.6 ns). We keep it that short on purpose. A tank waveform that starts away from a zero crossing, or whose phase jumps, leaves a step on the coupling caps that decays with this time constant, and a bench that jumps the tank's phase between edges would read that step as offset. The decks therefore keep the tank's phase continuous and move the clock edge instead.

### Comparator

The StrongARM has an nfet tail (MTAIL) on clk_s, the input pair MINP/MINN on in_p and in_n, a cross-coupled nfet pair (MLNP/MLNN) stacked on the input drains and a cross-coupled pfet pair (MLPP/MLPN) to vdd. While clk_s is low, four pfets reset both outputs (set_b, reset_b) and both input drains to vdd, so nothing of the last decision is left. When clk_s rises, the input drains fall at a rate set by the two tank voltages, the latch turns on and one output falls to 0. set_b falls when tank_p is higher.

In the first cut the input pair sat at the tank's common mode, which was vdd then, with the gates swinging from 1.5 to 2.1 V. This had two consequences. First, the input pair left saturation as soon as its drains fell far enough to turn the latch nfets on, so it passed only a small gain to the latch. The latch nfets' threshold mismatch therefore reached the input at more than its own size. We put a 10 mV source in series with one gate in a copy of the netlist and ran the offset bench without mismatch at tt, with the tail at W=0.5 at the time. The threshold moved 9.6 mV for the input device, 16.6 mV for the latch nfet and 1.2 mV for the latch pfet. Second, the input gates saw a large overdrive, so the aperture was short but the input capacitance changed a lot between the phases (see below). With the gates at 0.72 vdd the overdrive is smaller, and the sampling instant moved from 30.4 to 48.2 ps after the clk_s edge at tt. The offset split between the devices was not measured again at the new bias.

To keep the offset down we use long devices where matching counts: the input pair is W=2, L=0.35 and the latch nfets W=2, L=0.5. The kit's mismatch model grows quickly below L=0.25, so at L=0.15 the same widths gave an offset about 1.8 times as large. The latch pfets stay at L=0.15 because they hardly affect the offset and set the regeneration speed. The tail is a strong W=2 device so the input drains fall soon after the edge and the aperture stays narrow.

### Input capacitance

The input gates have a full channel while the comparator evaluates and almost none in reset, when the floating tail node is pumped up to the gate's peak minus a threshold. The step in capacitance repeats every reference period, so it modulates the DCO at f_ref. One fF a side is about 330 ppm of the 1.5 pF tank for half the period, which is about 0.7 ps of periodic phase error and an f_ref spur.

Each input gate therefore also drives the gate of a compensating nfet (MCCP, MCCN, W=1.6, L=0.35) whose source and drain sit on clk_s. It holds a channel only while clk_s is low, so its capacitance steps the other way. The tank sees the gate side through the coupling cap, which shrinks the step a little further.

### Latch and retiming

The comparator outputs drive a NAND SR latch. Each output sees one NAND input, so both sides are loaded alike. decision goes high when set_b falls.

Two static master-slave flops with transmission gates and clocked feedback follow. Each master is transparent while clk_s is high and each slave while clk_s is low, so both capture on the falling clk_s edge. The first flop takes decision and drives bb_b, the second takes bb_b and drives bb_a. A pair of inverters on clk_s (MCP1/MCN1, MCP2/MCN2) gives the flops their own clock phases (clock_b, clock) so that the flops do not load clk_s. A crossing within 49 fs of the threshold decides at most 0.85 ns after the rising edge (offset bench, ss). The flops take the decision 4 ns after the edge, so even a slow decision reaches the logic in time.

Wire loads are estimates in the schematic: 1 fF on each comparator output, on decision and decision_b and on in_p and in_n, 3 fF on clock and 2 fF on clock_b.

## Sizes

W/L in um, P / N for inverters.

| Device | Type | Size | Role |
|---|---|---|---|
| MTAIL | nfet_01v8 | 2 / 0.15 | tail on clk_s |
| MINP, MINN | nfet_01v8 | 2 / 0.35 | input pair on tank_p, tank_n |
| MLNP, MLNN | nfet_01v8 | 2 / 0.5 | latch nfets |
| MLPP, MLPN | pfet_01v8 | 2 / 0.15 | latch pfets |
| MROP, MRON | pfet_01v8 | 0.5 / 0.15 | output reset |
| MRDP, MRDN | pfet_01v8 | 0.42 / 0.15 | input drain reset |
| MCCP, MCCN | nfet_01v8 | 1.6 / 0.35 | input capacitance compensation, source and drain on clk_s |
| CCP, CCN | cap_mim_m3_1 | 5 x 5 | coupling from the tank, about 53 fF |
| RBP, RBN | res_high_po_0p35 | L=40 | gate bias, about 42 kOhm |
| RBT, RBB | res_high_po_0p35 | L=28, L=72 | in_bias divider at 0.72 vdd, about 17 uA |
| CBIAS | cap_mim_m3_1 | 10 x 10 | in_bias decoupling, about 200 fF |
| MSP*, MSN* | both | 0.42 / 0.15 | NAND SR latch |
| MCP1/MCN1, MCP2/MCN2 | both | 1 / 0.5, 2 / 1 | flop clock inverters |
| flop pass gates | both | 0.5 / 0.15 | master and slave inputs |
| flop inverters | both | 1 / 0.5 (master), 2 / 1 (slave) | storage, the slave's drives bb_a or bb_b |
| flop feedback | both | 0.42 / 0.15 | clocked feedback inverters |

The cell has 57 transistors, three MIM capacitors, four resistors and eight wire capacitors (1 fF more on in_p and on in_n). The coupling added seven kit devices and two wire loads, and no transistor.

clk_s drives 2 um of nfet gate (MTAIL), 1.84 um of pfet gate (the resets), the 1 / 0.5 um clock inverter and the channels of MCCP and MCCN, which add about 4.7 fF each to clk_s while it is low (gate area times oxide capacitance).

## Benches

All figures are from the schematic and are run with tools/rundeck.py. Each bench squares a 125 MHz reference (50 ohm source, 200 ps edges) through a kit sky130_fd_sc_hd__inv_2 into a 4/8 um inverter that drives clk_s with 10 fF of wire. The outputs are loaded with a kit sky130_fd_sc_hd__buf_1 input and 10 fF of wire each, and these loads and the clock driver have their own supply, so the power is the cell's alone. The tank is a pair of ideal sine sources around V_ct = 1.35 V that start at a zero crossing and reach their full amplitude after 1 ns. Every deck prints the largest voltage between the drain, gate and source of any transistor of the cell (vterm), the largest against a transistor's body, and the largest across a passive, each over the deck's steady window, and fails when vterm exceeds 1.95 V. tools/terminal_probe.py lists the node pairs from the cell's netlist for every run.

tb/decks/bbpd.sp runs a 4 GHz tank at 0.41, 0.5 and 0.56 V a side, exactly 32 cycles a reference period. The tank keeps its phase and the reference edge of each cycle is moved instead, only while the reference is low. A first pass finds the clk_s edge and a coarse pass at 0.5 V (rising crossings 8 ps apart) finds the flip at the corner. For each amplitude the main pass then places twelve edges at ±62.5 ps from it with a known bit pattern and sweeps the offset d between the clk_s 50 % crossing and the nearest tank zero crossing in 0.5 ps steps over ±8 ps, first through a rising and then through a falling crossing. The offsets are computed from the measured clk_s crossings, not assumed. The deck fails unless bb_a after every edge equals bb_b after the edge before, every pattern edge decides right, each sweep changes its decision exactly once and in the right direction, and both outputs are within 10 % of a rail 6 ns after every edge. The maximum step is 2 ps with trapezoidal integration. The deck also takes the input capacitance at 4 GHz from the current in phase with dV/dt, over 1 ns while evaluating and 1 ns in reset.

tb/decks/bbpd_offset.sp finds the sampling instant and the offset in time by a binary search on the second of two clk_s edges, placed against a continuous 4 GHz tank. The first edge sees a crossing a quarter period before the sampling instant, so every search starts from a prior decision of 1. Eleven steps over 100 ps leave 49 fs. One search runs on a rising crossing and one on a falling crossing, which give t_s - V_th/S and t_s + V_th/S, where V_th is the input-referred threshold and S the tank's differential slope. Their mean is the sampling instant t_s and half their difference the offset. It runs five cases: 0.5 V a side at V_ct = 1.25, 1.35 and 1.45 V, and 0.41 and 0.56 V a side at 1.35 V, and prints the shift of t_s per 100 mV of common mode and of amplitude. It fails when the common mode moves t_s by more than 1 ps per 100 mV, when a decision is not at a rail 2 ns after its edge or a prior decision is wrong, and on vterm. The tank is an ideal source, so the deck takes a 5 ps maximum step with tolerances ten times tighter than the defaults. It also prints the slowest decision, from the clk_s edge until the comparator outputs are half a supply apart. Mismatch runs add `--seed N`.

tb/decks/bbpd_load.sp holds each tank node at V_ct from a stiff source and integrates the current each side draws around each clk_s edge (kickback), for both input signs. The coupling caps block a dc input, so a ±5 mV differential step comes 1 ns before the measured edge and stays, and a run with clk_s held low sees the same step. The clocked run less the held one is the comparator's own charge. This deck holds the tank still by design, so it does not run at the DCO's amplitude.

## Results

All figures are from the schematic (xschem/bbpd.sch) with the tank at V_ct = 1.35 V unless a column says otherwise.

### Sampling instant and offset

`python3 tools/rundeck.py tb/decks/bbpd_offset.sp --corner CORNER`. The offset is taken after a prior decision of 1, so it holds the comparator's memory as well. Without mismatch that is all there is.

| Corner | Amplitude a side (V) | t_s after clk_s (ps) | Offset (ps) | Offset (mV) | Slowest decision (ps) |
|---|---|---|---|---|---|
| tt | 0.41 | 46.71 | 0.060 | 1.24 | |
| tt | 0.5 | 48.17 | 0.000 | 0.01 | 670 |
| tt | 0.56 | 48.97 | 0.009 | 0.26 | |
| ss | 0.41 | 66.94 | 0.096 | 1.97 | |
| ss | 0.5 | 67.55 | 0.096 | 2.40 | 849 |
| ss | 0.56 | 67.61 | 0.096 | 2.69 | |
| ff | 0.41 | 31.32 | 0.000 | 0.00 | |
| ff | 0.5 | 32.59 | 0.000 | 0.00 | 541 |
| ff | 0.56 | 33.62 | 0.000 | 0.00 | |

The slowest decision is over all cases of a corner. At 0.5 V a side, t_s read exactly the same at V_ct = 1.25, 1.35 and 1.45 V at every corner, so the common mode moves it by less than the search's 49 fs over 200 mV, under 0.025 ps per 100 mV. The amplitude still moves it: by 1.51, 0.45 and 1.53 ps per 100 mV of amplitude at tt, ss and ff (from 0.41 to 0.56 V a side). The DCO's amplitude is regulated, so this matters only through the regulation's own drift.

Every search step decided, reached a rail within 2 ns and kept the prior decision, down to crossings 49 fs from the threshold, which is 1.2 mV at 0.5 V a side. So the bench resolves the sampling instant to 49 fs at every corner and amplitude. Regeneration does not limit the resolution: the slowest decision took 0.85 ns at ss, well inside the 4 ns before the flops take it.

### Decisions and input capacitance

`python3 tools/rundeck.py tb/decks/bbpd.sp --corner CORNER`. The flip is read in 0.5 ps steps.

| Corner | Amplitude a side (V) | Decision checks | t_s after clk_s (ps) | Offset in time (ps) | Cin evaluating / reset, 4 GHz (fF) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 0.41 | passed | 46.55 | 0 | 7.92 / 7.72 | 53.8 |
| tt | 0.5 | passed | 48.25 | 0 | 7.91 / 7.64 | 53.8 |
| tt | 0.56 | passed | 48.85 | 0 | 7.89 / 7.60 | 53.8 |
| ss | 0.41 | passed | 66.95 | 0 | 8.02 / 7.97 | 45.6 |
| ss | 0.5 | passed | 67.65 | 0 | 8.00 / 7.87 | 45.6 |
| ss | 0.56 | passed | 67.35 | 0 | 7.98 / 7.82 | 45.7 |
| ff | 0.41 | passed | 31.15 | 0 | 7.75 / 7.47 | 64.5 |
| ff | 0.5 | passed | 32.65 | 0 | 7.74 / 7.41 | 64.4 |
| ff | 0.56 | passed | 33.75 | 0 | 7.73 / 7.38 | 64.4 |

In every run both flips fell between the same two 0.5 ps steps, so the offset is below the step, as the offset bench shows, and t_s agrees with the offset bench within the step. Cin is the mean of the two sides, which agree within 0.1 fF. The step between the phases, which modulates the tank at f_ref, is 0.20 to 0.29 fF at tt, which moves the DCO frequency by about 65 to 100 ppm for half the period. Power includes the 17 uA of the bias divider.

### Terminal voltages

The largest voltage between the drain, gate and source of any transistor (vterm), from the steady window of each deck, with the device that sets it.

| Corner | vterm (V) | Where | Largest against a body (V) | Largest across a passive (V) |
|---|---|---|---|---|
| tt | 2.08 | MFPREVIOUS1PC, drain to source (previous_hold_p1 against previous_master) | 2.13 | 1.29 |
| ss | 1.94 | the same device | 2.02 | 1.23 |
| ff | 2.21 | the same device; reset_b reaches 2.14 V against vss | 2.22 | 1.35 |

The devices on the tank path stay well inside: the input gates swing between 0.78 and 1.84 V at tt at 0.56 V a side, and the largest voltage across a coupling or bias part is 1.29 V. The check fails at tt and ff on the retiming flops and on the comparator's output nodes, which clock feedthrough lifts above vdd (see the open issues). At ss, with a 1.71 V supply, every deck passes.

### Kickback

`python3 tools/rundeck.py tb/decks/bbpd_load.sp --corner CORNER`. Charge drawn from each tank node around an edge, clocked run less held run, worst of the two input signs. The tank voltage is that charge on 1.5 pF.

| Corner | Rising edge, common (fC) | Falling edge, common (fC) | Differential, either edge (fC) | Common on the tank (mV) | Differential on the tank (mV) |
|---|---|---|---|---|---|
| tt | 0.22 | -0.18 | 0.022 | 0.14 | 0.014 |
| ss | 0.21 | -0.15 | 0.027 | 0.14 | 0.018 |
| ff | 0.21 | -0.19 | 0.017 | 0.14 | 0.011 |

The coupling caps cut the common-mode kick to a quarter of the first cut's 0.88 fC at tt, because the tank now sees the gate side only through them. The differential part follows the decision and stays near 0.02 fC, which would move a zero crossing by less than 0.001 ps.

## Design notes

- **Offset of the first cut.** With the input pair and latch nfets at W=2, L=0.15 the offset bench gave 19.1, -14.1, 36.2 and -10.9 mV for seeds 1 to 4 at tt, and seed 5 ran past the ±40 mV search range. The gate-offset test above showed the cause: at a vdd common mode the latch nfets' mismatch counts about as much as the input pair's, and both were short. Lengthening the input pair to L=0.35 and the latch nfets to L=0.5 brought the rms over the same five seeds from more than 27 mV down to 15.1 mV.
- **Weak tail.** A W=0.5 tail was tried to lower the input pair's overdrive and raise its gain. It pushed t_s at tt past 50 ps in a coarse sweep, and an even weaker W=0.42, L=0.3 tail moved the latch nfet's weight only from 16.6 to 15.2 mV per 10 mV. The tail went back to W=2.
- **Input capacitance step.** After the input pair was lengthened, the dc ramp showed 6.3 fF while evaluating and 5.2 fF in reset. A first compensating nfet (W=1.5, L=0.15) sized from that cut the ramp's step to 0.4 fF, but the 4 GHz bench still showed 7.2 fF while evaluating and 4.7 fF in reset (with the W=0.5 tail), because at a constant vdd the floating tail node does not get pumped up. MCCP and MCCN were resized to W=1.6, L=0.35 from the 4 GHz figure.
- **Sweep window.** A fixed sweep of ±13 ps around 33 ps missed the flip at ss, where t_s was then 46.5 ps. The bench now finds the flip with a coarse pass first.
- **First cut at a vdd common mode.** With the gates on the tank and 0.3 V a side, the decision bench gave t_s of 30.4, 46.5 and 19.7 ps at tt, ss and ff, Cin of 7.64 / 7.39 fF (evaluating / reset) and 23.4 uW at tt, and the offset bench's dc search an offset under 0.1 mV, a memory of 1.33, 3.81 and -1.49 mV and a mismatch rms of 15.1 mV over five seeds at tt. The kickback deck gave 0.88 fC of common-mode and 0.017 fC of differential charge at the rising edge at tt.
- **Sampling instant past a quarter period.** At ss the sampling instant (67.6 ps) lies past a quarter of the tank period. The decision bench first took each offset from the crossing nearest the clk_s edge, which folded the flip onto the falling crossing 125 ps earlier and read t_s as -58 ps while every check passed. Offsets are now taken around the sweep centre.
- **Prior decision too weak.** The offset bench first set the prior decision with ±20 mV. Seed 5 (23.5 mV of offset) then never saw a prior 1 and the bench failed on its own check. The prior is now ±60 mV.
- **Output sentinel at ff.** A failed measure keeps its old value, so the decks preset each one to an impossible value. At ff an output sat at -12 nV, below the old sentinel of 0 V, and the offset bench reported it as not measured. The output sentinels now compare with -0.5 V.
- **Duplicate device names.** The clocked pfet and nfet of each flop feedback inverter were first both named MF..1Q (or 2Q). xschem netlisted both and ngspice ran them without a warning, but a netlist with repeated names is not safe to compare against a layout. The names are now unique. The decision bench at tt, ss and ff and the offset bench at ss were rerun after the change and gave the same figures to the last printed digit. The other offset, seed and kickback runs are from the netlist before the rename.
- **Bench scripting.** In ngspice's control language `let x = a > b` writes to a file named b rather than comparing, and a vector made after one run is not visible after the next run. The decks use `if` blocks and carry values between runs in shell variables. A B-source comparison of a floor() result with an equal parameter returned true, which shifted the pattern by one edge. The deck compares with half-integers.

## Open issues

- Clock feedthrough lifts the stack nodes of the flops' clocked feedback inverters (previous_hold_p1, latest_hold_p1) and the comparator outputs (set_b, reset_b) past vdd, so a pfet of the clocked feedback sees up to 2.08 V at tt and 2.16 V at ff from drain to source. None of these nodes touches the tank, and the first cut had the same flops. Moving the clocked devices to the rail side, or a transmission-gate keeper, would remove the floating stack node. It was not tried, so the bbpd decks fail their terminal-voltage check at tt and ff.
- With the gates at 0.72 vdd the sampling instant sits 48.2 ps after the clk_s edge at tt, 67.6 ps at ss and 32.6 ps at ff, against 30.4, 46.5 and 19.7 ps with the gates on the tank. The injection path's fixed delay was set for the old figures, so the margin of the pulse's start over the sample at DCDL code 0 is about 13 to 21 ps smaller. The `model` bench, which measures the sampling instant through the reference buffer at 0.3 V a side, read 43.4 ps at tt against 27.6 ps before and a path delay of 142.4 ps against 157.3 ps, and its offset row rose from 97.9 ppm (clean-clone CI run of commit ed7f87e) to 119.3 ppm with this change alone and 121.7 ppm with the CML buffer's new load as well (development runs at tt), past the 100 ppm limit. The row's cause within the model was not traced.
- Mismatch was not run at the new bias. With the gates on the tank five seeds gave an rms of 15.1 mV at tt, 1.0 ps at 0.3 V a side.
- The offset is dominated by the latch nfets. A double-tail comparator would divide their share by the first stage's gain. It was not tried.
- The crossings outside CI (ss at -40 C, ff at 125 C and 1.71 V, ff at 125 C and 1.89 V) were not run.
- The reference buffer's note assumes 4 um of nfet and 4 um of pfet gate on clk_s. This cell adds the channels of MCCP and MCCN, about 9.4 fF while clk_s is low.
