phasegen bench: lo_run at 16 arrival phases across one clock period
* ------------------------------------------------------------------------------
* phasegen.sp  phase generator into the switch bank, 16 starts
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Each segment is 22 clock periods plus 1/16 of one, so every lo_run rise lands
* 49.6 ps later in the clock cycle than the one before. A segment rests with
* both controls low, shows precharge for 1.4 ns, then runs for 12 ns.
.param tclk    = 793.65p
.param tseg    = {22.0625 * tclk}
.param tedge   = 50p
.param tctl    = 100p
.param trise   = 3n
.param trun    = 12n
.param tpre    = 1.2n
.param wpre    = 1.4n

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
* 16 segments of 17.51 ns
tran 2p 281n 0 5p

* Supply current over three LO periods of the third arrival, after its start
let t0 = 2 * 22.0625 * 793.65p + 5n
let t1 = t0 + 12 * 793.65p
meas tran idd_run avg i(vdd) from=$&t0 to=$&t1
let run_ma = -1000 * idd_run
echo "run_ma = $&run_ma"

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phasegen_lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc

.end
