gaucorr frames bench: channel and sequencer over the frame plan
* ----------------------------------------------------------------------
* frames.sp  sixteen cells decoded over eight frames
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_array.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/spice/gaucorr_ctia.spice
.include $ROOT/spice/gaucorr_channel.spice
.include $ROOT/benches/frames_stimulus.inc
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param tick  = 62.5n
.param vhalf = {0.5*vdd}
.param frame = {512*tick}
.param first = 4u

* ----------------------------------------------------------------------
* channel, sequencer and detector loads; the drawn blocks' wiring
* ----------------------------------------------------------------------
.include $ROOT/benches/channel_frame.inc
.include $ROOT/benches/channel_wiring.inc

* d_cosim delay stands for a flip-flop's clock to output
.model sequencer d_cosim (simulation="ivlng" delay=0.3n
+                         sim_args=["$ROOT/build/cosim/gaucorr_sequencer_cosim.vvp"])

* ----------------------------------------------------------------------
* power over the unequal frame
* ----------------------------------------------------------------------
.meas tran supply_a avg i(vsupply) from={first+2*frame} to={first+3*frame}
.meas tran supply_mw param='-supply_a*vdd*1e3'

* reltol 3e-4 here (1e-4 elsewhere) takes 15% off the longest deck; the
* decoded errors moved by under 0.01% of full scale at tt.
.options reltol=3e-4
.tran 2n {first+8*frame+2u} 0 10n

.control
set num_threads=1
save vdd frame_start vr_p vr_n vs_p vs_n ctia_p ctia_n vdd_src vsupply#branch
+ xdut.rst_t xdut.rst_b xdut.shr_t xdut.shr_b xdut.shs_t xdut.shs_b
run
set wr_singlescale
set wr_vecnames
wrdata frames.dat v(vdd) v(frame_start) v(vr_p) v(vr_n) v(vs_p) v(vs_n)
+ v(xdut.rst_t) v(xdut.rst_b) v(xdut.shr_t) v(xdut.shr_b) v(xdut.shs_t) v(xdut.shs_b)
quit
.endc
.end
