Comparator without a keeper on qb stopped the testbench
=======================================================

A trial cell dropped M22, the NMOS keeper on qb, so that a low qb was held only by its
charge until the next decision, while q stayed driven in both states. At tt the comparator
testbench stopped twice with 'Timestep too small' in the trip search under the loose
solver settings (trtol of 20, steps up to 1 ns), at 1.90 and 2.16 ns of a 4 ns run. Such a
stop voids the run in sign-off. At ss_cold and ff_hot the same deck ran through. The cause
was not examined further. The keeper is back, and ``signoff sim signoff/alnflash.toml
comparator --corner tt,ss_cold,ff_hot --samples 0`` and the 16 mismatch samples at tt run
without a stop.
