gaucorr startup bench: channel power-up from ramps and rail states
* ----------------------------------------------------------------------
* startup.sp  settling after power-up, five cases at once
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

.param vdd = 1.8

* ----------------------------------------------------------------------
* one channel held as the idle sequencer holds it
* ----------------------------------------------------------------------
* ctia_rst high, samples open, every code bit high.
.subckt idle_channel vdd iref ctia_p ctia_n
xdut vdd 0 iref
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 vr_p vr_n vs_p vs_n ctia_p ctia_n gaucorr_channel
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
cload_vrp  vr_p  0  30f
cload_vrn  vr_n  0  30f
cload_vsp  vs_p  0  30f
cload_vsn  vs_n  0  30f
.include $ROOT/benches/channel_wiring.inc

* The drawn bias is simulated from its extraction, whose devices have
* no names of their own, so each bias line drives a unit user at 0.25 V
* from its rail, whose current is compared with the 10 uA reference.
vunit_n  unit_n  0         0.25
vunit_p  vdd     unit_p    0.25
xunit_n  unit_n  xdut.vbn  0    0    sky130_fd_pr__nfet_01v8 w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_p  unit_p  xdut.vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends idle_channel

* ----------------------------------------------------------------------
* cases
* ----------------------------------------------------------------------
* a: 1 us supply ramp, iref with it
va      vdd_a  0  pwl(0 0 1u {vdd})
ia      vdd_a  iref_a  pwl(0 0 1u 10u)
ria     vdd_a  iref_a  10meg
xa      vdd_a  iref_a  out_pa out_na  idle_channel

* b: 20 us supply ramp, iref with it
vb      vdd_b  0  pwl(0 0 20u {vdd})
ib      vdd_b  iref_b  pwl(0 0 20u 10u)
rib     vdd_b  iref_b  10meg
xb      vdd_b  iref_b  out_pb out_nb  idle_channel

* c: supply up, outputs and summing nodes starting at the high rail
vc      vdd_c  0  {vdd}
ic      vdd_c  iref_c  10u
ric     vdd_c  iref_c  10meg
xc      vdd_c  iref_c  out_pc out_nc  idle_channel

* d: supply up, outputs and summing nodes starting at ground
vd      vdd_d  0  {vdd}
id      vdd_d  iref_d  10u
rid     vdd_d  iref_d  10meg
xd      vdd_d  iref_d  out_pd out_nd  idle_channel

* e: 1 us supply ramp, iref arriving 5 us later
ve      vdd_e  0  pwl(0 0 1u {vdd})
ie      vdd_e  iref_e  pwl(0 0 5u 0 5.1u 10u)
rie     vdd_e  iref_e  10meg
xe      vdd_e  iref_e  out_pe out_ne  idle_channel

.ic v(out_pc)={vdd} v(out_nc)={vdd} v(xc.xdut.bus_p)={vdd} v(xc.xdut.bus_n)={vdd}
.ic v(out_pd)=0 v(out_nd)=0 v(xd.xdut.bus_p)=0 v(xd.xdut.bus_n)=0

* Settled means, for good: the output common mode within 10 mV of the
* intended vcm (13/25 of the final VDD), the outputs within 10 mV of each
* other, and both unit users of the bias lines within 0.2 uA of the
* 10 uA reference current. A case that never settles, or whose measure
* fails, prints no settle_us, so the row has no figure.
*
* The excursion is the largest distance of the output common mode from
* the intended vcm after it first comes within 50 mV of it, so a loop
* that rings swings back out and a damped one does not. It has the same
* rule: a case that never comes within 50 mV, or whose measure fails,
* prints no cm_excursion_v.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( a b c d e )
set saved = ""
foreach case $cases
  set saved = ( $saved out_p$case out_n$case v.x{$case}.vunit_n#branch v.x{$case}.vunit_p#branch )
end
save $saved
tran 20n 60u uic

let target = 13 / 25 * @vc[dc]
let worst = 0
let complete = 1
let widest = 0
let measured = 1
foreach case $cases
  let cm = (v(out_p$case) + v(out_n$case)) / 2
  let bias_n = -i(v.x{$case}.vunit_n)
  let bias_p = -i(v.x{$case}.vunit_p)
  wrdata startup_{$case}.dat cm-target v(out_p$case) v(out_n$case) bias_n bias_p
  let off_cm = abs(cm - target) / 0.01
  let off_diff = abs(v(out_p$case) - v(out_n$case)) / 0.01
  let off_n = abs(bias_n - 10u) / 0.2u
  let off_p = abs(bias_p - 10u) / 0.2u
  let off_out = (off_cm + off_diff + abs(off_cm - off_diff)) / 2
  let off_bias = (off_n + off_p + abs(off_n - off_p)) / 2
  let error = (off_out + off_bias + abs(off_out - off_bias)) / 2
  let final = error[length(error) - 1]
  let cm_mv = 1000 * (cm[length(cm) - 1] - target)
  echo "* case $case: common mode $&cm_mv mV from vcm at the end, error $&final of its bound"
  let settle_$case = -1
  meas tran settle_$case when error=1 fall=LAST
  let settled = settle_$case * 1e6
  if final >= 1 | settled < 0
    echo "* case $case never settles"
    let complete = 0
  else
    echo "settle_{$case}_us = $&settled"
    if settled > worst
      let worst = settled
    end
  end

  * excursion after the first approach within 50 mV
  let distance = abs(cm - target)
  let near_$case = -1
  if distance[0] <= 0.05
    let near_$case = 0
  else
    meas tran near_$case when distance=0.05 fall=1
  end
  let approach = near_$case
  let excursion_$case = -1
  if approach >= 0
    meas tran excursion_$case max distance from=$&approach to=60u
  end
  let excursion = excursion_$case
  if approach < 0 | excursion < 0
    echo "* case $case: common mode never within 50 mV of vcm, no excursion"
    let measured = 0
  else
    let approach_us = approach * 1e6
    echo "* case $case: within 50 mV of vcm at $&approach_us us"
    echo "cm_excursion_{$case}_v = $&excursion"
    if excursion > widest
      let widest = excursion
    end
  end
end
if complete > 0
  echo "settle_us = $&worst"
end
if measured > 0
  echo "cm_excursion_v = $&widest"
end
quit
.endc
.end
