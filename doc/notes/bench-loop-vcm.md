# Loop benches with the bias cell

## 1. What failed

When the loop benches took their bias and VCM from rx_bias in place of bench sources, tia_loop printed no phase margin and a tail margin of -199 mV at tt. The operating point had vcm at 1.77 V.

## 2. Cause

The benches terminated the unused switch branches, the summers' spare inputs and the DC anchors on the same vcm node. rx_bias gives VCM through a 100 kohm filter, which only drives gates, so those terminations pulled it towards VDD. The reference could also settle at its zero-current state in a plain operating point, since its start-up acts only in a transient.

## 3. Fix

The amplifiers' vcm pins take the bias cell's output (vcmb), and the bench terminations keep a bench source of their own. A `.nodeset` on the reference's two gates starts the operating point on the biased state. tia_loop then gave 79.2 degrees and sum_loop 86.3 degrees at tt.
