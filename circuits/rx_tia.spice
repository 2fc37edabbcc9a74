* ------------------------------------------------------------------------------
* rx_tia.spice  fully differential Miller TIA with CMFB
* ------------------------------------------------------------------------------
* V(outp) - V(outn) = Rf (I(inp) - I(inn)), currents taken into the inputs.
* Rf runs from outp to inn and from outn to inp.

.subckt rx_tia inp inn outp outn ibias vcm bias_en cmfb_en vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* W 6 um: 3.3 uA/um, ibias sits at 0.33 V at ss_cold and 0.62 V at tt
xmdiode    ibias  ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=6    l=0.5  nf=1  ad=1.74 as=1.74 pd=6.58 ps=6.58
* W 148 um: 0.45 mA, ratio raised from 22 x for the tail's lower Vsd; 16
* fingers of 9.25 um as drawn, the finger width of the CMFB tail
xmtail     tail   ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=148  l=0.5  nf=16 ad=21.5 as=24.1 pd=4.64 ps=23.7

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* lvt, W 176 um L 0.8 um: gm/ID 10 at tt, L 0.8 for first-stage gain
xmpair_p   x1p    inp     tail  vdd sky130_fd_pr__pfet_01v8_lvt w=176  l=0.8  nf=10 ad=25.5 as=30.6 pd=2.9  ps=38.7
xmpair_n   x1n    inn     tail  vdd sky130_fd_pr__pfet_01v8_lvt w=176  l=0.8  nf=10 ad=25.5 as=30.6 pd=2.9  ps=38.7
* lvt, W 41 um L 0.3 um: same current per square as the output drivers, so
* x1, cmfb and the diode's Vds all sit at one Vgs and the mirror tracks
xmload_p   x1p    cmfb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=41   l=0.3  nf=4  ad=5.94 as=8.92 pd=1.16 ps=22.1
xmload_n   x1n    cmfb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=41   l=0.3  nf=4  ad=5.94 as=8.92 pd=1.16 ps=22.1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* lvt, W 140 um L 0.3 um: 5 uA/um keeps x1 near 0.6 V, so the input pair stays
* saturated at ff_hot where its Vsg drops to 0.4 V
xmdrive_p  outp   x1p     vss   vss sky130_fd_pr__nfet_01v8_lvt w=140  l=0.3  nf=14 ad=20.3 as=23.2 pd=4.06 ps=24.6
xmdrive_n  outn   x1n     vss   vss sky130_fd_pr__nfet_01v8_lvt w=140  l=0.3  nf=14 ad=20.3 as=23.2 pd=4.06 ps=24.6
* W 216 um: 0.70 mA covers 0.3 V peak into 0.51 kohm (Rf and two summer inputs)
xmsource_p outp   ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=216  l=0.5  nf=24 ad=31.3 as=33.9 pd=6.96 ps=25.5
xmsource_n outn   ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=216  l=0.5  nf=24 ad=31.3 as=33.9 pd=6.96 ps=25.5

* Miller compensation
* 0.6 pF with about 850 ohm. Rz well above 1/gm2 gives a left-half-plane zero
* that lifts both margins. Above about 1.3 kohm the common-mode margin at
* ss_cold falls away.
xcc_p x1p  zp  sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xcc_n x1n  zn  sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xrz_p zp   outp vss sky130_fd_pr__res_high_po w=2.85 l=6.2
xrz_n zn   outn vss sky130_fd_pr__res_high_po w=2.85 l=6.2

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* W 2.85 um L 14.57 um: 1.80 kohm at tt
xrf_p outp inn  vss sky130_fd_pr__res_high_po w=2.85 l=14.57
xrf_n outn inp  vss sky130_fd_pr__res_high_po w=2.85 l=14.57
* 2 x 2 MIM units of 26.25 um, 5.5 pF: Rf Cf pole 16 MHz at tt, 12.2 MHz
* at ss_hot (res and cap high)
xcf_p0 outp inn sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_p1 outp inn sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_p2 outp inn sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_p3 outp inn sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_n0 outn inp sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_n1 outn inp sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_n2 outn inp sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25
xcf_n3 outn inp sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* 20 kohm each, 0.15 pF across each to cancel the pole at the sense gate
xrs_p outp cm   vss sky130_fd_pr__res_high_po w=0.69 l=41.07
xrs_n outn cm   vss sky130_fd_pr__res_high_po w=0.69 l=41.07
xcs_p outp cm  sky130_fd_pr__cap_mim_m3_1 w=8.7  l=8.7
xcs_n outn cm  sky130_fd_pr__cap_mim_m3_1 w=8.7  l=8.7
* W 37 um: a quarter of the tail. The outputs sit from -7.8 mV (ff_hot) to
* -1.8 mV (ss_cold) off vcm in tia_loop
xmcmtail   ctail  ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=37   l=0.5  nf=4  ad=5.36 as=8.05 pd=1.16 ps=20.2
* lvt, W 14 um: 4 uA/um, gm/ID 8 keeps the common-mode loop gain down
xmcmsense  cmfb   cm      ctail vdd sky130_fd_pr__pfet_01v8_lvt w=14   l=0.5  nf=2  ad=2.03 as=4.06 pd=0.58 ps=15.2
xmcmref    cmdump vcm     ctail vdd sky130_fd_pr__pfet_01v8_lvt w=14   l=0.5  nf=2  ad=2.03 as=4.06 pd=0.58 ps=15.2
* W 10.3 um: loads mirror it 4 x
xmcmdiode  cmfb   cmfb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=10.3 l=0.3  nf=1  ad=2.99 as=2.99 pd=10.9 ps=10.9
* The dummy diode gives the reference side the same Vds as the sense side.
* Without it DIBL in the pair put the outputs 34 mV below vcm at tt.
xmcmdump   cmdump cmdump  vss   vss sky130_fd_pr__nfet_01v8_lvt w=10.3 l=0.3  nf=1  ad=2.99 as=2.99 pd=10.9 ps=10.9

* ------------------------------------------------------------------------------
* Clamp and power-down
* ------------------------------------------------------------------------------
* clamp is high while cmfb_en is low
xminv_n    clamp  cmfb_en vss   vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xminv_p    clamp  cmfb_en vdd   vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=2.58 ps=2.58
* W 10 um: outputs held below 10 mV against the output sources
xmclamp_p  outp   clamp   vss   vss sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=2  ad=1.45 as=2.9  pd=0.58 ps=11.2
xmclamp_n  outn   clamp   vss   vss sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=2  ad=1.45 as=2.9  pd=0.58 ps=11.2
* mirror gates to VSS while clamped
xmoffcm    cmfb   clamp   vss   vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoffdump  cmdump clamp   vss   vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
* power-down pulls every PMOS gate and both x1 nodes to VDD
xmoffbias  ibias  bias_en vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoff_p    x1p    bias_en vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoff_n    x1n    bias_en vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends rx_tia
