# Divider

The divider taps the tank and hands the logic div64, a rail-to-rail clock at f_dco/64 (62.5 MHz at 4 GHz). The frequency counter counts it during the coarse band search. The cell is AC-coupled to both tank nodes through identical input stages, squares the tank_p side into a clock, divides it by 32 in five TSPC toggle stages and by 2 more in a static flip-flop.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| tank_p, tank_n | input | tank nodes, common mode V_ct near 1.35 V, 0.41 to 0.56 V peak a side |
| div64 | output | f_dco/64, drives a sky130_fd_sc_hd__buf_1 input and about 10 fF of wire |

## Design

Each tank node sees a 53 fF cap_mim_m3_1 (5 x 5 um) into a self-biased inverter. A res_high_po_0p35 of about 42 kOhm from the inverter output back to its input sets the DC bias at the inverter's own switching point, so the stage needs no bias line and follows process and temperature. The inverter (3/1.5 um) is followed by a lighter one (2/1 um) because a fanout of two while the signal is still small left the gain under one at 4.8 GHz at ss (see the notes below). After that the tank_p side tapers up by two (3/1.5, then 6/3) to drive the first TSPC clock. The tank_n side has the same first two stages and a dummy 3/1.5 inverter, so both tank nodes see the same load.

The five toggle stages are the nine-transistor TSPC flip-flop with its output fed back to D. Stage k takes clock(k-1) and its own output clock(k) is the next stage's clock. The first stage is 2/1 um, the second 1/0.6 um, the third 0.6/0.42 um and the last two are minimum. Each stage holds its state on dynamic nodes for half a period of its input, which is 2.4 ns for the fifth stage at 3.3 GHz, and the runs at 3.3 GHz still count correctly at ss (125 C).

The last division is a static transmission-gate master-slave flip-flop with minimum devices, clocked by clock5 and its inverse. It gives div64 a 50 % duty cycle, and it keeps its state however slowly it is clocked. A 1/0.5 um inverter drives div64.

The schematic is xschem/divider.sch. It holds 79 MOSFETs, two MIM capacitors, two resistors and eight estimated wire loads (1 fF on each MIM input node and on clock1 to clock5, 2 fF on clock0).

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| CCP, CCN | cap_mim_m3_1 | 5 x 5 | AC coupling from each tank node, about 53 fF |
| RFP, RFN | res_high_po_0p35 | L=40 | self-bias feedback, about 42 kOhm |
| MPAP/MNAP, MPAN/MNAN | pfet/nfet_01v8 | 3 / 1.5, L=0.15 | self-biased gain stage, both sides |
| MPBP/MNBP, MPBN/MNBN | pfet/nfet_01v8 | 2 / 1, L=0.15 | second gain stage, both sides |
| MPC/MNC | pfet/nfet_01v8 | 3 / 1.5, L=0.15 | squaring inverter, tank_p side |
| MPCD/MNCD | pfet/nfet_01v8 | 3 / 1.5, L=0.15 | dummy of MPC/MNC, tank_n side |
| MPD/MND | pfet/nfet_01v8 | 6 / 3, L=0.15 | clock0 driver |
| TSPC stage 1 | pfet/nfet_01v8 | 2 / 1, L=0.15 | divide by 2 at f_dco |
| TSPC stage 2 | pfet/nfet_01v8 | 1 / 0.6, L=0.15 | |
| TSPC stage 3 | pfet/nfet_01v8 | 0.6 / 0.42, L=0.15 | |
| TSPC stages 4, 5 | pfet/nfet_01v8 | 0.42 / 0.42, L=0.15 | |
| static flip-flop | pfet/nfet_01v8 | 0.42 / 0.42, L=0.15 | 20 devices with the clock inverter |
| MPO/MNO | pfet/nfet_01v8 | 1 / 0.5, L=0.15 | div64 driver |

## Benches

Both benches drive the tank nodes with a differential sine around V_ct = 1.35 V through 250 ohm a side. That is the resonant tank's own resistance (2 nH differential, Q of 10 at 4 GHz), so it is the highest source impedance the divider will see. div64 is loaded with a kit sky130_fd_sc_hd__buf_1 at transistor level on its own supply and 10 fF of estimated wire. Transient runs use a 2 ps maximum step.

The DCO's bands run from 3.442 GHz (lowest band at ss) to 4.579 GHz (highest band at ff) in the DCO's notes, so tb/decks/divider.sp runs 3.3 GHz, below the lowest band at every corner, and 5.04 GHz, the highest band at any corner plus 10 %, each at 0.41, 0.5 and 0.56 V a side, and 4.0 GHz at 0.5 V for the power. For each, it takes the second and sixth rising edges of div64 and counts the rising zero crossings of tank_p - tank_n between them. The count must be exactly 256, and div64 must reach within 5 % of each rail in the same window. It also reports the average power of the cell over that window, and from an AC analysis at 4 GHz at the operating point it reports the admittance each tank node sees, as a capacitance in parallel with a resistance. Over the counting window it prints the largest voltage between the drain, gate and source of any transistor of the cell (vterm), the largest against a transistor's body and the largest across a passive, with node pairs listed by tools/terminal_probe.py from the netlist. The deck exits non-zero when any frequency fails, vterm exceeds 1.95 V or a measurement is missing.

tb/decks/divider_fmax.sp drives 0.41 V a side, the DCO's smallest amplitude. It steps the input from 5.04 GHz upward by 0.4 GHz, counts over two div64 periods (128 input cycles) and stops at the first wrong count, then steps down from 3.3 GHz by 0.5 GHz to 2.3 GHz in the same way. It prints the last frequency that counted correctly in each direction, and fails when 5.04 GHz or 3.3 GHz does not count.

Run them with `python3 tools/rundeck.py tb/decks/divider.sp --corner tt` (or ss, ff). The netlist comes from `make build/xschem/divider.spice`.

## Results

All figures are from the schematic (xschem/divider.sch), driven at V_ct = 1.35 V through 250 ohm a side.

Every count in tb/decks/divider.sp was exactly 256 input cycles over four div64 periods, at 3.3 and 5.04 GHz with 0.41, 0.5 and 0.56 V a side and at 4.0 GHz with 0.5 V, at tt, ss and ff, and div64 reached both rails every time. Power is the cell's own supply at 0.5 V a side, averaged over the counting window. It moves by at most 0.05 mW over the amplitudes.

| Corner | Power at 3.3 / 4.0 / 5.04 GHz (mW) | Highest frequency counted (GHz) | First failure (GHz) | Lowest frequency counted (GHz) | Each tank node at 4 GHz | vterm (V) | Largest against a body (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.91 / 1.08 / 1.29 | 6.64 | 7.04 | 2.3 | 4.33 fF with 14.0 kOhm | 2.19 | 2.10 |
| ss | 0.84 / 0.97 / 1.12 | 5.04 | 5.44 | 2.3 | 4.78 fF with 18.4 kOhm | 2.03 | 1.97 |
| ff | 0.99 / 1.18 / 1.44 | at least 7.84 | none up to 7.84 | 2.3 | 4.05 fF with 9.8 kOhm | 2.30 | 2.22 |

The highest and lowest frequencies come from tb/decks/divider_fmax.sp at 0.41 V a side, in 0.4 GHz steps up from 5.04 GHz and 0.5 GHz steps down from 3.3 GHz, so the true limit lies between the last two columns. The lowest step tried, 2.3 GHz, still counted at every corner. The DCO's highest band plus 10 % is 4.82, 4.60 and 5.04 GHz at tt, ss and ff (its notes' band table), so the divider counts above it at every corner, with the least margin at ss. The power at tt and 4 GHz is 1.08 mW, inside the 1.3 mW budget. The tank loading is the small-signal admittance at the operating point from the AC analysis in tb/decks/divider.sp, with tank_p and tank_n driven in opposition, and tank_p and tank_n agree to 0.01 fF at every corner. It is not the large-signal loading, which was not measured. The coupling caps hold the tank's common mode off the gain stages, so these figures match the earlier ones at a vdd common mode.

vterm, the largest voltage between the drain, gate and source of any transistor, exceeds 1.95 V at every corner. It is MN2_1 in the first TSPC stage, mostly its gate (a1) against its drain (b1): a1 floats while clock0 rises and is lifted past vdd through MP2_1, while b1 discharges to vss. At 5.04 GHz at tt its drain against its source (m1) sets the figure instead. The input stage and its coupling caps stay well inside (the largest voltage across a passive is 1.36 V). See the open issues below.

Not run: the crossings of corners (ss at -40 C, ff at 125 C and 1.71 V, passives against transistors), mismatch, and any drawn layout.

## Open issues

- The first TSPC stage puts 2.03 to 2.30 V between the gate and drain of MN2_1 (ss to ff), from clock feedthrough onto the floating node a1. A smaller clocked pfet or more capacitance on a1 would cut it, at some cost in speed. It was not tried.

## Design notes

The first cut had a 1/0.5 um self-biased inverter and a single 1.5/0.75 um inverter driving a 1/0.7 um first TSPC stage. It counted correctly at tt at all four frequencies in tb/decks/divider.sp, but at ss it failed from 4.0 GHz up. A scratch transient at ss and 4.8 GHz showed clock0 as a sine between 0.45 and 1.04 V, and the first stage never toggled. The cause was a clock chain too weak to square a 0.3 V input at ss. We enlarged the self-biased stage and added two inverters, so clock0 is square before it reaches the TSPC.

In the next try the 3/1.5 um gain stage drove the 6/3 um clock0 driver directly. At ss and 4.8 GHz (scratch transient) the gain node swung only 0.43 to 1.0 V and clock0 sat between 0.9 and 1.74 V, so nothing divided. The unloaded copy of the same stage on the tank_n side swung rail to rail from the same input. While the signal is still small, a fanout of two leaves less than unity gain at 4.8 GHz at ss. We now load the first stage with a 2/1 um inverter and taper up by two only once the swing is close to rail to rail.

With the old 1/0.7 um first TSPC stage and a slow clock edge, its output reached only 0.25 to 1.13 V because node b1 stayed low for a short part of each cycle. A square clock0 and a 2/1 um first stage fixed it.

The AC analysis in tb/decks/divider.sp at tt first gave 1.25 fF in parallel with 4.0 kOhm on tank_p and 1.75 fF with 4.6 kOhm on tank_n, with 11 kOhm bias resistors and nothing on the tank_n side after its gain stage. 4 kOhm against the tank's 250 ohm a side would cost about 6 % of the tank Q, and the two sides did not match. We raised the bias resistors to 42 kOhm and added the dummy inverter on tank_n. The resistive part is now 14 kOhm at tt and both sides agree to 0.01 fF.

The decks count crossings as the mean of a 0/1 vector times its length, which can land a hair under the whole number. Compared unrounded, the fmax deck once stopped after a correct count of 128 at 6.24 GHz and reported 5.84 GHz. Both decks now round the count first. The fmax deck also counts the div64 edges before it measures them, because a measure that fails prints an error that tools/rundeck.py takes for a failed run.
