Offset attempt 1: comparator area and gain
==========================================

This record serves the transition offset row (``offset.vos_mv``, sigma of 30
mismatch samples at ss_hot and ss_cold, limit 1.3 mV); the guide Offset
attempts holds the baseline, the runs and where the row stands.

What changed
------------

Only ``spice/comparator.spice`` changed (commit a32eea3). The averaging ring
and the folders are as in the first cut.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Part
     - First cut
     - Attempt 1
   * - Preamp
     - one stage, gain 3.6 at ss_hot
     - two equal resistively loaded stages, 30 uA each; gain 16 at ss_hot,
       25 at ss_cold
   * - First input pair
     - w = 5 um, l = 0.3 um (1.5 um2)
     - w = 14 um, l = 0.3 um (4.2 um2)
   * - Miller capacitance
     - gate-drain overlap times (1 + gain) at the input
     - cancelled by half-width devices from each input to the opposite output
   * - Second stage pair
     - none
     - w = 6 um, l = 0.3 um (1.8 um2)
   * - Latch input pair
     - w = 1.5 um, l = 0.15 um (0.225 um2)
     - w = 4 um, l = 0.5 um (2 um2)
   * - Averaging ring
     - on the preamp outputs
     - on the second stage outputs (the POP and PON ports), so it averages
       both stages

Why. A larger first pair lowers the VT term, but its input capacitance loads
every folder node. Without neutralisation the 4.2 um2 pair puts 51 fF on each
input at ss_hot; with it, 29 fF, which the present folders carry at 635 MHz. A
second stage lifts the gain to 16, so the latch's own offset counts one sixteenth
at the input, and putting the averaging ring after it averages the second stage's
offset as well. A single stage cannot give that gain: its gain is about gm/ID
times the load drop, and the drop is held near 0.3 V by the latch's input level
at 1.08 V.

Prediction
----------

Each pair's sigma is 3.9 mV um / sqrt(W L) per device, times sqrt(2) for the
pair. A second-stage or latch term is divided by the preamp gain ahead of it.
The averaging ring multiplies the terms ahead of it by its reduction (0.49 for
the first cut, 0.51 for attempt 1 at ss_hot, from ``avgring``). The sum is then
divided by the slope at comparator 12, the ``folder_ac`` gain at n = 28: 0.202
at ss_hot, 0.449 at ss_cold. The folders' term is the baseline split's.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term at ss_hot
     - First cut
     - Attempt 1
     - Unit
   * - First input pair
     - 4.50
     - 2.69
     - mV
   * - Second stage pair over the first stage gain (about 4)
     - --
     - 1.03
     - mV
   * - Latch input pair over the preamp gain
     - 3.24
     - 0.24
     - mV
   * - Comparator after the averaging ring
     - 3.92
     - 1.49
     - mV
   * - Comparator term at the input (over 0.202)
     - 19.4
     - 7.4
     - mV
   * - Folders, and the rest (baseline split)
     - 6.58, 0.25
     - 6.58, 0.25
     - mV
   * - Predicted offset sigma, ss_hot
     - 20.5
     - 9.9
     - mV

At ss_cold the slope is 0.449, the gain 25 and the ring's reduction 0.55, so
the comparator term is about 3.5 mV. No split was run at ss_cold; if the
folders' term falls with the fold factor S_f (0.40 at 85 C, 0.67 at 0 C), it
is about 3.9 mV there, and the prediction is about 5 mV. The same budget gives
the first cut 8.6 mV at ss_cold against the 7.0 mV measured, so it may read
high by up to a fifth at the cold corner.

Block checks made while sizing, on scratch copies of the cell (``comparator``
and ``comparator_offset`` benches, ss_hot, 24 to 48 comparators): the lone
comparator reads 3.02 mV, of which the first stage 2.55 mV, the second stage
0.86 mV and the latch 0.49 mV.

Measured
--------

Every run below is on commit a32eea3; the commits after it up to this record
change documents only. The split's figures are signoff's sigma over all 30
samples, each of which printed all three figures.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

   * - Figure
     - Predicted
     - Measured
     - Run
   * - Offset sigma, ss_hot, 30 samples
     - 9.9 mV
     - 10.5 mV
     - ``offset``, ss_hot, 30 samples
   * - Offset sigma, ss_cold, 30 samples
     - about 5 mV
     - 4.6 mV
     - ``offset``, ss_cold, 30 samples
   * - Split at ss_hot: folders
     - 6.6 mV
     - 6.59 mV
     - ``offset_groups``, ss_hot, 30 samples
   * - Split at ss_hot: comparators and averaging ring
     - 7.4 mV
     - 9.89 mV
     - the same run
   * - Split at ss_hot: ladder, ring, bias, clock
     - 0.25 mV
     - 0.25 mV
     - the same run
   * - Lone comparator, ss_hot, 48 comparators
     - 2.9 mV
     - 3.02 mV
     - ``comparator_offset``, ss_hot, 6 samples
   * - Folder 3 bandwidth, ss_hot (row, at least 600 MHz)
     -
     - 635 MHz
     - ``folder_ac``, ss_hot
   * - Slope at comparator 12, ss_hot and ss_cold
     -
     - -13.87 dB (0.202), -6.96 dB (0.449)
     - ``folder_ac``, ss_hot and ss_cold
   * - Averaging ring reduction and signal attenuation, ss_hot
     -
     - 0.513, 0.900
     - ``avgring``, ss_hot
   * - Missing codes, largest error and supply power at tt (power row at most
       8 mW, the encoder's 0.5 mW not counted)
     -
     - 0, 1 LSB, 5.11 mW
     - ``conversion``, tt; first cut 4.34 mW

The comparator's block figures (``comparator`` bench, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Preamp gain
     - Input capacitance
     - Preamp bandwidth
     - Delay
     - Power
     - Wrong decisions
   * - tt
     - 19.8
     - 28.0 fF
     - 200 MHz
     - 490 ps
     - 85.9 uW
     - 0
   * - ss_hot
     - 16.1
     - 28.8 fF
     - 199 MHz
     - 858 ps
     - 73.2 uW
     - 0
   * - ss_cold
     - 24.7
     - 28.2 fF
     - 184 MHz
     - 871 ps
     - 71.5 uW
     - 0

At ff_cold and ff_hot it reads gains of 21.4 and 13.9, delays of 318 and
360 ps, and no wrong decision. The first cut's comparator reads gain 3.9,
20.6 fF, 1042 MHz, 491 ps and 44.8 uW at tt (the same bench, commit 2f339d5).

What the figures say
--------------------

- The offset fell from 18.9 to 10.5 mV at ss_hot and from 7.0 to 4.6 mV at
  ss_cold, close to the prediction. The row (1.3 mV) stays missed by a factor
  of eight.
- The comparators' term fell by half (20.7 to 9.9 mV) and now only just exceeds
  the folders' (6.6 mV, unchanged). Even a comparator without offset would leave
  about 6.6 mV at ss_hot: the next attempts must work on the slope and on the
  folders' own mismatch.
- The comparators' term reads a third above its prediction, while the lone
  comparator matches its own. Two causes are possible and neither is checked:
  decisions that remember the last one through the slower preamp (the offset
  bench steps VIN once a period, the lone-comparator bench decides once from
  rest), and kickback shared through the averaging ring by neighbours that
  decide the other way. Check them first in attempt 2.
- No sample lost its transition: the comparators' group printed all 30, where
  the first cut lost 6.

The folder trade
----------------

The plan was to pay for a larger comparator with folder current: lower loads at
the same I_t R_L for more bandwidth. The runs below scale, in a scratch copy of
commit a32eea3 and never committed, the folder loads (``xload*``, the rppd bar
shortened from l = 30.5 um), the widths of every tail device (``xf*tc``,
``xf*tb``, edge and balance tails included) and, where the table says so, the
widths of every pair, edge pair, balance and dummy device. ``folder_ac`` and
``headroom`` ran at ss_hot, ``folders_dc`` at tt for the folder power.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 13 15 13 13 12

   * - Loads
     - Tails
     - Pair widths
     - Bandwidth
     - Slope at n = 28
     - Headroom
     - Folder power
     - Ring shift
   * - 1.0 kohm
     - 1
     - 1
     - 635 MHz
     - -13.87 dB
     - 32 mV
     - 2.18 mW
     - 0.69 LSB
   * - 0.67 kohm
     - 1.5
     - 1
     - 819 MHz
     - -18.30 dB
     -
     -
     -
   * - 0.8 kohm
     - 1.25
     - 1.25
     - 644 MHz
     - -13.36 dB
     -
     -
     -
   * - 0.67 kohm
     - 1.5
     - 1.5
     - 640 MHz
     - -13.01 dB
     - 16 mV
     - 3.62 mW
     - 0.88 LSB
   * - 0.5 kohm
     - 2
     - 2
     - 618 MHz
     - -12.64 dB
     - -7 mV
     - 5.19 mW
     - 1.05 LSB

The ring shift is ``folders_dc`` at ss_hot. Read the table this way.

- More tail current through the same pairs raises their current density, and
  the fold's slope falls by 40% (-18.3 dB): every comparator term grows by the
  same factor, more than the larger pair that the bandwidth would buy.
- With the pairs widened to hold their current density, the bandwidth does not
  move (635 to 640 MHz): the folder node is mostly the pairs' drain
  capacitance, which grows with the width as the load falls.
- What the lower load does buy is slope, about 10% at 0.67 kohm, because the
  interpolation ring loads a lower folder load less. That is the ring ratio of
  attempt 2, and it costs 1.4 mW of folder power at tt and half the headroom
  margin; 0.5 kohm fails the headroom row.

With the 0.67 kohm, 1.5 times row applied in the same scratch copy, ``offset``
at ss_hot (30 samples, default seeds) reads 10.0 mV against 10.5 mV. That is the
tenth that the slope predicts, but within what 30 samples can tell apart, and
the wider folder pairs change the folders' own mismatch as well.

Attempt 1 therefore needs no folder change: the comparator's input is held at
29 fF, inside what the present folders carry at ss_hot (635 MHz). Larger first
pairs need bandwidth that only a lower pair current density gives, and that
costs slope at the same rate. In one-stage scratch copies with the same
neutralisation, a first pair of 6 um2 (w = 12 um, l = 0.5 um) read 38 fF and
584 MHz at ss_hot, and one of 8 um2 read 48 fF and 538 MHz.

The folders with real pairs beyond the range
--------------------------------------------

After attempt 1 the folders were reworked for the range ends (see the failure
note on the range-end crossings): each folder now has nine equal pairs, with
two or three on taps below VREFN and two above VREFP on an attenuated VIN. The
extra pairs put 4.5 tails on each load at a crossing instead of about 2.5, so
the loads fell to 0.52 kohm to keep the headroom of the pairs gated at 1.05 V.
I_t R_L halved, and the slope at comparator 12 fell with it, partly made good by
the interpolation ring, which loads a lower folder load less. The change was
made for the codes and error rows at every corner, not for the offset, and the
offset grew.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure
     - Value
     - Run
   * - Offset sigma, ss_hot, first-cut comparator, 0.6 kohm loads
     - 22.5 mV
     - ``offset``, ss_hot, 30 samples, commit d66d45f, schematic; 20 of 30
       printed, the other 10 never flipped within +-8 LSB
   * - Offset sigma, ss_cold, first-cut comparator, 0.52 kohm loads
     - 15.5 mV
     - ``offset``, ss_cold, 30 samples, commit fab8e84, schematic; 29 of 30
       printed

With the slope this low, the first-cut comparator flips in only two of three
samples at ss_hot.

From here on, and in the records Offset attempt 2 and Offset attempt 3, the
folders are simulated extracted from their layout, with their fingers merged
(the ``[[cell]]`` entry of ``signoff/ditvane.toml``); every other block is its
schematic. signoff prints no sigma for a run in which a sample printed no
figure, so such sigmas there are taken from the run folders' logs over the
samples that did print, and the tables give their count.

Attempt 1 on the reworked folders
---------------------------------

What changed. The 0.52 kohm loads doubled the folders' bandwidth (1354 MHz at
ss_hot, extracted, with 29 fF comparators), so the comparator could take a
larger input pair: 10.8 um2 a device (w = 36 um, l = 0.3 um) with its
neutralisation scaled, and a first stage of 60 uA on 10.4 kohm loads to hold
its bandwidth near 250 MHz (commit ea3e206). The input is 70 fF, and the
extracted folders keep 924 MHz at ss_hot.

Prediction. The lone comparator reads 2.11 mV at ss_hot (``comparator_offset``,
6 samples, 48 comparators) against 3.02 mV, so the comparators' term should fall
by about 0.7 from what the reworked folders' slope makes of it.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure
     - Value
     - Run
   * - Offset sigma, ss_hot
     - 12.8 mV
     - ``offset``, ss_hot, 30 samples, commit ea3e206; 29 printed, sample 23
       never flipped within +-8 LSB
   * - Offset sigma, ss_cold
     - 6.09 mV
     - ``offset``, ss_cold, 30 samples, commit ea3e206; all 30 printed
   * - Split at ss_hot: folders
     - 6.35 mV
     - ``offset_groups``, ss_hot, 30 samples, commit ea3e206; all printed
   * - Split at ss_hot: comparators and averaging ring
     - 10.8 mV
     - the same run; all printed
   * - Split at ss_hot: ladder, ring, bias, clock
     - 0.26 mV
     - the same run; 29 printed, sample 4 stopped with 'timestep too small'
   * - Folder 3 bandwidth, ss_hot
     - 924 MHz
     - ``folder_ac``, ss_hot, commit ea3e206, extracted folders

The comparators' term is as large as before the rework (10.8 mV against 9.9),
because the larger pair was spent against a slope 0.6 times as large. The
folders' term is unchanged within what 30 samples resolve.
