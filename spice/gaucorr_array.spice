* ----------------------------------------------------------------------
* gaucorr_array.spice  sixteen code-modulator cells on one row bus
* ----------------------------------------------------------------------
.subckt gaucorr_array bus_p bus_n
+ det_a0 det_a1 det_a2 det_a3 det_a4 det_a5 det_a6 det_a7 det_a8 det_a9 det_a10 det_a11 det_a12 det_a13 det_a14 det_a15
+ det_b0 det_b1 det_b2 det_b3 det_b4 det_b5 det_b6 det_b7 det_b8 det_b9 det_b10 det_b11 det_b12 det_b13 det_b14 det_b15
+ code_t0 code_t1 code_t2 code_t3 code_t4 code_t5 code_t6 code_t7 code_t8 code_t9 code_t10 code_t11 code_t12 code_t13 code_t14 code_t15
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 code_b7 code_b8 code_b9 code_b10 code_b11 code_b12 code_b13 code_b14 code_b15
+ vss

* The end columns hold dummy cells with every terminal on vss, which
* LVS drops as shorted devices, so they have no instance here.

xcell0  det_a0  det_b0  bus_p  bus_n  code_t0  code_b0  vss  gaucorr_cell
xcell1  det_a1  det_b1  bus_p  bus_n  code_t1  code_b1  vss  gaucorr_cell
xcell2  det_a2  det_b2  bus_p  bus_n  code_t2  code_b2  vss  gaucorr_cell
xcell3  det_a3  det_b3  bus_p  bus_n  code_t3  code_b3  vss  gaucorr_cell
xcell4  det_a4  det_b4  bus_p  bus_n  code_t4  code_b4  vss  gaucorr_cell
xcell5  det_a5  det_b5  bus_p  bus_n  code_t5  code_b5  vss  gaucorr_cell
xcell6  det_a6  det_b6  bus_p  bus_n  code_t6  code_b6  vss  gaucorr_cell
xcell7  det_a7  det_b7  bus_p  bus_n  code_t7  code_b7  vss  gaucorr_cell
xcell8  det_a8  det_b8  bus_p  bus_n  code_t8  code_b8  vss  gaucorr_cell
xcell9  det_a9  det_b9  bus_p  bus_n  code_t9  code_b9  vss  gaucorr_cell
xcell10 det_a10 det_b10 bus_p  bus_n  code_t10 code_b10 vss  gaucorr_cell
xcell11 det_a11 det_b11 bus_p  bus_n  code_t11 code_b11 vss  gaucorr_cell
xcell12 det_a12 det_b12 bus_p  bus_n  code_t12 code_b12 vss  gaucorr_cell
xcell13 det_a13 det_b13 bus_p  bus_n  code_t13 code_b13 vss  gaucorr_cell
xcell14 det_a14 det_b14 bus_p  bus_n  code_t14 code_b14 vss  gaucorr_cell
xcell15 det_a15 det_b15 bus_p  bus_n  code_t15 code_b15 vss  gaucorr_cell

.ends gaucorr_array
