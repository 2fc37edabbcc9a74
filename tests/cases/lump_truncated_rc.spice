* resistance extraction of lump_pair.spice
* a: a contact of 185 ohm on each finger, 1 ohm of strap each, 0.5 ohm to the
*    pin, so 93.5 ohm from the fingers of X0; X2's contact hangs open
* b: contacts of 185 ohm, straps of 20 and 60 ohm, so 205 || 245 = 111.611 ohm
* g: 100 and 300 ohm of poly, 5 ohm to the pin, so 80 ohm
* c: the finger lands on the pin itself, so no resistor
.subckt pair a b c g h vss
X0 a__t0 g__t0 b__t0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 b__t1 g__t1 a__t1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.