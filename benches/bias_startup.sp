gaucorr bias generator start-up from supply ramps and late iref
* ------------------------------------------------------------------
* bias_startup.sp  bias line and vcm settling at power-up
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gaucorr_bias.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Three copies: late iref, 1 us ramp, 20 us ramp
* ------------------------------------------------------------------

* The bench reference ramps with its supply, because an ideal 10 uA
* source would otherwise drive iref above an unpowered vdd.
vdd_late  vdd_late  0  pwl(0 0  1u {vdd})
iref_late vdd_late  iref_late  pwl(0 0  10u 0  10.1u 10u)
rref_late vdd_late  iref_late  10meg
xlate     iref_late vcm_late vbn_late vbp_late vdd_late 0  gaucorr_bias

vdd_fast  vdd_fast  0  pwl(0 0  1u {vdd})
iref_fast vdd_fast  iref_fast  pwl(0 0  1u 10u)
rref_fast vdd_fast  iref_fast  10meg
xfast     iref_fast vcm_fast vbn_fast vbp_fast vdd_fast 0  gaucorr_bias

vdd_slow  vdd_slow  0  pwl(0 0  20u {vdd})
iref_slow vdd_slow  iref_slow  pwl(0 0  20u 10u)
rref_slow vdd_slow  iref_slow  10meg
xslow     iref_slow vcm_slow vbn_slow vbp_slow vdd_slow 0  gaucorr_bias

* ------------------------------------------------------------------
* Unit users at 0.25 V from their rail
* ------------------------------------------------------------------

vn_late   dn_late   0  0.25
vn_fast   dn_fast   0  0.25
vn_slow   dn_slow   0  0.25
xn_late   dn_late   vbn_late  0  0  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_fast   dn_fast   vbn_fast  0  0  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_slow   dn_slow   vbn_slow  0  0  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vp_late   vdd_late  dp_late  0.25
vp_fast   vdd_fast  dp_fast  0.25
vp_slow   vdd_slow  dp_slow  0.25
xp_late   dp_late   vbp_late  vdd_late  vdd_late  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_fast   dp_fast   vbp_fast  vdd_fast  vdd_fast  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_slow   dp_slow   vbp_slow  vdd_slow  vdd_slow  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 60 us covers the 20 us ramp and ten vcm time constants after it
.tran 10n 60u uic

.control
set num_threads=1
save vcm_late vcm_fast vcm_slow vn_late#branch vn_fast#branch vn_slow#branch
+    vp_late#branch vp_fast#branch vp_slow#branch
run

* ------------------------------------------------------------------
* Settling: unit currents within 1 %, vcm within 1 % of its final value
* ------------------------------------------------------------------

* Each figure is the last time the waveform lies outside its band,
* counted from the start of the supply ramp.
let in_late     = -i(vn_late)
let ip_late     = -i(vp_late)
let vc_late     = v(vcm_late)
let err_in_late = abs(in_late - in_late[length(in_late) - 1]) - 0.01 * abs(in_late[length(in_late) - 1])
let err_ip_late = abs(ip_late - ip_late[length(ip_late) - 1]) - 0.01 * abs(ip_late[length(ip_late) - 1])
let err_vc_late = abs(vc_late - vc_late[length(vc_late) - 1]) - 0.01 * abs(vc_late[length(vc_late) - 1])

let in_fast     = -i(vn_fast)
let ip_fast     = -i(vp_fast)
let vc_fast     = v(vcm_fast)
let err_in_fast = abs(in_fast - in_fast[length(in_fast) - 1]) - 0.01 * abs(in_fast[length(in_fast) - 1])
let err_ip_fast = abs(ip_fast - ip_fast[length(ip_fast) - 1]) - 0.01 * abs(ip_fast[length(ip_fast) - 1])
let err_vc_fast = abs(vc_fast - vc_fast[length(vc_fast) - 1]) - 0.01 * abs(vc_fast[length(vc_fast) - 1])

let in_slow     = -i(vn_slow)
let ip_slow     = -i(vp_slow)
let vc_slow     = v(vcm_slow)
let err_in_slow = abs(in_slow - in_slow[length(in_slow) - 1]) - 0.01 * abs(in_slow[length(in_slow) - 1])
let err_ip_slow = abs(ip_slow - ip_slow[length(ip_slow) - 1]) - 0.01 * abs(ip_slow[length(ip_slow) - 1])
let err_vc_slow = abs(vc_slow - vc_slow[length(vc_slow) - 1]) - 0.01 * abs(vc_slow[length(vc_slow) - 1])
meas tran nmos_settle_late when err_in_late=0 cross=last
meas tran pmos_settle_late when err_ip_late=0 cross=last
meas tran vcm_settle_late  when err_vc_late=0 cross=last
meas tran nmos_settle_fast when err_in_fast=0 cross=last
meas tran pmos_settle_fast when err_ip_fast=0 cross=last
meas tran vcm_settle_fast  when err_vc_fast=0 cross=last
meas tran nmos_settle_slow when err_in_slow=0 cross=last
meas tran pmos_settle_slow when err_ip_slow=0 cross=last
meas tran vcm_settle_slow  when err_vc_slow=0 cross=last

let late_iref_settle_us = max(nmos_settle_late, pmos_settle_late) * 1e6 - 10
let ramp_1us_settle_us  = max(max(nmos_settle_fast, pmos_settle_fast), vcm_settle_fast) * 1e6
let ramp_20us_settle_us = max(max(nmos_settle_slow, pmos_settle_slow), vcm_settle_slow) * 1e6
let ramp_20us_bias_us   = max(nmos_settle_slow, pmos_settle_slow) * 1e6
let ramp_20us_vcm_us    = vcm_settle_slow * 1e6
echo "late_iref_settle_us = $&late_iref_settle_us"
echo "ramp_1us_settle_us = $&ramp_1us_settle_us"
echo "ramp_20us_settle_us = $&ramp_20us_settle_us"
echo "ramp_20us_bias_us = $&ramp_20us_bias_us"
echo "ramp_20us_vcm_us = $&ramp_20us_vcm_us"
.endc

.end
