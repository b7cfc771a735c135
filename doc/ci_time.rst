CI time
=======

The plan allows one full-converter transient of 1.3 us at most 10 minutes on one
core, and the whole CI 30 minutes on 8 cores. These are the measured times of
the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - How it was measured
   * - One ``conversion`` run, any corner
     - about 13.4 CPU minutes
     - four corners at once under ``signoff sim``: 53.7 CPU minutes in all,
       14.9 minutes of wall time
   * - One ``conversion`` run at tt in CI
     - 12.3 minutes of wall time
     - file times of its run folder, eight jobs on eight cores
   * - One ``conversion`` run at tt, folders extracted
     - 16.9 minutes of wall time, one core
     - ``time`` around ``signoff sim signoff/ditvane.toml conversion --corner
       tt -j 1`` at commit 555797b; Magic gives every finger its own device,
       769 MOS in the folders against 149 in their schematic
   * - One ``offset`` run at tt, no mismatch
     - 99 s of wall time
     - ``signoff sim ... offset --corner tt --samples 0``, one other job
       running beside it
   * - One ``offset`` sample, ss_hot
     - about 83 CPU seconds
     - 30 samples under ``signoff sim``: 41.3 CPU minutes, 6.5 minutes of
       wall time
   * - ``make test`` (685 tests)
     - 57 s
     - pytest's own count, inside ``.ci/run``
   * - ``.ci/run`` as a whole
     - 20.3 minutes of wall time, 145.6 CPU minutes; its spec check 18.9
       minutes
     - ``time`` around ``.ci/run`` on a clean clone of commit 39b8f7d, and
       the spec check's own count

The conversion run misses its 10-minute budget by a third. The core has about
750 PSP transistors, each Newton iteration costs about 8 ms, and the latches
need about 13 timepoints per ns. Two settings of the conversion deck bring it to
this figure: reltol of 1e-3 (1e-4 took 1.6 times as long on 60 ns of an early
core whose folders were behavioural stand-ins, not rerun on this core) and a
largest step of 0.5 ns between edges (20 ps steps took 2.4 times as long on 60
ns of this core). The offset deck uses the same reltol; at tt its nominal run
found the same level with 1e-3 as with 1e-4 (-1.5137 mV) in 60% of the time.

On a machine of 2 cores the same CI would take about 75 minutes, inside the
120 minutes that a CI run may take but well over the 30-minute aim.
