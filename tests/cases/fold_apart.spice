* devices that differ in one net or in model stay apart
.subckt apart a b c g h vss vdd
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X1 a h b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X2 a g c vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X3 a g b vdd sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X5 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X6 a b vss sky130_fd_pr__res_high_po_2p85 l=14.6
C0 a vss 1e-15
.ends apart
