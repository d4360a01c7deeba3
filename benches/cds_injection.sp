gaucorr_cds sample injection across the output swing
* ------------------------------------------------------------------
* cds_injection.sp  held CDS error across the output swing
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
.param swing  = 0.4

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

* drivers as in the channel, complement first, then true from complement
xdrv_rst_b  rst_logic  vss vss vdd vdd  rst_b  sky130_fd_sc_hd__inv_2
xdrv_rst    rst_b      vss vss vdd vdd  rst    sky130_fd_sc_hd__inv_2
xdrv_shr_b  shr_logic  vss vss vdd vdd  shr_b  sky130_fd_sc_hd__inv_8
xdrv_shr    shr_b      vss vss vdd vdd  shr    sky130_fd_sc_hd__inv_8
xdrv_shs_b  shs_logic  vss vss vdd vdd  shs_b  sky130_fd_sc_hd__inv_8
xdrv_shs    shs_b      vss vss vdd vdd  shs    sky130_fd_sc_hd__inv_8

* phase lines from the drivers to the block
cw_rst      rst        vss  20f
cw_rst_b    rst_b      vss  20f
cw_shr      shr        vss  20f
cw_shr_b    shr_b      vss  20f
cw_shs      shs        vss  20f
cw_shs_b    shs_b      vss  20f

* ------------------------------------------------------------------
* Integrator stand-in, bench only
* ------------------------------------------------------------------

* The outputs sit at vcm through the reset sample, ramp apart between
* ticks 4 and 7 and stay flat through the signal sample, so the ideal
* CDS value is exactly twice the level a side. Chips 0, 1 and 2 take
* +swing, -swing and 0. The 1 kOhm stands for the second stage at high
* frequency; the summing nodes return to vcm through the bus load.
vlevel    level     0     pwl(0 0
+                             {tstart+0*chip+4*tick}  0        {tstart+0*chip+7*tick}  {swing}
+                             {tstart+0*chip+18*tick} {swing}  {tstart+0*chip+21*tick} 0
+                             {tstart+1*chip+4*tick}  0        {tstart+1*chip+7*tick}  {-swing}
+                             {tstart+1*chip+18*tick} {-swing} {tstart+1*chip+21*tick} 0)

bout_p    out_p     0     v = v(cm) + v(level)
bout_n    out_n     0     v = v(cm) - v(level)
rout_p    out_p     ctia_p  1k
rout_n    out_n     ctia_n  1k

cbus_p    sum_p     0     9.6p
cbus_n    sum_n     0     9.6p
rsum_p    sum_p     cm    1k
rsum_n    sum_n     cm    1k

xcds      sum_p sum_n ctia_p ctia_n rst rst_b shr shr_b shs shs_b
+         vr_p vr_n vs_p vs_n vdd vss  gaucorr_cds

.control
set num_threads=1

save v(ctia_p) v(ctia_n) v(vr_p) v(vr_n) v(vs_p) v(vs_n)
tran 0.1n 7.5u 0 0.5n

* ------------------------------------------------------------------
* Held CDS value against the ideal, half a tick after C_S opens
* ------------------------------------------------------------------

* Each measure has its own name, so one that fails leaves its figure
* undefined instead of an earlier value.
let tk      = 62.5n
let chip_t  = 32*tk
let level_v = 0.4
let cds     = (v(vs_p) - v(vs_n)) - (v(vr_p) - v(vr_n))

let t_hi  = 1u + 0*chip_t + 16.5*tk
let t_lo  = 1u + 1*chip_t + 16.5*tk
let t_mid = 1u + 2*chip_t + 16.5*tk
meas tran cds_hi  find cds at=$&t_hi
meas tran cds_lo  find cds at=$&t_lo
meas tran cds_mid find cds at=$&t_mid

let error_hi_uv  = 1e6 * (cds_hi - 2*level_v)
let error_lo_uv  = 1e6 * (cds_lo + 2*level_v)
let error_mid_uv = 1e6 * cds_mid
* A straight part of the error is a gain error, which the full-scale
* normalisation removes, and the mid error is an offset, which the dark
* frame removes. What is left is the bow: the mid error's distance from
* the line through the two ends, as a share of the 1.6 V span.
let bow_uv   = error_mid_uv - (error_hi_uv + error_lo_uv) / 2
let span_uv  = 4e6 * level_v
let inl_pct  = 100 * abs(bow_uv) / span_uv
print error_lo_uv error_mid_uv error_hi_uv bow_uv inl_pct
.endc

.end
