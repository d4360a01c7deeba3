gaucorr psrr bench: 1 MHz VDD tone at the differential output
* ----------------------------------------------------------------------
* psrr.sp  supply rejection in the integrating phase
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/benches/ctia_fixture.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd    = 1.8
.param vdd_ac = 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, checked against vcm by the measurement
op
wrdata psrr_op.dat v(vcm) v(sum_p) v(sum_n)

* tone sweep around 1 MHz
ac dec 40 100k 10meg
let re_vdd = real(v(vdd))
let im_vdd = imag(v(vdd))
let re_ctia_p = real(v(ctia_p))
let im_ctia_p = imag(v(ctia_p))
let re_ctia_n = real(v(ctia_n))
let im_ctia_n = imag(v(ctia_n))
wrdata psrr.dat re_vdd im_vdd re_ctia_p im_ctia_p re_ctia_n im_ctia_n
quit
.endc
.end
