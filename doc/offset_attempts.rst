Offset attempts
===============

The transition offset row (``offset.vos_mv``, sigma of 30 mismatch samples at
ss_hot and ss_cold, limit 1.3 mV) is missed by far, and the plan does not
expect it to close without trimming (Ditvane architecture, section Budgets).
Each attempt to lower it has its own record: what changed and why, the offset
predicted before the runs, and the measured figures with the run that made
each one. Figures up to attempt 1 on the first-cut folders are from the schematic
with estimated wire loads; later ones simulate the folders extracted from their
layout and every other block from its schematic.

Runs
----

You reproduce every figure here and in the records with these commands from
the project's root, after ``make deps all``, on the commit that the figure
names. Offset samples use the default seeds, one ngspice thread each, three
runs at a time.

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
     - ``signoff sim signoff/ditvane.toml comparator --corner tt``, and
       likewise ``avgring``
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

Attempts
--------

Each record holds its attempt's change, prediction, measured figures and runs.
Offset sigmas over fewer than 30 samples give their count.

.. list-table::
   :header-rows: 1
   :widths: 22 36 14 14 14

   * - Record
     - What changed
     - ss_hot
     - ss_cold
     - Commit
   * - Offset attempt 1: comparator area and gain
     - Two-stage preamp, first pair 4.2 um2 a device, latch pair 2 um2,
       averaging ring on the second stage outputs; on the reworked folders,
       first pair 10.8 um2
     - 10.5 mV; on the reworked folders 12.8 mV (29 of 30)
     - 4.6 mV; on the reworked folders 6.09 mV
     - a32eea3; ea3e206
   * - Offset attempt 2: ring ratio and averaging ring
     - Interpolation segments from 300 to 600 ohm, averaging ring segments from
       9.9 to 5 kohm
     - 10.7 mV (29 of 30)
     - 5.49 mV (29 of 30)
     - cc7d56a
   * - Offset attempt 3: pair area
     - Folder pairs from 48 to 60 um wide at l = 0.2 um (12 um2 a device),
       comparator input pair back to 6.3 um2, folder loads 0.50 kohm
     - 11.2 mV (29 of 30)
     - 5.32 mV (29 of 30)
     - 87927bf

Where it stands
---------------

The three attempts, measured at both slow corners with 30 samples each:

.. list-table::
   :header-rows: 1

   * - Design
     - ss_hot
     - ss_cold
   * - First cut
     - 18.9 mV
     - 7.0 mV
   * - Attempt 1 on the first-cut folders
     - 10.5 mV
     - 4.6 mV
   * - Folders with real pairs beyond the range, first-cut comparator
     - 22.5 mV (20 of 30)
     - 15.5 mV
   * - Attempt 1 on the reworked folders
     - 12.8 mV
     - 6.09 mV
   * - Attempt 2
     - 10.7 mV
     - 5.49 mV
   * - Attempt 3
     - 11.2 mV (29 of 30)
     - 5.32 mV (29 of 30)
   * - The design kept
     - 11.3 mV
     - 5.44 mV

The row's 1.3 mV is missed by a factor of eight at ss_hot and four at ss_cold.
The split says why no single lever closes it: the folders' own pair mismatch
and the comparators each give about 6 to 7 mV at ss_hot, the slope that would divide
both is capped by the headroom of the pairs gated at 1.05 V, and every larger
device costs the bandwidth row. Offset trimming, a foreground search that sets
a small trim in each comparator and beside each pair's reference gate, is the
planned route to the limit. The row stays in the pending list with its best
figure, and these three records are its attempts.
