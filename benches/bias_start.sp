bias_start: rx_bias start-up from a supply ramp and from bias_en
* ------------------------------------------------------------------------------
* bias_start.sp  bias start-up, enable settling and supply current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply ramp with bias_en tied high (ramp)
* ------------------------------------------------------------------------------
vsup_ramp  sup_ramp  0  pwl(0 0 10u {vdd})
rsup_ramp  sup_ramp  vdd_ramp  1
ren_ramp   vdd_ramp  en_ramp   50
rcm_ramp   cm_ramp   0         50

xbias_ramp en_ramp cm_ramp ib0_ramp ib1_ramp ib2_ramp ib3_ramp ib4_ramp ib5_ramp vcm_ramp vdd_ramp 0 rx_bias

* amplifier stand-ins: lvt PMOS diode W 4 um L 1 um and 50 fF on each output
vmeas_ramp  load0_ramp ib0_ramp 0
xload0_ramp load0_ramp load0_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1_ramp ib1_ramp   ib1_ramp   vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2_ramp ib2_ramp   ib2_ramp   vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3_ramp ib3_ramp   ib3_ramp   vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4_ramp ib4_ramp   ib4_ramp   vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5_ramp ib5_ramp   ib5_ramp   vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload0_ramp ib0_ramp 0 50f
cload1_ramp ib1_ramp 0 50f
cload2_ramp ib2_ramp 0 50f
cload3_ramp ib3_ramp 0 50f
cload4_ramp ib4_ramp 0 50f
cload5_ramp ib5_ramp 0 50f
cvcm_ramp   vcm_ramp 0 100f

* ------------------------------------------------------------------------------
* Supply up, bias_en at 10 us, cmfb_en at 10.4 us (step)
* ------------------------------------------------------------------------------
vsup_step  sup_step  0  {vdd}
rsup_step  sup_step  vdd_step  1
ven_step   en_src    0  pwl(0 0 10u 0 10.001u {vdd})
ren_step   en_src    en_step   50
vcm_step   cm_src    0  pwl(0 0 10.4u 0 10.401u {vdd})
rcm_step   cm_src    cm_step   50

xbias_step en_step cm_step ib0_step ib1_step ib2_step ib3_step ib4_step ib5_step vcm_step vdd_step 0 rx_bias

vmeas_step  load0_step ib0_step 0
xload0_step load0_step load0_step vdd_step vdd_step sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1_step ib1_step   ib1_step   vdd_step vdd_step sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2_step ib2_step   ib2_step   vdd_step vdd_step sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3_step ib3_step   ib3_step   vdd_step vdd_step sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4_step ib4_step   ib4_step   vdd_step vdd_step sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5_step ib5_step   ib5_step   vdd_step vdd_step sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload0_step ib0_step 0 50f
cload1_step ib1_step 0 50f
cload2_step ib2_step 0 50f
cload3_step ib3_step 0 50f
cload4_step ib4_step 0 50f
cload5_step ib5_step 0 50f
cvcm_step   vcm_step 0 100f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* gear integration: trapezoidal rings on the ib0 sense current at the 2 ns step
.option method=gear

.control
save i(vmeas_ramp) i(vmeas_step) i(vsup_step) v(vcm_ramp) v(vcm_step)
tran 2n 14u 0 2n

* final values at 14 us
let last           = length(time) - 1
let ib_ramp_final  = i(vmeas_ramp)[last]
let vcm_ramp_final = v(vcm_ramp)[last]
let ib_step_final  = i(vmeas_step)[last]
let vcm_step_final = v(vcm_step)[last]

* supply current, mean over 8 to 10 us (bias_en low) and 13.5 to 14 us (high)
let pd_window     = (time ge 8u) * (time le 10u)
let active_window = time ge 13.5u
let pd_amps       = -mean(pd_window * i(vsup_step)) / mean(pd_window)
let active_amps   = -mean(active_window * i(vsup_step)) / mean(active_window)

* ramp: last sample outside 2 % after the ramp ends
let ramp_out  = abs(i(vmeas_ramp) - ib_ramp_final) gt 0.02 * ib_ramp_final
let ramp_last = vecmax(ramp_out * time)
let start_us  = 1e6 * (ramp_last - 10u)
if start_us lt 0
  let start_us = 0
end

* enable: last sample with ib0 outside 2 % or vcm outside 10 mV
let ib_out    = abs(i(vmeas_step) - ib_step_final) gt 0.02 * ib_step_final
let vcm_out   = abs(v(vcm_step) - vcm_step_final) gt 10m
let step_out  = (ib_out + vcm_out) gt 0
let step_last = vecmax(step_out * time)
let en_settle_ns = 1e9 * (step_last - 10u)

* cmfb_en rising: largest move of ib0 and vcm after 10.4 us
let after   = time ge 10.402u
let ib_dev  = vecmax(after * abs(i(vmeas_step) - ib_step_final)) / ib_step_final
let vcm_dev = vecmax(after * abs(v(vcm_step) - vcm_step_final))
let cmfb_ib_pct = 100 * ib_dev
let cmfb_vcm_mv = 1000 * vcm_dev

let ib_ua     = 1e6 * ib_ramp_final
let vcm_v     = vcm_ramp_final
let pd_ua     = 1e6 * pd_amps
let active_ua = 1e6 * active_amps

* a reference stuck at zero current must give no start-up figure
if ib_ramp_final gt 5u
  echo "start_us = $&start_us"
else
  echo "error: ib0 did not start after the ramp"
end
if ib_step_final gt 5u
  echo "en_settle_ns = $&en_settle_ns"
  echo "cmfb_ib_pct = $&cmfb_ib_pct"
else
  echo "error: ib0 did not start after bias_en"
end
echo "ib_ua = $&ib_ua"
echo "vcm_v = $&vcm_v"
echo "cmfb_vcm_mv = $&cmfb_vcm_mv"
echo "pd_ua = $&pd_ua"
echo "active_ua = $&active_ua"
.endc

.end
