# Harmonic rejection on transistors

The hr_tones bench runs the whole receiver at tt with one tone at 3 LO + 4 MHz or 5 LO + 4 MHz, and prints the conversion gain of I and Q against the incident wave Vs / 2 from a phasor fit at 4 MHz over 0.05 to 0.3 us. Its source, DC block, clock and controls are those of tones. The harmonic is a deck parameter set by each row's `at = {harmonic = ...}`, so signoff runs the two tones side by side as runs of their own. The rejection is the fundamental's gain in tones less the harmonic's gain in hr_tones, taken for I and for Q, and the goals hold the worse of the two. Benches share no results, so the rejection is a formula of rows at tt (cg_tt, cg_q_tt and the four hr*_cg_* rows) rather than a figure of one bench.

## 1. Bench settings

Two settings differ from tones, for the reasons below.

| Setting | tones | hr_tones | Reason |
|---|---|---|---|
| EMF | 20 mV | 100 mV | The harmonic reaches the outputs 45 to 55 dB below the fundamental. Two runs at +100 mV and -100 mV left 0.004 to 0.06 mV at 4 MHz in their sum, where the tone's linear response cancels, so at 20 mV this residue would be up to a sixth of the harmonic's output. |
| Largest time step | 20 ps | 5 ps | Section 3 |

At 100 mV the receiver makes a 12 MHz product (the tone's third harmonic through the ninth LO harmonic) of 0.4 mV against 3.8 mV at 4 MHz at the third harmonic. It falls on exactly three periods of the 250 ns window, so the 4 MHz fit does not see it. The two signs gave the same gain within 0.03 dB at the third harmonic and 0.43 dB at the fifth, both on 20 ps runs.

In the run of section 2 the two hr_tones runs took 10.6 minutes (third harmonic) and 9.1 minutes (fifth) of wall time with one ngspice thread each, and tones 7.1 minutes beside them. At 20 ps an hr_tones run took 6.2 CPU-minutes. The two runs add about 20 CPU-minutes to CI.

## 2. Results at tt

The figures below are from `signoff run --only spec,goals` of a private configuration, not in the project, that holds the tones, hr_tones and model entries of `signoff/rx.toml` with their rows and goals at tt, on the tree of commit 818c6c4 (later commits changed comments and the order of the benches only). The switch bank and TIAs are simulated from their extracted layouts and the other blocks from their schematics. tones gave cg_db 23.874 dB and cg_q_db 23.852 dB in the same run.

| Output | Gain of the third harmonic | HR3 | Gain of the fifth harmonic | HR5 |
|---|---|---|---|---|
| I | -23.50 dB | 47.37 dB | -29.63 dB | 53.50 dB |
| Q | -26.64 dB | 50.50 dB | -28.96 dB | 52.81 dB |

The worse of I and Q is 47.37 dB for HR3 and 52.81 dB for HR5, both above the 40 dB goal, and the goals hr3_model_error_db and hr5_model_error_db read 0.10 and 0.73 dB against 3 dB. A private copy of the deck with the step and EMF as parameters gave the same gains to 0.001 dB before.

## 3. The time step

The first runs of hr_tones used tones' 20 ps. They read HR3 46.5 and 50.7 dB (I and Q) and HR5 53.5 and 52.8 dB at 20 mV, and at 100 mV the fifth harmonic's I gain moved by 1.9 dB. To find the cause, the phase generator, port and switch bank were run on their own with every baseband node held at VCM by a 0 V source, three tones at once (LO + 4 MHz, 3 LO + 8 MHz and 5 LO + 12 MHz), and each path's current read at its IF after a one-period average. With the model's summer weights this gives the rejection of the switching alone. The table below compares it with the model's equations on the same netlists.

| Run | RF source | Largest step, output grid | HR3 I | HR3 Q | HR5 I | HR5 Q |
|---|---|---|---|---|---|---|
| Transistors | ideal, at the switch node | 20 ps, 20 ps | 46.78 dB | 59.68 dB | 50.99 dB | 52.18 dB |
| Transistors | ideal, at the switch node | 10 ps, 20 ps | 53.72 dB | 53.89 dB | 52.65 dB | 51.29 dB |
| Transistors | ideal, at the switch node | 5 ps, 5 ps | 49.70 dB | 56.81 dB | 54.45 dB | 53.45 dB |
| Model, ideal source | | | 49.59 dB | 56.77 dB | 54.73 dB | 53.30 dB |
| Transistors | 50 ohm, DC block and port | 20 ps, 20 ps | 45.60 dB | 54.30 dB | 55.02 dB | 51.92 dB |
| Transistors | 50 ohm, DC block and port | 5 ps, 5 ps | 50.23 dB | 57.46 dB | 55.15 dB | 56.78 dB |
| Model, RF node (section 4) | | | 50.89 dB | 56.31 dB | 56.71 dB | 56.47 dB |

At 10 and 20 ps the path currents at the harmonics came out up to 3 % apart from path to path, and the rejection moved by up to 4 dB in either direction. Those runs were read on a 20 ps output grid, which also blurs currents at 1 to 1.6 GHz, so their errors are not all the simulator's. At 5 ps on a 5 ps grid the transistors agree with the model's quasi-static switch within 0.3 dB, which the model's own gate runs (8 ps, checked against 2 ps) support.

On the whole receiver, whose outputs are slow, the step alone moved the harmonics' gains as the table below shows (100 mV, fundamental from tones in section 2).

| Largest step | HR3 I | HR3 Q | HR5 I | HR5 Q |
|---|---|---|---|---|
| 20 ps | 46.32 dB | 51.45 dB | 51.63 dB | 52.76 dB |
| 5 ps | 47.37 dB | 50.50 dB | 53.50 dB | 52.81 dB |
| 2.5 ps | 47.43 dB | 50.36 dB | 53.57 dB | 52.88 dB |

The 2.5 ps runs (private copy of the deck, commit 4c54b6f) took about 23 minutes each and moved no gain by more than 0.14 dB against 5 ps, so the bench keeps 5 ps. The step accounts for up to 1.9 dB of the first figures, and section 4 for the rest of their difference from the model.

## 4. What the model left out

With the bench at 5 ps, the model of commit df5820c still read 0.5 to 6.3 dB more rejection than the transistors (2.2 dB on HR3 and 0.5 dB on HR5, worse of I and Q). Two mechanisms were missing, and both are now in `model/harmonics.py` (`rf_node_coefficients`). Each path's current is

    I_k,m = sum_p g_k,m-p (V_p - U_k,p)
    V_m   = T_m E_m - Z_m sum_k I_k,m
    U_k,0 = z_(k mod 4) I_k,0

at f_m = m f_LO + f_IF, with m from -128 to 128. The first line is the quasi-static switch. The second makes the RF node one node for all eight switches, behind the Thevenin view (T, Z) of the 50 ohm source, the 100 pF DC block, the port and the idle switch bank. The third puts each TIA input at its pair's own differential input impedance z at the IF. The conjugate of I_k,0 for a tone at n f_LO + f_IF with unit EMF replaces the path coefficient c_k,n. With T = 1, Z = 0 and z = 0 the equations give c_k,n again.

The parameters come from block runs at the same corner and sample. The switch circuit of `model/switches.sp` holds two more copies of source, port and idle bank, whose AC runs give T and Z at 4 MHz and at every LO harmonic plus and minus 4 MHz. The baseband runs of `model/blocks.sp` also write each driven pair's differential input voltage, which is z. Harmonic 128 (40 GHz) was chosen because 128, 192 and 256 agreed within 0.03 dB on a lumped view of the port, while 48, 64 and 96 differed by up to 0.4 dB. The parts held ideal give every TIA the mean input impedance, so the input impedances' differences are charged to hr*_tia_db.

The table below gives the model at tt, nominal, before and after, against hr_tones (section 2).

| Model | Commit | HR3 I | HR3 Q | HR5 I | HR5 Q | hr3_db | hr5_db |
|---|---|---|---|---|---|---|---|
| Gate waveform through the switch, ideal source | df5820c | 49.59 dB | 56.77 dB | 54.73 dB | 53.30 dB | 49.59 dB | 53.30 dB |
| With the shared RF node | df96272 | 50.89 dB | 56.31 dB | 56.71 dB | 56.47 dB | 50.89 dB | 56.47 dB |
| With the RF node and the TIA input impedances | 0e6b4d5 | 47.48 dB | 50.49 dB | 53.91 dB | 52.08 dB | 47.48 dB | 52.08 dB |
| hr_tones | 818c6c4 | 47.37 dB | 50.50 dB | 53.50 dB | 52.81 dB | 47.37 dB | 52.81 dB |

The model now lies within 0.1 dB of the transistors on HR3 and 0.7 dB on HR5. Its per-part split at tt reads hr3_tia_db 51.8 dB (59.0 dB before), hr3_lo_db 58.2 dB and hr3_sum_db 62.9 dB. The model prints the old equation's figures as hr3_ideal_source_db and hr5_ideal_source_db.

### 4.1 TIA input impedance

TIAs 1 and 3 each drive two summer inputs of weight w (24 unit resistors), and TIAs 0 and 2 one input of weight 1 (17), so TIAs 1 and 3 have less loop gain at 4 MHz. Their pairs' input impedance at the IF is 22.3 + 12.8j ohm, against 18.95 + 13.0j ohm for pairs 0 and 2 (gain part, tt). A switch passes g (V_RF - U), so the paths into TIAs 1 and 3 carry about 0.4 % less current, while the summer weights assume equal currents. The receiver shows it directly. With the third harmonic, the differential voltage at the TIA inputs at 4 MHz was 101.5 mV per volt of incident wave on pairs 1 and 3 and 90.2 mV on pairs 0 and 2, while the four TIA outputs agreed within 0.7 %. The model's transimpedance runs inject current into the TIA inputs, so they do not see this, and the old equation took every TIA input as a virtual ground.

### 4.2 Shared RF node

The RF node's view moves HR5 of Q by 3 dB, as the transistors do (53.45 to 56.78 dB between the two 5 ps runs of section 3, 53.30 to 56.47 dB in the model). The real part of its Thevenin impedance falls from 69 ohm at the LO to 6 ohm at 20 GHz, because the pad, the ESD diodes and the idle switches' junctions and overlaps hold about 0.45 pF at the switch side.

## 5. Candidates tried

Each candidate was tried in the model's equations at tt against hr_tones, some of them also on transistors. The table below lists them.

| Candidate | Test | HR3 I, HR3 Q, HR5 I, HR5 Q | Kept |
|---|---|---|---|
| Time step of the whole-receiver run | Whole receiver and switching alone at 20 and 5 ps (section 3) | Whole receiver 46.32, 51.45, 51.63, 52.76 dB at 20 ps | Bench at 5 ps |
| Source and port resistance, g / (1 + g R_th), 70 ohm | Equations, lumped | 49.45, 57.12, 54.39, 53.85 dB | No, 0.1 dB on HR3 |
| Shared RF node with pad and switch capacitance | Equations, lumped (0.4 pF pad, 0.2 pF switch side) | 50.61, 56.60, 56.29, 55.42 dB | As the measured view |
| Shared RF node, measured view | Equations, and switching alone on transistors with the port (50.23, 57.46, 55.15, 56.78 dB) | 50.89, 56.31, 56.71, 56.47 dB | Yes |
| C0 at the LO harmonics and one mean TIA input impedance | Equations | 50.86, 56.22, 55.89, 56.84 dB | No, under 0.9 dB |
| Summers' response at the IF | TIA outputs of the receiver through the model's summer weights: I -23.41 dB and Q -26.82 dB against -23.50 and -26.64 dB at the outputs | | No, the summers act as modelled |
| Equal linear TIAs with C0 | Switching with ideal TIAs on transistors (54.12, 67.98, 61.83, 73.73 dB) against the equations (55.03, 66.97, 60.38, 61.95 dB) | | Shows that equal TIAs leave little |
| Each pair's own TIA input impedance at the IF | Equations | 47.48, 50.49, 53.91, 52.08 dB | Yes |
| Fold of other harmonics | The equations keep LO harmonics up to 128 in the RF node and the tone's products fall away from 4 MHz (section 1) | | Held in the RF node |

## 6. Mismatch

The model bench was run at ss_cold with 30 samples after the change (`signoff sim signoff/rx.toml model --corner ss_cold --samples 30`, commit 0e6b4d5, switch bank and TIAs extracted). The samples use the same seeds as before, and the old equation's figures (hr3_ideal_source_db, hr5_ideal_source_db) repeat the previous results. The table below gives the mean less three sigma.

| Figure | Before (old equation) | After |
|---|---|---|
| HR3 | 35.4 dB | 34.2 dB |
| HR5 | 34.7 dB | 37.7 dB |
| HR3, TIA part alone | | 38.9 dB |
| HR3, LO part alone | | 38.4 dB |

Both stay above the 30 dB limit of rows hr3 and hr5. HR3 falls by 1.2 dB because the TIA input impedances now take part, and HR5 rises by 3.0 dB because the shared RF node evens out the paths at the fifth harmonic, as it does on transistors at tt. ngspice took 9.2 CPU-seconds a sample on average (6.9 to 10.4). The block deck of one run at tt took 14.7 CPU-seconds against 14.0 before, for the two AC sweeps and the larger switch circuit, and the equations, Python start included, take under 1 s a sample.

## 7. Switch sweep failed at ff_hot

The first clean-clone CI run with these equations and the lumped switch bank (commit 2ed1075) failed rows hr3 and hr5 at ff_hot. Six of the 30 mismatch samples (4, 8, 16, 19, 22 and 30) stopped in the DC sweep of the switch circuit with "timestep too small" at a gate voltage of 0.905 V, at the ESD diode of a port copy, after singular-matrix warnings at an idle switch of copy a. The two copies of the source, port and idle bank that give the RF node's Thevenin view shared the switch circuit, and their DC-blocked nodes were held at VCM only by 1 Gohm, so every DC point had to find them through the diodes' leakage, which is largest at ff_hot.

The copies now hold those nodes with 1 H to VCM, a short at DC and 25 Mohm or more at the AC runs' 4 MHz and up. `signoff sim signoff/rx.toml model --corner ff_hot` then ran all 30 samples (mean less 3 sigma 38.5 dB for HR3 and 45.8 dB for HR5), and the nominal model at tt moved from 47.32 to 47.26 dB (HR3) and from 52.62 to 52.50 dB (HR5).
