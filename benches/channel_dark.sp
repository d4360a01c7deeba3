gaucorr channel dark bench: drawn channel, dark and full-scale frames
* ----------------------------------------------------------------------
* channel_dark.sp  dark offset of the extracted channel
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_array.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/spice/gaucorr_ctia.spice
.include $ROOT/spice/gaucorr_channel.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd    = 1.8
.param tick   = 62.5n
.param vhalf  = {0.5*vdd}
.param frame  = {512*tick}
.param first  = 4u
.param change = {first+frame-8*tick}

* ----------------------------------------------------------------------
* channel, sequencer and detector loads
* ----------------------------------------------------------------------
.include $ROOT/benches/channel_frame.inc

* d_cosim delay stands for a flip-flop's clock to output
.model sequencer d_cosim (simulation="ivlng" delay=0.3n
+                         sim_args=["$ROOT/build/cosim/gaucorr_sequencer_cosim.vvp"])

* ----------------------------------------------------------------------
* detectors: dark through the lead-in chip and frame 0, then full scale
* ----------------------------------------------------------------------
idet0  det_a0  det_b0  pwl(0 0 {change} 0 {change+10n} 50n)
idet1  det_a1  det_b1  pwl(0 0 {change} 0 {change+10n} 50n)
idet2  det_a2  det_b2  pwl(0 0 {change} 0 {change+10n} 50n)
idet3  det_a3  det_b3  pwl(0 0 {change} 0 {change+10n} 50n)
idet4  det_a4  det_b4  pwl(0 0 {change} 0 {change+10n} 50n)
idet5  det_a5  det_b5  pwl(0 0 {change} 0 {change+10n} 50n)
idet6  det_a6  det_b6  pwl(0 0 {change} 0 {change+10n} 50n)
idet7  det_a7  det_b7  pwl(0 0 {change} 0 {change+10n} 50n)
idet8  det_a8  det_b8  pwl(0 0 {change} 0 {change+10n} 50n)
idet9  det_a9  det_b9  pwl(0 0 {change} 0 {change+10n} 50n)
idet10 det_a10 det_b10 pwl(0 0 {change} 0 {change+10n} 50n)
idet11 det_a11 det_b11 pwl(0 0 {change} 0 {change+10n} 50n)
idet12 det_a12 det_b12 pwl(0 0 {change} 0 {change+10n} 50n)
idet13 det_a13 det_b13 pwl(0 0 {change} 0 {change+10n} 50n)
idet14 det_a14 det_b14 pwl(0 0 {change} 0 {change+10n} 50n)
idet15 det_a15 det_b15 pwl(0 0 {change} 0 {change+10n} 50n)


* as in the frames bench
.options reltol=3e-4
.tran 2n {first+2*frame+2u} 0 10n

.control
set num_threads=1
save vdd frame_start vr_p vr_n vs_p vs_n xdut.rst_t
run
set wr_singlescale
set wr_vecnames
wrdata frames.dat v(vdd) v(frame_start) v(vr_p) v(vr_n) v(vs_p) v(vs_n) v(xdut.rst_t)
quit
.endc
.end
