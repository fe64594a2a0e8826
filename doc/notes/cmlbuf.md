# CML output buffer

The CML buffer takes the tank voltage to the serializer. It is a resistively loaded NMOS differential pair with a 16-unit tail from vbias_cml (1.6 mA), AC-coupled from the tank so that the pair's gates have their own bias, whatever the tank's common mode. A capacitive divider at each gate passes about half of the tank's swing, so the gates stay under vdd at the DCO's largest amplitude. The tank sees only the coupling caps in series with the gate side, the same on both sides.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| tank_p, tank_n | input | DCO tank, common mode V_ct near 1.35 V, 0.41 to 0.56 V peak a side |
| vbias | input | vbias_cml of the bias cell |
| out_p, out_n | output | to the serializer, out_p in phase with tank_p |

## Design

C1 and C2 (cap_mim_m3_1, 4.5 x 4.5 um, about 43 fF) couple the tank to the gates, and CSP and CSN (3 x 3 um, about 20 fF) load each gate to vss. With the pair's own gate capacitance they pass about 0.54 of the tank's swing, so a 0.56 V tank amplitude reaches the gates as about 0.3 V a side and the gates peak at 1.84 V at tt. R1 and R2 (res_high_po_0p35, about 20 kOhm) bias the gates from a divider (R3 and R4) at about 0.85 vdd, decoupled by C3 (about 460 fF). The high-pass corner is near 100 MHz, far below the 3.9 to 4.35 GHz band. The divider draws about 27 uA.

We keep the gate bias at 0.85 vdd rather than lowering it, because the tail node sits only 0.42 V above vss at ss. A lower bias would squeeze the tail, so the swing is cut at the gates instead.

The pair M1 and M2 is nfet_01v8_lvt, W=8 L=0.15 in four fingers. The pair's body is at vss and its source sits 0.4 to 0.7 V above, so the body effect is large. With standard-Vt devices the pair needed so much VGS that the tail was squeezed (see the notes below). With lvt devices the tail node is at 0.57 V at tt. At the DCO's smallest amplitude (0.41 V a side) the gates see about 0.44 V peak differential, which steers nearly the whole tail into one side.

R5 and R6 are single res_high_po_5p73 resistors (L=3, about 243 Ohm), which gives about 0.39 V of swing a side when fully switched and an output common mode of 1.6 V at tt. The outputs are slew- and bandwidth-limited by the serializer's 60 fF of wire, so the differential swing at 4 GHz stays below the full 0.78 V p-p. CW1 to CW4 are estimated local wiring (3 fF on each gate, 5 fF on each output).

## Sizes

| Device | Type | Size | Role |
|---|---|---|---|
| C1, C2 | cap_mim_m3_1 | 4.5 x 4.5 um | coupling from the tank |
| CSP, CSN | cap_mim_m3_1 | 3 x 3 um | gate side of the capacitive divider |
| R1, R2 | res_high_po_0p35 | L=21 | gate bias |
| R3, R4 | res_high_po_0p35 | L=10, L=60 | gate bias divider |
| C3 | cap_mim_m3_1 | 15 x 15 um | divider decoupling |
| M1, M2 | nfet_01v8_lvt | W=8 L=0.15, nf=4 | pair |
| M3 | nfet_01v8 | W=2 L=0.5, mult=16 | tail, 16 bias units |
| R5, R6 | res_high_po_5p73 | L=3 | loads |

## Serializer-input replica

spice/serializer_load.spice stands in for the serializer's first stage. It holds an nfet_01v8 pair (W=4 L=0.15, nf=2) with res_high_po_1p41 loads (L=3, about 970 Ohm) and a 400 uA tail mirrored from its own resistor reference. Each input carries 60 fF and each of its outputs 10 fF, both estimated wire loads. The replica draws 0.47 mA at tt from its own supply, which is not part of the IP's power.

## Testbench

tb/decks/cmlbuf.sp drives tank_p and tank_n from sine sources at V_ct = 1.35 V, in antiphase, each through 250 Ohm (half the coil's differential loss resistance at resonance). The bias cell supplies vbias, and the serializer replica loads the outputs. The bench runs at 4.0 GHz with 0.41, 0.5 and 0.56 V peak a side, then at 3.9, 4.1 and 4.35 GHz with 0.5 V, and measures over eight periods after 10 ns. The step is at most 1 ps with trapezoidal integration. The input capacitance and conductance of each tank node come from the fundamental of the current through a 0 V source in series with the node.

Duty cycle is that of out_p - out_n at its zero crossings. The crossing skew is the delay between out_p rising and out_n falling through the output common mode. Rise time is 20 to 80 % of out_p - out_n. The buffer current is everything drawn from its vdd, the divider included. Over the same window the deck prints the largest voltage between the drain, gate and source of any transistor of the buffer (vterm), the largest against a transistor's body, and the gate's peak, with node pairs listed by tools/terminal_probe.py from the netlist.

The deck fails when a measure does not run, or when, in any case, the differential swing is under 0.5 V p-p (the replica's pair is then no longer fully switched), the duty cycle leaves 48 to 52 %, the rise time exceeds 60 ps, or vterm exceeds 1.95 V.

## Results

All figures are from the schematic (xschem/cmlbuf.sch) in tb/decks/cmlbuf.sp, run with tools/rundeck.py at each corner, at 4.0 GHz. The deck passed at tt, ss and ff.

| Corner | Amplitude a side (V) | Differential swing (V p-p) | Output common mode (V) | Duty cycle (%) | Crossing skew (ps) | Rise time (ps) | Buffer current (mA) | Gate peak (V) | vterm (V) | Largest against a body (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.41 | 0.609 | 1.605 | 50.00 | 0.02 | 49.4 | 1.629 | 1.75 | 1.17 | 1.76 |
| tt | 0.5 | 0.699 | 1.605 | 50.00 | 0.16 | 47.2 | 1.632 | 1.81 | 1.20 | 1.81 |
| tt | 0.56 | 0.735 | 1.605 | 50.00 | 0.33 | 44.9 | 1.634 | 1.84 | 1.22 | 1.84 |
| ss | 0.41 | 0.591 | 1.482 | 49.99 | 0.24 | 50.3 | 1.604 | 1.68 | 1.25 | 1.68 |
| ss | 0.5 | 0.701 | 1.481 | 49.99 | 0.45 | 49.5 | 1.610 | 1.73 | 1.30 | 1.73 |
| ss | 0.56 | 0.764 | 1.481 | 49.99 | 0.67 | 48.7 | 1.615 | 1.77 | 1.32 | 1.77 |
| ff | 0.41 | 0.574 | 1.728 | 50.00 | 0.03 | 47.8 | 1.620 | 1.83 | 1.12 | 1.87 |
| ff | 0.5 | 0.627 | 1.728 | 50.00 | 0.19 | 43.4 | 1.622 | 1.88 | 1.12 | 1.89 |
| ff | 0.56 | 0.640 | 1.728 | 50.00 | 0.36 | 40.1 | 1.623 | 1.91 | 1.13 | 1.91 |

The buffer draws 2.94 mW at tt (2.75 at ss, 3.06 at ff). Each tank node sees 18.9 to 19.0 fF with about 18 uS at tt (21.4 fF at ss, 16.7 fF at ff), the same on both sides to 0.01 fF. The coupling caps are smaller than before, but the tank now sees them in series with the 20 fF divider caps as well as the gate, so the load rose from 12.6 fF. The conductance still comes mostly from the 20 kOhm bias resistors. Over 3.9 to 4.35 GHz at 0.5 V the swing falls from 0.701 to 0.690 V p-p at tt and the rise time from 48.3 to 43.6 ps (ss 0.705 to 0.688 V and 50.7 to 45.7 ps, ff 0.628 to 0.622 V and 44.4 to 40.3 ps). The largest voltage against a body is the gate against vss. The largest drain, gate and source voltage is about 1.3 V, between a gate and the tail.

## Design notes

- The loads were first drawn as res_high_po_1p41 with mult=4. ngspice ignores the instance multiplier on the kit's resistor subcircuits, so each load was about 970 Ohm and the output common mode fell to 1.09 V. A single res_high_po_5p73 now sets 243 Ohm. The multiplier works on MIM caps and FETs (checked in a two-element operating point and AC run).
- With standard-Vt nfet_01v8 in the pair the gate-source voltage was about 1.08 V at 0.8 mA, the tail node sat at 0.33 V and the tail gave 1.48 mA. Changing the pair to nfet_01v8_lvt fixed this.
- With the gates at 0.78 vdd the tail node was 0.35 V at ss. The divider now sets 0.85 vdd, which gives 0.42 V at ss and 0.57 V at tt.
- The first cut coupled the tank through 130 fF (8 x 8 um) with nothing else on the gates, which passed about 0.9 of the swing. That was sized for a 0.3 V drive. At the DCO's 0.56 V the gates would have peaked near 2.03 V at tt and 2.1 V at ff (estimate from the coupling ratio, not simulated), so the coupling caps became 43 fF with a 20 fF cap from each gate to vss. The first cut's results at 0.3 V a side and a vdd common mode were 0.684, 0.677 and 0.621 V p-p of swing and 47.7, 49.7 and 44.2 ps of rise time at tt, ss and ff.
