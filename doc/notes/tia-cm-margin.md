# TIA common-mode margin

## 1. Failure

The first rx_tia, loaded by 15 pF on each input and 710 ohm to vcm on each output, had a common-mode phase margin of 55.1 deg at tt, 54.4 deg at ss_cold and 56.5 deg at ff_hot in a scratch loop-gain run. The differential loop had 73 to 80 deg. The 55 deg target was not met at ss_cold.

## 2. Cause

The common-mode loop crossed near 75 MHz and carried two poles that the differential loop does not see. By hand estimate, the sense node (10 kohm from the two sense resistors, against the CMFB gate) put a pole near 300 MHz, and the cmfb node (the CMFB diode's gm against the gates of the first-stage loads, then W 20 um L 1 um) one near 190 MHz.

## 3. Fix

A 0.15 pF MIM capacitor across each sense resistor cancels the sense pole. The loads and the CMFB diode were cut to a quarter of their gate area (loads W 10 um L 0.5 um). The same run then gave 74.4 deg at tt, 76.1 deg at ss_cold and 73.9 deg at ff_hot. In the final cell the loads are sized for mirror accuracy, and tia_loop gives 64.7 to 70.9 deg over the five corners.
