# TIA and summer loop gain

## 1. Method

The feedback network of rx_tia and rx_summer lies inside each cell, so a bench cannot place a series probe in the loop without editing the cell. The loop benches (tia_loop, sum_loop) therefore take the return ratio of the amplifier's forward path from the closed-loop admittance matrix between the amplifier's controlling nodes and its outputs:

    T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2)

Y is the inverse of the impedance matrix found in two AC runs, one with a unit current into each port. The reciprocal part of the two-port is taken as the feedback network and the non-reciprocal part as the amplifier, so only shunt injection is needed and the operating point is the closed-loop one.

The ports used by each loop are listed below.

| Loop | Port 1 | Port 2 | Injection |
|---|---|---|---|
| TIA differential | inp, inn | outp, outn | antisymmetric |
| Summer differential | summing nodes sump, sumn | outp, outn | antisymmetric |
| Common mode (both cells) | CMFB sense node cm | outp, outn | symmetric |

## 2. Check against a series break

A scratch copy of rx_tia was cut at its outputs, with the output stage, Miller branch, clamp and wire load on one side and Rf, Cf and the sense network on the other. Tian's method was then applied at the cut in the same load as tia_loop, antisymmetric for the differential loop and symmetric for the common-mode loop. The margins of the two methods, switches off, are compared below.

| Corner | Differential, two-port | Differential, Tian | Common mode, two-port | Common mode, Tian |
|---|---|---|---|---|
| tt | 79.11 deg | 79.09 deg | 68.08 deg | 68.19 deg |
| ss_cold | 84.27 deg | 84.25 deg | 70.91 deg | 71.22 deg |
| ff_hot | 74.90 deg | 74.87 deg | 64.99 deg | 65.16 deg |

The crossing frequencies agreed within 4 %.

## 3. Common-mode phase reference

With the sense node held, the TIA inputs have no DC path but Rf, so they follow the output common mode. The tail's output conductance then closes a weak positive common-mode loop, and the reference network has a real right-half-plane pole at low frequency. At some corners the common-mode return ratio starts near -180 degrees at DC and rises to -90 degrees by a few MHz. The Nyquist plot then makes one counter-clockwise turn around -1, which the open-loop pole requires for stability. The benches unwrap the phase from -180 degrees in that case, so 180 degrees plus the phase at the crossing remains the margin. Tian's method at the outputs, which includes the input path, showed a positive DC loop gain of 38 to 43 dB and the same margin within 0.4 deg.
