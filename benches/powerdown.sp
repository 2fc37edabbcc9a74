powerdown: whole receiver in power-down with the clock held either way
* ------------------------------------------------------------------------------
* powerdown.sp  supply current after 20 us of held clock
* ------------------------------------------------------------------------------

.include ../circuits/rx_top.spice

.param vdd=1.8
.param clkhigh=0

vdd     vdd 0 {vdd}
vclkp   clkp_s 0 {clkhigh * vdd}
vclkn   clkn_s 0 {(1 - clkhigh) * vdd}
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

* Synthesised sequencer's leakage, written by make flow from the kit's ff
* Liberty at 100 C and 1.95 V and drawn at every corner as a bound
.include ../build/flow/seq_leakage.inc

* The current is read from a transient, because a failed operating point
* would fall back to one silently and could leave a latch undecided.
.save i(vdd)
.tran 10n 20u 0 100n

.control
run
meas tran idd_low avg i(vdd) from=19u to=20u
let clkp_low_ua = -idd_low * 1e6
alterparam clkhigh=1
reset
run
meas tran idd_high avg i(vdd) from=19u to=20u
let clkp_high_ua = -idd_high * 1e6
let clkp_low_ua = tran1.clkp_low_ua
let idd_ua = clkp_low_ua
if clkp_high_ua > clkp_low_ua
  let idd_ua = clkp_high_ua
end
print clkp_low_ua clkp_high_ua idd_ua
.endc
.end
