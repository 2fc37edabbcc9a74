# rx: 315 MHz eight-path mixer-first receive front end

## 1. Description

rx is a duty-cycled receive front end for a 315 MHz sensor-node radio, a SKY130 hard macro built from 1.8 V devices. The RF port feeds eight NMOS switches with no LNA ahead of them. Each switch conducts for one eighth of the LO period and charges its own baseband capacitor C0, and the series resistance of the port and the switch with the TIA input sets the 50 ohm match. Four fully differential two-stage TIAs take branches k and k + 4, and two resistive summing amplifiers weight the TIA outputs by 1 and sqrt(2)/2 (I = V0 + w V1 - w V3, Q = w V1 + V2 + w V3). The effective LO of each output is then a sampled sine, whose third and fifth harmonics cancel, so blockers at 3 and 5 times the LO do not fold into the channel (Ershadi, dissertation, section 2.4.2).

The phase generator divides a differential 1.26 GHz clock by four into eight non-overlapping 12.5 % pulses with two Johnson counters, counter A on CLKP and counter B, which repeats A's state half a clock later, on CLKN. A bias cell with power-down and a fast-charge path serves every amplifier and sets VCM = VDD / 4. A SystemVerilog sequencer on a 20 MHz clock wakes the receiver in under 2 us: it releases the bias, then the common-mode feedback with all eight switches on to precharge the baseband capacitors and the external DC block, then starts both counters in step, and asserts READY.

```
              VDD            CLKP/CLKN 1.26 GHz           CLK20  WAKE  RST_N
               |                    |                        |      |     |
          +----------+   lo[7:0]  +-------------+  lo_run  +---------------+
          | rx_bias  |            | rx_phasegen |<---------| rx_sequencer  |--> READY
          +----------+  ibias,vcm +-------------+ precharge| SystemVerilog |
            |  ^  bias_en, cmfb_en       | 8 pulses, 12.5 %  +---------------+
            |  +-------------------------|---------------------------+
 RFIN  +-----------+   +---------------------+   +--------+   +-----------+
 ---||-| rx_rfport |---| rx_switches 8 x NMOS|---| rx_tia |---| rx_summer |--> IOUTP/N
 50 ohm| pad, ESD, |   | and 8 x C0          |   |  x 4   |   |   x 2     |--> QOUTP/N
 100 pF| R series  |   +---------------------+   +--------+   +-----------+
```

## 2. Ports

The macro has the ports below. Every signal port works between VSS and VDD.

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | Core supply, 1.8 V devices only |
| RFIN | in | AC-coupled, two tones of -20 dBm in the IIP3 bench | RF input from a 50 ohm source through an external 100 pF DC block; held at VCM while awake |
| CLKP, CLKN | in | 0 to VDD, complementary, 50 ps edges, CLKN rising half a period after CLKP | Differential clock at 4 x LO (1.26 GHz) |
| CLK20 | in | 0 to VDD | 20 MHz sequencer clock |
| RST_N | in | 0 to VDD | Asynchronous reset of the sequencer, active low |
| WAKE | in | 0 to VDD | High to receive; low clears the sequencer at once and powers the receiver down |
| READY | out | 0 to VDD | High 6 CLK20 cycles after the LO starts |
| IOUTP, IOUTN, QOUTP, QOUTN | out | VCM = VDD / 4 common mode | Differential baseband I and Q; load 1 pF and 10 kohm on each pin |

## 3. Operating conditions

The receiver is specified over the conditions below. The five corners of section 4 combine their ends.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Process (SKY130 1.8 V devices, res_high_po, MIM) | ss, high R and C | tt | ff, low R and C | |
| CLKP, CLKN frequency | | 1260 | | MHz |
| LO frequency (CLKP / 4) | | 315 | | MHz |
| CLK20 frequency | | 20 | | MHz |
| CLKP, CLKN input capacitance, charge over swing | | 103 and 92 | | fF |
| RF source | | 50 ohm, 100 pF DC block | | |

CLKP takes 103 fF and CLKN 92 fF at tt (`tones.clkp_ff` and `clkn_ff`, charge over swing), and the active power counts C V^2 f of both pins, which is what a CMOS clock driver spends on them, 0.80 mW at tt. Every figure in this datasheet that was taken with the clock running had CLKP and CLKN driven by complementary 0 to VDD ramps with 50 ps edges from 50 ohm sources, which leaves the pins' edges about 0.6 ps apart (50 ohm times the 11 fF between the pins, by calculation). Counter A's slaves open on CLKP's rising and CLKN's falling edge and counter B's on CLKN's rising and CLKP's falling edge, so an offset between the pins' edges, which a clock driver's output resistance makes from the pins' unequal capacitance, moves some of the eight phases' edges against the others and lowers HR3 and HR5; the non-overlap gap also follows the edge rate at the pins. The phase generator draws 3.87 mA from VDD at tt with the 1.26 GHz clock and 5.47 mA with a 1.73568 GHz clock (`phasegen.run_ma`, extracted switch bank). With the faster clock it runs at tt, ff_hot and ff_cold but not at ss_hot and ss_cold, where its counters miss the 288 ps half clock (section 8).

CLKP and CLKN must run from the end of the precharge step, because two flip-flops on CLKP synchronise lo_run before both counters start. Before that, and again once WAKE is low, they may be held in either state. The wake bench holds them until 10 ns before lo_run, and the power-down figure holds them both ways. CLK20 must run while WAKE is high, and it may stop together with WAKE, because WAKE low clears the sequencer with no clock edge.

## 4. Characteristics

Every figure below comes from `signoff run` on each configuration, as `.ci/run` ran it on a clean clone of commit 86e3b30. The source column says what was simulated. The extracted core is the switch bank and the four TIAs from their extracted layouts (Magic's capacitances, fingers folded back to the schematic's devices, and each switch's drain, gate and source resistance lumped from the switch bank's resistance extraction), with every other block from its schematic with junction areas and estimated wire loads. Model figures come from the Python model in `model/`, whose parameters are block runs at the same corner. The limits are the specification's, and rows named in section 8 are not met.

The main figures at the typical corner and the worst corner are summarised below.

| Parameter | Condition | tt | Worst | Limit | Source |
|---|---|---|---|---|---|
| Conversion gain, Vs / 2 to differential I | tone at LO + 4 MHz | 23.16 dB | 22.52 dB (ff_hot) | 20 dB min | extracted core |
| S11 | tone at LO + 4 MHz | -18.4 dB | -11.6 dB (ss_hot) | -10 dB max | extracted core |
| Q against I | LO + 4 MHz | 90.00 deg, -0.001 dB | 89.88 deg (ff_hot) | 85 to 95 deg, +/-0.5 dB | extracted core |
| Active power, clock pins counted | receiving | 26.83 mW | | 27 mW max | extracted core |
| Clock pin capacitance | CLKP, CLKN | 103 and 92 fF | | | extracted core |
| Power-down current | clock held either way, sequencer leakage added | 0.59 uA | 1.61 uA (ff_hot) | 5 uA max | extracted core |
| Bias and common-mode settling | LO stopped, from enable | 0.47 us | 0.53 us (ff_hot) | 1 us max | extracted core |
| HR3, mean less 3 sigma of 30 samples | untrimmed, clock as in section 3 | 35.8 dB | 32.8 dB (ss_cold) | 30 dB min | model |
| HR5, mean less 3 sigma of 30 samples | untrimmed, clock as in section 3 | 44.7 dB | 38.7 dB (ss_cold) | 30 dB min | model |
| HR3 and HR5, no mismatch, whole receiver | tones at 3 LO + 4 MHz and 5 LO + 4 MHz, clock as in section 3 | 47.2 and 52.9 dB | | 40 dB min (own goal) | extracted core |
| HR3 and HR5, no mismatch, model against hr_tones | tt, clock as in section 3 | 47.26 and 52.50 dB, within 0.09 and 0.40 dB | | 3 dB max (own goal) | model |
| Wake-up to gain within 1 dB of settled | from WAKE | 0.88 us | 0.89 us (ss_hot) | 2 us max | model |
| Gain, model against tones | tt | 23.14 dB, 0.01 dB below tones | | 1 dB max | model |
| Out-of-band IIP3 | tones at LO + 20 and LO + 39 MHz | 9.1 dBm | 4.6 dBm (ss_cold) | 0 dBm min (stretch) | extracted core |
| DSB noise figure | estimate from `.noise` runs | 14.0 dB | 16.0 dB (ss_hot) | 10 dB max (stretch) | model |

The whole receiver, the blocks and the model are judged at the five locked corners in the table below (`doc/results.py`, written from the run's `values.csv`). A sampled row gives mean less 3 sigma, and a blank cell is a corner where the row is not held.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| hr3_nominal | min 40 | dB | 47.26 |  |  |  |  | model, clock as in section 3 |
| hr5_nominal | min 40 | dB | 52.5 |  |  |  |  | model, clock as in section 3 |
| ready_gain | max 1 | dB | 0 | 0 | 0 | 0 | 0 | model |
| iq_phase | 85 to 95 | deg | 90 | 90.17 | 90.14 | 89.88 | 90.09 | extracted core |
| iq_gain | -0.5 to 0.5 | dB | -0.001339 | 0.02033 | 0.0204 | 0.008374 | -0.02368 | extracted core |
| tia_tail | min 50 | mV | 390.1 | 271 | 210.9 | 544.6 | 514.7 | extracted TIA |
| sum_tail | min 50 | mV | 396.5 | 276.1 | 214.2 | 555.2 | 522.4 | schematic |
| pg_order | max 0 |  | 0 | 0 | 0 | 0 | 0 | extracted switches |
| pg_overlap | max 0 |  | 0 | 0 | 0 | 0 | 0 | extracted switches |
| pg_gap | min 15 | ps | 22.35 | 26.29 | 30.54 | 17.56 | 16.65 | extracted switches |
| pg_gap_max | max 40 | ps | 29.74 | 34.85 | 39.77 | 23.78 | 22.64 | extracted switches |
| pg_edge | max 40 | ps | 36.5 | 48.08 | 41.68 | 34.26 | 26.7 | extracted switches |
| cg_q_tt | none (stretch) | dB | 23.15 |  |  |  |  | extracted core |
| hr3_cg_i | none (stretch) | dB | -24.01 |  |  |  |  | extracted core, clock as in section 3 |
| hr3_cg_q | none (stretch) | dB | -28.75 |  |  |  |  | extracted core, clock as in section 3 |
| hr5_cg_i | none (stretch) | dB | -29.93 |  |  |  |  | extracted core, clock as in section 3 |
| hr5_cg_q | none (stretch) | dB | -29.75 |  |  |  |  | extracted core, clock as in section 3 |
| cg | min 20 | dB | 23.16 | 22.71 | 23.18 | 22.52 | 22.9 | extracted core |
| cg_tt | min 20 | dB | 23.16 |  |  |  |  | extracted core |
| function_tt | min 20 | dB | 23.13 |  |  |  |  | extracted core |
| s11 | max -10 | dB | -18.4 | -11.56 | -14.86 | -21.25 | -24.34 | extracted core |
| idle_settle | max 1 | us | 0.469 | 0.488 | 0.43 | 0.533 | 0.433 | extracted core |
| pd_current | max 5 | uA | 0.5915 | 0.6008 | 0.5897 | 1.614 | 0.5911 | extracted core |
| active_power | max 27 | mW | 26.83 |  |  |  |  | extracted core |
| iip3 | min 0 (stretch) | dBm | 9.086 | 10.53 | 4.552 |  |  | extracted core |
| tia_pm | min 45 | deg | 77.22 | 77.93 | 77.18 | 76.47 | 76.18 | extracted TIA |
| tia_cm_pm | min 45 | deg | 64.83 | 66.68 | 64.04 | 64.54 | 62.03 | extracted TIA |
| sum_pm | min 45 | deg | 84.64 | 85.87 | 85.49 | 82.95 | 83.25 | schematic |
| sum_cm_pm | min 45 | deg | 65.25 | 67.23 | 65.6 | 63.73 | 62.33 | schematic |
| bias_start | max 1 | us | 0 | 0 | 0 | 0 | 0 | schematic |
| hr3 | min 30, 3sigma of 30 | dB | 35.84 | 36.25 | 32.84 | 38.54 | 37.28 | model, clock as in section 3 |
| hr5 | min 30, 3sigma of 30 | dB | 44.72 | 40.11 | 38.74 | 45.81 | 46.13 | model, clock as in section 3 |
| wake | max 2 | us | 0.8804 | 0.8894 | 0.8875 | 0.8742 | 0.8729 | model |
| model_cg_tt | min 20 | dB | 23.14 |  |  |  |  | model |
| nf | max 10 (stretch) | dB | 14.02 | 16.03 | 13.08 | 14.78 | 11.89 | model |
| seq_bench | max 0 |  | 0 |  |  |  |  | RTL, Icarus |
| seq_reset | max 0 |  | 0 |  |  |  |  | RTL, Icarus |
| seq_route | max 0 |  | 0 |  |  |  |  | routed netlist, OpenSTA |
| seq_setup | min 0 | ns | 4.352 |  |  |  |  | routed netlist, OpenSTA |
| seq_hold | min 0 | ns | 0.2039 |  |  |  |  | routed netlist, OpenSTA |

The drawn cells are judged alone at the same corners, from their extracted layouts.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| path_r | max 40 | ohm | 27.6 | 39.76 | 28.75 | 26.53 | 20.11 | extracted with resistance |
| path_spread | max 0.2 | ohm | 0.1437 | 0.162 | 0.1408 | 0.1473 | 0.1318 | extracted with resistance |
| tia_zt | 1.39 to 2.2 | kohm | 1.734 | 1.984 | 1.885 | 1.547 | 1.466 | extracted |

The phase generator is also run at the kit's skewed corners at 1.62 V, with high resistors and capacitors, at both ends of temperature.

| Row | Limit | Unit | fs_cold_low | fs_hot_low | sf_cold_low | sf_hot_low | Source |
|---|---|---|---|---|---|---|---|
| pg_order | max 0 |  | 0 | 0 | 0 | 0 | extracted switches |
| pg_overlap | max 0 |  | 0 | 0 | 0 | 0 | extracted switches |
| pg_gap | min 15 | ps | 28.52 | 25.13 | 39.38 | 30.45 | extracted switches |
| pg_gap_max | max 40 | ps | 36.93 | 32.74 | 49.63 | 39.51 | extracted switches |
| pg_edge | max 40 | ps | 35.3 | 44.19 | 41.23 | 46.38 | extracted switches |

The phase generator is run with the 1.73568 GHz clock of the 433.92 MHz band at the corners that bound its speed and gap. It does not run at the slow corners (section 8).

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| band433_pg_order | max 0 |  |  | 0 | 16 |  | 0 | extracted switches |
| band433_pg_overlap | max 0 |  |  | 256 | 73 |  | 0 | extracted switches |
| band433_pg_gap | min 15 | ps |  | -416.5 | -415.7 |  | 17.32 | extracted switches |
| band433_pg_gap_max | max 40 | ps |  | 99.75 | 251.4 |  | 22.59 | extracted switches |
| band433_pg_edge | max 40 | ps |  | 57.31 | 1.037e+04 |  | 26.69 | extracted switches |

The phase-generator rows judge the switch-gate waveforms over 16 arrivals of lo_run across a clock period: pulse order and overlap (counts), the non-overlap gap at VDD / 2 (15 to 40 ps) and the slowest gate edge. The sequencer's rows are counts of failed checks and unknown outputs, routing violations, and the worst setup slack at the slow corner and hold slack at the fast corner of the stock OpenROAD flow, each with a 5 % derate.

## 5. Wake-up sequence

The sequencer steps through the states below on CLK20, after a two-flip-flop synchroniser on WAKE.

| Step | Cycles | bias_en | cmfb_en | precharge | lo_run | READY |
|---|---|---|---|---|---|---|
| Power-down | | 0 | 0 | 0 | 0 | 0 |
| Bias with fast charge, amplifier outputs clamped to VSS | 8 | 1 | 0 | 0 | 0 | 0 |
| CMFB on, all eight switches on (precharge) | 6 | 1 | 1 | 1 | 0 | 0 |
| LO running, baseband settling | 6 | 1 | 1 | 0 | 1 | 0 |
| Receive | | 1 | 1 | 0 | 1 | 1 |

The receiver reaches full gain 0.87 to 0.89 us after WAKE at every corner, in the model, and READY rises 1.15 us after WAKE (the model takes WAKE just after a CLK20 edge). Each step of the sequence is timed by the model from block runs at the corner, against its count, in the table below.

| Step (count) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Bias settled (8 cycles, 400 ns) | 133 ns | 167 ns | 174 ns | 108 ns | 102 ns |
| CMFB settled (6 cycles, 300 ns) | 97 ns | 114 ns | 27 ns | 157 ns | 59 ns |
| Precharge within 10 mV (same 300 ns) | 220 ns | 265 ns | 273 ns | 170 ns | 184 ns |
| LO start and gain within 1 dB (6 cycles, 300 ns) | 30 ns | 39 ns | 38 ns | 24 ns | 23 ns |
| Gain below settled when READY rises | 0 dB | 0 dB | 0 dB | 0 dB | 0 dB |

The precharge of the 100 pF DC block is the tightest step, with 27 ns to spare at ss_cold. The whole-receiver wake bench at tt (the sequencer in Icarus through d_cosim, the extracted core) starts from power-down with the DC block discharged and WAKE at 60 ns. READY rises at 1.20 us, and the gain over the 250 ns after it is 23.13 dB, against 23.16 dB settled in tones.

![Wake-up at tt](figures/wake.png)

## 6. Curves

The curves below are drawn by `doc/plots.py` from the same run. The conversion gain and S11 around the LO come from the model at tt, with the branch impedance and the baseband response swept from 0.2 to 50 MHz and the port and a1 held at their LO + 4 MHz values. The dots are the tones bench at the five corners. The gain falls 1 dB below its low-frequency value at about 8 MHz, set by the TIA's Rf Cf pole (14 MHz at tt) and the summer. The model's S11 puts its Z_in behind the port as a first-order estimate, which leaves out the non-overlap gap, the RF node's capacitance and the switches' lumped terminal resistance, and it reads about -28 dB at LO + 4 MHz against -18.4 dB from tones, so the tones dots are the figures to use.

![Conversion gain and S11 around the LO](figures/gain_s11.png)

The harmonic rejection of each of the 30 fixed-seed mismatch samples at each corner is shown below, the worse of I and Q. The phase generator's path-to-path edge spread sets most of the spread, most at the slow corners.

![Harmonic rejection over the mismatch samples](figures/hr_spread.png)

## 7. Layout

The switch bank and the four TIAs form the drawn core, placed from the kit's device generators by short Magic scripts (`make layout`). The switch bank holds its eight switches in one row, all in the same orientation, between two rows of four C0 arrays of 3 x 3 MIM units. The phase generator abuts a notch above the row, where each gate line runs 25 um on metal 3, and the RF port a notch below, where an equal tree on metal 3 reaches every switch. Each C0 is fed from its own switch by a 9 um lane on metal 4 and 5, 139 um long for every path, so the wiring from the rf pin to each C0 is 0.78 to 0.84 ohm. The switch bank is extracted with resistance for its own rows, and the receiver benches simulate its capacitance-only extraction with each switch's drain, gate and source resistance lumped from the resistance extraction (about 4.0, 156 and 3.5 ohm). The TIA is mirror-symmetric, with its input pair in the middle as A B B A units between dummies. Both cells are clean in DRC (the kit's KLayout deck and Magic) and match their schematics in LVS. The following table gives their sizes.

| Cell | Size (um) |
|---|---|
| rx_switches | 446.0 x 232.4 |
| rx_tia | 218 x 125 |

![Switch bank](figures/rx_switches.png)

![TIA](figures/rx_tia.png)

The plots are drawn from the layouts by `make figures`. The phase generator, summers, bias cell and port are not drawn yet, so their figures come from schematics with junction areas and estimated wire loads.

## 8. Known limits

The receiver has the known limits below. Each stands in `signoff/pending` with its best figure, and the notes in `doc/notes/` record the attempts.

| Limit | Figure | Note |
|---|---|---|
| Slowest switch-gate edge at the pins (own row, 40 ps) | 48.1 ps at ss_hot, 41 ps at ss_cold, 45 ps at sf_hot_low | Three attempts traded it against the gap or the current, and three redesigns with a tapered driver met it but lost the gap (`phasegen-fixes.md`, sections 9 to 11 and 17 to 21). The gate's own 156 ohm makes the edge at the channel 10 to 12 ps slower again (`switch-layout.md`, section 5). |
| Largest non-overlap gap (own row, 40 ps) | 49.0 ps at sf_cold_low | The gap is a race between each AOI gate's NMOS stack and its PMOS and follows the process skew (`phasegen-design.md`, section 7). |
| Phase generator with a 1.73568 GHz clock (433.92 MHz LO) | order errors and overlaps at ss_hot and ss_cold | The counters miss the 288 ps half clock at the slow corners. They run at tt, ff_hot and ff_cold (`band433-clock.md`). |
| Phase generator current (budget 2.4 mA) and clock pins (target 50 fF) | 3.87 mA and about 98 fF a pin at tt | Every redesign drew 4.3 to 4.9 mA (`phasegen-fixes.md`, section 21). Active power reads 26.8 mW at tt with the clock pins counted, against the 26 mW target. |
| HR3 and HR5 design target (38 dB at 315 MHz) | 32.8 dB (HR3) at ss_cold, mean less 3 sigma | The 30 dB limit holds at every corner. Five attempts on the phase generator reached 41 dB for its own part only with 1.5 mA more current (`hr-mismatch.md`). |
| DSB noise figure (stretch, 10 dB) | 14 dB at tt, 16 dB at ss_hot | The TIA and summer amplifiers make over 80 % of the output noise (`model-gain-noise.md`). |
| Crossed corners outside CI | edge 41.7 ps at ff_hot_low; idle at sf_hot_high mended, not held in CI | `crossed-corners.md` |
| Sequencer leakage | 0.589 uA added at every corner | Taken from the kit's ff Liberty at 100 C and 1.95 V, the nearest to ff_hot (85 C, 1.98 V), and averaged over the cells' leakage states. |

The phase generator, summers, bias cell and port are not drawn yet. ngspice has no periodic noise analysis, so the noise figure is an estimate from `.noise` runs of the blocks, folded by hand.
