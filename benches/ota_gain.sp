gaucorr OTA open-loop differential gain across the output range
* ------------------------------------------------------------------
* ota_gain.sp  differential gain from vcm - 0.5 V to vcm + 0.5 V
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice
.include ../spice/gaucorr_ota.spice
.include ../spice/gaucorr_cmfb.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------

vdd       vdd       0         {vdd}
iref      vdd       iref      10u
rref      vdd       iref      10meg
xbias     iref      vcm       vbn       vbp       vdd  0  gaucorr_bias

* ------------------------------------------------------------------
* OTA, CMFB and the output load of the integrating phase
* ------------------------------------------------------------------

* Cf returns to a replica summing node, so the output sees Cf in
* series with the bus capacitance while the inputs are driven apart.
xota      in_p      in_n      out_p     out_n     ctl  vbn  vbp  vdd  0  gaucorr_ota
xcmfb     out_p     out_n     vcm       ctl       vbn  vbp  vdd  0     gaucorr_cmfb
cw_ctl    ctl       0         20f                                  ; cm_ctrl wire, 100 um of met1

xcf_p     rsum_p    out_p     sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87   ; Cf 1.6 pF
xcf_n     rsum_n    out_n     sky130_fd_pr__cap_mim_m3_1 w=27.87 l=27.87
cbus_p    rsum_p    0         9.6p                                 ; 8 pF detectors, 1.6 pF pair, switches and wire
cbus_n    rsum_n    0         9.6p
rrs_p     rsum_p    0         1g                                   ; DC path of the replica node
rrs_n     rsum_n    0         1g
xgn_p     out_p     vdd       cs_p      0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp_p     out_p     0         cs_p      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_p     cs_p      0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22         ; C_S 1 pF behind its gate
xgn_n     out_n     vdd       cs_n      0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp_n     out_n     0         cs_n      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_n     cs_n      0         sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_p      out_p     0         50f                                  ; 300 um of met2 to CDS and CMFB
cw_n      out_n     0         50f

* ------------------------------------------------------------------
* Loop closed at DC only, output level set by offsets
* ------------------------------------------------------------------

* At DC the inputs follow the outputs less the offsets through 1 GOhm,
* so the loop settles with out_p - out_n = 2 x voffset and the common
* mode at vcm. At 1 Hz the 1 F capacitors drive the inputs from the
* test sources and the 1 GOhm paths are open. Resistors are used rather
* than chokes because Newton converges on them at every corner.
voff_p    out_p     fb_n      dc 0
voff_n    fb_p      out_n     dc 0
rfb_n     fb_n      in_n      1g
rfb_p     fb_p      in_p      1g
cin_p     in_p      drv_p     1
cin_n     in_n      drv_n     1
vdrv_p    drv_p     0         dc 0 ac 0.5
vdrv_n    drv_n     0         dc 0 ac -0.5

.control
set num_threads=1
save out_p out_n in_p in_n vcm

* ------------------------------------------------------------------
* Eleven output levels, 0.1 V apart
* ------------------------------------------------------------------

* Each level is solved on its own and must hold its output common mode
* within 50 mV of vcm and its difference within 20 mV of 2 x voffset.
* Results are kept in the const plot, which outlives the analyses.
let gain_min_db = 1000
let gain_vcm_db = 0
let level_ok = 1
let k = 0
repeat 11
  let voffset = 0.1 * k - 0.5
  alter voff_p dc = $&voffset
  alter voff_n dc = $&voffset
  op
  let cm_error = (v(out_p) + v(out_n)) / 2 - v(vcm)
  let dm_error = v(out_p) - v(out_n) - 2 * voffset
  if abs(cm_error) > 0.05 | abs(dm_error) > 0.02
    let const.level_ok = 0
  end
  ac lin 1 1 1
  let gain_db = real(db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n))))
  if gain_db < const.gain_min_db
    let const.gain_min_db = gain_db
  end
  if k = 5
    let const.gain_vcm_db = gain_db
  end
  echo "level $&k: out_p - vcm = $&voffset V, gain $&gain_db dB"
  let k = k + 1
end

setplot const
if level_ok < 1
  let gain_min_db = 0
end
echo "level_ok = $&level_ok"
echo "gain_vcm_db = $&gain_vcm_db"
echo "gain_min_db = $&gain_min_db"
.endc

.end
