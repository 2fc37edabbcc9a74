# TIA common-mode offset

## 1. Failure

In the first operating point of rx_tia at tt, with 710 ohm to vcm on each output, the outputs sat 34 mV below vcm. The CMFB pair was balanced in current, but its sense device ran at a Vds of 0.46 V and its reference device, whose drain went straight to VSS, at 1.21 V. DIBL in the L 0.5 um lvt pair then needed 34 mV more Vsg on the sense side.

## 2. First fix

The reference device now drains into a dummy diode equal to the CMFB diode, so both halves of the pair see the same Vds. The remaining error came from mirror ratios, and after trimming the CMFB tail width the offsets still spread over 16 mV across the corners. The transient of the whole baseband after clamp release at ss_cold settled the TIA outputs at vcm + 11 mV and the summer outputs at vcm + 19 mV. That misses the 10 mV target for recovery to vcm.

## 3. Cause of the spread

The output offset is the CMFB input offset, about the fractional mirror error times the load current over the CMFB transconductance. Raising the CMFB transconductance costs common-mode margin one for one, so the error itself had to shrink. The largest term was the load mirror: the CMFB diode's drain sat at its own Vgs (0.80 V at tt) while the loads' drains sat at x1 (0.63 V), which is set by the output drivers.

## 4. Fix

The first-stage loads and the CMFB diodes now run at the same L (0.3 um) and the same current per square as the output drivers. The diode's Vds, the loads' Vgs and x1 then coincide at every corner (0.628 V and 0.630 V at tt, 0.687 V and 0.685 V at ss_cold). The CMFB tail was then trimmed to 37 um. The table below gives the output common mode from vcm printed by tia_loop.

| Corner | Before | After |
|---|---|---|
| tt | +3.5 mV | +1.4 mV |
| ss_cold | +10.5 mV | +2.8 mV |
| ss_hot | +3.9 mV | +2.1 mV |
| ff_hot | -5.7 mV | -0.5 mV |
| ff_cold | +2.2 mV | +0.3 mV |

The loads now work at gm/ID 15 instead of 6, and they add first-stage noise. With 25 ohm on each input and 710 ohm loads, the differential output noise at 4 MHz rose from 222 to 260 nV/rtHz at tt. The amplifier's DC gain fell by 2.5 dB, to 42 dB at tt.
