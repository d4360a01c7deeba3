* ------------------------------------------------------------------
* gaucorr_cmfb.spice  differential-difference common-mode feedback
* ------------------------------------------------------------------

.subckt gaucorr_cmfb out_p out_n vcm cm_ctrl vbn vbp vdd vss

* ------------------------------------------------------------------
* vcm follower
* ------------------------------------------------------------------

* vcm comes from a 0.5 MOhm divider and must see only gates. The
* attenuators below return to this copy, which carries their current
* while the outputs are away from vcm (start-up, overload). A
* single-stage follower (20 kOhm out) leaves the CTIA operating point
* beyond Newton's reach at slow_cold, so the follower has two stages.
xfol_tail  fol_src  vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; 5 uA
xfol_in    fol_out  vcm      fol_src  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfol_fb    fol_dio  vcm_copy fol_src  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfol_dio   fol_dio  fol_dio  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfol_mir   fol_out  fol_dio  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfol_drv   vcm_copy fol_out  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; density of xfol_dio, no systematic offset
xfol_snk   vcm_copy vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; 5 uA
xfol_cc    vcm_copy fol_cz                 sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                ; 1.5 pF, 4 MHz closed loop
xfol_rz    fol_cz   fol_out  vss           sky130_fd_pr__res_high_po_0p35 l=20                                 ; 21 kOhm, cancels the right-half-plane zero

* ------------------------------------------------------------------
* Input attenuators, 1/5 towards vcm
* ------------------------------------------------------------------

* tap = vcm + (out - vcm) / 5 keeps each sense pair within +/-0.12 V
* for out - vcm of +/-0.6 V. No current flows at balance. The
* capacitors are 2:3 against the resistors' 1:4, which puts a lead of
* about 10 degrees near 1.5 MHz, at the loop's crossover (the tap holds
* about 100 fF of gate and wiring besides). All have their top plates on
* the tap, so the bottom plates' substrate capacitance loads out and
* vcm_copy rather than the tap.
xrt_p      out_p    tap_p    vss           sky130_fd_pr__res_high_po_0p35 l=800                                ; 800 kOhm, 1 MOhm load on out_p
xrb_p      tap_p    vcm_copy vss           sky130_fd_pr__res_high_po_0p35 l=200                                ; 200 kOhm
xct_p      tap_p    out_p                  sky130_fd_pr__cap_mim_m3_1 w=7  l=14                                ; 200 fF
xcb_p      tap_p    vcm_copy               sky130_fd_pr__cap_mim_m3_1 w=7  l=21                                ; 300 fF
xrt_n      out_n    tap_n    vss           sky130_fd_pr__res_high_po_0p35 l=800
xrb_n      tap_n    vcm_copy vss           sky130_fd_pr__res_high_po_0p35 l=200
xct_n      tap_n    out_n                  sky130_fd_pr__cap_mim_m3_1 w=7  l=14
xcb_n      tap_n    vcm_copy               sky130_fd_pr__cap_mim_m3_1 w=7  l=21

* ------------------------------------------------------------------
* Sense pairs, one per output
* ------------------------------------------------------------------

* 21 kOhm of degeneration keeps each pair linear, with both halves
* above 20 % of the tail, over +/-0.12 V (out - vcm of +/-0.6 V) at
* slow_cold. The 1/5 attenuation multiplies the pairs' offset and any
* difference of their drain currents by five at the output.
xtail_a    src_a    vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; 5 uA a pair, Vds 0.2 V at slow_cold
xtail_b    src_b    vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsense_p   sdrn     tap_p    deg_p    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 um2; more loads the tap and costs CM margin
xref_a     rdrn     vcm_copy deg_ra   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsense_n   sdrn     tap_n    deg_n    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_b     rdrn     vcm_copy deg_rb   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdeg_p     deg_p    src_a    vss           sky130_fd_pr__res_high_po_0p35 l=20
xdeg_ra    deg_ra   src_a    vss           sky130_fd_pr__res_high_po_0p35 l=20
xdeg_n     deg_n    src_b    vss           sky130_fd_pr__res_high_po_0p35 l=20
xdeg_rb    deg_rb   src_b    vss           sky130_fd_pr__res_high_po_0p35 l=20

* ------------------------------------------------------------------
* Load mirror and output
* ------------------------------------------------------------------

* The reference halves are mirrored onto cm_ctrl, where the sense
* halves pull down, so cm_ctrl rises when the output common mode falls
* below vcm. With the outputs at ground all of both tails is mirrored
* up and cm_ctrl goes to the rail, which turns the OTA sinks hard on.
*
* cm_ctrl sits 0.3 V above the mirror diode at slow_cold and 0.35 V
* below it at fast_hot. Native cascodes with their gates on cm_ctrl
* hold both pairs' drains one native Vgs below it, so the pairs see
* equal drains at every corner (the error fell from 21 to 6 mV).
xcas_s     cm_ctrl  cm_ctrl  sdrn     vss  sky130_fd_pr__nfet_03v3_nvt w=4  l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; 0.28 V Vgs at slow_cold
xcas_r     ref_drn  cm_ctrl  rdrn     vss  sky130_fd_pr__nfet_03v3_nvt w=4  l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* W/L of 4 keeps the diode above the reference cascode at slow_cold,
* and 15 kOhm source resistors (75 mV) cut the mirror's share of the
* mismatch.
xmir_in    ref_drn  ref_drn  mdeg_in  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmir_out   cm_ctrl  ref_drn  mdeg_out vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdeg_in   vdd      mdeg_in  vss           sky130_fd_pr__res_high_po_0p35 l=14.5                               ; 15 kOhm
xmdeg_out  vdd      mdeg_out vss           sky130_fd_pr__res_high_po_0p35 l=14.5

* ------------------------------------------------------------------
* Loop compensation
* ------------------------------------------------------------------

* cm_ctrl is a high-impedance node, so the loop has two integrators,
* this one and the OTA's Miller capacitor. The series R and C put a
* zero near 400 kHz, under the 1.4 to 2.3 MHz crossover. R also sets
* the crossover, and with the attenuator's lead 70 kOhm gives the best
* worst corner.
xrc        cm_ctrl  comp     vss           sky130_fd_pr__res_high_po_0p35 l=70                                 ; 70 kOhm
xcc        comp     vss                    sky130_fd_pr__cap_mim_m3_1 w=51.96 l=51.96                          ; 5.6 pF

.ends gaucorr_cmfb
