Crossed corners
===============

The locked corners pair slow transistors with slow (wcs) resistors at 1.08 V
and fast transistors with fast (bcs) resistors at 1.32 V. The specification's
ranges allow more: transistors and rppd vary independently, and any supply
from 1.08 V to 1.32 V meets any process and temperature. This guide records
each block's shortest bench run once at six such crossings, outside CI. The
locked corners stay as they are.

You rerun the table with ``make crossed`` (it writes ``build/crossed/``), which
runs ``signoff sim`` on ``sizing/crossed_corners.toml``. That file includes
``signoff/ditvane.toml`` whole and adds the six corners, so every bench and row
is the sign-off's own, and the folders are simulated extracted.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 10

   * - Corner
     - Transistors
     - rppd
     - VDD
     - Temperature
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.08 V
     - 85 C
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08 V
     - 0 C
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.32 V
     - 85 C
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.32 V
     - 0 C
   * - ff_low_hot
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - ss_high_cold
     - ss
     - wcs
     - 1.32 V
     - 0 C

Results
-------

Every figure is from ``signoff sim`` of ``sizing/crossed_corners.toml`` on
commit 6f44e26, the folders extracted and every other block from its schematic
(``make crossed``; the comparator and averaging-ring rows with ``--schematic``,
which changes nothing for them). The headroom bench ran at each corner's own
supply and again at 1.08 V, which the project row ``headroom_low_supply``
adds.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Bench and figure
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_wcs_cold
     - ff_low_hot
     - ss_high_cold
   * - ``folders_dc``: worst ring shift (LSB, row 0.5)
     - 0.36
     - 0.27
     - 0.36
     - 0.31
     - 0.29
     - 0.27
   * - ``folders_dc``: worst folder shift (LSB, row 0.5)
     - 0.31
     - 0.20
     - 0.29
     - 0.23
     - 0.26
     - 0.21
   * - ``folders_dc``: crossing move to 1.20 V (LSB, row 0.1)
     - 0.018
     - 0.010
     - 0.020
     - 0.010
     - 0.038
     - 0.015
   * - ``headroom`` at the corner's supply (mV, row 0)
     - 46.4
     - 41.4
     - 58.7
     - 51.2
     - 6.2
     - 53.2
   * - ``headroom`` at 1.08 V (mV, row 0)
     - 46.4
     - 41.4
     - -28.7
     - 40.6
     - 6.2
     - 41.3
   * - ``folder_ac``: bandwidth (MHz; the row is set at ss_hot)
     - 839
     - 575
     - 626
     - 484
     - 785
     - 493
   * - ``folder_ac``: gain at n = 28 (dB)
     - -16.9
     - -10.7
     - -15.8
     - -9.6
     - -18.3
     - -8.3
   * - ``comparator``: preamp gain
     - 11.2
     - 17.1
     - 15.9
     - 24.6
     - 11.0
     - 25.4
   * - ``comparator``: preamp bandwidth (MHz)
     - 233
     - 221
     - 193
     - 181
     - 238
     - 177
   * - ``comparator``: wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``avgring``: offset left, fold passed
     - 0.45, 0.86
     - 0.47, 0.82
     - 0.47, 0.84
     - 0.50, 0.79
     - 0.45, 0.86
     - 0.49, 0.80
   * - ``clkbuf``: rise, fall (ps)
     - 81, 82
     - 76, 78
     - 43, 44
     - 39, 39
     - 56, 58
     - 52, 52

What failed and what was done
-----------------------------

- **Headroom at fast transistors, 1.08 V, 85 C.** The pairs gated at 1.05 V
  read -15 mV with 0.6 kohm folder loads: fast transistors have the least VGS,
  and the low supply leaves them the least room. Mended with lower loads (now
  0.50 kohm, +6 mV), and kept as the project row ``headroom_low_supply``.
- **Headroom at fast transistors with wcs rppd at 1.08 V and 85 C.** This
  crossing of three reads -28.7 mV: the slow resistors drop more across the
  same loads. The converter still gives every code there with a largest error
  of 1 LSB (``conversion`` at ff_wcs_hot with VDD at 1.08 V, commit
  6f44e26). Not mended, because the next load step would cost the slope again;
  listed in ``signoff/pending``.
- **Comparator settling at 1.32 V with wcs rppd.** With 20.7 kohm first-stage
  loads the preamp's bandwidth fell to 150 MHz at ss_high_cold, and the
  comparator bench decided a 1 mV input wrongly after a 100 mV step there and at
  both ff_wcs corners. Mended with 15.5 kohm loads (commit 6f44e26): no wrong
  decision at any corner, locked or crossed.
- **Bandwidth away from the hot corners.** The folders' bandwidth is 484 to
  575 MHz at the cold crossings, and ``folder_ac`` on the same commit reads
  486 MHz at ss_cold, 574 MHz at ff_cold and 562 MHz at tt against 770 MHz at
  ff_hot: the fold is steeper where it is colder, and its bandwidth lower. The
  specification sets the row at slow, 1.08 V, 85 C, where it is met, so this
  is listed, not mended. The cause is not traced.
- Every other figure holds at every crossing: the crossing rows, the clock
  buffer's edges and the averaging ring.
