* ------------------------------------------------------------------
* gaucorr_cell.spice  four-switch Walsh code modulator cell
* ------------------------------------------------------------------

* L is 0.35 rather than 0.15 because the lvt halo raises Vt at minimum
* length. At slow_cold and vcm + 50 mV the switches sit near threshold,
* and a 4/0.15 device measures 38 kOhm against 13 kOhm for 4/0.35.

.subckt gaucorr_cell det_a det_b bus_p bus_n code code_b vss

* straight, code high
xm_a_p  det_a  code    bus_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.35  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; ron 13 k at slow_cold, limit 50 k
xm_b_n  det_b  code    bus_n  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.35  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; 3.6 pA junction leak a detector node at fast_hot, budget 25 pA

* crossed, code_b high
xm_a_n  det_a  code_b  bus_n  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.35  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm_b_p  det_b  code_b  bus_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.35  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends gaucorr_cell
