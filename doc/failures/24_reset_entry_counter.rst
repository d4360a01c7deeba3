.. ---------------------------------------------------------------------
.. 24_reset_entry_counter.rst  counter left running on reset entry
.. ---------------------------------------------------------------------

===================================
Counter left running on reset entry
===================================

Cause
-----

The first fix of the mid-chip reset cleared the tick counter, and with it
ctia_rst, from a copy of rst_n taken on the next clock edge, while shr,
shs and the code were cleared at once. A reset that arrived during tick
31 let the counter reach tick 0 on that edge, so ctia_rst opened for one
clock inside the reset, 1.5 ns or 61.5 ns after the code had gone to
16'hFFFF. The sequencer bench failed it twice, on its check that ctia_rst
opens a clock or more after the last code change.

Fix
---

The counter, chip and frame_start are cleared at once by rst_n, as
before. Only ctia_rst waits. It has no asynchronous reset, holds its value
on the first clock edge after rst_n falls and closes on the second. The
bench then gave bench_failures = 0 (Icarus, logic bench of commit
61b9017).
