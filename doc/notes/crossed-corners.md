# Crossed and skewed corners

## 1. What was run

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow and at the kit's skewed corners. The crossings put slow transistors cold at 1.98 V with resistors and capacitors low (ss_cold_high) and fast transistors hot at 1.62 V with resistors and capacitors high (ff_hot_low). The skewed corners take sf and fs transistors at both ends of supply and temperature, with resistors and capacitors high at 1.62 V and low at 1.98 V. Every run was one `signoff sim` on the schematic (the switch bank's bench too), with the design of this landing unless a row says otherwise. The rx_rfport has no bench of its own; its resistors and pad are judged by `tones` at the five locked corners.

| Corner | Process | VDD (V) | Temp (C) | Res and cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | low |
| ff_hot_low | ff | 1.62 | 85 | high |
| fs_cold_low | fs | 1.62 | -40 | high |
| fs_hot_low | fs | 1.62 | 85 | high |
| fs_cold_high | fs | 1.98 | -40 | low |
| fs_hot_high | fs | 1.98 | 85 | low |
| sf_cold_low | sf | 1.62 | -40 | high |
| sf_hot_low | sf | 1.62 | 85 | high |
| sf_cold_high | sf | 1.98 | -40 | low |
| sf_hot_high | sf | 1.98 | 85 | low |
