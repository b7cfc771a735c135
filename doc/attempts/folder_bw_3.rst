Folder bandwidth attempt 3: short cascodes and the compensation moved
=====================================================================

This record serves the folding amplifier bandwidth row (``folder_ac.bw_mhz``,
at least 600 MHz at ss_hot at the worst in-range crossing, folders extracted)
and starts from commit 245eed0, where the row read 163 MHz at crossing n = 8.
It is the design kept.

What changed and why. The pairs stay at 60 um by 0.2 um, which the yield
needs (the record Folder bandwidth attempt 2). The tail cascodes went from
64 um by 2 um to 16 um by 0.3 um, so a pair with VIN on feeds about 35 fF of
common-source charge into its output instead of about 80 fF (AC of one pair
at ss_hot, schematic), and the VBC diode from 2 um to 2.8 um long, so that the
tail bottoms stay saturated under the short cascodes' larger VGS. The folder
node's own pole stays near 580 MHz at ss_hot, so the compensation capacitors
moved to each folder's other output, where their feedforward lifts every
crossing above it, and were sized for the worst crossing.

Prediction, from the runs made before this attempt. With 64 um cascodes the
capacitors on the other outputs had lifted the eight crossings swept then
(n = 4, 8, 12, 16, 20, 28, 44 and 60) of the extracted folders to 735 MHz or
more at 4u by 4u. With the short cascodes in the schematic, 4u by 4u read
544 MHz at n = 20, so a larger capacitor is needed, about 5u by 5u. The
crossing rows of ``folders_dc`` stay within 0.35 LSB, since the pairs and their
thresholds are unchanged. The capacitor's cost in nominal SNDR was not
predicted; the table gives it.

.. list-table::
   :header-rows: 1

   * - Capacitor on the other outputs
     - Worst crossing, ss_hot
     - Nominal SNDR at 30 MHz, ss_hot and tt
   * - 4u by 4u
     - 522 MHz (n = 20)
     - 24.0 dB, 28.9 dB
   * - 5u by 5u
     - 571 MHz (n = 20)
     - 22.8 dB, 27.9 dB
   * - 5.5u by 5.5u, kept
     - 632 MHz (n = 20)
     - 22.2 dB, 27.4 dB
   * - 6u by 6u
     - 805 MHz (n = 20)
     - 21.5 dB, 26.7 dB

Each row is ``signoff sim`` of ``folder_ac`` (signoff/folders.toml) and of
``model_nominal`` (signoff/ditvane.toml) on a scratch copy of commit 245eed0
with the change, folders drawn and extracted.

The kept design, committed as 4d22fd3, read in its ``.ci/run`` on a clean
clone (the guide CI time), folders extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Commit 4d22fd3
     - Commit 4b45144
   * - Folding amplifier bandwidth, worst crossing, ss_hot
     - 632 MHz (n = 20), met in both configurations
     - 163 MHz (n = 8), judged then at n = 28 and 60 alone
   * - Codes and largest error, five corners
     - 0 missing, 1 LSB, met
     - 0 missing, 1 LSB, met
   * - Ring and folder crossing shifts, worst of five corners
     - 0.32 LSB, 0.31 LSB, met
     - 0.32 LSB, 0.30 LSB, met
   * - Headroom, ss_hot and fast at 1.08 V, 85 C
     - +42 mV, +6.5 mV, met
     - +46 mV, +7.4 mV, met
   * - Power at tt, with the encoder
     - 6.79 mW, 7.03 mW, met
     - 6.81 mW, 7.06 mW, met
   * - Transition offset sigma, ss_hot and ss_cold
     - 7.94 mV, 3.92 mV
     - 8.10 mV, 3.60 mV
   * - Yield at ss_cold (model)
     - 82.5%
     - 81.2%
   * - SNDR at 30 MHz, median, worst corner (model)
     - 18.0 dB (ss_hot)
     - 20.4 dB (ff_hot)
   * - SNDR at 30 MHz without mismatch, tt and worst corner (model)
     - 27.4 dB, 22.2 dB (ss_hot)
     - 33.9 dB, 26.3 dB (ss_hot)
   * - Sine crossings, model against transistors, ss_hot and ss_cold
     - 0.312 LSB, 0.292 LSB
     - 0.307 LSB, 0.211 LSB

What the figures say. The row is met at every crossing, at a price in the
nominal SNDR: the capacitors on the other outputs lag the crossings of the
regions where an odd number of pairs have VIN on, which the old placement
evened out (failure note folder_bandwidth_crossings). The pairs, their
offsets and the crossing rows are as before.
