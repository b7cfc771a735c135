CI time
=======

The whole of ``.ci/run`` (user plus system time of ``time .ci/run``) may use
at most 12 times the CPU time of one ``conversion`` run at tt alone on the same
machine. Machines differ in speed, so the budget is a ratio: on a two-core
machine it finishes inside the 120 minutes of a CI run. This machine's speed
drifts too (the same conversion run took 13.1 CPU minutes in one session and
16.8 in the next), so each ratio below sets a CI run beside a solo run made
right after it, nothing else running.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Commit
     - ``.ci/run``, CPU minutes
     - Conversion at tt alone, CPU minutes
     - Ratio
   * - 406f3f9 (this landing; comments and documents after aedf697)
     - 115.9 (114.6 user, 1.3 system), 18.7 minutes of wall time
     - 9.34 (557.9 s user, 2.6 s system)
     - 12.41, over the budget
   * - aedf697 (comments and this guide after 0cdcdf0)
     - 121.2 (119.8 user, 1.4 system), 19.4 minutes of wall time
     - 10.95 (654.6 s user, 2.7 s system)
     - 11.07
   * - 0cdcdf0
     - 106.6 (105.2 user, 1.4 system), 17.9 minutes of wall time
     - 11.11 (663.6 s user, 3.0 s system)
     - 9.60
   * - 4d22fd3, the folders repaired, every crossing judged
     - 108.2 (106.9 user, 1.3 system), 17.5 minutes of wall time
     - 8.39 (501.4 s user, 2.2 s system)
     - 12.90, over the budget
   * - 4b45144
     - 198.5 (196.9 user, 1.7 system), 31.7 minutes of wall time
     - 18.0 (1078.1 s user, 3.8 s system)
     - 11.01
   * - 61b00b5, with the encoder's bench, flow and faults
     - 204.4 (202.8 user, 1.6 system), 31.5 minutes of wall time
     - 16.8 (1003.3 s user, 3.5 s system)
     - 12.18, over the budget
   * - 586f5be, before the encoder's bench, flow and faults
     - 156.4 (155.3 user, 1.1 system), 22.6 minutes of wall time
     - 13.1 (781.2 s user, 2.8 s system)
     - 11.97

Each CI run is ``time .ci/run`` on a clean clone with an empty HOME and a copy
of the shared folder beside it; each solo run is ``/usr/bin/time`` around
``signoff sim signoff/ditvane.toml conversion --corner tt`` in that clone after
its CI run ended. Between the runs of 4d22fd3 and 0cdcdf0 the offset search
went to reltol 3e-3 and folder_ac to 20 points a decade (commit b429156). The
figures are the same but for folder_bw (631.73 MHz against 631.71 MHz) and one
offset sample of 60: sample 19 at ss_hot read 26.76 mV against 27.15 mV, one
step of the search, which moved the sigma at ss_hot from 7.94 mV to 7.90 mV. The two solo runs of the same deck took 8.39 and 11.11 CPU
minutes within an hour, so a single pair of runs reads the ratio to about a
fifth. The runs of aedf697 and 406f3f9 gave every figure of the run of
0cdcdf0. The three pairs on the same netlists and benches read 9.60, 11.07 and
12.41; the last is over the budget, and no further cut was made and measured
after it.

Where the time goes
-------------------

CPU times of one run each, from the benches' own counts in the CI run of
commit 4b45144 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Bench
     - Runs
     - CPU time a run
   * - ``conversion``
     - 5 corners
     - 18.0 minutes alone (above); of it the model's nominal block
       simulations 25 to 50 s
   * - ``offset``
     - 60 samples
     - about 65 s: three samples at ss_hot took 195 s with KLU against 213 s
       with the Sparse solver (``signoff sim ... offset --samples 3``, three
       at a time); about 9 s a sample go to reading the netlist with its
       mismatch sections
   * - ``model``
     - 5 corners
     - about 2 minutes: nominal block simulations 26 s, mismatch runs 68 s (the
       latch transient 48 s) and the Monte Carlo 26.5 s at tt; 22.2 s for the
       Monte Carlo at ss_hot
   * - ``model_nominal``
     - 5 corners
     - 25 to 50 s, nearly all block simulations
   * - ``sine_crossings``
     - 2 corners
     - about 2 minutes: the transistor transient and the model's block
       simulations
   * - ``encoder_flow``
     - once
     - 198 s alone (178.4 s user, 19.1 s system, ``python3
       benches/encoder_flow.py`` by hand with one thread); two threads took
       218 s for the same result
   * - ``encoder``
     - once
     - 9.5 s (8.9 s user, 0.6 s system, ``signoff sim`` by hand)
   * - ``folders_dc``, ``headroom``, ``folder_ac``
     - 5, 2 and 1 in each configuration
     - 17.1 s (folders_dc at tt), 11.9 s (headroom at ss_hot) and 38.5 s
       (folder_ac at ss_hot, fifteen crossings at 40 points a decade), each
       through ``signoff sim`` beside six other benches, on commit 4d22fd3
   * - faults
     - 138 s of wall time in ``signoff/ditvane.toml``, 22 s in
       ``signoff/folders.toml``
     - ``long_ring_segment`` reruns folders_dc at five corners,
       ``uninverted_wrap`` the encoder bench and ``reference_gate_on_vin``
       the layout and LVS; ``swapped_folder_taps`` is not run while its row
       misses
   * - ``signoff/folders.toml``
     - DRC, LVS, PEX, folder_ac
     - about 2 minutes of wall time for the whole run
   * - ``make test``, ``make layout extracted``
     - once
     - about 90 s of tests and 60 s of layout and extraction (wall time)

Settings that keep the budget
-----------------------------

One ramp serves the codes, the power and the agreement, so the agreement adds
the model's short block simulations to each conversion run and no ramp of its
own. The offset search takes eight decisions with its bracket check folded in,
lets its steps grow to 0.5 ns between clock edges, stops 0.8 ns after its last
level is set (81 ns) and runs on KLU at reltol 3e-3 (eight samples found the
same levels as at 1e-3 in 0.78 of the CPU time, and 59 of the 60 of the CI
run). folder_ac sweeps its fifteen
crossings at 20 points a decade. The model's mismatch runs are DC runs of
many instances and one short transient of forty latches. The model's DC and AC
block simulations and folders_dc run on KLU, and each feedforward point takes
its low and high frequency from one operating point. The model bench's
nominal block simulations at tt took 26.4 s in the CI run of commit 4b45144
against 43.9 s in that of 61b00b5, and 31.0 s in one run alone, with every
parameter within 1.4e-6 of the old one and the same SNDR. The encoder's flow runs on one
thread. The faults sit on short benches. The extracted folders are simulated
with their parallel fingers merged into ``m`` devices, and the long decks use
gear steps and reltol 1e-3.

Tried and not kept:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Why it was dropped
   * - Twenty latches in place of forty in the model's mismatch runs
     - The latch sigma read 9.08 mV in place of 9.88 mV at ss_cold, and the
       yield moved from 81.2% to 83.7% (CI run of commit 61b00b5): the latch's
       offset is not averaged by the ring, so its estimate matters more than
       its size suggests.
   * - First clock edge of the offset search at 1 ns in place of 5 ns
     - One of six samples at ss_hot moved by 3/16 LSB.
   * - Trapezoidal steps in the long decks
     - 0.69 of gear's CPU time, but four offset runs stopped with 'timestep
       too small'.
   * - KLU on the clock transient of the model's block simulations
     - It moved the aperture delay by 1.8%; the transient keeps the Sparse
       solver.
   * - Lower placement density in the encoder's flow (0.30, 0.38)
     - No CPU saved against 0.45.

On a machine of 2 cores at this machine's speed the same CI would take about
100 minutes of wall time with both cores busy, inside the 120 minutes that a
CI run may take.
