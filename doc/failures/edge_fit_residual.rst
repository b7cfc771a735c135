Range-end crossings still move by up to 1.1 LSB
===============================================

**Seen.** ``folders_dc`` reads a worst ring crossing shift of 0.68 LSB at tt and
1.09 LSB at ss_cold (schematic, signoff run of commit 39b8f7d), against the
project's 0.5 LSB row.

**Cause.** The edge pairs on T0 and T64 stand in for the missing neighbours
beyond the range with a fixed tail ratio, but the width of a pair's transition
changes with temperature and process. The tanh fit of ``sizing/edge_fit.py``
over 0 to 85 C already leaves 0.9 LSB: cold corners read about -1.0 LSB at the
bottom and +0.9 LSB at the top, hot corners the reverse.

**Fix.** Not fixed in this cut. The row ``ring_crossings`` stays pending with
its best figure. Levers: a second edge pair on each end at a different tap, so
that two ratios can follow the width, or edge tails that track temperature.
