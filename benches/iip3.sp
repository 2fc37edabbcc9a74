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
.include rx_working_point.inc
.include rx_dut.inc

.save v(emf) v(emfr) v(ioutp) v(ioutn)
.tran 20p 0.7u 0 20p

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
