# Latched operating point in the summer loop bench

## 1. Failure

At ss_cold, sum_loop gave a second case (all switches off) with a supply current of 0.43 mA, a tail margin of -176 mV and a loop gain of -110 dB. The operating point had every TIA and the summer latched high: TIA outputs at 1.61 V and 1.49 V, their inputs at the same level, the summer's x1 at 0.05 V and its outputs at 1.57 V. The first case (switches on) was correct.

## 2. Cause

With the switches off, the TIA inputs have no DC path except Rf, so the DC equations have a second solution with outputs and inputs near VDD and the lvt input pair off. This is the state that the output clamp prevents in the receiver. Nodesets did not keep op off it after the switch source was altered.

## 3. Fix

Both loop benches now tie the TIA inputs to vcm through 1 MH inductors. These set the DC point and are open at every analysed frequency (63 Gohm at 10 kHz against 1 Mohm for C0). Both benches also reject an operating point whose output common mode is more than 100 mV from vcm, and print no figure in that case, so a latched run fails instead of reporting a loop without a crossing. Removing the inductors at ss_cold reproduced the latch and the bench printed no figure.

## 4. Related transient result

A scratch transient of the whole baseband (four TIAs, two summers, switch bank, RF port and a 50 ohm source behind 100 pF) started with every baseband node at VDD and cmfb_en already high, so there was no clamp phase. At ss_cold it stayed latched, with the TIA outputs at 1.37 V. At tt it recovered. The same start with cmfb_en low for 400 ns recovered at both corners (see the table below), so the wake sequence must always pass through the clamp phase before cmfb_en rises.

The time from cmfb_en rising (with all switches on) to within 10 mV of vcm is given below for the clamped start and for the start with every node at VDD.

| Start | Corner | TIA outputs | Summer outputs | TIA inputs (bb1) |
|---|---|---|---|---|
| clamped | tt | 16 ns | 16 ns | 239 ns |
| clamped | ss_cold | 14 ns | 16 ns | 254 ns |
| every node at VDD | tt | 17 ns | 17 ns | 212 ns |
| every node at VDD | ss_cold | 35 ns | 17 ns | 262 ns |

The TIA inputs follow the precharge of the DC block and the baseband capacitors through Rf, not the amplifier.
