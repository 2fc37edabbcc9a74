tia_loop: TIA differential and common-mode loop gain
* ------------------------------------------------------------------------------
* tia_loop.sp  TIA differential and common-mode loop gain
* ------------------------------------------------------------------------------
* The feedback network is inside rx_tia, so no series break can be made here.
* Each loop gain is the return ratio of the amplifier's forward path, from the
* closed-loop admittance matrix between its controlling nodes and its outputs,
*   T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2)
* with Y from two AC runs that inject unit currents at each port. The
* differential ports (inputs, outputs) are driven antisymmetrically, the
* common-mode ports (CMFB sense node, outputs) symmetrically.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vddut    vddut    0        {vdd}
ven      en       0        {vdd}
* bench reference for the terminations; the amplifiers take vcmb from the bias cell
vcm      vcm      0        {vdd/4}
* the receiver's own bias cell; its spare outputs sink from VDD
* the operating point can land on the reference's zero-current state, which
* only its start-up circuit leaves in a transient
.nodeset v(xbias.vbn)=0.75 v(xbias.vbp)={vdd-0.8}
.nodeset v(outp)={vdd/4} v(outn)={vdd/4} v(ioutp)={vdd/4} v(ioutn)={vdd/4} v(qoutp)={vdd/4} v(qoutn)={vdd/4}
xbias    en en tibias sibias_i sibias_q vdd vdd vdd vcmb vdd 0 rx_bias

* ------------------------------------------------------------------------------
* RF source and port
* ------------------------------------------------------------------------------
vrf      src      0        {vdd/4}
rsrc     src      srcr     50
cblock   srcr     pad      100p
xport    pad      rf       vdd      0        rx_rfport

* ------------------------------------------------------------------------------
* Switch bank
* ------------------------------------------------------------------------------
* The TIA sits on branches 1 and 5. Both switches are held on in the first
* case and off in the second, and the worse case is printed.
vlo      lo       0        {vdd}
* the other branches rest on the other TIAs, held at vcm
xsw      rf 0 lo 0 0 0 lo 0 0 vcm inp vcm vcm vcm inn vcm vcm 0 rx_switches

* DC anchors: with the switches off the TIA inputs have no DC path but Rf,
* and op can land on the latched state (outputs and inputs near VDD) that
* the clamp prevents in the receiver. 1 MH holds them at vcm at DC only.
linp     inp      vcm      1meg
linn     inn      vcm      1meg

* ------------------------------------------------------------------------------
* TIA under test
* ------------------------------------------------------------------------------
xdut     inp inn outp outn tibias vcmb en en vddut 0 rx_tia

* Tail replica for the saturation margin: the size of xmtail, its gate on the
* TIA's bias node and its drain held at the TIA's tail node. An extracted TIA
* keeps its net names but not its device names, so the tail itself can't be
* probed. Keep it equal to xmtail in rx_tia.
xtailrep reptail  tibias   vdd      vdd      sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=16 ad=21.5 as=24.1 pd=4.64 ps=23.7
etailrep reptail  0        xdut.tail 0       1

* ------------------------------------------------------------------------------
* Summers
* ------------------------------------------------------------------------------
* TIA1 load, the heavier one: a weight-w input of each summer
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

* ------------------------------------------------------------------------------
* Injection sources
* ------------------------------------------------------------------------------
iinp     0        inp      dc 0 ac 0
iinn     0        inn      dc 0 ac 0
ioutp    0        outp     dc 0 ac 0
ioutn    0        outn     dc 0 ac 0
isense   0        xdut.cm  dc 0 ac 0

.control
set pm_worst = 1000
set cm_worst = 1000
set tail_worst = 1000
set ugf_worst = 0
set op_ok = 1
set case = 0

while $case < 2
  if $case = 1
    alter vlo dc = 0
  end

  * operating point, rejected if the outputs are not near vcm
  op
  let cm_offset = 1000*((v(outp) + v(outn))/2 - v(vcm))
  set offset_case = $&cm_offset
  let cm_error = abs(cm_offset)/1000
  if cm_error > 0.1
    set op_ok = 0
    echo case $case: output common mode is $&cm_error V from vcm
  end
  let tail_margin = 1000*(abs(@m.xtailrep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtailrep.msky130_fd_pr__pfet_01v8[vdsat]))
  let idd = -1000*i(vddut)
  set idd_ma = $&idd
  set tail_case = $&tail_margin
  if tail_margin < $tail_worst
    set tail_worst = $&tail_margin
  end

  * differential: inputs, then outputs
  alter iinp acmag = 0.5
  alter iinn acmag = -0.5
  ac dec 40 10k 5G
  set dm_in = $curplot
  let v1 = v(inp) - v(inn)
  let v2 = v(outp) - v(outn)
  alter iinp acmag = 0
  alter iinn acmag = 0
  alter ioutp acmag = 0.5
  alter ioutn acmag = -0.5
  ac dec 40 10k 5G
  set dm_out = $curplot
  let v1 = v(inp) - v(inn)
  let v2 = v(outp) - v(outn)
  alter ioutp acmag = 0
  alter ioutn acmag = 0

  * common mode: sense node, then both outputs
  alter isense acmag = 1
  ac dec 40 10k 5G
  set cm_in = $curplot
  let v1 = v(xdut.cm)
  let v2 = (v(outp) + v(outn))/2
  alter isense acmag = 0
  alter ioutp acmag = 0.5
  alter ioutn acmag = 0.5
  ac dec 40 10k 5G
  let v1 = v(xdut.cm)
  let v2 = (v(outp) + v(outn))/2
  alter ioutp acmag = 0
  alter ioutn acmag = 0

  * return ratios
  let z11 = {$dm_in}.v1
  let z21 = {$dm_in}.v2
  let z12 = {$dm_out}.v1
  let z22 = {$dm_out}.v2
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let tdm = -y12*(y21 - y12)/(y11*y22 - y12*y12)
  let z11 = {$cm_in}.v1
  let z21 = {$cm_in}.v2
  let z12 = v1
  let z22 = v2
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let tcm = -y12*(y21 - y12)/(y11*y22 - y12*y12)

  * margins
  * With the sense node held, the inputs follow the output common mode through
  * Rf and the tail's output conductance closes a weak positive loop, so Tcm
  * can start near -180 degrees and rise to -90 degrees by a few MHz. The phase
  * is unwrapped from -180 degrees then, so 180 + phase stays the margin.
  let dm_db = db(tdm)
  let dm_ph = 180/pi*cph(tdm)
  if dm_ph[0] > 90
    let dm_ph = dm_ph - 360
  end
  let cm_db = db(tcm)
  let cm_ph = 180/pi*cph(tcm)
  if cm_ph[0] > 90
    let cm_ph = cm_ph - 360
  end
  * a loop gain that never reaches 0 dB has no crossing and cannot set the worst case
  let pm = 180
  let dm_ugf = 0
  if vecmax(dm_db) > 0
    meas ac dm_ugf when dm_db = 0 cross = last
    meas ac dm_phase find dm_ph at = dm_ugf
    let pm = 180 + dm_phase
  end
  let cm_pm = 180
  let cm_ugf = 0
  if vecmax(cm_db) > 0
    meas ac cm_ugf when cm_db = 0 cross = last
    meas ac cm_phase find cm_ph at = cm_ugf
    let cm_pm = 180 + cm_phase
  end
  let dm_peak = vecmax(dm_db)
  echo case $case: peak $&dm_peak dB, pm $&pm deg at $&dm_ugf Hz, cm_pm $&cm_pm deg at $&cm_ugf Hz, tail margin $tail_case mV, output common mode $offset_case mV from vcm
  if dm_ugf > 0
    if pm < $pm_worst
      set pm_worst = $&pm
      let ugf = dm_ugf/1e6
      set ugf_worst = $&ugf
    end
  end
  if cm_ugf > 0
    if cm_pm < $cm_worst
      set cm_worst = $&cm_pm
    end
  end

  let next = $case + 1
  set case = $&next
end

* no figure at all from a wrong operating point or a loop without a crossing
if $op_ok = 1
  if $pm_worst < 1000
    echo pm_deg = $pm_worst
    echo ugf_mhz = $ugf_worst
  else
    echo the differential loop gain never crosses 0 dB
  end
  if $cm_worst < 1000
    echo cm_pm_deg = $cm_worst
  else
    echo the common-mode loop gain never crosses 0 dB
  end
  echo tail_margin_mv = $tail_worst
  echo idd_ma = $idd_ma
end
.endc
.end
