gaucorr CMFB output common-mode error at rest and at 0.39 V a side
* ------------------------------------------------------------------
* cmfb_error.sp  output common mode against vcm, loop closed
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice
.include ../spice/gaucorr_ota.spice
.include ../spice/gaucorr_cmfb.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supply, bias, OTA and CMFB
* ------------------------------------------------------------------

vdd       vdd       0         {vdd}
iref      vdd       iref      10u
rref      vdd       iref      10meg
xbias     iref      vcm       vbn       vbp       vdd  0  gaucorr_bias
xota      in_p      in_n      out_p     out_n     ctl  vbn  vbp  vdd  0  gaucorr_ota
xcmfb     out_p     out_n     vcm       ctl       vbn  vbp  vdd  0     gaucorr_cmfb

* ------------------------------------------------------------------
* Differential loop closed at DC, outputs held apart by the offsets
* ------------------------------------------------------------------

* The inputs follow the outputs less the offsets, so the OTA settles
* with out_p - out_n = 2 x voffset and only the CMFB sets the common
* mode.
voff_p    out_p     fb_n      dc 0
voff_n    fb_p      out_n     dc 0
rfb_n     fb_n      in_n      1g
rfb_p     fb_p      in_p      1g

.control
set num_threads=1
save out_p out_n vcm

* ------------------------------------------------------------------
* At rest and at 0.39 V a side
* ------------------------------------------------------------------

* Each point must hold its difference within 20 mV of 2 x voffset, else
* no figure is printed. The plot of each point is destroyed first, so
* an operating point that fails leaves no vectors and voids the run.
let error_mv = 0
let held = 1
let step = 0
let voffset = 0
repeat 2
  destroy all
  let voffset = 0.39 * step
  alter voff_p dc = $&voffset
  alter voff_n dc = $&voffset
  op
  let error = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
  let difference = v(out_p) - v(out_n) - 2 * const.voffset
  echo "point $&const.step: out_p - vcm = $&const.voffset V, common-mode error $&error mV"
  if abs(difference) > 0.02
    let const.held = 0
  end
  if abs(error) > const.error_mv
    let const.error_mv = abs(error)
  end
  let const.step = const.step + 1
end

setplot const
if held > 0
  echo "cm_error_mv = $&error_mv"
else
  echo "cmfb_error: outputs not held apart, no figure"
end
.endc

.end
