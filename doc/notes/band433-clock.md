# Second clock for the 433.92 MHz band

## 1. Setting the clock

The receiver runs at 433.92 MHz with a 1.73568 GHz clock (period 576.1 ps, half clock 288 ps). The phasegen bench takes the clock as the parameter clock_hz, 1.26 GHz by default, and derives its segments from it. Each segment is the smallest whole number of clock periods over 17.4 ns plus 1/16 of a period (22.0625 periods at 1.26 GHz and 31.0625 at 1.73568 GHz), so the 16 arrivals of lo_run still step by 1/16 period. The run length and the current window follow the segments. The model takes the clock as `python3 -m model --clock-hz 1.73568e9`, which sets the block runs' clock and every frequency taken from the LO (the tone, the image and the upper sideband of the gain part, and the LO start of the wake part).

`signoff/band433.toml` holds the five locked corners, each with `params = {clock_hz = 1.73568e9}`, so that any bench added later (tones at 433.92 MHz, for example) gets the clock from the corner. Its phasegen rows are held at ss_hot, ss_cold and ff_cold, which bound the edge, the counters and the gap at 1.26 GHz.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| band433_pg_order | phasegen.order_errors | 0 max | ss_hot, ss_cold, ff_cold |
| band433_pg_overlap | phasegen.overlaps | 0 max | ss_hot, ss_cold, ff_cold |
| band433_pg_gap | phasegen.gap_min_ps | 15 ps min | ss_hot, ss_cold, ff_cold |
| band433_pg_gap_max | phasegen.gap_max_ps | 40 ps max | ss_hot, ss_cold, ff_cold |
| band433_pg_edge | phasegen.edge_max_ps | 40 ps max | ss_hot, ss_cold, ff_cold |

## 2. Phase generator at 1.73568 GHz

The phase generator of "rx_phasegen: eight-phase LO generator" (194 MOSFETs, unchanged) gave the figures below, one `signoff sim` of the full phasegen bench per corner with the extracted switch bank on the working tree of this change. ss_hot, ss_cold and ff_cold ran on `signoff/band433.toml`, and tt and ff_hot on the same configuration with `--corner`, outside CI.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Order errors | 0 | 0 | 16 | 0 | 0 | 0 |
| Overlaps | 0 | 256 | 77 | 0 | 0 | 0 |
| Gap, min (ps) | 22.52 | -417.69 | -416.74 | 17.56 | 16.34 | 15 |
| Gap, max (ps) | 28.84 | 98.81 | 249.09 | 23.21 | 21.63 | 40 |
| Edge, max (ps) | 35.81 | 55.86 | 10367 | 33.46 | 26.49 | 40 |
| run_ma (mA) | 5.47 | 4.84 | 3.54 | 6.79 | 6.07 | |
| Clock pin capacitance (fF) | 97.3 | 94.4 | 88.5 | 103.5 | 99.3 | |

The block runs at tt, ff_hot and ff_cold and fails at both slow corners. Every row of `signoff/band433.toml` is met at ff_cold and missed at ss_hot, ss_cold or both, so all five stand in `signoff/pending`. The model at ss_cold with this clock stops with "the LO is still settling", for the same reason.

## 3. Cause at the slow corners

Internal nodes of a three-arrival run at ss_hot show the counters, not the gates, failing. Flop b2's master fell 215 ps after its master opened, and its NAND inverse (6/6 um, PMOS at L 0.18 um) took another 222 ps to rise, so the inverse slave that makes phase7 missed its half clock and phase7 fell one half clock late. lo2, which ends on phase7, then stayed high for 754 ps against about 260 ps. At ss_cold master a1 fell 189 ps after it opened and its inverse rose 173 ps later, 47 ps after A's slaves had opened, and master a2 crossed mid-rail twice within 28 ps as its half clock closed. The C2MOS masters do not regenerate, so a late master hands a mid-level to its inverse inverter.

Four attempts were made, all three-arrival runs of private copies. Inverse inverters widened to 8/16 um (b2's NAND to 12 um NMOS and 10 um PMOS) gave 8 order errors and 17 overlaps at ss_hot and no measurable arrival at ss_cold. With the masters' clock devices widened to 12/6 um as well, ss_cold gave 6 order errors and 11 overlaps: master a1 still fell 247 ps into its 320 ps half clock, because the master drives a slave's data gates (37 um) and the inverse inverter with a 4 um data NMOS in series. A faster master needs wider data devices, which load phase0 and phase6 and, through the load dummies, every phase, so it moves the gap at 1.26 GHz. A third copy had every master doubled (16/16/8/8 um), the inverse inverters of the first attempt and the six phase dummies doubled to match. At 1.73568 GHz it gave no order error and no overlap at ss_hot and ss_cold, but gaps of 25.3 to 42.0 ps at ss_hot and 35.1 to 54.3 ps at ss_cold and edges of 47.2 and 42.0 ps, and at 1.26 GHz its gap at ss_cold widened from 29.8 to 39.4 ps (CI) to 25.7 to 41.6 ps. Masters 1.5 times as wide (12/12/6/6 um, dummies to match) also ran clean at both slow corners with the faster clock (gaps 27.3 to 47.3 ps at ss_hot and 34.4 to 63.1 ps at ss_cold), and put the 1.26 GHz gap at ss_cold at 28.6 to 43.1 ps. The gap would need a new trim of the AOI PMOS at both clocks, so neither copy was kept. The phase generator copy with a third-size AOI and a taper ("Phase generator: failures met and fixed", section 20) failed at a 1.9 GHz clock at ss_cold in the same way.

No form that keeps the 1.26 GHz gap reached the 1.9 GHz toggle rate or the 200 ps handoff at ss_cold. In the run at ss_hot above, the CLKP-to-CLKN handoff (B's master settling after it opens on A's inverse node) took 193 ps for b1 and 215 ps for b2, and A's inverse nodes settled only 14 ps before A's slaves opened.

## 4. Model at 433.92 MHz

With no mismatch, the model at tt gives HR3 47.9 dB, HR5 47.4 dB, conversion gain 23.49 dB and a noise figure of 13.75 dB at 433.92 MHz, against 49.6 dB, 53.3 dB, 23.83 dB and 13.5 dB at 315 MHz (one `signoff sim` of the model bench at tt each, with `--samples 0`, the 433.92 MHz one on a throw-away copy of `signoff/rx.toml` whose model command carries `--clock-hz 1.73568e9`). The figures with 30 samples are in "Harmonic rejection under mismatch", section 5.
