* ------------------------------------------------------------------------------
* rx_rfport.spice  RF pad, ESD clamps and series resistor
* ------------------------------------------------------------------------------

.subckt rx_rfport pad rf vdd vss

* ------------------------------------------------------------------------------
* Pad and ESD
* ------------------------------------------------------------------------------
* pad capacitance (estimate): 60 x 60 um pad over metal 1 shield
cpad pad vss 0.4p
* 40 um2 each way: under 0.1 pF per diode, adds little to the 0.4 pF pad
xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26
xesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=26

* ------------------------------------------------------------------------------
* Series resistor
* ------------------------------------------------------------------------------
* six res_high_po units of 5.73 x 0.86 um in parallel, about 20 ohm: takes
* half the port resistance off the switch, so Zin moves less over PVT
xrs0 pad rf vss sky130_fd_pr__res_high_po w=5.73 l=0.86
xrs1 pad rf vss sky130_fd_pr__res_high_po w=5.73 l=0.86
xrs2 pad rf vss sky130_fd_pr__res_high_po w=5.73 l=0.86
xrs3 pad rf vss sky130_fd_pr__res_high_po w=5.73 l=0.86
xrs4 pad rf vss sky130_fd_pr__res_high_po w=5.73 l=0.86
xrs5 pad rf vss sky130_fd_pr__res_high_po w=5.73 l=0.86

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw_rf rf vss 20f

.ends rx_rfport
