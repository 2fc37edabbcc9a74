switch_path: series resistance of each path at the LO, one switch on, C0 in place
* ------------------------------------------------------------------------------
* switch_path.sp  path resistance from rf into each C0 at 315 MHz
* ------------------------------------------------------------------------------

.param  vcm  = {vdd / 4}
.param  bias = 10meg

vhigh   high    0   {vdd}
vcm     cm      0   {vcm}

* ------------------------------------------------------------------------------
* One bank a path
* ------------------------------------------------------------------------------
* Bank k has only lok high. Every port is held at the common mode through a
* large resistor, so that C0 and the off paths load rf as they do in the
* receiver, and a 1 A AC current into rf reads the impedance as v(rfk).
.subckt path_bias rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 cm
rrf   rf  cm  {bias}
rbb0  bb0 cm  {bias}
rbb1  bb1 cm  {bias}
rbb2  bb2 cm  {bias}
rbb3  bb3 cm  {bias}
rbb4  bb4 cm  {bias}
rbb5  bb5 cm  {bias}
rbb6  bb6 cm  {bias}
rbb7  bb7 cm  {bias}
.ends path_bias

xbank0  rf0 high 0    0    0    0    0    0    0    b00 b01 b02 b03 b04 b05 b06 b07 0 rx_switches
xbank1  rf1 0    high 0    0    0    0    0    0    b10 b11 b12 b13 b14 b15 b16 b17 0 rx_switches
xbank2  rf2 0    0    high 0    0    0    0    0    b20 b21 b22 b23 b24 b25 b26 b27 0 rx_switches
xbank3  rf3 0    0    0    high 0    0    0    0    b30 b31 b32 b33 b34 b35 b36 b37 0 rx_switches
xbank4  rf4 0    0    0    0    high 0    0    0    b40 b41 b42 b43 b44 b45 b46 b47 0 rx_switches
xbank5  rf5 0    0    0    0    0    high 0    0    b50 b51 b52 b53 b54 b55 b56 b57 0 rx_switches
xbank6  rf6 0    0    0    0    0    0    high 0    b60 b61 b62 b63 b64 b65 b66 b67 0 rx_switches
xbank7  rf7 0    0    0    0    0    0    0    high b70 b71 b72 b73 b74 b75 b76 b77 0 rx_switches

xbias0  rf0 b00 b01 b02 b03 b04 b05 b06 b07 cm path_bias
xbias1  rf1 b10 b11 b12 b13 b14 b15 b16 b17 cm path_bias
xbias2  rf2 b20 b21 b22 b23 b24 b25 b26 b27 cm path_bias
xbias3  rf3 b30 b31 b32 b33 b34 b35 b36 b37 cm path_bias
xbias4  rf4 b40 b41 b42 b43 b44 b45 b46 b47 cm path_bias
xbias5  rf5 b50 b51 b52 b53 b54 b55 b56 b57 cm path_bias
xbias6  rf6 b60 b61 b62 b63 b64 b65 b66 b67 cm path_bias
xbias7  rf7 b70 b71 b72 b73 b74 b75 b76 b77 cm path_bias

iz0     0   rf0  dc 0 ac 1
iz1     0   rf1  dc 0 ac 1
iz2     0   rf2  dc 0 ac 1
iz3     0   rf3  dc 0 ac 1
iz4     0   rf4  dc 0 ac 1
iz5     0   rf5  dc 0 ac 1
iz6     0   rf6  dc 0 ac 1
iz7     0   rf7  dc 0 ac 1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
ac lin 1 315meg 315meg

let path_r0_ohm = real(v(rf0))
let path_r1_ohm = real(v(rf1))
let path_r2_ohm = real(v(rf2))
let path_r3_ohm = real(v(rf3))
let path_r4_ohm = real(v(rf4))
let path_r5_ohm = real(v(rf5))
let path_r6_ohm = real(v(rf6))
let path_r7_ohm = real(v(rf7))
let path_r = vector(8)
let path_r[0] = path_r0_ohm
let path_r[1] = path_r1_ohm
let path_r[2] = path_r2_ohm
let path_r[3] = path_r3_ohm
let path_r[4] = path_r4_ohm
let path_r[5] = path_r5_ohm
let path_r[6] = path_r6_ohm
let path_r[7] = path_r7_ohm

let path_x = vector(8)
let path_x[0] = imag(v(rf0))
let path_x[1] = imag(v(rf1))
let path_x[2] = imag(v(rf2))
let path_x[3] = imag(v(rf3))
let path_x[4] = imag(v(rf4))
let path_x[5] = imag(v(rf5))
let path_x[6] = imag(v(rf6))
let path_x[7] = imag(v(rf7))

* C0 shows as a reactance of about -34 ohm. A path that does not conduct, or
* has lost its C0, gives no figure.
let x_max = vecmax(path_x)
let x_min = vecmin(path_x)
let path_r_max_ohm = vecmax(path_r)
let path_r_min_ohm = vecmin(path_r)
let path_r_spread_ohm = path_r_max_ohm - path_r_min_ohm
if path_r_min_ohm gt 0 & path_r_max_ohm lt 1k & x_max lt -10 & x_min gt -100
  echo "path_r0_ohm = $&path_r0_ohm"
  echo "path_r1_ohm = $&path_r1_ohm"
  echo "path_r2_ohm = $&path_r2_ohm"
  echo "path_r3_ohm = $&path_r3_ohm"
  echo "path_r4_ohm = $&path_r4_ohm"
  echo "path_r5_ohm = $&path_r5_ohm"
  echo "path_r6_ohm = $&path_r6_ohm"
  echo "path_r7_ohm = $&path_r7_ohm"
  echo "path_r_max_ohm = $&path_r_max_ohm"
  echo "path_r_spread_ohm = $&path_r_spread_ohm"
else
  echo "error: a path does not conduct or has no C0"
end
.endc

.end
