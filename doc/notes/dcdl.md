# Delay line (dcdl)

The delay line sits in the injection path between the reference buffer (ref_b) and the pulse generator (ref_d). The DLL trims it so that the injection pulse lands one DCO period after the BBPD's sampling instant. It has a switched-load fine stage with an 8-bit binary bank and sixteen buffer taps chosen by a 4-bit code. Raising either code adds delay. Only the rising ref_b edge is timed. The falling edge passes too, because the pulse generator retimes blank on the falling ref_d edge, but its delay is not controlled.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| ref_b | input | from the reference buffer, 2.5 um of inverter gate |
| tap0 .. tap3 | input | tap code, binary, tap0 the LSB, from kit inverters |
| fine0 .. fine7 | input | fine code, binary, fine0 the LSB, from kit inverters, about 13 fF on fine7 and less on the others |
| ref_d | output | to the pulse generator (a 2/4 um inverter and about 10 fF of wire) |

## Design

The rising edge goes through six gates at code 0:

```
ref_b -> IN -> FD -> loaded -> FR -> near chain -> NEAR (4:1) -> far chain -> FAR (4:1) -> OUT -> ref_d
                     fine bank                     tap1:tap0                  tap3:tap2
```

**Fine stage.** FD drives the node `loaded`, which carries a bank of pfet varactors. A unit is a pfet (W=0.42 L=0.31) with its gate on `loaded`, its source and drain on its bit's drive node (bank0 .. bank7) and its well on vdd. With the drive node high, the channel is inverted while `loaded` is below vdd - |Vt|, which covers FR's switching point, so the unit adds its whole gate capacitance to the rising edge. With the drive node low no channel can form, and only the overlap and depletion capacitance are left. Bit k has 2^k units, one device with mult=2^k, so the code is binary by construction. FD's pfet (W=12) and the varactor length set the step. We load the rising edge, the timed one, and a falling `loaded` sees the inverted channel only below about 1.3 V.

Each bit drives its varactors through two inverters of its own. The first (MPB, MNB) buffers the fine line. The second (MPV, MNV) is one minimum inverter for every varactor, so bit k's driver is 2^k times bit 0's. No node of the bank floats, so a unit's state depends only on its line. The driver also holds its node while `loaded` swings. The varactors' channel charge flows into it on every edge (bank7 rises about 0.1 V above vdd at code 128 at tt), and since every bit's driver scales with its varactors, every bit bumps alike and the units stay equal. The line buffers keep the load on the fine lines small. Bits 0 to 4 use one inverter of 0.42/0.84 um, bits 5, 6 and 7 two, four and eight. The heaviest line, fine7, carries 10 um of gate, and the kit inv_1 that drives it in the top brings it to 90 % in 0.24 to 0.29 ns.

**Taps.** A tap unit is two inverters (1.5/3 um). The near chain has three units, and its four tap nodes (step0 .. step3) feed the NEAR selector. The far chain has twelve units with a tap node every four units (group0, group4, group8, group12) into the FAR selector. Its units use L=0.16 instead of 0.15, so that four far units take about as long as four near units, whose every tap node carries a selector input. Each chain ends in a dummy inverter that loads its last tap like the others. For example, tap code 6 takes the rising edge through two near units (step2) and one far group (group4).

**Selectors.** NEAR and FAR are each four tristate inverters on one output, with one-hot selects from a static 2-to-4 decoder (NAND2 and inverters for tap[1:0], NOR2 and inverters for tap[3:2]). The data devices sit next to the output. The timed edge falls into NEAR and rises at its output through two pfets (data 3 um, select 6 um), then rises into FAR and falls at its output through two nfets (data 1 um, select 2 um). The devices for the other edge are near minimum. A tree of 2:1 pass gates needs no decoder, but it was much slower (see the notes).

**Skew.** IN, FD, FR and OUT are skewed toward the timed edge (IN 1.5/1, FD 1.5/12, FR 2/1, OUT 1/4 um). The chains are not skewed, because each tap unit passes one rising and one falling transition.

The schematic is xschem/dcdl.sch. It holds 200 MOSFETs: 64 in the tap chains with their two dummies, 32 in the selectors, 56 in the static select logic, 40 in the fine bank (8 varactors, 16 in their drivers and 16 in the line buffers) and 8 in IN, FD, FR and OUT.

| Devices | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MPIN, MNIN | pfet, nfet_01v8 | 1, 1.5 | 0.15 | input, skewed |
| MPFD, MNFD | pfet, nfet_01v8 | 12, 1.5 | 0.15 | fine driver, its pfet sets the step |
| MV0 .. MV7 | pfet_01v8 | 0.42, mult=2^k | 0.31 | fine varactors, gate on `loaded` |
| MPV0 .. MPV7, MNV0 .. MNV7 | pfet, nfet_01v8 | 0.42, 0.42, mult=2^k | 0.15 | varactor drivers, one per varactor |
| MPB0 .. MPB7, MNB0 .. MNB7 | pfet, nfet_01v8 | 0.84, 0.42, mult 1, 1, 1, 1, 1, 2, 4, 8 | 0.15 | fine line buffers |
| MPFR, MNFR | pfet, nfet_01v8 | 1, 2 | 0.15 | restores `loaded`, skewed |
| STEP*, GROUP* | pfet, nfet_01v8 | 3, 1.5 | 0.15 near, 0.16 far | tap unit inverters |
| NEAR selector | pfet data, select / nfet data, select | 3, 6 / 0.42, 0.84 | 0.15 | tap[1:0] |
| FAR selector | nfet data, select / pfet data, select | 1, 2 / 0.42, 0.84 | 0.15 | tap[3:2] |
| DN*, DF*, S*, SN*, SF* | NAND2, NOR2, inverters | 0.42 | 0.15 | select decoders |
| MPOUT, MNOUT | pfet, nfet_01v8 | 4, 1 | 0.15 | output, skewed |

## Bench

tb/decks/dcdl.sp drives ref_b the way the reference buffer does: a 0 to vdd pulse with 200 ps edges through 50 ohm, then two 2/4 um inverters, with 5 fF on ref_b. Every code line comes through a kit sky130_fd_sc_hd__inv_1, as in the top, from a source that carries its complement. ref_d is loaded by a 2/4 um inverter and 10 fF. One ngspice process runs a transient (2 ps maximum step) for each case, changing the sources with alter in between:

- the sixteen taps at fine code 0,
- all 256 fine codes at tap 0,
- the full code (tap 15, fine 255),
- the falling edge at codes 0 and full (it must arrive within 3 ns),
- fine-code changes from 64 to 128, 127 to 128 and 63 to 64 at tap 0, each held for five reference edges and then changed back for five more,
- tap 8, fine 128 at 1.71 V and 1.89 V, at the corner's process and temperature.

The code changes come at the reference's falling edge, half a period before the next timed edge, with 50 ps edges at the inverter inputs. For example, the case from 64 to 128 reads the delay of the first and the fifth edge at code 128, then of the first and the fifth edge back at 64. The deck also prints how long fine7 takes to reach 90 % of vdd and bank7 98 % after that change.

Delays run from the 50 % crossing of ref_b to that of ref_d. Each measure is reset before it runs and a missing one counts as a failure. The deck prints every delay, a summary and the code-change table, and checks the results against the targets:

| Check | Limit |
|---|---|
| every tap step | at least 32 ps |
| fine LSB (range / 255) and every single fine step | at most 0.5 ps |
| fine code | monotonic |
| fine range | at least 64 ps and 1.25 times the largest tap step |
| first against fifth edge after each code change | within one fine LSB |
| full range | at least 500 ps |
| falling edge at full code | within 3 ns |

It exits non-zero when a check fails.

```
python3 tools/rundeck.py tb/decks/dcdl.sp --corner tt
```

## Results

All figures come from the schematic (xschem/dcdl.sch) in the bench tb/decks/dcdl.sp, run once at each corner with tools/rundeck.py (runs dcdl_tt, dcdl_ss and dcdl_ff). Every check of the deck passed at all three corners. The runs took 476, 555 and 536 CPU s at tt, ss and ff, for 731 ns of simulated time each.

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay at code 0 (ps) | 324.8 | 408.6 | 257.9 |
| Delay at tap 15, fine 0 (ps) | 1201.7 | 1534.0 | 947.2 |
| Full range, code 0 to full code (ps) | 971.1 | 1238.9 | 765.5 |
| Tap steps, smallest to largest (ps) | 47.7 to 71.1 | 50.9 to 83.6 | 39.0 to 55.5 |
| Fine LSB, range / 255 (ps) | 0.371 | 0.448 | 0.300 |
| Fine steps, smallest to largest (ps) | 0.353 to 0.378 | 0.434 to 0.454 | 0.280 to 0.309 |
| Fine range at tap 0 (ps) | 94.5 | 114.3 | 76.4 |
| Fine range over the largest tap step | 1.33 | 1.37 | 1.38 |
| DNL at 127 to 128 (LSB) | 0.007 | 0.007 | 0.021 |
| DNL at 63 to 64 (LSB) | -0.012 | -0.001 | -0.015 |
| Largest first against fifth edge after a change (ps) | 0.001 | 0.008 | 0.0004 |
| fine7 to 90 %, bank7 to 98 % after the change (ps) | 253 / 582 | 292 / 717 | 244 / 380 |
| Falling edge at code 0 / full code (ps) | 1504 / 2199 | 1988 / 2890 | 1189 / 1731 |
| Tap 8, fine 128 at 1.71 V / 1.89 V (ps) | 914.9 / 775.7 | 1059.1 / 913.0 | 785.3 / 662.5 |
| Change from 1.89 to 1.71 V | 18.0 % | 16.0 % | 18.5 % |

The code changes at tt, as first and fifth edge (ps):

| Change | First | Fifth |
|---|---|---|
| 64 to 128 | 365.017 | 365.018 |
| 128 to 64 | 341.229 | 341.227 |
| 127 to 128 | 365.018 | 365.018 |
| 128 to 127 | 364.641 | 364.641 |
| 63 to 64 | 341.228 | 341.227 |
| 64 to 63 | 340.857 | 340.857 |

The fine code is monotonic at every corner. The LSB is the mean step, and the largest single step (0.454 ps at ss) sits 0.046 ps under the limit. The steps grow slowly along the code, because a heavier `loaded` edge spends longer in the varactors' inverted range. The DNL at the MSB carry stays within 0.03 LSB, since each bit's driver scales with its varactors.

The steps from 3 to 4, 7 to 8 and 11 to 12 carry the far chain's error (see the notes). The tap steps at tt, in code order, are 59.2, 58.9, 60.0, 47.7, 55.3, 56.8, 57.7, 70.5, 55.3, 56.9, 57.7, 71.1, 55.3, 56.9 and 57.7 ps. The logic's tap_size should come from this table or from ALIGN's own measurement, because a single size is off by up to 12 ps at the far carries. The largest tap step sets how much fine range is needed, and at 1.33 taps tt has the least margin.

The supply figures were run at the corner's process and temperature, with the reference, the code lines and the cell all on the changed supply. The ff corner runs at 1.89 V, so its full range of 765.5 ps is the one the 2 T_dco (500 ps) target refers to.

## Injection path

The plan assumed about 60 ps at code 0. This cell takes 325 ps at tt, 409 ps at ss and 258 ps at ff. The rising edge has to pass an input inverter, the fine stage and its restoring inverter, two selectors and an output driver, and a gate in this process took 25 to 35 ps at a fanout of one at tt in our probe decks. From ref_b to step0 (input, fine stage and restoring inverter) a probe deck at tt gave 130 ps at code 0, because the 255 off units still load `loaded` (first cut, with the switch units).

The lock point at t_p - t_s = T_dco therefore sits closer to code 0 than the plan expects, and at ss it may not be reachable from the ALIGN start (tap 0, fine code 128), which is about 57 ps above code 0 there. Whether it is depends on the reference buffer and the pulse generator as well, and has to be checked in the injection path bench with this netlist. If it is not, the sampling path needs about 100 to 150 ps more fixed delay, or ALIGN must start at fine code 0.

## Design notes

Every figure in this section comes from the schematic, at tt unless stated. Those for the four-high selectors come from the bench above on that earlier version of the cell. The others come from probe decks run while sizing, which are not kept.

- **Pass-gate trees were too slow.** The first version selected the taps with two 4:1 trees of transmission gates, each followed by an inverter, and had unskewed input, fine and output stages. Code 0 took 530 to 600 ps at tt, because every tree put two gates in series with the weak chain inverter that drove it, and each following inverter saw a slow edge. We replaced the trees with decoded selectors and skewed the stages outside the chains toward the timed edge. Code 0 came down to about 330 ps.
- **The fine lines were lifted by the bank.** In the first cut, with the switch units on kit buf_1 outputs alone, fine7 rose to 2.69 V when `loaded` rose, because the channels of 128 switches couple into it. The line then followed the node, and a unit in the MSB added 0.28 ps against 0.52 ps for a unit in the LSB. The step from 127 to 128 was -12.8 ps, so the code was not monotonic. A gate capacitor on every line (16 times the switch channel, scaled with the bit) brought all eight bits to within 0.387 to 0.391 ps a unit. The varactor drivers now take this charge, and they scale with their bits.
- **Selectors with four-high stacks.** An OAI2222 and an AOI2222 replaced the trees at first. In the bench at tt the falling edge needed 2.0 ns at code 0 and 2.7 ns at full code to come through the four-high stacks, too close to the half period for ss. The tap steps ran from 64 to 84 ps, so the fine range was only 1.18 of the largest tap. We changed both selectors to four tristate inverters with selects in both polarities (16 more devices) and retuned the far chain, which brought the falling edge to 1.5 and 2.2 ns and the tap steps to 48 to 71 ps.
- **Select devices next to the output.** With the select devices next to the output, their drain junctions on all four branches loaded it and code 0 rose to 463 ps. The data devices now sit next to the output, and NEAR's pfets were widened to 3 and 6 um.
- **Fine step too large.** With the switch units and a 9 um pfet in FD the LSB was 0.51 ps at tt, which would have been over 0.5 ps at ss, so FD's pfet is 12 um. With the varactors, L=0.33 gave steps of up to 0.48 ps at ss, and L=0.31 keeps the largest at 0.454 ps while the range stays above 1.25 taps.
- **Fine units with memory.** In the first cut a fine unit was a minimum nfet with its gate on the fine line, its drain on `loaded` and its source left floating. Each line also carried a gate capacitor of 16 times the switch channel (about 1.1 pF on fine7), because the channels lifted the lines out of their drivers. Behind a kit inv_1, as in the top, fine7 took 14.2 ns to reach 90 % of vdd, and the delay on the first edge after a change from 64 to 128 was 328.5 ps against 371.4 ps on the fifth, 43 ps or over 100 steps of history. On the way back to 64 it was 339.0 against 347.2 ps (probe deck at tt with the code-change cases of the bench, not kept). The varactor bank has no floating node, and its line buffers cut the line load to about 13 fF (charge drawn by fine7 through its change), so the first edge now reads the settled delay.
- **Varactor type.** A pfet varactor is inverted at the bottom of the rising edge, where FR switches, while an nfet varactor would invert only above its Vt and needs its drive node low for more delay. With minimum length units (L=0.15) the step was 0.19 ps at tt, so the units are 0.31 um long rather than wider, which keeps the off-state load of `loaded` lower (at L=0.3 code 0 took 324 ps, against 350 ps with units of W=0.84 and L=0.15 for a similar step).
- **Far groups still uneven (open).** The NEAR output edge is slower than a chain edge, so the first far inverter switches early on it, and the first far group is 16 ps (ff) to 32 ps (ss) shorter than the other two. Those two are in turn about 13 ps longer than four near units at tt, because L=0.16 was set before the selectors were changed. The fine range still covers the largest tap step by 1.33 or more. A sharper group0 edge and a far length retuned against it should fix both, but this was not tried.
