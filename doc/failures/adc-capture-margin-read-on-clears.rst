Capture margin read a gated-off clear as a late decision
========================================================

With the 50 ps step cap the adc bench printed a capture margin of -0.50 ns at ff_hot on both
draws, against more than 3 ns before. The measurement took any crossing of a decision line
less than 0.5 ns after a clock-pin edge to belong to the previous firing. The 25-device
comparator clears a gated-off latch as soon as the comparator clock rises, and at ff_hot
those clears settle 0.47 ns after the pin edge, so each one was read as a decision 4.97 ns
late.

The bound is now 0.3 ns, below the clock tree's delay to the comparator clock at every
corner. On the same six runs the margin reads 3.14 and 3.30 ns at tt, 2.28 and 2.46 ns at
ss_cold and 3.43 and 3.59 ns at ff_hot, and a test holds a decision 0.45 ns after the pin
edge to its own edge.
