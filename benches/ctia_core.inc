* ----------------------------------------------------------------------
* ctia_core.inc  assembled CTIA core with its bias and DC paths
* ----------------------------------------------------------------------
* The drawn gaucorr_ctia as one cell, with the bench's noiseless 10 MOhm
* DC path across each Cf so that the integrating phase has an operating
* point, and a held differential swing through it.

.param vdd_ac    = 0
.param rst_level = 0
.param shr_level = 0
.param shs_level = 1
.param swing_i   = 0

* supply and reference
vsupply  vdd   0     dc {vdd} ac {vdd_ac}
iiref    vdd   iref  10u
riref    vdd   iref  10meg

* logic levels of the phase inputs
vrst_in  ctia_rst  0  {rst_level*vdd}
vshr_in  shr       0  {shr_level*vdd}
vshs_in  shs       0  {shs_level*vdd}

* bias and core
xbias  iref vcm vbn vbp vdd 0  gaucorr_bias
xctia  sum_p sum_n ctia_p ctia_n rst_t rst_b shr_t shr_b shs_t shs_b
+      vr_p vr_n vs_p vs_n vcm vbn vbp vdd 0  gaucorr_ctia
rdc_p     sum_p  ctia_p  10meg  noisy=0
rdc_n     sum_n  ctia_n  10meg  noisy=0
iswing_p  sum_p  0       {swing_i}
iswing_n  0      sum_n   {swing_i}
