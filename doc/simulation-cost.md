# Simulation cost

CI's cost is counted in ngspice CPU seconds, the sum of every ngspice run's own CPU time, because a later machine may have fewer cores and CI's wall time then follows the CPU. `.ci/run` logs each run through `scripts/cpu/ngspice` and prints the sum by bench beside the parent commit's table, `doc/ci-cpu-reference.csv`. The aim was at most 0.7 times the CPU of commit 371b98d with the new hit_memory and pin_kick benches included. It is missed: the CI of commit 98cf590 took 0.94 of it (section Measured).

## Before

`.ci/run` on a clean clone of commit 371b98d, on the 8-core machine that the designers share, took 2,622 s and 15,640 s of ngspice CPU in 135 runs. Each configuration ran side by side with the others, as `make signoff` starts them.

| bench | configuration | runs | CPU (s) | share |
|---|---|---|---|---|
| conv | whole circuit | 9 (four corners, five samples at tt) | 4,104 | 26.2 % |
| model | whole circuit | 4 | 3,041 | 19.4 % |
| density | whole circuit | 4 | 1,181 | 7.6 % |
| density, comparator-tail fault | whole circuit | 4 | 1,207 | 7.7 % |
| trim | whole circuit | 9 | 1,460 | 9.3 % |
| stability | whole circuit | 4 | 1,037 | 6.6 % |
| stability, Miller-cap fault | whole circuit | 4 | 982 | 6.3 % |
| stretch | whole circuit | 4 | 637 | 4.1 % |
| stretch | core | 3 | 556 | 3.6 % |
| power | whole circuit | 1 | 525 | 3.4 % |
| comparator | comparator | 3 | 307 | 2.0 % |
| mirror | whole circuit | 30 | 226 | 1.4 % |
| startup | whole circuit | 4 | 184 | 1.2 % |
| held | whole circuit | 4 | 135 | 0.9 % |
| noise | whole circuit | 4 | 31 | 0.2 % |
| buffer_loop | buffer | 3 | 27 | 0.2 % |

The model bench's CPU was 1,937 s for its transistor conversions (the conv deck) and 1,104 s for its block simulations, of which the steering deck took 685 s. The density bench's blocks are the same four decks, and the steering deck took 723 s of its 1,181 s.

## Levers

Each lever was checked on the same bench and corner before it was kept. Both runs of a pair used the netlists of commit a06bc2f (the parent with the buffer's FCAP_B pin removed), with the deck of that commit before and the deck as committed in 3a05086 after (312da3f for the model's steering deck, and the power decks as committed with this record), each started by `signoff sim CONFIG BENCH --corner tt --samples 0` beside one or two other runs of this work and the other designers' runs on the same machine. The two conv runs ran together, side by side. CPU is the user and system time of the whole `signoff sim`, ngspice and the bench's scripts.

| bench | change | figure | before | after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| conv | 400 ps maximum step | codes at 4.005, 7.995, 4.8, 5.6, 6.4, 7.2 ns | 37 70 44 50 57 63 | the same | 487 | 354 |
| | | discharge times to the trip | 142.5495 to 272.1656 ns | within 4 ps of them | | |
| | | bin, calibrated error, dead time | 121.212 ps, 0.4 LSB, 308.022 ns | the same | | |
| held | KLU, 400 ps | code, discharge cycles, READY rise, CAP minimum | 127, 3, 28.0001 ns, 346.554 mV | the same | 38.9 | 27.3 |
| startup | KLU | start-up time | 12.7955 us | 12.7929 us | 50.8 | 40.0 |
| stretch | KLU, 400 ps | line departure above and below | +0.0450 and -0.0552 LSB | +0.0456 and -0.0561 LSB | 196.8 | 53.2 |
| | | stretch, bin | 32.5603, 122.849 ps | 32.5621, 122.842 ps | | |
| trim | 400 ps | chosen code, its stretch, residual | 12, 32.0192, 0.060 % | 12, 32.0209, 0.065 % | 176.0 | 62.8 |
| comparator | KLU, 400 ps | fall delay, hysteresis | 8.0148 ns, 3.2631 mV | 8.0104 ns, 3.2611 mV | 93.4 | 25.9 |
| model | conv deck at 400 ps, KLU on the steering and comparator decks | agreement in codes, from the trips | 0 LSB, 0.0339 LSB | 0 LSB, 0.0343 LSB | 757 | 574 |
| density | KLU on the steering and comparator decks | DNL, INL | 0.0659, 0.0988 LSB | the same | 306 | 291 |
| power | 400 ps on the whole circuit, KLU on the logic's kit cells | total power, busy fraction | 0.5406 mW, 0.2100 | 0.5405 mW, 0.2080 | 510.1 | 252.2 |
| buffer_loop (ff) | none, four operating points added | phase margin | 67.7074 deg | the same | 9.1 | 11.9 |

The stretch bench's 400 ps step moves its stretch by 0.006 % and its line departure by less than 0.001 LSB, and the trim bench's by the same 0.006 %. The comparator's delays moved by 4 to 5 ps (0.06 %) and its hysteresis by 0.002 mV. In the power bench the first conversion's READY rose one clock cycle earlier (514.05 against 518.05 ns), its trip lying within a few ps of a clock edge, which moved the busy fraction by one cycle in 2 us and the total power by 0.0001 mW. These are held as the small tolerances of the check.

The model bench at ss, where the agreement row sits at its limit, was run once more after the change (commit 30f3c6e). Both sides gave the parent's codes (model 37 69 43 50 56 63, transistors 37 69 43 49 56 62), so the agreement stays at 1 LSB, while the agreement of the trip times grew from 0.058 to 0.090 LSB.

The trim bench's third pair, where a confirmed stretch lies more than 0.2 % from 32, adds about 11 s. It ran at tt only with its threshold lowered to 0.02 % in a scratch copy (74 against 63 s, code 12 kept at +0.065 % against code 11 at -0.33 %), because no corner or sample of this commit needs it. The first mismatch sample at tt, which read 0.228 % at code 14 in the parent's CI, now confirms code 13 at 0.149 % (trim bench, samples 1 and 2 at tt, commit 00693c1).

Three changes failed their check and were not kept:

- KLU on the conv deck moved the 7.2 ns conversion's discharge time by 14 ps, where the check allows 5 ps, and saved little once the step was coarse. A 1 ns step moved the discharge times by up to 10 ps and saved nothing over 400 ps, because the clock's PWL corners cut every step at 2 ns.
- KLU on the stability and mirror decks made them slower (mirror 10.1 against 33.2 s, stability stopped after 7.5 minutes against 195 s), because both spend their time in operating points and DC sweeps, which fall into gmin stepping in signoff's compatibility mode.
- A 200 ps step on the model's steering deck moved the fitted steps at the end of the charge by 0.6 mV (-2.177 and -0.790 mV against -2.773 and -1.342 mV) and the model's INL from 0.0988 to 0.1095 LSB. That deck is where the charge windows and the steps on CAP are measured, so it keeps a 50 ps step.

The noise deck runs `.noise`, which KLU breaks, and the mirror and stability decks keep ngspice's own solver for the reason above. The power bench's whole-circuit deck keeps it too, as the conv deck does, because it gave the same figures without KLU in less time (252 against 273 s). The buffer loop, the model's current and capacitance decks run no transient and are unchanged.

## One transistor run for two benches

The conv bench and the model bench both simulate the same six whole-circuit conversions at every corner, about 1,900 s of the parent's CPU twice over. No structure removes that repeat within signoff's rules. The conv rows read conv.good_conversions, conv.cal_error_lsb, conv.bin_ps and conv.dead_time_ns, so a bench named conv must simulate the conversions, and the agreement row reads model.agree_lsb, so a bench named model must compare its model with conversions that it simulated itself, because benches share no results and nothing writes a cache. Either bench printing the other's figure, or reading the other's run folder, breaks one of the two rules.

Inside the model bench, its own transistor conversions could give the steering parameters in place of the steering deck, which would save that deck's CPU at each corner (about 150 s a run with KLU). This was not done. The specification asks that the model take its parameters from block simulations at the same corner, and the steering fit would then take its steps at the end of the charge from the very six conversions that the agreement row compares, which would make that row partly test the fit against its own data. The density bench needs the steering deck for its own parameters in any case.

## Measured

`.ci/run` on a clean clone of commit 98cf590, on the same 8-core machine with nothing else running, run the same way as the parent's (CI=true, an empty HOME, shared/ beside the clone without write bits), exited 0 in 2,402 s and printed 14,730 s of ngspice CPU in 140 runs, 0.942 of the parent's 15,640 s.

| bench | parent CPU (s) | this CI (s) | ratio |
|---|---|---|---|
| conv | 4,104 | 3,677 | 0.90 |
| model | 3,041 | 2,718 | 0.89 |
| density | 1,181 | 1,098 | 0.93 |
| density, comparator-tail fault | 1,207 | 1,167 | 0.97 |
| trim | 1,460 | 742 | 0.51 |
| stability | 1,037 | 310 | 0.30 |
| Miller-cap fault | 982 (whole-circuit stability) | 43 (buffer loop) | 0.04 |
| stretch, whole circuit | 637 | 214 | 0.34 |
| stretch, core | 556 | 167 | 0.30 |
| power | 525 | 329 | 0.63 |
| comparator | 307 | 122 | 0.40 |
| mirror | 226 | 235 | 1.04 |
| startup | 184 | 158 | 0.86 |
| held | 135 | 84 | 0.62 |
| noise | 31 | 37 | 1.19 |
| buffer_loop | 27 | 46 | 1.73 |
| hit_memory, new | | 2,835 | |
| pin_kick, new | | 749 | |
| total | 15,640 | 14,730 | 0.942 |

The benches that the parent had came to 11,146 s, 0.713 of its CPU. The whole-circuit conversions kept most of theirs (conv 0.90 against 0.73 in the pair at tt), because in the parent's CI twelve runs shared 8 cores while the pair ran beside fewer, and because the channel's start-voltage copy adds a fast loop that ngspice must follow. The new hit_memory bench, a whole-circuit deck of eleven conversions at 100 ps, costs 700 s a corner. Three attempts at the budget are recorded: the solver and step levers above, the Miller-cap fault and the stability sweep (together about 1,650 s), and the clockless channel-level trains below, of which only pin_kick could be kept. What remains open is a cheaper hit_memory (a channel-level deck whose shortest train settles at ss) and the steering deck's 50 ps step.

## Loop benches with double injection

The stability and buffer loop benches now simulate an 8 ns charge with the drive in place and measure the buffer's loop at nine CAP levels, each by a voltage and a current injection (note "Buffer loop read high with its feedback gate off DUMP"). `.ci/run` on a clean clone of commit a0f223f, run as above, exited 0 in 2,285 s and printed 14,401 s of ngspice CPU, 0.921 of the parent's.

| bench | commit 98cf590 (s) | commit a0f223f (s) |
|---|---|---|
| stability | 310 | 596 |
| buffer_loop | 46 | 296 |
| Miller-cap fault (buffer loop) | 43 | 271 |
| hit_memory | 2,835 | 2,172 |
| pin_kick | 749 | 574 |
| total | 14,730 | 14,401 |

The two loop benches and the fault added about 760 s. The hit_memory and pin_kick decks did not change, and their CPU moves with the runs beside them, so the totals of the two sign-offs differ by less than that spread.

## Estimate made before the sign-off

Today's benches, with the parent's CPU of each scaled by the ratio that its pair gave at tt:

| bench | parent CPU (s) | after / before | expected CPU (s) |
|---|---|---|---|
| conv | 4,104 | 0.73 | 2,984 |
| model | 3,041 | 0.76 | 2,306 |
| density | 1,181 | 0.95 | 1,123 |
| density, comparator-tail fault | 1,207 | 0.95 | 1,148 |
| trim | 1,460 | 0.36 | 521 |
| stability | 1,037 | 1.00 | 1,037 |
| stability, Miller-cap fault | 982 | 1.00 | 982 |
| stretch, whole circuit | 637 | 0.27 | 172 |
| stretch, core | 556 | 0.27 | 150 |
| power | 525 | 0.49 | 260 |
| comparator | 307 | 0.28 | 85 |
| mirror | 226 | 1.00 | 226 |
| startup | 184 | 0.79 | 145 |
| held | 135 | 0.70 | 95 |
| noise | 31 | 1.00 | 31 |
| buffer_loop | 27 | 1.31 | 35 |
| total | 15,640 | 0.72 | 11,301 |

This is an estimate from one corner of each bench, not a measured CI run, and it misses the aim of 0.55 and, once the two new benches add their whole-circuit trains, the limit of 0.7 too. What is left is mostly of three kinds:

- Whole-circuit conversions (conv, the model bench's own, power). A 1 ns step saved nothing over 400 ps, so their time points are now set by the clock's PWL corners every 2 ns, each rising edge with a second corner 0.1 ps after the one at VDD/2 so that the bridges see the crossing, where ngspice restarts from a tenth of the gap to the next corner.
- Operating points and DC sweeps in signoff's HSPICE compatibility mode, where ngspice falls into gmin stepping: the stability bench's tracking sweeps (about 150 of its 190 s at tt, with the Miller-cap fault's reruns about 1,600 s of CI) and 21 of the capacitance deck's 32 operating points.
- The model's steering deck, which needs its 50 ps step, at 12 runs a CI (density, its fault and model).

## Channel-level trains

The hit_memory and pin_kick benches simulated the whole circuit with the logic and its 250 MHz clock, whose PWL corners every 2 ns set the time points: about 650 s of ngspice CPU a corner for hit_memory at four corners and 470 s for pin_kick at two. pin_kick now drives mustra_channel directly, and a channel-level hit_memory was built the same way, as the stretch bench drives the blocks, from a stand-in for the logic built of XSPICE gates and bridges without a clock. The hit sets CHG and RSTC_B, CHG falls and DIS rises delta later, and COMP's fall in the discharge ends DIS and closes the reset switch 10 ns later, the middle of the 8 to 12 ns that the logic's two synchroniser stages and state register take. In the shortest train each reset starts the next hit 18.4 ns later, where the logic would take it in the first clock cycle after READY. The stand-in is bench stimulus at the channel's inputs, not part of the IP.

A latch of B-sources, with each edge computed from a held time, was tried first and dropped: its edges set no breakpoints, so with a 400 ps step ngspice stepped across a 50 ps edge, and a 5.6 ns charge window came out 24 ps long. The bridges' edges hold every window within 1 ps.

On the first conversion at tt the stand-in closes the reset (RSTC_B) 10.10 ns after the trip and CAP falls 21.17 mV below the start level before it, against 10.36 ns (DIS) and 21.47 mV in the whole-circuit bench (both with a 100 ps step).

Without the clock's corners a coarse step is no longer cut every 2 ns, and it moved the trip times against a 100 ps run of the same deck at tt: by up to 102 ps (400 ps step) and 30 ps (200 ps) in hit_memory, whose shortest train then no longer settled (0.006 LSB), and by up to 41 ps and 14 ps in pin_kick, whose figures moved by less than 0.0005 LSB. Both benches keep 100 ps.

| bench, corner | figure | whole circuit | channel |
|---|---|---|---|
| hit_memory, tt | spread over rest, 380 ns and the shortest spacing | 0.026 LSB | 0.032 LSB |
| | first conversion less the 380 ns train | -0.012 LSB | -0.010 LSB |
| | shortest train less the 380 ns train | +0.014 LSB | +0.022 LSB |
| | last two conversions of either train | 0.001 LSB | 0.001 LSB |
| | shortest spacing | 228.0 ns | 227.9 ns |
| | ngspice analysis time | 566 s | 228 s, and 336 s beside more runs |
| hit_memory, ss | spread | 0.044 LSB | 0.030 LSB |
| | first conversion less the 380 ns train | -0.030 LSB | -0.020 LSB |
| | shortest train less the 380 ns train | +0.013 LSB | +0.009 LSB |
| | last two conversions of either train | 0.001 LSB | 0.063 LSB |
| | ngspice analysis time | 727 s | 301 s |
| pin_kick, tt | shift, charge taken before the hit | +0.0015 LSB | +0.0014 LSB |
| | shift, charge taken before the trip | -0.0003 LSB | -0.0004 LSB |
| | undisturbed conversions, after less before | +0.001 LSB | +0.0018 LSB |
| | ngspice analysis time | 467 s | 324 s, and 375 s beside more runs |
| pin_kick, ss | shift, charge taken before the hit | +0.0020 LSB | +0.0011 LSB |
| | shift, charge taken before the trip | -0.0008 LSB | -0.0004 LSB |
| | undisturbed conversions, after less before | -0.004 LSB | +0.0018 LSB |
| | ngspice analysis time | 470 s | 345 s |

The channel figures are the decks of commit eab19a5, one `signoff sim` run each, with no mismatch. The whole-circuit figures are hit_memory from the deck of commit 056704d with the channel's include that it lacked and a few probes added, and pin_kick from commit 4792a67 (datasheet, the start-voltage copy's section). Analysis times depend on what else runs on the machine.

At ss the channel-level hit_memory's shortest train did not settle: its five conversions read +0.007, +0.026, +0.055, +0.092 and +0.030 LSB against the first, although CAP (29.4 uV below the copy), the copy and COMP (low) stood alike at each of their hits, and the whole circuit's shortest train settled within 0.001 LSB at the same corner. The cause was not found, so hit_memory keeps its whole-circuit deck, now with the channel's include that the merge of the single channel had left out. The channel-level deck is the one of commit eab19a5.

The whole circuit at ss shows why a fixed reset delay is only an approximation there: its trips lie near a clock edge, and the reset came 8.2 ns after the trip in the first two conversions and 12.1 ns after it in the rest, with CAP 16.7 and 20.6 mV below the start level. Part of its first conversion's difference from the 380 ns train comes from that.
