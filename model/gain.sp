model: RF port two-port, then the baseband impedance of each branch pair
* ------------------------------------------------------------------------------
* gain.sp  block runs of the model's conversion gain
* ------------------------------------------------------------------------------
* Template: model/gain.py fills in the marked fields and writes the deck into
* the run folder. The second circuit is the harmonic-rejection part's TIA and
* summer circuit, filled from baseband.sp with no seed.

.include "@header@"
.include "@netlist@"

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vref     ref      0        {vdd / 4}

* ------------------------------------------------------------------------------
* Port, once driven at the pad and once at the switch side
* ------------------------------------------------------------------------------
* 1 Gohm holds each end at VCM, as the precharged receiver does, so the ESD
* diodes sit at their working bias.
xpad     pada     rfa      vdd 0                          rx_rfport
ipad     0        pada     dc 0 ac 1
rpada    pada     ref      1g
rrfa     rfa      ref      1g

xrf      padb     rfb      vdd 0                          rx_rfport
irf      0        rfb      dc 0 ac 1
rpadb    padb     ref      1g
rrfb     rfb      ref      1g

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* open-circuit impedances at the tone
save v(pada) v(rfa) v(padb) v(rfb)
ac lin 1 @rf_hz@ @rf_hz@
wrdata model_gain_port.txt v(pada) v(rfa) v(padb) v(rfb)
destroy all

* operating point of the TIAs and summers
source @baseband@
op
print v(vcm) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(ioutp) v(ioutn) v(qoutp) v(qoutn) > model_gain_op.txt

* Branch impedance at the IF and at 2 LO + IF (the tone's upper mixing
* product), one pair driven at a time; three points a LO apart
save v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7) v(ioutp) v(ioutn)
foreach pair 0 1 2 3
  alter ipair$pair acmag=0.5
  ac lin 3 @if_hz@ @upper_hz@
  let z0 = v(bb0) - v(bb4)
  let z1 = v(bb1) - v(bb5)
  let z2 = v(bb2) - v(bb6)
  let z3 = v(bb3) - v(bb7)
  wrdata model_gain_baseband{$pair}.txt z0 z1 z2 z3
  alter ipair$pair acmag=0
end

* Weight-1 pair of I across the baseband, for the curves of the datasheet
alter ipair0 acmag=0.5
ac dec 10 @sweep_low_hz@ @sweep_high_hz@
let z0 = v(bb0) - v(bb4)
let vi = v(ioutp) - v(ioutn)
wrdata model_gain_sweep.txt z0 vi
alter ipair0 acmag=0
.endc

.end
