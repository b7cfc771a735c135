CI time
=======

The whole of ``.ci/run`` (user plus system time of ``time .ci/run``) may use
at most 12 times the CPU time of one ``conversion`` run at tt alone on the same
machine. Machines differ in speed, so the budget is a ratio: on a two-core
machine it finishes inside the 120 minutes of a CI run. These are the measured
times; each figure names its run, and CPU times grow by up to a quarter when
every core is busy, so the load beside each run is given.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Run
     - CPU time
     - How it was measured
   * - One ``conversion`` run at tt alone: the ramp, then the model's block
       simulations and its instance without mismatch
     - 13.1 minutes (781.2 s user, 2.8 s system)
     - ``/usr/bin/time`` around ``signoff sim ... conversion --corner tt`` on a
       clean clone of commit 586f5be, nothing else on the machine
   * - ``.ci/run`` as a whole
     - 156.4 minutes (155.3 user, 1.1 system), 22.6 minutes of wall time
     - ``time .ci/run`` on a clean clone of commit 586f5be with an empty HOME
       and a copy of the shared folder beside it, nothing else on the machine
   * - Ratio
     - 11.97 of the 12 allowed
     -
   * - ``.ci/run`` of the final commit
     - @FINAL@
     - the same, on a clean clone of the final commit

Where the time goes. The model's figures are its scripts' own CPU counts in the
same CI run; the others were measured as each row says.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench
     - Runs
     - CPU time a run
   * - ``conversion``
     - 5 corners
     - 13.1 minutes alone (above); of it the model's nominal block
       simulations 30 s and the model itself under a second
   * - ``offset``
     - 60 samples
     - 64 s: six samples at ss_hot, three at a time, took 383 s (``signoff
       sim ... offset --samples 6``); a run of 1 ns took 12 s, so about 9 s a
       sample goes to reading the netlist with its mismatch sections before
       the analysis starts
   * - ``model``
     - 5 corners
     - about 100 s: nominal block simulations 26 s, mismatch runs 54 s (the
       latch transient 39 s), the Monte Carlo 17 to 27 s
   * - ``model_nominal``
     - 5 corners
     - about 30 s, nearly all block simulations
   * - ``sine_crossings``
     - 2 corners
     - about 2 minutes: the transistor transient about 90 s (wall time of a
       run alone), the model's block simulations 31 s
   * - ``folders_dc``, ``headroom``, ``folder_ac``
     - 5, 2 and 1
     - about 30 s each (wall time of a run alone)
   * - faults
     - 96 s of wall time
     - ``long_ring_segment`` reruns folders_dc at five corners;
       ``swapped_folder_taps`` is not run while its row misses
   * - ``signoff/folders.toml``
     - DRC, LVS, PEX, folder_ac
     - 73 s (wall time of the whole run)
   * - ``make test``, ``make layout extracted``
     - once
     - 55 s of tests and 61 s of layout and extraction (wall time)

Four settings keep the budget. One ramp serves the codes, the power and the
agreement, so the agreement adds the model's short block simulations to each
conversion run and no ramp of its own. The offset search takes eight decisions
with its bracket check folded in, 85 ns against 123 ns, and lets its steps grow
to 0.5 ns between clock edges, as the conversion deck does. The model's
mismatch runs are DC runs of many instances and one short transient of the
latches. The faults sit on the short benches folders_dc and model_nominal.
The extracted folders are simulated with their parallel fingers merged into
``m`` devices, and the long decks use gear steps, reltol 1e-3 and the Sparse
solver; trapezoidal steps took 0.69 of gear's CPU time but stopped four offset
runs with 'timestep too small'.

On a machine of 2 cores the same CI would take about 80 minutes of wall time,
inside the 120 minutes that a CI run may take.
