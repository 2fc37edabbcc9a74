# TIA layout

## 1. Floorplan

The TIA is drawn by `layout/rx_tia.tcl` from the kit's Magic device generators and is 218 um wide and 125 um tall (27,329 um2). Every transistor row is centred on the vertical axis, with the devices of the p side and the n side in an A B B A order between dummies. Metal 2 runs across each row to the strips of its net, and each net runs between rows on its own metal-3 spine. The rows are listed below, from the top.

| Row | Devices | Units and order |
|---|---|---|
| Sources | xmsource_p, xmsource_n | 4 units of 12 fingers (9 um), A B B A, dummies of 2 fingers |
| Tail | xmtail, xmcmtail | tail 2 units of 8 fingers (9.25 um) about the CMFB tail (4 fingers), dummies |
| Input pair | xmpair_p, xmpair_n | 4 units of 5 fingers (17.6 um), A B B A, dummies of 2 fingers |
| Loads | xmload_p, xmload_n | 4 units of 2 fingers, A B B A, dummies |
| Drivers | xmdrive_p, xmdrive_n | 4 units of 7 fingers, A B B A, dummies |
| CMFB pair | xmcmsense, xmcmref | 4 single-finger units, A B B A, dummies |
| CMFB diodes | xmcmdiode, xmcmdump | A B between dummies |
| Sense resistors | xrs_p, xrs_n | one generator array of four, dummy, Rs_p, Rs_n, dummy, across the block |
| Switches | clamps, inverter, power-down switches, bias diode | single devices with metal-1 pins to channels above and below |

Each side holds the Miller capacitor and Rz, Rf between two dummy resistors, the sense capacitor, and at the outer edge the 2 x 2 Cf array on one bottom plate. A dummy transistor is covered by one metal-1 plate that ties its drain, gate and source to its guard ring, and a dummy resistor has both ends tied to its guard ring. Every transistor guard ring and the ring of the sense resistors is tied by metal inside the cell, in the PMOS rows to VDD and elsewhere to VSS. The rings of Rf and Rz at the sides reach VSS through the substrate only.

Rf_p and Rf_n, and the two Cf arrays, sit at opposite edges, mirrored, and are not interleaved with each other. The bias diode stands with the switches, away from the mirrors that copy it.

## 2. Schematic change

The tail keeps W 148 um and L 0.5 um, but is drawn as 16 fingers of 9.25 um, the finger width of the CMFB tail, because 148 / 12 is off the 5 nm grid. Its junction areas in `circuits/rx_tia.spice` were recomputed for 16 fingers.

## 3. DRC of the generator terminals

The first layout had 2,392 via.5a and 114 met1.6 errors in Magic's full rules. Via1 needs 0.03 um of metal 1 beyond the cut along a whole edge, but a generator strip is 0.23 um wide and a gate contact pad 0.23 um tall, so the corners of a 0.26 um via stood outside metal 1. Gate pads that no bar joined were under the minimum metal-1 area. Metal 1 is now widened to 0.32 um around each via on a strip, the gate bar is 0.26 um tall, and both gate rows get a bar. The generators also paint into any cell of the same name that is already loaded, so the script deletes each view before it draws it.

## 4. Bench anchor

tia_zt first held the TIA inputs at DC with 1 MH to vcmb, the bias cell's output. That path loaded the bias cell's divider, and vcmb fell to 0.15 V at ff_hot, where the schematic gave 1.368 kohm against 1.550 kohm with the anchors on the bench's own VDD / 4 (tia_zt run at ff_hot on the schematic). The anchors now go to the bench source, as in tia_loop.

## 5. Extracted netlist

Magic extracts 166 fingers. `layout/fold.py` folds them into 28 MOSFETs, the 24 of the schematic and four groups of shorted dummies (one for each device type and length), which conduct nothing. tia_loop reads the tail margin from `@m.xdut.xmtail...`, and in the folded netlist the tail keeps the name of its first extracted finger (X15), so that run ends with an ngspice error and prints no figure. With a copy of the bench that probes X15, the folded extraction gave the results below (tia_loop, schematic against folded extraction).

| Corner | pm_deg | cm_pm_deg | tail_margin_mv |
|---|---|---|---|
| tt | 79.25 / 77.20 | 68.46 / 65.01 | 390.06 / 390.06 |
| ss_cold | 79.15 / 77.23 | 67.79 / 64.21 | 210.93 / 210.93 |
