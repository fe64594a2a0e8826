# Divider

The divider taps the tank and hands the logic div64, a rail-to-rail clock at f_dco/64 (62.5 MHz at 4 GHz). The frequency counter counts it during the coarse band search. The cell is AC-coupled to both tank nodes through identical input stages, squares the tank_p side into a clock, divides it by 32 in five TSPC toggle stages and by 2 more in a static flip-flop.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| tank_p, tank_n | input | tank nodes, common mode V_ct near 1.35 V, 0.12 to 0.53 V peak a side |
| div64 | output | f_dco/64, drives a sky130_fd_sc_hd__buf_1 input and about 10 fF of wire |

The tank's amplitude follows its resistance, so it is smallest in the lowest band and largest in the highest. The `dco` bench at the corners and at six crossings (schematic, runs of the divider repair) gives 0.12 V a side in the lowest band at ss (3.41 GHz), 0.14 V there at ss, -40 °C, 1.71 V, at least 0.28 V in the highest band of any corner or crossing, and at most 0.53 V (ff, 125 °C, 1.89 V, highest band).

## Design

Each tank node sees a 53 fF cap_mim_m3_1 (5 x 5 um) into three gain stages. Every stage is an inverter with a res_high_po_0p35 of about 42 kOhm from its output back to its input, and every stage after the first takes its input through a 75 fF MIM (6 x 6 um). Each stage therefore sits at its own switching point whatever the stage before it does, needs no bias line, and follows process and temperature.

The gain stages are lvt devices (nfet_01v8_lvt at L = 0.15 um, pfet_01v8_lvt at its shortest length, 0.35 um). At ss, -40 °C and 1.71 V the standard-Vt pair's thresholds add up to about 1.65 V, so a standard-Vt inverter biased at its switching point is nearly off and has a gain of about 1 at 4 GHz. The lvt pair leaves about 0.49 V of overdrive there. A stage costs 52 uA at ss, -40 °C, 126 uA at tt and 210 uA at ff, 125 °C for the 4/2 um size (operating point of a chain of such stages, scratch runs), with a gain of 1.6 to 2.0 a stage at 4.66 GHz behind a 34 to 100 fF coupling capacitor.

The coupling between stages is needed as much as the lvt devices. An inverter driven by another one carries the first one's bias only while the signal is small. With a large swing each stage's mean output moves with the asymmetry of its pull-up and pull-down, and a directly coupled stage after it then sits off its switching point, so the squaring stage stopped toggling or gave clock0 a duty cycle of 26 % (see the design notes).

The first two stages are 4/2 um (pfet/nfet), because smaller ones lose too much of their gain to their coupling capacitors and wiring. The third is 3/1.5 um. It swings close to the rails, and the standard-Vt 6/3 um inverter behind it drives clock0 into the first TSPC stage. The tank_n side has the same three stages, and its last one drives a gate-only copy of the clock0 driver, so both tank nodes see the same load.

The five toggle stages are the nine-transistor TSPC flip-flop with its output fed back to D. Stage k takes clock(k-1) and its own output clock(k) is the next stage's clock. The first stage is 2/1 um, the second 1/0.6 um, the third 0.6/0.42 um and the last two are minimum. Each stage holds its state on dynamic nodes for half a period of its input, which is 2.4 ns for the fifth stage at 3.3 GHz, and the runs at 3.3 GHz still count correctly at ss (125 C).

The last division is a static transmission-gate master-slave flip-flop with minimum devices, clocked by clock5 and its inverse. It gives div64 a 50 % duty cycle, and it keeps its state however slowly it is clocked. A 1/0.5 um inverter drives div64.

The schematic is xschem/divider.sch. It holds 81 MOSFETs, six MIM capacitors, six resistors and 18 estimated wire loads (1 fF on every node of the gain stages and on clock1 to clock5, 2 fF on clock0).

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| CCP, CCN | cap_mim_m3_1 | 5 x 5 | AC coupling from each tank node, about 53 fF |
| MPAP/MNAP, MPAN/MNAN | pfet/nfet_01v8_lvt | 4 / 2, L = 0.35 / 0.15 | first gain stage, both sides |
| CBP, CBN | cap_mim_m3_1 | 6 x 6 | coupling into the second stage, about 75 fF |
| MPBP/MNBP, MPBN/MNBN | pfet/nfet_01v8_lvt | 4 / 2, L = 0.35 / 0.15 | second gain stage, both sides |
| CSP, CSN | cap_mim_m3_1 | 6 x 6 | coupling into the third stage, about 75 fF |
| MPC/MNC | pfet/nfet_01v8_lvt | 3 / 1.5, L = 0.35 / 0.15 | third stage, tank_p side, drives the clock0 driver |
| MPCD/MNCD | pfet/nfet_01v8_lvt | 3 / 1.5, L = 0.35 / 0.15 | third stage, tank_n side |
| MPDD/MNDD | pfet/nfet_01v8 | 6 / 3, L = 0.15 | gate-only load of MPCD/MNCD, as MPD/MND load MPC/MNC |
| RFP, RFN, RBP, RBN, RSP, RSN | res_high_po_0p35 | L = 40 | self-bias feedback of each stage, about 42 kOhm |
| MPD/MND | pfet/nfet_01v8 | 6 / 3, L = 0.15 | clock0 driver |
| TSPC stage 1 | pfet/nfet_01v8 | 2 / 1, L = 0.15 | divide by 2 at f_dco |
| TSPC stage 2 | pfet/nfet_01v8 | 1 / 0.6, L = 0.15 | |
| TSPC stage 3 | pfet/nfet_01v8 | 0.6 / 0.42, L = 0.15 | |
| TSPC stages 4, 5 | pfet/nfet_01v8 | 0.42 / 0.42, L = 0.15 | |
| static flip-flop | pfet/nfet_01v8 | 0.42 / 0.42, L = 0.15 | 20 devices with the clock inverter |
| MPO/MNO | pfet/nfet_01v8 | 1 / 0.5, L = 0.15 | div64 driver |

## Benches

Every bench drives the tank nodes with a differential sine around V_ct = 1.35 V through 250 ohm a side. That is the resonant tank's own resistance (2 nH differential, Q of 10 at 4 GHz), so it is the highest source impedance the divider will see. div64 is loaded with a kit sky130_fd_sc_hd__buf_1 at transistor level on its own supply and 10 fF of estimated wire. Transient runs use a 2 ps maximum step.

The DCO's bands run from 3.41 GHz (lowest band at ss) to 4.56 GHz (highest band at ff), so tb/decks/divider.sp runs 3.3 GHz, below the lowest band at every corner, at 0.10 V a side, under the smallest amplitude of a lowest band, and 5.04 GHz, the highest band at any corner plus 10 %, at 0.25 V, under the smallest amplitude of a highest band. Both also run at 0.56 V, above the largest amplitude, and 4.0 GHz runs at 0.3 V, the amplitude there at tt, for the power. For each case the deck takes the second and sixth rising edges of div64 and counts the rising zero crossings of tank_p - tank_n between them. The count must be exactly 256, and div64 must reach within 5 % of each rail in the same window. It also reports the average power of the cell over that window, and from an AC analysis at 4 GHz at the operating point it reports the admittance each tank node sees, as a capacitance in parallel with a resistance. Over the counting window it prints the largest voltage between the drain, gate and source of any transistor of the cell (vterm), the largest against a transistor's body and the largest across a passive, with node pairs listed by tools/terminal_probe.py from the netlist. The deck exits non-zero when any case fails, vterm exceeds 1.95 V or a measurement is missing.

tb/decks/divider_fmax.sp steps the input from 5.04 GHz upward by 0.4 GHz at 0.25 V a side, counts over two div64 periods (128 input cycles) and stops at the first wrong count, then steps down from 3.3 GHz by 0.5 GHz to 2.3 GHz at 0.10 V in the same way. It prints the last frequency that counted correctly in each direction, and fails when 5.04 GHz or 3.3 GHz does not count.

Run them with `python3 tools/rundeck.py tb/decks/divider.sp --corner tt` (or ss, ff, with `--temp`, `--vdd`, `--res` and `--cap` for a crossing). The netlist comes from `make build/xschem/divider.spice`.

The `divider` command bench (`tb/ilcmbench/divider.py`) holds the count in sign-off. It drives the tank at the DCO's own amplitude at ss, -40 °C and 1.71 V, 0.135 V a side at 3.45 GHz (the lowest band) and 0.23 V at 4.0 GHz (the band that carries 4 GHz), and counts the tank periods in each of five whole div64 periods after a 10 ns run-in, and in the part periods before the first and after the last div64 edge. `divider.count_error` is the largest miss of 64 over the whole periods, or a part period's excess over 64, which is how a div64 that stops shows. The row `divider_cold` in signoff/ilcm.toml holds it at 0 at ss with the temperature at -40 °C.

## Results

All figures are from the schematic (xschem/divider.sch), driven at V_ct = 1.35 V through 250 ohm a side, in the development runs of the divider repair.

Every count in tb/decks/divider.sp was exactly 256 input cycles over four div64 periods at tt, ss and ff, at 3.3 GHz with 0.10 and 0.56 V a side, at 5.04 GHz with 0.25 and 0.56 V, and at 4.0 GHz with 0.3 V, and div64 reached both rails every time. Power is the cell's own supply, averaged over the counting window.

| Corner | Power at 4.0 GHz, 0.3 V (mW) | Power over the other cases (mW) | Highest frequency counted at 0.25 V (GHz) | First failure (GHz) | Lowest frequency counted at 0.10 V (GHz) | Each tank node at 4 GHz | vterm (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.78 | 1.59 to 2.07 | 6.24 | 6.64 | 2.3 | 9.25 fF with 16.3 kOhm | 2.18 |
| ss | 1.39 | 1.22 to 1.60 | 5.04 | 5.44 | 2.3 | 9.69 fF with 23.3 kOhm | 2.02 |
| ff | 2.27 | 1.93 to 2.59 | at least 7.84 | none up to 7.84 | 2.3 | 9.06 fF with 12.5 kOhm | 2.29 |

The highest and lowest frequencies come from tb/decks/divider_fmax.sp, so the true limit lies between the last two columns. The lowest step tried, 2.3 GHz, still counted at every corner. The DCO's highest band plus 10 % is 4.83, 4.60 and 5.02 GHz at tt, ss and ff, so the divider counts above it at every corner, with the least margin at ss. The power at tt and 4 GHz is 1.78 mW, against 1.3 mW in the plan's budget (listed in signoff/pending). The tank loading is the small-signal admittance at the operating point, with tank_p and tank_n driven in opposition, and the two nodes agree within 0.02 fF and 0.3 %. It stays under the 10 fF that the dco bench adds for the divider. It is not the large-signal loading, which was not measured.

The `divider` bench at ss, -40 °C, 1.71 V (`signoff sim signoff/ilcm.toml divider --corner ss --at temp=-40`) counted 64 tank periods in each of five div64 periods at both drives, so `divider.count_error` is 0, in 59 CPU s; the clean-clone CI run of commit 50c4d54 gave the same figure in 58 CPU s.

tb/decks/divider.sp ran once at each crossing of 1.71 and 1.89 V with -40 and 125 °C for each process, with the corner's own passives, and with the passives of the other extreme at ss (125 and -40 °C, 1.71 V) and at ff (-40 °C, 1.89 V and 125 °C, 1.71 V). Every count was 256 at every case, except 5.04 GHz at 0.25 V at ss, -40 °C, 1.71 V with either set of passives. That crossing's highest band is 4.24 GHz (dco bench at the crossing), and the same deck with 4.66 GHz, its highest band plus 10 %, in place of 5.04 GHz counted 256 at 0.25 and 0.56 V with both sets of passives.

| Process | Temperature (°C) | vdd (V) | res, cap | Counts | Power at 4.0 GHz, 0.3 V (mW) | vterm (V) |
|---|---|---|---|---|---|---|
| ss | -40 | 1.71 | high | all 256 at 4.66 GHz; 5.04 GHz at 0.25 V gives under six div64 edges | 1.25 | 2.10 |
| ss | -40 | 1.71 | low | as with high | 1.23 | 2.10 |
| ss | -40 | 1.89 | high | all 256 | 1.76 | 2.26 |
| ss | 125 | 1.89 | high | all 256 | 1.93 | 2.22 |
| ss | 125 | 1.71 | low | all 256 | 1.38 | 2.02 |
| tt | -40 | 1.71 | typical | all 256 | 1.44 | 2.08 |
| tt | -40 | 1.89 | typical | all 256 | 1.99 | 2.26 |
| tt | 125 | 1.71 | typical | all 256 | 1.61 | 2.04 |
| tt | 125 | 1.89 | typical | all 256 | 2.19 | 2.24 |
| ff | -40 | 1.71 | low | all 256 | 1.65 | 2.12 |
| ff | -40 | 1.89 | high | all 256 | 2.28 | 2.29 |
| ff | 125 | 1.71 | low | all 256 | 1.85 | 2.06 |
| ff | 125 | 1.71 | high | all 256 | 1.86 | 2.06 |
| ff | 125 | 1.89 | low | all 256 | 2.51 | 2.26 |

vterm, the largest voltage between the drain, gate and source of any transistor, exceeds 1.95 V at every corner and crossing. It is MN2_1 in the first TSPC stage, mostly its gate (a1) against its drain (b1): a1 floats while clock0 rises and is lifted past vdd through MP2_1, while b1 discharges to vss. At 5.04 GHz at tt and ss its drain against its source (m1), or the same node pair in a later stage, sets the figure instead. The gain stages and their capacitors stay inside (the largest voltage across a passive is 1.74 V). See the open issues below.

Not run: mismatch, and any drawn layout.

## Open issues

- The first TSPC stage puts 2.02 to 2.29 V between the gate and drain of MN2_1 (ss to ff), from clock feedthrough onto the floating node a1. A smaller clocked pfet or more capacitance on a1 would cut it, at some cost in speed. It was not tried.
- The cell takes 1.78 mW at tt and 4 GHz, over the plan's 1.3 mW. The lvt gain stages draw about 126 uA each at tt, and the tank_n side's three and the gate load behind them are there only for a balanced load.

## Design notes

The first cut had a 1/0.5 um self-biased inverter and a single 1.5/0.75 um inverter driving a 1/0.7 um first TSPC stage. It counted correctly at tt at all four frequencies in tb/decks/divider.sp, but at ss it failed from 4.0 GHz up. A scratch transient at ss and 4.8 GHz showed clock0 as a sine between 0.45 and 1.04 V, and the first stage never toggled. The cause was a clock chain too weak to square a 0.3 V input at ss. We enlarged the self-biased stage and added two inverters, so clock0 is square before it reaches the TSPC.

In the next try the 3/1.5 um gain stage drove the 6/3 um clock0 driver directly. At ss and 4.8 GHz (scratch transient) the gain node swung only 0.43 to 1.0 V and clock0 sat between 0.9 and 1.74 V, so nothing divided. The unloaded copy of the same stage on the tank_n side swung rail to rail from the same input. While the signal is still small, a fanout of two leaves less than unity gain at 4.8 GHz at ss. We then loaded the first stage with a 2/1 um inverter and tapered up by two only once the swing was close to rail to rail.

With the old 1/0.7 um first TSPC stage and a slow clock edge, its output reached only 0.25 to 1.13 V because node b1 stayed low for a short part of each cycle. A square clock0 and a 2/1 um first stage fixed it.

The AC analysis in tb/decks/divider.sp at tt first gave 1.25 fF in parallel with 4.0 kOhm on tank_p and 1.75 fF with 4.6 kOhm on tank_n, with 11 kOhm bias resistors and nothing on the tank_n side after its gain stage. 4 kOhm against the tank's 250 ohm a side would cost about 6 % of the tank Q, and the two sides did not match. We raised the bias resistors to 42 kOhm and added the dummy inverter on tank_n, which brought the resistive part to 14 kOhm at tt with both sides within 0.01 fF.

The decks count crossings as the mean of a 0/1 vector times its length, which can land a hair under the whole number. Compared unrounded, the fmax deck once stopped after a correct count of 128 at 6.24 GHz and reported 5.84 GHz. Both decks now round the count first. The fmax deck also counts the div64 edges before it measures them, because a measure that fails prints an error that tools/rundeck.py takes for a failed run.

The standard-Vt chain above did not divide at ss, -40 °C and 1.71 V with the DCO's own amplitude there (see the design failures). Using lvt devices in the same directly coupled chain was not enough (scratch transients with lvt nfets alone, and with both devices lvt at 2/1 um): the second and third inverters, still coupled directly, took their bias from the stage before, and with a large swing each stage's mean output moved with the asymmetry of its pull-up and pull-down. At 0.135 V a side and 4 GHz the third stage's input sat 0.3 V under its switching point and its output stayed high (scratch transients). Giving each stage its own coupling capacitor and feedback resistor fixed the bias. With 2/1 um stages behind 75 fF and 1 fF of wire per node the chain then ran out of gain at 4.66 GHz and 0.25 V, and a directly coupled 4/2 um lvt inverter before the clock0 driver gave clock0 a duty cycle of 26 %, which the first TSPC stage could not follow. A standard-Vt stage behind its own coupling has a small-signal gain of 0.55 there at 3.3 GHz. Three coupled stages of 4/2, 4/2 and 3/1.5 um count at every case, and the third one swings close enough to the rails for the standard-Vt clock0 driver to square it with a duty cycle of 48 to 53 % (scratch runs at ss, -40 °C, tt and ff).

With the tank_n side's third stage unloaded, its output rang to 1.96 V at ff with 0.56 V a side, and the two tank nodes differed by 0.1 fF and 4 % in their loading. The gate-only copy of the clock0 driver (MPDD, MNDD, with drain and source on their own rail) keeps that node within 20 mV of the supply and the two nodes within 0.02 fF and 0.3 %, for 0.1 mW at tt.

