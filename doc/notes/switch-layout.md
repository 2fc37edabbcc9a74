# Switch bank layout

## 1. Open bottom plates between C0 arrays

The first drawn rx_switches failed LVS in `signoff extract signoff/core.toml rx_switches`: six of the eight C0 arrays had their bottom plates on nets of their own, not on vss. Each array cell drew its joined metal-3 bottom-plate sheet 93.99 um wide, and the arrays were placed at a pitch of 94 um, so neighbouring sheets stood 0.01 um apart and only the two arrays touched by the vss spine were connected. The sheet is now drawn 94.00 um wide, so neighbours abut and merge. LVS then matched (80 devices, 18 ports).

## 2. Via enclosure at minimum size

The first DRC run (`signoff run signoff/core.toml`) reported 320 Magic errors of via.5a/via.4a, 64 of met2.5/met2.4 and 32 KLayout errors of m2.5. A via cut of 0.15 um needs 0.085 um of metal on two opposite sides in one direction, and a via box drawn at exactly the metal's size gets only 0.055 to 0.065 um on every side. The switch's drain and source stripes are 0.23 um wide at a 0.48 um pitch, so the metal 1 can't be widened across them. Every via now has both of its metals drawn 0.1 um beyond it, except on the stripes, where the metal-1 pad extends 0.1 um past the via along the stripe only. The next run had no DRC error in either deck.

## 3. Metal 4 over the MIM units

Magic's extraction counts the top-plate metal 4 of each MIM unit as coupled to the metal-3 bottom plate under it (84 aF/um2 of overlap), although the capm plate between them belongs to the metal-4 net. Each baseband node therefore carries about 0.71 pF to vss in the extracted netlist (89 capacitors, 5.97 pF in all), on top of the 14.8 pF of its nine MIM devices. This is 4.8 % more C0 than the layout has. It is kept, because the extracted netlist must hold Magic's capacitance, and it errs towards a narrower baseband band.

## 4. Gate resistance

An extraction with parasitics "rc" (a private configuration of core.toml with `parasitics = "rc"` on rx_switches, `signoff run --only pex`) gives each gate line 11.0 to 12.7 ohm of metal from its pin to the farthest gate bar and 10.2 to 11.0 fF of wiring. Magic adds about 1185 ohm of poly from each finger's contact to its middle, so 158 ohm from the pin to the eight gates together. At L 0.15 um the kit's generator contacts each finger at one end only, alternately top and bottom, because below L 0.26 um the poly contacts of neighbouring fingers do not fit side by side. The poly, not the gate line, is the larger part of the gate's series resistance. The C-only netlist that the benches simulate has neither, and the phasegen bench measures the edge at the pins, ahead of both.
