* ------------------------------------------------------------------------------
* rx_phasegen.spice  eight-phase 12.5 % LO generator with switch drivers
* ------------------------------------------------------------------------------

.subckt rx_phasegen clkp clkn lo_run precharge lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* Every PMOS that blocks VDD in power-down has L 0.17 or 0.18 um. At ff_hot a
* 0.15 um pfet_01v8 leaks about 44 nA per um, a 0.18 um one 0.15 nA per um.

* Control inverters, minimum edge-path size
xrunn_n      lo_run_n      lo_run        vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunn_p      lo_run_n      lo_run        vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The synchroniser's input gate must not load lo_run: through it the master
* keeper and clear pulled a 1 kohm driver down to 1.26 V and the LO never
* started. lo_run_buf is driven here, 4/8 um against the 2/4 um keeper.
xrunb_n      lo_run_buf    lo_run_n      vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrunb_p      lo_run_buf    lo_run_n      vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpren_n      precharge_n   precharge     vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpren_p      precharge_n   precharge     vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* force_high = precharge and not lo_run. PMOS 32 um because it drives eight
* 58 um AOI gates and must settle within a 1.4 ns precharge at ss_cold.
xfh_n1       force_high    precharge_n   vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfh_n2       force_high    lo_run        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfh_p1       fh_mid        lo_run        vdd           vdd  sky130_fd_pr__pfet_01v8    w=32   l=0.18 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7
xfh_p2       force_high    precharge_n   fh_mid        vdd  sky130_fd_pr__pfet_01v8    w=32   l=0.18 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7

* ------------------------------------------------------------------------------
* Start synchroniser on CLKP
* ------------------------------------------------------------------------------
* Two static master-slave flops. The first may take most of a clock period to
* resolve when lo_run lands on its edge; the second then hands a clean run_a
* to both counters just after CLKP rises. With one flop, a late run_a at fs,
* 85 C and 1.62 V opened counter A's masters mid-cycle and the start pulse
* overlapped lo0 by 80 ps.
* The keepers (L 0.3 um) are about a quarter as strong as the transmission
* gates, so a latch that samples its input on the edge still regenerates
* quickly. The masters' NMOS keepers have L 1.2 um, because at ss_cold a
* 0.3 um one held sync_in at 0.47 V against lo_run_buf. lo_run low clears both
* flops without a clock by pulling the master nodes low and the slave nodes
* high, the levels the gates pass anyway. The master clears have L 0.5 um to
* avoid slowing a rising input.

* first flop
xsy_tg1n     lo_run_buf    clkn          sync_in       vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_tg1p     lo_run_buf    clkp          sync_in       vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy_i1n      sync_mid      sync_in       vss           vss  sky130_fd_pr__nfet_01v8    w=6    l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsy_i1p      sync_mid      sync_in       vdd           vdd  sky130_fd_pr__pfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xsy_k1n      sync_in       sync_mid      vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=1.2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy_k1p      sync_in       sync_mid      vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_c1       sync_in       lo_run_n      vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xsy_tg2n     sync_mid      clkp          sync_out      vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_tg2p     sync_mid      clkn          sync_out      vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy_i2n      sync1         sync_out      vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_i2p      sync1         sync_out      vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy_k2n      sync_out      sync1         vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.3  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy_k2p      sync_out      sync1         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_c2       sync_out      lo_run        vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second flop, gates 4/8 um and output inverter 8/16 um bring run_a within
* about 140 ps of CLKP at ss_cold
xsy_tg3n     sync1         clkn          sync2_in      vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_tg3p     sync1         clkp          sync2_in      vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy_i3n      sync2_mid     sync2_in      vss           vss  sky130_fd_pr__nfet_01v8    w=6    l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsy_i3p      sync2_mid     sync2_in      vdd           vdd  sky130_fd_pr__pfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xsy_k3n      sync2_in      sync2_mid     vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=1.2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy_k3p      sync2_in      sync2_mid     vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_c3       sync2_in      lo_run_n      vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xsy_tg4n     sync2_mid     clkp          sync2_out     vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_tg4p     sync2_mid     clkn          sync2_out     vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy_i4n      run_a         sync2_out     vss           vss  sky130_fd_pr__nfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy_i4p      run_a         sync2_out     vdd           vdd  sky130_fd_pr__pfet_01v8    w=16   l=0.18 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2
xsy_k4n      sync2_out     run_a         vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.3  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy_k4p      sync2_out     run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsy_c4       sync2_out     lo_run        vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* run_a drives both clock gates and the flop clears (about 100 fF), hence
* 8/16 um. run_a_n has its own inverter to keep the clock gates off the latch
* node.
xsy_i5n      run_a_n       run_a         vss           vss  sky130_fd_pr__nfet_01v8    w=6    l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsy_i5p      run_a_n       run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=12   l=0.18 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2

* ------------------------------------------------------------------------------
* Clock receivers
* ------------------------------------------------------------------------------
* Gated inverters straight from the pins, both released by run_a. While held,
* clk is forced high and clk_n low (masters shut, slaves open). run_a rises
* just after CLKP, while CLKN holds the A gate at its held level, so A's first
* clock pulse is whole. B's gate may open mid-pulse, which is harmless because
* B's masters then sample the held state of A.
* Only the edges that open the slaves time the phases. clk rises through the
* 14 um PMOS and clk_n falls through the 10 um NMOS. The stacks close the
* slaves and open the masters, which may take longer.
xcka_n1      clk_a         clkn          cka_u1        vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xcka_n2      cka_u1        run_a         vss           vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xcka_p1      clk_a         clkn          vdd           vdd  sky130_fd_pr__pfet_01v8    w=14   l=0.15 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.2
xcka_p2      clk_a         run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcka_n3      clk_a_n       clkp          vss           vss  sky130_fd_pr__nfet_01v8    w=10   l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcka_n4      clk_a_n       run_a_n       vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcka_p3      cka_u2        run_a_n       vdd           vdd  sky130_fd_pr__pfet_01v8    w=24   l=0.18 nf=3 ad=4.64 as=4.64 pd=9.16 ps=9.16
xcka_p4      clk_a_n       clkp          cka_u2        vdd  sky130_fd_pr__pfet_01v8    w=24   l=0.15 nf=3 ad=4.64 as=4.64 pd=9.16 ps=9.16

xckb_n1      clk_b         clkp          ckb_u1        vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xckb_n2      ckb_u1        run_a         vss           vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xckb_p1      clk_b         clkp          vdd           vdd  sky130_fd_pr__pfet_01v8    w=14   l=0.15 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.2
xckb_p2      clk_b         run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckb_n3      clk_b_n       clkn          vss           vss  sky130_fd_pr__nfet_01v8    w=10   l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xckb_n4      clk_b_n       run_a_n       vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckb_p3      ckb_u2        run_a_n       vdd           vdd  sky130_fd_pr__pfet_01v8    w=24   l=0.18 nf=3 ad=4.64 as=4.64 pd=9.16 ps=9.16
xckb_p4      clk_b_n       clkn          ckb_u2        vdd  sky130_fd_pr__pfet_01v8    w=24   l=0.15 nf=3 ad=4.64 as=4.64 pd=9.16 ps=9.16

* ------------------------------------------------------------------------------
* Johnson counters
* ------------------------------------------------------------------------------
* Each flop is a C2MOS master with two C2MOS slaves, one fed from the master
* and one from its inverse, so both outputs switch on the same clock edge.
* The inverse settles while the master is open and adds no clock-to-Q skew.
* Counter B has no count of its own. Its flops sample the inverse master nodes
* of a1 and a2 on CLKN, half a clock after A moves, so B repeats A's state half
* a clock later and can't start a count off whatever the arrival of lo_run.
* B's masters are open while CLKP is high, when A's masters hold, so B sees a
* settled input and keeps the whole half clock to settle itself. Sampling A's
* phases instead missed that half clock at ss_cold.
* While held, every master node is pulled high, so every flop starts at state 0.
* Flop b2 inverts through a NAND with run_a, so phase7 also sits low and all
* eight gates stay off until A is released.
* Slaves 12/23 um: each phase drives two AOI inputs and a master input or its
* dummy (about 150 fF). The data PMOS has L 0.17 um against leakage and is
* 10 % wider to make up the drive. The slave on the inverse is 1 % wider
* because with equal slaves the gaps into lo4 to lo7 were 5 ps longer at
* ss_cold.
* Masters 4/8 um, inverse 3/6 um in counter B and 4/8 um in counter A, whose
* inverse also feeds a B master.
* flop a1
xa1_m1       a1_u1         phase6        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1_m2       master_a1     clk_a         a1_u1         vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1_m3       master_a1     clk_a_n       a1_u2         vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_m4       a1_u2         phase6        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_f1       master_a1     run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_i1       master_a1_n   master_a1     vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_i2       master_a1_n   master_a1     vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1_s1       a1_su1        master_a1     vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.3 l=0.17 nf=4 ad=3.67 as=5.5 pd=1.16 ps=14.4
xa1_s2       phase0        clk_a_n       a1_su1        vdd  sky130_fd_pr__pfet_01v8    w=23   l=0.15 nf=3 ad=4.45 as=4.45 pd=8.83 ps=8.83
xa1_s3       phase0        clk_a         a1_su2        vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xa1_s4       a1_su2        master_a1     vss           vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xa1_t1       a1_tu1        master_a1_n   vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.5 l=0.17 nf=4 ad=3.7 as=5.55 pd=1.16 ps=14.5
xa1_t2       phase4        clk_a_n       a1_tu1        vdd  sky130_fd_pr__pfet_01v8    w=23.2 l=0.15 nf=3 ad=4.49 as=4.49 pd=8.89 ps=8.89
xa1_t3       phase4        clk_a         a1_tu2        vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3
xa1_t4       a1_tu2        master_a1_n   vss           vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3

* flop a2
xa2_m1       a2_u1         phase0        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2_m2       master_a2     clk_a         a2_u1         vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2_m3       master_a2     clk_a_n       a2_u2         vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_m4       a2_u2         phase0        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_f1       master_a2     run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_i1       master_a2_n   master_a2     vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_i2       master_a2_n   master_a2     vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2_s1       a2_su1        master_a2     vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.3 l=0.17 nf=4 ad=3.67 as=5.5 pd=1.16 ps=14.4
xa2_s2       phase2        clk_a_n       a2_su1        vdd  sky130_fd_pr__pfet_01v8    w=23   l=0.15 nf=3 ad=4.45 as=4.45 pd=8.83 ps=8.83
xa2_s3       phase2        clk_a         a2_su2        vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xa2_s4       a2_su2        master_a2     vss           vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xa2_t1       a2_tu1        master_a2_n   vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.5 l=0.17 nf=4 ad=3.7 as=5.55 pd=1.16 ps=14.5
xa2_t2       phase6        clk_a_n       a2_tu1        vdd  sky130_fd_pr__pfet_01v8    w=23.2 l=0.15 nf=3 ad=4.49 as=4.49 pd=8.89 ps=8.89
xa2_t3       phase6        clk_a         a2_tu2        vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3
xa2_t4       a2_tu2        master_a2_n   vss           vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3

* flop b1
xb1_m1       b1_u1         master_a1_n   vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1_m2       master_b1     clk_b         b1_u1         vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1_m3       master_b1     clk_b_n       b1_u2         vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_m4       b1_u2         master_a1_n   vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_f1       master_b1     run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_i1       master_b1_n   master_b1     vss           vss  sky130_fd_pr__nfet_01v8    w=3    l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1_i2       master_b1_n   master_b1     vdd           vdd  sky130_fd_pr__pfet_01v8    w=6    l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1_s1       b1_su1        master_b1     vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.3 l=0.17 nf=4 ad=3.67 as=5.5 pd=1.16 ps=14.4
xb1_s2       phase1        clk_b_n       b1_su1        vdd  sky130_fd_pr__pfet_01v8    w=23   l=0.15 nf=3 ad=4.45 as=4.45 pd=8.83 ps=8.83
xb1_s3       phase1        clk_b         b1_su2        vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xb1_s4       b1_su2        master_b1     vss           vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xb1_t1       b1_tu1        master_b1_n   vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.5 l=0.17 nf=4 ad=3.7 as=5.55 pd=1.16 ps=14.5
xb1_t2       phase5        clk_b_n       b1_tu1        vdd  sky130_fd_pr__pfet_01v8    w=23.2 l=0.15 nf=3 ad=4.49 as=4.49 pd=8.89 ps=8.89
xb1_t3       phase5        clk_b         b1_tu2        vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3
xb1_t4       b1_tu2        master_b1_n   vss           vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3

* flop b2
xb2_m1       b2_u1         master_a2_n   vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2_m2       master_b2     clk_b         b2_u1         vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2_m3       master_b2     clk_b_n       b2_u2         vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_m4       b2_u2         master_a2_n   vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_f1       master_b2     run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_i1       master_b2_n   master_b2     b2_u5         vss  sky130_fd_pr__nfet_01v8    w=6    l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2_i2       b2_u5         run_a         vss           vss  sky130_fd_pr__nfet_01v8    w=6    l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2_i3       master_b2_n   master_b2     vdd           vdd  sky130_fd_pr__pfet_01v8    w=6    l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2_i4       master_b2_n   run_a         vdd           vdd  sky130_fd_pr__pfet_01v8    w=6    l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2_s1       b2_su1        master_b2     vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.3 l=0.17 nf=4 ad=3.67 as=5.5 pd=1.16 ps=14.4
xb2_s2       phase3        clk_b_n       b2_su1        vdd  sky130_fd_pr__pfet_01v8    w=23   l=0.15 nf=3 ad=4.45 as=4.45 pd=8.83 ps=8.83
xb2_s3       phase3        clk_b         b2_su2        vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xb2_s4       b2_su2        master_b2     vss           vss  sky130_fd_pr__nfet_01v8    w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xb2_t1       b2_tu1        master_b2_n   vdd           vdd  sky130_fd_pr__pfet_01v8    w=25.5 l=0.17 nf=4 ad=3.7 as=5.55 pd=1.16 ps=14.5
xb2_t2       phase7        clk_b_n       b2_tu1        vdd  sky130_fd_pr__pfet_01v8    w=23.2 l=0.15 nf=3 ad=4.49 as=4.49 pd=8.89 ps=8.89
xb2_t3       phase7        clk_b         b2_tu2        vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3
xb2_t4       b2_tu2        master_b2_n   vss           vss  sky130_fd_pr__nfet_01v8    w=12.1 l=0.15 nf=2 ad=1.75 as=3.51 pd=0.58 ps=13.3

* ------------------------------------------------------------------------------
* Phase gating and switch drivers
* ------------------------------------------------------------------------------
* lo_k = phase_k and phase_(k+5), where phase_(k+5) is not phase_(k+1). A
* pulse starts through the two-high NMOS stack and ends through one input
* PMOS under the force_high device. The PMOS side is the stronger, so each
* pulse starts 15 to 40 ps after its neighbour ends. force_high pulls every
* gate low for precharge.
* AOI NMOS 20 um, input PMOS 40.6 um and force PMOS 58.4 um. The PMOS width
* sets the gap, about 3 ps per um at ss_cold and 1.5 ps per um at ff_hot. The
* PMOS that ends a pulse (gate phase_(k+5)) is 38.3 um in lo1, lo3 and lo4,
* which brings the three widest gaps at ss_cold 2 to 3 ps closer to the rest.
* Each such width also loads its phase, so a trim moves two gaps.
* Driver 36 um lvt NMOS and 96 um PMOS (L 0.17 um) for 40 ps edges into the
* 48 um switch gate at ss_cold
* lo0
xg0_n1       lo0_n         phase0        g0_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg0_n2       g0_u1         phase5        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg0_n3       lo0_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg0_p1       g0_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg0_p2       lo0_n         phase0        g0_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg0_p3       lo0_n         phase5        g0_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xd0_n        lo0           lo0_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd0_p        lo0           lo0_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo1
xg1_n1       lo1_n         phase1        g1_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg1_n2       g1_u1         phase6        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg1_n3       lo1_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1_p1       g1_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg1_p2       lo1_n         phase1        g1_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg1_p3       lo1_n         phase6        g1_u2         vdd  sky130_fd_pr__pfet_01v8    w=38.3 l=0.15 nf=6 ad=5.55 as=7.4 pd=1.74 ps=15.1
xd1_n        lo1           lo1_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd1_p        lo1           lo1_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo2
xg2_n1       lo2_n         phase2        g2_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg2_n2       g2_u1         phase7        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg2_n3       lo2_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2_p1       g2_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg2_p2       lo2_n         phase2        g2_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg2_p3       lo2_n         phase7        g2_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xd2_n        lo2           lo2_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd2_p        lo2           lo2_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo3
xg3_n1       lo3_n         phase3        g3_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg3_n2       g3_u1         phase0        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg3_n3       lo3_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3_p1       g3_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg3_p2       lo3_n         phase3        g3_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg3_p3       lo3_n         phase0        g3_u2         vdd  sky130_fd_pr__pfet_01v8    w=38.3 l=0.15 nf=6 ad=5.55 as=7.4 pd=1.74 ps=15.1
xd3_n        lo3           lo3_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd3_p        lo3           lo3_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo4
xg4_n1       lo4_n         phase4        g4_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg4_n2       g4_u1         phase1        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg4_n3       lo4_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4_p1       g4_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg4_p2       lo4_n         phase4        g4_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg4_p3       lo4_n         phase1        g4_u2         vdd  sky130_fd_pr__pfet_01v8    w=38.3 l=0.15 nf=6 ad=5.55 as=7.4 pd=1.74 ps=15.1
xd4_n        lo4           lo4_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd4_p        lo4           lo4_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo5
xg5_n1       lo5_n         phase5        g5_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg5_n2       g5_u1         phase2        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg5_n3       lo5_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg5_p1       g5_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg5_p2       lo5_n         phase5        g5_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg5_p3       lo5_n         phase2        g5_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xd5_n        lo5           lo5_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd5_p        lo5           lo5_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo6
xg6_n1       lo6_n         phase6        g6_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg6_n2       g6_u1         phase3        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg6_n3       lo6_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg6_p1       g6_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg6_p2       lo6_n         phase6        g6_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg6_p3       lo6_n         phase3        g6_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xd6_n        lo6           lo6_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd6_p        lo6           lo6_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* lo7
xg7_n1       lo7_n         phase7        g7_u1         vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg7_n2       g7_u1         phase4        vss           vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=3 ad=3.87 as=3.87 pd=7.83 ps=7.83
xg7_n3       lo7_n         force_high    vss           vss  sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg7_p1       g7_u2         force_high    vdd           vdd  sky130_fd_pr__pfet_01v8    w=58.4 l=0.15 nf=8 ad=8.47 as=10.6 pd=2.32 ps=17.5
xg7_p2       lo7_n         phase7        g7_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xg7_p3       lo7_n         phase4        g7_u2         vdd  sky130_fd_pr__pfet_01v8    w=40.6 l=0.15 nf=6 ad=5.89 as=7.85 pd=1.74 ps=15.9
xd7_n        lo7           lo7_n         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=36   l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
xd7_p        lo7           lo7_n         vdd           vdd  sky130_fd_pr__pfet_01v8    w=96   l=0.17 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32

* ------------------------------------------------------------------------------
* Load balance
* ------------------------------------------------------------------------------
* phase0 and phase6 each drive a master input. The other six phases carry the
* same gate area as a dummy, so that the load tracks over corners.
xdum1_p     vdd           phase1        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum1_n     vss           phase1        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum2_p     vdd           phase2        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum2_n     vss           phase2        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum3_p     vdd           phase3        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum3_n     vss           phase3        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum4_p     vdd           phase4        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum4_n     vss           phase4        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum5_p     vdd           phase5        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum5_n     vss           phase5        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum7_p     vdd           phase7        vdd           vdd  sky130_fd_pr__pfet_01v8    w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum7_n     vss           phase7        vss           vss  sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
* Clock gates to two flops, about 40 um of metal 1 each
cw_clk_a      clk_a      vss 6f
cw_clk_a_n    clk_a_n    vss 6f
cw_clk_b      clk_b      vss 6f
cw_clk_b_n    clk_b_n    vss 6f
* Phase nets to two gates and one master, about 30 um
cw_phase0     phase0     vss 4f
cw_phase1     phase1     vss 4f
cw_phase2     phase2     vss 4f
cw_phase3     phase3     vss 4f
cw_phase4     phase4     vss 4f
cw_phase5     phase5     vss 4f
cw_phase6     phase6     vss 4f
cw_phase7     phase7     vss 4f
* Driver outputs to the switch gates, about 100 um of metal 2
cw_lo0        lo0        vss 12f
cw_lo1        lo1        vss 12f
cw_lo2        lo2        vss 12f
cw_lo3        lo3        vss 12f
cw_lo4        lo4        vss 12f
cw_lo5        lo5        vss 12f
cw_lo6        lo6        vss 12f
cw_lo7        lo7        vss 12f

.ends rx_phasegen
