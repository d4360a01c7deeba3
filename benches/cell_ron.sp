gaucorr_cell on-resistance, leakage and code-change charge
* ------------------------------------------------------------------
* cell_ron.sp  cell switch resistance, leakage, code-change charge
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/gaucorr_cell.spice

.param vdd   = 1.8
.param vcm   = {0.52*vdd}
.param vtest = 2m

* Junction leakage at fast_hot is near 1 pA, so the default gmin of
* 1 pS across each junction would hide it.
.options gmin=1e-15

vdd       vdd       0     {vdd}
vss       vss       0     0

* ------------------------------------------------------------------
* On-resistance at vcm + 50 mV
* ------------------------------------------------------------------

vlogic_on   code_on_logic  0  {vdd}
xdrv_on_b   code_on_logic  vss vss vdd vdd  code_on_b  sky130_fd_sc_hd__inv_1
xdrv_on     code_on_b      vss vss vdd vdd  code_on    sky130_fd_sc_hd__inv_1

vdet_a    on_det_a  0     {vcm + 0.05 + vtest/2}
vdet_b    on_det_b  0     {vcm + 0.05 - vtest/2}
vbus_p    on_bus_p  0     {vcm + 0.05 - vtest/2}
vbus_n    on_bus_n  0     {vcm + 0.05 + vtest/2}
xon       on_det_a on_det_b on_bus_p on_bus_n code_on code_on_b vss  gaucorr_cell

* ------------------------------------------------------------------
* Dark leakage, every terminal at vcm
* ------------------------------------------------------------------

vleak_vss  leak_vss  0    0
vleak_a    leak_det_a  0  {vcm}
vleak_b    leak_det_b  0  {vcm}
vleak_p    leak_bus_p  0  {vcm}
vleak_n    leak_bus_n  0  {vcm}
xleak     leak_det_a leak_det_b leak_bus_p leak_bus_n code_on code_on_b leak_vss  gaucorr_cell

* ------------------------------------------------------------------
* Code change onto buses held at vcm
* ------------------------------------------------------------------

* Detector terminals float on their 500 fF, as in the channel. The bus
* sources stand for the virtual ground that the CTIA holds during reset.
vlogic_sw   code_sw_logic  0  pwl(0 {vdd} 20n {vdd} 20.1n 0 120n 0 120.1n {vdd})
xdrv_sw_b   code_sw_logic  vss vss vdd vdd  code_sw_b  sky130_fd_sc_hd__inv_1
xdrv_sw     code_sw_b      vss vss vdd vdd  code_sw    sky130_fd_sc_hd__inv_1
cw_code     code_sw        vss  15f
cw_code_b   code_sw_b      vss  15f

cdet_a    sw_det_a  vss   500f
cdet_b    sw_det_b  vss   500f
vsw_p     sw_bus_p  0     {vcm}
vsw_n     sw_bus_n  0     {vcm}
xsw       sw_det_a sw_det_b sw_bus_p sw_bus_n code_sw code_sw_b vss  gaucorr_cell

.ic v(sw_det_a)={vcm} v(sw_det_b)={vcm}

.control
set num_threads=1

op
let ron_kohm = (v(on_det_a) - v(on_bus_p)) / abs(i(vdet_a)) / 1k
let leak_pa  = abs(i(vleak_vss)) * 1e12
print ron_kohm leak_pa

* Charge delivered into each bus over each edge, taken after the
* detector nodes have settled.
tran 10p 220n
meas tran q_p_fall integ i(vsw_p) from=15n to=115n
meas tran q_n_fall integ i(vsw_n) from=15n to=115n
meas tran q_p_rise integ i(vsw_p) from=115n to=215n
meas tran q_n_rise integ i(vsw_n) from=115n to=215n
let code_charge_fc = 1e15 * max(max(abs(q_p_fall), abs(q_n_fall)), max(abs(q_p_rise), abs(q_n_rise)))
let q_run_p = integ(i(vsw_p))
let code_charge_peak_fc = 1e15 * (vecmax(q_run_p) - vecmin(q_run_p))
print code_charge_fc code_charge_peak_fc
.endc

.end
