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
* Sequencer in Icarus, 20 MHz clock, WAKE at 60 ns
* ------------------------------------------------------------------------------
vclk20  clk20_s 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrstn   rstn_s 0 pwl(0 0 20n 0 21n {vdd})
vwake   wake_s 0 pwl(0 0 60n 0 61n {vdd})
rclk20  clk20_s clk20 50
rrstn   rstn_s rst_n 50
rwake   wake_s wake 50
cclk20  clk20 0 5f
crstn   rst_n 0 5f
cwake   wake 0 5f
asample [clk20 rst_n wake] [dclk20 drst_n dwake] sample
* one threshold: a bridge input between two thresholds is X to Icarus, and
* 0 to X and X to 1 are two rising edges, which double-clocked the sequencer
.model sample adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
asequencer [dclk20 drst_n dwake] [dbias dcmfb dpre drun dready] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_sequencer.vvp"]
adrive  [dbias dcmfb dpre drun dready] [bias_d cmfb_d pre_d run_d ready] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
* output resistance of a small standard-cell driver
rbias   bias_d bias_en 1k
rcmfb   cmfb_d cmfb_en 1k
rpre    pre_d precharge 1k
rrun    run_d lo_run 1k
rready  ready 0 100k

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
run
linearize
let v_i = v(ioutp) - v(ioutn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat emf ready v_i
.endc
.end
