* ------------------------------------------------------------------------------
* rx_bias.spice  constant-gm bias reference, mirrors and VCM divider
* ------------------------------------------------------------------------------

.subckt rx_bias bias_en cmfb_en ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss

* ------------------------------------------------------------------------------
* Enable inverters
* ------------------------------------------------------------------------------
* minimum logic sizes, each drives a few switch gates
xinv_en_p  bias_off bias_en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_n  bias_off bias_en  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xinv_cm_p  cmfb_off cmfb_en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_cm_n  cmfb_off cmfb_en  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* 20 uA a branch at tt. K = 4 and 4.7 kohm set gm(xm1) = 1 / R, about 210 uS,
* with Vov near 0.2 V. L 1 um keeps the gate area, and so the start time, small.
xm1    vbn   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2    vbp   vbn   vsrc  vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xrref  vsrc  vss   vss   sky130_fd_pr__res_high_po w=0.69 l=8.9

* lvt mirror, W 8 um: a standard PMOS diode over the NMOS gate has no room at ss_cold
xm3    vbn   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4    vbp   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* L 8 um pull-up stays under 1 uA, so xmsn wins once vbn reaches one threshold
xmsp   start bias_off vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn   start vbn      vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd   start bias_off vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* W 2 um starts the core in tens of ns; its source is vbn, so it is cut off once
* the core runs
xmst   vbp   start    vbn  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* W 1 um: only hold gates, leakage at ff_hot stays in the nA range
xmpu   vbp   bias_en  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd   vbn   bias_off vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfd   vbf   bias_off vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bias line filter
* ------------------------------------------------------------------------------
* 100 kohm with 0.5 pF plus the six mirror gates, about 2.4 MHz
xrbf   vbn   vbf   vss   sky130_fd_pr__res_high_po w=0.35 l=107
xcbf   vbf   vss         sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Fast-charge bypass as a transmission gate. vbn sits near 0.8 V, where either
* switch alone is weak at 1.62 V, and the PMOS well is tied to vbn to drop its
* body effect. The opposite gate edges cancel most of the charge at cmfb_en.
xmbf   vbf   cmfb_en  vbn  vbn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn   vbf   cmfb_off vbn  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
* same W, L and finger width as xm1: 20 uA each at tt
xmo0   ib0   vbf   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1   ib1   vbf   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2   ib2   vbf   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3   ib3   vbf   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo4   ib4   vbf   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo5   ib5   vbf   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* VCM divider and filter
* ------------------------------------------------------------------------------
* W 4 um: vcm stays within 0.6 % of VDD / 4 at every corner
xmpd   div3  bias_off vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* four equal 40 kohm units, 11 uA at 1.8 V; vcm taken across the lowest
xrd3   div3  div2  vss   sky130_fd_pr__res_high_po w=0.69 l=84
xrd2   div2  div1  vss   sky130_fd_pr__res_high_po w=0.69 l=84
xrd1   div1  div0  vss   sky130_fd_pr__res_high_po w=0.69 l=84
xrd0   div0  vss   vss   sky130_fd_pr__res_high_po w=0.69 l=84

* 100 kohm and 1 pF, about 1.6 MHz; vcm near 0.45 V leaves the NMOS bypass strong
xrcf   div0  vcm   vss   sky130_fd_pr__res_high_po w=0.35 l=107
xccf   vcm   vss         sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmcf   vcm   cmfb_off div0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw_vbf   vbf   vss  30f
cw_vcm   vcm   vss  20f
cw_vbn   vbn   vss  5f
cw_vbp   vbp   vss  5f

.ends rx_bias
