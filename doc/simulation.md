# Simulation cost and settings

A channel transient is dominated by the rectifier. Both comparators switch twice in every carrier cycle, so ngspice takes about 200 time points a cycle whatever the maximum step, and every point evaluates every transistor of the channel four to seven times. The cost of a pulse therefore grows with the transistor count and with the Newton iterations at each switching event, and much less with the maximum step.

The channel runs with two settings beyond ngspice's defaults:

| Setting | Where | Why |
|---|---|---|
| `xtrtol=7` | `[spice]` in `signoff/backscatter.toml`, every deck | ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the sequencer's bridges and d_cosim) are present. Restoring it cuts the time points by half. |
| `bypass=1` | `benches/fixture.spice`, the channel's transient decks only | Skips the evaluation of a transistor whose terminal voltages have not moved. It cuts the iterations by a third and the CPU time by half. It gives wrong answers in DC sweeps and small-signal runs (see below), so no block bench uses it. |

## Settings tried

Each row is a scratch run of one deck written by `signoff sim`, with `rusage all` added. Time points and iterations do not depend on the load of the machine. The CPU seconds do, because other runs shared the eight cores.

| Circuit revision | Deck | Setting | Accepted / rejected points | Iterations | CPU s | Outcome |
|---|---|---|---|---|---|---|
| First circuit | first 71 cycles of the typical staircase | ngspice defaults | 32,317 / 13,146 | 200,517 | 245 | |
| First circuit | same | xtrtol=7 | 15,112 / 4,706 | 119,946 | 134 | peaks moved by up to 32 mV, because the first comparator's spike depends on the step |
| New comparator, first modulator revision | first 60 cycles of the typical staircase | ngspice defaults | 27,235 / 11,065 | 148,770 | 353 | |
| same | same | xtrtol=7 | 12,642 / 3,536 | 91,642 | 214 | kept |
| same | same | trapezoidal, xtrtol=7 | 10,702 / 1,969 | 107,719 | 241 | no gain |
| same | same | xtrtol=7, reltol=2e-3 | 9,854 / 2,046 | 87,648 | 223 | no gain |
| same | same | xtrtol=7, maxord=3 | 12,668 / 3,559 | 94,207 | 210 | no gain |
| same | same | xtrtol=7, 20 ns maximum step | 7,240 / 3,654 | 71,955 | 159 | rejected: VRECT 230 mV lower and the release 5.4 cycles later |
| Carrier-timed POR revision | first 40 cycles of the restart deck | xtrtol=7 | 9,635 / 2,889 | 96,557 | 281 | |
| same | same | xtrtol=7, bypass=1 | 8,784 / 2,514 | 65,064 | 149 | kept for transients; release within 0.006 cycle, peaks within 12 mV during start-up |

The whole typical staircase of the new comparator and the first modulator revision did not finish within signoff's 30-minute limit of a bench run with ngspice's defaults (1,720 CPU seconds at the cut). With xtrtol=7 it took 1,234 CPU seconds.

With `bypass=1` in `[spice]`, the block benches gave wrong answers: the modulator bench's DC sweep gave k/R_tri of 695 uA/V at tt instead of 109.8, the noise bench gave 75,546 nV/rtHz, and the OTA loop bench found no crossover. The rectifier, LDO and follower loop benches agreed with their runs without it. The setting was therefore moved into the channel fixture, which only the transient decks include.

## Accuracy against a reference

A faster setting counts only if the typical staircase moves by less than 0.05 dB in gain and 0.05 points in nonlinearity against a run at reltol=1e-4 with ngspice's own step control. `make reference` runs that deck (`benches/staircase_reference.sp`, which sets `reltol=1e-4 xtrtol=1 bypass=0`), and `make step-check` runs the staircase with a 1 ns maximum step.

The comparison was made on the carrier-timed POR revision (commit 4afd4d1, schematic, tt, 3.2 V peak):

| Run | Settings | Gain (dB) | Nonlinearity (%) | Edge-peak cycles | Overdrive share (%) |
|---|---|---|---|---|---|
| `make reference` | reltol=1e-4, trtol 1, no bypass | 18.407 | 0.229 | 0 | 2.91 |
| staircase | xtrtol=7, bypass=1 | 18.490 | 0.748 | 0 | 3.05 |
| Difference | | 0.083 | 0.519 | | |

The faster settings miss the bar of 0.05 dB and 0.05 points, on gain by a little and on nonlinearity by ten times. They are kept all the same, because without them a staircase run passes signoff's 30-minute limit of a bench run, and the miss stands in the pending list. The reference run took about 75 minutes of one core.

Both comparisons were made again on the drawn core of commit f9726f0 (Magic's extraction of the bridge, modulator and comparator with the pair at L 2, schematic elsewhere, tt, 3.2 V peak). The staircase row is the sign-off run of that commit, which also had the POR latch flip of the design failures (one chop edge out of place), and the next row is the same deck with the 50 fF latch capacitors, which removed it.

| Run | Settings | Gain (dB) | Nonlinearity (%) | Chop edges out of place | Edge-peak cycles | Overdrive share (%) |
|---|---|---|---|---|---|---|
| `make reference` | reltol=1e-4, trtol 1, no bypass | 19.932 | 0.473 | 0 | 52 | 30.66 |
| `make step-check` | 1 ns maximum step, xtrtol=7, bypass=1 | 19.992 | 0.438 | 0 | 38 | 12.71 |
| staircase, sign-off run | xtrtol=7, bypass=1 | 20.059 | 0.781 | 1 | 3 | 3.23 |
| staircase with the latch capacitors | xtrtol=7, bypass=1 | 19.799 | 0.328 | 0 | 0 | 3.47 |

Gain and nonlinearity move by 0.13 and 0.14 dB and by 0.31 and 0.15 points against the reference, so the bar is still missed. The edge-peak cycles and the overdrive share moved far more: at the channel's 5 ns step the spike before the pass device opened was under-resolved, and the rows on them passed where the reference shows 52 cycles and 30.7%. That comparator opened about 100 to 130 mV above VRECT (rectifier bench at a 1 ns step, tt and slow). The comparator now in the channel has its pair at L 1 and opens on the plateau: the rectifier bench at a 1 ns step and reltol=1e-4 gives no edge-peak cycle and 3.90 to 4.54% of overdrive share at tt, slow and fast and 3.2 V peak, against 3 to 84 cycles and up to 52.8% with the pair at L 2 (`rectifier_fine`, reduced netlists, branch turnon). The channel's reference and step-check runs were not repeated with it.

### Comparator step check

The rectifier bench isolates the comparators, which drive the cost and the step dependence of the channel. `benches/rectifier_fine.sp` runs it at a 1 ns maximum step with `reltol=1e-4 xtrtol=1 bypass=0`, and you run it with `signoff sim signoff/backscatter.toml rectifier_fine --corner tt --at vpk=4.5 --samples 0`. The channel's settings are the plain rectifier bench (Gear, xtrtol=7) and the same deck with the fixture's `bypass=1` added. The table compares them at tt and 4.5 V peak over the 87 settled cycles (schematic, commit 4654ab3 for the matched comparator, 9856fbd for the first one).

| Comparator | Settings | Gate pulses a half cycle | Edge-peak cycles | Turn-off current, mean / highest (uA) | Scatter, rms (uA) | CPU ms a cycle |
|---|---|---|---|---|---|---|
| Matched, no latch | 1 ns, reltol=1e-4, xtrtol=1 | 1 | 0 | -299.0 / -297.9 | 0.9 | 662 |
| Matched, no latch | xtrtol=7 | 1 | 0 | -280.1 / -251.7 | 18.2 | 332 |
| Matched, no latch | xtrtol=7, bypass=1 | 1 | 0 | -277.2 / -250.2 | 19.1 | 333 |
| First, with latch | 1 ns, reltol=1e-4, xtrtol=1 | 1 | 0 | -268.5 / -263.4 | 4.0 | 1165 |
| First, with latch | xtrtol=7 | 1 | 0 | -215.1 / -184.5 | 14.5 | 537 |

At tt and 4.5 V peak on the schematic, pulses and edge peaks agree. The mean turn-off current of the matched comparator moves by 19 to 22 uA (about 2 ns of its decision) with the loose step, against 53 uA for the first comparator. The loose step adds about 18 uA rms of scatter from one half cycle to the next, all toward less reverse current, so the highest value moves by 46 to 48 uA. Every half cycle still opens the pass device at -250 uA or below.

Attempts on the cost, each recorded above: xtrtol=7 alone on the first circuit (figures moved by 0.47 dB and 2.5 points), xtrtol=7 with a 20 ns maximum step (rejected), and xtrtol=7 with device bypass (kept, 0.083 dB and 0.52 points).

## Reduced netlists

`make reduce` merges the fingers of the three drawn blocks and drops their shorted dummies, and every configuration simulates the result (see the README's layout section). It cuts the transistors of the rectifier bench from 114 to 54 and those of the channel from 326 to 231. The table gives the rectifier bench at tt and 3.2 V peak with both netlists, run with `signoff sim signoff/backscatter.toml rectifier --corner tt --samples 0` and the same for `rectifier_fine`, on the reduce branch from 5903068. The Magic rows ran with the `extracted` keys taken out of `signoff/backscatter.toml`.

| Bench | Netlist | Gate pulses a half cycle | Edge-peak cycles | Overdrive share (%) | Turn-off current, highest / mean (uA) | Mean VRECT (V) | Points a cycle | CPU ms a cycle |
|---|---|---|---|---|---|---|---|---|
| rectifier | Magic | 1 | 0 | 3.72 | -270.76 / -281.23 | 2.1412 | 181.2 | 680 |
| rectifier | reduced | 1 | 1 | 3.87 | -270.75 / -281.18 | 2.1401 | 181.5 | 240 |
| rectifier_fine | Magic | 1 | 26 | 128.4 | -283.74 / -290.64 | 2.1189 | 709.7 | 1644 |
| rectifier_fine | reduced | 1 | 20 | 52.8 | -283.77 / -290.65 | 2.1227 | 709.8 | 780 |

The two netlists give the same circuit. With its transient changed to a fixed 0.1 ns step, the comparator bench's deck from `signoff run` at tt gives -375.0 uA at every one of its ten turn-offs on both. In the two 1 ns runs VRECT differs by at most 0.12 mV and the piezo voltage by at most 6 mV at the switching edges. The edge-peak count, the overdrive share and the mean VRECT still differ, because in this bench the turn-on edge of the extracted comparator comes within a fraction of a millivolt of the plateau's crest. The highest sample then moves about 114 ns between the edge and the crest in 16 of the 176 settled half cycles at 1 ns, while the peak values differ by 0.44 mV at most. The plain bench at its 5 ns step shows 0 and 1 edge-peak cycles against 26 and 20 at 1 ns, so these two figures depend on the step far more than on the netlist.

The kit's mismatch term divides by sqrt(l w mult), and `m` does not set `mult`, so a device merged with `m` alone would draw the mismatch of one finger. In 40 copies of a four-finger pfet_g5v0d10v5 at W 4 L 2 the current spread was 0.44 uA with `m=4` against 0.22 uA for four separate fingers and 0.22 uA with `m=4 mult=4`. `layout/reduce.py` therefore writes `mult` beside `m`, which signoff's LVS accepts, and a merged device carries the mismatch of its fingers together. The block configurations gave SIGNOFF PASS with these netlists.

## CPU time of the sign-off

The table gives ngspice's analysis time of every bench run of the channel's configuration in the run of `.ci/run` on a clean clone of commit 37b0b2e, summed by bench and corner, with eight runs sharing the eight cores (the fault runs two at a time). `python3 design/cpu_table.py build/signoff/backscatter` made it from the runs' logs. Fault runs stand under `faults/`. The OTA loop bench printed no analysis time in that run, and the follower loop bench is a Python command; both take under 10 s a corner (block bench timings, one at a time). The whole `.ci/run` took 2,462 s, about 41 minutes, and 260 CPU minutes of process time, over the budget of 250.

| Bench | Runs | tt (s) | slow (s) | fast (s) | Longest run (s) |
|---|---|---|---|---|---|
| faults/comparator_stall/run/spec/restart | 6 | 355 | 309 | 368 | 206 (tt_vpk_4.5) |
| faults/mirror_into_vdd/run/spec/record | 1 | 560 |  |  | 560 (tt_vpk_3.2) |
| faults/short_sense_sink/run/spec/rectifier | 3 | 21 | 22 | 25 | 25 (fast) |
| faults/wide_sense_sink/run/spec/rectifier | 3 | 44 | 36 | 54 | 54 (fast) |
| ldo_loop | 6 | 0 | 0 | 0 | 0 (fast_vrect_2.0) |
| modulator | 8 | 86 | 13 | 8 | 16 (tt_sample_2) |
| noise | 3 | 1 | 1 | 1 | 1 (slow) |
| ramp | 3 | 379 | 392 | 510 | 510 (fast) |
| record | 6 | 1166 | 1206 | 1181 | 672 (slow_vpk_4.5) |
| rectifier | 8 | 147 | 23 | 34 | 34 (fast) |
| restart | 6 | 349 | 317 | 336 | 197 (tt_vpk_4.5) |
| staircase | 11 | 3829 | 1192 | 1147 | 679 (tt_vpk_4.5) |
| wakeup | 3 | 420 | 378 | 332 | 420 (tt_vpk_3.2) |

All runs: 67, 15239 CPU seconds (254.0 CPU minutes) of ngspice analysis.
no analysis time in faults/comparator_stall/run.log
no analysis time in faults/mirror_into_vdd/run.log
no analysis time in faults/short_sense_sink/run.log
no analysis time in faults/wide_sense_sink/run.log
no analysis time in spec/ota_loop/fast/run.log
no analysis time in spec/ota_loop/slow/run.log
no analysis time in spec/ota_loop/tt/run.log

Against the run on a8482f0 (181.6 CPU minutes of analysis, 185 of process time), benches whose circuits did not change took 15 to 50% more CPU: the rectifier bench 147 s against 124 s at tt, the modulator bench 86 s against 75 s, and the short_sense_sink fault's rectifier runs 21 s against 14 s at tt. The POR's changes added about 2% of time points to the restart bench (25,822 against 26,313 at slow and 4.5 V, runs made during that work), and its runs took 130 CPU s with two runs on the machine against 175 to 192 s with eight. The same deck on both circuits, run three at a time after the sign-off run, points the same way: the staircase at slow and 3.2 V took 495 CPU s on the circuit of a8482f0, 481 s on that of 37b0b2e and 469 s on 37b0b2e with the latch's capacitors taken back to ground, with 80,941, 83,287 and 83,286 time points; run alone at other hours the first two took 418 and 532 s. The machine's speed moved by about a quarter from hour to hour, and the circuit's changes added about 3% of time points. The budget row stands in `signoff/pending`.

The staircase and record benches carry about two thirds of the total, because every corner, amplitude and mismatch sample needs a whole 400-cycle pulse. The wakeup deck, cut to a 224-cycle pulse and a 48-cycle second pulse, cost 332 to 420 CPU seconds a corner in this run, where it held 449 cycles before.

## Pulse time

`make pulse-time` prints the CPU time of the staircase and the wakeup deck at the slow corner. The budget is 8 CPU minutes a 400-cycle pulse at the slowest corner. On the circuit of commit 37b0b2e, with nothing else running for the staircase and one other run beside the wakeup deck, it gave 532 CPU seconds for the staircase, over the budget, and 349 for the wakeup deck (the target's own figures). In the sign-off run on a clean clone of 37b0b2e, with eight runs sharing the eight cores, the slow corner's pulses took 557 and 635 CPU seconds as a staircase and 534 and 672 as a record at 3.2 and 4.5 V peak (the runs' own logs). The same staircase took 418 to 495 CPU seconds on the circuit of a8482f0 at other hours (see above), and 361 in the sign-off run on a8482f0, so the figure depends on the machine's load about as much as on the circuit. On the circuit of commit b17e0a3 `make pulse-time` gave 506.6 CPU seconds for the staircase and 319.6 for the wakeup deck of 272 carrier cycles and a 20 us gap; on commit 8e1c706 the two took 692.6 and 689.3 CPU seconds, the wakeup deck then holding 449 cycles.

Every channel and block deck now ends with `rusage time accept totiter`, so each run's log carries ngspice's analysis time, its accepted time points and its iterations. `design/cpu_table.py` sums them by bench and corner from a sign-off run's folder. A profile of the first 60 cycles of the typical staircase (the circuit of commit b17e0a3, tt, alone on the machine) gave 12,305 accepted and 3,827 rejected time points, 205 a cycle, 5.4 Newton iterations a point, 1,722 circuit equations and 65.6 CPU seconds, 64% of it in device evaluation and 19% in matrix factorization.

## Wakeup and restart decks

The wakeup deck's first pulse is 224 cycles, long enough for the final envelope (its last four chop phases) to lie past cycle 160, and its second pulse ends at cycle 48, after its first chop phase, which is all that the phase and residual figures need. Wake-up is judged on the first pulse. The restart deck runs a 64-cycle pulse, the shortest gap (2.0 us after the end of the last carrier cycle, 2.42 us after the last pzp peak) and a 48-cycle pulse.

## Amplitude phase

`make amplitude-phase` runs pulses of 3.2, 4.5 and 3.2 V peak, 20 us apart, at tt, slow and fast, and prints the chopper phase of each against the first (amplitude bench, the circuit of commit 5115e74, three runs at a time, 271 s):

| Figure | tt | slow | fast |
|---|---|---|---|
| release cycle of the 3.2, 4.5 and 3.2 V pulses | 11.580, 12.559, 11.580 | 14.583, 13.562, 14.584 | 9.576, 11.556, 9.576 |
| largest phase shift against the first pulse (cycles) | 1.011 | 0.991 | 2.008 |
| largest residual at a later arrival (mV) | 33.5 | 41.0 | 41.1 |

The 4.5 V pulse releases on another cycle at every corner, because the release is counted from VDD turning valid, which a larger pulse reaches in a different number of cycles; the row stays in the pending list with that analysis. The third pulse, of the same amplitude as the first, now releases on the first pulse's cycle at all three corners; on a8482f0 it released a cycle early at fast, after a 4.5 V pulse, with valid margins of 0.12 and 0.05. At fast the 4.5 V pulse releases a cycle later than on a8482f0 (11.556 against 10.556), two cycles after the 3.2 V pulses; the count's stages now pass on alternate terminals, and whether the earlier run's 4.5 V pulse gained its cycle through the race in the count was not traced.

## Crossed corners

`make crossed` runs each block's shortest bench, and the restart bench for the POR and the comparators, at the corners of `design/crossed.toml`, which cross the locked ones: slow transistors cold at the top of supply and amplitude, fast transistors hot at the bottom, each process against the opposite passives, and both skewed processes. The configuration takes the bridge, the modulator and the comparator from their extracted layout with the fingers merged by `make reduce`, as the sign-off does.

The run below is the command of `make crossed` (`signoff sim design/crossed.toml` with its seven benches, two runs at a time, no mismatch) on the circuit of commit 5115e74; it took 713 s and exited with 2, because the restart bench's measurement stopped at one corner (below).

| Bench, figure | slow_cold_high | fast_hot_low | slow_passives_low | fast_passives_high | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| ldo_loop, phase margin (deg), worse of 2.0 and 4.5 V | 86.4 | 80.1 | 80.8 | 85.8 | 82.3 | 84.6 |
| ota_loop, differential margin (deg) | 108.0 | 107.2 | 107.5 | 107.3 | 107.8 | 107.8 |
| ota_loop, common-mode margin (deg) | 68.0 | 65.9 | 64.1 | 69.2 | 71.5 | 62.8 |
| ssf_loop, phase margin (deg) | 51.6 | 70.4 | 68.3 | 68.9 | 62.2 | 72.5 |
| noise, input-referred (nV/rtHz, estimate from .noise) | 49.0 | 54.4 | 48.0 | 55.4 | 48.2 | 55.8 |
| modulator, triode gate (V) | 0.432 | 0.221 | 0.368 | 0.307 | 0.439 | 0.226 |
| rectifier, turn-off current (uA) | -428.7 | -248.5 | -276.0 | -422.9 | -264.6 | -430.1 |
| rectifier, mean VRECT (V) | 3.097 | 2.159 | 2.137 | 3.086 | 2.140 | 3.087 |
| rectifier, edge-peak cycles | 0 | 0 | 0 | 0 | 0 | 0 |
| restart, phase shift after the shortest gap (cycles) | 0.0001 | 0.0003 | 0.0003 | 0.0001 | stopped | 0.0006 |
| restart, capture margin (cycles) | 0.414 | 0.431 | 0.430 | 0.414 | stopped | 0.420 |
| restart, largest residual (mV) | 36.9 | 24.7 | 42.7 | 19.0 | stopped | 32.5 |
| restart, start-up cycles with a gate low throughout | 0 | 0 | 0 | 0 | stopped | 0 |
| restart, highest discharge gate (V) | 0.152 | 0.083 | 0.093 | 0.116 | stopped | 0.147 |

Every block bench met its bar at every crossed corner; their figures equal those of the run on a8482f0, whose blocks they share. The restart bench met every row at five of the six corners, among them slow transistors, 0 C, high passives and 4.5 V peak, the locked slow corner at 4.5 V, where the second pulse had released a cycle early on a8482f0 (13.562 in both pulses now). With slow NMOS and fast PMOS its measurement stopped: in both pulses the release latch set for about a quarter cycle while VDD passed 1.15 V, and por_n rose to about 1 V for 35 ns at cycle 5.6 before the real release at cycle 11.57, so the measurement took that glitch as por_n's rise and found no valid level before it. Both pulses' traces agree, but the corner's rows are not judged; the case stands in `signoff/pending` (crossed-por-startup-glitch) with its causes in `doc/failures.md`. The same glitch is in that corner's run on a8482f0, where the measurement read it as the latch's set without stopping. The residual rows are met at the five judged corners (at most 42.7 mV, slow transistors with low passives), and the highest discharge gate, 0.152 V, stays under the 0.45 V bar.

An earlier run on commit f9726f0 (Magic's extraction, before the merge of fingers, the comparator's pair at L 2 and the rebuilt discharge) met every bar of the block benches, and so did one on commit 868f095 with every block from its schematic. k/R_tri moves with the resistor corner against the transistors, as the replica intends: about +17% with slow transistors and low passives and -13% with fast transistors and high passives, about 1.4 dB of envelope gain each way.
