switch_ron: on-resistance of the eight switches, gate at VDD, ends at VCM
* ------------------------------------------------------------------------------
* switch_ron.sp  switch bank on-resistance at the common mode
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and gates
* ------------------------------------------------------------------------------
vlo     lo      0   {vdd}
.param  vcm  = {vdd / 4}
.param  vhalf = 0.5m

* ------------------------------------------------------------------------------
* Switch bank
* ------------------------------------------------------------------------------
* The RF node is held by an ideal source, so every switch carries only the
* current of its own 1 mV drop and the eight readings are independent.
vrf     rf      0   {vcm - vhalf}
vbb0    bb0     0   {vcm + vhalf}
vbb1    bb1     0   {vcm + vhalf}
vbb2    bb2     0   {vcm + vhalf}
vbb3    bb3     0   {vcm + vhalf}
vbb4    bb4     0   {vcm + vhalf}
vbb5    bb5     0   {vcm + vhalf}
vbb6    bb6     0   {vcm + vhalf}
vbb7    bb7     0   {vcm + vhalf}
xsw     rf lo lo lo lo lo lo lo lo bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0 rx_switches

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
op

let drop = 2 * 0.5m
let ron  = vector(8)
let ron[0] = drop / -i(vbb0)
let ron[1] = drop / -i(vbb1)
let ron[2] = drop / -i(vbb2)
let ron[3] = drop / -i(vbb3)
let ron[4] = drop / -i(vbb4)
let ron[5] = drop / -i(vbb5)
let ron[6] = drop / -i(vbb6)
let ron[7] = drop / -i(vbb7)
print ron

* a switch that does not conduct (current of the wrong sign or near zero)
* gives no figure
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
if ron_min_ohm gt 0 & ron_max_ohm lt 10k
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "ron_min_ohm = $&ron_min_ohm"
else
  echo "error: a switch does not conduct"
end
.endc

.end
