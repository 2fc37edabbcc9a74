model: switch on-conductance
* ------------------------------------------------------------------------------
* switches.sp  second circuit of the model's block runs
* ------------------------------------------------------------------------------
* Loaded by blocks.sp into the same ngspice process. Every circuit load
* reseeds the random generator from the header's seed option, so each circuit
* gets a seed of its own ahead of the header (the first seed option wins).
* With the sample's seed its devices would draw the same numbers, in order,
* as the phase generator's.
*
* This bank is swept alone: ngspice in HSPICE compatibility restarts every DC
* point from the node guesses, which took 25 s with the TIAs and summers in
* the same circuit.

@seed@
.include "@header@"
.include "@netlist@"

vref     ref      0        {vdd / 4}

* 1 mV across every switch, both ends near VCM; the current in each vs source
* is the switch's conductance times 1 mV
vgate    gate     0        0
vrf      rfs      ref      1m
xsweep   rfs gate gate gate gate gate gate gate gate
+        s0 s1 s2 s3 s4 s5 s6 s7 0                        rx_switches
vs0      s0       ref      0
vs1      s1       ref      0
vs2      s2       ref      0
vs3      s3       ref      0
vs4      s4       ref      0
vs5      s5       ref      0
vs6      s6       ref      0
vs7      s7       ref      0

* ------------------------------------------------------------------------------
* RF node's view
* ------------------------------------------------------------------------------
* The tones bench's source (50 ohm, 100 pF DC block), the port and an idle
* bank, twice: copy a is driven by the EMF with its RF node open, so v(rfa)
* is T; copy b has its EMF shorted and takes 1 A at the RF node, so v(rfb)
* is Z. The copies sit after the swept bank, so its mismatch draws stay.
* 1 H holds the DC-blocked nodes at VCM: a short for the DC sweep, and
* 25 Mohm or more at the AC runs' 4 MHz and up. With 1 Gohm there the DC
* sweep had to find these nodes through the ESD diodes' leakage, and it
* failed at ff_hot in six of 30 samples.
vdd      vdd      0        {vdd}

vemfa    emfa     ref      dc 0 ac 1
rsrca    emfa     srca     50
cblocka  srca     pada     100p
xporta   pada     rfa      vdd 0                          rx_rfport
xidlea   rfa 0 0 0 0 0 0 0 0
+        ref ref ref ref ref ref ref ref 0                rx_switches
lpada    pada     ref      1
lrfa     rfa      ref      1

rsrcb    ref      srcb     50
cblockb  srcb     padb     100p
xportb   padb     rfb      vdd 0                          rx_rfport
xidleb   rfb 0 0 0 0 0 0 0 0
+        ref ref ref ref ref ref ref ref 0                rx_switches
irf      0        rfb      dc 0 ac 1
lpadb    padb     ref      1
lrfb     rfb      ref      1

.end
