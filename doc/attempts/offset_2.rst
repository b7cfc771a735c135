Offset attempt 2: ring ratio and averaging ring
===============================================

This record serves the transition offset row (``offset.vos_mv``, sigma of 30
mismatch samples at ss_hot and ss_cold, limit 1.3 mV) and starts from the design
at the end of the record Offset attempt 1; the guide Offset attempts holds the
baseline, the runs and where the row stands.

What changed and why. The interpolation segments went from 300 to 600 ohm, so
the ring passes 0.89 of a folder's fundamental instead of 0.80 with 0.52 kohm
loads, and the averaging ring's segments from 9.9 to 5 kohm, so it leaves 0.46
of the preamp offset at 0.85 of the fold instead of 0.52 at 0.90 (``avgring``,
ss_hot). Commit cc7d56a.

Prediction. The slope rises by about a tenth (``folder_ac`` at ss_hot read
-16.8 dB against -17.7 dB, extracted folders) and the comparators' term falls by
a further 7% from the averaging, so about 15% off the comparators' term and a
tenth off the whole at ss_hot: about 11.5 mV, and 5.5 mV at ss_cold. The cost
is delay along the ring: S_4j+3 lags S_4j by about 1.5 R C, near 65 ps with
72 fF nodes, against the plan's 20 ps budget, and the bandwidth fell from 924 to
801 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure
     - Value
     - Run
   * - Offset sigma, ss_hot
     - 10.7 mV
     - ``offset``, ss_hot, 30 samples, commit cc7d56a; 29 printed, sample 23
       never flipped
   * - Offset sigma, ss_cold
     - 5.49 mV
     - ``offset``, ss_cold, 30 samples, commit cc7d56a; 29 printed, sample 10
       stopped with 'timestep too small'
   * - Split at ss_hot: folders
     - 8.31 mV
     - ``offset_groups``, ss_hot, 15 samples, commit cc7d56a; all printed
   * - Split at ss_hot: comparators and averaging ring
     - 6.73 mV
     - the same run
   * - Split at ss_hot: ladder, ring, bias, clock
     - 0.28 mV
     - the same run
   * - Folder 3 bandwidth, ss_hot
     - 801 MHz
     - ``folder_ac``, ss_hot, extracted folders, scratch copy of the same
       netlists

The offset fell as predicted, by 16% at ss_hot and 10% at ss_cold. The split
ran on 15 samples to save time, so its sigmas carry about 19% of statistical
uncertainty each; it still shows the comparators' term down and the folders'
term now the larger.
