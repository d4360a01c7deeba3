gaucorr noise bench: CTIA output noise in the integrating phase
* ----------------------------------------------------------------------
* noise.sp  output noise density for the CDS estimate
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/benches/ctia_fixture.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd = 1.8

* KLU gives wrong .noise results, so this deck keeps the sparse solver.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
wrdata noise_op.dat v(vcm) v(sum_p) v(sum_n)

* C_S tracking, C_R held, reset open
noise v(ctia_p, ctia_n) vsupply dec 50 1k 1g
setplot noise1
wrdata noise.dat onoise_spectrum
quit
.endc
.end
