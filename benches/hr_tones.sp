hr_tones: whole receiver, LO running, one tone at a harmonic of the LO + 4 MHz
* ------------------------------------------------------------------------------
* hr_tones.sp  conversion gain of a tone at 3 LO or 5 LO + 4 MHz
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8
.param tclk={1/1.26e9}
.param harmonic=3
.param frf={harmonic * 315e6 + 4e6}
* Five times tones' EMF: the harmonic reaches the outputs 45 to 55 dB down,
* and at 20 mV the run-to-run residue of the simulator at 4 MHz (up to
* 0.06 mV) was up to a sixth of it
.param vemf=0.1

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
cblock  src rfin 100p

* ------------------------------------------------------------------------------
* Receiver and output loads
* ------------------------------------------------------------------------------
.include rx_working_point.inc
.include rx_dut.inc

.save v(emf) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
* 5 ps steps, not tones' 20 ps: at 20 ps the harmonics' gains came out up
* to 1.9 dB off those at 5 ps, where the switching alone agrees with the
* model's quasi-static switch within 0.3 dB
.tran 20p 0.3u 0 5p

.control
run
linearize
let v_i = v(ioutp) - v(ioutn)
let v_q = v(qoutp) - v(qoutn)
set wr_singlescale
set wr_vecnames
wrdata hr_tones.dat emf v_i v_q
.endc
.end
