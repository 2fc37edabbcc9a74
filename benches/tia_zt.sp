tia_zt: TIA transimpedance at 4 MHz in its receiver load
* ------------------------------------------------------------------------------
* tia_zt.sp  TIA transimpedance at 4 MHz in its receiver load
* ------------------------------------------------------------------------------
* Each input carries the switch bank's C0 (14.8 pF) to ground and each output
* a weight-w input of both summers, as TIA 1 sees them in the receiver. The
* transimpedance is V(outp) - V(outn) over a differential current of 1 A.

.include ../circuits/rx_bias.spice
.include ../circuits/rx_summer.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vddut    vddut    0        {vdd}
ven      en       0        {vdd}
* bench reference for the DC anchors and summer terminations; the TIA and the
* summers take vcmb from the bias cell
vcm      vcm      0        {vdd/4}
* the operating point can land on the reference's zero-current state, which
* only its start-up circuit leaves in a transient
.nodeset v(xbias.vbn)=0.75 v(xbias.vbp)={vdd-0.8}
.nodeset v(outp)={vdd/4} v(outn)={vdd/4} v(ioutp)={vdd/4} v(ioutn)={vdd/4} v(qoutp)={vdd/4} v(qoutn)={vdd/4}
xbias    en en tibias sibias_i sibias_q vdd vdd vdd vcmb vdd 0 rx_bias

* ------------------------------------------------------------------------------
* Input load and drive
* ------------------------------------------------------------------------------
c0p      inp      0        14.8p
c0n      inn      0        14.8p
* The inputs have no DC path but Rf, so op can land on the latched state
* that the clamp prevents in the receiver. 1 MH holds them at vcm at DC only.
* Anchored to vcmb instead, they load the bias cell's divider, which fell to
* 0.15 V at ff_hot.
linp     inp      vcm      1meg
linn     inn      vcm      1meg
iinp     0        inp      dc 0 ac 0.5
iinn     0        inn      dc 0 ac -0.5

* ------------------------------------------------------------------------------
* TIA under test
* ------------------------------------------------------------------------------
xdut     inp inn outp outn tibias vcmb en en vddut 0 rx_tia

* ------------------------------------------------------------------------------
* Summers
* ------------------------------------------------------------------------------
xsumi    vcm vcm outp outn vcm vcm ioutp ioutn sibias_i vcmb en en vdd 0 rx_summer
xsumq    vcm vcm outp outn vcm vcm qoutp qoutn sibias_q vcmb en en vdd 0 rx_summer
cli_p    ioutp    0        1p
cli_n    ioutn    0        1p
rli_p    ioutp    0        10k
rli_n    ioutn    0        10k
clq_p    qoutp    0        1p
clq_n    qoutn    0        1p
rlq_p    qoutp    0        10k
rlq_n    qoutn    0        10k

.control
set num_threads=1

* operating point; no figure unless the outputs sit near vcm
op
let cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let idd = -1000*i(vddut)
set idd_ma = $&idd
if cm_error > 0.1
  echo output common mode is $&cm_error V from vcm
else
  * the differential input current is 1 A
  ac lin 1 4meg 4meg
  let zt = v(outp) - v(outn)
  let zt_kohm = mag(zt)/1000
  let zt_deg = 180/pi*cph(zt)
  echo zt_kohm = $&zt_kohm
  echo zt_deg = $&zt_deg
  echo idd_ma = $idd_ma
end
.endc
.end
