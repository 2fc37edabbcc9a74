* rx_switches, extracted by Magic
.subckt rx_switches rf lo0 bb0 vss
X0 bb0 lo0 rf vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 rf lo0 bb0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
