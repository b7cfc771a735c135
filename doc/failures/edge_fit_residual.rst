Range-end crossings moved by up to 1.1 LSB
==========================================

**Seen.** With one edge pair on T0 and one on T64 in each folder, ``folders_dc``
read a worst ring crossing shift of 0.68 LSB at tt and 1.09 LSB at ss_cold
(schematic, signoff run of commit 39b8f7d), and the conversion bench lost codes
0 and 63 at ss_cold and ff_cold.

**Cause.** The edge pairs stood in for the missing neighbours beyond the range
with a fixed tail ratio, but the width of a pair's transition changes with
temperature and process. Cold corners read about -1.0 LSB at the bottom and
+0.9 LSB at the top, hot corners the reverse. A tanh sum of the folders shows
that one real pair beyond each end is not enough either: the second neighbour,
200 mV away, still moves the end crossings by up to 2 LSB at a 100 mV pair
width, while two real pairs on each side leave 0.17 LSB.

**Fix.** Each folder now has nine equal pairs. Below the range, real pairs sit
on taps B4 to B44 of a string of equal segments that extends the ladder from
VREFN to VSS. Above the range, where a tap would lie above VDD at 1.08 V, two
pairs compare an attenuated VIN (an rppd divider from VIN to VSS) with T64; the
divider's eight tap ratios were fitted on ``folders_dc`` at the five corners
by ``sizing/top_taps.py``. The worst ring crossing shift is now 0.44 LSB
(ss_hot) and at most 0.38 LSB at the other corners (schematic, ``signoff sim``
of folders_dc at commit 8129053). The pairs beyond the range add tails, so the
loads fell to 0.6 kohm to keep the headroom.
