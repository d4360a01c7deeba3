gaucorr OTA gain-bandwidth and CTIA loop margin in both phases
* ------------------------------------------------------------------
* ota_loop.sp  OTA GBW, CTIA differential loop, integrate and reset
* ------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice
.include ../spice/gaucorr_ota.spice
.include ../spice/gaucorr_cmfb.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supply and the output load of one side
* ------------------------------------------------------------------

vdd       vdd       0         {vdd}

* C_S behind a transmission gate, with 50 fF of wire. Cf is placed by
* each fixture because it closes the loop.
.subckt output_load out vdd
xgate_n   out       vdd       cs        0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_p   out       0         cs        vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs       cs        0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22         ; C_S 1 pF
cwire     out       0         50f                                  ; 300 um of met2 to CDS and CMFB
.ends output_load

* ------------------------------------------------------------------
* Fixture g: open-loop gain with the CTIA's output load
* ------------------------------------------------------------------

* The loop is closed at DC through 1 GOhm and opened above 1 Hz,
* where 1 F capacitors drive the inputs. Cf returns to a replica summing
* node, so the output sees Cf in series with the bus capacitance.
iref_g    vdd       iref_g    10u
rref_g    vdd       iref_g    10meg
xbias_g   iref_g    vcm_g     vbn_g     vbp_g     vdd  0  gaucorr_bias
xota_g    in_pg     in_ng     out_pg    out_ng    ctl_g  vbn_g  vbp_g  vdd  0  gaucorr_ota
xcmfb_g   out_pg    out_ng    vcm_g     ctl_g     vbn_g  vbp_g  vdd  0     gaucorr_cmfb
cw_ctl_g  ctl_g     0         20f                                  ; cm_ctrl wire, 100 um of met1
xcf_pg    rsum_pg   out_pg    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87   ; Cf 1.6 pF
xcf_ng    rsum_ng   out_ng    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
cbus_pg   rsum_pg   0         9.6p                                 ; 8 pF detectors, 1.6 pF pair, switches and wire
cbus_ng   rsum_ng   0         9.6p
rrs_pg    rsum_pg   0         1g
rrs_ng    rsum_ng   0         1g
xload_pg  out_pg    vdd       output_load
xload_ng  out_ng    vdd       output_load
rfb_ng    out_pg    in_ng     1g
rfb_pg    out_ng    in_pg     1g
cin_pg    in_pg     drv_pg    1
cin_ng    in_ng     drv_ng    1
vdrv_pg   drv_pg    0         dc 0 ac 0.5
vdrv_ng   drv_ng    0         dc 0 ac -0.5

* ------------------------------------------------------------------
* Fixture i: CTIA, integrating phase
* ------------------------------------------------------------------

* The differential loop is broken at the OTA outputs by Tian's method,
* driven antisymmetrically so the common-mode loop stays quiet. The
* summing nodes get a 1 GOhm bench-only DC path.
iref_i    vdd       iref_i    10u
rref_i    vdd       iref_i    10meg
xbias_i   iref_i    vcm_i     vbn_i     vbp_i     vdd  0  gaucorr_bias
xota_i    sum_ni    sum_pi    ota_pi    ota_ni    ctl_i  vbn_i  vbp_i  vdd  0  gaucorr_ota
xcmfb_i   out_pi    out_ni    vcm_i     ctl_i     vbn_i  vbp_i  vdd  0     gaucorr_cmfb
cw_ctl_i  ctl_i     0         20f
vinj_pi   out_pi    ota_pi    dc 0 ac 1
vinj_ni   out_ni    ota_ni    dc 0 ac -1
iinj_pi   0         out_pi    dc 0 ac 0
iinj_ni   0         out_ni    dc 0 ac 0
xcf_pi    sum_pi    out_pi    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
xcf_ni    sum_ni    out_ni    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
cbus_pi   sum_pi    0         9.24p                                ; 8 pF detectors, 1.24 pF switches and bus wire
cbus_ni   sum_ni    0         9.24p
rdc_pi    out_pi    sum_pi    1g
rdc_ni    out_ni    sum_ni    1g
xload_pi  out_pi    vdd       output_load
xload_ni  out_ni    vdd       output_load

* ------------------------------------------------------------------
* Fixture r: CTIA, reset phase
* ------------------------------------------------------------------

* Cf is shorted through 65 kOhm of poly and a closed transmission
* gate, which puts a zero at 1/(2 pi R Cf) under the crossover.
iref_r    vdd       iref_r    10u
rref_r    vdd       iref_r    10meg
xbias_r   iref_r    vcm_r     vbn_r     vbp_r     vdd  0  gaucorr_bias
xota_r    sum_nr    sum_pr    ota_pr    ota_nr    ctl_r  vbn_r  vbp_r  vdd  0  gaucorr_ota
xcmfb_r   out_pr    out_nr    vcm_r     ctl_r     vbn_r  vbp_r  vdd  0     gaucorr_cmfb
cw_ctl_r  ctl_r     0         20f
vinj_pr   out_pr    ota_pr    dc 0 ac 1
vinj_nr   out_nr    ota_nr    dc 0 ac -1
iinj_pr   0         out_pr    dc 0 ac 0
iinj_nr   0         out_nr    dc 0 ac 0
xcf_pr    sum_pr    out_pr    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
xcf_nr    sum_nr    out_nr    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
cbus_pr   sum_pr    0         9.24p
cbus_nr   sum_nr    0         9.24p
xrr_pr    out_pr    rst_pr    0    sky130_fd_pr__res_high_po_0p35 l=65  ; 65 kOhm reset resistor
xrr_nr    out_nr    rst_nr    0    sky130_fd_pr__res_high_po_0p35 l=65
xrgn_pr   rst_pr    vdd       sum_pr    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgp_pr   rst_pr    0         sum_pr    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgn_nr   rst_nr    vdd       sum_nr    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgp_nr   rst_nr    0         sum_nr    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pr  out_pr    vdd       output_load
xload_nr  out_nr    vdd       output_load

.control
set num_threads=1
save out_pg out_ng in_pg in_ng vcm_g out_pi out_ni sum_pi sum_ni vcm_i vinj_pi#branch vinj_ni#branch
+    out_pr out_nr sum_pr sum_nr vcm_r vinj_pr#branch vinj_nr#branch

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------

op
let op_ok = 1
if abs((v(out_pg) + v(out_ng)) / 2 - v(vcm_g)) > 0.05 | abs(v(out_pg) - v(out_ng)) > 0.02
  let op_ok = 0
end
if abs((v(sum_pi) + v(sum_ni)) / 2 - v(vcm_i)) > 0.05 | abs((v(out_pi) + v(out_ni)) / 2 - v(vcm_i)) > 0.05
  let op_ok = 0
end
if abs((v(sum_pr) + v(sum_nr)) / 2 - v(vcm_r)) > 0.05 | abs((v(out_pr) + v(out_nr)) / 2 - v(vcm_r)) > 0.05
  let op_ok = 0
end
echo "op_ok = $&op_ok"

* ------------------------------------------------------------------
* Open-loop gain and the two loop gains, Tian's two runs
* ------------------------------------------------------------------

ac dec 40 1m 1g
let a_ol = (v(out_pg) - v(out_ng)) / (v(in_pg) - v(in_ng))
let vi1 = (v(out_pi) - v(out_ni)) / 2
let ii1 = (i(vinj_pi) - i(vinj_ni)) / 2
let vr1 = (v(out_pr) - v(out_nr)) / 2
let ir1 = (i(vinj_pr) - i(vinj_nr)) / 2
alter vinj_pi acmag=0
alter vinj_ni acmag=0
alter vinj_pr acmag=0
alter vinj_nr acmag=0
alter iinj_pi acmag=1
alter iinj_ni acmag=-1
alter iinj_pr acmag=1
alter iinj_nr acmag=-1
ac dec 40 1m 1g
let vi2 = (v(out_pi) - v(out_ni)) / 2
let ii2 = (i(vinj_pi) - i(vinj_ni)) / 2
let vr2 = (v(out_pr) - v(out_nr)) / 2
let ir2 = (i(vinj_pr) - i(vinj_nr)) / 2
let ti = -1 / (1 - 1 / (2 * (ac1.ii1 * vi2 - ac1.vi1 * ii2) + ac1.vi1 + ii2))
let tr = -1 / (1 - 1 / (2 * (ac1.ir1 * vr2 - ac1.vr1 * ir2) + ac1.vr1 + ir2))
let a_db = db(ac1.a_ol)
let ti_db = db(ti)
let tr_db = db(tr)
let ti_deg = 180 / pi * cph(ti)
let tr_deg = 180 / pi * cph(tr)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* Both loop gains are positive and real at 1 mHz, so each margin is
* 180 degrees plus the continuous phase at unity gain. GBW is taken
* from the open-loop gain at 100 kHz, on the single-pole slope.
meas ac a_100k find a_db at=100k
meas ac fc_int when ti_db=0 fall=1
meas ac fc_rst when tr_db=0 fall=1
meas ac phase_int find ti_deg at=fc_int
meas ac phase_rst find tr_deg at=fc_rst
let gbw_mhz = 0.1 * 10^(a_100k / 20)
let gain_dc_db = a_db[0]
let phase_dc_int_deg = ti_deg[0]
let phase_dc_rst_deg = tr_deg[0]
let crossover_int_mhz = fc_int / 1e6
let crossover_rst_mhz = fc_rst / 1e6
let phase_margin_int_deg = 180 + phase_int
let phase_margin_rst_deg = 180 + phase_rst
let phase_margin_deg = phase_margin_int_deg
if phase_margin_rst_deg < phase_margin_int_deg
  let phase_margin_deg = phase_margin_rst_deg
end
if op1.op_ok < 1 | abs(phase_dc_int_deg) > 10 | abs(phase_dc_rst_deg) > 10
  let phase_margin_deg = 0
end
echo "gain_dc_db = $&gain_dc_db"
echo "gbw_mhz = $&gbw_mhz"
echo "crossover_int_mhz = $&crossover_int_mhz"
echo "crossover_rst_mhz = $&crossover_rst_mhz"
echo "phase_margin_int_deg = $&phase_margin_int_deg"
echo "phase_margin_rst_deg = $&phase_margin_rst_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
