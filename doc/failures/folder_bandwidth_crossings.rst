Folder bandwidth judged at one crossing
=======================================

**Seen.** ``folder_ac`` read 699 MHz at ss_hot, folders extracted, because it
looked at folder 3's crossings n = 28 and n = 60 alone. Swept at every
in-range crossing (commit 245eed0, ``signoff sim`` of folder_ac at ss_hot), the
worst was 163 MHz at n = 8, and 8 of the 15 crossings lay below 600 MHz: those
at n = 4 to 16 and 36 to 48, with a near-null between 420 and 560 MHz.

**Cause.** A pair whose VIN device is on has its common-source node follow
VIN, and the node's charge flows through that device into its output. The
pairs of a folder alternate their outputs, so the charge cancels in twos, and
one pair's charge is left over at the crossings where an odd number of pairs
have VIN on: n = 4 to 16 and 36 to 48, at every folder. There it opposes the
fold. With the 64 um by 2 um tail cascodes the node fed about 80 fF forward,
and the compensation capacitors (96 fF each, placed to even out the crossings'
large-signal delays) sat on the same outputs and added to it. The folder node's
own pole, about 576 MHz at ss_hot, leaves no room for either.

**Fix.** The tail cascodes are 16 um by 0.3 um, which brings the leftover
charge to about 35 fF (AC of one pair at ss_hot, schematic), with a 2.8 um VBC
diode to keep the tail bottoms saturated. The compensation capacitors moved to
each folder's other output and shrank to 5.5 um by 5.5 um, where they lift
every crossing above the node's pole. The bench now judges every crossing:
632 MHz at the worst, n = 20 (CI run of commit 4d22fd3). The
records Folder bandwidth attempts 1 to 3 give the steps, what each cost, and
why shorter pairs were not kept.

**Left.** The capacitors on the other outputs lag the crossings of the odd
regions against the others, so the nominal SNDR fell (the record Folder
bandwidth attempt 3). Placed as before they evened out those delays, which is
what a slewing input needs; the bandwidth row and the nominal SNDR pull the
capacitors in opposite directions while the folder node's own pole sits below
600 MHz.
