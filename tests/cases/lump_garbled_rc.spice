* lump_pair_rc.spice with a garbled resistor value
.subckt pair a b c g h vss
X0 a__t0 g__t0 b__t0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 b__t1 g__t1 a__t1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 a__t2 h__t2 c vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
R0 a__t0 a__n0 185
R1 a__t1 a__n1 185
R2 a__n0 a__s 1
R3 a__n1 a__s 1
R4 a__s a 0.5
R5 a__t2 a__s 185
R6 b__t0 b__n0 185
R7 b__t1 b__n1 185
R8 b__n0 b 20
R9 b__n1 b 6,0
R10 g__t0 g__c 100
R11 g__t1 g__c 300
R12 g__c g 5
R13 h__t2 h 50
C0 a__s vss 1.0e-15
C1 g__c b__n0 2.0e-16
.ends pair
