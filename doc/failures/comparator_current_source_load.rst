Current sources under the preamp loads made it too slow
=======================================================

**Seen.** To raise the one-stage preamp's gain, PMOS current sources (10 uA a
side, w = 4 um, l = 2 um, biased inside the cell) took two thirds of the pair
current and the load resistors grew threefold (scratch copy, ss_hot). The gain
rose from 4.2 to 6.5, but the preamp's bandwidth fell to 183 MHz and the
``comparator`` bench made one wrong decision on its +-0.5 mV inputs and two
after its 100 mV steps, at ss_hot and at ss_cold.

**Cause.** The output node kept its capacitance (the latch pair, the
neutralising devices) while its resistance roughly doubled, and the input steps
of the bench come only 4.5 ns before the sampling edge.

**Fix.** Two resistively loaded stages of the first cut's load and current: a
gain of 16 at ss_hot with 200 MHz of bandwidth and no wrong decision at any of
the five corners (commit a32eea3).
