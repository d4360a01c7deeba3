* ----------------------------------------------------------------------
* channel_frame.inc  channel with its sequencer, detectors and loads
* ----------------------------------------------------------------------
* The frame benches' common part: the supply through 1 Ohm, the 10 uA
* reference, the sequencer through d_cosim, 500 fF on every detector
* terminal, the channel as xdut and the next stage on each held level.
* The deck gives the parameters vdd, tick and vhalf, the .model of
* sequencer with the path of the compiled logic, and the detector
* sources.

* supply, reference current
vsupply  vdd_src  0     {vdd}
rsupply  vdd_src  vdd   1
iiref    vdd      iref  10u
riref    vdd      iref  10meg

* sequencer: lead-in chip at 2 us, chip 0 at 4 us
.include $ROOT/benches/sequencer_drive.inc

* detector terminals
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

* channel, with the next stage's input on each held level
xdut vdd 0 iref
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ ctia_rst shr shs vr_p vr_n vs_p vs_n ctia_p ctia_n gaucorr_channel

cload_vrp  vr_p  0  30f
cload_vrn  vr_n  0  30f
cload_vsp  vs_p  0  30f
cload_vsn  vs_n  0  30f
