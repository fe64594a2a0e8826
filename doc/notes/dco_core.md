# DCO core

The DCO is an NMOS cross-coupled LC oscillator on a 2.0 nH centre-tapped coil whose tap sits on vdd. A tail of 20 bias units sets 2.0 mA. The tank is tuned by a 5-bit binary MIM bank (coarse) and a 9-bit MOS capacitor bank (fine). A PMOS switch across the tank shorts it for the injection pulse while inj_n is low. The drawn cell is dco_core. The coil is a hand-written pi model in spice/coil.spice, and spice/dco.spice joins the two as subckt `dco` with the same ports as the core.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| tank_p, tank_n | inout | tank nodes, at vdd in common mode |
| vbias | input | gate of the bias cell's diode unit (vbias_dco) |
| inj_n | input | injection switch gate, active low |
| coarse0 .. coarse4 | input | binary, high switches a MIM unit in (frequency down) |
| fine_t0 .. fine_t14 | input | thermometer units of 32 LSB, high removes MOS capacitance (frequency up) |
| fine_b0 .. fine_b4 | input | binary LSBs, high removes MOS capacitance |

The fine code is 32 t + b, where t is the number of thermometer lines high (fine_t0 first) and b the binary word on fine_b4..fine_b0.

## Design

The schematic is xschem/dco_core.sch. It contains 70 transistor instances (most with multipliers), 12 MIM instances, one cap_vpp, 10 resistors and two estimated wire loads.

| Device | Type | Size (um) | Role |
|---|---|---|---|
| MPAIRP, MPAIRN | nfet_01v8_lvt | W=80 (nf=20), L=0.15 | cross-coupled pair |
| MTAIL | nfet_01v8 | W=2, L=0.5, mult=20 | tail, 20 bias units |
| MINJ | pfet_01v8_hvt | W=40 (nf=8), L=0.15 | injection switch, body on inj_well |
| MWELLP, MWELLN | pfet_01v8_lvt | W=6, L=0.35 | tie inj_well to the higher tank node |
| CFIXP, CFIXN | cap_mim_m3_1 | 20.85 x 20.85 | fixed tank capacitance, about 880 fF a side |
| CCPk, CCNk | cap_mim_m3_1 | 2.92 x 2.92, MF=2^k | coarse unit, about 19 fF a side |
| MCSk | nfet_01v8 | W=2, L=0.15, mult=2^k | coarse switch across the two plates |
| MCDPk, MCDNk | nfet_01v8 | W=2, L=0.15, mult=2^k | plate pull-downs |
| RCPk, RCNk | res_high_po_0p35 | L=80 | off-state plate bias, about 75 kOhm |
| MCIPk, MCINk | pfet/nfet_01v8 | W=0.42, L=0.15 | inverter that drives the plate bias |
| MFTPj, MFTNj | nfet_01v8 | W=0.42, L=0.21, mult=8 | thermometer unit j, both sides |
| MFBP4/N4, 3, 2 | nfet_01v8 | W=0.42, L=0.21, mult=4, 2, 1 | binary bits 4, 3 and 2, both sides |
| MFBN1 | nfet_01v8 | W=0.42, L=0.21 | bit 1, tank_n only |
| CFB0, MFBP0 | cap_vpp_02p4x04p6 and nfet_01v8 W=0.42 L=0.21 | | bit 0, tank_p only, device behind a series cap |
| MFBB0 | nfet_01v8 | W=0.42, L=0.15 | diode from vdd that biases the series node |
| CWIREP, CWIREN | capacitor | 20 fF | estimated wire load of the core's own wiring, a side |

### Pair and tail

The tail is 20 units of the bias cell's diode device, so it mirrors 20 times the bias current (2.0 mA at tt). The pair needs a lot of gm because its sources sit 0.8 to 1.0 V above the body and the body effect raises Vth. A standard nfet of W=16 gave only about 5 mS at 1 mA, and the lowest band would not start (see the notes). The lvt device at W=80 starts every band at every corner the bench was run at.

The oscillator runs in the voltage-limited regime. The tank peaks at 2.21 V at tt and 2.36 V at ff (dco bench, schematic), well above the vdd + 0.22 V of the plan and above the 1.95 V to which the models are characterised. Every device whose gate or drain touches the tank sees this. It is listed under open issues.

### Coarse bank

Each coarse bit switches two MIM capacitors (tank_p and tank_n side) with 2^k units each. Their bottom plates are joined by a differential nfet switch and pulled to vss by two pull-downs of the same size, all gated by the coarse line. The pull-downs are needed because the tank's common mode swings at twice the oscillation frequency. Without them the plates of an active bit swung 0.22 V below vss. When a bit is off, a resistor to an inverted copy of the coarse line holds its plates at vdd. The plates then swing around vdd and no junction opens. When the bit is on, the inverter output is low and the resistor carries no current.

### Fine bank

The fine capacitors are nfet_01v8 MOS capacitors with the gate on the tank and source and drain on the control line. With the line low the channel is inverted and the device adds its full gate capacitance. With the line high the device is depleted, so a high line removes capacitance and raises the frequency. The thermometer units are 8 devices a side, bits 4, 3 and 2 are 4, 2 and 1 devices a side, and bit 1 is one device on tank_n only, which gives half of bit 2. A minimum device is still too large for the LSB (about 60 ppm on one side), so bit 0 places one device behind a 4.4 fF cap_vpp on tank_p. The node between them floats, so a diode-connected minimum nfet from vdd holds it near vdd minus Vth. A resistor there was tried first and its own capacitance to the substrate shorted the series node (see the notes). The balanced units and bits load both sides alike, so their control lines carry almost no tank current.

### Injection switch

MINJ shorts tank_p to tank_n while inj_n is low. It is an hvt device to keep its off-state current small at ff, 125 C and 1.89 V, where the threshold is lowest and the tank highest. Its n-well (inj_well) is not tied to vdd, because the tank peaks above vdd and would forward-bias the switch's junctions. The two lvt pfets MWELLP and MWELLN connect the well to whichever tank node is higher, so it follows the tank peaks.

The pull of the switch was sized with tb/decks/dco_inject.sp. That deck runs the free DCO at coarse 16 and fine 256, then repeats the run with one 75 ps pulse (25 ps edges from an ideal source) centred 10 ps after and 10 ps before a rising zero crossing, and compares the crossing 8 ns later. The slope of the shift over the offset is beta, and f_inj = -ln(1 - beta) 125 MHz / 2 pi. At tt (schematic) a W=8 switch gave beta = 0.08 (1.6 MHz). The W=40 switch gives shifts of +5.36 and -1.55 ps, so beta = 0.35 and f_inj = 8.4 MHz (`python3 tools/rundeck.py tb/decks/dco_inject.sp --corner tt`). This is a first estimate at one pulse width and one offset. The model bench measures the whole phase response g.

## Coil and tank loading

spice/coil.spice models the coil as two coupled halves of 0.667 nH (k = 0.5, so 2.0 nH differential) with 2.51 ohm in series each, which gives Q = 10 at 4 GHz. Shunt capacitors of 40 fF from each end to the substrate (node 0) and 10 fF across the winding complete the pi model. There is no kit device for the coil.

The dco bench loads each tank node with 60 fF as an estimate of the other blocks: 15 fF of wire, 10 fF for the BBPD input pair, 10 fF for the divider's coupling and 25 fF for the CML buffer's coupling capacitors. With the core's own 20 fF wire estimate and the coil's 45 fF, the tank holds about 1.32 pF a side at the top band and 1.90 pF a side at the bottom band (from f_max and f_min at tt). The loop bench can pass its real loads to the bench functions instead (see below).

## dco bench

`python3 tb/bench.py dco --corner tt` runs the bench (tb/ilcmbench/dco.py). Under signoff it takes the corner, header and netlist from the SIGNOFF_ variables. The tail is fed from a diode unit with an ideal 100 uA source in place of the bias cell, and the code lines are ideal sources. The coarse lines are constant over a transient, and the fine lines change once a segment with a 50 ps edge. A 4 mA, 100 ps differential current kick starts the tank, and the switch's well starts at 2.0 V (it would otherwise take about 10 ns to pump up). Every transient uses trapezoidal integration with a 2 ps maximum step.

The fine bank is measured in one transient at the highest band (coarse 0). Every fine figure is a share of the band's own frequency and the fine devices are the same in every band, so each figure is largest where the tank capacitance is smallest. When the middle (16) and lowest (31) bands were walked as well, their fine step, LSB, direct steps and superposition error came out 11 to 31 % below the highest band's (earlier timing below, tt, schematic). The transient walks the fine code through 0, 31, every multiple of 32 up to 448, the binary bits added one by one on 448, then 480 and 511. The 15 unit and 5 bit changes come from neighbouring segments, and `measure.superpose` builds all 512 codes from them. Codes 31 and 511 are also measured directly and compared with the superposition, and the steps 31 to 32 and 479 to 480 are measured directly. The reported fine_step_ppm is the larger of the superposed and the direct steps. The units grow by 3 to 5 % from code 0 to 480 with the swing, so bits measured at one place cannot fit both ends. They are stepped in near the top, and the direct step 31 to 32 covers the bottom.

The frequency of a segment is read from the rising zero crossings of tank_p - tank_n over its last 0.9 ns. Each crossing time is fitted by a cubic through the four samples around it (`measure.crossings` with order 3). At the 2 ps step a linear fit moves single periods by about 5 ppm, and the cubic by under 0.5 ppm, so the short window is enough. The segments are as short as the tank allows. After the kick or a code change the amplitude settles with a time constant of about 1 ns, and the frequency follows it. The first code gets 6 ns, which reads within 1 ppm of the settled value. The codes that the direct figures read (31, 32, 448, 479 and 480) get 2.6 ns, within about 1 ppm, and the other units 1.6 ns, within about 7 ppm. That moves the superposed steps at the unit boundaries by up to 5 ppm, while the largest step (the LSB near code 0) stays within 0.2 ppm.

A second deck runs coarse codes 1, 2, 4, 8, 15, 16 and 31 at fine codes 0 and 511, with 6 ns before and 3 ns after the full swing. Fine code 511 then reads within about 5 ppm. Every band run swings at the same time after the kick, because the tank's peak and the well's forward bias in these runs come from the swing and follow its timing. The band table adds the bits as capacitance, 1/f^2, from the single-bit codes. Bits switched together lower the swing and add about 4 % more than their sum, so one interaction term is fitted at code 31 and checked at code 15 (band_superposition_ppm). Measured codes replace the superposed ones in the table, and `measure.band_table` reduces it.

The largest terminal voltages come from `meas` of every node pair that forms a terminal voltage of a core transistor, taken from the core's netlist, over every transient after its first segment. The injection switch current is its drain current (the model's id) with inj_n high, as a share of the supply current, and supply_ma is the smallest mean supply current of a transient over the same span. The supply current is still rising by about 3 % in the first 10 ns, so the short band runs give the smallest value (1.99 mA, against 2.07 mA over the fine walk).

For the loop bench the module provides the following. `simulate` keeps its 7 ns first segment, 4 ns segments and linear crossings unless told otherwise.

- `frequency(corner, coarse, fine, workdir, loads=None, use_bias_cell=False)` returns the free-running frequency in Hz from one 7 ns run.
- `preset_codes(corner, workdir, target_hz, loads=None, use_bias_cell=False)` returns (coarse, fine, f_hz) by a binary search of the band at fine code 256 and then of the fine code, about 16 short runs.

`loads` replaces the 60 fF estimates with SPICE lines, and `use_bias_cell` feeds vbias from the `bias` cell.

## Results

All figures come from the schematic with the dco bench, unless noted.

All figures come from the schematic (xschem/dco_core.sch) with the dco bench, `python3 tb/bench.py dco --corner CORNER`, with the estimated loads and a 100 uA bench bias. The last column is the ff corner at 125 C and 1.89 V (`SIGNOFF_TEMP=125 SIGNOFF_VDD=1.89`), the worst case for the switch's off state.

| Figure | Limit | tt | ss | ff | ff, 125 C, 1.89 V |
|---|---|---|---|---|---|
| f_min_ghz (coarse 31, fine 0) | at most 3.90 | 3.647 | 3.442 | 3.866 | 3.840 |
| f_max_ghz (coarse 0, fine 511) | at least 4.10 | 4.383 | 4.185 | 4.579 | 4.522 |
| band_overlap | at least 0.3334 | 0.677 | 0.609 | 0.746 | 0.747 |
| fine_range_pct | at least 1.5 | 1.79 | 1.56 | 2.03 | 1.96 |
| fine_step_ppm | at most 100 | 50.1 | 48.0 | 59.3 | 54.0 |
| fine_step_direct_ppm | | 41.8 | 36.9 | 52.4 | 49.7 |
| fine_lsb_ppm (mean LSB, worst band) | | 46.1 | 42.0 | 49.5 | 47.7 |
| fine_superposition_ppm | | 72 | 59 | 81 | 83 |
| band_superposition_ppm | | 78 | 132 | 902 | 982 |
| coarse step, smallest to largest (%) | | 0.42 to 0.63 | 0.45 to 0.70 | 0.39 to 0.56 | 0.36 to 0.54 |
| v_tank_peak_v | | 2.21 | 2.05 | 2.36 | 2.33 |
| vmax_vds_v | | 2.16 | 2.02 | 2.30 | 2.28 |
| vmax_vgs_v | | 2.18 | 2.05 | 2.31 | 2.29 |
| v_junction_fwd_v | at most 0.1 | 0.083 | 0.076 | 0.097 | 0.124 |
| inj_off_pct | under 1 | 0.0002 | 0.005 | 0.0001 | 0.23 |
| supply_ma | | 2.03 | 2.02 | 2.05 | 2.05 |
| cpu_s | | 161 | 163 | 153 | 187 |

Every run uses a 2 ps maximum step (step_ps = 2). The largest Vds is the off coarse pull-downs (plate near the tank peak against vss), and the largest Vgs is the fine capacitors with their line low (tank against 0 V).

The table above was made with the earlier bench timing, which walked all three bands with a 7 ns first segment, 4 ns segments and 2.4 ns linear windows. The table below compares the two timings at tt on the same schematic, both run with `signoff sim signoff/ilcm.toml dco --corner tt --samples 0 -j 1` (before at commit 8106bbc).

| Figure | Earlier timing | Present timing |
|---|---|---|
| f_min_ghz | 3.64607 | 3.64607 |
| f_max_ghz | 4.38496 | 4.38499 |
| band_overlap | 0.6814 | 0.6812 |
| fine_range_pct | 1.786 | 1.785 |
| fine_step_ppm | 50.89 | 50.38 |
| fine_step_direct_ppm | 44.06 | 42.83 |
| fine_lsb_ppm | 46.41 | 46.41 |
| fine_superposition_ppm | 71.5 | 71.9 |
| band_superposition_ppm | 19.9 | 18.8 |
| coarse step (%) | 0.4206 to 0.6323 | 0.4206 to 0.6323 |
| vmax_vds_v | 2.164 | 2.158 |
| vmax_vgs_v | 2.182 | 2.182 |
| v_junction_fwd_v | 0.0828 | 0.0821 |
| v_tank_peak_v | 2.211 | 2.204 |
| inj_off_pct | 0.00019 | 0.00030 |
| supply_ma | 2.028 | 1.987 |
| cpu_s | 183 | 58 |

Read with cubic crossings, the earlier run's own waveforms give 50.53, 43.50 and 19.0 ppm for fine_step_ppm, fine_step_direct_ppm and band_superposition_ppm, so the earlier linear fit accounts for 0.4, 0.6 and 0.9 ppm of the three shifts. The rest of fine_step_direct_ppm (0.7 ppm) is the shorter settling of codes 32 and 480. The switch current peaks 0.16 ns after the band swing of coarse 1, which now comes 6 ns after the kick instead of 7 ns, and every band run now reports it (after a `reset` the switch's current read zero until the bench repeated its `save`). supply_ma falls because the band runs end 9 ns after the kick instead of 13 ns.

## Design notes

Each entry gives what failed, why, and what was changed.

- **Lowest band did not start.** With a standard nfet pair of W=16 the amplitude at coarse 31 decayed over 40 ns. The pair's sources sit near 0.8 V, the body effect raises Vth, and the pair gave only about 5 mS at 1 mA against about 2.6 mS of tank loss. The pair is now nfet_01v8_lvt, W=80.
- **Switch well lagged the tank.** With minimum pfets tying the well to the tank, the well reached only 1.81 V in 20 ns while the tank peaked at 2.04 V, a forward bias of 0.23 V. The well pfets are now lvt, W=6, L=0.35, and the bench starts the well at 2.0 V. Standard pfets of W=6 were tried as well. They charge the well more slowly, so the first codes of each run were still drifting and the junction reached 0.115 V.
- **Coarse plates below ground.** With a bit on, its plates swung to -0.22 V because the tank's common mode reached them through the MIM and only the 75 kOhm bias resistor held them. Pull-downs of the switch's size were added on each plate, and the plates now stay within 0.03 V of vss.
- **Bias resistors too small.** The first plate resistors (L=20) were about 19 kOhm, since res_high_po is 325 ohm per square, and they loaded the tank. They are now L=80 (about 75 kOhm).
- **Series LSB gave 5 ppm.** Bit 0 first used a 0.78 fF cap_vpp with a resistor to vdd on the series node. The resistor's capacitance to the substrate is comparable to the vpp, so the device behind it hardly moved the tank. A 4.4 fF cap_vpp, a device of the unit's size and a diode-connected nfet for the bias now give 40 to 50 ppm.
- **Second transient started wrong.** After `alter` on the coarse lines, the next `tran` in the same ngspice run started from a wrong operating point (tail at 1.69 V), and the plates then relaxed for more than 20 ns. The bench now issues `reset` before every further transient.
- **Settling after a full swing.** A check code placed right after code 511 was still 360 ppm off 1.6 ns after the edge. The code sequence now moves by at most about one unit per segment, except in the band deck, which waits 6 ns.
- **Band superposition.** Adding the coarse bits as 1/f^2 missed codes 15 and 31 by 0.2 % and 0.4 %. Bits switched together lower the swing, which pulls the frequency down by more than the capacitance alone. One interaction term is now fitted at code 31, and code 15 is the check.
- **Fine step over 100 ppm at ff.** With the bits measured at code 224 and L=0.22, the superposed step at 479 to 480 reached 98 ppm at ff (LSB 52 ppm), although the direct steps were 56 ppm. The bits are now measured on code 448 and the fine devices are L=0.21.
- **ff range short.** At ff the lowest band started at 3.903 GHz. The coarse unit was raised from 2.81 to 2.92 um.

## Open issues

- **Tank peak above the model range.** The tank peaks at 2.21 V at tt and 2.36 V at ff, so the fine capacitors see up to 2.31 V gate to channel and the off coarse plates up to 2.30 V against vss. The swing is set by the 2.0 mA tail on a tank of about 600 ohm at the top band, and the pair limits it only once it enters triode. Reaching the plan's vdd + 0.22 V needs a lower tail current or a different core, which changes the bias convention.
- **Switch well at ff, 125 C.** The well tracks the tank within 0.083 V at tt and 0.097 V at ff, but at ff, 125 C and 1.89 V the junction forward bias reaches 0.124 V. The well pfets discharge the well slightly near the zero crossings and recharge it at the peaks. A larger well capacitance or a different tie was not tried yet.
- **Band superposition at ff.** The fitted interaction term checks to 78 and 132 ppm at tt and ss, but to 902 ppm at ff. All reported band edges (f_min, f_max, codes 0, 1, 2, 4, 8, 15, 16 and 31) are measured directly, and the overlap margin is far larger than this error, but the other bands in the table carry it.
- **Fine range at ss.** The smallest fine span is 1.56 % at ss against the 1.5 % limit, while the LSB at ff is 49.5 ppm against the plan's 50 ppm. Both come from the same device length, so there is little room left either way.
- **Loads.** The 60 fF a side stands for blocks not yet in the deck. The divider, BBPD and CML buffer report their own input capacitance, and the band table moves by about 0.3 % for every 10 fF a side.
- **Bias.** The bench feeds the tail from an ideal 100 uA into a diode unit. With the bias cell the tail current follows its supply and temperature drift, and the frequency moves with the swing.
- **Injection pull.** Beta is a single estimate at tt with a 75 ps pulse from an ideal source. It has not been checked at ff, where the switch is strongest.
