* ------------------------------------------------------------------------------
* rx_summer.spice  fully differential resistive summer, weights 1 and w
* ------------------------------------------------------------------------------
* V(outp) - V(outn) = G [(in1p - in1n) + w (inap - inan) + w (inbp - inbn)]
* with G = Rfb/R1 = 1 and w = 12/17. Every resistor is one 17 kohm unit: 17 in
* parallel for the weight-1 input and the feedback, 12 for each w input.
* Inputs and feedback land crossed on the summing nodes (outn feeds sump).

.subckt rx_summer in1p in1n inap inan inbp inbn outp outn ibias vcm bias_en cmfb_en vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* W 6 um: 3.3 uA/um, ibias sits at 0.33 V at ss_cold and 0.62 V at tt
xmdiode    ibias  ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=6    l=0.5  nf=1  ad=1.74 as=1.74 pd=6.58 ps=6.58
* W 92 um: 0.28 mA
xmtail     tail   ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=92   l=0.5  nf=8  ad=13.3 as=16.7 pd=2.32 ps=25.9

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* lvt, W 112 um L 0.8 um: same current per square as the TIA pair, gm/ID 10
xmpair_p   x1p    sump    tail  vdd sky130_fd_pr__pfet_01v8_lvt w=112  l=0.8  nf=8  ad=16.2 as=20.3 pd=2.32 ps=31.4
xmpair_n   x1n    sumn    tail  vdd sky130_fd_pr__pfet_01v8_lvt w=112  l=0.8  nf=8  ad=16.2 as=20.3 pd=2.32 ps=31.4
* lvt, W 28 um L 0.3 um: same current per square as the output drivers, so
* x1, cmfb and the diode's Vds all sit at one Vgs and the mirror tracks
xmload_p   x1p    cmfb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=28   l=0.3  nf=4  ad=4.06 as=6.09 pd=1.16 ps=15.7
xmload_n   x1n    cmfb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=28   l=0.3  nf=4  ad=4.06 as=6.09 pd=1.16 ps=15.7

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* lvt, W 82 um L 0.3 um: 5 uA/um keeps x1 near 0.6 V as in the TIA
xmdrive_p  outp   x1p     vss   vss sky130_fd_pr__nfet_01v8_lvt w=82   l=0.3  nf=8  ad=11.9 as=14.9 pd=2.32 ps=23.4
xmdrive_n  outn   x1n     vss   vss sky130_fd_pr__nfet_01v8_lvt w=82   l=0.3  nf=8  ad=11.9 as=14.9 pd=2.32 ps=23.4
* W 126 um: 0.41 mA covers 0.3 V peak into 10 kohm and the 1.4 kohm feedback path
xmsource_p outp   ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=126  l=0.5  nf=14 ad=18.3 as=20.9 pd=4.06 ps=22.6
xmsource_n outn   ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=126  l=0.5  nf=14 ad=18.3 as=20.9 pd=4.06 ps=22.6

* Miller compensation: 0.6 pF, about 280 ohm cancels the right-half-plane zero
xcc_p x1p  zp   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xcc_n x1n  zn   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xrz_p   zp   outp vss sky130_fd_pr__res_high_po w=2.85 l=1.22
xrz_n   zn   outn vss sky130_fd_pr__res_high_po w=2.85 l=1.22

* ------------------------------------------------------------------------------
* Summing resistors
* ------------------------------------------------------------------------------
* Unit W 1.41 um L 72.37 um, 17.0 kohm at tt: 17 in parallel give 1.0 kohm

* Weight-1 input
xr1p_0  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_1  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_2  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_3  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_4  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_5  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_6  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_7  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_8  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_9  in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_10 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_11 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_12 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_13 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_14 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_15 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1p_16 in1p sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_0  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_1  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_2  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_3  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_4  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_5  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_6  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_7  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_8  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_9  in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_10 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_11 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_12 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_13 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_14 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_15 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xr1n_16 in1n sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37

* First weight-w input
xrap_0  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_1  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_2  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_3  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_4  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_5  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_6  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_7  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_8  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_9  inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_10 inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrap_11 inap sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_0  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_1  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_2  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_3  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_4  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_5  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_6  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_7  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_8  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_9  inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_10 inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xran_11 inan sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37

* Second weight-w input
xrbp_0  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_1  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_2  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_3  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_4  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_5  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_6  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_7  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_8  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_9  inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_10 inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbp_11 inbp sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_0  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_1  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_2  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_3  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_4  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_5  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_6  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_7  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_8  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_9  inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_10 inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrbn_11 inbn sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37

* Feedback
xrfp_0  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_1  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_2  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_3  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_4  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_5  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_6  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_7  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_8  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_9  outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_10 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_11 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_12 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_13 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_14 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_15 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfp_16 outn sump vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_0  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_1  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_2  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_3  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_4  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_5  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_6  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_7  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_8  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_9  outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_10 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_11 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_12 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_13 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_14 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_15 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37
xrfn_16 outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=72.37

* 0.5 pF: feedback pole near 320 MHz, a lead in the loop only
xcf_p outn sump sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcf_n outp sumn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* 20 kohm each, 0.1 pF across each to cancel the pole at the sense gate
xrs_p   outp cm   vss sky130_fd_pr__res_high_po w=0.69 l=41.07
xrs_n   outn cm   vss sky130_fd_pr__res_high_po w=0.69 l=41.07
xcs_p outp cm   sky130_fd_pr__cap_mim_m3_1 w=7.1  l=7.1
xcs_n outn cm   sky130_fd_pr__cap_mim_m3_1 w=7.1  l=7.1
* W 21.7 um: a quarter of the tail. The outputs sit from -5.6 mV (ff_hot) to
* +3.5 mV (ss_cold) off vcm in sum_loop
xmcmtail   ctail  ibias   vdd   vdd sky130_fd_pr__pfet_01v8     w=21.7 l=0.5  nf=4  ad=3.15 as=4.72 pd=1.16 ps=12.8
* lvt, W 18 um, gm/ID near 10. With 9 um (gm/ID 8) the outputs sat 10.5 mV
* below vcm at sf, 1.98 V and 85 C, and the common-mode margin falls only to
* about 60 deg at 18 um
xmcmsense  cmfb   cm      ctail vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=0.5  nf=4  ad=2.61 as=3.92 pd=1.16 ps=12.6
xmcmref    cmdump vcm     ctail vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=0.5  nf=4  ad=2.61 as=3.92 pd=1.16 ps=12.6
* W 7 um: loads mirror it 4 x, dummy keeps the pair's Vds equal
xmcmdiode  cmfb   cmfb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=7    l=0.3  nf=1  ad=2.03 as=2.03 pd=7.58 ps=7.58
xmcmdump   cmdump cmdump  vss   vss sky130_fd_pr__nfet_01v8_lvt w=7    l=0.3  nf=1  ad=2.03 as=2.03 pd=7.58 ps=7.58

* ------------------------------------------------------------------------------
* Clamp and power-down
* ------------------------------------------------------------------------------
* clamp is high while cmfb_en is low
xminv_n    clamp  cmfb_en vss   vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xminv_p    clamp  cmfb_en vdd   vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=2.58 ps=2.58
* W 5 um: outputs held below 10 mV against the output sources
xmclamp_p  outp   clamp   vss   vss sky130_fd_pr__nfet_01v8     w=5    l=0.15 nf=1  ad=1.45 as=1.45 pd=5.58 ps=5.58
xmclamp_n  outn   clamp   vss   vss sky130_fd_pr__nfet_01v8     w=5    l=0.15 nf=1  ad=1.45 as=1.45 pd=5.58 ps=5.58
* mirror gates to VSS while clamped
xmoffcm    cmfb   clamp   vss   vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoffdump  cmdump clamp   vss   vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
* power-down pulls every PMOS gate and both x1 nodes to VDD
xmoffbias  ibias  bias_en vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoff_p    x1p    bias_en vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoff_n    x1n    bias_en vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw_sump sump vss 40f
cw_sumn sumn vss 40f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_x1p  x1p  vss 10f
cw_x1n  x1n  vss 10f
cw_cm   cm   vss 5f

.ends rx_summer
