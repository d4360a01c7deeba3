* ----------------------------------------------------------------------
* gaucorr_channel.spice  row channel: cells, CTIA, bias, drivers
* ----------------------------------------------------------------------
.subckt gaucorr_channel vdd vss iref
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ ctia_rst shr shs vr_p vr_n vs_p vs_n ctia_p ctia_n

* bias and common-mode reference
xbias  iref vcm vbn vbp vdd vss  gaucorr_bias

* integrator
xctia  bus_p bus_n ctia_p ctia_n rst_t rst_b shr_t shr_b shs_t shs_b
+      vr_p vr_n vs_p vs_n vcm vbn vbp vdd vss  gaucorr_ctia

* phase drivers, complement then true gate; the sample gates
* need inv_8 edges for their dummies to cancel the injection
xdrst_b  ctia_rst  vss vss vdd vdd  rst_b  sky130_fd_sc_hd__inv_2
xdrst_t  rst_b     vss vss vdd vdd  rst_t  sky130_fd_sc_hd__inv_2
xdshr_b  shr       vss vss vdd vdd  shr_b  sky130_fd_sc_hd__inv_8
xdshr_t  shr_b     vss vss vdd vdd  shr_t  sky130_fd_sc_hd__inv_8
xdshs_b  shs       vss vss vdd vdd  shs_b  sky130_fd_sc_hd__inv_8
xdshs_t  shs_b     vss vss vdd vdd  shs_t  sky130_fd_sc_hd__inv_8

* code drivers
xdcode_b0  code0  vss vss vdd vdd  code_b0  sky130_fd_sc_hd__inv_1
xdcode_t0  code_b0  vss vss vdd vdd  code_t0  sky130_fd_sc_hd__inv_1
xdcode_b1  code1  vss vss vdd vdd  code_b1  sky130_fd_sc_hd__inv_1
xdcode_t1  code_b1  vss vss vdd vdd  code_t1  sky130_fd_sc_hd__inv_1
xdcode_b2  code2  vss vss vdd vdd  code_b2  sky130_fd_sc_hd__inv_1
xdcode_t2  code_b2  vss vss vdd vdd  code_t2  sky130_fd_sc_hd__inv_1
xdcode_b3  code3  vss vss vdd vdd  code_b3  sky130_fd_sc_hd__inv_1
xdcode_t3  code_b3  vss vss vdd vdd  code_t3  sky130_fd_sc_hd__inv_1
xdcode_b4  code4  vss vss vdd vdd  code_b4  sky130_fd_sc_hd__inv_1
xdcode_t4  code_b4  vss vss vdd vdd  code_t4  sky130_fd_sc_hd__inv_1
xdcode_b5  code5  vss vss vdd vdd  code_b5  sky130_fd_sc_hd__inv_1
xdcode_t5  code_b5  vss vss vdd vdd  code_t5  sky130_fd_sc_hd__inv_1
xdcode_b6  code6  vss vss vdd vdd  code_b6  sky130_fd_sc_hd__inv_1
xdcode_t6  code_b6  vss vss vdd vdd  code_t6  sky130_fd_sc_hd__inv_1
xdcode_b7  code7  vss vss vdd vdd  code_b7  sky130_fd_sc_hd__inv_1
xdcode_t7  code_b7  vss vss vdd vdd  code_t7  sky130_fd_sc_hd__inv_1
xdcode_b8  code8  vss vss vdd vdd  code_b8  sky130_fd_sc_hd__inv_1
xdcode_t8  code_b8  vss vss vdd vdd  code_t8  sky130_fd_sc_hd__inv_1
xdcode_b9  code9  vss vss vdd vdd  code_b9  sky130_fd_sc_hd__inv_1
xdcode_t9  code_b9  vss vss vdd vdd  code_t9  sky130_fd_sc_hd__inv_1
xdcode_b10 code10 vss vss vdd vdd  code_b10 sky130_fd_sc_hd__inv_1
xdcode_t10 code_b10 vss vss vdd vdd  code_t10 sky130_fd_sc_hd__inv_1
xdcode_b11 code11 vss vss vdd vdd  code_b11 sky130_fd_sc_hd__inv_1
xdcode_t11 code_b11 vss vss vdd vdd  code_t11 sky130_fd_sc_hd__inv_1
xdcode_b12 code12 vss vss vdd vdd  code_b12 sky130_fd_sc_hd__inv_1
xdcode_t12 code_b12 vss vss vdd vdd  code_t12 sky130_fd_sc_hd__inv_1
xdcode_b13 code13 vss vss vdd vdd  code_b13 sky130_fd_sc_hd__inv_1
xdcode_t13 code_b13 vss vss vdd vdd  code_t13 sky130_fd_sc_hd__inv_1
xdcode_b14 code14 vss vss vdd vdd  code_b14 sky130_fd_sc_hd__inv_1
xdcode_t14 code_b14 vss vss vdd vdd  code_t14 sky130_fd_sc_hd__inv_1
xdcode_b15 code15 vss vss vdd vdd  code_b15 sky130_fd_sc_hd__inv_1
xdcode_t15 code_b15 vss vss vdd vdd  code_t15 sky130_fd_sc_hd__inv_1

* code-modulator cells, cell j on code bit j
xarray bus_p bus_n
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ code_t0 code_t1 code_t2 code_t3 code_t4 code_t5 code_t6 code_t7 code_t8 code_t9 code_t10 code_t11 code_t12 code_t13 code_t14 code_t15
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 code_b7 code_b8 code_b9 code_b10 code_b11 code_b12 code_b13 code_b14 code_b15
+ vss gaucorr_array

.ends gaucorr_channel
