# Cost of the sign-off benches

Every simulation run of every bench at tt is listed below with its simulated time, maximum step, CPU time and device count. The figures come from development runs of each bench under `signoff sim` at tt on the schematic, with one to three other benches on the 8-core machine (a load of 1 to 4), so they stand for a bench run alone. CI runs the three corners and every bench side by side, and its printed CPU time has run up to twice these figures. The run lengths are set by count (reference edges, gating periods, DCO cycles) from what each measurement needs, and the reasons are given under each table.

Loading the kit's models through signoff's header takes under 2 CPU s a process here (about 0.8 s in the model bench's runs), so grouping runs into one ngspice process saves little. The saving comes from cutting each run to what it measures.

## Budget

The second column is the development run at tt, the third what each bench printed in the clean-clone CI run of commit 487e26e, summed over the runs that a sign-off makes. That CI run took 30 minutes on 8 cores. In that run the model bench's printed figure held its simulations only; its model rows add 75 to 81 CPU s a run, which are counted below.

| Bench | Runs a sign-off | CPU s a run at tt, development | CPU s a sign-off, CI |
|---|---|---|---|
| `loop` | 3 corners | 1029 | 2886 (959, 909, 1018) |
| `step` | 3 corners | 472 | 1364 (451, 448, 465) |
| `model` | 3 corners | 355 | 1061 (274, 277, 276 and 76, 81, 77 of model rows) |
| `dco` | 3 corners and 10 mismatch seeds at tt | 25 | 314 |
| `divider` | 1 (ss at -40 °C) | 56 to 59 at ss, -40 °C | 58 (clean-clone CI run of commit 50c4d54) |
| `logic` | 1 | 48 | 49 |
| fault `injection_switch_width` (`model` bench) | 3 corners | 362 | 1028 (258, 258, 285 and 76, 76, 75 of model rows) |
| fault `fine_unit_wiring` (`dco` bench) | 3 corners | 25 | 69 |
| fault `ftl_blanked_edge` (`logic` bench) | 1 | 52 | 46 |
| Total | | about 7230 (121 CPU minutes) | 6817 (114 CPU minutes) |

Both totals are within the 140 CPU minutes that the sign-off may take before the DCO core's layout and the logic's flow are added. CI's load was light in that run, so its figures came out near the development runs'. `.ci/run` prints the total of each run. The clean-clone CI run of commit cfdf186, whose benches print their whole CPU time, printed 6837 CPU s (114 CPU minutes) in 30 minutes. The run of commit ed7f87e printed 8425 CPU s (140 CPU minutes) in 36 minutes with the same figures, under a heavier load, which is why the budget is counted from runs alone. The clean-clone CI run of commit e8614df printed 22443 CPU s (374 CPU minutes) in 81 minutes for the same circuits (loop 3313 to 3427 a corner); on that day the logic bench of commit 09c67af, run alone, printed 148 CPU s against 57 in that commit's own CI run, so the machine itself ran about 2.6 times slower. CI's run of commit 863f990 stopped the loop at tt and ff and the step bench at ff at their time-outs of 60 and 30 minutes, after the loop at ss had printed 3440 CPU s and the step bench about 1750 CPU s a corner; the clean-clone CI run of the same commit printed 21327 CPU s (355 CPU minutes) in 79 minutes of sign-off, with the loop at 3049 to 3238 CPU s a corner. On that machine the logic bench of commit 09c67af, run alone, printed 111 CPU s against 57, and the loop bench at tt, run alone under `signoff sim`, printed 2878 CPU s against the 1721 below (first free run 76 against 40, settling run 759 against 323, in-lock run 1435 against 944), with the same figures as in CI (locked in both runs, spur -44.86 dBc, dj 2.802 ps, power 9.516 mW).

## Time-outs

Each bench's `minutes` in `signoff/ilcm.toml` is its time-out, set at 1.5 to 2.2 times the slowest run that a CI run of this design has printed: loop 90 minutes (3440 CPU s), step 45 (about 1750), model 40 (1333), dco 6 (166 a run), divider 5 (96) and logic 15 (124). The fault reruns start once the benches have ended and took about 21 minutes in the clean-clone run, so a loop that ran to its time-out would still leave CI inside its 120 minutes. A time-out stops a run that has hung; it does not bound the cost, which is the budget above. A bench within the 40 CPU minutes allowed a corner needs no more than 60 minutes, so the loop's 90 is a stopgap until its cost is cut by about a third; the in-lock run on transistors takes half of it, and each of that run's segments is sized by what it measures.

## `divider` bench

One ngspice process runs both drives at ss, -40 °C, 1.71 V (development runs of the divider repair under `signoff sim`). Each run is a 10 ns run-in and 6.5 div64 periods, so that five whole periods lie between the first and last div64 edge.

| Run | Simulated | Step | CPU s | Process |
|---|---|---|---|---|
| 3.45 GHz at 0.135 V, then 4.0 GHz at 0.23 V | 131 + 114 ns | 2 ps | 56 to 59 for both | one for both |

## `loop` bench

Figures from the bench at commit 4dc16c8 (the merged blocks of the corners work: the regulated V_ct, the rebuilt pulse generator, the varactor delay line and the AC-coupled BBPD). The whole-top deck grew with them, and the in-lock run now costs 4.5 CPU s per simulated ns at the 2 ps step run alone, against 2.6 before. Device counts were not taken again for these runs.

| Run | Simulated | Step | CPU s | Process |
|---|---|---|---|---|
| bands | 2 × 11 ns | 2 ps | 7 | one for both |
| fine | 11 ns | 2 ps | 3 | own |
| free_well (whole top, finds the tank's peak) | 12 ns | 2 ps | 40 | own |
| free (whole top, three fine codes, well started at the peak) | 12 ns | 2 ps | 38 | own |
| inject_free, inject (g) | 5.5 + 88.5 ns | 2 ps | 112 | two |
| path | 101 ns | 5 ps | 126 | own |
| aperture | 213 ns | 5 ps | 37 | own |
| fine_delay | 29 ns | 5 ps | 74 | own |
| settle | 714 ns | 25 ps | 323 | own |
| inlock_op | operating point | | 3 | own |
| inlock | 208.4 ns | 2 ps | 944 | own |
| whole bench | | | 1721 | |

The settling run is 70 reference periods and its forced DCDL segments, as before. With the FTL's fractional tracking gear a whole limit cycle of the fine code after the pull-in did not fit into it at ss and ff (see `doc/design_failures.md`); each further period costs about 4.6 CPU s. Before the merge, with the first-cut blocks, the bench took 1029 CPU s at tt (free 29, inject 77, path 79, settle 222, inlock 538).

## `step` bench

The step deck has 396 MOS. Figures from the bench at commit 43b20e2.

| Run | Simulated | Step | CPU s | Process |
|---|---|---|---|---|
| bands | 2 × 11 ns | 2 ps | 5 | one for both |
| fine | 11 ns | 2 ps | 3 | own |
| free_probes | 2 × 7.5 ns | 2 ps | 24 | one for both |
| free (writes the run-in's state) | 16.45 ns | 2 ps | 25 | own |
| inject_free, inject (g) | 5.5 + 129 ns | 2 ps | 103 | two |
| run_in | 70.5 ns | 2 ps | 108 | own |
| steps (up, down, unmoved) | 29.8 + 62.1 + 62.1 ns | 2 ps | 204 | one for all three |

The run-in is two gating periods, over which the loop bench's judgement needs a whole number of gating periods. Each sign runs two gating periods after the step, which hold the eight edges of the settling fit. The unmoved run lasts one gating period, against which every later edge is compared a whole number of gating periods on.

## `model` bench

Figures from the bench at commit 76b863a. The model rows themselves took 73 CPU s of Python there. With the cold starts run over four noise seeds (36 starts a corner, about 0.3 CPU s each) they printed 125 to 127 CPU s a corner under `signoff sim` of commit bc71968, run with the three corners side by side, while its simulations printed 494 to 516 CPU s against 282 at commit 76b863a, so the machine ran about 1.8 times as slowly.

| Run | Simulated | Step | CPU s | Devices | Process |
|---|---|---|---|---|---|
| DCO with the tank's readers | 5.5 ns | 2 ps | 10 | 487 | own |
| supply 1.71 and 1.89 V | 2 × 5.5 ns | 2 ps | 18 | 487 | own each |
| lean probe, bands, fine 384 | 5.5 ns each | 2 ps | 19 | 292 | three |
| temperature table (five temperatures) | 5 × 5.5 ns | 2 ps | 22 | 292 | one |
| bbpd_clock, bbpd_sweep | 6 and 109 ns | 5 ps | 17 | 134 and 138 | own each |
| path (six held runs) | 6 × 23.5 ns | 5 ps | 81 | 485 | one |
| inject (g) | 129 ns | 2 ps | 103 | 292 | own |
| kicks | 47 ns | 2 ps | 11 | 121 | own |
| `.noise`, eight bias points | | | 0.3 | 123 | one |

The two supply runs keep a process each, because grouped they read 70 to 80 ppm off the separate runs. The path runs hold each code from the operating point and read edges 2 and 3, which must agree within 0.3 ps.

## `dco` bench

One process runs the seven band transients (9 ns each) and one the fine elements (46.2 ns), both at 2 ps with one DCO core and its coil (about 82 MOS): 25 CPU s a run.

## `logic` bench

The RTL in Icarus under cocotb, with the loop model as the plant, simulates 3.8 ms of logic time in 48 CPU s. It has no analog devices.
