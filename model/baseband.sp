model: TIAs and summers
* ------------------------------------------------------------------------------
* baseband.sp  third circuit of the model's block runs
* ------------------------------------------------------------------------------
* Loaded by blocks.sp into the same ngspice process, with a seed of its own
* (see switches.sp).

@seed@
.include "@header@"
.include "@netlist@"

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en       0        {vdd}
vref     ref      0        {vdd / 4}
* The reference can rest in its zero-current state, which only its start-up
* circuit leaves in a transient. Under mismatch the operating point failed
* to converge directly and went through gmin and source stepping at every
* AC run (up to 3400 iterations), unless the first-stage outputs x1 start
* near their 0.6 V and, at ff_cold, the clamp gates at 0 V.
.nodeset v(xbias.vbn)=0.75 v(xbias.vbp)={vdd - 0.8}
.nodeset v(xtia0.clamp)=0 v(xtia1.clamp)=0 v(xtia2.clamp)=0 v(xtia3.clamp)=0
.nodeset v(xsumi.clamp)=0 v(xsumq.clamp)=0
.nodeset v(xtia0.x1p)=0.6 v(xtia0.x1n)=0.6 v(xtia1.x1p)=0.6 v(xtia1.x1n)=0.6
.nodeset v(xtia2.x1p)=0.6 v(xtia2.x1n)=0.6 v(xtia3.x1p)=0.6 v(xtia3.x1n)=0.6
.nodeset v(xsumi.x1p)=0.6 v(xsumi.x1n)=0.6 v(xsumq.x1p)=0.6 v(xsumq.x1n)=0.6
.nodeset v(t0p)={vdd / 4} v(t0n)={vdd / 4} v(t1p)={vdd / 4} v(t1n)={vdd / 4}
.nodeset v(t2p)={vdd / 4} v(t2n)={vdd / 4} v(t3p)={vdd / 4} v(t3n)={vdd / 4}
.nodeset v(ioutp)={vdd / 4} v(ioutn)={vdd / 4} v(qoutp)={vdd / 4} v(qoutn)={vdd / 4}
xbias    en en ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd 0 rx_bias

* ------------------------------------------------------------------------------
* Baseband capacitors
* ------------------------------------------------------------------------------
* A switch bank held off loads each TIA input with its own C0
rrf      rfl      ref      50
xload    rfl 0 0 0 0 0 0 0 0
+        bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0                rx_switches

* Common-mode anchors hold each pair's input common mode at vcm (10 ohm for
* the common mode) and leave its difference free. A DC short across the
* inputs (an inductor to VCM) opens the TIA loop, so under mismatch the offset
* drove the outputs 0.2 V apart. A weak anchor (100 kohm to VCM) let the
* operating point at ss_cold fall into the latched state near VDD.
bcm0     0        bb0      i = 0.05 * (2 * v(vcm) - v(bb0) - v(bb4))
bcm4     0        bb4      i = 0.05 * (2 * v(vcm) - v(bb0) - v(bb4))
bcm1     0        bb1      i = 0.05 * (2 * v(vcm) - v(bb1) - v(bb5))
bcm5     0        bb5      i = 0.05 * (2 * v(vcm) - v(bb1) - v(bb5))
bcm2     0        bb2      i = 0.05 * (2 * v(vcm) - v(bb2) - v(bb6))
bcm6     0        bb6      i = 0.05 * (2 * v(vcm) - v(bb2) - v(bb6))
bcm3     0        bb3      i = 0.05 * (2 * v(vcm) - v(bb3) - v(bb7))
bcm7     0        bb7      i = 0.05 * (2 * v(vcm) - v(bb3) - v(bb7))

* Branch currents: acmag 0.5 puts +0.5 into bbk and -0.5 into bb(k+4)
ipair0   bb4      bb0      dc 0 ac 0
ipair1   bb5      bb1      dc 0 ac 0
ipair2   bb6      bb2      dc 0 ac 0
ipair3   bb7      bb3      dc 0 ac 0

* ------------------------------------------------------------------------------
* TIAs and summers, wired as in rx_top
* ------------------------------------------------------------------------------
xtia0    bb0 bb4 t0p t0n ib0 vcm en en vdd 0              rx_tia
xtia1    bb1 bb5 t1p t1n ib1 vcm en en vdd 0              rx_tia
xtia2    bb2 bb6 t2p t2n ib2 vcm en en vdd 0              rx_tia
xtia3    bb3 bb7 t3p t3n ib3 vcm en en vdd 0              rx_tia
xsumi    t0p t0n t1p t1n t3n t3p ioutp ioutn ib4 vcm en en vdd 0 rx_summer
xsumq    t2p t2n t1p t1n t3p t3n qoutp qoutn ib5 vcm en en vdd 0 rx_summer

* Macro output loads
cloadip  ioutp    0        1p
cloadin  ioutn    0        1p
cloadqp  qoutp    0        1p
cloadqn  qoutn    0        1p
rloadip  ioutp    0        10k
rloadin  ioutn    0        10k
rloadqp  qoutp    0        10k
rloadqn  qoutn    0        10k

.end
