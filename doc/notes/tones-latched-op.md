# Tones bench latched at ss_cold

## 1. What failed

The first tones run at ss_cold gave a conversion gain of -57 dB, S11 of -0.1 dB and 7.3 mW. Its operating point had every TIA output at 1.617 V, the switch nodes at 1.615 V and the RF node at 1.01 V, with the bias cell correct (vcm 0.4025 V).

## 2. Cause

With cmfb_en high, the TIAs and summers have a second equilibrium with every baseband node near VDD, where Rf lifts the inputs above the lvt pair's range and the pair turns off. The receiver never reaches it, because the sequencer releases the CMFB only after the outputs have been clamped to VSS (the idle bench's second case starts from VDD and settles in 0.43 us at ss_cold). The tones bench, however, starts from a plain operating point with every control high, and at ss_cold the solver landed on the latched state.

## 3. Fix

The tones and iip3 benches give `.nodeset` values of VDD / 4 on the RF node, the switch nodes and every amplifier output, so the operating point is the working one. The clamped start-up itself is covered by the idle and wake benches. The rerun at ss_cold started at 0.406 V on the TIA outputs.
