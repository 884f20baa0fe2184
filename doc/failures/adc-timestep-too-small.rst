Whole-ADC run stopped with 'timestep too small'
===============================================

Whole-ADC runs stop now and then with 'timestep too small', the step cut eight times below
the least step of 1e-20 s after failed Newton iterations. The stop is deterministic: the
same deck stops at the same time point, 0.6 to 0.95 ns after a rising clock edge, while
the firing comparators regenerate. A copy of one deck that ends 60 ps after its stop ran
through it, so the step sizes before the stop decide it.

What was seen and tried, on the adc deck at tt unless stated:

- Relative tolerance loosened to 2e-3: every run stopped, for example at 279, 307, 651
  and 2066 ns. It is back at its default of 1e-3.
- Truncation-error factor 20, default tolerances: three runs at tt and one at ff_hot ran
  to the end, one at ss_cold stopped at 911 ns.
- Factor 30: sample 1 at tt stopped at 576 ns.
- The hold lag lengthened to 509 ps (see the note on the calibration bias): all three runs
  at tt stopped, at 941, 1286 and 1676 ns. The change was taken back.
- The ngspice option minbreak at 1 ps left those three stops where they were.
- Factor 40: two runs stopped at 541 and 596 ns, and the third was ended by hand. On the
  deck that stopped at 596 ns, itl4 at 50 left the stop where it was, xmu at 0.3 moved it
  to 476 ns and Gear integration to 306 ns.
- A shunt resistor on every node (the ngspice option rshunt) and two thresholds on the
  logic's input bridges did not remove it either.

The waveforms of every node before the stop at 596 ns show point-to-point ringing of the
trapezoidal rule on stiff nodes of the logic clock path (the clock tree's lclkb and the
logic's clock input cell), and one firing comparator half way through its regeneration.
The cause is not found yet. The adc bench keeps a factor of 20. In CI the runs at tt and
ff_hot and sample 1 at ss_cold run to the end, and sample 2 at ss_cold stops at 641 ns.

Gear integration
----------------

With a first select driver in the core (its complement inverted, see the note on it),
three of the six runs at the three corners stopped the same way under the trapezoidal rule
(``signoff sim signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot --samples 2``):
sample 1 at ff_hot at 266 ns, sample 1 at ss_cold at 341 ns and sample 2 at ss_cold at
591 ns. Every node of the ff_hot deck, saved
up to 10 ps before its stop, shows the hold line and the logic clock alternating from one
time point to the next by up to 70 mV (hold at 1.279, 1.347, 1.302 and 1.334 V), the
point-to-point ringing of the trapezoidal rule on stiff nodes. "Cause unrecorded" means
that a device model flagged the iteration as not converged, not that a node failed the
tolerance test.

Gear integration damps such modes. The stopped ff_hot and ss_cold decks, each cut a little
beyond its stop, ran through with Gear, as did a partial deck of the first select driver
that had stopped at 336 ns. A partial deck of the first cut with Gear stopped at 406 ns
with a factor of 20 and ran through with a factor of 10. The six full runs with Gear,
however, stopped at tt on both samples, at 256 and 266 ns, and Gear moved the comparator
bench's trip by 1.72 mV against the defaults (0.70 mV for the trapezoidal rule at factor
20). The adc bench therefore keeps the trapezoidal rule.

With the driver mended, five of the six runs stop: sample 1 at tt at 996 ns and sample 2
at 1446 ns, sample 1 at ss_cold at 1056 ns and sample 2 at 596 ns, and sample 1 at ff_hot
at 931 ns. Only sample 2 at ff_hot runs to the end. Just before the ff_hot stop at 266 ns
one logic input (the inverted decision of comparator 9) was crossing the upper threshold
of its input bridge, and a copy of that deck with a single bridge threshold ran through
the stop, as did one with 50 ps bridge delays. The sample-2 ss_cold deck with the single
threshold stopped at the same 596 ns, so the bridges are not the whole cause either.

Cause and fix
-------------

The design review's run of an instrumented ngspice 45 on the stopped ss_cold deck (sample
2, 596 ns) showed the cause: a 355 ps step taken just as a StrongARM latch regenerated. The
kit's PSP103 devices have no voltage limiting, so the first iterate put a latch node at
-21 kV, the model returned NaN a few iterations later, and every smaller step was retried
from that NaN solution. The truncation-error factor let the step grow that large, which is
why looser factors moved the stops and no tolerance removed them.

The adc bench first capped its step at 100 ps (the ``.tran`` maximum step) and kept the
factor of 20. Eleven of the twelve hand runs of the third revision at tt, ss_cold and ff_hot
on both CI draws then ended, and the twelfth (tt, sample 2, with the MOS kick compensation)
stopped the same way at 1825.57 ns, 0.57 ns after a clock edge in conversion. The cap is
therefore 50 ps, which costs about a quarter more Newton iterations (run table). The
trip_shift bench takes a 100 ps cap, after a 1 ns cap stopped one of its ff_hot runs at
106 ns.
