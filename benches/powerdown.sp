powerdown: whole receiver in power-down with the clock held
* ------------------------------------------------------------------------------
* powerdown.sp  supply current after 20 us of held clock
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8

vdd     vdd 0 {vdd}
vclkp   clkp_s 0 0
vclkn   clkn_s 0 {vdd}
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50
vbias   bias_s 0 0
vcmfb   cmfb_s 0 0
vpre    pre_s 0 0
vrun    run_s 0 0
rbias   bias_s bias_en 50
rcmfb   cmfb_s cmfb_en 50
rpre    pre_s precharge 50
rrun    run_s lo_run 50

rsrc    0 src 50
cblock  src rfin 100p

.include rx_dut.inc

* the current is read from a transient, because a failed operating point
* would fall back to one silently and could leave a latch undecided
.save i(vdd)
.tran 10n 20u 0 100n
.meas tran idd avg i(vdd) from=19u to=20u
.meas tran idd_ua param='-idd*1e6'
.end
