gaucorr bias generator vcm and unit currents against their intended values
* ------------------------------------------------------------------
* bias_lines.sp  vcm ratio and bias line currents
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supply, reference and bias generator
* ------------------------------------------------------------------

vdd       vdd       0     {vdd}
iref      vdd       iref  10u
rref      vdd       iref  10meg
xbias     iref vcm vbn vbp vdd 0  gaucorr_bias

* ------------------------------------------------------------------
* Unit users with their drains 0.25 V from the rail
* ------------------------------------------------------------------

vn        dn        0     0.25
xn        dn        vbn   0    0    sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp        vdd       dp    0.25
xp        dp        vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
save vcm vbn vbp vdd vn#branch vp#branch

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------

* An operating point that fails falls back to a transient one, so the
* lines are held to plain bounds first and a point outside them prints
* no figure.
op
let op_ok = 1
if abs(v(vcm) / v(vdd) - 0.52) > 0.05
  let op_ok = 0
end
if v(vbn) < 0.45 | v(vbn) > 0.9 | v(vdd) - v(vbp) < 0.8 | v(vdd) - v(vbp) > 1.45
  let op_ok = 0
end
let vcm_offset_mv  = 1000 * (v(vcm) - 13 / 25 * v(vdd))
let vcm_error_mv   = abs(vcm_offset_mv)
let nmos_error_pct = 100 * (-i(vn) - 10e-6) / 10e-6
let pmos_error_pct = 100 * (-i(vp) - 10e-6) / 10e-6
if op_ok > 0
  echo "vcm_error_mv = $&vcm_error_mv"
  echo "vcm_offset_mv = $&vcm_offset_mv"
  echo "nmos_error_pct = $&nmos_error_pct"
  echo "pmos_error_pct = $&pmos_error_pct"
else
  echo "bias_lines: lines out of bounds, no figure"
end
.endc

.end
