* two fingers of switch X0 between a and b, drain and source swapped in the
* second, and a one-finger neighbour X2 from a to c, capacitance only
.subckt pair a b c g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 a h c vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
C0 a vss 1.0e-15
C1 g b 2.0e-16
.ends pair
