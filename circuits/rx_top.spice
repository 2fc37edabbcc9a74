* ------------------------------------------------------------------------------
* rx_top.spice  receive front end, blocks wired as one macro
* ------------------------------------------------------------------------------
* The sequencer is logic: its outputs bias_en, cmfb_en, precharge and lo_run
* are ports here and come from the synthesised sequencer or a bench.

.subckt rx_top rfin clkp clkn bias_en cmfb_en precharge lo_run
+ ioutp ioutn qoutp qoutn vdd vss

* ------------------------------------------------------------------------------
* RF port and switch bank
* ------------------------------------------------------------------------------
xport   rfin rf vdd vss                                     rx_rfport
xswitch rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+       bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vss                 rx_switches

* ------------------------------------------------------------------------------
* Phase generator and bias
* ------------------------------------------------------------------------------
xphase  clkp clkn lo_run precharge lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss rx_phasegen
xbias   bias_en cmfb_en ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss rx_bias

* ------------------------------------------------------------------------------
* TIAs, branch k against branch k+4
* ------------------------------------------------------------------------------
xtia0   bb0 bb4 t0p t0n ib0 vcm bias_en cmfb_en vdd vss     rx_tia
xtia1   bb1 bb5 t1p t1n ib1 vcm bias_en cmfb_en vdd vss     rx_tia
xtia2   bb2 bb6 t2p t2n ib2 vcm bias_en cmfb_en vdd vss     rx_tia
xtia3   bb3 bb7 t3p t3n ib3 vcm bias_en cmfb_en vdd vss     rx_tia

* ------------------------------------------------------------------------------
* Harmonic-rejection summers
* ------------------------------------------------------------------------------
* I = V0 + w V1 - w V3, so TIA 3 enters the I summer crossed
* Q = w V1 + V2 + w V3
xsumi   t0p t0n t1p t1n t3n t3p ioutp ioutn ib4 vcm bias_en cmfb_en vdd vss rx_summer
xsumq   t2p t2n t1p t1n t3p t3n qoutp qoutn ib5 vcm bias_en cmfb_en vdd vss rx_summer

.ends rx_top
