gaucorr sequencer co-simulation smoke test
* ------------------------------------------------------------------
* cosim_smoke.sp  sequencer phase edges through d_cosim
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param tick  = 62.5n
.param vhalf = {0.5*vdd}

* ------------------------------------------------------------------
* Clock, reset and run
* ------------------------------------------------------------------

vclk  clk    0  pulse(0 {vdd} 0 1n 1n {0.5*tick-1n} {tick})
vrst  rst_n  0  pwl(0 0  200n 0  201n {vdd})
vrun  run    0  pwl(0 0  500n 0  501n {vdd})

* ------------------------------------------------------------------
* Sequencer in Icarus
* ------------------------------------------------------------------

* Bridge delays are set here because XSPICE defaults them to 1 ns. The
* 0.3 ns of d_cosim stands for the clock-to-output of a standard-cell
* flip-flop, and the 0.2 ns edges for a driven gate net.
abridge_in [clk rst_n run] [clk_d rst_n_d run_d] logic_in
.model logic_in adc_bridge (in_low={vhalf} in_high={vhalf}
+                           rise_delay=10p fall_delay=10p)

asequencer [clk_d rst_n_d run_d]
+          [ctia_rst_d shr_d shs_d frame_start_d
+           chip3_d chip2_d chip1_d chip0_d
+           code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+           code7_d  code6_d  code5_d  code4_d  code3_d  code2_d  code1_d code0_d]
+          sequencer
.model sequencer d_cosim (simulation="ivlng" delay=0.3n
+                         sim_args=["$ROOT/build/cosim/gaucorr_sequencer_cosim.vvp"])

abridge_out [ctia_rst_d shr_d shs_d frame_start_d code5_d]
+           [ctia_rst shr shs frame_start code5] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vhalf}
+                            input_load=1f t_rise=0.2n t_fall=0.2n)

* ------------------------------------------------------------------
* Edges of the first active chip
* ------------------------------------------------------------------

* Reset is released at 200 ns and the clock edge at 250.5 ns is tick 1.
* run, high from 500 ns, is sampled at tick 20 (1438 ns), so the run's
* lead-in chip (chip 15) starts at 2188 ns and chip 0 a chip later. Bit 5
* of the code is 1 in chips 15 and 0 and falls when chip 1's code loads,
* at tick 20 of chip 0. The bridge brings ctia_rst up from 0 V
* at the start, and ctia_rst is unknown (vhalf) until the second clock
* edge of reset, which td skips.
.meas tran ctia_rst_fall   when v(ctia_rst)={vhalf}    fall=1 td=150n
.meas tran shr_rise        when v(shr)={vhalf}         rise=1
.meas tran shr_fall        when v(shr)={vhalf}         fall=1
.meas tran shs_rise        when v(shs)={vhalf}         rise=1
.meas tran shs_fall        when v(shs)={vhalf}         fall=1
.meas tran ctia_rst_rise   when v(ctia_rst)={vhalf}    rise=1 td=1u
.meas tran code5_fall      when v(code5)={vhalf}       fall=1
.meas tran frame_start_on  when v(frame_start)={vhalf} rise=1

* edges in ticks after ctia_rst falls
.meas tran shr_rise_tick      param='(shr_rise - ctia_rst_fall) / tick'
.meas tran shr_fall_tick      param='(shr_fall - ctia_rst_fall) / tick'
.meas tran shs_rise_tick      param='(shs_rise - ctia_rst_fall) / tick'
.meas tran shs_fall_tick      param='(shs_fall - ctia_rst_fall) / tick'
.meas tran ctia_rst_rise_tick param='(ctia_rst_rise - ctia_rst_fall) / tick'
.meas tran code5_fall_tick    param='(code5_fall - ctia_rst_fall) / tick'
.meas tran frame_start_tick   param='(frame_start_on - ctia_rst_fall) / tick'

* The analysis stays a dot card, because ngspice 45 in batch mode ran a
* tran given inside .control a second time, with the param measures failed.
.tran 0.1n 6u

.control
set num_threads=1
save ctia_rst shr shs frame_start code5
.endc

.end
