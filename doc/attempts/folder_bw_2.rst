Folder bandwidth attempt 2: shorter pairs on tails of their own bias
====================================================================

This record serves the folding amplifier bandwidth row (``folder_ac.bw_mhz``,
at least 600 MHz at ss_hot at the worst in-range crossing, folders extracted)
and starts from the record Folder bandwidth attempt 1. Every figure comes from
``signoff sim`` of the named bench on a scratch copy of commit 245eed0 with
the change below, folders drawn and extracted; nothing of this attempt was
committed.

What changed and why. Attempt 1 failed on the tails' headroom at the bottom of
the range. Two levers were tried together. The pairs went to 45 um by 0.15 um,
the same aspect ratio with less threshold than 0.13 um. The tail bottoms left
the VBN mirror for a bias of their own: a 10 uA copy of the cascode reference
into a diode of 8 um by 1 um, and bottoms of 64 um by 1 um, which carry about
76 uA at a VDSAT of 0.16 V at ss_hot against 0.23 V for the 32 um by 2 um
mirror of VBN. The VBC diode went to 1.4 um to match. A 3u by 3u cmim from VIN
fed the other output of each folder.

Prediction. ``folders_dc`` within 0.5 LSB at every corner, the worst crossing
near 650 MHz, and the transition offset up by the smaller pair area (6.75 um2
against 12 um2 a device, VT sigma up about a third).

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 2
     - Commit 245eed0
   * - Worst crossing, ss_hot (``folder_ac``)
     - 673 MHz (n = 20)
     - 163 MHz (n = 8)
   * - Largest ring shift, five corners (``folders_dc``)
     - 0.43 LSB (ff_hot)
     - 0.32 LSB
   * - Least headroom, ss_hot and fast at 1.08 V, 85 C (``headroom``)
     - +19 mV, +22 mV
     - +46 mV, +7.4 mV
   * - Nominal SNDR at 30 MHz, ss_hot and tt (``model_nominal``)
     - 25.8 dB, 29.5 dB
     - 26.3 dB, 33.9 dB
   * - Yield at ss_cold (``model``)
     - 38.6%
     - 81.2%
   * - Pair VT sigma, tail current sigma (``model``'s mismatch runs, ss_cold)
     - 3.34 mV, 0.91%
     - 2.19 mV, 0.50%

The figures of commit 245eed0 are those of the CI run of commit 4b45144, whose
folders it shares, except the bandwidth.

What the figures say. The bandwidth and the crossing rows held, but the pairs'
VT sigma rose by half rather than a third (short pairs match worse than their
area says), and the yield at ss_cold fell from 81.2% to 38.6%; the transition 28
spread went from 5.24 mV to 7.72 mV. The tail sigma is not to be trusted: the
model's tail mismatch run biases the bottoms from VBN, not from their own
diode. A middle step, 54 um by 0.18 um pairs on the VBN tails with a 4u by 4u
cmim, kept ``folders_dc`` within 0.36 LSB but read 591 MHz at n = 20 and a
yield of 71.9% at ss_cold. Pair area holds the yield, and the specification's
route to the yield row is the comparators' trim, which needs the pairs as they
were. The attempt was not kept.
