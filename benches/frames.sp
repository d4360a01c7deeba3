gaucorr frames bench: channel and sequencer over the frame plan
* ----------------------------------------------------------------------
* frames.sp  sixteen cells decoded over nine frames
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/spice/gaucorr_ctia.spice
.include $ROOT/spice/gaucorr_channel.spice
.include $ROOT/benches/frames_stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param tick  = 62.5n
.param vhalf = {0.5*vdd}
.param frame = {512*tick}
.param first = 4u

* ----------------------------------------------------------------------
* supply, reference current
* ----------------------------------------------------------------------
vsupply  vdd_src  0     {vdd}
rsupply  vdd_src  vdd   1
iiref    vdd      iref  10u
riref    vdd      iref  10meg

* ----------------------------------------------------------------------
* sequencer: rst_n released so that chip 0 opens at 4 us
* ----------------------------------------------------------------------
vclk  clk    0  pulse(0 {vdd} 0 1n 1n {0.5*tick-1n} {tick})
vrst  rst_n  0  pwl(0 0 2010n 0 2011n {vdd})
vrun  run    0  {vdd}

abridge_in [clk rst_n run] [clk_d rst_n_d run_d] logic_in
.model logic_in adc_bridge (in_low={vhalf} in_high={vhalf} rise_delay=10p fall_delay=10p)

* d_cosim delay stands for a flip-flop's clock to output
asequencer [clk_d rst_n_d run_d]
+          [ctia_rst_d shr_d shs_d frame_start_d chip3_d chip2_d chip1_d chip0_d
+           code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+          sequencer
.model sequencer d_cosim (simulation="ivlng" delay=0.3n
+                         sim_args=["$ROOT/build/cosim/gaucorr_sequencer_cosim.vvp"])

abridge_out [ctia_rst_d shr_d shs_d frame_start_d
+            code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+           [seq_rst seq_shr seq_shs frame_start
+            seq_code15 seq_code14 seq_code13 seq_code12 seq_code11 seq_code10 seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0]
+           logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vhalf}
+                            input_load=1f t_rise=0.5n t_fall=0.5n)

* logic outputs reach the channel through 1 kOhm of driver and wire
rseq_rst  seq_rst  ctia_rst  1k
rseq_shr  seq_shr  shr       1k
rseq_shs  seq_shs  shs       1k
rseq_code0  seq_code0  code0  1k
rseq_code1  seq_code1  code1  1k
rseq_code2  seq_code2  code2  1k
rseq_code3  seq_code3  code3  1k
rseq_code4  seq_code4  code4  1k
rseq_code5  seq_code5  code5  1k
rseq_code6  seq_code6  code6  1k
rseq_code7  seq_code7  code7  1k
rseq_code8  seq_code8  code8  1k
rseq_code9  seq_code9  code9  1k
rseq_code10 seq_code10 code10 1k
rseq_code11 seq_code11 code11 1k
rseq_code12 seq_code12 code12 1k
rseq_code13 seq_code13 code13 1k
rseq_code14 seq_code14 code14 1k
rseq_code15 seq_code15 code15 1k

* ----------------------------------------------------------------------
* detectors: stimulus sources plus 500 fF from each terminal
* ----------------------------------------------------------------------
cdet_a0  det_a0  0  500f
cdet_b0  det_b0  0  500f
cdet_a1  det_a1  0  500f
cdet_b1  det_b1  0  500f
cdet_a2  det_a2  0  500f
cdet_b2  det_b2  0  500f
cdet_a3  det_a3  0  500f
cdet_b3  det_b3  0  500f
cdet_a4  det_a4  0  500f
cdet_b4  det_b4  0  500f
cdet_a5  det_a5  0  500f
cdet_b5  det_b5  0  500f
cdet_a6  det_a6  0  500f
cdet_b6  det_b6  0  500f
cdet_a7  det_a7  0  500f
cdet_b7  det_b7  0  500f
cdet_a8  det_a8  0  500f
cdet_b8  det_b8  0  500f
cdet_a9  det_a9  0  500f
cdet_b9  det_b9  0  500f
cdet_a10 det_a10 0  500f
cdet_b10 det_b10 0  500f
cdet_a11 det_a11 0  500f
cdet_b11 det_b11 0  500f
cdet_a12 det_a12 0  500f
cdet_b12 det_b12 0  500f
cdet_a13 det_a13 0  500f
cdet_b13 det_b13 0  500f
cdet_a14 det_a14 0  500f
cdet_b14 det_b14 0  500f
cdet_a15 det_a15 0  500f
cdet_b15 det_b15 0  500f

* ----------------------------------------------------------------------
* channel, with the next stage's input on each held level
* ----------------------------------------------------------------------
xdut vdd 0 iref
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ ctia_rst shr shs vr_p vr_n vs_p vs_n ctia_p ctia_n gaucorr_channel

cload_vrp  vr_p  0  30f
cload_vrn  vr_n  0  30f
cload_vsp  vs_p  0  30f
cload_vsn  vs_n  0  30f

* ----------------------------------------------------------------------
* power over the unequal frame
* ----------------------------------------------------------------------
.meas tran supply_a avg i(vsupply) from={first+3*frame} to={first+4*frame}
.meas tran supply_mw param='-supply_a*vdd*1e3'

* reltol 3e-4 here (1e-4 elsewhere) takes 15% off the longest deck; the
* decoded errors moved by under 0.01% of full scale at tt.
.options reltol=3e-4
.tran 2n {first+9*frame+2u} 0 10n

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
