gaucorr noise bench: CTIA output noise and held capacitance
* ----------------------------------------------------------------------
* noise.sp  output noise density and sample capacitors for CDS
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

.param vdd = 1.8

* KLU gives wrong .noise results, so this deck keeps the sparse solver.
.options sparse

* probes across the held levels, off during .noise
iprobe_r  vr_p  vr_n  dc 0 ac 0
iprobe_s  vs_p  vs_n  dc 0 ac 0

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

* Sampled kT/C: each pair of sample capacitors is held, then driven
* by a 1 A probe at 1 MHz, so its differential capacitance with every
* parasitic is 1 / (2 pi f |Z|).
alter vshs_in dc = 0
alter iprobe_r acmag = 1
ac lin 1 1meg 1meg
let c_r = 1 / (2 * pi * 1e6 * abs(v(vr_p) - v(vr_n)))
set held_r = $curplot
alter iprobe_r acmag = 0
alter iprobe_s acmag = 1
ac lin 1 1meg 1meg
let c_s = 1 / (2 * pi * 1e6 * abs(v(vs_p) - v(vs_n)))
let c_r = {$held_r}.c_r
wrdata noise_cap.dat c_r c_s
quit
.endc
.end
