gaucorr_array switch on-resistance, every cell
* ------------------------------------------------------------------
* array_ron.sp  on-resistance of every switch of the array
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/gaucorr_cell.spice
.include ../spice/gaucorr_array.spice

.param vdd   = 1.8
.param vcm   = {0.52*vdd}
.param level = {vcm + 0.05}
.param vtest = 2m

vdd       vdd       0     {vdd}
vss       vss       0     0

* Two copies of the array, one with every code bit high and one with
* every bit low, so that one operating point holds all 64 switches. The
* bus lines sit vtest/2 to either side of the level, opposite to the
* detector terminals that the on switches join them to, so an off switch
* has no voltage across it and each detector source carries the current
* of one switch.

* ------------------------------------------------------------------
* Code bits high
* ------------------------------------------------------------------

vlogic_high  high_logic  0  {vdd}
xdrv_high_b0  high_logic    vss vss vdd vdd  high_code_b0  sky130_fd_sc_hd__inv_1
xdrv_high_t0  high_code_b0  vss vss vdd vdd  high_code_t0  sky130_fd_sc_hd__inv_1
xdrv_high_b1  high_logic    vss vss vdd vdd  high_code_b1  sky130_fd_sc_hd__inv_1
xdrv_high_t1  high_code_b1  vss vss vdd vdd  high_code_t1  sky130_fd_sc_hd__inv_1
xdrv_high_b2  high_logic    vss vss vdd vdd  high_code_b2  sky130_fd_sc_hd__inv_1
xdrv_high_t2  high_code_b2  vss vss vdd vdd  high_code_t2  sky130_fd_sc_hd__inv_1
xdrv_high_b3  high_logic    vss vss vdd vdd  high_code_b3  sky130_fd_sc_hd__inv_1
xdrv_high_t3  high_code_b3  vss vss vdd vdd  high_code_t3  sky130_fd_sc_hd__inv_1
xdrv_high_b4  high_logic    vss vss vdd vdd  high_code_b4  sky130_fd_sc_hd__inv_1
xdrv_high_t4  high_code_b4  vss vss vdd vdd  high_code_t4  sky130_fd_sc_hd__inv_1
xdrv_high_b5  high_logic    vss vss vdd vdd  high_code_b5  sky130_fd_sc_hd__inv_1
xdrv_high_t5  high_code_b5  vss vss vdd vdd  high_code_t5  sky130_fd_sc_hd__inv_1
xdrv_high_b6  high_logic    vss vss vdd vdd  high_code_b6  sky130_fd_sc_hd__inv_1
xdrv_high_t6  high_code_b6  vss vss vdd vdd  high_code_t6  sky130_fd_sc_hd__inv_1
xdrv_high_b7  high_logic    vss vss vdd vdd  high_code_b7  sky130_fd_sc_hd__inv_1
xdrv_high_t7  high_code_b7  vss vss vdd vdd  high_code_t7  sky130_fd_sc_hd__inv_1
xdrv_high_b8  high_logic    vss vss vdd vdd  high_code_b8  sky130_fd_sc_hd__inv_1
xdrv_high_t8  high_code_b8  vss vss vdd vdd  high_code_t8  sky130_fd_sc_hd__inv_1
xdrv_high_b9  high_logic    vss vss vdd vdd  high_code_b9  sky130_fd_sc_hd__inv_1
xdrv_high_t9  high_code_b9  vss vss vdd vdd  high_code_t9  sky130_fd_sc_hd__inv_1
xdrv_high_b10 high_logic    vss vss vdd vdd  high_code_b10 sky130_fd_sc_hd__inv_1
xdrv_high_t10 high_code_b10 vss vss vdd vdd  high_code_t10 sky130_fd_sc_hd__inv_1
xdrv_high_b11 high_logic    vss vss vdd vdd  high_code_b11 sky130_fd_sc_hd__inv_1
xdrv_high_t11 high_code_b11 vss vss vdd vdd  high_code_t11 sky130_fd_sc_hd__inv_1
xdrv_high_b12 high_logic    vss vss vdd vdd  high_code_b12 sky130_fd_sc_hd__inv_1
xdrv_high_t12 high_code_b12 vss vss vdd vdd  high_code_t12 sky130_fd_sc_hd__inv_1
xdrv_high_b13 high_logic    vss vss vdd vdd  high_code_b13 sky130_fd_sc_hd__inv_1
xdrv_high_t13 high_code_b13 vss vss vdd vdd  high_code_t13 sky130_fd_sc_hd__inv_1
xdrv_high_b14 high_logic    vss vss vdd vdd  high_code_b14 sky130_fd_sc_hd__inv_1
xdrv_high_t14 high_code_b14 vss vss vdd vdd  high_code_t14 sky130_fd_sc_hd__inv_1
xdrv_high_b15 high_logic    vss vss vdd vdd  high_code_b15 sky130_fd_sc_hd__inv_1
xdrv_high_t15 high_code_b15 vss vss vdd vdd  high_code_t15 sky130_fd_sc_hd__inv_1

vhigh_bus_p  high_bus_p  0  {level - vtest/2}
vhigh_bus_n  high_bus_n  0  {level + vtest/2}
vhigh_det_a0  high_det_a0  0  {level + vtest/2}
vhigh_det_b0  high_det_b0  0  {level - vtest/2}
vhigh_det_a1  high_det_a1  0  {level + vtest/2}
vhigh_det_b1  high_det_b1  0  {level - vtest/2}
vhigh_det_a2  high_det_a2  0  {level + vtest/2}
vhigh_det_b2  high_det_b2  0  {level - vtest/2}
vhigh_det_a3  high_det_a3  0  {level + vtest/2}
vhigh_det_b3  high_det_b3  0  {level - vtest/2}
vhigh_det_a4  high_det_a4  0  {level + vtest/2}
vhigh_det_b4  high_det_b4  0  {level - vtest/2}
vhigh_det_a5  high_det_a5  0  {level + vtest/2}
vhigh_det_b5  high_det_b5  0  {level - vtest/2}
vhigh_det_a6  high_det_a6  0  {level + vtest/2}
vhigh_det_b6  high_det_b6  0  {level - vtest/2}
vhigh_det_a7  high_det_a7  0  {level + vtest/2}
vhigh_det_b7  high_det_b7  0  {level - vtest/2}
vhigh_det_a8  high_det_a8  0  {level + vtest/2}
vhigh_det_b8  high_det_b8  0  {level - vtest/2}
vhigh_det_a9  high_det_a9  0  {level + vtest/2}
vhigh_det_b9  high_det_b9  0  {level - vtest/2}
vhigh_det_a10 high_det_a10 0  {level + vtest/2}
vhigh_det_b10 high_det_b10 0  {level - vtest/2}
vhigh_det_a11 high_det_a11 0  {level + vtest/2}
vhigh_det_b11 high_det_b11 0  {level - vtest/2}
vhigh_det_a12 high_det_a12 0  {level + vtest/2}
vhigh_det_b12 high_det_b12 0  {level - vtest/2}
vhigh_det_a13 high_det_a13 0  {level + vtest/2}
vhigh_det_b13 high_det_b13 0  {level - vtest/2}
vhigh_det_a14 high_det_a14 0  {level + vtest/2}
vhigh_det_b14 high_det_b14 0  {level - vtest/2}
vhigh_det_a15 high_det_a15 0  {level + vtest/2}
vhigh_det_b15 high_det_b15 0  {level - vtest/2}

xhigh  high_bus_p high_bus_n
+ high_det_a0 high_det_a1 high_det_a2 high_det_a3 high_det_a4 high_det_a5 high_det_a6 high_det_a7 high_det_a8 high_det_a9 high_det_a10 high_det_a11 high_det_a12 high_det_a13 high_det_a14 high_det_a15
+ high_det_b0 high_det_b1 high_det_b2 high_det_b3 high_det_b4 high_det_b5 high_det_b6 high_det_b7 high_det_b8 high_det_b9 high_det_b10 high_det_b11 high_det_b12 high_det_b13 high_det_b14 high_det_b15
+ high_code_t0 high_code_t1 high_code_t2 high_code_t3 high_code_t4 high_code_t5 high_code_t6 high_code_t7 high_code_t8 high_code_t9 high_code_t10 high_code_t11 high_code_t12 high_code_t13 high_code_t14 high_code_t15
+ high_code_b0 high_code_b1 high_code_b2 high_code_b3 high_code_b4 high_code_b5 high_code_b6 high_code_b7 high_code_b8 high_code_b9 high_code_b10 high_code_b11 high_code_b12 high_code_b13 high_code_b14 high_code_b15
+ vss  gaucorr_array

* ------------------------------------------------------------------
* Code bits low
* ------------------------------------------------------------------

vlogic_low  low_logic  0  0
xdrv_low_b0  low_logic    vss vss vdd vdd  low_code_b0  sky130_fd_sc_hd__inv_1
xdrv_low_t0  low_code_b0  vss vss vdd vdd  low_code_t0  sky130_fd_sc_hd__inv_1
xdrv_low_b1  low_logic    vss vss vdd vdd  low_code_b1  sky130_fd_sc_hd__inv_1
xdrv_low_t1  low_code_b1  vss vss vdd vdd  low_code_t1  sky130_fd_sc_hd__inv_1
xdrv_low_b2  low_logic    vss vss vdd vdd  low_code_b2  sky130_fd_sc_hd__inv_1
xdrv_low_t2  low_code_b2  vss vss vdd vdd  low_code_t2  sky130_fd_sc_hd__inv_1
xdrv_low_b3  low_logic    vss vss vdd vdd  low_code_b3  sky130_fd_sc_hd__inv_1
xdrv_low_t3  low_code_b3  vss vss vdd vdd  low_code_t3  sky130_fd_sc_hd__inv_1
xdrv_low_b4  low_logic    vss vss vdd vdd  low_code_b4  sky130_fd_sc_hd__inv_1
xdrv_low_t4  low_code_b4  vss vss vdd vdd  low_code_t4  sky130_fd_sc_hd__inv_1
xdrv_low_b5  low_logic    vss vss vdd vdd  low_code_b5  sky130_fd_sc_hd__inv_1
xdrv_low_t5  low_code_b5  vss vss vdd vdd  low_code_t5  sky130_fd_sc_hd__inv_1
xdrv_low_b6  low_logic    vss vss vdd vdd  low_code_b6  sky130_fd_sc_hd__inv_1
xdrv_low_t6  low_code_b6  vss vss vdd vdd  low_code_t6  sky130_fd_sc_hd__inv_1
xdrv_low_b7  low_logic    vss vss vdd vdd  low_code_b7  sky130_fd_sc_hd__inv_1
xdrv_low_t7  low_code_b7  vss vss vdd vdd  low_code_t7  sky130_fd_sc_hd__inv_1
xdrv_low_b8  low_logic    vss vss vdd vdd  low_code_b8  sky130_fd_sc_hd__inv_1
xdrv_low_t8  low_code_b8  vss vss vdd vdd  low_code_t8  sky130_fd_sc_hd__inv_1
xdrv_low_b9  low_logic    vss vss vdd vdd  low_code_b9  sky130_fd_sc_hd__inv_1
xdrv_low_t9  low_code_b9  vss vss vdd vdd  low_code_t9  sky130_fd_sc_hd__inv_1
xdrv_low_b10 low_logic    vss vss vdd vdd  low_code_b10 sky130_fd_sc_hd__inv_1
xdrv_low_t10 low_code_b10 vss vss vdd vdd  low_code_t10 sky130_fd_sc_hd__inv_1
xdrv_low_b11 low_logic    vss vss vdd vdd  low_code_b11 sky130_fd_sc_hd__inv_1
xdrv_low_t11 low_code_b11 vss vss vdd vdd  low_code_t11 sky130_fd_sc_hd__inv_1
xdrv_low_b12 low_logic    vss vss vdd vdd  low_code_b12 sky130_fd_sc_hd__inv_1
xdrv_low_t12 low_code_b12 vss vss vdd vdd  low_code_t12 sky130_fd_sc_hd__inv_1
xdrv_low_b13 low_logic    vss vss vdd vdd  low_code_b13 sky130_fd_sc_hd__inv_1
xdrv_low_t13 low_code_b13 vss vss vdd vdd  low_code_t13 sky130_fd_sc_hd__inv_1
xdrv_low_b14 low_logic    vss vss vdd vdd  low_code_b14 sky130_fd_sc_hd__inv_1
xdrv_low_t14 low_code_b14 vss vss vdd vdd  low_code_t14 sky130_fd_sc_hd__inv_1
xdrv_low_b15 low_logic    vss vss vdd vdd  low_code_b15 sky130_fd_sc_hd__inv_1
xdrv_low_t15 low_code_b15 vss vss vdd vdd  low_code_t15 sky130_fd_sc_hd__inv_1

vlow_bus_p  low_bus_p  0  {level + vtest/2}
vlow_bus_n  low_bus_n  0  {level - vtest/2}
vlow_det_a0  low_det_a0  0  {level + vtest/2}
vlow_det_b0  low_det_b0  0  {level - vtest/2}
vlow_det_a1  low_det_a1  0  {level + vtest/2}
vlow_det_b1  low_det_b1  0  {level - vtest/2}
vlow_det_a2  low_det_a2  0  {level + vtest/2}
vlow_det_b2  low_det_b2  0  {level - vtest/2}
vlow_det_a3  low_det_a3  0  {level + vtest/2}
vlow_det_b3  low_det_b3  0  {level - vtest/2}
vlow_det_a4  low_det_a4  0  {level + vtest/2}
vlow_det_b4  low_det_b4  0  {level - vtest/2}
vlow_det_a5  low_det_a5  0  {level + vtest/2}
vlow_det_b5  low_det_b5  0  {level - vtest/2}
vlow_det_a6  low_det_a6  0  {level + vtest/2}
vlow_det_b6  low_det_b6  0  {level - vtest/2}
vlow_det_a7  low_det_a7  0  {level + vtest/2}
vlow_det_b7  low_det_b7  0  {level - vtest/2}
vlow_det_a8  low_det_a8  0  {level + vtest/2}
vlow_det_b8  low_det_b8  0  {level - vtest/2}
vlow_det_a9  low_det_a9  0  {level + vtest/2}
vlow_det_b9  low_det_b9  0  {level - vtest/2}
vlow_det_a10 low_det_a10 0  {level + vtest/2}
vlow_det_b10 low_det_b10 0  {level - vtest/2}
vlow_det_a11 low_det_a11 0  {level + vtest/2}
vlow_det_b11 low_det_b11 0  {level - vtest/2}
vlow_det_a12 low_det_a12 0  {level + vtest/2}
vlow_det_b12 low_det_b12 0  {level - vtest/2}
vlow_det_a13 low_det_a13 0  {level + vtest/2}
vlow_det_b13 low_det_b13 0  {level - vtest/2}
vlow_det_a14 low_det_a14 0  {level + vtest/2}
vlow_det_b14 low_det_b14 0  {level - vtest/2}
vlow_det_a15 low_det_a15 0  {level + vtest/2}
vlow_det_b15 low_det_b15 0  {level - vtest/2}

xlow  low_bus_p low_bus_n
+ low_det_a0 low_det_a1 low_det_a2 low_det_a3 low_det_a4 low_det_a5 low_det_a6 low_det_a7 low_det_a8 low_det_a9 low_det_a10 low_det_a11 low_det_a12 low_det_a13 low_det_a14 low_det_a15
+ low_det_b0 low_det_b1 low_det_b2 low_det_b3 low_det_b4 low_det_b5 low_det_b6 low_det_b7 low_det_b8 low_det_b9 low_det_b10 low_det_b11 low_det_b12 low_det_b13 low_det_b14 low_det_b15
+ low_code_t0 low_code_t1 low_code_t2 low_code_t3 low_code_t4 low_code_t5 low_code_t6 low_code_t7 low_code_t8 low_code_t9 low_code_t10 low_code_t11 low_code_t12 low_code_t13 low_code_t14 low_code_t15
+ low_code_b0 low_code_b1 low_code_b2 low_code_b3 low_code_b4 low_code_b5 low_code_b6 low_code_b7 low_code_b8 low_code_b9 low_code_b10 low_code_b11 low_code_b12 low_code_b13 low_code_b14 low_code_b15
+ vss  gaucorr_array

.control
set num_threads=1

op

* Conductance of each on switch: the straight ones from the high copy,
* the crossed ones from the low copy. A switch that conducts the wrong
* way or not at all gives g <= 0 and no figure.
let g = vector(64)
let on_low = v(vdd)
let off_high = 0
let k = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let g[k]     = -i(vhigh_det_a$j) / (v(high_det_a$j) - v(high_bus_p))
  let g[k+1]   = -i(vhigh_det_b$j) / (v(high_det_b$j) - v(high_bus_n))
  let g[k+2]   = -i(vlow_det_a$j)  / (v(low_det_a$j)  - v(low_bus_n))
  let g[k+3]   = -i(vlow_det_b$j)  / (v(low_det_b$j)  - v(low_bus_p))
  let on_low   = min(on_low, min(v(high_code_t$j), v(low_code_b$j)))
  let off_high = max(off_high, max(v(high_code_b$j), v(low_code_t$j)))
  let k = k + 4
end

* drive at the rails, buses at vcm + 50 mV of this corner's supply
let level_error = abs((v(high_bus_p) + v(high_bus_n)) / 2 - (0.52 * v(vdd) + 0.05))
let ok = (vecmin(g) gt 0) and (on_low gt 0.95 * v(vdd)) and (off_high lt 0.05 * v(vdd)) and (level_error lt 1e-4)

if ok
  let ron_max_kohm = 1 / vecmin(g) / 1k
  let ron_spread   = vecmax(g) / vecmin(g)
  print ron_max_kohm ron_spread
else
  echo "array_ron: no figure, a switch or its drive is not as intended"
  print g on_low off_high level_error
end
.endc

.end
