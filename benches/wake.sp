wake: whole receiver with its sequencer, from power-down through READY
* ------------------------------------------------------------------------------
* wake.sp  wake-up sequence and conversion gain after READY
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8
.param tclk={1/1.26e9}
.param frf={315e6 + 4e6}
.param vemf=0.02

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdd     vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------
* The sequencer runs first, alone in d_cosim (control section), and its edges
* are replayed here as 150 ps ramps through the same 1 kohm. It takes no input
* from the receiver, so the receiver sees the same waveforms. Any event-driven
* instance in this circuit, even an idle bridge, more than doubles its time
* points once the clock runs (16 200 against 6 900 for the phase generator
* alone over 100 ns).
.param bias_at=2u cmfb_at=2u pre_at=2u pre_end=3u run_at=2u ready_at=2u
.param ramp=150p
vbias   bias_d 0 pwl(0 0 {bias_at - ramp/2} 0 {bias_at + ramp/2} {vdd})
vcmfb   cmfb_d 0 pwl(0 0 {cmfb_at - ramp/2} 0 {cmfb_at + ramp/2} {vdd})
vpre    pre_d  0 pwl(0 0 {pre_at - ramp/2} 0 {pre_at + ramp/2} {vdd} {pre_end - ramp/2} {vdd} {pre_end + ramp/2} 0)
vrun    run_d  0 pwl(0 0 {run_at - ramp/2} 0 {run_at + ramp/2} {vdd})
vready  ready  0 pwl(0 0 {ready_at - ramp/2} 0 {ready_at + ramp/2} {vdd})
rbias   bias_d bias_en 1k
rcmfb   cmfb_d cmfb_en 1k
rpre    pre_d precharge 1k
rrun    run_d lo_run 1k

* ------------------------------------------------------------------------------
* Clock, 1.26 GHz differential, 50 ps edges
* ------------------------------------------------------------------------------
* Held in its power-down state until 10 ns before lo_run (900 ns), because
* every clock edge costs time steps and only the synchroniser needs it running.
vclkp   clkp_s 0 pulse(0 {vdd} 890n 50p 50p {tclk/2-50p} {tclk})
vclkn   clkn_s 0 pulse({vdd} 0 890n 50p 50p {tclk/2-50p} {tclk})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

* ------------------------------------------------------------------------------
* RF source through the 100 pF DC block, discharged at the start
* ------------------------------------------------------------------------------
vrf     emf 0 sin(0 {vemf} {frf})
rsrc    emf src 50
cblock  src port 100p
vport   port rfin 0

* ------------------------------------------------------------------------------
* Receiver and output loads
* ------------------------------------------------------------------------------
.include rx_dut.inc

.save v(emf) v(ready) v(ioutp) v(ioutn)
* The step limit binds only before the clock starts, where 20 ps cost 44 000
* steps for nothing; it moved the gain after READY by 0.02 dB.
.tran 20p 1.46u 0 200p

.control
* ------------------------------------------------------------------------------
* Sequencer alone in d_cosim, 20 MHz clock, WAKE at 60 ns
* ------------------------------------------------------------------------------
* A second circuit, entered line by line so that $ROOT reaches its model line.
* The input bridge has one threshold: a bridge input between two thresholds is
* X to Icarus, and 0 to X and X to 1 are two rising edges, which double-clocked
* the sequencer.
circbyline wake sequencer in d_cosim
circbyline .param vdd=1.8
circbyline vclk20  clk20_s 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
circbyline vrstn   rstn_s 0 pwl(0 0 20n 0 21n {vdd})
circbyline vwake   wake_s 0 pwl(0 0 60n 0 61n {vdd})
circbyline rclk20  clk20_s clk20 50
circbyline rrstn   rstn_s rst_n 50
circbyline rwake   wake_s wake 50
circbyline cclk20  clk20 0 5f
circbyline crstn   rst_n 0 5f
circbyline cwake   wake 0 5f
circbyline asample [clk20 rst_n wake] [dclk20 drst_n dwake] sample
circbyline .model sample adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
circbyline asequencer [dclk20 drst_n dwake] [dbias dcmfb dpre drun dready] sequencer
circbyline .model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_sequencer.vvp"]
circbyline adrive  [dbias dcmfb dpre drun dready] [bias_d cmfb_d pre_d run_d ready_d] drive
circbyline .model drive dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
circbyline rbias   bias_d 0 1meg
circbyline rcmfb   cmfb_d 0 1meg
circbyline rpre    pre_d 0 1meg
circbyline rrun    run_d 0 1meg
circbyline rready  ready_d 0 1meg
circbyline .end
save v(bias_d) v(cmfb_d) v(pre_d) v(run_d) v(ready_d)
tran 100p 1.46u
meas tran bias_at  when v(bias_d)=0.9 rise=1
meas tran cmfb_at  when v(cmfb_d)=0.9 rise=1
meas tran pre_at   when v(pre_d)=0.9 rise=1
meas tran pre_end  when v(pre_d)=0.9 fall=1
meas tran run_at   when v(run_d)=0.9 rise=1
meas tran ready_at when v(ready_d)=0.9 rise=1

* ------------------------------------------------------------------------------
* Receiver with the sequencer's edges
* ------------------------------------------------------------------------------
* The newest circuit is number 1, so the receiver is number 2.
setcirc 2
alterparam bias_at=$&bias_at
alterparam cmfb_at=$&cmfb_at
alterparam pre_at=$&pre_at
alterparam pre_end=$&pre_end
alterparam run_at=$&run_at
alterparam ready_at=$&ready_at
reset
run
linearize
let v_i = v(ioutp) - v(ioutn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat emf ready v_i
.endc
.end
