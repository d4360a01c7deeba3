* ------------------------------------------------------------------
* gaucorr_cds.spice  CTIA feedback, reset path and CDS samples
* ------------------------------------------------------------------

.subckt gaucorr_cds sum_p sum_n ctia_p ctia_n ctia_rst ctia_rst_b
+ shr shr_b shs shs_b vr_p vr_n vs_p vs_n vdd vss

* ------------------------------------------------------------------
* Integration capacitors
* ------------------------------------------------------------------

* 16 units of 100 fF a side (1.60 pF, 1.39 to 1.83 pF over the cap
* corners). The top plate (c0) sits on the summing node, so the met3
* bottom plate and its substrate capacitance load the output instead.

* Cf, positive side
xcf_p00      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p01      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p02      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p03      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p04      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p05      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p06      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p07      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p08      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p09      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p10      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p11      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p12      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p13      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p14      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_p15      sum_p      ctia_p     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* Cf, negative side
xcf_n00      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n01      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n02      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n03      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n04      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n05      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n06      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n07      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n08      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n09      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n10      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n11      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n12      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n13      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n14      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcf_n15      sum_n      ctia_n     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* ------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------

* The gate sits on the summing-node side, which stays at vcm in every
* phase, so its resistance and R Cf do not move with the output level.

xr_rst_p     ctia_p     rst_mid_p   vss        sky130_fd_pr__res_high_po_0p35  l=69  ; 69.6 k at tt, R Cf 89 ns (fast_hot) to 141 ns (slow_cold)
xn_rst_p     rst_mid_p  ctia_rst    sum_p      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.35  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  ; 2.7 k at most from 0.3 V to 1.4 V
xp_rst_p     rst_mid_p  ctia_rst_b  sum_p      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

xr_rst_n     ctia_n     rst_mid_n   vss        sky130_fd_pr__res_high_po_0p35  l=69
xn_rst_n     rst_mid_n  ctia_rst    sum_n      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.35  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp_rst_n     rst_mid_n  ctia_rst_b  sum_n      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------
* Sample gates
* ------------------------------------------------------------------

* C_R and C_S track a ramping output, so each held level lags by the
* slope times 2 Ron times the floating 0.6 pF. An lvt NMOS sits near threshold at mid-rail
* at slow_cold and bends that lag across the swing (about 1% of full
* scale), so the NMOS is the native nfet_03v3_nvt. L 0.8 keeps it off,
* under 1 pA at fast_hot with 0.5 V on a terminal.
*
* In the integrating phase the outputs carry the supply tone as common
* mode (-11 dB at 16 MHz at slow_cold), and a gate whose Ron differs
* between the output at vcm + 0.39 V and at vcm - 0.39 V passes it to the
* held nodes unequally. The PMOS is sized so that the two ends match at
* slow_cold, where it is weakest (within 125 Ohm, and 240 Ohm the other
* way at tt and fast_hot), and both devices are wide enough that the
* rest stays under the amplifier's own differential tone. Do not widen
* the PMOS further: near threshold at the low end at slow_cold, it bends
* the CDS value of a ramp (0.52% of a cell here, 0.19% at 3 um).
*
* Half-width dummies on the held side take back the channel charge. They
* need fast edges close together, so both drivers are inv_8.

* C_R, reset level, positive side
xn_shr_p     ctia_p     shr         vr_p       vss  sky130_fd_pr__nfet_03v3_nvt  w=4     l=0.8   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  ; Ron 0.6 to 1.06 k over vcm +- 0.4 V, every corner
xp_shr_p     ctia_p     shr_b       vr_p       vdd  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58 ; ends of the swing within 125 Ohm at slow_cold
xnd_shr_p    vr_p       shr_b       vr_p       vss  sky130_fd_pr__nfet_03v3_nvt  w=2     l=0.8   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  ; dummy, half width
xpd_shr_p    vr_p       shr         vr_p       vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58  ; dummy, half width

* C_S, signal level, positive side
xn_shs_p     ctia_p     shs         vs_p       vss  sky130_fd_pr__nfet_03v3_nvt  w=4     l=0.8   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp_shs_p     ctia_p     shs_b       vs_p       vdd  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
xnd_shs_p    vs_p       shs_b       vs_p       vss  sky130_fd_pr__nfet_03v3_nvt  w=2     l=0.8   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpd_shs_p    vs_p       shs         vs_p       vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58

* C_R, reset level, negative side
xn_shr_n     ctia_n     shr         vr_n       vss  sky130_fd_pr__nfet_03v3_nvt  w=4     l=0.8   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp_shr_n     ctia_n     shr_b       vr_n       vdd  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
xnd_shr_n    vr_n       shr_b       vr_n       vss  sky130_fd_pr__nfet_03v3_nvt  w=2     l=0.8   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpd_shr_n    vr_n       shr         vr_n       vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58

* C_S, signal level, negative side
xn_shs_n     ctia_n     shs         vs_n       vss  sky130_fd_pr__nfet_03v3_nvt  w=4     l=0.8   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp_shs_n     ctia_n     shs_b       vs_n       vdd  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
xnd_shs_n    vs_n       shs_b       vs_n       vss  sky130_fd_pr__nfet_03v3_nvt  w=2     l=0.8   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpd_shs_n    vs_n       shs         vs_n       vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58

* ------------------------------------------------------------------
* Sample capacitors, floating between the sides
* ------------------------------------------------------------------

* A capacitor from each side to ground turns the common-mode supply
* tone at the outputs into a differential one wherever the two gates'
* Ron differ (44 dB at slow_cold with 0.39 V of swing). A floating
* capacitor carries no common-mode current, so Ron mismatch no longer
* matters. Six 100 fF units across hold less kT/C than the two 1 pF
* sides they replace (0.5 pF differential).
* Half the units put their top plate on each side.

* C_R, reset level
xcr_0        vr_p       vr_n       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcr_1        vr_n       vr_p       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcr_2        vr_p       vr_n       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcr_3        vr_n       vr_p       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcr_4        vr_p       vr_n       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcr_5        vr_n       vr_p       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* C_S, signal level
xcs_0        vs_p       vs_n       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcs_1        vs_n       vs_p       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcs_2        vs_p       vs_n       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcs_3        vs_n       vs_p       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcs_4        vs_p       vs_n       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcs_5        vs_n       vs_p       sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* Common-mode hold, 300 fF from each held node to ground. With the
* floating capacitors alone the held nodes' common mode is set by their
* parasitics, so each gate opening stepped it by about 160 mV and the
* CDS value of a ten-cell ramp bent by 0.87% of a cell's full scale.
* These bring that to 0.04% and cost under 2 dB of supply rejection.
xgr_p0       vr_p       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgr_p1       vr_p       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgr_p2       vr_p       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgr_n0       vr_n       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgr_n1       vr_n       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgr_n2       vr_n       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgs_p0       vs_p       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgs_p1       vs_p       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgs_p2       vs_p       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgs_n0       vs_n       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgs_n1       vs_n       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xgs_n2       vs_n       vss        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

.ends gaucorr_cds
