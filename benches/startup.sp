gaucorr startup bench: channel power-up from ramps and rail states
* ----------------------------------------------------------------------
* startup.sp  settling after power-up, five cases at once
* ----------------------------------------------------------------------
.include $ROOT/spice/gaucorr_cell.spice
.include $ROOT/spice/gaucorr_ota.spice
.include $ROOT/spice/gaucorr_cmfb.spice
.include $ROOT/spice/gaucorr_cds.spice
.include $ROOT/spice/gaucorr_bias.spice
.include $ROOT/spice/gaucorr_ctia.spice
.include $ROOT/spice/gaucorr_channel.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd = 1.8

* ----------------------------------------------------------------------
* one channel held as the idle sequencer holds it
* ----------------------------------------------------------------------
* ctia_rst high, samples open, every code bit high.
.subckt idle_channel vdd iref ctia_p ctia_n
xch vdd 0 iref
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

.ic v(out_pc)={vdd} v(out_nc)={vdd} v(xc.xch.bus_p)={vdd} v(xc.xch.bus_n)={vdd}
.ic v(out_pd)=0 v(out_nd)=0 v(xd.xch.bus_p)=0 v(xd.xch.bus_n)=0

* Settled means the output common mode within 10 mV of its final value
* and the outputs within 10 mV of each other, for good.
.control
set num_threads=1
save out_pa out_na out_pb out_nb out_pc out_nc out_pd out_nd out_pe out_ne
tran 20n 60u uic
let worst = 0
foreach case a b c d e
  let cm = (v(out_p$case) + v(out_n$case)) / 2
  let diff = abs(v(out_p$case) - v(out_n$case))
  let drift = abs(cm - cm[length(cm) - 1])
  let error = (drift + diff + abs(drift - diff)) / 2
  meas tran settle_$case when error=0.01 cross=LAST
  let settled = settle_$case * 1e6
  echo "settle_{$case}_us = $&settled"
  if settled > worst
    let worst = settled
  end
end
echo "settle_us = $&worst"
quit
.endc
.end
