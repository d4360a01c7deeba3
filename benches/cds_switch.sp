gaucorr_cds sample gates and reset path over one chip
* ------------------------------------------------------------------
* cds_switch.sp  CDS tracking, hold and reset settling
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/gaucorr_cds.spice

.param vdd    = 1.8
.param vcm    = {0.52*vdd}
.param tick   = 62.5n
.param chip   = {32*tick}
.param tstart = 1u
.param edge   = 100p
.param level  = 0.8
.param kstim  = 15u
.param iramp  = 500n

* The errors read here are tens of uV on levels near 1 V, below what the
* default reltol of 1e-3 resolves.
.options reltol=1e-4

* ------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------

vdd       vdd       0     {vdd}
vss       vss       0     0
vcm       cm        0     {vcm}

* chip 0 starts at tstart, after 1 us of reset
vrst_logic  rst_logic  0  pulse({vdd} 0 {tstart} {edge} {edge} {17*tick-edge} {chip})
vshr_logic  shr_logic  0  pulse(0 {vdd} {tstart+1*tick} {edge} {edge} {2*tick-edge} {chip})
vshs_logic  shs_logic  0  pulse(0 {vdd} {tstart+8*tick} {edge} {edge} {8*tick-edge} {chip})

* ------------------------------------------------------------------
* Integrator stand-in and loads, bench only
* ------------------------------------------------------------------

* 80 dB, 25 MHz gain-bandwidth, ideal common mode at vcm. The 1 kOhm
* output resistance stands for the second stage seen at high frequency.
.subckt integrator sum_p sum_n ctia_p ctia_n cm
gerr      0         err   sum_n sum_p  1m
rerr      err       0     10meg
cerr      err       0     6.366p
eop       out_p     cm    err   0      0.5
eon       out_n     cm    err   0     -0.5
rop       out_p     ctia_p  1k
ron       out_n     ctia_n  1k
.ends integrator

* 9.6 pF a side on each summing node, with a 1 GOhm DC path to vcm
.subckt busload sum_p sum_n cm
cbus_p    sum_p     0     9.6p
cbus_n    sum_n     0     9.6p
rdc_p     sum_p     cm    1g
rdc_n     sum_n     cm    1g
.ends busload

* drivers and gate lines as placed in the channel top
.subckt channel cm vdd vss rst_logic shr_logic shs_logic
+ sum_p sum_n ctia_p ctia_n vr_p vr_n vs_p vs_n

* drivers, complement first, then true from complement
xdrv_rst_b  rst_logic  vss vss vdd vdd  rst_b  sky130_fd_sc_hd__inv_2
xdrv_rst    rst_b      vss vss vdd vdd  rst    sky130_fd_sc_hd__inv_2
xdrv_shr_b  shr_logic  vss vss vdd vdd  shr_b  sky130_fd_sc_hd__inv_8
xdrv_shr    shr_b      vss vss vdd vdd  shr    sky130_fd_sc_hd__inv_8
xdrv_shs_b  shs_logic  vss vss vdd vdd  shs_b  sky130_fd_sc_hd__inv_8
xdrv_shs    shs_b      vss vss vdd vdd  shs    sky130_fd_sc_hd__inv_8

* gate lines from the channel drivers
cw_rst      rst        vss  20f
cw_rst_b    rst_b      vss  20f
cw_shr      shr        vss  20f
cw_shr_b    shr_b      vss  20f
cw_shs      shs        vss  20f
cw_shs_b    shs_b      vss  20f

xint      sum_p sum_n ctia_p ctia_n cm  integrator
xbus      sum_p sum_n cm  busload
xcds      sum_p sum_n ctia_p ctia_n rst rst_b shr shr_b shs shs_b
+         vr_p vr_n vs_p vs_n vdd vss  gaucorr_cds
.ends channel

* ------------------------------------------------------------------
* One channel through eight chips
* ------------------------------------------------------------------

* Chips 0 to 3 are flat: the stimulus drives the output to a target
* between ticks 4 and 12 and then stops, so the signal sample sees no
* ramp (targets -0.8, 0, +0.8, -0.8 V differential). Chips 4 to 7 carry
* a constant bus current as from the cells (0, iramp/2, iramp, -iramp),
* switched at tick 20 of the chip before, as the codes are.

xch       cm vdd vss rst_logic shr_logic shs_logic
+         sum_p sum_n ctia_p ctia_n vr_p vr_n vs_p vs_n  channel

vwindow   window    0     pulse(0 1 {tstart+4*tick} 1n 1n {8*tick} {chip})
vflat     flat      0     pwl(0 1 {tstart+3*chip+20*tick} 1 {tstart+3*chip+20*tick+1n} 0)
vtarget   target    0     pwl(0 {-level}
+                             {tstart+0*chip+20*tick} {-level} {tstart+0*chip+20*tick+1n} 0
+                             {tstart+1*chip+20*tick} 0        {tstart+1*chip+20*tick+1n} {level}
+                             {tstart+2*chip+20*tick} {level}  {tstart+2*chip+20*tick+1n} {-level})
vscale    scale     0     pwl(0 0
+                             {tstart+4*chip+20*tick} 0        {tstart+4*chip+20*tick+1n} 0.5
+                             {tstart+5*chip+20*tick} 0.5      {tstart+5*chip+20*tick+1n} 1
+                             {tstart+6*chip+20*tick} 1        {tstart+6*chip+20*tick+1n} -1)

bstim     sum_p sum_n  i = {kstim} * v(window) * v(flat) * (v(target) - v(ctia_p, ctia_n))
+                        + {iramp} * v(scale)

* ------------------------------------------------------------------
* Reset path alone, both ends swept together
* ------------------------------------------------------------------

vpath_out   path_out_p  0           0.9
vpath_dp    path_out_p  path_sum_p  10m
vpath_outn  path_out_n  0           0.9
vpath_dn    path_out_n  path_sum_n  10m
vpath_on    path_logic  0           {vdd}
xpath_drv_b path_logic  vss vss vdd vdd  path_on_b  sky130_fd_sc_hd__inv_2
xpath_drv   path_on_b   vss vss vdd vdd  path_on    sky130_fd_sc_hd__inv_2
xpath       path_sum_p path_sum_n path_out_p path_out_n path_on path_on_b
+           path_on path_on_b path_on path_on_b
+           path_vr_p path_vr_n path_vs_p path_vs_n vdd vss  gaucorr_cds

.control
set num_threads=1

dc vpath_out 0.3 1.4 0.02
let path_r    = 10m / abs(i(vpath_dp))
let path_gate = (v(xpath.rst_mid_p) - v(path_sum_p)) / abs(i(vpath_dp))
let reset_path_min_kohm = vecmin(path_r) / 1k
let reset_path_max_kohm = vecmax(path_r) / 1k
let reset_gate_max_kohm = vecmax(path_gate) / 1k
print reset_path_min_kohm reset_path_max_kohm reset_gate_max_kohm

save v(cm) v(sum_p) v(ctia_p) v(ctia_n) v(vr_p) v(vr_n) v(vs_p) v(vs_n)
tran 0.1n 15.1u 0 0.5n

* ------------------------------------------------------------------
* Chip timing and levels
* ------------------------------------------------------------------

let tk         = 62.5n
let chip_time  = 32*tk
let full_scale = 50.8m
let out = v(ctia_p) - v(ctia_n)
let rst = v(vr_p) - v(vr_n)
let sig = v(vs_p) - v(vs_n)

* levels against vcm, so that each meas keeps its uV digits

* summing node against vcm at time zero, as an operating-point check
meas tran sum_start find v(sum_p) at=0
meas tran cm_start  find v(cm)    at=0
let sum_offset_mv = 1e3 * (sum_start - cm_start)
print sum_offset_mv

* ------------------------------------------------------------------
* Signal sample, flat output (chip 2)
* ------------------------------------------------------------------

* The held nodes float in common mode between the floating C_R and C_S,
* so only differential levels are read here; the sample injection
* across the swing is the row of the cds_injection bench.
let t_16 = 1u + 2*chip_time + 16*tk
let t_18 = 1u + 2*chip_time + 18*tk
let t_30 = 1u + 2*chip_time + 30*tk
meas tran hi_out16 find out at=$&t_16
meas tran hi_sig16 find sig at=$&t_16
meas tran hi_sig18 find sig at=$&t_18
meas tran hi_sig30 find sig at=$&t_30

* C_S against the output just before it opens, 8 ticks after a 0.8 V step
let level_diff_v  = hi_out16
let cs_settle_uv  = 1e6 * (hi_sig16 - hi_out16)

* droop of the held difference until the read at tick 30
let hold_droop_uv = 1e6 * abs(hi_sig30 - hi_sig18)
print level_diff_v cs_settle_uv hold_droop_uv

* ------------------------------------------------------------------
* CDS value on a ramp (chips 4, 5 and 6)
* ------------------------------------------------------------------

* error of the held CDS value against the output at the logic edges
foreach k 4 5 6
  let t_3  = 1u + $k*chip_time + 3*tk
  let t_16 = 1u + $k*chip_time + 16*tk
  let t_18 = 1u + $k*chip_time + 18*tk
  meas tran out3  find out at=$&t_3
  meas tran out16 find out at=$&t_16
  meas tran rst18 find rst at=$&t_18
  meas tran sig18 find sig at=$&t_18
  let error_$k = (sig18 - rst18) - (out16 - out3)
  let cds_$k   = out16 - out3
end
let ramp_cds_v      = cds_6
let ramp_error_uv   = 1e6 * (error_6 - error_4)
let ramp_nonlin_pct = 100 * abs(error_6 - 2*error_5 + error_4) / full_scale
print ramp_cds_v ramp_error_uv ramp_nonlin_pct

* ------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------

* chip 2 ends at +0.8 V, its reset runs from tick 17 to tick 32
let t_17 = 1u + 2*chip_time + 17*tk
let t_32 = 1u + 3*chip_time
let out_mag = abs(out)
meas tran out32 find out at=$&t_32
meas tran t_settle when out_mag=1m fall=last from=$&t_17 to=$&t_32
let reset_remainder_uv = 1e6 * abs(out32)
let reset_settle_ns    = 1e9 * (t_settle - t_17)

* pedestal at the end of the reset of chip 6, with -iramp already on
let t_32 = 1u + 7*chip_time
meas tran ped32 find out at=$&t_32
let reset_pedestal_mv = 1e3 * abs(ped32) / 2
let reset_r_kohm      = 1e-3 * abs(ped32) / 2 / 500n
print reset_remainder_uv reset_settle_ns reset_pedestal_mv reset_r_kohm
.endc

.end
