A larger comparator pair overloaded the folder nodes
====================================================

**Seen.** On scratch copies of the one-stage comparator (ss_hot), a first pair
of w = 10 um, l = 0.3 um (3 um2) read 38 fF of input capacitance in the
``comparator`` bench, and ``folder_ac`` fell to 592 MHz against the 600 MHz
row; w = 20 um (6 um2) read 68 fF and 448 MHz. The first cut's 1.5 um2 pair reads
19.5 fF and 710 MHz.

**Cause.** Most of the input capacitance was Miller capacitance, not gate area.
For the 10 um device at its operating point the model gives 7.7 fF of
gate-source, 5.1 fF of source overlap and 4.9 fF of drain overlap, and the drain
overlap counts 1 + gain, about five times, at the input. The overlap grows with
width, so a wider pair paid twice.

**Fix.** Each input drives a half-width device (l = 0.13 um) whose source and
drain sit on the opposite first-stage output. Its overlap carries the opposite
signal and cancels the Miller current. The chosen pair of 4.2 um2 reads 51 fF
without these devices and 29 fF with them, and ``folder_ac`` reads 635 MHz at
ss_hot (commit a32eea3).
