# DCO core

The DCO is an NMOS cross-coupled LC oscillator on a 2.0 nH centre-tapped coil. The tap sits on vct, which the bias cell regulates to 0.74 vdd (1.33 V at 1.80 V), so the tank swings about 1.33 V rather than about vdd. A tail of 20 bias units sets 2.0 mA. The tank is tuned by a 5-bit binary MIM bank (coarse) and a 9-bit MOS capacitor bank (fine). A standard-Vt PMOS switch across the tank shorts it for the injection pulse while inj_n is low. The drawn cell is dco_core. The coil is a hand-written pi model in spice/coil.spice, and spice/dco.spice joins the two as subckt `dco`, whose ports are the core's plus vct.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| tank_p, tank_n | inout | tank nodes, at V_ct in common mode |
| vbias | input | gate of the bias cell's diode unit (vbias_dco) |
| inj_n | input | injection switch gate, active low; its high level is inj_well |
| coarse0 .. coarse4 | input | binary, high switches a MIM unit in (frequency down) |
| fine_t0 .. fine_t14 | input | thermometer units of 32 LSB, high removes MOS capacitance (frequency up) |
| fine_b0 .. fine_b4 | input | binary LSBs, high removes MOS capacitance |
| inj_well | inout | the switch's n-well, held at the tank's peak; the pulse generator's last stage takes its high level from it |
| vct (dco only) | input | the coil's centre tap, from the bias cell |

The fine code is 32 t + b, where t is the number of thermometer lines high (fine_t0 first) and b the binary word on fine_b4..fine_b0.

## Design

The schematic is xschem/dco_core.sch.

| Device | Type | Size (um) | Role |
|---|---|---|---|
| MPAIRP, MPAIRN | nfet_01v8_lvt | W=80 (nf=20), L=0.15 | cross-coupled pair |
| MTAIL | nfet_01v8 | W=2, L=0.5, mult=20 | tail, 20 bias units |
| MINJ | pfet_01v8 | W=60 (nf=12), L=0.15 | injection switch, body on inj_well |
| MWELLP, MWELLN | pfet_01v8_lvt | W=6, L=0.35 | tie inj_well to the higher tank node |
| CFIXP, CFIXN | cap_mim_m3_1 | 20.37 x 20.37 | fixed tank capacitance, about 840 fF a side |
| CCPk, CCNk | cap_mim_m3_1 | 2.92 x 2.92, MF=2^k | coarse unit, about 19 fF a side |
| MCSk | nfet_01v8 | W=2, L=0.15, mult=2^k | coarse switch across the two plates |
| MCDPk, MCDNk | nfet_01v8 | W=2, L=0.15, mult=2^k | plate pull-downs |
| RCPk, RCNk | res_high_po_0p35 | L=80 | off-state plate bias, about 75 kOhm |
| MCIPk, MCINk | pfet/nfet_01v8 | W=0.42, L=0.15 | inverter that drives the plate bias, high level vplate |
| RPLT, RPLM, RPLB | res_high_po_0p35 | L=24, 40, 80 | divider from vdd: vseries at 0.83 vdd, vplate at 0.56 vdd (1.0 V), 13 uA |
| CSER, CPLT | cap_mim_m3_1 | 20 x 20 | decoupling of vseries and vplate |
| MFTPj, MFTNj | nfet_01v8 | W=0.60, L=0.21, mult=8 | thermometer unit j, both sides |
| MFBP4/N4, 3, 2 | nfet_01v8 | W=0.60, L=0.21, mult=4, 2, 1 | binary bits 4, 3 and 2, both sides |
| MFBN1 | nfet_01v8 | W=0.60, L=0.21 | bit 1, tank_n only |
| CFB0, MFBP0 | cap_vpp_02p4x04p6, mult=2, and nfet_01v8 W=0.50 L=0.21 | | bit 0, tank_p only, device behind two series caps |
| MFBB0 | nfet_01v8 | W=0.42, L=0.15 | diode from vseries that biases the series node |
| CWIREP, CWIREN | capacitor | 20 fF | estimated wire load of the core's own wiring, a side |

### Common mode and stress

With the centre tap on vdd the tank peaked at 2.21 V at tt and 2.36 V at ff, above the 1.95 V to which the kit's models are characterised, and every device whose gate or drain touches the tank saw it. The tap now sits on the bias cell's regulated vct (see the bias notes), so the tank swings about 1.26 V (ss), 1.33 V (tt) or 1.39 V (ff). The largest tank peak is 1.90 V at ff in the top band. The highest terminal voltages left are there too, 1.91 to 1.93 V: the fine capacitors with their line low (tank peak against 0 V) and the coarse switches and pull-downs with their line high against a plate a few tens of mV below ground. The pair now sees at most 1.06 V and the switch 1.03 V.

The coarse plates of a bit that is off are held by the plate resistors at vplate, about 1.0 V, instead of at vdd. An off plate follows the tank through its MIM by 0.6 to 0.8 of the amplitude, so it now swings about 0.7 to 1.3 V, which keeps both the off switch's drain and its junction well away from their limits. The plate inverters take their high level from vplate, which a res_high_po divider from vdd makes. When a bit is on, the inverter output is low and the resistor carries no current.

With the tank at V_ct the off fine devices (line at vdd) see their gate at most 0.03 V above their channel (ff, 125 C, 1.89 V), far below threshold, so they stay depleted over the whole swing. In the first cut their gates rose above vdd plus threshold at the tank's peaks, which made the units grow with the amplitude and turned amplitude into frequency.

### Pair and tail

The tail is 20 units of the bias cell's diode device, so it mirrors 20 times the bias current (2.0 mA at tt). The lvt pair at W=80 starts every band at every corner. At V_ct = 1.35 V the oscillator is current-limited: at tt and coarse 16 the amplitude rose from 0.28 V at 2 mA to 0.41 V at 3 mA and 0.53 V at 4 mA (development runs, schematic). The tail stays at 20 units because a larger one lifts the top band at ff over 1.95 V (0.51 V of amplitude on 1.39 V there at 2 mA). The amplitude in the band that carries 4 GHz is therefore 0.25 to 0.37 V, below the 0.41 to 0.56 V that the tank's readers were planned for (see Open issues).

The bias current is PTAT at fixed process, and the coil's Q falls with temperature at about the same rate, so at each corner's process and supply the amplitude moves by under 4 % from -40 to 125 C.

### Coarse bank

Each coarse bit switches two MIM capacitors (tank_p and tank_n side) with 2^k units each. Their bottom plates are joined by a differential nfet switch and pulled to vss by two pull-downs of the same size, all gated by the coarse line. The pull-downs are needed because the tank's common mode swings at twice the oscillation frequency; without them the plates of an active bit swung 0.22 V below vss.

### Fine bank

The fine capacitors are nfet_01v8 MOS capacitors with the gate on the tank and source and drain on the control line. With the line low the channel is inverted and the device adds its full gate capacitance. With the line high the device is depleted, so a high line removes capacitance and raises the frequency. The thermometer units are 8 devices a side, bits 4, 3 and 2 are 4, 2 and 1 devices a side, and bit 1 is one device on tank_n only, which gives half of bit 2. Bit 0 places one small device (W=0.50) behind two 4.4 fF cap_vpp in parallel on tank_p. The node between them would float, so a diode-connected minimum nfet from vseries (0.83 vdd) holds its low point at vseries minus Vth. Hung from vdd, the node's top reached 2.10 V at ff and 125 C.

The width of 0.60 um sets the span in the band that carries 4 GHz to 2.84 to 2.95 % at the three corners, with a mean LSB of 56 to 58 ppm. The span is a share of the band's frequency, so it is larger in the top band and smaller in the bottom one (3.24 % and 2.47 % at tt).

### Injection switch

MINJ shorts tank_p to tank_n while inj_n is low. The first cut used an hvt device of W=40. With its well at the tank's peak it carries 0.45 to 0.56 V of reverse body bias while it conducts, and at ff and at the lowered V_ct it hardly conducted (design review finding 30). The switch is now a standard-Vt pfet_01v8 of W=60 in 12 fingers. Its well (inj_well) is not tied to vdd, because the tank peaks above vdd at 1.71 V and would forward-bias the switch's junctions. The two lvt pfets MWELLP and MWELLN connect the well to whichever tank node is higher, so it follows the tank's peaks within a few cycles of a code change. At ff, 125 C and 1.89 V they leak the well toward the low tank node for half of each cycle and leave it 0.115 V below the peak (see Open issues).

The pulse generator's last stage takes its high level from inj_well, so the off switch's gate sits at the tank's peak and it sees no forward V_sg even when the tank peaks above vdd. The dco bench stands for that stage with a W=4 pfet from inj_well to inj_n, and prints the switch's largest drain current over every run as inj_off_ua.

The development deck tb/decks/dco_inject.sp, now with the bias cell, gives beta = 0.34 (8.3 MHz) at tt for one 75 ps pulse from an ideal source with 25 ps edges (`python3 tools/rundeck.py tb/decks/dco_inject.sp --corner tt`, schematic). The model bench measures the whole phase response g with the transistor pulse generator.

## Coil

spice/coil.spice models the coil as two coupled halves of 0.667 nH (k = 0.5, so 2.0 nH differential) with 2.51 ohm in series each, which gives Q = 10 at 4 GHz and 27 C. The series resistors carry the top metal's temperature coefficient of 3.4e-3 /K, so Q is about 13 at -40 C and 7.5 at 125 C. Shunt capacitors of 40 fF from each end to the substrate (node 0) and 10 fF across the winding complete the pi model. There is no kit device for the coil.

The dco bench loads each tank node with 60 fF as an estimate of the other blocks: 15 fF of wire, 10 fF for the BBPD input pair, 10 fF for the divider's coupling and 25 fF for the CML buffer's coupling capacitors.

## dco bench

`signoff sim signoff/ilcm.toml dco --corner tt --samples 0` runs the bench (tb/ilcmbench/dco.py) through the sign-off's models and netlists. The tail and the centre tap come from the bias cell, the code lines are ideal sources, and inj_n is held by the stand-in for the pulse generator's idle output described above. A 4 mA, 100 ps differential current kick starts the tank, and the switch's well starts at 0.74 vdd + 0.5 V, because it would otherwise take about 10 ns to pump up. Every transient uses trapezoidal integration with a 2 ps maximum step.

The fine bank is measured in one transient at the highest band (coarse 0), where every fine figure is largest. The transient walks the fine code through 0, the five bits stepped in one by one (1, 3, 7, 15, 31), every multiple of 32 up to 448 with 287 between 256 and 288, the bits again on 448, then 480 and 511. No step of the walk exceeds one unit, because a larger one lifts the tank's peak for a few nanoseconds. The units grow by about 4 % from code 0 to 480 with the swing, so the bits of thermometer count t are taken between those measured on count 0 and on count 14 in proportion to t. Units and bits are added as capacitance (1/f^2) rather than as frequency, since the same capacitance moves the frequency by about 10 % more in Hz at the top of a 3 % range than at its bottom. Codes 287 and 511 check the superposition (fine_superposition_ppm), and the steps 31 to 32 and 479 to 480 are measured directly. The reported fine_step_ppm is the larger of the superposed and the direct steps.

A second deck runs coarse codes 1, 2, 4, 8, 15, 16 and 31 at fine codes 511 and then 0. The fine walk holds every code 2.6 ns after a 12 ns run-in, because at ff, where Q is 13, shorter holds read the units up to 40 ppm apart and bit 0 at a third of its size. The band table adds the coarse bits as 1/f^2 with one interaction term fitted at code 31 and checked at code 15 (band_superposition_ppm), and measured codes replace the superposed ones.

The largest terminal voltages come from `meas` of every node pair that forms a terminal voltage of a transistor of the core or of the bias cell, over every transient after its run-in. The bench prints each device's largest |Vds|, |Vgs| or |Vgd| as vterm_core_NAME_v or vterm_bias_NAME_v, the largest of each kind over all devices, the largest forward junction bias and the tank's peak. It also prints the amplitude (half the differential peak over the last window of each transient) and V_ct over every run, and supply_ma, the smallest mean supply current of the DCO and bias cell together.

Three more runs, one ngspice process each, hold the band nearest 4 GHz at fine code 256 at -40, 27 and 125 C at the corner's own process and supply. They give drift_ppm, the largest less the smallest frequency over the sweep in ppm of the frequency at the corner's own temperature, with each temperature's offset, amplitude and V_ct.

For the loop bench the module provides `frequency` and `preset_codes`, whose tail now comes from the bias cell unless `use_bias_cell` is false, and `KICK` and `well_start`, with which the injection, model and loop benches start the tank by a current kick and the switch's well at the tank's peak. A bench must not start the tank from an initial condition on its nodes, because the operating point would then carry the tail's current through them instead of through V_ct.

## Results

All figures come from the schematic with the dco bench (`signoff sim signoff/ilcm.toml dco --corner CORNER --samples 0`, development runs at the commit that adds this table).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| f_min_ghz | at most 3.90 | 3.634 | 3.410 | 3.859 |
| f_max_ghz | at least 4.10 | 4.391 | 4.180 | 4.557 |
| band_overlap | at least 0.3334 | 0.770 | 0.735 | 0.828 |
| fine_range_pct (smallest band) | at least 1.5 | 2.47 | 2.22 | 2.74 |
| fine span in the band nearest 4 GHz (%) |  | 2.90 | 2.95 | 2.84 |
| mean LSB there (ppm) |  | 56.7 | 57.7 | 55.6 |
| fine_step_ppm | at most 100 | 66.3 | 63.6 | 76.7 |
| fine_step_direct_ppm |  | 64.1 | 60.5 | 76.7 |
| fine_lsb_ppm (top band) |  | 63.4 | 60.5 | 64.7 |
| fine_superposition_ppm |  | 3.1 | 7.6 | 2.1 |
| band_superposition_ppm |  | 83 | 148 | 1790 |
| coarse step, smallest to largest (%) |  | 0.41 to 0.62 | 0.45 to 0.69 | 0.28 to 0.50 |
| v_tank_peak_v |  | 1.714 | 1.540 | 1.902 |
| vmax_vds_v | at most 1.95 | 1.787 | 1.699 | 1.874 |
| vmax_vgs_v | at most 1.95 | 1.849 | 1.764 | 1.925 |
| v_junction_fwd_v | at most 0.1 | 0.068 | 0.054 | 0.092 |
| inj_off_ua | under 20 | 0.0027 | 0.0662 | 0.0005 |
| vct_min_v to vct_max_v |  | 1.322 to 1.326 | 1.254 to 1.260 | 1.390 to 1.393 |
| amplitude_min_v to amplitude_max_v (over bands) |  | 0.219 to 0.396 | 0.123 to 0.286 | 0.330 to 0.514 |
| amplitude at -40 / 27 / 125 C, band nearest 4 GHz | 0.41 to 0.56 | 0.278 / 0.288 / 0.289 | 0.243 / 0.249 / 0.243 | 0.359 / 0.374 / 0.380 |
| drift_ppm, -40 to 125 C (band) |  | 14250 (14: +4701 / +0 / -9548) | 12984 (4: +12984 / +8793 / +0) | 18013 (25: +0 / -6852 / -18013) |
| supply_ma (DCO and bias cell) |  | 2.29 | 2.46 | 2.24 |
| cpu_s |  | 70 | 63 | 75 |

The model bench's DCO temperature table at tt (-40, 0, 27, 70 and 125 C, at the preset code of 4.000 GHz) gives +4748, +2115, 0, -3840 and -9416 ppm, so model.dco_drift_ppm = 14164 (development run of the model bench, schematic). That run then stopped at the BBPD's sweep (see the design failures).

One run outside the corners, ff at 125 C and 1.89 V (`SIGNOFF_TEMP=125 python3 tb/bench.py dco --corner ff`), checks the switch where it leaks most: 7.5 uA off, a tank peak of 1.92 V, 1.94 V at most on any device (the fine capacitors), but 0.114 V of forward bias on the switch's well, and a drift of 1.94 % over the sweep at that process and supply.

A second run outside the corners, ss at -40 C and 1.71 V, where the bias current is lowest (1.1 mA of tail), starts every band (0.14 V of amplitude in the bottom band) and meets every voltage limit (1.75 V at most). There the frequency settles more slowly than the walk's 2.6 ns holds, so the superposition check reads 42 ppm and the superposed fine step 163 ppm, against 71 ppm for the direct steps.

Each device's own figure is printed as vterm_core_NAME_v and vterm_bias_NAME_v. At ff the fine capacitors read 1.91 to 1.92 V, the coarse switches and pull-downs 1.92 to 1.93 V, the plate inverters and the bias cell's start-up pull-up 1.89 V (the supply), the tail 1.05 V, the pair 1.06 V, the switch and its well ties 1.03 V, and the native follower 0.51 V. The bands start at fine code 511 and swing down to 0, because every fine line rising at once lifted the tank's peak at ff to 1.97 V for a few nanoseconds, a step the loop never takes. Every monitored voltage is read from the last 0.9 ns before the first swing onward, so the settled top code of each band is still covered.

## Design notes

Each entry gives what failed, why, and what was changed.

- **Lowest band did not start.** With a standard nfet pair of W=16 the amplitude at coarse 31 decayed over 40 ns. The pair's sources sit near 0.8 V, the body effect raises Vth, and the pair gave only about 5 mS at 1 mA against about 2.6 mS of tank loss. The pair is now nfet_01v8_lvt, W=80.
- **Switch well lagged the tank.** With minimum pfets tying the well to the tank, the well reached only 1.81 V in 20 ns while the tank peaked at 2.04 V, a forward bias of 0.23 V. The ties became lvt, W=6, L=0.35, and the bench starts the well at the tank's peak.
- **Switch well leaked at 125 C.** At ff, 125 C and 1.89 V the lvt ties left the well 0.115 V below the tank's peak in steady state, and wider ties made it worse (0.121 V), because they leak the well toward the low tank node with no gate drive. Standard-Vt ties of the same size left 0.05 V there, but at tt and ss the well then lagged each code change and the largest fine step rose to 89 and 95 ppm. The lvt ties stay.
- **Bit 0's gate at 2.10 V.** At ff and 125 C the series node of bit 0, held at vdd less a threshold at its low point, topped out at 2.10 V. Its diode now hangs from vseries.
- **Coarse plates below ground.** With a bit on, its plates swung to -0.22 V because the tank's common mode reached them through the MIM and only the 75 kOhm bias resistor held them. Pull-downs of the switch's size were added on each plate.
- **Bias resistors too small.** The first plate resistors (L=20) were about 19 kOhm, since res_high_po is 325 ohm per square, and they loaded the tank. They are now L=80 (about 75 kOhm).
- **Series LSB gave 5 ppm.** Bit 0 first used a 0.78 fF cap_vpp with a resistor to vdd on the series node. The resistor's capacitance to the substrate is comparable to the vpp, so the device behind it hardly moved the tank. Two 4.4 fF cap_vpp, a minimum device and a diode-connected nfet for the bias now give about 0.9 LSB.
- **Second transient started wrong.** After `alter` on the coarse lines, the next `tran` in the same ngspice run started from a wrong operating point (tail at 1.69 V). The bench now issues `reset` before every further transient.
- **V_ct forced at the start.** With an initial condition on vct the regulator had to slew from a wrong gate voltage at 25 uA into about 1.7 pF, and V_ct sat at 1.12 to 1.24 V for the first 10 ns, which moved the frequency during the fine walk (fine_step_ppm read 241). The bench now lets the operating point set vct.
- **Fine range at ss after lowering V_ct.** With W=0.42 fine devices and the tank at V_ct the smallest fine span at ss was 1.48 %, under the 1.5 % row. The devices are now W=0.60 and the fixed capacitors were reduced from 20.85 to 20.37 um to keep the band table centred.
- **Superposition in Hz over a wide range.** With W=0.71 devices the bits measured near the top, added in Hz, put the step from 31 to 32 at -110 ppm while the direct step was +59.6 ppm, and the check at code 31 was 169 ppm off. Adding units and bits as capacitance with bits measured at both ends brought the checks to 12 ppm at tt.
- **Check code after a full swing.** A check code placed right after code 511 lifted the tank's peak at ff to 1.99 V for a few nanoseconds. It now sits between 256 and 288.
- **Amplitude limiter in a limit cycle.** A limiter that pulled the tail's gate down through 20 kOhm when a rectified peak, divided to 0.8, rose above the tank's mean (OTA into an nfet on the tail's gate) held the amplitude at 0.43 V in the middle and bottom bands at tt, but in the top band it oscillated: the tail's gate swung between 0.58 and 1.10 V and the frequency moved by several thousand ppm. The peak detector charges in a cycle and discharges in tens of ns, so the loop overshoots. It is not in the design.

## Open issues

- **Amplitude.** The amplitude in the band that carries 4 GHz is 0.25 V (ss), 0.29 V (tt) and 0.37 V (ff), below the planned 0.41 to 0.56 V, and 0.12 V in the bottom band at ss. Over bands it follows the tank's resistance, about f^2, and over corners the bias current's process spread. Holding 0.5 V at every corner and band needs an amplitude loop whose detector settles within a few cycles both ways, with a tail of up to about 3.5 mA.
- **Switch well at ff, 125 C.** At ff, 125 C and 1.89 V the well sits 0.114 V below the tank's peak, over the 0.1 V allowed, because the lvt ties leak it toward the low tank node. Standard-Vt ties fix it there but slow the well's settling at tt and ss (see the design notes); a tie that does both is still to be found.
- **Drift over temperature.** The frequency moves by 1.30 % (ss), 1.43 % (tt) and 1.80 % (ff) from -40 to 125 C at each corner's process and supply. At tt with a fixed tail current the sweep gives 1.63 % with the coil's temperature coefficient and 0.69 % without it, so the coil carries about 0.9 %, more than the 0.6 % that sqrt(1 - 1/Q^2) accounts for, and the devices the rest. The fine span of 2.9 % cannot hold that drift and FINE's start together.
- **Settling at ss, -40 C.** The fine walk's holds are long enough at the three corners (superposition checks of 2 to 8 ppm) but not at ss and -40 C, where the check reads 42 ppm.
- **Loads.** The 60 fF a side stands for blocks not yet in the deck. The band table moves by about 0.3 % for every 10 fF a side.
