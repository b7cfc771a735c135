Ladder ends left open at the top level
======================================

**Seen.** The first ``folder_ac`` run with the whole core read no current from
VREFP and 0.29 of VIN at tap T32 at 30 MHz, where the ladder should hold it below
0.002.

**Cause.** The ladder cell runs its string from T0 to T64 and leaves joining
T0 to VREFN and T64 to VREFP to the level above, as the interpolation ring does
with S_4j and F_j. The first ``spice/core.spice`` passed the six nets
separately, so the string floated.

**Fix.** ``spice/core.spice`` passes VREFN and VREFP in the places of T0 and T64
for both the ladder and the folders. ``folder_ac`` then read 393 ohm of ladder
and 0.11 LSB of feedthrough at T32 (schematic, ``signoff sim`` of folder_ac at
tt).
