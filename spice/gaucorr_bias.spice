* ------------------------------------------------------------------
* gaucorr_bias.spice  low-voltage cascode bias and vcm reference
* ------------------------------------------------------------------

.subckt gaucorr_bias iref vcm vbn vbp vdd vss

* ------------------------------------------------------------------
* NMOS reference, fed by iref
* ------------------------------------------------------------------

* iref enters at the cascode gates and drops 10 uA x 30 kOhm to vbn. The
* reference drain then sits at that drop less the cascode's body effect,
* inside the 0.2 to 0.3 V range of the users' current sources.
xrn_shift  iref  vbn   vss        sky130_fd_pr__res_high_po_0p35 l=29.3                                     ; 30 kOhm, mn_ref Vds 0.25 V at tt
xmn_cas    vbn   iref  nref  vss  sky130_fd_pr__nfet_01v8     w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit size, Vgs tracks mn_ref
xmn_ref    nref  vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit NMOS of the vbn contract

* ------------------------------------------------------------------
* PMOS reference, fed by a copy of iref
* ------------------------------------------------------------------

* At slow_cold vbp is only 0.38 V, so the copy cascode runs at 0.11 V
* (weak inversion, 4 Ut is 80 mV). The line stays within 1 % down to 1.50 V.
xmp_ref    pref  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit PMOS of the vbp contract
xmp_cas    vbp   vcp   pref  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT keeps vcp at 0.45 V at slow_cold
xmn_pcas   vbp   iref  np    vss  sky130_fd_pr__nfet_01v8     w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches mn_cas, np follows nref
xmn_pcopy  np    vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA copy

* ------------------------------------------------------------------
* PMOS cascode gate, replica of xmp_cas
* ------------------------------------------------------------------

* The replica source sits 10 uA x 25 kOhm below vdd with the same body
* bias as xmp_cas, so the drain of xmp_ref copies that drop. A shared
* drop cannot be made with the reference's own high-threshold devices,
* whose cascode gate would fall to 0.07 V at slow_cold.
xrp_shift  vdd   prep  vss        sky130_fd_pr__res_high_po_0p35 l=24.3                                     ; 25 kOhm, mp_ref Vsd 0.25 V at tt
xmp_rep    vcp   vcp   prep  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp_cas
xmn_rcas   vcp   iref  nrep  vss  sky130_fd_pr__nfet_01v8     w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_rcopy  nrep  vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA copy

* ------------------------------------------------------------------
* Bias line bypass
* ------------------------------------------------------------------

* vbp is held to vdd and vbn to vss against clock edges. At 1 MHz the
* reference's own gm still sets how closely vbp follows vdd (-50 dB at tt).
xcbn_1     vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               ; 1 pF
xcbn_2     vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               ; 1 pF
xcbp_1     vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               ; 1 pF
xcbp_2     vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               ; 1 pF

* ------------------------------------------------------------------
* vcm divider, 12 units over 13, and low-pass
* ------------------------------------------------------------------

* The divider's own 499 kOhm Thevenin resistance is the filter resistor,
* so vcm must see only gates.
xrtop_1    vdd   top1  vss   sky130_fd_pr__res_high_po_0p35 l=79.3                                          ; 80 kOhm unit, 0.9 uA in the divider
xrtop_2    top1  top2  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_3    top2  top3  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_4    top3  top4  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_5    top4  top5  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_6    top5  top6  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_7    top6  top7  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_8    top7  top8  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_9    top8  top9  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_10   top9  top10 vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_11   top10 top11 vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrtop_12   top11 vcm   vss   sky130_fd_pr__res_high_po_0p35 l=79.3

xrbot_1    vcm   bot1  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_2    bot1  bot2  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_3    bot2  bot3  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_4    bot3  bot4  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_5    bot4  bot5  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_6    bot5  bot6  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_7    bot6  bot7  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_8    bot7  bot8  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_9    bot8  bot9  vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_10   bot9  bot10 vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_11   bot10 bot11 vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_12   bot11 bot12 vss   sky130_fd_pr__res_high_po_0p35 l=79.3
xrbot_13   bot12 vss   vss   sky130_fd_pr__res_high_po_0p35 l=79.3

xcvcm_1    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               ; 0.98 pF unit, tau 2.0 us, 22 dB at 1 MHz
xcvcm_2    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm_3    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm_4    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends gaucorr_bias
