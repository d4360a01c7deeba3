* ----------------------------------------------------------------------
* sequencer_drive.inc  sequencer in d_cosim driving the channel's inputs
* ----------------------------------------------------------------------
* Clock, reset released so that the run's lead-in chip opens at 2 us and
* chip 0 at 4 us, run held high, the bridges and 1 kOhm of driver and wire
* to each phase and code input. The deck gives the parameters vdd, tick
* and vhalf, and the .model of sequencer with the path of the compiled
* logic.

* The logic acts on rising edges alone, so the clock falls over half a
* tick: its fall has no sharp corner for the time step to stop at, which
* took 17% off a frame at tt with the same held values within 1 uV.
vclk  clk    0  pulse(0 {vdd} 0 1n {0.5*tick-1n} {0.5*tick} {tick})
vrst  rst_n  0  pwl(0 0 10n 0 11n {vdd})
vrun  run    0  {vdd}

abridge_in [clk rst_n run] [clk_d rst_n_d run_d] logic_in
.model logic_in adc_bridge (in_low={vhalf} in_high={vhalf} rise_delay=10p fall_delay=10p)

* d_cosim instance; the deck gives its .model, named sequencer, whose
* delay stands for a flip-flop's clock to output
asequencer [clk_d rst_n_d run_d]
+          [ctia_rst_d shr_d shs_d frame_start_d chip3_d chip2_d chip1_d chip0_d
+           code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+          sequencer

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
