# Pulse generator

The pulse generator cuts one injection pulse from each rising ref_d edge and drives the gate of the DCO's PMOS injection switch with it. inj_n is active low, so the switch shorts the tank while inj_n is low. The pulse is a delayed-edge AND: the rising ref_d edge opens it, and a delayed, inverted copy of the same edge closes it. The delay of that copy is set by the 4-bit code pw[3:0], which gives widths of 39 to 67 ps at tt. A flop on the falling ref_d edge decides whether the next pulse is allowed, which is how blank and inj_en act.

inj_n swings between ground and vwell, the switch's well node in the DCO core (inj_well at the top). The well follows the tank's peak, which can sit above vdd with V_ct at 1.35 V (up to about 1.9 V), so the switch's gate is held at its own well between pulses and an off switch sees no forward V_sg from the gate side.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| ref_d | input | reference from the delay line, only its rising edge is timed |
| pw0 to pw3 | input | width code, binary, pw0 the LSB, from the logic |
| blank | input | from the logic, registered on the rising clk_half edge |
| inj_en | input | from the logic, low stops every pulse |
| clk_half | input | reference divided by 2, from the reference buffer |
| inj_n | output | gate of the injection switch, low during the pulse |
| vwell | supply | high level of inj_n, the injection switch's well (inj_well) |

## Design

### Pulse

The input inverter IN makes ref_bar. It keeps the 6 um of gate promised to the delay line but is skewed (4 um nfet, 2 um pfet), because only the falling ref_bar edge is timed. Two inverters hang on ref_bar: EA (32 um pfet, 2 um nfet) makes early, and LA (28 um pfet, 3 um nfet) makes late. Both are skewed the same way for the same reason, and the small nfets keep ref_bar light. Both rise on the rising ref_d edge, but late is held back by the width bank. late then goes through the gating NOR, whose lvt pull-down (40 um) makes late_bar fall. The output stage is a NAND of early and late_bar driving inj_n directly, so inj_n falls when early rises and rises again when late_bar falls.

We form the pulse in the output stage on purpose. A FO4 inverter in this kit takes about 60 ps at tt, so a pulse made upstream and then buffered up to the switch gate shrinks or vanishes on the way (see the design notes). The pull-down is two lvt nfets of 80 um (eight fingers each) in series. Into the 60 um switch inj_n comes within 50 mV of ground once the pulse is about 64 ps wide at tt and 47 ps at ff, and at ss not even at the widest code (65 mV at 84 ps).

### High level

inj_n is pulled up in two steps. At the trailing edge a stack of two 100 um pfets from vdd (MPT on top, MPOL below, gated by late_bar) pulls inj_n up fast. A chain of four small inverters on stop, the inverse of late_bar, turns MPT off shortly after the edge, and at the same time a 6 um pfet (MPHD) takes over and holds inj_n at vwell for the rest of the reference's high phase. While ref_d is low, early is low and MPOE (6 um) holds inj_n at vwell. All pfets that touch inj_n sit in wells on vwell, so none of their junctions opens when vwell is above vdd.

We do not take the edge itself from vwell. The well is fed only by the core's ties near the tank's peaks, and recharging inj_n costs about 0.4 pC a pulse. With the whole edge on vwell the well settled 0.2 to 0.25 V below the tank's peak in the pulsegen deck and sank to 1.24 V in the injection bench (see the design notes). Now the well gives charge only when it sits above vdd, and when it sits below vdd the pulse generator refills it through inj_n and MPHD. In the pulsegen deck the well current is -13 uA at tt, -7 uA at ss and -20 uA at ff (negative is into the well), and the high level holds at 1.83 V at tt, 1.80 V at ss and 1.84 V at ff against a 1.90 V peak. While MPT is still open after a pulse, inj_n sits at vdd rather than at vwell.

The cell also holds vwell with its own 9.8 pF MIM capacitor (CWELL), and a diode-connected pfet from vdd (MPWS) holds vwell at vdd less a threshold while the tank is not yet swinging. Without it, inj_n would sit near the well's junction level at power-up, the switch would short the tank, and the oscillation might not start. Once the well rises above vdd the clamp is off.

### Width bank

Each bit k switches 2^k unit loads onto late. A unit is an nfet switch (W 1.5) in series with an nfet gate capacitor (W 1, L 0.5). The bank loads the rising edge of late on purpose. The switches pass a rising node in full from 0 up to about 1.1 V, which covers the threshold of the NOR that late drives. On a falling node the same switches would only precharge their capacitors to vdd minus a threshold, and the bank would engage below the next gate's threshold. The range depends mostly on the switch width, because the switch's own junction and channel are a large part of each unit.

The widths track process. At ss every code is 18 to 25 % wider than at tt and at ff 19 to 24 % narrower, so no single code lies within 45 to 60 ps at all three corners (code 7 gives 54.1 ps at tt, 65.6 ps at ss and 42.4 ps at ff). The logic must therefore map the register's width code from the tap size that ALIGN measures, as the table under Results shows. Starving LA from a flat bias was tried (see the design notes), but the late node needs 2 to 3 mA to keep its slope.

### Gating and blanking

The gating NOR (late, kill) holds late_bar low while kill is high. The NAND output then stays high, so no pulse passes. kill comes from a static master-slave flop with transmission gates, clocked on the falling ref_d edge from ref_bar and ref_buf (a small inverter on ref_bar, so the flop does not load the pulse path). Its data is

    kill_next = not(inj_en and not(blank and clk_half))

so the flop kills the pulse of the next rising ref_d edge when blank and clk_half were both high, or inj_en was low, at the falling edge before it.

Here is how the timing works out. clk_half rises at reference edge n, and the logic registers blank high on that edge. Half a period later the falling ref_d edge sees blank and clk_half both high and sets kill, so the pulse of edge n+1 is removed. At the next falling edge clk_half is low, kill clears, and edge n+2 injects again. A blank held high for one clk_half cycle therefore removes exactly one pulse, the one after the clk_half edge that registered it. A blank held high for longer removes every other pulse (the gating rate of one in two).

Capturing on the falling edge keeps both setup and hold in the nanosecond range. The data settle within about a nanosecond after a rising reference edge, and the capture happens half a period plus the delay line's delay later. Because inj_en also goes through the flop, switching injection on or off never cuts a pulse short. The flop powers up in either state, so the first edge after power-up may or may not carry a pulse. The logic keeps inj_en low in RESET anyway.

A wire load of 20 fF on inj_n is in the schematic as an estimate.

## Sizes

W in um, L = 0.15 unless given. For inverters the table lists N width / P width.

| Device | Size | Role |
|---|---|---|
| IN | 4 / 2 | input, ref_d to ref_bar, 6 um of gate on ref_d |
| EA | 2 / 32, nf 4 | early edge |
| LA | 3 / 28, nf 2 | late edge, the pull-up sets the shortest width |
| MSW0 to MSW3 | nfet 1.5, mult 1, 2, 4, 8 | bank switches on pw[k] |
| MCW0 to MCW3 | nfet 1 x 0.5, mult 1, 2, 4, 8 | bank gate capacitors |
| MPGT1, MPGT2 | pfet 12, in series | NOR pull-up, restores late_bar within 0.5 ns at ss |
| MNGT1 | nfet lvt 40, nf 4 | late to late_bar, ends the pulse |
| MNGT2 | nfet 0.5 | kill pull-down |
| MNOE, MNOL | nfet lvt 80, nf 8, in series | output pull-down |
| MPOL, MPT | pfet 100, nf 10 each, in series from vdd, wells on vwell | output trailing edge |
| MPST, MNST | 1 / 2 | stop, the inverse of late_bar |
| MPD1, MND1, MPD2, MND2 | 0.42 / 0.42, L 0.3 | delay chain, sets how long MPT stays open |
| MPD3, MND3 | 1 / 1 | opens MPHD |
| MPD4, MND4 | 2 / 2 | closes MPT |
| MPHD | pfet 6, source and well on vwell | holds inj_n at vwell after the edge |
| MPOE | pfet 6, source and well on vwell | holds inj_n at vwell between pulses |
| CWELL | MIM 70 x 70 (9.8 pF) | holds vwell through a pulse |
| MPWS | pfet 2 x 0.5, diode from vdd | start-up clamp on vwell |
| BK, EN | NAND, 0.5 / 0.5 | blank and enable decode |
| CK | 0.5 / 1 | flop clock |
| M1, S1 | pass gates 0.5 | flop inputs |
| M4, S4 | pass gates 0.42 | keeper gates |
| M2 | 0.42 / 0.84 | master forward inverter |
| S2 | 0.5 / 1 | slave forward inverter, drives kill |
| M3, S3 | 0.42 / 0.42 | keepers |

The cell has 61 transistors (the bank counts as 8 with multipliers), one MIM capacitor and one wire capacitor.

## Results

All figures are from the schematic (xschem/pulsegen.sch), run with tools/rundeck.py at 125 MHz. Widths and delays are taken at 50 % of the inj_n swing (ground to vwell), and delays from the 50 % crossing of ref_d.

### Width, bottom and high level against code

The deck tb/decks/pulsegen.sp drives ref_in from a 50 ohm source with 200 ps edges through the reference buffer (refbuf) and a stand-in for the delay line at its shortest (two kit inverters, 1/2 and 2/4 um, plus 10 fF of wire on ref_d). inj_n drives the core's injection switch (pfet_01v8, W 60, nf 12) between two ideal sine sources that stand for the tank at V_ct = 1.35 V with 0.55 V a side, phased so that a rising zero crossing falls on the code-7 pulse centre at each corner. The switch's well is vwell, tied to the tank by the core's two lvt pfets (W 6, L 0.35). pw, blank and inj_en come through kit sky130_fd_sc_hd__buf_1 cells. The code steps up by one each reference period, and each pulse is measured. The deck fails when the default code (7) is outside 45 to 60 ps or bottoms above 50 mV.

| Code | tt width | tt bottom | ss width | ss bottom | ff width | ff bottom |
|---|---|---|---|---|---|---|
| 0 | 38.8 | 0.289 | 45.9 | 0.371 | 31.6 | 0.228 |
| 1 | 41.2 | 0.247 | 48.9 | 0.328 | 33.4 | 0.192 |
| 2 | 43.6 | 0.212 | 51.9 | 0.291 | 35.0 | 0.161 |
| 3 | 45.9 | 0.180 | 54.7 | 0.257 | 36.7 | 0.136 |
| 4 | 48.0 | 0.159 | 57.7 | 0.229 | 38.0 | 0.121 |
| 5 | 50.1 | 0.135 | 60.4 | 0.202 | 39.5 | 0.103 |
| 6 | 52.1 | 0.117 | 63.1 | 0.179 | 41.0 | 0.091 |
| 7 | 54.1 | 0.099 | 65.6 | 0.157 | 42.4 | 0.077 |
| 8 | 55.3 | 0.094 | 67.9 | 0.147 | 43.1 | 0.072 |
| 9 | 57.1 | 0.079 | 70.2 | 0.129 | 44.4 | 0.062 |
| 10 | 58.9 | 0.069 | 72.7 | 0.116 | 45.7 | 0.056 |
| 11 | 60.6 | 0.058 | 74.9 | 0.102 | 46.9 | 0.048 |
| 12 | 62.3 | 0.053 | 77.5 | 0.093 | 47.8 | 0.043 |
| 13 | 63.9 | 0.045 | 79.5 | 0.082 | 49.1 | 0.037 |
| 14 | 65.5 | 0.039 | 81.8 | 0.074 | 50.1 | 0.034 |
| 15 | 67.1 | 0.033 | 83.8 | 0.065 | 51.3 | 0.029 |

Widths are in ps and bottoms in V. The pulse starts 112 ps after ref_d at tt, 142 ps at ss and 84 ps at ff, whatever the code. The width rises monotonically at every corner. At ss every code is 18 to 25 % wider than at tt and at ff 19 to 24 % narrower, so no single code lies within 45 to 60 ps at all three corners: codes 3 to 10 do at tt, 0 to 4 at ss and 9 to 15 at ff. The default code 7 gives 54.1 ps at tt, 65.6 ps at ss and 42.4 ps at ff, and the deck reports a miss at every corner, for the bottom at all three and for the width at ss and ff. The logic has to map the register's width code from the tap size that ALIGN measures. For about 51 ps it would pick code 5 at tt (50.1 ps), 2 at ss (51.9 ps) and 14 at ff (50.1 ps). The 16 codes span 39 to 67 ps at tt, short of the 35 to 75 ps aimed at, because the late node now carries the larger NOR pull-ups. The bottom is within 50 mV only for the wider codes (from code 13 at tt and 11 at ff, and at no code at ss, where code 15 bottoms at 65 mV). At widths of 45 to 60 ps it is 0.07 to 0.18 V at tt, 0.23 to 0.37 V at ss and 0.03 to 0.06 V at ff. The rising edge is slow in its upper part, but the switch is off once inj_n is above V_ct less its threshold, about 0.8 V, which inj_n passes early in the edge.

The high level holds at 1.83 V at tt, 1.80 V at ss and 1.84 V at ff (after 16 pulses, against a 1.90 V tank peak), and the cell's net current into vwell is -13, -7 and -20 uA, that is the cell feeds the well. The cell draws 413 uW from vdd at tt (376 uW at ss, 458 uW at ff), more than before because inj_n is now charged from vdd. An earlier version that took the whole edge from vwell settled at 1.67 V at tt with the core's 6 um ties and at 1.79 V with 30 um ties, drawing 51 uA from vwell. Each run of the deck takes 63 CPU s at tt (71 at ss, 67 at ff) for 146 ns at a 2 ps maximum step.

### Injection phase response with the transistor core

tools/inject_codes.py runs the injection deck of the model bench (tb/ilcmbench/inject.py: reference buffer, this cell on ref_b, the DCO core with its coil and the bias cell, the tank's readers replaced by their estimated load) at two pulse codes in one transient and fits g at the next sampling instant, as the model bench does. It takes the deck's free-running frequency after a run-in of 28 ns, because the regulated V_ct needs about 26 ns to settle from the start (see the design failures). The preset codes are the ones the model bench found at each corner (coarse 15, fine 291 at tt; 4, 117 at ss; 26, 184 at ff). f_inj is -ln(1 - beta) f_ref / 2 pi at 128.125 MHz with every edge injecting, the model's definition of inj_bw. All figures are from the schematic.

| Corner | Code | Width (ps) | Stable point x (ps) | beta | f_inj (MHz) | Pull an edge (ps) |
|---|---|---|---|---|---|---|
| tt | 0 | 40.1 | 4.52 | 0.087 | 1.85 | -1.68 to 2.58 |
| tt | 7 | 55.6 | 3.66 | 0.204 | 4.66 | -3.66 to 5.83 |
| tt | 7 | 55.7 | 4.47 | 0.206 | 4.70 | -3.90 to 5.68 |
| tt | 15 | 68.8 | 3.26 | 0.283 | 6.78 | -5.05 to 8.52 |
| ss | 0 | 47.6 | 8.47 | 0.110 | 2.38 | -2.20 to 2.48 |
| ss | 7 | 66.8 | 5.40 | 0.217 | 4.98 | -4.08 to 5.82 |
| ss | 7 | 66.8 | 5.70 | 0.215 | 4.93 | -4.02 to 5.80 |
| ss | 15 | 84.1 | 3.47 | 0.278 | 6.64 | -4.86 to 8.62 |
| ff | 0 | 33.1 | 0.49 | 0.089 | 1.90 | -2.19 to 2.32 |
| ff | 7 | 44.3 | 1.40 | 0.195 | 4.42 | -4.41 to 4.52 |
| ff | 7 | 44.4 | 2.85 | 0.192 | 4.35 | -4.60 to 4.46 |
| ff | 15 | 53.7 | 2.07 | 0.271 | 6.43 | -6.20 to 6.38 |

The tank swung 0.58 V (differential peak) at tt with V_ct at 1.34 V, 0.49 V at 1.27 V at ss, and 0.71 V at 1.41 V at ff. Code 7 was measured in both runs of each corner, and the two agree within 0.003 in beta (the stable point moves by up to 1.5 ps between them). g has a stable point at every code and corner, beta is at most 0.283, and f_inj at the widest code is at most 6.78 MHz (tt), under the 12 MHz limit. Each run of two codes took 148 to 168 CPU s (a 30 ns free run, then about 148 ns with 15 pulses, 2 ps maximum step, about 276 devices with the kit cells counted as one).

The tank can pull the pulse through the switch's gate capacitance. In the pulsegen deck at tt, moving the tank 20 ps later against the pulses moved the centre of code 7 by +0.97 ps, and 20 ps earlier by -0.19 ps, with the tank at 0.55 V a side. This is the effect behind the `step` bench's earlier shortfall (19.49 ps for a 20 ps step at tt). In a development run of the `step` bench at tt with this cell, the 20 ps step moved the pulse of its own edge by 19.87 ps up and 19.75 ps down, inside the bench's 0.5 ps check, but the run-in was not in lock before the step (+125 ppm, the sample 6.7 ps from the crossing), so the bench gave no agreement figures (599 CPU s). The rising edge (50 to 54 ps from 20 to 80 % at tt) is slower than the old stage's 27 to 31 ps, because its upper part comes from vdd through two pfets in series, and the tank's pull acts on it.

### Injection path against the sampling instant

tb/decks/pulsegen_path.sp chains the real cells: the reference buffer, the delay line (xschem/dcdl.spice, held at code 0 through buf_1 cells) and the pulse generator, with the BBPD (xschem/bbpd.spice) on clk_s and its tank inputs held at vdd and vdd + 10 mV. inj_n drives the 60 um switch on a tank held at V_ct (0.75 vdd) with its well at V_ct + 0.5 V. t_s is taken as the 50 % crossing of the rising clk_s edge at the comparator. The bench fails if the pulse starts less than 60 ps after t_s. Edge 1 is not measured, because the flop powers up in either state.

| Run | Delay line at code 0 (ps) | ref_d to pulse start (ps) | Start after t_s (ps) | Width, code 0 / 7 / 15 (ps) | Centre after t_s, code 0 / 7 / 15 (ps) |
|---|---|---|---|---|---|
| tt | 305.1 | 106.1 | 104.2 | 38.8 / 54.4 / 67.4 | 123.6 / 131.6 / 138.2 |
| ss | 398.0 | 136.5 | 138.9 | 46.0 / 65.7 / 83.1 | 161.9 / 172.1 / 180.9 |
| ff | 234.3 | 79.9 | 72.6 | 31.9 / 43.0 / 52.3 | 88.6 / 94.3 / 99.1 |

The pulse starts at least 72 ps after t_s at every corner (ff is the closest, 12.6 ps above the limit). Its centre at the widest code stays at most 181 ps after t_s (ss), so the DLL reaches t_p - t_s = T_dco (about 250 ps) by adding 69 ps or more of delay. The delay line is the one of this branch. Its code-0 delay sets where the pulse lands, and the clk_s hold-back chain in the reference buffer was sized for it. At ss the delay line's falling edge comes about 2 ns after its rising one, so ref_d is low for only 2.3 ns, and the cell has to be ready for the next edge within that time (see the design notes). Each run takes 38 to 46 CPU s (30 ns at a 2 ps step).

### Blanking and enable

tb/decks/pulsegen_blank.sp runs two pulse generators side by side from one reference buffer, each into the 60 um switch on a tank held at V_ct. One sees ref_d through the short stand-in and the other through a chain of kit inverters with 20 fF loads (1.70 ns at tt, 2.17 ns at ss, 1.37 ns at ff), which is longer than the delay line's full range. blank and inj_en come from kit sky130_fd_sc_hd__dfxtp_1 flops clocked by clk_half through a buf_1, then through buf_1 cells, like the logic's own. inj_en is low for the first edges and again at the end, blank is high for one clk_half cycle at 60 ns and for two cycles at 108 ns. The bench compares every pulse against the retiming rule and fails on any difference.

| Run | Wrong pulses | Missing, one-cycle blank | Missing, two-cycle blank | Setup / hold, short line (ns) | Setup / hold, long line (ns) |
|---|---|---|---|---|---|
| tt | 0 | 1 | 2 | 3.53 / 4.21 | 5.19 / 2.56 |
| ss | 0 | 1 | 2 | 3.34 / 4.30 | 5.46 / 2.19 |
| ff | 0 | 1 | 2 | 3.65 / 4.14 | 5.00 / 2.81 |

The rebuilt cell gave the same figures within 0.01 ns as the one before it (each run 164 to 171 CPU s for 180 ns at a 2 ps step). Setup runs from the last change of kill_next to the capturing ref_d edge, and hold from that edge to the next change of kill_next. With the one-cycle blank, the pulse missing is the one on the edge after the clk_half edge that registered blank, in both instances. No pulse appears while inj_en is low.

## Design notes

- The first cut made late from three inverters after ref_buf and combined it in a NAND, a NOR and a 12/24 um output inverter. It gave widths of 231 to 285 ps and a 204 ps start at tt. Every FO3 stage costs 40 to 60 ps here, and the rise and fall asymmetry of the three stages after the AND added about 80 ps. We moved the AND into the output stage and made early and late differ by one inverter.
- A NAND on ref_d directly, with late_bar from a NOR on ref_d, raced. The NOR's low threshold started closing the pulse before the NAND had opened it, so the pulse was 170 ps wide at one size and gone at the next. Both edges now come from ref_bar, which is sharp.
- The first bank hung on a falling node through nfet switches. Its capacitors only charged to about 1.1 V, so they engaged below the receiving gate's threshold and only stretched the tail, and code 15 produced no pulse at all because the NAND pull-down stalled halfway. The bank now loads the rising edge of late.
- Larger bank capacitors gave almost no extra range, because the switch resistance isolates them. The range is set by the switch width (0.55 um) instead, and the shortest width by LA's pull-up (about 12 ps per um of pfet around 5.5 um).
- Starving LA from a flat bias was tried. A beta multiplier with a res_high_po resistor gave a nearly flat 20.6, 20.7 and 21.6 uA at tt, ss and ff, but the mirrored pfet in LA's pull-up had to carry 2 to 3 mA to keep late's slope, because late carries the NOR's 30 um pull-down. A starved stage on a lighter node needs two more inverters in the late path, whose delay alone is longer than the narrowest pulse. A late path of hvt devices (to track the early path at ss) made the pulses narrower at ff than at tt. The kit's poly resistors move with process in the same direction as the devices at these corners (res_high_po is 16 % higher at ss and 14 % lower at ff), so an RC delay does not help either.
- With the pull-ups on vwell and no capacitor of their own, each pulse took the well down from 1.81 V to 0.9 V, because only the well's junctions hold it. The cell now holds vwell with CWELL.
- A source follower from vdd for the first part of the trailing edge, to draw less charge from vwell, made the pulses about 15 ps wider and the bottom worse, because its gate needed one more inverter after late_bar.
- The first two-step pull-up reset too slowly. At ss the real delay line leaves ref_d low for only 2.3 ns, and late, late_bar and the delay chain had not recovered by the next edge, so the stack stayed shut and the pulses stretched to 221 to 330 ps in the path deck. LA's reset nfet, the NOR's pull-ups and the chain's last two stages were enlarged.
