phasegen bench: lo_run at 16 arrival phases across one clock period
* ------------------------------------------------------------------------------
* phasegen.sp  phase generator into the switch bank, 16 starts
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Each segment is a whole number of clock periods plus 1/16 of one, so every
* lo_run rise lands 1/16 period later in the clock cycle than the one before
* (49.6 ps at 1.26 GHz). A segment rests with both controls low, shows
* precharge for 1.4 ns, then runs for 12 ns. A corner may set clock_hz (for
* example 1.73568e9 for a 433.92 MHz LO), and the segments follow it.
.param clock_hz = 1.26e9
.param tclk     = {1 / clock_hz}
.param periods  = {floor(17.4n / tclk) + 1}
.param tseg     = {(periods + 0.0625) * tclk}
.param tedge    = 50p
.param tctl     = 100p
.param trise    = 3n
.param trun     = 12n
.param tpre     = 1.2n
.param wpre     = 1.4n

* run length and the current window, for the control section
.csparam tstop  = {16 * tseg}
.csparam tfirst = {2 * tseg + 5n}
.csparam tlast  = {2 * tseg + 5n + 12 * tclk}
.csparam fclock = {clock_hz}
.csparam vsup   = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vcm     vcm     0   {vdd / 4}

* ------------------------------------------------------------------------------
* Clocks and controls, 50 ohm sources
* ------------------------------------------------------------------------------
vclkp   clkp_src 0  pulse(0 {vdd} 0.2n {tedge} {tedge} {tclk / 2 - tedge} {tclk})
vclkn   clkn_src 0  pulse({vdd} 0 0.2n {tedge} {tedge} {tclk / 2 - tedge} {tclk})
vrun    run_src  0  pulse(0 {vdd} {trise} {tctl} {tctl} {trun} {tseg})
vpre    pre_src  0  pulse(0 {vdd} {tpre} {tctl} {tctl} {wpre} {tseg})
rclkp   clkp_src clkp      50
rclkn   clkn_src clkn      50
* lo_run and precharge come from the sequencer's standard cells, about 1 kohm
rrun    run_src  lo_run    1k
rpre    pre_src  precharge 1k

* ------------------------------------------------------------------------------
* Phase generator and its load
* ------------------------------------------------------------------------------
xdut clkp clkn lo_run precharge lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 rx_phasegen
xsw  rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0 rx_switches

* RF port as a 50 ohm source at VCM; each baseband node sees a TIA input of
* about Rf / G to VCM
rrf  rf  vcm 50
rbb0 bb0 vcm 1.8k
rbb1 bb1 vcm 1.8k
rbb2 bb2 vcm 1.8k
rbb3 bb3 vcm 1.8k
rbb4 bb4 vcm 1.8k
rbb5 bb5 vcm 1.8k
rbb6 bb6 vcm 1.8k
rbb7 bb7 vcm 1.8k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
save v(clkp_src) v(clkp) v(clkn_src) v(clkn)
* 16 segments, 280 ns at 1.26 GHz
tran 2p $&tstop 0 5p

* Supply current over three LO periods of the third arrival, after its start
meas tran idd_run avg i(vdd) from=$&tfirst to=$&tlast
let run_ma = -1000 * idd_run
echo "run_ma = $&run_ma"

* Clock pins over the same window. The 50 ohm sources charge the pins almost
* without loss, so their own power says little. The pin capacitance is taken
* as charge over swing instead, and clk_uw is the C V^2 f that a CMOS clock
* driver would spend on both pins.
let i_clkp = abs(v(clkp_src) - v(clkp)) / 50
let i_clkn = abs(v(clkn_src) - v(clkn)) / 50
meas tran iabs_clkp avg i_clkp from=$&tfirst to=$&tlast
meas tran iabs_clkn avg i_clkn from=$&tfirst to=$&tlast
let clk_pin_ff = 1e15 * (iabs_clkp + iabs_clkn) / 2 / (2 * vsup * fclock)
let clk_uw = 1e6 * (iabs_clkp + iabs_clkn) / 2 * vsup
echo "clk_pin_ff = $&clk_pin_ff"
echo "clk_uw = $&clk_uw"

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phasegen_lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc

.end
