.. ---------------------------------------------------------------------
.. 30a_startup_cm_excursion.rst  common-mode excursion after a pass through vcm
.. ---------------------------------------------------------------------

=======================================================
Start-up common-mode excursion after a pass through vcm
=======================================================

Seen
----

The row startup_cm_excursion holds the largest distance of the output
common mode from 13/25 of VDD after it first comes within 50 mV of it
to 0.2 V. With the steering devices of failure note Output common mode
ringing as the CMFB takes hold, the startup bench reads the figures
below (signoff sim on the startup bench at each corner, extracted
leaves, commit 1990b6e). No case rings.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - a
     - b
     - c
     - d
     - e
     - settle_us
   * - tt
     - 0.152 V
     - 0.212 V
     - 0.934 V
     - 0.156 V
     - 0.663 V
     - 24.53
   * - slow_cold
     - 0.116 V
     - 0.078 V
     - 0.845 V
     - 0.116 V
     - 0.149 V
     - 28.69
   * - fast_hot
     - 0.201 V
     - 0.368 V
     - 1.020 V
     - 0.208 V
     - 0.950 V
     - 22.82

Cause
-----

Three things add up in case c, where the supply is up and the outputs
and summing nodes start at VDD. A diagnostic run of case c at tt (the
same deck with cm_ctrl, comp, vcm and the OTA's inner nodes saved,
extracted leaves of commit 1990b6e) shows them.

- The integrator winds down. cm_ctrl settles at 0.97 V at tt, where
  the 2/3 sinks carry their 9 uA, but while the outputs sit near VDD for
  the first microsecond the DDA pulls cm_ctrl to 0.14 V and the zero
  capacitor to 0.13 V. The outputs then fall at 3.5 V/us through 13/25
  of VDD at 1.2 us and reach ground at 1.5 us before the CMFB has
  recharged the zero capacitor.
- With the outputs at ground the summing nodes follow them down, the
  pair is starved and the tail node sits at 20 mV, so the tail device
  is in triode and the steering devices carry only part of the tail.
  The first stage then needs the sinks at well over 9 uA, and cm_ctrl
  winds up to 1.33 V before the drivers turn on (3.0 us). The outputs
  come back with one overshoot.
- vcm itself starts at ground with its 2 us low-pass and is only
  0.41 V when the outputs pass 13/25 of VDD at 1.2 us. Even a loop that
  followed vcm exactly would leave the common mode 0.5 V below the
  intended value after the pass.

The diagnostic with vcm started at its final value (the same deck with
an initial condition on vcm) reads 0.849 V, so the windup alone breaks
the row. An ideal clamp that keeps cm_ctrl above 0.85 V (a
behavioural current source into cm_ctrl, same deck) reads 0.393 V with
vcm's own low-pass and 0.115 V with vcm started at its final value, so
vcm's lag alone breaks it too. Case c meets the row only with both
mended.

In case e the bias lines stay near ground until iref arrives at 5 us
(vbn 0.28 V), nothing in the channel is biased and the outputs drift
(to 0.63 V at tt, past 13/25 of VDD to the rail at fast_hot). When iref
arrives the first stage is biased at once while cm_ctrl sits at 0.39 V,
so the outputs go to ground, overshoot to 1.47 V and return. In case b
the integrator, charged while the outputs sat at ground, carries them
past 13/25 of the final VDD near 14 us while the supply is still
ramping, and the common mode then follows vcm up the rest of the ramp,
0.37 V below the final value at 15 us at fast_hot. Cases a and d
overshoot by 0.12 to 0.21 V for the same reason.

Attempts
--------

The steering devices were the first attempt. They brought cases a and
d from 0.93 to 1.02 V down to 0.12 to 0.21 V at every corner and left
cases c and e as they were.

The second and third attempts were added to the extracted netlists of
commit 1990b6e (devices added, not drawn) and run in the startup deck
that signoff sim writes at each corner. Their figures are in the table at the
end of this section.

Anti-windup clamp on cm_ctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clamp that holds cm_ctrl must source the DDA's whole 10 uA, and at
cm_ctrl's operating point it must pass well under a nanoampere, because
the CMFB already uses 7.5 mV of the 10 mV of its cmfb_cm_error row at
fast_hot. A static clamp (one follower into cm_ctrl) therefore holds
at least n Ut ln(10 uA / 0.1 nA) below the operating point, about
0.45 V at fast_hot and 0.39 V at tt, where it would hold cm_ctrl near
0.6 V. An ideal clamp at 0.7 V in the same deck still leaves case c at
0.933 V. The clamp was therefore made to hold close to the operating
point and to be switched on only while the DDA is overdriven.

Its level comes from a replica stack fed with 5 uA from vbp: a
diode-connected 2/3 device like the sinks, and above it a diode-connected
native 4/0.9. A native 8/0.9 follower with its gate on the top of the
stack and its source on cm_ctrl then holds cm_ctrl where the sinks carry
about 5 uA, 0.1 V below the operating point at tt. Two ways of switching
its drain were tried.

- 2a: the drain reached VDD through two nfet_01v8_lvt 8/1 in series
  with their gates on out_p and out_n, so the clamp works only while
  both outputs are high.
- 2b: the drain reached VDD through a pfet_01v8 2/1 whose gate is
  pulled down by an nfet 1/8 on vbn and up by a 2/4 copy of the
  mirror diode, so the clamp works only while the reference halves of
  the DDA are starved.

Both pass 0.1 to 6 pA at the operating point at every corner. 2a took
case c at fast_hot from 1.020 to 0.490 V and at tt to 0.585 V, but its
two series thresholds leave the follower no headroom at slow_cold, where
it does nothing. 2b took case c at tt to 0.527 V and cases a and d to
0.115 V, and did nothing for case c at fast_hot. There the CMFB's vcm
follower starts near VDD while vcm is still low and needs a microsecond
to come down to it, so the reference halves are not starved while the
outputs are high. With vcm started at its final value (case c at tt),
2b still reads 0.804 V, and 0.766 V with the pull-down at 1/3 instead
of 1/8. The
native cascodes take their gates from cm_ctrl, so once cm_ctrl is
wound down to 0.3 V they hold both pairs' drains at 0.15 to 0.17 V, 40
to 60 mV above their sources. The pairs then run in triode, the
reference halves carry their nominal 5.5 uA with the outputs at VDD,
and the DDA has almost no gain until cm_ctrl comes back, so the copy
of the mirror cannot see the overdrive. In every case the clamp holds
cm_ctrl only from below, and the windup upwards while the outputs sit
at ground is left.

Defined common mode without iref
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For case e, a keep-alive in the bias feeds the reference while iref is
absent: a pfet_01v8 1/8 with its gate on ground pulls a node up, an
8/1 device on vbn pulls it down, and an nfet_01v8 2/2 with its gate on
that node feeds iref from VDD. Without iref it settles where the 8/1
device carries the pull-up current, so just before iref arrives the
reference carries 0.42 uA at slow_cold, 1.8 uA at tt and 2.3 uA at
fast_hot, 4 to 23 % of its 10 uA. With iref present the node sits at
ground and the feed passes under 1 fA, so the unit users of the startup
bench read their 10 uA as before. It was run
with clamp 2b.

At fast_hot it took case e from 0.950 to 0.755 V. The outputs no
longer sit at VDD until iref arrives, but at the reduced bias they still
swing between 0.44 and 1.71 V before it does. At tt it made case e
worse, 0.911 V. At the reduced bias the 1 us ramp behaves as case d at
under a fifth of the current: the outputs sit at ground with the pair
starved for 3 us while cm_ctrl winds up to 0.91 V, and they then
overshoot to VDD before iref arrives.

Figures
~~~~~~~

The startup bench's excursion by case, in volts, and its settle_us, for
each attempt at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 12 12

   * - Attempt
     - Corner
     - a
     - b
     - c
     - d
     - e
     - settle_us
   * - 2a
     - tt
     - 0.157
     - 0.212
     - 0.585
     - 0.161
     - 0.827
     - 24.53
   * - 2a
     - slow_cold
     - 0.117
     - 0.072
     - 0.845
     - 0.117
     - 0.149
     - 28.70
   * - 2a
     - fast_hot
     - 0.208
     - 0.370
     - 0.490
     - 0.215
     - 0.950
     - 22.82
   * - 2b
     - tt
     - 0.115
     - 0.213
     - 0.527
     - 0.115
     - 0.691
     - 24.53
   * - 2b
     - slow_cold
     - 0.077
     - 0.062
     - 0.840
     - 0.077
     - 0.141
     - 28.70
   * - 2b
     - fast_hot
     - 0.183
     - 0.370
     - 1.011
     - 0.186
     - 0.950
     - 22.82
   * - 3, keep-alive with 2b
     - tt
     - 0.116
     - 0.213
     - 0.508
     - 0.114
     - 0.911
     - 24.53
   * - 3, keep-alive with 2b
     - slow_cold
     - 0.077
     - 0.062
     - 0.840
     - 0.077
     - 0.133
     - 28.70
   * - 3, keep-alive with 2b
     - fast_hot
     - 0.183
     - 0.370
     - 0.982
     - 0.183
     - 0.755
     - 22.82

Every attempt settles as before. The best worst case is 0.691 V at tt
(2b), 0.840 V at slow_cold (2b and 3) and 0.950 V at fast_hot (2a),
each still over three times the row, so none was drawn.

Fix
---

None. The row stands in signoff/pending as unmet with the figures of
the Seen section. After three attempts the excursion is set by four
things that no single block change removes:

- vcm starts at ground behind the RC low-pass of Section 1 of the
  channel architecture (tau 2 us), so in case c it is 0.38 to 0.54 V
  short of its final value when the outputs pass it.
- A clamp cheap enough in leakage must be switched, and the switch
  needs a view of the output common mode that does not pass through
  the CMFB's own vcm follower or its cascodes, whose gates on cm_ctrl
  leave the DDA without gain once cm_ctrl is wound down.
- The loop winds both ways, so the clamp must also hold cm_ctrl from
  above while the outputs sit at ground with the pair starved.
- Without iref no bias reaches the channel, and a partial bias turns
  case e into a slow case d.

A fix therefore needs a start-up path that brings vcm to its value
before the outputs can pass it, and a two-sided anti-windup of the
integrator switched by its own sense of the output common mode. Every
case settles inside the 32 us of the startup row, and the ringing that
the row was written to catch is gone.
