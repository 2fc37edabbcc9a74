* ------------------------------------------------------------------------------
* rx_switches.spice  eight-path NMOS switch bank with baseband capacitors
* ------------------------------------------------------------------------------
* Branch k passes the RF node to bbk while lok is high (12.5 % of the LO
* period). Each switch is one instance, so mismatch draws stay independent.

.subckt rx_switches rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vss

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* lvt, W 48 um, L 0.15 um: about 22 ohm at tt and 30 ohm at ss_cold with the
* gate at VDD and both ends at VCM; 8 fingers of 6 um keep the gate short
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
* MIM 86 x 86 um, about 15 pF: holds the baseband pole of each path at
* 1 / (2 pi 8 (Rs + Ron) C0 ...) well below the LO, so the paths act as
* a high-Q band-pass at the LO
xc0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc1 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc2 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc3 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc4 bb4 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc5 bb5 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc6 bb6 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
xc7 bb7 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
* RF star to the eight drains, about 150 um of metal 4
cw_rf rf vss 30f
cw_bb0 bb0 vss 10f
cw_bb1 bb1 vss 10f
cw_bb2 bb2 vss 10f
cw_bb3 bb3 vss 10f
cw_bb4 bb4 vss 10f
cw_bb5 bb5 vss 10f
cw_bb6 bb6 vss 10f
cw_bb7 bb7 vss 10f

.ends rx_switches
