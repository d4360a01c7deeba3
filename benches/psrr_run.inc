* ----------------------------------------------------------------------
* psrr_run.inc  swing, hold paths and tone sweep of the psrr decks
* ----------------------------------------------------------------------
* The outputs are held 0.39 V a side from vcm through the 10 MOhm DC
* paths of the fixture: ten cells at full scale on Cf at cap low, plus
* the reset pedestal, the largest swing the frames reach. C_S tracks the
* output and C_R holds the reset level, kept at vcm by 1 GOhm bench
* paths that load the 0.6 pF hold capacitors by 0.03% at 1 MHz.
.param swing   = 0.39
.param swing_i = {swing / 10meg}
rhold_p  vr_p  vcm  1g  noisy=0
rhold_n  vr_n  vcm  1g  noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vcm sum_p sum_n ctia_p ctia_n vr_p vr_n vs_p vs_n

* ctia_p high, then ctia_n high
let current = @iswing_p[dc]
foreach side high low
  op
  wrdata psrr_op_{$side}.dat v(vcm) v(sum_p) v(sum_n) v(ctia_p) v(ctia_n)
  ac dec 20 100k 20meg
  let re_vdd = real(v(vdd))
  let im_vdd = imag(v(vdd))
  let held = v(vs_p) - v(vs_n) - v(vr_p) + v(vr_n)
  let re_held = real(held)
  let im_held = imag(held)
  wrdata psrr_{$side}.dat re_vdd im_vdd re_held im_held
  let flipped = -const.current
  alter iswing_p dc = $&flipped
  alter iswing_n dc = $&flipped
end
quit
.endc
