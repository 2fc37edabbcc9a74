# Crossed and skewed corners

## 1. What was run

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow and at the kit's skewed corners. The crossings put slow transistors cold at 1.98 V with resistors and capacitors low (ss_cold_high) and fast transistors hot at 1.62 V with resistors and capacitors high (ff_hot_low). The skewed corners take sf and fs transistors at both ends of supply and temperature, with resistors and capacitors high at 1.62 V and low at 1.98 V. Every run was one `signoff sim` on the schematic (the switch bank's bench too), with the design of this landing unless a row says otherwise. The rx_rfport has no bench of its own; its resistors and pad are judged by `tones` at the five locked corners.

| Corner | Process | VDD (V) | Temp (C) | Res and cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | low |
| ff_hot_low | ff | 1.62 | 85 | high |
| fs_cold_low | fs | 1.62 | -40 | high |
| fs_hot_low | fs | 1.62 | 85 | high |
| fs_cold_high | fs | 1.98 | -40 | low |
| fs_hot_high | fs | 1.98 | 85 | low |
| sf_cold_low | sf | 1.62 | -40 | high |
| sf_hot_low | sf | 1.62 | 85 | high |
| sf_cold_high | sf | 1.98 | -40 | low |
| sf_hot_high | sf | 1.98 | 85 | low |

## 2. Phase generator

The phasegen bench (16 arrivals of lo_run across one clock period, phase generator into the switch bank) gave the figures below on the final phase generator. Before the redesign, fs_cold_low counted 23 order errors and 13 overlaps, and a single synchroniser flop still let one 80 ps overlap through at fs_hot_low ("Phase generator: failures met and fixed", sections 13 and 15).

| Corner | Order errors | Overlaps | Gap min (ps) | Gap max (ps) | Edge max (ps) | Current (mA) |
|---|---|---|---|---|---|---|
| ss_cold_high | 0 | 0 | 15.0 | 22.0 | 29.8 | 4.08 |
| ff_hot_low | 0 | 0 | 25.4 | 33.2 | 40.4 | 3.59 |
| fs_cold_low | 0 | 0 | 27.6 | 35.9 | 33.1 | 3.27 |
| fs_hot_low | 0 | 0 | 24.1 | 31.5 | 41.6 | 3.53 |
| fs_cold_high | 0 | 0 | 15.9 | 21.7 | 27.1 | 4.31 |
| fs_hot_high | 0 | 0 | 16.3 | 22.3 | 32.9 | 4.58 |
| sf_cold_low | 0 | 0 | 38.3 | 48.6 | 38.7 | 3.17 |
| sf_hot_low | 0 | 0 | 29.4 | 38.4 | 43.5 | 3.42 |
| sf_cold_high | 0 | 0 | 18.2 | 25.3 | 29.3 | 4.08 |
| sf_hot_high | 0 | 0 | 17.3 | 24.2 | 34.3 | 4.45 |

The start is clean at every corner. The largest gap misses 40 ps at sf_cold_low, and the slowest edge misses 40 ps at the three hot corners at 1.62 V, for the reasons given in "rx_phasegen: eight-phase LO generator", section 7. With the extracted switch bank as load, as CI runs it, the first `.ci/run` of this design read a gap of 49.0 ps at sf_cold_low and edges of 45.1 ps (sf_hot_low), 42.9 ps (fs_hot_low), 41.7 ps (ff_hot_low) and 40.5 ps (sf_cold_low), and 15.14 ps of smallest gap at ss_cold_high. The four skewed corners at 1.62 V are kept in `signoff/cross.toml` with the phasegen rows, and the rows they miss stand in `signoff/pending`, with ff_hot_low's edge listed there too. The two crossings and the other skewed corners at 1.98 V are not rerun in CI, to hold its run time.

## 3. Amplifiers, bias and switches

The loop benches, the bias start-up bench and the switch bank's on-resistance gave the figures below. The TIA and summer figures are from their schematics, before the summer's CMFB pair was widened.

| Corner | TIA PM / CM PM (deg) | TIA tail (mV) | Summer PM / CM PM (deg) | Summer tail (mV) | Bias start (us) | Bias settle (ns) | Switch Ron max (ohm) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 78.0 / 63.9 | 361 | 83.0 / 66.7 | 366 | 0 | 100 | 16.3 |
| ff_hot_low | 80.4 / 72.2 | 421 | 86.1 / 73.3 | 430 | 0 | 171 | 26.1 |
| fs_cold_low | 79.6 / 69.7 | 395 | 85.5 / 71.3 | 396 | 0 | 160 | 21.3 |
| fs_hot_low | 81.7 / 73.2 | 450 | 86.8 / 74.1 | 454 | 0 | 172 | 32.3 |
| fs_cold_high | 78.1 / 65.6 | 549 | 82.8 / 67.7 | 553 | 0 | 101 | 15.6 |
| fs_hot_high | 78.8 / 68.5 | 568 | 82.9 / 69.9 | 575 | 0 | 108 | 23.9 |
| sf_cold_low | 79.1 / 68.2 | 177 | 85.4 / 70.5 | 185 | 0 | 158 | 17.9 |
| sf_hot_low | 79.7 / 70.3 | 242 | 85.8 / 72.1 | 252 | 0 | 169 | 27.6 |
| sf_cold_high | 78.2 / 64.5 | 328 | 83.3 / 67.2 | 338 | 0 | 99 | 13.9 |
| sf_hot_high | 78.1 / 66.5 | 361 | 82.8 / 68.5 | 374 | 0 | 108 | 21.3 |

Every row held, with at least 63.9 deg of margin and 177 mV of tail headroom (sf_cold_low, where the slow NMOS raises the first stage's output).

## 4. Whole receiver with the LO stopped

The idle bench (the whole receiver from enable, and from every baseband node held at VDD until 300 ns) gave the figures below, with the summer's final CMFB pair. The common-mode offset is the largest of the four TIA and two summer outputs against vcm, and vcm is given against VDD / 4.

| Corner | Settle from enable (us) | Settle from latched (us) | Worst offset (mV) | vcm error (%) |
|---|---|---|---|---|
| ss_cold_high | 0.417 | 0.415 | +2.6 | -0.61 |
| ff_hot_low | 0.511 | 0.483 | -4.6 | -0.45 |
| fs_cold_low | 0.425 | 0.428 | +8.7 | -0.49 |
| fs_hot_low | 0.545 | 0.517 | +7.1 | -0.47 |
| fs_cold_high | 0.451 | 0.450 | +5.3 | -0.51 |
| fs_hot_high | 0.544 | 0.539 | +2.4 | -0.52 |
| sf_cold_low | 0.440 | 0.425 | -4.2 | -0.61 |
| sf_hot_low | 0.488 | 0.428 | -5.8 | -0.55 |
| sf_cold_high | 0.437 | 0.416 | -4.7 | -0.61 |
| sf_hot_high | 0.496 | 0.491 | -6.9 | -0.60 |

With the first summer, whose CMFB pair was 9 um wide, the summer outputs ended 10.5 mV below vcm at sf_hot_high and 9.8 mV above it at fs_cold_low, and idle failed at sf_hot_high. The pair is now 18 um wide (gm/ID near 10), which took those to -6.9 and +8.7 mV and the summer's common-mode margin from about 68 to 63 deg. The worst offset is the summer's at every corner; the TIA outputs stay within 7 mV.

## 5. Result

Every block worked at every crossed and skewed corner. What failed, and what was done:

| Block | Case | Outcome |
|---|---|---|
| rx_phasegen | counter B one count off at fs_cold_low; one overlap at fs_hot_low with a single synchroniser flop | Mended (B slaved to A, two-flop synchroniser); rows pg_order and pg_overlap in `signoff/cross.toml` |
| rx_phasegen | gap over 40 ps at sf_cold_low; edges over 40 ps at the hot corners at 1.62 V | Listed in `signoff/pending` with their figures |
| rx_summer | output common mode 10.5 mV below vcm at sf_hot_high | Mended (CMFB pair 9 to 18 um); listed in `signoff/pending` (crossed_idle), because an idle run at a fifth corner would add to CI's run time |

## 6. Phase generator redesign and second clock

The redesign attempts of "Phase generator: failures met and fixed", sections 17 to 21, were not run at these corners, because none held the gap at the locked corners first. The phase generator at these corners is therefore the one of section 2. The 1.73568 GHz clock was not run at these corners either, because the block already fails at ss_hot and ss_cold with that clock ("Second clock for the 433.92 MHz band").

The four skewed corners of `signoff/cross.toml` were run again with the phasegen bench that takes the clock as a parameter (one `signoff sim` each). Every gap and edge read the same as in CI, and the clock pins read 93.9 fF (fs_cold_low), 99.3 fF (fs_hot_low), 91.4 fF (sf_cold_low) and 96.9 fF (sf_hot_low) as charge over swing, with 3.32, 3.57, 3.21 and 3.46 mA of supply current.
