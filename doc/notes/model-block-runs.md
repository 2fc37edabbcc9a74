# Block runs of the harmonic-rejection model

The model bench runs one ngspice process a sample. It loads three circuits in turn: the phase generator driving the switch bank (a transient of two LO periods after the start), the switch bank alone (a DC sweep of the gate), and the bias cell, TIAs and summers (an operating point and four AC runs at 4 MHz). Four failures shaped it.

## 1. Gate feedthrough swamps a direct conductance measurement

With the RF node 2 mV above VCM and every baseband node held at VCM, the current in each baseband source was meant to be the switch conductance times 2 mV. The gate edges couple through the overlap and channel charge, and this feedthrough peaked at 16 times the conducted current (0.79 S against the 0.05 S on-conductance, both as current over 2 mV). Two transients at +2 mV and -2 mV cancel it, at twice the cost. The bench instead maps each gate waveform through its own switch's DC on-conductance curve. At tt, on the first phase generator, the two methods agreed within 0.06 dB on HR3 and HR5 of I and Q.

## 2. DC sweeps restart in HSPICE compatibility

The conductance sweep (461 points) took 25 CPU-seconds while it shared a circuit with the TIAs and summers, and under 1 s without `ngbehavior=hsa`. In that mode every DC point starts again from the node guesses, about 30 iterations a point. The switch bank is therefore swept in a circuit of its own, which takes 0.07 s after 0.45 s of loading.

## 3. Every circuit load reseeds the mismatch draws

ngspice reseeds its random generator from the header's seed option whenever a circuit is loaded, so a second circuit with the sample's seed draws the same numbers, in order, as the first. The second and third circuits get the sample's seed plus 1000 and 2000, placed ahead of the header's, since the first seed option read is the one that counts. ngspice warns of the two seed options.

## 4. The TIA operating point under mismatch

The first fixture held each TIA input at VCM with a 1 MH inductor. That shorts the differential input at DC and opens the loop, so all four mismatch samples tried at tt put TIA outputs up to 0.46 V apart. With 100 kohm to VCM instead, all 30 samples at ss_cold failed the operating-point check, and the two read back had every output near VDD. The fixture now holds only each pair's input common mode (10 ohm for the common mode, none for the difference). Under mismatch the operating point also failed to converge directly and went through gmin and source stepping at each of the five analyses, about 3400 iterations each and 12 CPU-seconds for that circuit at ss_cold. Node guesses of 0.6 V on the first-stage outputs (x1) of every amplifier bring it to about 20 iterations, and at ff_cold it also needs 0 V on the clamp gates. The model refuses a run whose TIA or summer outputs sit more than 0.2 V from vcm. Mismatch alone moved a summer output common mode by up to 46 mV at ss_cold.
