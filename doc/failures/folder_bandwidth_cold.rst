Folder bandwidth below 600 MHz away from the hot corners
========================================================

**Seen.** ``folder_ac`` reads folder 3's bandwidth at n = 28 as 698 MHz at
ss_hot, where the specification sets the row, but 486 MHz at ss_cold, 562 MHz
at tt and 574 MHz at ff_cold (extracted folders, commit 6f44e26).

**Cause.** The bench ``folder_impedance`` splits the response into the output
node and the folder's transconductance (``signoff sim`` at each corner,
extracted folders, the commit that added the bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Node R (ohm)
     - Node C (fF)
     - Node pole (MHz)
     - DC Gm (uS)
     - Gm at 600 MHz, relative
     - Gain -3 dB (MHz)
   * - tt
     - 706
     - 348
     - 649
     - 344
     - 0.93
     - 562
   * - ss_hot
     - 768
     - 360
     - 576
     - 219
     - 1.12
     - 699
   * - ss_cold
     - 769
     - 351
     - 590
     - 453
     - 0.88
     - 486
   * - ff_cold
     - 641
     - 342
     - 725
     - 432
     - 0.90
     - 575
   * - ff_hot
     - 644
     - 346
     - 715
     - 214
     - 1.06
     - 771

The node itself does not cause it: its resistance and capacitance differ by
under 3% between ss_hot and ss_cold, and the rppd loads hardly move with
temperature. What moves is the frequency response of the transconductance from
VIN. It rises by 6 to 12% up to 600 MHz at the hot corners and falls by 7 to
12% at the others, so the -3 dB point of the gain lies above the node pole only
when hot. The fold's DC transconductance is the centre pair's less the share
that its partly switched neighbours take back (S_f is 0.40 at 85 C and 0.67 at
0 C), and the hot corners, where the neighbours take most back, are the ones
where the response rises. That points to the neighbours' share falling off with
frequency sooner than the centre pair's; the split by pair was not run.

**Fix.** None in the circuit: the row holds at the specification's corner. The
model takes the folder pole of each corner from its own AC run, so its SNDR rows
are judged at the slowest folders, and the cold corners stay listed in
``signoff/pending`` as crossed-bandwidth-cold.
