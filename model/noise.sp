model: port and switch noise, then the TIAs and summers loaded as in the receiver
* ------------------------------------------------------------------------------
* noise.sp  noise runs of the model's noise figure
* ------------------------------------------------------------------------------
* Template: model/noise.py fills in the marked fields and writes the deck into
* the run folder. The second circuit is the harmonic-rejection part's TIA and
* summer circuit with the mixer's resistance on every branch.

.include "@header@"
.include "@netlist@"

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vref     ref      0        {vdd / 4}

* ------------------------------------------------------------------------------
* Port, fed by the source and its DC block, switch side open
* ------------------------------------------------------------------------------
* The source resistor is noiseless, so the noise at rf is the port's own.
rsource  ref      src      50 noisy=0
cblock   src      pad      100p
rpad     pad      ref      1g noisy=0
xport    pad      rf       vdd 0                          rx_rfport
iport    0        rf       dc 0 ac 1
rrf      rf       ref      1g noisy=0

* ------------------------------------------------------------------------------
* Switch 0 on, both ends at VCM, RF side open
* ------------------------------------------------------------------------------
xswitch  rfs vdd 0 0 0 0 0 0 0
+        ref ref ref ref ref ref ref ref 0                rx_switches
iswitch  0        rfs      dc 0 ac 1
rrfs     rfs      ref      1g noisy=0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
* ngspice's noise analysis fails under KLU, which the header may select, and
* every circuit sourced below brings the header again
option sparse
option numdgt=8

* open-circuit noise at the switch side, V/sqrt(Hz)
noise v(rf) iport lin 1 @rf_hz@ @rf_hz@
print onoise_spectrum > model_noise_port.txt
noise v(rfs) iswitch lin 1 @rf_hz@ @rf_hz@
print onoise_spectrum > model_noise_switch.txt
destroy all

* operating point of the loaded TIAs and summers
source @baseband@
option sparse
op
print v(vcm) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(ioutp) v(ioutn) v(qoutp) v(qoutn) > model_noise_op.txt

* output noise at the IF and each device's part of it, V/sqrt(Hz)
alter ipair0 acmag=0.5
noise v(ioutp, ioutn) ipair0 lin 1 @if_hz@ @if_hz@ 1
print all > model_noise_i.txt
alter ipair0 acmag=0
alter ipair2 acmag=0.5
noise v(qoutp, qoutn) ipair2 lin 1 @if_hz@ @if_hz@ 1
print all > model_noise_q.txt
.endc

.end
