tones: whole receiver, LO running, one tone at LO + 4 MHz
* ------------------------------------------------------------------------------
* tones.sp  conversion gain, S11, I/Q balance and active power
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8
.param tclk={1/1.26e9}
.param frf={315e6 + 4e6}
.param vemf=0.02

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
* RF source through the 100 pF DC block
* ------------------------------------------------------------------------------
vrf     emf 0 sin(0 {vemf} {frf})
rsrc    emf src 50
cblock  src port 100p
vport   port rfin 0

* ------------------------------------------------------------------------------
* Receiver and output loads
* ------------------------------------------------------------------------------
.include rx_working_point.inc
.include rx_dut.inc

.save v(emf) v(rfin) i(vport) v(ioutp) v(ioutn) v(qoutp) v(qoutn) i(vdd) v(vdd)
.save v(clkp_s) i(vclkp) v(clkn_s) i(vclkn)
.tran 20p 0.3u 0 20p

.control
* Sparse 1.3, not the configuration's KLU: under KLU, S11 moved by 0.12 dB at
* ss_cold and ff_cold, more than the 0.1 dB allowed a run-time lever
option sparse
run
set wr_singlescale
set wr_vecnames
option numdgt=8

* power on the simulator's own time points, clock edges included
wrdata tones_power.dat v(vdd) i(vdd) v(clkp_s) i(vclkp) v(clkn_s) i(vclkn)

linearize
let v_port = v(rfin)
let i_port = i(vport)
let v_i = v(ioutp) - v(ioutn)
let v_q = v(qoutp) - v(qoutn)
wrdata tones.dat emf v_port i_port v_i v_q
.endc
.end
