idle: bias and baseband common mode settling with the LO stopped
* ------------------------------------------------------------------------------
* idle.sp  settling from enable, and recovery from a latched start
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8
.param force=0

* ------------------------------------------------------------------------------
* Supply, held clock and the sequencer's steps
* ------------------------------------------------------------------------------
vdd     vdd 0 {vdd}
vclkp   clkp_s 0 0
vclkn   clkn_s 0 {vdd}
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50
* enable at 10 ns, CMFB and precharge 400 ns later, precharge ends at 710 ns
vbias   bias_s 0 pwl(0 0 10n 0 10.1n {vdd})
vcmfb   cmfb_s 0 pwl(0 0 410n 0 410.1n {vdd})
vpre    pre_s 0 pwl(0 0 410n 0 410.1n {vdd} 710n {vdd} 710.1n 0)
vrun    run_s 0 0
rbias   bias_s bias_en 50
rcmfb   cmfb_s cmfb_en 50
rpre    pre_s precharge 50
rrun    run_s lo_run 50

* ------------------------------------------------------------------------------
* RF port idle through the DC block
* ------------------------------------------------------------------------------
rsrc    0 src 50
cblock  src rfin 100p

* ------------------------------------------------------------------------------
* Receiver and output loads
* ------------------------------------------------------------------------------
.include rx_dut.inc

* ------------------------------------------------------------------------------
* Latched start (second case)
* ------------------------------------------------------------------------------
* With force=1 these bench switches hold every baseband node and the RF node
* at VDD until 300 ns. The bias is then running and the amplifiers hold the
* latched state on their own, so only the output clamp can bring them back.
vforce  force_ctl 0 pwl(0 {force} 300n {force} 300.1n 0)
.model  hold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
sf0  vdd xdut.bb0 force_ctl 0 hold
sf1  vdd xdut.bb1 force_ctl 0 hold
sf2  vdd xdut.bb2 force_ctl 0 hold
sf3  vdd xdut.bb3 force_ctl 0 hold
sf4  vdd xdut.bb4 force_ctl 0 hold
sf5  vdd xdut.bb5 force_ctl 0 hold
sf6  vdd xdut.bb6 force_ctl 0 hold
sf7  vdd xdut.bb7 force_ctl 0 hold
sf8  vdd xdut.t0p force_ctl 0 hold
sf9  vdd xdut.t0n force_ctl 0 hold
sf10 vdd xdut.t1p force_ctl 0 hold
sf11 vdd xdut.t1n force_ctl 0 hold
sf12 vdd xdut.t2p force_ctl 0 hold
sf13 vdd xdut.t2n force_ctl 0 hold
sf14 vdd xdut.t3p force_ctl 0 hold
sf15 vdd xdut.t3n force_ctl 0 hold
sf16 vdd ioutp force_ctl 0 hold
sf17 vdd ioutn force_ctl 0 hold
sf18 vdd qoutp force_ctl 0 hold
sf19 vdd qoutn force_ctl 0 hold
sf20 vdd xdut.rf force_ctl 0 hold

* ------------------------------------------------------------------------------
* Run both cases
* ------------------------------------------------------------------------------
.save v(vdd) v(xdut.vcm) v(xdut.xbias.vbf)
.save v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n)
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.tran 1n 3u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata idle_normal.dat v(vdd) v(xdut.vcm) v(xdut.xbias.vbf) v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
alterparam force=1
reset
run
linearize
wrdata idle_latched.dat v(vdd) v(xdut.vcm) v(xdut.xbias.vbf) v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
