gaucorr common-mode loop gain of OTA and CMFB, integrating phase
* ------------------------------------------------------------------
* cmfb_stb.sp  common-mode loop margin at vcm and at full swing
* ------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice
.include ../spice/gaucorr_ota.spice
.include ../spice/gaucorr_cmfb.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------

vdd       vdd       0         {vdd}

* ------------------------------------------------------------------
* Copy a: outputs at vcm
* ------------------------------------------------------------------

* The loop is broken at cm_ctrl by Tian's method: a series voltage
* source and a shunt current source, each driven in its own AC run.
* cm_ctrl is a single node common to both sides, so this is the whole
* common-mode loop with the differential path left closed.
iref_a    vdd       iref_a    10u
rref_a    vdd       iref_a    10meg
xbias_a   iref_a    vcm_a     vbn_a     vbp_a     vdd  0  gaucorr_bias

xota_a    sum_na    sum_pa    out_pa    out_na    ctl_ota_a  vbn_a  vbp_a  vdd  0  gaucorr_ota
xcmfb_a   out_pa    out_na    vcm_a     ctl_a     vbn_a      vbp_a  vdd    0     gaucorr_cmfb
vinj_a    ctl_a     ctl_ota_a dc 0 ac 1
iinj_a    0         ctl_a     dc 0 ac 0
cw_ctl_a  ctl_ota_a 0         20f                                  ; cm_ctrl wire, 100 um of met1

* feedback capacitors and summing nodes
xcf_pa    sum_pa    out_pa    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87   ; Cf 1.6 pF
xcf_na    sum_na    out_na    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
cbus_pa   sum_pa    0         9.24p                                ; 8 pF detectors, 1.24 pF switches and bus wire
cbus_na   sum_na    0         9.24p
rdc_pa    out_pa    sum_pa    1g                                   ; bench-only DC path
rdc_na    out_na    sum_na    1g

* signal sample capacitor behind its gate, and output wire
xgn_pa    out_pa    vdd       cs_pa     0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp_pa    out_pa    0         cs_pa     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_pa    cs_pa     0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22         ; C_S 1 pF
xgn_na    out_na    vdd       cs_na     0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp_na    out_na    0         cs_na     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_na    cs_na     0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_pa     out_pa    0         50f                                  ; 300 um of met2 to CDS and CMFB
cw_na     out_na    0         50f

* ------------------------------------------------------------------
* Copy b: outputs held at vcm +/- 0.5 V
* ------------------------------------------------------------------

* 0.5 nA through each 1 GOhm DC path holds ctia_p 0.5 V above its
* summing node and ctia_n 0.5 V below, with the summing nodes at vcm.
iref_b    vdd       iref_b    10u
rref_b    vdd       iref_b    10meg
xbias_b   iref_b    vcm_b     vbn_b     vbp_b     vdd  0  gaucorr_bias

xota_b    sum_nb    sum_pb    out_pb    out_nb    ctl_ota_b  vbn_b  vbp_b  vdd  0  gaucorr_ota
xcmfb_b   out_pb    out_nb    vcm_b     ctl_b     vbn_b      vbp_b  vdd    0     gaucorr_cmfb
vinj_b    ctl_b     ctl_ota_b dc 0 ac 1
iinj_b    0         ctl_b     dc 0 ac 0
cw_ctl_b  ctl_ota_b 0         20f

xcf_pb    sum_pb    out_pb    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
xcf_nb    sum_nb    out_nb    sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
cbus_pb   sum_pb    0         9.24p
cbus_nb   sum_nb    0         9.24p
rdc_pb    out_pb    sum_pb    1g
rdc_nb    out_nb    sum_nb    1g
iswing_p  sum_pb    0         0.5n
iswing_n  0         sum_nb    0.5n

xgn_pb    out_pb    vdd       cs_pb     0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp_pb    out_pb    0         cs_pb     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_pb    cs_pb     0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xgn_nb    out_nb    vdd       cs_nb     0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp_nb    out_nb    0         cs_nb     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_nb    cs_nb     0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_pb     out_pb    0         50f
cw_nb     out_nb    0         50f

.control
set num_threads=1
save out_pa out_na sum_pa sum_na vcm_a ctl_a vinj_a#branch
+    out_pb out_nb sum_pb sum_nb vcm_b ctl_b vinj_b#branch

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------

* A failed operating point falls back to a transient one, so the
* summing nodes, the output common mode and the held swing are checked
* before the loop gain is read.
op
let op_ok = 1
if abs((v(sum_pa) + v(sum_na)) / 2 - v(vcm_a)) > 0.05 | abs((v(out_pa) + v(out_na)) / 2 - v(vcm_a)) > 0.05
  let op_ok = 0
end
if abs((v(sum_pb) + v(sum_nb)) / 2 - v(vcm_b)) > 0.05 | abs((v(out_pb) + v(out_nb)) / 2 - v(vcm_b)) > 0.05
  let op_ok = 0
end
if abs(v(out_pb) - v(out_nb) - 1) > 0.05
  let op_ok = 0
end
let swing_v = v(out_pb) - v(out_nb)
let cm_error_mv = 1000 * ((v(out_pa) + v(out_na)) / 2 - v(vcm_a))
echo "op_ok = $&op_ok"
echo "swing_v = $&swing_v"
echo "cm_error_mv = $&cm_error_mv"

* ------------------------------------------------------------------
* Loop gain, Tian's two runs
* ------------------------------------------------------------------

ac dec 40 10 1g
let va1 = v(ctl_a)
let ia1 = i(vinj_a)
let vb1 = v(ctl_b)
let ib1 = i(vinj_b)
alter vinj_a acmag=0
alter vinj_b acmag=0
alter iinj_a acmag=1
alter iinj_b acmag=1
ac dec 40 10 1g
let ta = -1 / (1 - 1 / (2 * (ac1.ia1 * v(ctl_a) - ac1.va1 * i(vinj_a)) + ac1.va1 + i(vinj_a)))
let tb = -1 / (1 - 1 / (2 * (ac1.ib1 * v(ctl_b) - ac1.vb1 * i(vinj_b)) + ac1.vb1 + i(vinj_b)))

* loop gain is positive real at low frequency, so the margin is 180
* degrees plus the continuous phase at unity gain
let ta_db = db(ta)
let tb_db = db(tb)
let ta_deg = 180 / pi * cph(ta)
let tb_deg = 180 / pi * cph(tb)
meas ac ugf_a when ta_db=0 fall=1
meas ac ugf_b when tb_db=0 fall=1
meas ac phase_a find ta_deg at=ugf_a
meas ac phase_b find tb_deg at=ugf_b
let pm_a = 180 + phase_a
let pm_b = 180 + phase_b
let dc_gain_db = ta_db[0]

* ------------------------------------------------------------------
* Figures: the worse of the two operating points
* ------------------------------------------------------------------

let phase_margin_deg = pm_a
let unity_gain_mhz = ugf_a / 1e6
if pm_b < pm_a
  let phase_margin_deg = pm_b
  let unity_gain_mhz = ugf_b / 1e6
end
if op1.op_ok < 1
  let phase_margin_deg = 0
end
let pm_vcm_deg = pm_a
let pm_swing_deg = pm_b
echo "pm_vcm_deg = $&pm_vcm_deg"
echo "pm_swing_deg = $&pm_swing_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc

.end
