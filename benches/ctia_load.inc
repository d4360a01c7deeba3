* ----------------------------------------------------------------------
* ctia_load.inc  phase drivers, cells and loads around the CTIA
* ----------------------------------------------------------------------
* Everything outside the integrator: the phase and code drivers, the
* sixteen cells and detectors of chip 0 (code 8777 hex), and the next
* stage on the held levels. The wiring between the blocks is the
* including deck's.

* phase drivers
xdrst_b  ctia_rst  0 0 vdd vdd  rst_b  sky130_fd_sc_hd__inv_2
xdrst_t  rst_b     0 0 vdd vdd  rst_t  sky130_fd_sc_hd__inv_2
xdshr_b  shr       0 0 vdd vdd  shr_b  sky130_fd_sc_hd__inv_8
xdshr_t  shr_b     0 0 vdd vdd  shr_t  sky130_fd_sc_hd__inv_8
xdshs_b  shs       0 0 vdd vdd  shs_b  sky130_fd_sc_hd__inv_8
xdshs_t  shs_b     0 0 vdd vdd  shs_t  sky130_fd_sc_hd__inv_8

* code drivers and cells, chip 0
xdcode_b0  vdd 0 0 vdd vdd  code_b0  sky130_fd_sc_hd__inv_1
xdcode_t0  code_b0  0 0 vdd vdd  code_t0  sky130_fd_sc_hd__inv_1
cdet_a0    det_a0  0  500f
cdet_b0    det_b0  0  500f
xdcode_b1  vdd 0 0 vdd vdd  code_b1  sky130_fd_sc_hd__inv_1
xdcode_t1  code_b1  0 0 vdd vdd  code_t1  sky130_fd_sc_hd__inv_1
cdet_a1    det_a1  0  500f
cdet_b1    det_b1  0  500f
xdcode_b2  vdd 0 0 vdd vdd  code_b2  sky130_fd_sc_hd__inv_1
xdcode_t2  code_b2  0 0 vdd vdd  code_t2  sky130_fd_sc_hd__inv_1
cdet_a2    det_a2  0  500f
cdet_b2    det_b2  0  500f
xdcode_b3  0   0 0 vdd vdd  code_b3  sky130_fd_sc_hd__inv_1
xdcode_t3  code_b3  0 0 vdd vdd  code_t3  sky130_fd_sc_hd__inv_1
cdet_a3    det_a3  0  500f
cdet_b3    det_b3  0  500f
xdcode_b4  vdd 0 0 vdd vdd  code_b4  sky130_fd_sc_hd__inv_1
xdcode_t4  code_b4  0 0 vdd vdd  code_t4  sky130_fd_sc_hd__inv_1
cdet_a4    det_a4  0  500f
cdet_b4    det_b4  0  500f
xdcode_b5  vdd 0 0 vdd vdd  code_b5  sky130_fd_sc_hd__inv_1
xdcode_t5  code_b5  0 0 vdd vdd  code_t5  sky130_fd_sc_hd__inv_1
cdet_a5    det_a5  0  500f
cdet_b5    det_b5  0  500f
xdcode_b6  vdd 0 0 vdd vdd  code_b6  sky130_fd_sc_hd__inv_1
xdcode_t6  code_b6  0 0 vdd vdd  code_t6  sky130_fd_sc_hd__inv_1
cdet_a6    det_a6  0  500f
cdet_b6    det_b6  0  500f
xdcode_b7  0   0 0 vdd vdd  code_b7  sky130_fd_sc_hd__inv_1
xdcode_t7  code_b7  0 0 vdd vdd  code_t7  sky130_fd_sc_hd__inv_1
cdet_a7    det_a7  0  500f
cdet_b7    det_b7  0  500f
xdcode_b8  vdd 0 0 vdd vdd  code_b8  sky130_fd_sc_hd__inv_1
xdcode_t8  code_b8  0 0 vdd vdd  code_t8  sky130_fd_sc_hd__inv_1
cdet_a8    det_a8  0  500f
cdet_b8    det_b8  0  500f
xdcode_b9  vdd 0 0 vdd vdd  code_b9  sky130_fd_sc_hd__inv_1
xdcode_t9  code_b9  0 0 vdd vdd  code_t9  sky130_fd_sc_hd__inv_1
cdet_a9    det_a9  0  500f
cdet_b9    det_b9  0  500f
xdcode_b10 vdd 0 0 vdd vdd  code_b10 sky130_fd_sc_hd__inv_1
xdcode_t10 code_b10 0 0 vdd vdd  code_t10 sky130_fd_sc_hd__inv_1
cdet_a10   det_a10 0  500f
cdet_b10   det_b10 0  500f
xdcode_b11 0   0 0 vdd vdd  code_b11 sky130_fd_sc_hd__inv_1
xdcode_t11 code_b11 0 0 vdd vdd  code_t11 sky130_fd_sc_hd__inv_1
cdet_a11   det_a11 0  500f
cdet_b11   det_b11 0  500f
xdcode_b12 0   0 0 vdd vdd  code_b12 sky130_fd_sc_hd__inv_1
xdcode_t12 code_b12 0 0 vdd vdd  code_t12 sky130_fd_sc_hd__inv_1
cdet_a12   det_a12 0  500f
cdet_b12   det_b12 0  500f
xdcode_b13 0   0 0 vdd vdd  code_b13 sky130_fd_sc_hd__inv_1
xdcode_t13 code_b13 0 0 vdd vdd  code_t13 sky130_fd_sc_hd__inv_1
cdet_a13   det_a13 0  500f
cdet_b13   det_b13 0  500f
xdcode_b14 0   0 0 vdd vdd  code_b14 sky130_fd_sc_hd__inv_1
xdcode_t14 code_b14 0 0 vdd vdd  code_t14 sky130_fd_sc_hd__inv_1
cdet_a14   det_a14 0  500f
cdet_b14   det_b14 0  500f
xdcode_b15 vdd 0 0 vdd vdd  code_b15 sky130_fd_sc_hd__inv_1
xdcode_t15 code_b15 0 0 vdd vdd  code_t15 sky130_fd_sc_hd__inv_1
cdet_a15   det_a15 0  500f
cdet_b15   det_b15 0  500f

* the drawn array on the bus
xarray  sum_p sum_n
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ code_t0 code_t1 code_t2 code_t3 code_t4 code_t5 code_t6 code_t7 code_t8 code_t9 code_t10 code_t11 code_t12 code_t13 code_t14 code_t15
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 code_b7 code_b8 code_b9 code_b10 code_b11 code_b12 code_b13 code_b14 code_b15
+ 0 gaucorr_array


* next stage on the held levels
cload_vrp  vr_p  0  30f
cload_vrn  vr_n  0  30f
cload_vsp  vs_p  0  30f
cload_vsn  vs_n  0  30f
