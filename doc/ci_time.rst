CI time
=======

The plan allows one full-converter transient of 1.3 us about 9 CPU minutes with
the folders extracted, and the whole CI 30 minutes on 8 cores. These are the
measured times. Each figure names its run; CPU times grow by up to a third when
every core is busy, so the load beside each run is given.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - How it was measured
   * - 215 ns of the ``conversion`` deck at tt, folders extracted and fingers
       merged, gear steps and the Sparse solver
     - 87.8 CPU s; a whole ramp is about 6.1 times as long, about 8.9 CPU
       minutes
     - ``/usr/bin/time`` around ``signoff sim`` with the deck's stop time cut,
       commit d6de8b5, three jobs on eight cores; the same with KLU took
       90.2 s, and with trtol 15, abstol 1e-10 and vntol 1e-5 81.0 s (not
       adopted)
   * - One whole ``conversion`` run at tt, the same settings
     - 11.3 CPU minutes
     - ``/usr/bin/time`` around ``signoff sim ... conversion --corner tt
       -j 1``, commit d6de8b5, with eight other jobs on eight cores
   * - One ``conversion`` run at tt, Magic's extraction with every finger a
       device (769 MOS in the folders against 149 in their schematic)
     - 16.9 minutes of wall time, one core
     - ``time`` around ``signoff sim``, commit 555797b, before the fingers were
       merged and before the Sparse solver
   * - 215 ns of the ``conversion`` deck at tt, with and without the saved
       latch inputs, VIN and clock of the agreement
     - 165.7 and 165.4 CPU s
     - ``/usr/bin/time`` around plain ngspice on the two decks side by side
       (the deck of commit 69dcafd and the deck with the agreement's saves),
       with other jobs on the machine, which takes 1.9 times the 87.8 CPU s
       of the first row
   * - One whole ``conversion`` run at tt, the agreement's deck, model side
       not in the tree
     - 966.7 CPU s (964.2 user, 2.5 system), 16.1 CPU minutes; 965 s of
       wall time. The model's side stopped at once, its modules absent
     - ``/usr/bin/time`` around ``signoff sim ... conversion --corner tt``,
       the same machine, with no other job of this branch beside it
   * - One ``sine_crossings`` run, transistors alone (107 ns, 50 ps steps)
     - 92.0 CPU s at ss_hot, 88.5 CPU s at ss_cold
     - ``/usr/bin/time`` around ``signoff sim ... sine_crossings``, the same
       machine; the model's block simulations are not counted
   * - One ``offset`` sample, ss_hot
     - about 85 CPU seconds
     - ``/usr/bin/time`` around ``signoff sim ... offset --samples 0`` at
       ss_hot, commit 9a37d69 (87.4 s with gear and KLU)
   * - ``make test``
     - 25 s (731 tests)
     - pytest's own count, inside ``.ci/run``
   * - ``.ci/run`` as a whole
     - 19.8 minutes of wall time, 144 CPU minutes
     - ``time`` around ``.ci/run`` on a clean clone of commit ad9812e, with
       no other job on the machine (22.8 minutes for commit 6f44e26 with one
       conversion run beside it)

Three settings bring the conversion run to its budget. The extracted folders
are simulated with their parallel fingers merged into ``m`` devices
(``layout/merge_fingers.py``), which simulate exactly as the fingers do
(``folder_ac`` reads 1354.2 MHz on both netlists). The long decks use the
Sparse solver. reltol stays at 1e-3 and the largest step at 0.5 ns between
edges, as in the first cut. Trapezoidal steps took 0.69 of gear's CPU time but
stopped four offset runs with 'timestep too small', so they are not used.

On a machine of 2 cores the same CI would take about four times as long,
inside the 120 minutes that a CI run may take but well over the 30-minute aim.
