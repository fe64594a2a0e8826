# Attempts at the rows still missed

A row of the specification that still misses at a corner after three recorded attempts stays in the pending list with its best figure while the layout and flow go on. This page records the attempts: what was changed, the figure before and after, and why the row still misses. Each figure names its run and says whether it comes from the model or the schematic.

Each attempt changed the whole loop, so the attempts are the same for every row:

| Attempt | Design | Run |
|---|---|---|
| 1 | first landed two-run `loop` bench, first-cut blocks, the logic's ALIGN with four-cycle windows | clean-clone CI run of commit 200bbea |
| 2 | settling run in TRACK from measured presets, hand-over at a differential peak, ALIGN's tap search from tap 0, g read a whole reference period after each pulse, the lock flag qualified on short count windows, temperature tables in the model | clean-clone CI runs of commits 153729f, 198f06f and 487e26e (the last one's figures below) |
| 3 | the core with V_ct regulated at 0.74 vdd, a standard-Vt injection switch and the coil's temperature coefficient; a pulse generator whose high level is the switch's well; a delay line with varactor fine units; AC-coupled BBPD; the FTL's fractional accumulator with a delta-sigma once per gating period; ALIGN's two-turn search; the DLL's larger TRACK step | clean-clone CI run of commit 3fca509 |

## lock (ss, ff)

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1 | not locked (ALIGN did not end in the settling run) | not locked | not locked |
| 2 | locked | not locked: FTL code over four codes, DCDL step up answered the wrong way | not locked: beta 0.12, no whole limit cycle in 70 periods, every decision 1 |
| 3 | locked (settling -0.28 ppm, in-lock gating drift 1.84 ps) | not locked: settling run judged in its pull-in (edges 10 to 30, -49.3 ppm); in-lock run held | not locked: settling run judged in its pull-in (edges 9 to 41, -47.6 ppm); in-lock run held |

The third attempt removed the causes found in the second: the FTL no longer spans four codes, and beta at ff is now about 0.2. What stops ss and ff now is the settling run's judgement window: the fractional FTL holds one code for longer than the run after its pull-in, so the latest whole limit cycle lies inside the pull-in (`settle_window` in the pending list).

## spur (ss, ff) and dj (tt, ss, ff)

| Attempt | spur tt | dj tt | ss, ff |
|---|---|---|---|
| 1 | no figure | no figure | no figure |
| 2 | -48.3 dBc | 3.19 ps | no figure (settling runs not locked) |
| 3 | -45.4 dBc | 3.07 ps | no figure (settling runs not locked) |

Spur and jitter are printed only when both loop runs hold lock, so ss and ff follow the lock row. At tt the jitter is set by the FTL's dither: the model puts the FTL's own share at 2.1 to 2.9 ps with a 41 to 57 ppm LSB held for a gating period, against 1.0 ps in the budget, and a fine LSB of 20 ppm or less is what the budget needs (`logic_ftl_dither`).

## offset and drift_lock

| Attempt | offset tt | ss | ff | drift_lock tt, ss, ff |
|---|---|---|---|---|
| 1 | 585 ppm | 282 | inf | 1, 1, 0 |
| 2 | 97.9 | 91.2 | 6805 | 1, 1, 0 |
| 3 | 2939 | 74.0 | 4684 | 0, 1, 0 |

The DLL's larger TRACK step brought the supply ramps to 48 to 86 ppm at tt. The coil now carries the top metal's temperature coefficient, and with it the DCO drifts 1.3 to 1.8 % over -40 to 125 °C, against 0.68 % before. The 2.9 % fine span cannot hold that drift plus the calibrated code's distance from mid, so the temperature ramp runs the fine code to its rail at tt and ff (`dco_temperature_drift`).

## lock_time and lock_time_slow

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1 | inf | inf | inf |
| 2 | 48.98 us | 49.24 | no lock at 128.125 MHz, one edge in two |
| 3 | 48.65 us | 60.66 | no held lock from some starts |
| 4 | 43.46 us | 46.34 | 49.76 |
| 5 | 47.11 us | 48.01 | 52.39 |

With the earlier DCO the two-turn ALIGN search gave 43.5, 46.4 and 41.8 us in the model. The new DCO's larger fine LSB (56 ppm against 41) and band table lengthen FINE and ALIGN, which were tuned for the old one (`align_time`). The divider with lvt gain stages then moved the DCO 950 to 1800 ppm lower at the same codes, and the clean-clone CI run of commit 50c4d54 gave no held lock from one start and 52.7 us elsewhere at tt, 58.3 us at ss and no held lock from four starts at ff. Attempt 4 steps FINE by 0.95 of the offset at 65 ppm, the largest fine LSB of the corners, takes ALIGN's lock point at the lowest turn seen at least 0.25 periods above code 0, and measures the tap size again half a period up when the neighbour's lock point lies past the rail (model bench at tt, ss and ff, development runs of the lock-time repair, model). Noise seeds 2 and 3 gave up to 46.3, 47.9 and 52.4 us. Those starts had the corner's own tap size on the TAP_SIZE port; from the registers' reset values, 100 codes for TAP_SIZE, 1, 1 and 20 of 36 starts over noise seeds 1 to 4 held no lock one DCO period after the sample at tt, ss and ff. Attempt 5 resets TAP_SIZE to 165 codes, just above the DCDL's taps, and the model bench runs its cold starts at the reset values over seeds 1 to 4: every start holds lock at k = 1, in at most 47.11, 48.01 and 52.39 us (`signoff sim` of commit bc71968, model). At ff 4 of 36 starts take over 50 us, all at 121.875 MHz, where BAND takes 21.8 us, FINE 13.3 us and ALIGN up to 14.3 us.

## agree_settle and agree_peak (tt, ss)

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1 | not built | not built | not built |
| 2 | no figure (pulse moved 19.49 ps) | no figure (19.34 ps) | 14.3 % and 1.0 % |
| 3 | no figure (run-in +125 ppm) | no figure (+114 ppm) | no figure (+90 ppm) |

The rebuilt pulse generator moves the pulse by the step within 0.5 ps at tt (19.87 and 19.75 ps), but the step bench's run-in now starts the switch's well at a fixed estimate and runs +125 ppm off, so it is not in lock before the step (`well_settling`).
