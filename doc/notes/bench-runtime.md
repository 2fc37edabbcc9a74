# Whole-receiver transient run time

## 1. What failed

The first tones run, with `reltol=1e-4` for every simulation and a 1.3 us transient, had not finished after 18 CPU-minutes at tt. A 20 ns cut of the same deck took 78 s, which is about 3.7 s per simulated nanosecond and would have been 80 minutes for the whole run. The tight relative tolerance raised the Newton iterations per time point, and the clock's breakpoints already set about 60 time points a clock period. The configuration keeps ngspice's default tolerances since.

The first landing's CI then took about 340 CPU-minutes (tones about 22 a run, iip3 and wake about 50 each), 52 minutes of wall time on 8 cores, which a 2-core machine could not finish within CI's 120 minutes.

## 2. Levers

The reference for the budget is the first landing's tones run at tt (357 MOSFETs, 0.6 us). On this machine it took 10.4 CPU-minutes alone, against 13 on the machine that set the budget, so every budget below is scaled by 0.8. Each lever was kept only where the figures stayed within 0.1 dB (0.5 dB for IIP3) of the long run, compared on the same waveform.

| Lever | Check | Result |
|---|---|---|
| tones 0.6 us to 0.4 us, fit over 0.15 to 0.4 us | the same tt waveform fitted over 0.35 to 0.6 us and 0.15 to 0.4 us | cg 23.815 and 23.812 dB, S11 -24.24 and -24.19 dB |
| tones 0.4 us to 0.3 us, fit over 0.05 to 0.3 us | the first CI run's 0.4 us waveforms at all five corners, fitted over 0.15 to 0.4 us and 0.05 to 0.3 us | cg within 0.016 dB (ss_hot), S11 within 0.03 dB |
| iip3 1.3 us to 0.9 us, fit over 0.3 to 0.9 us with the 1 MHz product at 0.6 of a period | the same waveform fitted over 0.3 to 1.3 us and 0.3 to 0.9 us | 7.27 and 7.32 dBm at tt, 2.01 and 2.15 dBm at ss_cold |
| wake: bench clock held until 10 ns before lo_run, step limit 200 ps | the 20 ps run against the 200 ps run at tt, clock from 880 ns in both | cg after READY 23.861 and 23.843 dB, 46 and 37 CPU-minutes |
| Drawn core folded to the schematic's instances | tones at tt on Magic's raw extraction and on the folded one | cg 23.870 and 23.876 dB, S11 -24.92 and -25.06 dB, 28.5 and 10.5 CPU-minutes |

Three results limit what the levers bought. The step limit is no lever once the clock runs: every clock and gate edge is a breakpoint, and tones needed about 30 000 time points for 0.4 us whatever the limit. The co-simulated sequencer roughly doubles the time points of `wake` once the LO runs (22 480 points to 1.0 us against 12 132 with the sequencer's outputs as sources), and a digital CLK20 from an XSPICE oscillator did not bring that back. The phase generator grew from 180 to 194 MOSFETs with its second synchroniser flop and its load dummies, and the extracted core costs about 15 % more per time point than the schematic with no wire loads.

## 3. CI runs of this design

Two `.ci/run` runs were made on clean clones, the first on commit 24ebc4e (tones over 0.4 us, six crossed corners) and the second on commit 1c2a475 (tones over 0.3 us, four crossed corners, longest benches listed first). The machine slowed down between them: the first landing's tones run at tt (a worktree of its commit, `signoff sim` at tt) took 10.4 CPU-minutes alone before the first run and 21.9 alone after the second. The minutes below are the wall time of each run folder, taken from its files, with up to 8 runs sharing 8 cores.

| Bench | Runs | First run, minutes | Second run, minutes | Longest run, second |
|---|---|---|---|---|
| iip3 | 3 | 64.2 | 110.9 | 39.0 |
| wake | 1 | 35.0 | 57.2 | 57.2 |
| tones | 5 | 67.3 | 54.6 | 12.6 |
| model | 155 | 24.0 | 48.0 | 0.5 |
| phasegen | 5 | 16.0 | 34.3 | 7.2 |
| phasegen in cross.toml | 6, then 4 | 44.0 | 28.1 | 7.4 |
| idle | 5 | 6.9 | 6.7 | 1.5 |
| powerdown, loops, bias_start, core rows | 30 | 2.5 | 3.3 | 0.4 |

| Whole CI | First run | Second run |
|---|---|---|
| User CPU time (`time` of `.ci/run`) | 217 CPU-minutes | 308 CPU-minutes |
| Wall time | 36.4 minutes | 58.8 minutes |

Against the budget of the plan, scaled by 10.4 over 13 minutes, the first run used 217 CPU-minutes of 176 and 36 minutes of wall time against 24, and the wake run alone took 35 minutes against 20 a run. Scaled by 21.9 over 13 minutes for the second run, the budget is 370 CPU-minutes, 51 minutes of wall time and 42 minutes a run, against 308 CPU-minutes, 59 minutes and a wake run of 57 minutes. The budget is not met in either reading. The wake run sets the wall time, because the co-simulated sequencer doubles its time points once the LO runs, and the three iip3 runs cost as much as the five tones runs. On a 2-core machine the first run's 217 CPU-minutes would take about 110 minutes, close to CI's limit of 120.

## 4. Wake without event-driven instances, iip3 over 0.7 us

A deck with the phase generator and switch bank alone took 6 924 time points over 100 ns of running clock. The same deck with the co-simulated sequencer added, its outputs driving nothing, took 16 268, and so did the deck with only an input bridge on constant sources (16 212) or only a digital source into an output bridge (16 225). The median time step fell from 14.7 ps to 5.2 ps. ngspice's log gives the cause: with any XSPICE 'A' device in the circuit it reduces trtol from 7 to 1, and neither `.option trtol=7` nor `option trtol=7` before the run restores it (16 212 and 16 268 points). With trtol at 7 and the integration order forced to 1 (`.option maxord=1`), the plain deck took 34 999 points.

The wake bench therefore runs the sequencer alone first, in a second circuit that the control section enters with `circbyline`, measures its five output edges, and replays them into the receiver as 150 ps ramps through the same 1 kohm (`alterparam`, then `reset`). The sequencer takes no input from the receiver, so the waveforms are the same. Two first forms failed. A separate netlist loaded with `source` left d_cosim with no ports, because signoff fills in $ROOT only in the deck itself, so the path to the compiled sequencer stayed unresolved; the lines now stand in the deck. `setcirc 1` then altered the sequencer's circuit, not the receiver's, because ngspice numbers the newest circuit 1; the deck selects circuit 2. The table below compares the two forms at tt.

| Wake bench | READY | cg after READY | CPU-minutes |
|---|---|---|---|
| Sequencer in the receiver's circuit (CI run of 1c2a475) | 1.20 us | 23.84 dB | 35 to 57 (wall of the run folder) |
| Sequencer replayed (`signoff sim signoff/rx.toml wake --corner tt`) | 1.2017 us | 23.830 dB | 10.0 |

The iip3 bench was cut from 0.9 to 0.7 us, with the fit over 0.15 to 0.7 us, 0.55 of a period of the 1 MHz product. Refitting the 0.9 us waveforms of `signoff sim` at tt and ss_cold over shorter windows gave the figures below, all within the 0.5 dB allowed for IIP3 (the deck took 22.5 and 22.8 CPU-minutes at 0.9 us).

| Window | tt | ss_cold |
|---|---|---|
| 0.3 to 0.9 us (before) | 8.437 dBm | 2.809 dBm |
| 0.15 to 0.7 us (kept) | 8.147 dBm | 2.692 dBm |
| 0.2 to 0.7 us | 8.015 dBm | 2.665 dBm |
| 0.25 to 0.75 us | 7.788 dBm | 2.607 dBm |

Three other levers were tried and not kept. Gear integration on the phasegen bench at tt took 276 CPU-seconds against 272. KLU in place of Sparse 1.3 on the phase-generator deck above took 52.8 against 53.2 CPU-seconds. A 10 ps step limit on the phasegen bench in place of 5 ps cut its time by 40 % (162 against 272 CPU-seconds at tt), but read the slowest edge 1.4 ps slower at tt (37.8 against 36.4 ps) and 1.6 ps slower at ss_hot (48.4 against 46.8 ps), on a row that is already missed at ss_hot.

The first landing's tones run at tt, on a worktree of its commit, took 965 CPU-seconds (16.1 minutes) at the start of this work, with other simulations sharing the machine, against 13 on the machine that set the budget. The budget below is scaled by 16.1 / 13 = 1.24: 272 CPU-minutes, 31 minutes a run and 37 minutes of wall time on 8 cores.

## 5. CI run of commit 0945112

`.ci/run` on a clean clone of commit 0945112 passed, with these verdict lines: SIGNOFF PASS core: 6 passed; SIGNOFF OPEN cross (not signed off): 1 passed; open: spec; SIGNOFF OPEN rx (not signed off): 3 passed; open: spec (faults 3 of 3 caught in rx, 1 of 1 in core). The first landing's tones run at tt took 813 CPU-seconds (13.6 minutes) alone on the idle machine just after it, so the plan's budget scales by 1.04, to 229 CPU-minutes, 26 minutes a run and 31.3 minutes of wall time.

| Whole CI | Figure | Budget, scaled |
|---|---|---|
| CPU time (`time` of `.ci/run`, user and system) | 202 CPU-minutes | 229 |
| Wall time | 35.7 minutes | 31.3 |
| Longest run (iip3 at ss_cold, wall time of its folder) | 22.1 minutes | 26 |

The minutes below are wall times of the run folders, taken from their files, with up to 8 runs of rx and those of the other configurations sharing the 8 cores.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| iip3 | 3 | 63.3 | 22.1 |
| tones | 5 | 56.9 | 12.4 |
| model | 155 | 31.9 | 0.3 |
| phasegen in cross.toml | 4 | 28.0 | 7.5 |
| phasegen | 5 | 22.8 | 4.7 |
| wake | 1 | 13.5 | 13.5 |
| idle | 5 | 6.3 | 1.3 |
| the rest | 37 | 2.7 | 0.5 |

The CPU time and the longest run are within the budget, and the wall time is 4.4 minutes over it. The flow took 3 minutes before any configuration started, and signoff starts a configuration's benches in the order of the rows that first name them, so the locked row order puts tones (five runs), wake and idle ahead of iip3. The third iip3 run, at ss_cold, found no free worker until the first tones run ended, 10.8 minutes in, and then ran 20 minutes, which sets the wall time. The other workers of rx were idle for the last 7 minutes. The Makefile now starts core.toml and cross.toml while the flow runs and rx.toml once it is through, so that the crossed phase-generator runs overlap less of the first wave of rx.

## 6. KLU and the final CI runs

With core.toml and cross.toml started during the flow, `.ci/run` on a clean clone of commit b9cf83c passed in 34.1 minutes of wall time and 207 CPU-minutes, still 2.8 minutes over the scaled budget. The third iip3 run started 9 minutes after rx.toml and ran 20 minutes.

ngspice 45 here uses Sparse 1.3 unless told otherwise. On the whole receiver KLU took 356 CPU-seconds for tones at tt against 474 (the deck above it, the phase generator alone, showed no difference), so rx.toml selects it for every run. The first CI run with it (commit 0f3cc84) failed: the model's noise deck exited with an error at every corner, because ngspice's noise analysis fails under KLU, and the deck's own `option sparse` at the top of its control section did not reach the TIA and summer circuit that it sources afterwards, which brings the header's KLU again. The deck now selects Sparse 1.3 again after each source. Against the run of b9cf83c on the same netlists, KLU moved iip3 by up to 0.44 dB (tt) and S11 by up to 0.12 dB (ss_cold and ff_cold), every other figure by less than 0.03 dB. S11's move is past the 0.1 dB allowed a lever, so the tones bench selects Sparse 1.3 too.

`.ci/run` on a clean clone of commit 1ff4153 then passed with the same verdict lines as in section 5. Every figure matched the run of b9cf83c within 0.005, except iip3 (8.15 to 8.59 dBm at tt, 9.69 to 9.61 dBm at ss_hot, 2.69 to 2.76 dBm at ss_cold), which is within the 0.5 dB allowed for IIP3.

| Whole CI, commit 1ff4153 | Figure | Budget, scaled by 1.04 | Plan, unscaled |
|---|---|---|---|
| CPU time (`time` of `.ci/run`, user and system) | 151.5 CPU-minutes | 229 | 220 |
| Wall time | 23.7 minutes | 31.3 | 30 |
| Longest run (iip3 at tt, wall time of its folder) | 12.9 minutes | 26 | 25 |

The run folders' wall times, with up to 8 runs of rx sharing the 8 cores, are given below.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| tones | 5 | 38.3 | 8.8 |
| iip3 | 3 | 37.6 | 12.9 |
| model | 155 | 26.6 | 0.3 |
| phasegen in cross.toml | 4 | 16.1 | 4.2 |
| phasegen | 5 | 14.1 | 2.9 |
| wake | 1 | 8.5 | 8.5 |
| idle | 5 | 5.3 | 1.5 |
| the rest | 37 | 1.9 | 0.4 |

The minutes above are wall times of single-threaded runs sharing the cores, so each bounds its run's CPU time from above; ngspice's logs do not print CPU time. On a machine with 2 cores the same CPU time would take about 76 minutes, within CI's 120.

The last run, on commit 26c9fe6 (documents, plots and the pending list changed against 1ff4153), passed with the same verdict lines in 20.4 minutes of wall time and 130.6 CPU-minutes, every figure equal to the run of 1ff4153.

## 7. CI with the redrawn switch bank, hr_tones and the second clock

`.ci/run` on a clean clone of commit 2ed1075 failed on the model (six samples at ff_hot, "Harmonic rejection on transistors", section 7) after 44.9 minutes of wall time and 277.5 CPU-minutes (user and system), with other simulations still sharing the machine for its first few minutes. The run on commit 86e3b30, with that fixed, passed with these verdict lines: SIGNOFF OPEN band433 (not signed off): 1 passed; open: spec; SIGNOFF PASS core: 6 passed; SIGNOFF OPEN cross (not signed off): 1 passed; open: spec; SIGNOFF OPEN rx (not signed off): 3 passed; open: spec (faults 3 of 3 caught in rx, 2 of 2 in core). The table below gives each bench's runs and the sum of its run folders' wall times, which bounds their CPU time from above, as in section 6.

| Bench | Runs | Minutes, sum | Longest run |
|---|---|---|---|
| tones | 5 | 55.1 | 12.2 |
| iip3 | 3 | 43.5 | 15.8 |
| model | 155 | 29.0 | 0.4 |
| hr_tones | 2 | 27.4 | 13.9 |
| phasegen in cross.toml | 4 | 27.3 | 7.2 |
| phasegen in band433.toml | 3 | 21.3 | 7.4 |
| phasegen | 5 | 17.0 | 3.6 |
| wake | 1 | 11.9 | 11.9 |
| idle | 5 | 7.4 | 1.7 |
| powerdown, loops, bias_start, core rows | 30 | 3.2 | 0.3 |

| Whole CI | Commit 86e3b30 |
|---|---|
| CPU time (`time` of `.ci/run`, user and system) | 225 CPU-minutes |
| Wall time | 40.3 minutes |

The wall time is 10 minutes over the 30 aimed at. signoff queues a configuration's runs in the order of the rows that first name them, and the locked rows come first, so phasegen and hr_tones, named only by own rows, start after the 155 model runs. In the run of 2ed1075 the two hr_tones runs started about 25 minutes after rx.toml and ran on with most cores idle. A configuration of its own for hr_tones and its fundamental, started with core.toml while the flow runs, would move its two runs to the start at the cost of one more tones run at tt; it was not tried. On a 2-core machine the 225 CPU-minutes would take about 113 minutes, close to CI's 120.
