* four fingers of one device, two with drain and source swapped, and a
* neighbour that differs only in L
.subckt pair in out g vss
X0 out g in vss sky130_fd_pr__nfet_01v8_lvt ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X1 in g out vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 out g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X3 in g out vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=1.86
+ ps=12.62 w=6 l=0.15
X4 out g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X5 out g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=28.67 w=28.67
C0 out vss 1.5e-14
C1 g out 2.5e-16
.ends pair
