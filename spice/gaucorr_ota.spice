* ------------------------------------------------------------------
* gaucorr_ota.spice  two-stage fully differential Miller OTA
* ------------------------------------------------------------------

.subckt gaucorr_ota in_p in_n out_p out_n cm_ctrl vbn vbp vdd vss

* ------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------

* in_p pulls gate_p down, which drives out_p up, so out_p - out_n
* follows in_p - in_n with positive gain.
xtail     tail    vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=52 l=1    nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 ; 68 uA, Vds 0.22 V at slow_cold
xin_p     casc_p  in_p    tail    vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=1    nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58 ; gm1 670 uS at 31 uA, Cc sets the noise
xin_n     casc_n  in_n    tail    vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=1    nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58 ; 80 um2 keeps flicker under 1 % after CDS

* The steering devices carry the tail current into the cascodes while the
* summing nodes are below the pair's range at power-up. Without them the
* cascode sources float, the Miller capacitors lose their return and the
* output common mode rings near 13 MHz. With the pair working they sit
* below threshold and pass under 3 nA at every corner.
xsteer_p  casc_p  vbn     tail    vss  sky130_fd_pr__nfet_01v8     w=8  l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58  ; as two fingers of 4
xsteer_n  casc_n  vbn     tail    vss  sky130_fd_pr__nfet_01v8     w=8  l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------
* Cascodes, loads and common-mode sinks
* ------------------------------------------------------------------

* The LVT pair alone has a gm/gds near 60, too little for 70 dB at the
* output extremes, so it is cascoded. The loads carry more than half
* the tail even when a rail input raises the tail current by its
* channel-length modulation, so the rail states cannot hold.
xcas_p    gate_p  vcas    casc_p  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5  nf=1 ad=6.96  as=6.96  pd=48.58  ps=48.58  ; density of xcb_diode
xcas_n    gate_n  vcas    casc_n  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5  nf=1 ad=6.96  as=6.96  pd=48.58  ps=48.58
xload_p   gate_p  vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=64 l=1    nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 40 uA, 1.18 x half the tail
xload_n   gate_n  vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=64 l=1    nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xsink_p   gate_p  cm_ctrl vss     vss  sky130_fd_pr__nfet_01v8     w=2  l=3    nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   ; 9 uA held, over 50 uA with cm_ctrl high
xsink_n   gate_n  cm_ctrl vss     vss  sky130_fd_pr__nfet_01v8     w=2  l=3    nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------
* Cascode gate, tracking the tail node
* ------------------------------------------------------------------

* vcas sits one cascode Vgs plus 5 uA x 40 kOhm above the tail, so the
* pair keeps 0.2 V of Vds wherever vcm and the corner put the tail.
* The 5 uA returns through the tail and is counted in it.
xcb_src   vcas    vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8  l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58  ; 5 uA
xcb_diode vcas    vcas    cb_mid  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
xcb_shift cb_mid  tail    vss          sky130_fd_pr__res_high_po_0p35 l=40                                           ; 40 kOhm, pair Vds 0.2 V

* ------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------

* LVT drivers: a pfet_01v8 needs 1.24 V of Vsg at slow_cold, which
* would leave the first stage 0.38 V. L = 0.75 keeps Vsg at 0.3 V or
* more at fast_hot, so the loads stay saturated there.
xdrv_p    out_p   gate_p  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=90 l=0.75 nf=1 ad=26.1  as=26.1  pd=180.58 ps=180.58 ; gm2 0.75 mS
xdrv_n    out_n   gate_n  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=90 l=0.75 nf=1 ad=26.1  as=26.1  pd=180.58 ps=180.58
xsnk_p    out_p   vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=48 l=1    nf=1 ad=13.92 as=13.92 pd=96.58  ps=96.58  ; 66 uA, p2 near 35 MHz with the CTIA load
xsnk_n    out_n   vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=48 l=1    nf=1 ad=13.92 as=13.92 pd=96.58  ps=96.58

* ------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------

* Cc returns to the cascode source, a low-impedance node held to ground
* by the input pair, not to the driver gate. At 1 MHz a gate-side Cc
* makes the driver a diode to VDD and the outputs follow VDD at -3 dB;
* from the cascode node the output common-mode tone falls below -40 dB.
* The feed-forward zero goes too, so no nulling resistor is needed.
xcc_p     out_p   casc_p               sky130_fd_pr__cap_mim_m3_1 w=46 l=46                                          ; 4.4 pF
xcc_n     out_n   casc_n               sky130_fd_pr__cap_mim_m3_1 w=46 l=46

.ends gaucorr_ota
