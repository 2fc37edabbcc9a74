iip3: whole receiver, two out-of-band tones and a weak in-band reference
* ------------------------------------------------------------------------------
* iip3.sp  out-of-band IIP3, tones at LO + 20 and LO + 39 MHz
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8
.param tclk={1/1.26e9}
.param flow={315e6 + 20e6}
.param fhigh={315e6 + 39e6}
.param fref={315e6 + 3e6}
* -20 dBm incident each, and a reference tone 24 dB lower for the in-band gain
.param atone=0.06325
.param aref=0.004

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd     vdd 0 {vdd}
vbias   bias_s 0 {vdd}
vcmfb   cmfb_s 0 {vdd}
* all switches on through the operating point, then the LO starts
vpre    pre_s 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0)
vrun    run_s 0 pwl(0 0 2.1n 0 2.2n {vdd})
rbias   bias_s bias_en 50
rcmfb   cmfb_s cmfb_en 50
rpre    pre_s precharge 50
rrun    run_s lo_run 50

* ------------------------------------------------------------------------------
* Clock, 1.26 GHz differential, 50 ps edges
* ------------------------------------------------------------------------------
vclkp   clkp_s 0 pulse(0 {vdd} 0.5n 50p 50p {tclk/2-50p} {tclk})
vclkn   clkn_s 0 pulse({vdd} 0 0.5n 50p 50p {tclk/2-50p} {tclk})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

* ------------------------------------------------------------------------------
* RF sources in series through the 100 pF DC block
* ------------------------------------------------------------------------------
vref    emfr 0 sin(0 {aref} {fref})
vlow    emfa emfr sin(0 {atone} {flow})
vhigh   emf emfa sin(0 {atone} {fhigh})
rsrc    emf src 50
cblock  src port 100p
vport   port rfin 0

* ------------------------------------------------------------------------------
* Receiver and output loads
* ------------------------------------------------------------------------------
* The amplifiers also hold a state with every baseband node near VDD, which
* the wake sequence avoids by clamping. This bench starts from the operating
* point, so it is pointed at the working state.
.nodeset v(rfin)={vdd/4} v(xdut.rf)={vdd/4}
.nodeset v(xdut.bb0)={vdd/4} v(xdut.bb1)={vdd/4} v(xdut.bb2)={vdd/4} v(xdut.bb3)={vdd/4}
.nodeset v(xdut.bb4)={vdd/4} v(xdut.bb5)={vdd/4} v(xdut.bb6)={vdd/4} v(xdut.bb7)={vdd/4}
.nodeset v(xdut.t0p)={vdd/4} v(xdut.t0n)={vdd/4} v(xdut.t1p)={vdd/4} v(xdut.t1n)={vdd/4}
.nodeset v(xdut.t2p)={vdd/4} v(xdut.t2n)={vdd/4} v(xdut.t3p)={vdd/4} v(xdut.t3n)={vdd/4}
.nodeset v(ioutp)={vdd/4} v(ioutn)={vdd/4} v(qoutp)={vdd/4} v(qoutn)={vdd/4}
xdut    rfin clkp clkn bias_en cmfb_en precharge lo_run ioutp ioutn qoutp qoutn vdd 0 rx_top
cloadip ioutp 0 1p
cloadin ioutn 0 1p
cloadqp qoutp 0 1p
cloadqn qoutn 0 1p
rloadip ioutp 0 10k
rloadin ioutn 0 10k
rloadqp qoutp 0 10k
rloadqn qoutn 0 10k

.save v(emf) v(emfr) v(ioutp) v(ioutn)
.tran 20p 1.3u 0 20p

.control
run
linearize
let emf_tone = v(emf) - v(emfr)
let emf_reference = v(emfr)
let v_i = v(ioutp) - v(ioutn)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat emf_tone emf_reference v_i
.endc
.end
