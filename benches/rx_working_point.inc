* ------------------------------------------------------------------------------
* rx_working_point.inc  operating-point guesses at VCM for clocked benches
* ------------------------------------------------------------------------------
* The amplifiers also hold a state with every baseband node near VDD, which
* the wake sequence avoids by clamping. A bench that starts from the operating
* point is pointed at the working state with these.
.nodeset v(rfin)={vdd/4} v(xdut.rf)={vdd/4}
.nodeset v(xdut.bb0)={vdd/4} v(xdut.bb1)={vdd/4} v(xdut.bb2)={vdd/4} v(xdut.bb3)={vdd/4}
.nodeset v(xdut.bb4)={vdd/4} v(xdut.bb5)={vdd/4} v(xdut.bb6)={vdd/4} v(xdut.bb7)={vdd/4}
.nodeset v(xdut.t0p)={vdd/4} v(xdut.t0n)={vdd/4} v(xdut.t1p)={vdd/4} v(xdut.t1n)={vdd/4}
.nodeset v(xdut.t2p)={vdd/4} v(xdut.t2n)={vdd/4} v(xdut.t3p)={vdd/4} v(xdut.t3n)={vdd/4}
.nodeset v(ioutp)={vdd/4} v(ioutn)={vdd/4} v(qoutp)={vdd/4} v(qoutn)={vdd/4}
