* ----------------------------------------------------------------------
* ctia_fixture.inc  CTIA with a loop probe at the OTA inputs
* ----------------------------------------------------------------------
* The channel as wired in gaucorr_channel and gaucorr_ctia, with the
* OTA gates reached through the probe sources vinj_p and vinj_n, its
* outputs through vout_p and vout_n, and a
* 10 MOhm noiseless DC path across each Cf, so the integrating phase has
* an operating point. Its pole sits near 10 kHz, where the CDS weight is
* 3e-3, and the leakage of the cells and gates at 85 C moves the summing
* nodes under 2 mV off the outputs through it (18 mV with 100 MOhm).
* Logic inputs hold chip 0 (code 8777 hex).

.param vdd_ac    = 0
.param inj_ac    = 0
.param rst_level = 0
.param shr_level = 0
.param shs_level = 1
.param cm_vac    = 0
.param cm_iac    = 0
.param swing_i   = 0

* supply and reference
vsupply  vdd   0     dc {vdd} ac {vdd_ac}
iiref    vdd   iref  10u
riref    vdd   iref  10meg

* logic levels of the phase inputs
vrst_in  ctia_rst  0  {rst_level*vdd}
vshr_in  shr       0  {shr_level*vdd}
vshs_in  shs       0  {shs_level*vdd}

* bias, amplifier and probe
xbias  iref vcm vbn vbp vdd 0  gaucorr_bias
xota   gp gn ota_p ota_n cm_ctrl vbn vbp vdd 0  gaucorr_ota
xcmfb  ctia_p ctia_n vcm cm_ctrl vbn vbp vdd 0  gaucorr_cmfb
vinj_p  gp  sum_n  dc 0 ac {inj_ac} 0
vinj_n  gn  sum_p  dc 0 ac {inj_ac} 180
rdc_p   sum_p  ctia_p  10meg   noisy=0
rdc_n   sum_n  ctia_n  10meg   noisy=0

* common-mode probe at the OTA outputs, and a held differential swing
vout_p    ctia_p  ota_p   dc 0 ac {cm_vac}
vout_n    ctia_n  ota_n   dc 0 ac {cm_vac}
iout_p    0       ctia_p  dc 0 ac {cm_iac}
iout_n    0       ctia_n  dc 0 ac {cm_iac}
iswing_p  sum_p   0       {swing_i}
iswing_n  0       sum_n   {swing_i}

* feedback, reset and sample network
xcds   sum_p sum_n ctia_p ctia_n rst_t rst_b shr_t shr_b shs_t shs_b
+      vr_p vr_n vs_p vs_n vdd 0  gaucorr_cds

* wiring between the blocks, as in the drawn channel
.include $ROOT/benches/fixture_wiring.inc
