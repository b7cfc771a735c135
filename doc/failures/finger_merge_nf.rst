Merged fingers read 27% more bandwidth
======================================

**Seen.** Magic extracts each finger of the folders as a transistor of its own
(769 against 149 in the schematic), and one conversion run of the extracted
core took 16.9 CPU minutes. A first merge of the parallel fingers into one
device with the widths and junction areas summed and ``ng`` set to the finger
count made ``folder_ac`` at ss_hot read 1723 MHz, against 1354 MHz for Magic's
own netlist (extracted, ``signoff sim`` at commit dc6e579 with the merge in a
working copy).

**Cause.** With ``ng`` set the kit passes it to PSP as ``nf``, and PSP then
shares the gate-edge junction perimeter between fingers. A lone 48 um device
with ``nf = 4`` showed 23 fF of drain capacitance at 1 GHz where its four
12 um fingers showed 30 fF (tt, a standalone AC run).

**Fix.** ``layout/merge_fingers.py`` writes one device with ``m`` set to the
finger count and the fingers' mean junction areas and perimeters. That device
simulates as its fingers do (the same 30 fF), and ``folder_ac`` at ss_hot reads
1354.2 MHz on both netlists.
