gaucorr psrr_core bench: 1 MHz VDD tone at the held CDS value of the drawn core
* ----------------------------------------------------------------------
* psrr_core.sp  supply rejection of the assembled core
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_array.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/spice/gaucorr_ctia.spice
.include $ROOT/benches/ctia_core.inc
.include $ROOT/benches/ctia_load.inc
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd    = 1.8
.param vdd_ac = 1

* phase gate wires outside the core, estimated
cw_rst   rst_t    0  15f
cw_shr   shr_t    0  15f
cw_shs   shs_t    0  15f

.include $ROOT/benches/psrr_run.inc
.end
