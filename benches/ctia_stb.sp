gaucorr ctia_stb bench: differential CTIA loop gain in both phases
* ----------------------------------------------------------------------
* ctia_stb.sp  CTIA loop margin, reset and integrating phase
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
.param inj_ac = 1

* Middlebrook voltage injection at the OTA gates, antisymmetric. The
* gates load the summing nodes with under 5% of their capacitance, so
* the injection error stays small at the crossover.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sum_p sum_n gp gn

* reset phase
let high = @vsupply[dc]
alter vrst_in dc = $&high
ac dec 50 10k 1g
let loop = -(v(sum_n) - v(sum_p)) / (v(gp) - v(gn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata ctia_loop_reset.dat loop_db loop_deg
meas ac crossing_reset when loop_db=0 fall=1
meas ac phase_reset find loop_deg at=crossing_reset
let margin_reset = 180 + phase_reset
echo "margin_reset_deg = $&margin_reset"
set reset_value = "$&margin_reset"

* integrating phase
alter vrst_in dc = 0
ac dec 50 10k 1g
let loop = -(v(sum_n) - v(sum_p)) / (v(gp) - v(gn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata ctia_loop_integrate.dat loop_db loop_deg
meas ac crossing_integrate when loop_db=0 fall=1
meas ac phase_integrate find loop_deg at=crossing_integrate
let margin_integrate = 180 + phase_integrate

echo "margin_integrate_deg = $&margin_integrate"

* the worse phase
let margin = margin_integrate
let margin_reset = $reset_value
if margin_reset < margin_integrate
  let margin = margin_reset
end
echo "phase_margin_deg = $&margin"
quit
.endc
.end
