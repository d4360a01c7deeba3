gaucorr channel frames bench: drawn channel, judged frames after others
* ----------------------------------------------------------------------
* channel_frames.sp  extracted channel over the channel plan
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_array.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/spice/gaucorr_ctia.spice
.include $ROOT/spice/gaucorr_channel.spice
.include $ROOT/benches/channel_stimulus.inc
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param tick  = 62.5n
.param vhalf = {0.5*vdd}
.param frame = {512*tick}
.param first = 4u

* ----------------------------------------------------------------------
* channel, sequencer and detector loads
* ----------------------------------------------------------------------
* The channel's own extraction keeps every coupling between its nets,
* so the held levels carry what the wiring couples from chip to chip.
.include $ROOT/benches/channel_frame.inc

* d_cosim delay stands for a flip-flop's clock to output
.model sequencer d_cosim (simulation="ivlng" delay=0.3n
+                         sim_args=["$ROOT/build/cosim/gaucorr_sequencer_cosim.vvp"])

* as in the frames bench
.options reltol=3e-4
.tran 2n {first+6*frame+2u} 0 10n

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
