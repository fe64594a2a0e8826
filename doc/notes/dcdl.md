# Delay line (dcdl)

The delay line sits in the injection path between the reference buffer (ref_b) and the pulse generator (ref_d). The DLL trims it so that the injection pulse lands one DCO period after the BBPD's sampling instant. It has a switched-load fine stage with an 8-bit binary bank and sixteen buffer taps chosen by a 4-bit code. Raising either code adds delay. Only the rising ref_b edge is timed. The falling edge passes too, because the pulse generator retimes blank on the falling ref_d edge, but its delay is not controlled.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| ref_b | input | from the reference buffer, 2.5 um of inverter gate |
| tap0 .. tap3 | input | tap code, binary, tap0 the LSB, from kit buffers |
| fine0 .. fine7 | input | fine code, binary, fine0 the LSB, from kit buffers |
| ref_d | output | to the pulse generator (a 2/4 um inverter and about 10 fF of wire) |

## Design

The rising edge goes through six gates at code 0:

```
ref_b -> IN -> FD -> loaded -> FR -> near chain -> NEAR (4:1) -> far chain -> FAR (4:1) -> OUT -> ref_d
                     fine bank                     tap1:tap0                  tap3:tap2
```

**Fine stage.** FD drives the node `loaded`, which carries the bank. A bank unit is a minimum nfet (W=0.42 L=0.15) with its gate on a fine line, its drain on `loaded` and its source diffusion left floating. When the unit is on, its channel and source junction load the rising edge of `loaded`. Bit k is one device with mult=2^k, so every bit is made of identical units and the code is binary by construction. FD's pfet (W=12) sets the step. We load the rising edge because an nfet switch passes a falling edge late (its source only charged to vdd - Vt), and on that edge the off units cost almost as much delay as the on units add. The switch also flattens the step over corners, because a weak switch at ss hides part of its load. In an exploratory deck with a 2 um driver (not kept) the step grew by 1.33 times from ff to ss, against about 1.6 times for a plain gate delay.

Each fine line has its own gate capacitor (nfet W=1 L=1, the same mult as its bit), about 16 times the switch channel. Without it the channel lifts the line out of a kit buffer when `loaded` rises, see the notes below.

**Taps.** A tap unit is two inverters (1.5/3 um). The near chain has three units, and its four tap nodes (step0 .. step3) feed the NEAR selector. The far chain has twelve units with a tap node every four units (group0, group4, group8, group12) into the FAR selector. Its units use L=0.16 instead of 0.15, so that four far units take about as long as four near units, whose every tap node carries a selector input. Each chain ends in a dummy inverter that loads its last tap like the others. For example, tap code 6 takes the rising edge through two near units (step2) and one far group (group4).

**Selectors.** NEAR and FAR are each four tristate inverters on one output, with one-hot selects from a static 2-to-4 decoder (NAND2 and inverters for tap[1:0], NOR2 and inverters for tap[3:2]). The data devices sit next to the output. The timed edge falls into NEAR and rises at its output through two pfets (data 3 um, select 6 um), then rises into FAR and falls at its output through two nfets (data 1 um, select 2 um). The devices for the other edge are near minimum. A tree of 2:1 pass gates needs no decoder, but it was much slower (see the notes).

**Skew.** IN, FD, FR and OUT are skewed toward the timed edge (IN 1.5/1, FD 1.5/12, FR 2/1, OUT 1/4 um). The chains are not skewed, because each tap unit passes one rising and one falling transition.

The schematic is xschem/dcdl.sch. It holds 176 MOSFETs: 64 in the tap chains with their two dummies, 32 in the selectors, 56 in the static select logic, 16 in the fine bank with its line capacitors and 8 in IN, FD, FR and OUT.

| Devices | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MPIN, MNIN | pfet, nfet_01v8 | 1, 1.5 | 0.15 | input, skewed |
| MPFD, MNFD | pfet, nfet_01v8 | 12, 1.5 | 0.15 | fine driver, its pfet sets the step |
| MF0 .. MF7 | nfet_01v8 | 0.42, mult=2^k | 0.15 | fine bank switches |
| MC0 .. MC7 | nfet_01v8 | 1, mult=2^k | 1 | fine line capacitors |
| MPFR, MNFR | pfet, nfet_01v8 | 1, 2 | 0.15 | restores `loaded`, skewed |
| STEP*, GROUP* | pfet, nfet_01v8 | 3, 1.5 | 0.15 near, 0.16 far | tap unit inverters |
| NEAR selector | pfet data, select / nfet data, select | 3, 6 / 0.42, 0.84 | 0.15 | tap[1:0] |
| FAR selector | nfet data, select / pfet data, select | 1, 2 / 0.42, 0.84 | 0.15 | tap[3:2] |
| DN*, DF*, S*, SN*, SF* | NAND2, NOR2, inverters | 0.42 | 0.15 | select decoders |
| MPOUT, MNOUT | pfet, nfet_01v8 | 4, 1 | 0.15 | output, skewed |

## Bench

tb/decks/dcdl.sp drives ref_b the way the reference buffer does: a 0 to vdd pulse with 200 ps edges through 50 ohm, then two 2/4 um inverters, with 5 fF on ref_b. Every code line comes from a DC source through a kit sky130_fd_sc_hd__buf_1. ref_d is loaded by a 2/4 um inverter and 10 fF. One ngspice process runs a transient (2 ps maximum step) for each code, changing the control sources with alter in between:

- the sixteen taps at fine code 0,
- all 256 fine codes at tap 0,
- the full code (tap 15, fine 255),
- the falling edge at codes 0 and full (it must arrive within 3 ns),
- tap 8, fine 128 at 1.71 V and 1.89 V, at the corner's process and temperature.

Delays run from the 50 % crossing of ref_b to that of ref_d. Each measure is reset before it runs and a missing one counts as a failure. The deck prints every delay, a summary, and checks against the targets (every tap step at least 32 ps, fine LSB at most 0.5 ps, fine range at least 64 ps and 1.25 times the largest tap step, a monotonic fine code, full range at least 500 ps). It exits non-zero when a check fails.

```
python3 tools/rundeck.py tb/decks/dcdl.sp --corner tt
```

## Results

All figures come from the schematic (xschem/dcdl.sch) in the bench tb/decks/dcdl.sp, run once at each corner with tools/rundeck.py (runs dcdl_tt, dcdl_ss and dcdl_ff). Every check of the deck passed at all three corners. Each run took about 11 CPU minutes.

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay at code 0 (ps) | 329.2 | 426.5 | 253.3 |
| Delay at tap 15, fine 0 (ps) | 1206.3 | 1551.9 | 942.7 |
| Delay at full code (ps) | 1306.1 | 1665.6 | 1025.7 |
| Full range (ps) | 976.9 | 1239.1 | 772.4 |
| Tap steps, smallest to largest (ps) | 47.6 to 71.0 | 50.9 to 83.6 | 38.9 to 55.4 |
| Fine LSB, range / 255 (ps) | 0.392 | 0.447 | 0.326 |
| Fine steps, smallest to largest (ps) | 0.384 to 0.440 | 0.439 to 0.503 | 0.314 to 0.360 |
| Fine range at tap 0 (ps) | 100.1 | 113.9 | 83.1 |
| Fine range over the largest tap step | 1.41 | 1.36 | 1.50 |
| DNL at 127 to 128 (LSB) | 0.12 | 0.13 | 0.10 |
| DNL at 63 to 64 (LSB) | 0.06 | 0.08 | 0.05 |
| Falling edge at code 0 / full code (ps) | 1483 / 2192 | 2009 / 2862 | 1145 / 1721 |
| Tap 8, fine 128 at 1.71 V / 1.89 V (ps) | 922.2 / 783.6 | 1076.8 / 930.7 | 783.2 / 661.9 |
| Change from 1.89 to 1.71 V | 17.7 % | 15.7 % | 18.3 % |

The fine code is monotonic at every corner, and the largest DNL is the step from 127 to 128, where the MSB adds about 0.1 LSB more than the seven bits below it. The LSB is the mean step. The single largest step at ss (0.503 ps at 127 to 128) is just over 0.5 ps.

The steps from 3 to 4, 7 to 8 and 11 to 12 carry the far chain's error (see the notes). The tap steps at tt, in code order, are 59.3, 58.9, 60.0, 47.6, 55.4, 56.8, 57.7, 70.4, 55.4, 56.8, 57.7, 71.0, 55.4, 56.9 and 57.7 ps. The logic's tap_size should come from this table or from ALIGN's own measurement, because a single size is off by up to 12 ps at the far carries.

The supply figures were run at the corner's process and temperature, with the reference, the code lines and the cell all on the changed supply.

## Injection path

The plan assumed about 60 ps at code 0. This cell takes 329 ps at tt, 427 ps at ss and 253 ps at ff. The rising edge has to pass an input inverter, the fine stage and its restoring inverter, two selectors and an output driver, and a gate in this process took 25 to 35 ps at a fanout of one at tt in our probe decks. From ref_b to step0 (input, fine stage and restoring inverter) a probe deck at tt gave 130 ps at code 0, because the 255 off units still load `loaded`.

The lock point at t_p - t_s = T_dco therefore sits closer to code 0 than the plan expects, and at ss it may not be reachable from the ALIGN start (tap 0, fine code 128), which is about 57 ps above code 0 there. Whether it is depends on the reference buffer and the pulse generator as well, and has to be checked in the injection path bench with this netlist. If it is not, the sampling path needs about 100 to 150 ps more fixed delay, or ALIGN must start at fine code 0.

## Design notes

Every figure in this section comes from the schematic at tt. Those for the four-high selectors come from the bench above on that earlier version of the cell. The others come from probe decks run while sizing, which are not kept.

- **Pass-gate trees were too slow.** The first version selected the taps with two 4:1 trees of transmission gates, each followed by an inverter, and had unskewed input, fine and output stages. Code 0 took 530 to 600 ps at tt, because every tree put two gates in series with the weak chain inverter that drove it, and each following inverter saw a slow edge. We replaced the trees with decoded selectors and skewed the stages outside the chains toward the timed edge. Code 0 came down to about 330 ps.
- **The fine lines were lifted by the bank.** With the bank on kit buf_1 outputs alone, fine7 rose to 2.69 V when `loaded` rose, because the channels of 128 switches couple into it. The line then followed the node, and a unit in the MSB added 0.28 ps against 0.52 ps for a unit in the LSB. The step from 127 to 128 was -12.8 ps, so the code was not monotonic. A gate capacitor on every line (MC0 .. MC7, 16 times the switch channel, scaled with the bit) brought all eight bits to within 0.387 to 0.391 ps a unit.
- **Selectors with four-high stacks.** An OAI2222 and an AOI2222 replaced the trees at first. In the bench at tt the falling edge needed 2.0 ns at code 0 and 2.7 ns at full code to come through the four-high stacks, too close to the half period for ss. The tap steps ran from 64 to 84 ps, so the fine range was only 1.18 of the largest tap. We changed both selectors to four tristate inverters with selects in both polarities (16 more devices) and retuned the far chain, which brought the falling edge to 1.5 and 2.2 ns and the tap steps to 48 to 71 ps.
- **Select devices next to the output.** With the select devices next to the output, their drain junctions on all four branches loaded it and code 0 rose to 463 ps. The data devices now sit next to the output, and NEAR's pfets were widened to 3 and 6 um.
- **Fine step too large.** With a 9 um pfet in FD the LSB was 0.51 ps at tt, which would have been over 0.5 ps at ss. A 12 um pfet gives 0.39 ps at tt and 0.45 ps at ss.
- **Far groups still uneven (open).** The NEAR output edge is slower than a chain edge, so the first far inverter switches early on it, and the first far group is 16 ps (ff) to 32 ps (ss) shorter than the other two. Those two are in turn about 13 ps longer than four near units at tt, because L=0.16 was set before the selectors were changed. The fine range still covers the largest tap step by 1.36 or more. A sharper group0 edge and a far length retuned against it should fix both, but this was not tried.
