Crossings lagging by region on a fast sine
==========================================

**Seen.** The first model put the nominal SNDR at 30 MHz at 23.1 dB at ss_hot
and 28.3 dB at tt, and 35.3 dB and 36.2 dB with its tail-node term taken out
(``benches/model_nominal.py --parameters`` on the parameter sets written by
``benches/characterise.py`` of commit 2167660, folders extracted). The transistors agreed: on the
``sine_crossings`` record at ss_hot each ring crossing's delay from the
instant the sine passes its transition, less the median delay, times the
sine's slope there, spread by 2.77 LSB RMS, 2.86 LSB RMS for n = 24 to 40
(``signoff sim`` of sine_crossings at ss_hot, commit 1a06b42).

**Cause.** A pair whose VIN device is on has its common-source node follow
VIN, and that node's charge, about 200 fF at the corner, comes through the VIN
device into its output. The nine pairs of a folder alternate their outputs, so
the charge cancels in twos and one pair's charge is left over wherever an odd
number of pairs are on. Those regions lag by some 0.5 ns more than the others,
so the crossings move by up to 3 LSB at the sine's steepest.

**Fix.** A capacitor from VIN into the output that holds the leftover pair's
drain, of half a node's charge, makes the leftover equal and opposite in the
two kinds of region. What remains is, in a tanh pair's terms, a current in
proportion to the fold itself, which moves no crossing, and a common delay of
about a tenth of a nanosecond. The cell ``compensation`` holds four cmim
capacitors of about 100 fF between VIN and F0N, F1P, F2P and F3P. With ideal
100 fF capacitors on the same commit the transistors' spread fell to
1.67 LSB RMS, and 0.50 LSB RMS for n = 24 to 40.

The capacitor was sized on the model (``make compensation``, which runs
``sizing/compensation.py`` on the five corners' parameter sets). The best
common value for the worst corner lies between 100 fF and 125 fF, and 125 fF
costs typical more than it gains at ss_hot, so 8 um by 8 um stays. On the
parameter sets of commit 923eb62 the sweep read, at 30 MHz:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - none
     - 27.5 dB
     - 20.8 dB
     - 27.6 dB
     - 30.4 dB
     - 24.0 dB
   * - 100 fF
     - 33.9 dB
     - 26.5 dB
     - 32.0 dB
     - 35.8 dB
     - 31.4 dB
   * - 125 fF
     - 32.6 dB
     - 26.9 dB
     - 31.8 dB
     - 34.3 dB
     - 29.9 dB

A search over a size for each folder, on the parameter sets of commit
762b082, gained 0.6 dB at ss_hot over the best common size. The
capacitor also feeds VIN through to the folder outputs, which lifts
``folder_ac``'s bandwidth at ss_hot while the node's own pole falls (the guide
Model, and the failure note on the cold-corner bandwidth).

**Left.** The nominal SNDR at ss_hot stays at 26.3 dB (``model_nominal`` in
``.ci/run`` on a clean clone of commit 586f5be): after compensation the
folders' feedforward table still varies by about 80 fF RMS around a common
delay, and at 85 C the fold's slope is least, so the same current moves the
crossings most. A folder's dynamic error scales as its node charge over its
tail current, and a third of it, what 33 dB at ss_hot would need, is out of
reach of the power and offset budgets. The track-and-hold planned ahead of the
folders removes the slewing input altogether.

**Undone for the bandwidth row.** Placed on those outputs, the capacitors
added to the leftover charge in the small-signal response and held crossings
n = 4 to 16 and 36 to 48 below the bandwidth row. The folders now have short
tail cascodes, which feed about 35 fF forward instead of about 80 fF, and the
capacitors sit on each folder's other output at about 45 fF, so the nominal
SNDR at 30 MHz reads 22.2 dB at ss_hot and 27.4 dB at tt (CI run of commit
4d22fd3; failure note folder_bandwidth_crossings).
