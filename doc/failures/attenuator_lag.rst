Pairs above the range switched late on a fast sine
==================================================

**Seen.** On a 30 MHz sine the ring crossings n = 56 to 63 lay 2.64 LSB RMS
off, against 1.03 LSB RMS for n = 1 to 55 (the transistor record of
``signoff sim signoff/ditvane.toml sine_crossings --corner ss_hot`` at commit
8f7eb53, folders extracted; the model's side of that bench stopped in its
characterisation and takes no part). Each crossing is read as its delay from
the instant the sine passes its transition, less the median delay of all 252
crossings (653 ps), times the sine's slope there. Per transition the figure
rose from 0.6 LSB at n = 48 to 2.9 LSB at n = 59 to 61.

**Cause.** The attenuator that gates the pairs above the range was an RC line:
200 kohm of w = 0.5 um rppd, each tap loaded by a 60 um by 0.2 um gate and its
route. ``attenuator_ac`` at ss_hot, with VIN at 1.0 V, put the -3 dB points
from the VIN node at 139 MHz for A4, 27.9 MHz for A8 and 16.3 MHz for A32, a
time constant of up to 10 ns against the pairs on VIN. The tails of these pairs
shape the fold near VREFP, so the crossings there came late.

**Fix.** 25 kohm in w = 2 um segments (the kit's least width for precision).
At one resistance a body's own capacitance grows with the square of its width,
so this string adds about 50 fF where w = 5 um segments of the old lengths add
about 200 fF. The taps were refitted at the five corners by
``sizing/top_taps.py`` (3.522, 8.682, 12.771, 17.400, 19.400, 24.896, 29.989,
33.892 LSB) and the attenuator redrawn as a row of standing bodies, each tap
dropping from its joint into the channel below. The same runs at this commit:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, ss_hot, extracted
     - Before
     - After
   * - ``attenuator_ac`` -3 dB, A4 ... A32
     - 139.1, 27.9, 20.3, 18.1, 17.1, 16.7, 16.4, 16.3 MHz
     - 935.6, 210.2, 159.1, 140.6, 136.9, 130.9, 128.1, 127.4 MHz
   * - ``sine_crossings`` spread, n = 56 to 63
     - 2.64 LSB RMS
     - 1.02 LSB RMS
   * - the same, n = 1 to 55
     - 1.03 LSB RMS
     - 0.92 LSB RMS
   * - input current at 1.0 V
     - 4.5 uA
     - 36.0 uA
   * - folder_bw (``signoff run signoff/folders.toml``)
     - 773.0 MHz
     - 699.4 MHz

The faster taps take their charge from VIN, so speed costs input current: 36 to
44 uA at 1.0 V from ss_hot to ff_cold. In the 75 ohm source it moves every
transition up, by 0.29 to 0.36 LSB at VREFN and 0.46 to 0.56 LSB at VREFP
(``folders_dc``, the five corners), and the tap gates now load VIN, so
folder_bw fell by 74 MHz, still above its 600 MHz row.

A first cut at a tenth of the resistance, 20 kohm, reached 1024 MHz (A4) to
166 MHz (A32) and brought n = 56 to 63 to 0.98 LSB RMS, but ``conversion`` at
tt lost code 63 (``signoff sim ... conversion --corner tt``, the bench's own
decoding of that run: 1 missing code, largest error 1 LSB). Against the source,
transition 63 lay 0.81 to 0.88 LSB above its place at the five corners, and the
ramp's last sample lies 0.75 LSB above it. The tap fit now holds that
transition at most 0.5 LSB above its place against the source at every corner;
at 20 or 22 kohm that leaves 0.42 LSB or more of ring shift at the VIN node
(the fit's linear model), at 25 kohm it costs nothing, and ``folders_dc`` reads
at most 0.32 LSB; ``headroom`` reads 46.3 mV at ss_hot and 7.4 mV at ff_hot
with VDD at 1.08 V. A4 gains least (6.7 times), since its first segment carries
the charge of every gate below it; only more current would speed it further.

With the taps fast, the sine's top no longer hides folder 0's crossing at
n = 64: the slow taps had driven S0 3 to 4 mV through zero there, and now S0
peaks within 0.25 mV of zero at ss_hot, so ``sine_crossings`` stops on its
transistor side with a crossing at the very extreme of the sine, the case that
its amplitude of 31.5 LSB, 0.5 LSB inside the range, was chosen to avoid. The
spread above leaves out the crossings that take a label beyond n = 1 to 63 or
none, at the sine's extremes (8 of 260 after, 12 of 264 before). This is not fixed: the bench's margin at
the top is now the DC fold alone.
