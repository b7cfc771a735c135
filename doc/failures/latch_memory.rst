Comparator latch kept its last decision
=======================================

**Seen.** The first comparator bench at tt made 11 wrong decisions in its
sequence of +-1 mV inputs and 100 mV jumps (schematic, ``benches/comparator.sp``).

**Cause.** The NAND SR latch hung directly on the StrongARM latch's outputs and
loaded them unequally, by its own state, so the latch favoured its previous
decision.

**Fix.** Equal inverters buffer both latch outputs, and the SR latch is a NOR
pair behind them. The bench then made no error at any of the five corners.
