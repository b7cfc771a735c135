Offset attempts
===============

The transition offset row (``offset.vos_mv``, sigma of 30 mismatch samples at
ss_hot and ss_cold, limit 1.3 mV) is missed by far, and the plan does not
expect it to close without trimming (Ditvane architecture, section Budgets).
This guide records each attempt to lower it: what changed and why, the offset
predicted before the runs, and the measured figures with the run that made
each one. Every figure is from the schematic with estimated wire loads.

Runs
----

You reproduce every figure here with these commands from the project's root,
after ``make deps all``, on the commit that the figure names. Offset samples use
the default seeds, one ngspice thread each, three runs at a time.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Bench
     - Command
     - Prints
   * - ``offset``
     - ``signoff sim signoff/ditvane.toml offset --corner ss_hot --samples 30
       -j 3 --out build/signoff/off_hot``
     - ``vos_mv``, one a sample; signoff prints the sigma
   * - ``offset_groups``
     - ``signoff sim signoff/ditvane.toml offset_groups --corner ss_hot
       --samples 30 -j 3 --out build/signoff/offset_groups``
     - ``vos_folders_mv``, ``vos_comparators_mv``, ``vos_rest_mv``
   * - ``comparator_offset``
     - ``signoff sim signoff/ditvane.toml comparator_offset --corner ss_hot
       --samples 6 -j 3``
     - ``vos_mv`` of eight lone comparators a sample, no averaging ring
   * - ``folder_ac``
     - ``signoff sim signoff/ditvane.toml folder_ac --corner ss_hot``
     - ``bw_mhz``; ``gain_db`` is the slope at comparator 12, which decides
       transition n = 28
   * - ``comparator``, ``avgring``
     - ``signoff sim signoff/ditvane.toml comparator --corner tt``
     - preamp gain, input capacitance, delay, power; ring reduction

The offset split
~~~~~~~~~~~~~~~~

``benches/offset_groups.py`` runs the offset deck three times a sample. Each
time it writes a copy of the sample's netlist with ``mm_ok=0`` on every
sg13_lv_nmos, sg13_lv_pmos and rppd instance outside one group of cells, so only
that group keeps its mismatch. The product's cells keep the default.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cells that keep their mismatch
   * - ``vos_folders_mv``
     - folders
   * - ``vos_comparators_mv``
     - comparator (all 19) and avgring
   * - ``vos_rest_mv``
     - ladder, interp, bias, clkbuf

Read the split with three cautions.

- The kit draws fewer random numbers for a device with ``mm_ok=0``, so the
  devices of a group get other draws than in the ``offset`` run of the same
  seed. The three figures are independent estimates of each group's sigma, not
  a decomposition of each sample; their root sum of squares estimates the
  whole sigma.
- A sample whose comparator never flips within the bench's bracket of +-8 LSB
  prints no figure for that group, and the bench then exits non-zero. signoff
  prints no sigma for a run with a failed sample, so a sigma over the samples
  that did print is taken from the run folders' ``command.log`` files, and the
  table says how many samples it covers.
- The bench refuses a run without the kit's mismatch sections in its header:
  run it with ``--samples``.

Baseline: the first cut
-----------------------

The first cut's comparator has a one-stage NMOS preamp (pair w = 5 um,
l = 0.3 um, 1.5 um2 a device, gain 3.6 at ss_hot) and a StrongARM latch whose
input pair is 0.225 um2 a device.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure
     - Value
     - Run
   * - Offset sigma, ss_hot, 30 samples
     - 18.9 mV
     - ``signoff run`` in ``.ci/run``, clean clone of commit 39b8f7d
   * - Offset sigma, ss_cold, 30 samples
     - 7.0 mV
     - the same run
   * - Split at ss_hot: folders
     - 6.58 mV
     - ``offset_groups``, ss_hot, 30 samples, commit 6f7ec55; all 30 printed
   * - Split at ss_hot: comparators and averaging ring
     - 20.7 mV
     - the same run; 24 of 30 samples, the other 6 never flip within +-8 LSB
   * - Split at ss_hot: ladder, ring, bias, clock
     - 0.25 mV
     - the same run; all 30 printed
   * - Lone comparator, ss_hot, 48 comparators
     - 5.57 mV
     - ``comparator_offset``, ss_hot, 6 samples, commit 78fc8c5
   * - Folder 3 bandwidth, ss_hot
     - 710 MHz
     - ``folder_ac``, ss_hot, commit 39b8f7d (CI run above)

The comparators dominate. Runs of ``comparator_offset`` on scratch copies of
the cell with mismatch in one part only (24 comparators each, ss_hot) put
3.96 mV in the preamp and 3.65 mV in the latch, 3.48 mV of it in the latch's
input pair. The latch term is as large as the preamp's because the preamp gain
is only 3.6, and the averaging ring, which sits at the preamp outputs, does not
reduce it.

Attempt 1: comparator area and gain
-----------------------------------

What changed
~~~~~~~~~~~~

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
~~~~~~~~~~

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
