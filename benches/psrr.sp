gaucorr psrr bench: 1 MHz VDD tone at the held CDS value
* ----------------------------------------------------------------------
* psrr.sp  supply rejection in the integrating phase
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
.param vdd_ac = 1

.include $ROOT/benches/psrr_run.inc
.end
