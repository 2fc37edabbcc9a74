model: phase generator into the switch bank, then the baseband blocks
* ------------------------------------------------------------------------------
* blocks.sp  block runs of the harmonic-rejection model
* ------------------------------------------------------------------------------
* Template: model/blocks.py fills in the marked fields and writes the deck
* into the run folder. The gate waveforms come from this circuit, the
* switch conductance from switches.sp and the TIA and summer figures from
* baseband.sp, both loaded by the control section into the same process.

.include "@header@"
.include "@netlist@"

.param tclk = {1 / @clock_hz@}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd       0   {vdd}
vcm     vcm       0   {vdd / 4}

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
* The operating point is taken with precharge high, so every switch is on and
* the counters are cleared; the counters start at @run_s@ s.
vclkp   clkp_src  0   pulse(0 {vdd} 0.2n 50p 50p {tclk / 2 - 50p} {tclk})
vclkn   clkn_src  0   pulse({vdd} 0 0.2n 50p 50p {tclk / 2 - 50p} {tclk})
vpre    pre_src   0   pwl(0 {vdd} {@run_s@ - 100p} {vdd} @run_s@ 0)
vrun    run_src   0   pwl(0 0 @run_s@ 0 {@run_s@ + 100p} {vdd})
rclkp   clkp_src  clkp      50
rclkn   clkn_src  clkn      50
rpre    pre_src   precharge 1k
rrun    run_src   lo_run    1k

* ------------------------------------------------------------------------------
* Phase generator and its load
* ------------------------------------------------------------------------------
* Both ends of every switch sit at VCM, as in the receiver, so the gates see
* their working capacitance.
xphase  clkp clkn lo_run precharge lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 rx_phasegen
xswitch vcm lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+       vcm vcm vcm vcm vcm vcm vcm vcm 0                                rx_switches

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* gate waveforms
* An 8 ps step limit read HR3 and HR5 within 0.1 dB of a 2 ps one at ss_cold,
* in 40 % of its time; 12 ps read 0.3 dB high.
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
tran 1p @stop_s@ @save_s@ 8p
wrdata model_gates.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
destroy all

* switch on-conductance against gate voltage
source @switches@
save i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
dc vgate @gate_min@ @gate_max@ 5m
wrdata model_switches.txt i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)

* RF node's view at m f_LO + f_IF and m f_LO - f_IF, every switch off
save v(rfa) v(rfb)
ac lin @upper_points@ @if_hz@ @upper_stop@
wrdata model_port_upper.txt v(rfa) v(rfb)
ac lin @lower_points@ @lower_start@ @lower_stop@
wrdata model_port_lower.txt v(rfa) v(rfb)
destroy all

* operating point of the TIAs and summers
source @baseband@
op
print v(vcm) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(ioutp) v(ioutn) v(qoutp) v(qoutn) > model_op.txt

* TIA and summer responses, one branch pair driven at a time, and the pair's
* own input impedance
save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
save v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
foreach pair 0 1 2 3
  alter ipair$pair acmag=0.5
  ac lin 1 @if_hz@ @if_hz@
  let t0 = v(t0p) - v(t0n)
  let t1 = v(t1p) - v(t1n)
  let t2 = v(t2p) - v(t2n)
  let t3 = v(t3p) - v(t3n)
  let vi = v(ioutp) - v(ioutn)
  let vq = v(qoutp) - v(qoutn)
  let z0 = v(bb0) - v(bb4)
  let z1 = v(bb1) - v(bb5)
  let z2 = v(bb2) - v(bb6)
  let z3 = v(bb3) - v(bb7)
  wrdata model_baseband{$pair}.txt t0 t1 t2 t3 vi vq z0 z1 z2 z3
  alter ipair$pair acmag=0
end
.endc

.end
