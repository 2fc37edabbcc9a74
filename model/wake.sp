model: wake-up steps of the bias cell and amplifiers, then the precharge network
* ------------------------------------------------------------------------------
* wake.sp  block runs of the model's wake-up time
* ------------------------------------------------------------------------------
* Template: model/wake.py fills in the marked fields and writes the deck into
* the run folder. The transient takes the bias cell and the six amplifiers
* from power-down through bias_en and then cmfb_en, each step given longer
* than its count so that a late step can still be timed. The port and switch
* bank of wake_network.sp are loaded into the same process afterwards.

.include "@header@"
.include "@netlist@"

* ------------------------------------------------------------------------------
* Supply and steps
* ------------------------------------------------------------------------------
* 1 kohm and 150 ps edges, the sequencer's drivers in the wake bench
vdd      vdd       0         {vdd}
vbias    bias_src  0         pwl(0 0 @bias_at@ 0 {@bias_at@ + 150p} {vdd})
vcmfb    cmfb_src  0         pwl(0 0 @cmfb_at@ 0 {@cmfb_at@ + 150p} {vdd})
rbias    bias_src  bias_en   1k
rcmfb    cmfb_src  cmfb_en   1k

* ------------------------------------------------------------------------------
* Bias, amplifiers and loads, wired as in rx_top
* ------------------------------------------------------------------------------
xbias    bias_en cmfb_en ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd 0 rx_bias

* The switch bank is held off, so each TIA input carries its own C0 as it
* does before precharge.
rrf      rfl       0         50
xload    rfl 0 0 0 0 0 0 0 0
+        bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0                rx_switches

xtia0    bb0 bb4 t0p t0n ib0 vcm bias_en cmfb_en vdd 0    rx_tia
xtia1    bb1 bb5 t1p t1n ib1 vcm bias_en cmfb_en vdd 0    rx_tia
xtia2    bb2 bb6 t2p t2n ib2 vcm bias_en cmfb_en vdd 0    rx_tia
xtia3    bb3 bb7 t3p t3n ib3 vcm bias_en cmfb_en vdd 0    rx_tia
xsumi    t0p t0n t1p t1n t3n t3p ioutp ioutn ib4 vcm bias_en cmfb_en vdd 0 rx_summer
xsumq    t2p t2n t1p t1n t3p t3n qoutp qoutn ib5 vcm bias_en cmfb_en vdd 0 rx_summer

cloadip  ioutp     0         1p
cloadin  ioutn     0         1p
cloadqp  qoutp     0         1p
cloadqn  qoutn     0         1p
rloadip  ioutp     0         10k
rloadin  ioutn     0         10k
rloadqp  qoutp     0         10k
rloadqn  qoutn     0         10k

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* bias start-up, then common-mode feedback
save @step_nodes@
tran 1n @stop_s@ 0 2n
wrdata model_wake_steps.txt @step_nodes@
destroy all

* precharge network: resistance with every switch on, then capacitances
source @network@
ac lin 1 @probe_hz@ @probe_hz@
wrdata model_wake_on.txt i(vpad)
alter vgate dc=0
ac lin 1 @probe_hz@ @probe_hz@
wrdata model_wake_pad.txt i(vpad)
alter vpad acmag=0
alter vbb acmag=1
ac lin 1 @probe_hz@ @probe_hz@
wrdata model_wake_c0.txt i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
.endc

.end
