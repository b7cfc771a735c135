Model crossings away from the transistors' on a fast sine
=========================================================

**Seen.** The first ``sine_crossings`` runs at ss_hot, model against
transistors on the same netlist, could not even pair their crossings: near the
top of the range the model's lay up to 2 ns off (commit 1a06b42), and with the
folders' feedforward measured (commit 3a2b97b) the bench read 0.38 LSB at
ss_hot and 0.42 LSB at ss_cold against the row's 0.3 LSB.

**Cause.** Five terms, each found by taking it out of the model or the
circuit in turn:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Term
     - What it did
   * - Tail-node charge
     - The first model drew each pair's common-source charge from one measured
       capacitance. The VIN device's own gate-source capacitance carries no
       current while the node follows VIN, gate-drain capacitance feeds VIN
       forward, and the taps move; none of this was in it.
   * - Attenuator lag
     - The taps of the pairs above the range had -3 dB points of 16 to
       139 MHz (failure note on the attenuator's lag).
   * - References of the model's sweep
     - The model's folder sweep drove the ladder's ends through 2 ohm, as the
       folders_dc bench does. Its crossings are taken against the taps there,
       but the model takes the pairs' centres in volts, and the converter's
       ladder sits on its references directly: the model's crossings lay
       0.40 LSB high at n = 1 and 0.36 LSB low at n = 61.
   * - Input divider
     - The attenuator draws VIN / 25 kohm, so the VIN node sits 0.3% below
       the 75 ohm source: 0.3 LSB at VREFN, 0.5 LSB at VREFP.
   * - Second-order terms
     - The real part of the folders' admittance falls between 1 MHz and
       30 MHz, most near the range ends; a current in d2VIN/dt2 carries it.

**Fix.** The model's capacitive term is a table measured on the circuit
(``benches/characterise/feedforward.sp``): the folders' output current against
VIN at 1 MHz and 30 MHz over 0.60 V to 1.10 V, outputs held, through the
folder nodes' transimpedance matrix. Its imaginary part at 30 MHz gives the
first-order term, the fall of its real part the second-order term. The
attenuator was made ten times faster in the circuit, the model's sweep drives
the references directly, and the VIN node's gain against the source is a
parameter. ``sine_crossings`` then read 0.307 LSB at ss_hot and 0.211 LSB at
ss_cold (commit 923eb62). The bench compares transitions 2 to 62: the sine's
extremes lie within a few tenths of an LSB of transitions 1 and 63 once the
input divider and the static shifts are counted, where a fraction of a
millivolt decides whether the sine crosses them at all.

**Left.** At ss_hot the model still misses by about 0.5 LSB around n = 20 to
32, in the part that is even in the direction of the sine; the table is
measured small-signal at each input and holds no term in the square of the
slope.
