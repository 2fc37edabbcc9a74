* a finger whose width is not a number
.subckt broken in out g vss
X0 out g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 in g out vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6#3 l=0.15
.ends broken
