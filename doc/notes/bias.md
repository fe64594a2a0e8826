# Tail bias

The bias cell hands the DCO and the CML buffer one gate voltage each, and feeds the coil's centre tap from a regulated V_ct near 1.33 V. Every gate output is the gate of a diode-connected unit device (nfet_01v8, W=2 L=0.5) carrying 100 uA at tt, and a block's tail is that unit repeated (20 units for the DCO, 16 for the CML buffer).

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | |
| vbias_dco | output | gate of the DCO tail, 100 uA a unit |
| vbias_cml | output | gate of the CML tail, 100 uA a unit |
| vct | output | the coil's centre tap, 0.74 vdd (1.33 V at 1.80 V), sourcing the DCO's tail current |

## Design

The current comes from a constant-gm (beta-multiplier) loop with a res_high_po_1p41 resistor. M1 is the core diode (W=1 L=1) and M2 is four of them with R1 (L=34, about 8.1 kOhm) in its source. The PMOS mirror M3/M4 closes the loop at 25 uA a branch. M8 and M10 copy the core current four times into the two unit diodes M9 and M11. M10 is 4 % wider than M8 because the CML tail sits at 0.6 V and the DCO tail at 1.0 V, and the unit loses that much current to channel-length modulation between the two.

The PMOS devices are pfet_01v8_lvt with L=2. With the standard-Vt PMOS the mirror gate sat 1.35 V below vdd and pushed M2 into triode, see the notes below.

Start-up is inside the cell. M5 is a weak pull-up (W=0.42 L=8) on the node kick, and M7 pulls the PMOS gates toward vss while kick is high. Once the core runs, gate_n turns M6 on, kick falls to about 13 mV and M7 is off. The bench starts every run from zero bias with the supply ramping from 0 V over 1 us, so a failure to start shows up as a missing current.

### Centre-tap regulator

With the centre tap on vdd the tank peaked at 2.21 V at tt and 2.36 V at ff, well above the 1.95 V to which the kit's models are characterised. The tap is therefore held at 0.74 vdd by a native-Vt follower MVCT (nfet_03v3_nvt, W=400 um in 40 fingers of 10 um, L=0.5) whose gate is driven by a small amplifier. An nfet_01v8 follower would not do here: with the body effect its threshold is about 0.8 V, so it would need a gate near 2.25 V to hold 1.35 V while sourcing 2 mA. The native device carries the 2 mA with a VGS of about 0 to 0.1 V, so its gate sits at 1.27 to 1.45 V and stays below vdd even at 1.71 V.

The reference is a res_xhigh_po divider (RREFT and RREFB, 9 uA) that sets 0.74 vdd, filtered by CREF. V_ct therefore follows the supply: 1.26 V at 1.71 V and 1.39 V at 1.89 V. The ratio is 0.74 rather than 0.75 so that the tank's top band stays under 1.95 V at ff with 125 C and 1.89 V, where the bias current is highest. A fixed reference would give the switch more overdrive at ss and less margin against the 1.95 V limit at ff, which is the wrong way round for both. The amplifier is a five-transistor OTA (MA1 to MA5) with an lvt mirror load and a 25 uA tail copied from M1. The loop is stable because the follower, with about 60 mS of gm into CVCT (11 pF), has its pole near 1 GHz while CCOMP puts the amplifier's dominant pole in the MHz range. MBLEED draws 25 uA from vct so that the follower keeps its gm when the DCO's tail is off.

Each output carries a 1.85 pF cap_mim_m3_1 (30 x 30 um) to vss, so ripple from the tank and the CML tail does not travel along the bias line. C1 (0.2 pF) from vdd to the PMOS gates keeps their VSG steady when vdd moves.

## Sizes

| Device | Type | Size | Role |
|---|---|---|---|
| M1 | nfet_01v8 | W=1 L=1 | core diode |
| M2 | nfet_01v8 | W=1 L=1, mult=4 | degenerated core device |
| R1 | res_high_po_1p41 | L=34 | sets the core current |
| M3, M4 | pfet_01v8_lvt | W=24 L=2 | core mirror |
| M5 | pfet_01v8 | W=0.42 L=8 | start-up pull-up |
| M6 | nfet_01v8 | W=1 L=1 | start-up release |
| M7 | nfet_01v8 | W=0.42 L=2 | start-up kick |
| M8 | pfet_01v8_lvt | W=24 L=2, mult=4 | DCO output |
| M10 | pfet_01v8_lvt | W=25 L=2, mult=4 | CML output |
| M9, M11 | nfet_01v8 | W=2 L=0.5 | unit diodes (vbias_dco, vbias_cml) |
| C1 | cap_mim_m3_1 | 10 x 10 um | PMOS gate to vdd |
| C2, C3 | cap_mim_m3_1 | 30 x 30 um | output decoupling |
| RREFT, RREFB | res_xhigh_po_0p35 | L=8.5, L=24 | V_ct reference, 0.74 vdd |
| CREF | cap_mim_m3_1 | 20 x 20 um | reference filter |
| MA1, MA2 | nfet_01v8 | W=4 L=1 | amplifier input pair |
| MA3, MA4 | pfet_01v8_lvt | W=10 L=1 | amplifier mirror load |
| MA5 | nfet_01v8 | W=1 L=1 | amplifier tail, 25 uA |
| CCOMP | cap_mim_m3_1 | 20 x 20 um | amplifier's dominant pole |
| MVCT | nfet_03v3_nvt | W=10 L=0.5, nf=2, mult=40 | centre-tap follower |
| CVCT | cap_mim_m3_1 | 30 x 30 um, MF=6 (11 pF) | centre-tap decoupling |
| MBLEED | nfet_01v8 | W=1 L=1 | 25 uA floor on vct |

## Results

All figures are from the schematic (xschem/bias.sch) in the bench tb/decks/bias.sp, run with tools/rundeck.py. A unit device mirrors each output with its drain held at 1.0 V (DCO) or 0.6 V (CML), and a 20-unit copy of the DCO's tail draws its current from vct. Supply sensitivity comes from a DC sweep of vdd from 1.71 to 1.89 V at the corner's process and temperature, and temperature sensitivity from a DC sweep to -40 and 125 C at the corner's supply.

| Corner | DCO unit (uA) | CML unit (uA) | Supply current (uA) | Power (mW) | vbias_dco (V) | Supply sensitivity (%/100 mV) | DCO unit at -40 / 125 C (uA) |
|---|---|---|---|---|---|---|---|
| tt | 100.7 | 100.6 | 259 | 0.47 | 1.110 | 2.4 | 73.6 / 141 |
| ss | 111.8 | 109.7 | 290 | 0.50 | 1.219 | 3.2 | 58.7 / 111.8 |
| ff | 97.3 | 97.7 | 250 | 0.47 | 1.051 | 2.5 | 97.3 / 188 |

With the regulator, the same deck at tt (`python3 tools/rundeck.py tb/decks/bias.sp --corner tt`, schematic) gives V_ct = 1.326 V under a 2.05 mA tail, 1.259 V at 1.71 V and 1.393 V at 1.89 V, and 1.324 V and 1.329 V at -40 and 125 C. The cell's own supply current rises to 316 uA (0.57 mW), of which the regulator takes about 60 uA. The dco bench reads V_ct at 1.32 to 1.33 V (tt), 1.25 to 1.26 V (ss) and 1.39 V (ff) with the DCO oscillating, within 4 mV over -40 to 125 C at each corner.

Two runs outside the three corners were made with the same deck (`--corner ff --temp 125`, at 1.89 V, and `--corner ss --temp -40`, at 1.71 V). They gave 187.6 uA and 58.7 uA for the DCO unit.

## Limits of this first cut

The power is 0.47 mW at tt against the 0.2 mW in the power budget. The two unit diodes alone draw 200 uA (0.36 mW), so the budget cannot be met while each output is a 100 uA diode, and the core adds 50 uA.

A constant-gm reference holds gm rather than current. At fixed process the current goes as 1/(mobility R^2), which rises with temperature, so the unit current moves from -27 % at -40 C to +40 % at 125 C at tt. Now that the coil's loss carries the top metal's temperature coefficient this is close to what the tank needs: the DCO's amplitude at fixed process moves by under 4 % over -40 to 125 C (dco bench, see the DCO core's notes), while a flat current would let it follow Q from 13 to 7.5. A CTAT branch summed in would undo that, so it was not added. What the current does not track is process. At 27 C the DCO's tail is about a quarter lower at ss and a third higher at ff than at tt (development runs of the dco deck with a 30-unit tail), and at the sign-off corners the pairing of ss with 125 C and ff with -40 C then sets the amplitude apart by the coil's Q as well. The amplitude therefore needs regulating against a reference in the core, which is not built (see the DCO core's notes).

## Design notes

- A resistor from vdd into the unit diode was tried first (operating points of the unit device at each corner). The unit needs 1.11 V of VGS at tt, 1.17 V at ss and 1.06 V at ff, which leaves 0.54 to 0.83 V across the resistor, and together with the resistor corners that moves the current by about -33 % at ss and +40 % at ff. We dropped it for the constant-gm loop.
- With pfet_01v8 in the core mirror the gate sat about 1.35 V below vdd and M2 had only 0.2 to 0.3 V of VDS, so it was in triode and the current moved -10 % and +7 % over 1.71 to 1.89 V. pfet_01v8_lvt with L=2 and a core NMOS with L=1 brought this to 2.4 %/100 mV at tt.
- The first start-up device sat between the PMOS and NMOS gates. When on, it clamped the two gates together and held a second operating point at -40 C (4 uA with the kick still on). M7 now pulls the PMOS gates toward vss only.
- With W=12 output PMOS devices the DCO output at ss had 0.50 V of VSD against a Vdsat of 0.43 V, and the supply sensitivity was 4.5 %/100 mV there. W=24 lowers it to 3.2 %/100 mV.
- A resistor from gate_n to vss, meant to add a current that falls with temperature, made the loop more temperature-dependent, because the loop reduces M1's share of the current to compensate. It was removed.
