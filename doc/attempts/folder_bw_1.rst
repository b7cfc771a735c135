Folder bandwidth attempt 1: shorter pairs
=========================================

This record serves the folding amplifier bandwidth row (``folder_ac.bw_mhz``,
the worst -3 dB point of the 15 in-range crossings from the VIN node, at least
600 MHz at ss_hot, folders extracted). It starts from commit 245eed0, where the
row read 163 MHz at crossing n = 8 (the failure note Folder bandwidth judged
at one crossing). Every figure here comes from ``signoff sim`` of the named
bench on a scratch copy of that commit with the change below, folders drawn by
``make layout extracted`` and simulated extracted; nothing of this attempt was
committed.

What changed and why. Two things set the bandwidth at a crossing: the folder
node's own pole and the charge of the common-source nodes. The node's pole sat
near 576 MHz at ss_hot (``folder_impedance`` without the compensation
capacitors), and the pair drains are about 58% of its capacitance: halving the
pair width took the node's differential capacitance from 295 fF to 210 fF in
the schematic. Pairs of 39 um by 0.13 um keep the aspect ratio of the 60 um by
0.2 um pairs, so the current per square and the transition width stay, at two
thirds of the drain capacitance. The tail cascodes went from 64 um by 2 um to
16 um by 0.3 um, which took the charge that a VIN-on pair feeds into its output
from about 80 fF to about 30 fF (AC of one pair at ss_hot, schematic), and the
compensation capacitors came out.

Prediction. The node's pole up by about a fifth, to about 690 MHz, with the
crossings of the odd regions (n = 4 to 16 and 36 to 48) still below it by the
leftover charge: about 600 MHz at the worst crossing (the schematic read
609 MHz).

.. list-table::
   :header-rows: 1

   * - Variant
     - Worst crossing, ss_hot
     - folders_dc ring shift, ss_hot
     - Nominal SNDR at 30 MHz, ss_hot and tt
   * - No compensation
     - 563 MHz (n = 44)
     - not run
     - 25.95 dB, 29.92 dB
   * - 2u by 2u cmim from VIN into the other output of each folder
     - 653 MHz (n = 44)
     - 1.23 LSB (limit 0.5), with the 2.8 um VBC diode below
     - 25.27 dB, 29.29 dB

The second variant also needed a longer VBC diode (2.8 um against 2 um): the
short cascode needs more VGS, and at 2 um the tail bottoms sat 14 mV below
their VDSAT at ss_hot (``headroom``). With it, ``headroom`` read +37 mV at
ss_hot and +63 mV at fast, 1.08 V, 85 C, and ``folder_ac`` 663 MHz.

What the figures say. The bandwidth row held, but ``folders_dc`` did not:
1.15 LSB of folder shift and 1.23 LSB of ring shift at ss_hot, 0.77 and
0.80 LSB at ss_cold and 0.54 LSB of ring shift at ff_hot, all against 0.5 LSB.
The short pairs' higher threshold puts every common-source node about 80 mV
lower (0.23 V against 0.31 V with VIN at VREFN, ss_hot), so near the bottom of
the range the tails of the pairs with VIN on run out of headroom and carry less
current than their neighbours: crossings n = 0 to 16 moved by up to 1.15 LSB.
The attempt was not kept.
