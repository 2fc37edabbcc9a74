# Switch bank layout

## 1. Floorplan

The switch bank is drawn by `layout/rx_switches.tcl` and is 446.0 um wide and 232.4 um tall. The eight switches stand in one row at a pitch of 8 um across the middle of a channel between two rows of four C0 arrays. Each array is 3 x 3 MIM units of 28.67 um on one metal-3 bottom-plate sheet, and a metal-5 plate over the array joins the nine top plates through metal-4 bridges in the gaps of each column. Above the row a notch 70 um wide is left for the phase generator, and below it a notch of the same width for the RF port. Every switch is drawn in the same orientation, and path k + 4 is path k mirrored about the vertical axis (the switches and arrays themselves are not mirrored).

The nets are drawn as follows.

| Net | Drawing |
|---|---|
| lok | A straight metal-3 line, 0.8 um wide and 25 um long, runs from the switch's gate bar to the notch edge, where the pin is. |
| rf | A binary tree on metal 3 under the row, with bars of 16, 8 and 4 um and a riser between each, has the same length to every source strap. The pin is on the notch edge of the first bar. |
| bbk | A riser from the drain strap, a 9 um lane on metal 4 and 5 stitched by via4, and a 5 um riser reach the array's metal-5 plate, 139 um along the centre line for every path. The pin is on the plate at the outer edge of the cell. |
| vss | The pin sits between the two middle switches, on a strap to metal-1 and metal-2 sheets above and below the row. These reach a metal-3 bar at each end of the channel, which lands on the bottom-plate sheets of both halves. |

Each source and drain stripe of a switch has its own metal-2 finger with via1 along its whole length. The four source fingers are joined by a metal-3 strap on the south half of the switch and the five drain fingers by one on the north half. The drain strap lies 1.5 um above the row's centre, so the channel is centred on it, and every feed rises or falls 26 um between its strap and its array. The feeds into the bottom arrays cross their own switch on metal 4 and 5. In each half, the two feeds of one side straddle the boundary between their two arrays, the inner switch of the pair feeding the inner array. This makes the horizontal runs equal (113 um) with both rows of arrays 35 um from the centre line.

## 2. Path resistance

Each path's series resistance is the real part of the impedance at 315 MHz seen from rf with one gate at VDD, both ends at VCM through 10 Mohm and C0 in place (`benches/switch_path.sp`). It is taken on the resistance-extracted bank in `signoff/core.toml`. The figures below come from `signoff run signoff/core.toml` at commit 3af2fa2 (extracted layout with resistance), which passed every check. Commit 3af2fa2 draws the same geometry as c41be83, on which the other figures of this note were taken.

| Corner | path_r_max_ohm | path_r_spread_ohm | Smallest path |
|---|---|---|---|
| tt | 27.60 | 0.144 | 27.45 |
| ss_hot | 39.76 | 0.162 | 39.60 |
| ss_cold | 28.75 | 0.141 | 28.61 |
| ff_hot | 26.53 | 0.147 | 26.38 |
| ff_cold | 20.11 | 0.132 | 19.98 |

The same bench on the capacitance-only extraction gave 19.83 to 19.88 ohm at tt and 31.96 to 32.02 ohm at ss_hot (a private configuration, `signoff sim`). The resistance extraction adds about 7.7 ohm to every path, equal within the spread above. A nodal solve of the extracted resistor network of commit c41be83 (a one-off script, not kept) splits it as shown below, per path at tt.

| Part | Resistance (ohm) |
|---|---|
| RF star and source straps, rf pin to the source contacts | 0.34 |
| Drain straps, feed and metal-5 plate, drain contacts to the nine MIM top plates | 0.44 to 0.50 |
| Source contacts of the eight fingers in parallel | 3.65 |
| Drain contacts of the eight fingers in parallel | 3.04 to 3.05 |
| Bottom-plate sheets and vss sheets, nine MIM bottom plates to the vss pin | 0.45 to 0.56 |

The parts add up to about 8.0 ohm at DC, against 7.7 ohm more path resistance at 315 MHz than on the capacitance-only netlist. The drawn wiring from the rf pin through the star, the straps and the feed to the C0 plates is 0.78 to 0.84 ohm, against a budget of 1 ohm and equal within 0.06 ohm. The path spread of 0.13 to 0.16 ohm comes mostly from the C0 return, which differs between the west and east halves because the arrays and the switches are not mirrored.

## 3. Source and drain contacts

Magic's resistance extraction joins each finger's source and drain to its stripe through about 28.7 ohm, most of it the diffusion contacts (185 ohm a cut in Magic's rules, one column of cuts on each 6 um stripe). The eight fingers in parallel give about 3.6 ohm on each side of every switch. This part is the same in every path and does not depend on the wiring, but it is missing from the capacitance-only netlist that the receiver benches simulate. With L 0.15 um the generator draws the narrowest source and drain stripes, which hold one column of contacts only. The path resistance at ss_hot is 39.8 ohm against the 40 ohm budget of the path_r row, of which 32 ohm is the channel.

## 4. Tones on the resistance-extracted bank

One `signoff sim` of `tones` at tt was run on the folded capacitance-only extraction and one on the unfolded resistance extraction (a private copy of `signoff/rx.toml` whose rx_switches netlist was the resistance extraction), both at commit c41be83 with the present phase generator. The results are listed below.

| Figure | Folded, capacitance only | Unfolded, with resistance | Difference |
|---|---|---|---|
| Conversion gain to I, cg_db | 23.898 dB | 23.106 dB | -0.79 dB |
| Conversion gain to Q, cg_q_db | 23.879 dB | 23.114 dB | -0.77 dB |
| s11_db | -24.95 dB | -18.10 dB | 6.85 dB |
| Q against I, iq_phase_deg | 90.037 deg | 89.990 deg | -0.05 deg |
| Q against I, iq_gain_db | -0.019 dB | 0.008 dB | 0.03 dB |
| power_mw | 26.03 mW | 26.03 mW | 0 |

Q against I agrees within 0.05 deg and 0.03 dB, so the eight paths stay equal with their resistance in place. The gain does not agree within 0.2 dB. It falls by 0.8 dB and S11 rises by 6.9 dB, because each path carries about 7.7 ohm more than the capacitance-only netlist shows, nearly all of it the contacts of section 3, and this adds to the loop through the source, the port and the switch. The capacitance-only folded netlist therefore reads the gain about 0.8 dB high and S11 about 7 dB low at tt, so `signoff/rx.toml` now simulates the folded netlist with lumped terminal resistances of section 12. On its resistance extraction the first drawn bank had read 20.5 dB on I and 19.8 dB on Q, with Q at 86.5 deg from I. The resistance-extracted run took 27 minutes against 11 for the folded one.

The same pair of runs at ss_hot, the corner of the lowest S11 margin, gave the results below, on the same two netlists of commit c41be83.

| Figure | Folded, capacitance only | Unfolded, with resistance | Difference |
|---|---|---|---|
| cg_db | 23.369 dB | 22.660 dB | -0.71 dB |
| cg_q_db | 23.389 dB | 22.691 dB | -0.70 dB |
| s11_db | -13.67 dB | -11.44 dB | 2.23 dB |
| iq_phase_deg | 90.178 deg | 90.174 deg | 0 deg |
| iq_gain_db | 0.019 dB | 0.032 dB | 0.01 dB |
| power_mw | 21.11 mW | 21.11 mW | 0 |

S11 at ss_hot keeps 1.4 dB of margin to the -10 dB limit on the resistance extraction, against 3.7 dB on the folded netlist. The other corners were not run with resistance.

The folded run at commit c41be83 is the receiver's tones run on the redrawn bank, with the present phase generator. Against the folded run of the first drawn bank (README, commit 1ff4153) it gives 23.90 against 23.87 dB of gain, -24.95 against -25.0 dB of S11, 90.04 against 90.07 deg, -0.02 against -0.02 dB and 26.03 against 26.01 mW.

## 5. Gate edge at the channel

The extraction gives 156 ohm from each lo pin to the gates of its eight fingers, of which 7.7 ohm lie between the pin and the poly contacts (line, vias and the metal-1 contact bars) and 148 ohm in the poly of the fingers. The gate line itself is 0.8 um of metal 3 over 25 um. On the capacitance-only netlist each lo net carries 13.8 to 14.2 fF of wiring, 4.4 fF of it to the vss sheets under the line (lo3), against 10.2 to 11.0 fF on the first bank's lines. At L 0.15 um the kit's generator contacts each finger at one end only, alternately top and bottom, because below L 0.26 um the poly contacts of neighbouring fingers do not fit side by side, so the poly is the larger part of the gate's series resistance.

The phasegen bench on the redrawn bank (`signoff sim signoff/rx.toml phasegen`, folded netlist of commit c41be83) gave the edges and gaps below, at the pins.

| Corner | edge_max_ps | gap_min_ps to gap_max_ps | run_ma |
|---|---|---|---|
| tt | 36.19 | 21.32 to 28.80 | 3.88 |
| ss_hot | 47.27 | 25.56 to 34.10 | 3.46 |

The first bank gave 35.8 and 46.8 ps (README, commit 1ff4153), so the 3 fF more of gate wiring slows the slowest edge by about 0.4 ps, on a row that is already missed at ss_hot.

At 315 MHz the impedance at lo3 with its switch on reads 132.5 ohm in series with 84.7 fF on the resistance extraction, against 7.1 ohm and 84.7 fF on the capacitance-only one (a throw-away deck in a private configuration, `signoff sim` at tt, not kept). Taken as a lumped RC of 125 ohm and 84.7 fF (10.6 ps), the gate turns the 36.2 ps edge at the pin into 42.6 ps at the channel, 10 ps later. With the DC resistance of 156 ohm the edge becomes 46.3 ps, 12 ps later. At ss_hot the 47.3 ps edge becomes 52 to 55 ps. These are calculations, not a transient of the phase generator into the resistance-extracted bank, which was not run. The phasegen bench measures its edges at the pins, so it does not see the gate resistance at the channel, even on the lumped netlist of section 12.

## 6. First bank, unequal feeds to C0

The first drawn bank ran each baseband wire 0.8 um wide on metal 2 from its switch to the east edge, tapping its C0 on the way. A resistance extraction (a private configuration of core.toml with `parasitics = "rc"`, `signoff run --only pex`) gave 17.5, 30.8, 44.1 and 57.4 ohm from the switches of the four columns to their C0, and each gate line 11.0 to 12.7 ohm of metal and 10.2 to 11.0 fF of wiring. The capacitance-only netlist that every bench simulated holds no resistance, so every row passed. The bank was redrawn as in section 1, and `signoff/core.toml` now extracts it with resistance and judges each path's resistance and their spread.

## 7. Attempts on the path resistance

The redrawn bank was taken through the steps below, each checked with `switch_path` at tt (and ss_hot where the path_r row was close) on a private copy of `signoff/core.toml` with resistance extraction.

| Step | path_r_max_ohm at tt | path_r_spread_ohm at tt | Kept |
|---|---|---|---|
| One row of switches, vss pin on a bar at the west end of the channel | 36.49 | 8.22 | No. The east arrays returned to vss only through the guard-ring straps of the row, 0.63 um of metal 1 |
| vss pin between the middle switches on metal-2 sheets | 28.25 | 0.10 | Yes |
| Own metal-2 finger and full-length via1 on every stripe | 28.03 | 0.10 | Yes |
| Star bars and risers widened, lanes 9 um | 27.84 | 0.12 | Yes (40.02 ohm at ss_hot) |
| Metal-3 plane under the lanes, meeting each array along its whole inner edge | 27.92 | 0.24 | No. The west paths rose by 0.13 ohm and the east fell, the opposite of what the plane was for |
| Metal 1 doubling the vss sheets | 27.65 | 0.12 | Yes (39.83 ohm at ss_hot) |
| Top and bottom arrays aligned, channel centred on the drain straps | 27.56 | 0.12 | Yes |
| Riser via4 kept off the strap via3 (KLayout via4.1_b and via4.2 errors at the two outer switches otherwise) | 27.60 | 0.14 | Yes |

The folded tones run on the first of these layouts that was committed (commit 919d761, bottom arrays 13 um farther out) gave a conversion gain of 23.894 dB on I and 23.877 dB on Q, S11 of -24.95 dB, Q at 90.006 deg from I and 26.03 mW.

## 8. Open bottom plates between C0 arrays

The first drawn rx_switches failed LVS in `signoff extract signoff/core.toml rx_switches`: six of the eight C0 arrays had their bottom plates on nets of their own, not on vss. Each array cell drew its joined metal-3 bottom-plate sheet 93.99 um wide, and the arrays were placed at a pitch of 94 um, so neighbouring sheets stood 0.01 um apart and only the two arrays touched by the vss spine were connected. The sheet is now drawn 94.00 um wide, so neighbours abut and merge. LVS then matched (80 devices, 18 ports).

## 9. Via enclosure at minimum size

The first DRC run (`signoff run signoff/core.toml`) reported 320 Magic errors of via.5a/via.4a, 64 of met2.5/met2.4 and 32 KLayout errors of m2.5. A via cut of 0.15 um needs 0.085 um of metal on two opposite sides in one direction, and a via box drawn at exactly the metal's size gets only 0.055 to 0.065 um on every side. The switch's drain and source stripes are 0.23 um wide at a 0.48 um pitch, so the metal 1 can't be widened across them. Every via now has both of its metals drawn 0.1 um beyond it, except on the stripes, where the metal-1 and metal-2 pads extend 0.1 um past the via along the stripe only. The next run had no DRC error in either deck.

## 10. Metal 4 over the MIM units

Magic's extraction counts the top-plate metal 4 of each MIM unit as coupled to the metal-3 bottom plate under it (84 aF/um2 of overlap), although the capm plate between them belongs to the metal-4 net. With the metal-5 plate and the feeds, each baseband node carries 0.82 to 0.83 pF of wiring capacitance in the extracted netlist of commit c41be83, on top of the 14.8 pF of its nine MIM devices. This is 5.6 % more C0 than the layout has. It is kept, because the extracted netlist must hold Magic's capacitance, and it errs towards a narrower baseband band.

## 11. Stale views in a rebuild

The planted narrow-lane fault was not caught at first, and its run gave the same path resistances as the unchanged bank to six digits. Magic's `load` reads a view of the same name from disk when there is one, and the script then painted the new geometry over the old, so the narrower lane disappeared under the wider one of the previous build. Rebuilding into an empty build/layout had hidden this. The script now deletes each of its three views before it draws it, as the TIA's script does. With that, the fault raised path_r_spread_ohm to 0.50 to 0.53 ohm at every corner (`signoff run signoff/core.toml --only faults`).

## 12. Lumped terminal resistances

The receiver benches in `signoff/rx.toml` simulate `build/extracted/rx_switches.lumped.spice`. It is the capacitance-only extraction with its fingers folded, as before, and each of the eight folded switches gets one resistor at its drain, its gate and its source, 24 plain resistors in all. `make extract` extracts the bank a second time with resistance (`layout/extract_rc.toml`, kept as `build/extracted/rx_switches.rc.spice`), and `layout/lump.py` writes the lumped netlist from the two. Each value is the resistance between the switch's pieces of that net in the resistance extraction, the pieces of all eight fingers joined, and the port node of the net, with the terminals of every other device left open. It is found by a nodal solve of the extracted resistors. Magic's capacitances stay on the port nets. The TIA's folded netlist is unchanged. The pex check of a throw-away configuration (`signoff run --only pex`) accepts the lumped netlist, with 6698 fF and 24 resistors of wiring.

The values below were written by `make extract` at commit fc2288e. The rf side of every switch is its source or drain, whichever lands on rf.

| Path | Device | rf side (ohm) | bbk side (ohm) | Gate, lok (ohm) |
|---|---|---|---|---|
| 0 | X4 | 3.992 | 3.516 | 156.15 |
| 1 | X19 | 3.992 | 3.515 | 156.15 |
| 2 | X13 | 3.992 | 3.564 | 156.15 |
| 3 | X9 | 3.992 | 3.508 | 156.15 |
| 4 | X0 | 3.992 | 3.516 | 156.15 |
| 5 | X2 | 3.992 | 3.507 | 156.15 |
| 6 | X18 | 3.992 | 3.552 | 156.15 |
| 7 | X3 | 3.992 | 3.508 | 156.15 |

The rf side is the source contacts and the RF star of section 2 (3.65 and 0.34 ohm). The bbk side is the drain contacts, the drain strap, the feed and the metal-5 plate out to the bbk pin. The C0 return through the bottom-plate and vss sheets (0.45 to 0.56 ohm an array) is not lumped, because it lies outside the switch.

The path resistance of `switch_path` on the three netlists is compared below (`signoff sim` at commit fc2288e, the lumped netlist in a throw-away configuration).

| Netlist | path_r_max_ohm at tt | path_r_spread_ohm at tt | path_r_max_ohm at ss_hot |
|---|---|---|---|
| Folded, capacitance only (section 2, commit c41be83) | 19.88 | 0.05 | 32.02 |
| Folded, lumped terminal resistances | 27.01 | 0.112 | 39.06 |
| Resistance extraction (`signoff/core.toml`) | 27.60 | 0.144 | 39.76 |

The lumped netlist holds 7.1 ohm of the 7.7 ohm, and the rest is the C0 return.

The tones bench on the lumped netlist (`signoff sim signoff/rx.toml tones`, commit fc2288e) is compared below with the unfolded resistance extraction of section 4 (commit c41be83).

| Figure | Lumped, tt | Resistance extraction, tt | Lumped, ss_hot | Resistance extraction, ss_hot |
|---|---|---|---|---|
| cg_db | 23.156 dB | 23.106 dB | 22.713 dB | 22.660 dB |
| cg_q_db | 23.154 dB | 23.114 dB | 22.733 dB | 22.691 dB |
| s11_db | -18.40 dB | -18.10 dB | -11.56 dB | -11.44 dB |
| iq_phase_deg | 90.001 deg | 89.990 deg | 90.174 deg | 90.174 deg |
| iq_gain_db | -0.001 dB | 0.008 dB | 0.020 dB | 0.032 dB |
| supply_mw | 26.03 mW | 26.03 mW | 21.11 mW | 21.11 mW |

The capacitance-only folded netlist at commit fc2288e gave the same tones figures at tt as at commit c41be83 (23.898 dB, 23.879 dB, -24.95 dB, 90.037 deg and -0.019 dB), and the unfolded resistance extraction at commit fc2288e gave the figures at tt of the table again (23.106 dB, 23.114 dB, -18.10 dB, 89.990 deg and 0.008 dB), so the comparison holds at the lumping commit. The resistance extraction was not rerun at ss_hot. The gains agree within 0.05 dB and the phase within 0.011 deg at both corners, against 0.2 dB and 0.5 deg. S11 agrees within 0.12 dB at ss_hot, where its margin is smallest, but reads 0.30 dB low at tt, which misses 0.2 dB. The lumped tones runs took 7 to 10 minutes, against 8 minutes for the folded netlist and 23 minutes for the unfolded resistance extraction, run beside them at commit fc2288e. The receiver benches therefore take the lumped netlist, which keeps the contact and strap resistance of every path at the cost of the capacitance-only run.

The phasegen bench at ss_hot on the lumped netlist (commit fc2288e) gave an edge_max_ps of 48.08 ps, gaps of 26.29 to 34.85 ps and run_ma 3.46 mA, against 47.27 ps, 25.56 to 34.10 ps and 3.46 mA on the capacitance-only folded netlist at the same commit. The edges are still taken at the lok pins, so the 156 ohm of gate resistance moves them by less than 1 ps.

### 12.1 Attempts on S11 at tt

The remaining 0.6 ohm of each path is the C0 return. One throw-away netlist added it as a resistor between the bottom plates of each C0 array and vss, solved in the same way (0.454 to 0.564 ohm, 32 resistors in all, nine MIM instances of each array moved onto the new node). `switch_path` at tt then read 27.42 ohm and a spread of 0.144 ohm, and tones at tt read 23.127 dB, 23.131 dB, -18.22 dB, 90.001 deg and 0.004 dB, so S11 came within 0.12 dB of the resistance extraction. It is not part of `make extract`, which lumps the switch terminals only and leaves the 72 MIM instances as Magic wrote them.
