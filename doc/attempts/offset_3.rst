Offset attempt 3: pair area
===========================

This record serves the transition offset row (``offset.vos_mv``, sigma of 30
mismatch samples at ss_hot and ss_cold, limit 1.3 mV) and starts from the design
of the record Offset attempt 2; the guide Offset attempts holds the baseline,
the runs and where the row stands.

What changed and why. The folders' term now leads. By hand, most of it comes
from the pairs' VT mismatch, which the fold multiplies by 1/S_f (the split
inside the folders is not built). The pairs went from 48 to
60 um wide at l = 0.2 um (12 um2 a device), which also lowers their current
density and so narrows their transitions, raising S_f and the slope. Longer
pairs were tried and refused: 72 um by 0.3 um pairs, beside l = 4 um tail
bottoms, left the pairs gated at 1.05 V at -43 mV of headroom at fast, 1.08 V,
85 C. Tail area could not grow at the same current, because every tail is a
mirror of the l = 2 um bias diode: with l = 4 um tail bottoms alone the
headroom at fast, 1.08 V, 85 C fell from +11 to -4 mV, the drop of a larger
tail current. The wider pairs' drain capacitance took the
bandwidth, so the comparator's input pair went back to 6.3 um2 (w = 21 um) and
the loads to 0.50 kohm for the headroom. Commit 87927bf.

Prediction. Pair area up by 1.25 and a steeper fold (``folder_ac`` at ss_hot
read -15.5 dB against -16.8 dB) take the folders' term down by about a fifth;
the smaller comparator pair (sigma up 1.31 times) against the steeper slope
(1.16 times) raises the comparators' term by about a tenth. About 10 mV at
ss_hot and 5 mV at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure
     - Value
     - Run
   * - Offset sigma, ss_hot
     - 11.2 mV
     - ``offset``, ss_hot, 30 samples, commit 87927bf; 29 printed, sample 29
       stopped with 'timestep too small'
   * - Offset sigma, ss_cold
     - 5.32 mV
     - ``offset``, ss_cold, 30 samples, commit 87927bf; 29 printed, sample 9
       stopped with 'timestep too small'
   * - Folder 3 bandwidth, ss_hot
     - 681 MHz
     - ``folder_ac``, ss_hot, commit 87927bf, extracted folders

After these runs the comparator's first stage went back to 30 uA (commit
9a37d69), which saves 0.7 mW at tt, and then to 15.5 kohm loads (commit
6f44e26), because with 20.7 kohm its bandwidth fell to 150 MHz at the crossed
corners at 1.32 V and it decided a 1 mV input wrongly after a 100 mV step there
(the guide Crossed corners). That is the design kept.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure of the design kept
     - Value
     - Run
   * - Offset sigma, ss_hot
     - 11.3 mV
     - ``signoff run`` inside ``.ci/run``, clean clone of commit 6f44e26;
       all 30 samples printed
   * - Offset sigma, ss_cold
     - 5.44 mV
     - the same run; all 30 printed
   * - Split at ss_hot: folders, comparators, rest
     - 5.87, 6.59, 0.24 mV
     - ``offset_groups``, ss_hot, 15 samples, commit d6de8b5 (the 30 uA first
       stage on 20.7 kohm loads); all printed
   * - Folder 3 bandwidth, ss_hot
     - 698 MHz
     - the same CI run, extracted folders, in both configurations

The runs of attempts 1 to 3 used trapezoidal steps and the Sparse solver in the
offset deck; four of them stopped with 'timestep too small', so the decks now
keep gear steps (see the failure note on trapezoidal steps). The split of the
design kept and its CI run used gear steps.
