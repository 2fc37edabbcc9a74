# Conversion gain and noise figure of the model

The model's gain and noise parts run once a corner, on the nominal circuit only, after the block runs of the harmonic-rejection part. They reuse its gate waveforms, switch conductance curves, TIA transimpedances and summer weights, and each adds one ngspice deck of its own (`model/gain.sp`, `model/noise.sp`) in the run folder. Both decks load the TIA and summer circuit of `model/baseband.sp` with no seed. The model bench lists rx_rfport among its cells, so signoff's netlist holds the RF port, and a netlist without it fails the part.

## 1. Conversion gain

The gain is taken against the incident wave Vs / 2, as the tones bench takes it, so it is twice equation 2.37 of Ershadi, dissertation, section 2.6.1.2:

    cg   = a1 k_gap G |Z_T| |T_port| / |Z_th + Z_in|
    Z_in = R_SW + 8 sin^2(pi d) / pi^2 [Z_BB(f - f_LO) + Z_BB(f + f_LO)]      (2.36)

The factors come from the runs listed below.

| Factor | Meaning | Run |
|---|---|---|
| a1 | Eight-path factor of Table 2.1, from the measured summer weights and ideal T / 8 pulses (0.9745 for weights 1 and sqrt(2)/2) | baseband.sp, four AC runs at 4 MHz |
| d, R_SW | Width and on-resistance of the rectangular pulse whose conductance in series with Re(Z_th) has the mean and fundamental of each path's, averaged over the paths | gate waveforms and switch sweep of blocks.sp |
| k_gap | sin(pi d) / sin(pi / 8), the fundamental of that pulse against a full slot | as above |
| Z_T, G | Transimpedance of the weight-1 TIA at 4 MHz, and the summer's gain from that TIA | baseband.sp |
| T_port, Z_th | Thevenin view of the 50 ohm source, the 100 pF DC block and the port at LO + 4 MHz | gain.sp, port Z-parameters |
| Z_BB | Differential impedance of a branch pair at 4 MHz and at 2 LO + 4 MHz, averaged over the pairs | gain.sp, AC runs of the baseband circuit |

Z_in is the impedance in series with the source while a path conducts. The source sees an open between pulses, so Z_in is not the port's input impedance and the model prints no S11 figure. The datasheet's S11 curve (`gain.curve`, drawn by `doc/plots.py`) still puts Z_in behind the port as a first-order estimate of its shape around the LO; at tt it reads -22.5 dB at LO + 4 MHz against -25.0 dB from tones. The equations keep the fundamental only, and so leave out the RF node's capacitance, which carries source current across the gap into the next path, and the baseband ripple at the LO harmonics.

The following table gives the factors at the three corners run.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| a1 (cg_a1) | 0.9727 | 0.9726 | 0.9728 |
| Pulse width d T (cg_pulse_ps) | 353.9 ps | 338.8 ps | 368.3 ps |
| k_gap (cg_gap_db) | -0.95 dB | -1.31 dB | -0.62 dB |
| R_SW (cg_rsw_ohm) | 21.1 ohm | 33.7 ohm | 13.3 ohm |
| Re(Z_th) (cg_zth_ohm) | 69.6 ohm | 72.6 ohm | 66.7 ohm |
| Re(Z_in) (cg_zin_ohm) | 23.4 ohm | 36.4 ohm | 15.4 ohm |
| \|Z_T\| at 4 MHz (cg_tia_ohm) | 1737 ohm | 1991 ohm | 1469 ohm |
| Single-pole corner of Z_T (cg_pole_mhz) | 14.1 MHz | 10.7 MHz | 19.2 MHz |
| G (cg_sum_db) | -0.33 dB | -0.38 dB | -0.31 dB |
| \|T_port\| | -0.05 dB | -0.05 dB | -0.05 dB |
| cg of I (cg_db) | 23.83 dB | 23.23 dB | 23.80 dB |

The Q output reads the same as I to 0.01 dB at each corner (cg_q_db).

## 2. Comparison with tones

The model is compared below with the tones bench on the extracted core. The tt figure is from one tones run made for this comparison, which gave the same 23.87 dB and -25.0 dB S11 as the last CI run. The ss_hot and ff_cold figures are the last CI run's.

| Corner | Model cg_db | tones cg_db | Model less tones |
|---|---|---|---|
| tt | 23.83 dB | 23.87 dB | -0.05 dB |
| ss_hot | 23.23 dB | 23.32 dB | -0.09 dB |
| ff_cold | 23.80 dB | 23.61 dB | +0.19 dB |

Row model_cg_tt (20 dB min) is met at 23.83 dB, and goal model_cg_error_db reads 0.05 dB at tt against 1 dB.

## 3. The non-overlap gap

The first form of the equations took every path as a full T / 8 pulse at the switch's on-resistance with its gate at full drive (1 / g_on of the switch sweep, 19.9 ohm at tt and 31.0 ohm at ss_hot). From the same run folders it reads 24.84 dB at tt and 24.69 dB at ss_hot, 0.97 and 1.37 dB above tones.

The gap between gate pulses (21.3 to 28.8 ps at VDD / 2 at tt in the last CI run of the phasegen bench) and the gate edges were missing. The conductance stays above half its on-value for only 346 ps of the 397 ps slot at tt, and for 329 ps at ss_hot. Each path is therefore replaced by its equivalent pulse, whose width sets k_gap. The pulse is taken for the switch in series with Re(Z_th), because the path current follows 1 / (Re(Z_th) + 1 / g(t)), so the slow ends of an edge cost less than g(t) alone suggests (354 ps at tt against 346 ps). With k_gap the model is within 0.2 dB of tones at the three corners of section 2.

## 4. Noise figure

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from `.noise` runs of the blocks, folded by hand as in sections 2.6.2 to 2.6.2.3 of the dissertation:

    NF = Phi (1 + (v_port^2 + v_SW^2) / v_RS^2) + N_BB / N_RS                (2.38)

The terms come from the runs below.

| Term | Meaning | Run |
|---|---|---|
| v_RS^2 | 4 k T0 R_S \|T_port\|^2, the source's noise at the switch side, T0 = 290 K | gain.sp |
| v_port^2 | Open-circuit noise of the port at its switch side, source noiseless | noise.sp, `.noise` at LO + 4 MHz |
| v_SW^2 | Open-circuit noise of switch 0 with its gate at VDD and both ends at VCM | noise.sp, `.noise` at LO + 4 MHz |
| Phi | Folding from every LO harmonic against the two sidebands of the fundamental, sum of a_n^2 over a_1^2 (1 / a1^2 = 1.053 for ideal weights) | path weights |
| N_BB | Output noise of the TIAs and summers, each branch loaded by a noiseless R_M to VCM | noise.sp, `.noise` at 4 MHz, per device |
| N_RS | Output noise of the source in the two sidebands of the fundamental, 2 x 4 k T0 R_S (cg / 2)^2 | cg of section 1 |

The source, the port resistor and the on switch sit in series, so their noise takes the signal's path and folds like the source's (equations 2.39 and 2.40). The noise of the source at the harmonics counts as added noise. R_M = (Re(Z_th) + R_SW) / d is the mixer's resistance at the IF as a branch sees it, through its switch for d of the period, and it sets the noise gain of the TIA amplifiers together with C0 (equation 2.42). Equation 2.41 gives R_M = 7 / (8 f_LO C0) = 188 ohm, but it assumes (R_S + R_SW) C0 much longer than the LO period, and here it is about 1.3 ns against 3.2 ns. nf_db is the worse of I and Q, which agree to 0.001 dB.

The following table gives the figure at the three corners run. Row nf (10 dB max, a stretch row) is missed at all three.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| nf_db | 13.54 dB | 15.59 dB | 11.36 dB |
| nf_floor_db, Phi (1 + (v_port^2 + v_SW^2) / v_RS^2) | 2.75 dB | 3.86 dB | 1.78 dB |
| nf_rm_ohm, R_M | 814 ohm | 996 ohm | 689 ohm |

The output noise of I splits as below, in percent. The TIA resistors' part is Rf's, since Rz sits in series with the Miller capacitor and the CMFB sense resistors carry no differential signal.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| Source, two sidebands of the fundamental | 4.43 | 2.76 | 7.32 |
| Source, folded from harmonics | 0.24 | 0.15 | 0.39 |
| Port | 1.98 | 1.69 | 2.16 |
| Switch | 1.70 | 2.12 | 1.16 |
| TIA resistors | 4.54 | 4.27 | 5.08 |
| TIA amplifiers | 42.48 | 42.66 | 40.14 |
| Summer resistors | 4.79 | 4.73 | 5.20 |
| Summer amplifiers | 39.85 | 41.62 | 38.56 |
| Bias and others | 0.00 | 0.00 | 0.00 |

The TIA and summer amplifiers make over 80 % of the output noise at every corner run, nearly all of it channel thermal noise (flicker is 2.8 % of the total at tt). Their largest parts at tt are the first-stage loads of the summer and of TIA 0, then the summer's input pair. For 10 dB at tt the amplifiers' part would have to fall from 18.6 to about 6.0 times N_RS, that is by about 3.1 times. At a fixed gm/ID that is about 3.1 times the first-stage current (0.45 mA in each TIA and 0.28 mA in each summer), some 5 mA more, against 1.0 mW left under the 27 mW active-power row at tt. This is an estimate from the figures above, and nothing in the circuits was changed.

## 5. Runs

The figures above come from the commands below, run from the repository's root.

    signoff sim signoff/rx.toml model --corner tt --samples 0 --out build/gain/model
    signoff sim signoff/rx.toml model --corner ss_hot --samples 0 --out build/gain/model_ss_hot
    signoff sim signoff/rx.toml model --corner ff_cold --samples 0 --out build/gain/model_ff_cold
    signoff sim signoff/rx.toml tones --corner tt --out build/gain/tones

The whole model bench printed sim_cpu_s of 16.2 s at tt, 17.7 s at ss_hot and 23.5 s at ff_cold, with the harmonic-rejection and wake parts included. Run on their own at tt, the gain deck took 2.0 CPU-seconds and the noise deck 1.7.
