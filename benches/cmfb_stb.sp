gaucorr cmfb_stb bench: common-mode loop gain at vcm and at full swing
* ----------------------------------------------------------------------
* cmfb_stb.sp  common-mode loop margin, integrating phase
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_array.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/benches/ctia_fixture.inc
.include $ROOT/benches/ctia_load.inc
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd    = 1.8
.param cm_vac = 1

* Guess of the intended operating point. A loop of the wrong sign then
* still solves there, and its margin reads negative, where a free
* operating point would latch at a rail and leave no crossing.
.nodeset v(ctia_p)={0.52*vdd} v(ctia_n)={0.52*vdd} v(sum_p)={0.52*vdd} v(sum_n)={0.52*vdd}

* Tian's method at the OTA outputs, driven in phase on both sides: the
* break opens every common-mode path (CMFB to cm_ctrl, and Cf and the
* summing nodes back to the input pair) while the differential loop
* stays quiet. Breaking at cm_ctrl alone would leave the input pair's
* own common-mode loop inside the measurement.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ctia_p ctia_n sum_p sum_n vcm vout_p#branch vout_n#branch

* ----------------------------------------------------------------------
* outputs at vcm
* ----------------------------------------------------------------------
op
let cm_off = (v(ctia_p) + v(ctia_n)) / 2 - v(vcm)
let sum_off = (v(sum_p) + v(sum_n)) / 2 - v(vcm)
let cm_mv = 1000 * cm_off
echo "cm_error_mv = $&cm_mv"
set ok_vcm = 1
if abs(cm_off) > 0.06 | abs(sum_off) > 0.06
  set ok_vcm = 0
end

ac dec 40 10 1g
let v1 = (v(ctia_p) + v(ctia_n)) / 2
let i1 = (i(vout_p) + i(vout_n)) / 2
set first = $curplot
alter vout_p acmag=0
alter vout_n acmag=0
alter iout_p acmag=1
alter iout_n acmag=1
ac dec 40 10 1g
let v2 = (v(ctia_p) + v(ctia_n)) / 2
let i2 = (i(vout_p) + i(vout_n)) / 2
let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v2 - {$first}.v1 * i2) + {$first}.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_deg[0] > 90
  let loop_deg = loop_deg - 360
end
wrdata cmfb_loop_vcm.dat loop_db loop_deg
meas ac crossing_vcm when loop_db=0 fall=1
meas ac phase_vcm find loop_deg at=crossing_vcm
let margin_vcm = 180 + phase_vcm
echo "margin_vcm_deg = $&margin_vcm"
set value_vcm = "$&margin_vcm"

* ----------------------------------------------------------------------
* outputs held 0.5 V either side of vcm, 50 nA through the 10 MOhm paths
* ----------------------------------------------------------------------
alter iswing_p dc=50n
alter iswing_n dc=50n
alter iout_p acmag=0
alter iout_n acmag=0
alter vout_p acmag=1
alter vout_n acmag=1
op
let swing = v(ctia_p) - v(ctia_n)
let cm_off = (v(ctia_p) + v(ctia_n)) / 2 - v(vcm)
echo "swing_v = $&swing"
set ok_swing = 1
if abs(swing - 1) > 0.05 | abs(cm_off) > 0.06
  set ok_swing = 0
end

ac dec 40 10 1g
let v1 = (v(ctia_p) + v(ctia_n)) / 2
let i1 = (i(vout_p) + i(vout_n)) / 2
set first = $curplot
alter vout_p acmag=0
alter vout_n acmag=0
alter iout_p acmag=1
alter iout_n acmag=1
ac dec 40 10 1g
let v2 = (v(ctia_p) + v(ctia_n)) / 2
let i2 = (i(vout_p) + i(vout_n)) / 2
let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v2 - {$first}.v1 * i2) + {$first}.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_deg[0] > 90
  let loop_deg = loop_deg - 360
end
wrdata cmfb_loop_swing.dat loop_db loop_deg
meas ac crossing_swing when loop_db=0 fall=1
meas ac phase_swing find loop_deg at=crossing_swing
let margin_swing = 180 + phase_swing
echo "margin_swing_deg = $&margin_swing"

* ----------------------------------------------------------------------
* the worse point; no figure where an operating point is off. A loop
* that is positive at DC starts at -180 degrees, so its margin reads
* negative.
* ----------------------------------------------------------------------
let margin = margin_swing
let margin_vcm = $value_vcm
if margin_vcm < margin_swing
  let margin = margin_vcm
end
if $ok_vcm = 1 & $ok_swing = 1
  echo "phase_margin_deg = $&margin"
else
  echo "cmfb_stb: operating point off, no margin given"
end
quit
.endc
.end
