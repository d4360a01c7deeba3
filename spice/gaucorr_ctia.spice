* ----------------------------------------------------------------------
* gaucorr_ctia.spice  CTIA: OTA, CMFB and CDS network
* ----------------------------------------------------------------------
.subckt gaucorr_ctia sum_p sum_n ctia_p ctia_n ctia_rst ctia_rst_b shr shr_b shs shs_b
+ vr_p vr_n vs_p vs_n vcm vbn vbp vdd vss

* amplifier, inverting towards each summing node
xota   sum_n sum_p ctia_p ctia_n cm_ctrl vbn vbp vdd vss   gaucorr_ota
xcmfb  ctia_p ctia_n vcm cm_ctrl vbn vbp vdd vss           gaucorr_cmfb

* feedback, reset and sample network
xcds   sum_p sum_n ctia_p ctia_n ctia_rst ctia_rst_b shr shr_b shs shs_b
+      vr_p vr_n vs_p vs_n vdd vss                         gaucorr_cds
.ends gaucorr_ctia
