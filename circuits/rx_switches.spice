* ------------------------------------------------------------------------------
* rx_switches.spice  eight-path NMOS switch bank with baseband capacitors
* ------------------------------------------------------------------------------
* Branch k passes the RF node to bbk while lok is high (12.5 % of the LO
* period). Each switch is one instance, so mismatch draws stay independent.

.subckt rx_switches rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vss

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* lvt, W 48 um, L 0.15 um: 21 ohm at tt and 34 ohm at ss_hot, the worst
* corner, with the gate at VDD and both ends at VCM; 8 fingers of 6 um
xsw0 rf lo0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw1 rf lo1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw2 rf lo2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw3 rf lo3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw4 rf lo4 bb4 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw5 rf lo5 bb5 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw6 rf lo6 bb6 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16
xsw7 rf lo7 bb7 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=2.32 ps=13.16

* ------------------------------------------------------------------------------
* Baseband capacitors C0
* ------------------------------------------------------------------------------
* 3 x 3 MIM units of 28.67 um, 14.8 pF in all: holds the baseband pole of
* each path at 1 / (2 pi 8 (Rs + Ron) C0 ...) well below the LO, so the
* paths act as a high-Q band-pass at the LO
xc0_0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_1 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_2 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_3 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_4 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_5 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_6 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_7 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc0_8 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc1_0 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_1 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_2 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_3 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_4 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_5 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_6 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_7 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc1_8 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc2_0 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_1 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_2 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_3 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_4 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_5 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_6 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_7 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc2_8 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc3_0 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_1 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_2 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_3 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_4 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_5 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_6 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_7 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc3_8 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc4_0 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_1 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_2 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_3 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_4 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_5 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_6 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_7 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc4_8 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc5_0 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_1 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_2 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_3 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_4 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_5 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_6 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_7 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc5_8 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc6_0 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_1 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_2 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_3 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_4 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_5 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_6 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_7 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc6_8 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

xc7_0 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_1 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_2 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_3 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_4 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_5 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_6 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_7 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67
xc7_8 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=28.67 l=28.67

.ends rx_switches
