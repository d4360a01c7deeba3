gaucorr bias generator operating point and vcm filter
* ------------------------------------------------------------------
* bias_op.sp  bias line currents, vcm ratio and filter corner
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------

vdd       vdd       0     dc {vdd} ac 1
vsense    vdd       vdd_bias  0
iref      vdd       iref  10u
rref      vdd       iref  10meg

xbias     iref vcm vbn vbp vdd_bias 0  gaucorr_bias

* ------------------------------------------------------------------
* Unit users of the bias lines
* ------------------------------------------------------------------

* Drains held at 0.20, 0.25 and 0.30 V from their rail, the range the
* contract covers.
vn_200    dn_200    0     0.20
vn_250    dn_250    0     0.25
vn_300    dn_300    0     0.30
xn_200    dn_200    vbn   0    0    sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_250    dn_250    vbn   0    0    sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_300    dn_300    vbn   0    0    sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vp_200    vdd       dp_200  0.20
vp_250    vdd       dp_250  0.25
vp_300    vdd       dp_300  0.30
xp_200    dp_200    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_250    dp_250    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_300    dp_300    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------

* A failed operating point falls back to a transient one, so the lines
* are checked against plain bounds before anything else is read.
op
let op_ok = 1
if abs(v(vcm) / v(vdd) - 0.52) > 0.01
  let op_ok = 0
end
if v(vbn) < 0.55 | v(vbn) > 0.8 | v(vdd) - v(vbp) < 0.95 | v(vdd) - v(vbp) > 1.35
  let op_ok = 0
end
echo "op_ok = $&op_ok"
let nmos_unit_ua      = -i(vn_250) * 1e6
let nmos_unit_200_ua  = -i(vn_200) * 1e6
let nmos_unit_300_ua  = -i(vn_300) * 1e6
let pmos_unit_ua      = -i(vp_250) * 1e6
let pmos_unit_200_ua  = -i(vp_200) * 1e6
let pmos_unit_300_ua  = -i(vp_300) * 1e6
let vcm_ratio         = v(vcm) / v(vdd)
let vbn_v             = v(vbn)
let vbp_v             = v(vbp)
let nref_vds_v        = v(xbias.nref)
let pref_vsd_v        = v(vdd) - v(xbias.pref)
let pcas_vds_v        = v(vbp) - v(xbias.np)
let rcas_vds_v        = v(xbias.vcp) - v(xbias.nrep)
let iref_pin_v        = v(iref)
let bias_power_uw     = i(vsense) * v(vdd) * 1e6
let total_power_uw    = bias_power_uw + v(vdd) * (10e-6 + (v(vdd) - v(iref)) / 10e6) * 1e6
echo "nmos_unit_ua = $&nmos_unit_ua"
echo "nmos_unit_200_ua = $&nmos_unit_200_ua"
echo "nmos_unit_300_ua = $&nmos_unit_300_ua"
echo "pmos_unit_ua = $&pmos_unit_ua"
echo "pmos_unit_200_ua = $&pmos_unit_200_ua"
echo "pmos_unit_300_ua = $&pmos_unit_300_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "nref_vds_v = $&nref_vds_v"
echo "pref_vsd_v = $&pref_vsd_v"
echo "pcas_vds_v = $&pcas_vds_v"
echo "rcas_vds_v = $&rcas_vds_v"
echo "iref_pin_v = $&iref_pin_v"
echo "bias_power_uw = $&bias_power_uw"
echo "total_power_uw = $&total_power_uw"

* ------------------------------------------------------------------
* vcm low-pass from vdd
* ------------------------------------------------------------------

ac dec 50 1k 100meg
let gain = mag(v(vcm))
let gain_dc = gain[0]
meas ac vcm_corner_hz when gain=0.7071*gain_dc fall=1
let vcm_tau_us = 1e6 / (2 * pi * vcm_corner_hz)
meas ac gain_1mhz find gain at=1meg
let vcm_rejection_1mhz_db = -20 * log10(gain_1mhz / gain_dc)
echo "vcm_tau_us = $&vcm_tau_us"
echo "vcm_rejection_1mhz_db = $&vcm_rejection_1mhz_db"

* supply tone on each line's gate-source voltage, relative to the tone
let vgs_n = mag(v(vbn))
let vgs_p = mag(v(vdd) - v(vbp))
meas ac vgs_n_1mhz find vgs_n at=1meg
meas ac vgs_p_1mhz find vgs_p at=1meg
let vbn_supply_1mhz_db = 20 * log10(vgs_n_1mhz)
let vbp_supply_1mhz_db = 20 * log10(vgs_p_1mhz)
echo "vbn_supply_1mhz_db = $&vbn_supply_1mhz_db"
echo "vbp_supply_1mhz_db = $&vbp_supply_1mhz_db"

* ------------------------------------------------------------------
* vcm noise, which proves the divider resistors are noisy
* ------------------------------------------------------------------

noise v(vcm) vdd dec 20 10 1g
setplot noise2
let vcm_noise_uv = onoise_total * 1e6
echo "vcm_noise_uv = $&vcm_noise_uv"
.endc

.end
