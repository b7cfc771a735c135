Folding amplifiers layout
=========================

The four folding amplifiers are one drawn core, the cell ``folders``. Each
folder has nine equal pair units (input device, reference device, cascode tail,
bottom tail) on two rppd loads: four or five on the ladder taps, two or three
on the taps B4 ... B44 below VREFN, and two above the range whose input devices
take their gates from taps A4 ... A32 of an rppd attenuator on VIN. A small
cascode bias (VBC) serves every tail.

Its schematic is ``spice/folders.spice``; the layout comes from two scripts and
is never committed:

* ``layout/devices.py`` runs inside KLayout and writes each distinct device
  (sg13_lv_nmos, sg13_lv_pmos, rppd and the substrate and well taps) as its own
  GDS cell from the IHP PCells, one PCell at a time;
* ``layout/folders.py`` (gdstk) places those cells and wires them, following the
  device table at its top, which matches the schematic line for line.

.. figure:: folders_layout.png

   The core as drawn by this commit (``make layout-picture``): loads and the
   attenuator on top, the pair row, then four tail rows; the cascode bias at the
   right end.

Design
------

The core is six rows across four folder blocks of one pitch, with the cascode
bias at the right end and the attenuator in the loads row between folders 1
and 2. From the top:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Contents
   * - loads
     - each load split into two parallel rppd strips of half the width,
       interdigitated P N N P, a dummy strip at each end with both heads on VDD;
       the attenuator in the middle; the bias PMOS pair with its dummies and an
       n-tap in one well
   * - pairs
     - one slot per pair: each device split into two halves, common centroid
       A B B A with the right half mirrored, the input device outside; a p-tap
       on every slot edge, a dummy beyond each end tap. The pairs above the
       range sit at the end of their folder nearest the attenuator
   * - tail1a, tail2a
     - cascode and bottom tail halves of pair i in column i
   * - tail1b, tail2b
     - the other halves of pair n-1-i in column i, so that every tail's two
       halves straddle the array centre; the bias NMOS at the right end of
       tail2b

Every MOS half keeps the finger width of its schematic device where it can
(halves of an odd finger count take one finger more at a smaller width), so
LVS merges the two halves back into the schematic device. Dummies have every
terminal on their bulk; LVS drops them.

**Attenuator.** Its nineteen segments are rppd bodies of one width (2 um)
standing side by side across the row, 2.82 um apart (0.42 um of SalBlock
between their cells) and centred on one horizontal axis, so that every
segment's centroid lies on the same line and a gradient along the row moves the
segments in order. Segments join end to end, below and above the axis in turn
(a serpentine), in the string's order from VIN at the left to VSS at the right:
the eight short tap segments first, then the eleven long ones. A dummy like the
end segment stands at each end, both heads on VSS through a strip beyond it.
The tap ratios set the transitions above the range, and the drawing keeps them:
every segment has the schematic's w and l, with no bend and no split. Each tap
drops in Metal1 from its joint down the gap between the two bodies it joins,
which no other shape crosses, into the channel below the row; from there it
runs like any other net to the gates of its pair. The stack stands on the
loads' floor and is no taller than a load, so it adds no height to the row.
VIN reaches the first segment's upper head from the tree root in Metal5, so the
attenuator loads every tree leaf alike.

.. figure:: folders_attenuator.png

   The attenuator as drawn by this commit (``make layout-picture``): the
   eight short tap segments at the left, the eleven long segments of 14.36 um
   at the right, a dummy at each end; each tap drops from its joint into the
   channel below.

**Wiring.** Each drain runs up in Metal1 into the channel above its row, each
source and gate strap down into the channel below; in the channel every net
has a Metal2 track, and one Metal3 trunk per net joins its tracks across
channels. VDD and VSS get one more trunk in each block where they reach two
channels. Folder outputs keep 1.5 um of space around their tracks, since their
coupling counts twice for a differential signal.

**VIN tree.** VIN reaches the 28 pairs on VIN through a zero-skew tree in Metal4
and Metal5: each node sits on its children's span where the wire to every leaf
below it is equally long, so every leaf is 227.155 um from the root.

**Labels.** Every port is a pin on Metal2 (VIN on Metal5, at the tree root),
and every other net of the table is a text label on its topmost track (the
attenuator's inner nets on Metal1 at their joints), so the extracted netlist
keeps the schematic's names (``f0k0s``, ``f0k0tx``, ``vbc``, ``pref``, ``a16``
and so on) for benches that read them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Layer
     - Place
   * - VIN
     - Metal5
     - tree root, over the pair row
   * - T0 ... T64
     - Metal2
     - tracks in the channel below the pair row
   * - B4 ... B44
     - Metal2
     - tracks in the channel below the pair row
   * - F0P ... F3N
     - Metal2
     - tracks in the channel above the pair row
   * - VBN
     - Metal2
     - track in the channel below tail2a
   * - VDD
     - Metal2
     - track in the channel above the loads
   * - VSS
     - Metal2
     - track in the channel below the loads, joined to every row's VSS track

Building
--------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``make layout``
     - lists the device cells, runs KLayout on them and draws
       ``build/layout/folders.gds``
   * - ``make layout-picture``
     - redraws ``doc/folders_layout.png`` and ``doc/folders_attenuator.png``
   * - ``signoff run signoff/folders.toml --only drc,lvs -j 2``
     - DRC and LVS of the built core
   * - ``signoff run signoff/folders.toml -j 2``
     - every check of the folders, with the bandwidth row on the extracted core
   * - ``signoff extract signoff/folders.toml folders``
     - writes the extracted netlist ``build/extracted/folders.spice``

Each script prints its progress: cell sizes, folder and slot pitch, the
attenuator's size, the tree's leaf lengths and the core size.

Applying a new device table
---------------------------

When sizes or the folder topology change, you change only the top of
``layout/folders.py``:

1. Replace ``DEVICES`` with the new netlist's devices, one line each: name,
   kind (nmos, pmos or rppd), w, l, ng, drain, gate, source. For an rppd, the
   drain and source columns are its two terminals and the gate is ``-``.
2. Replace ``PORTS`` with the new subcircuit's port list, in its order.
3. Run ``make layout`` and the signoff commands above.
4. If MOS sizes changed, run ``make vdsat-table`` and commit
   ``sizing/vdsat.csv`` (see Headroom on the drawn folders below).

The script finds each device's place from its nets alone:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Role
     - Rule
   * - load
     - an rppd with one terminal on VDD; its other terminal is a folder output
   * - attenuator
     - every other rppd; together they must form one series string from VIN to
       VSS, whose inner nets are its taps
   * - pair device
     - a MOS whose drain is a folder output; devices with one source form a
       pair, and that source is its common-source node
   * - input device
     - the pair device gated by VIN or an attenuator tap; it takes the outer
       places of A B B A
   * - tail
     - the chain of devices below a common-source node, each with its drain on
       the node above, down to VSS; chains may differ in length
   * - folder
     - the outputs that pairs join; blocks follow the order of the loads
   * - bias
     - every other MOS

New pairs on new taps, other tails, loads and attenuator lengths therefore need
no change to the code. The script stops with a message when a node has no
single tail device below it, when the attenuator branches or does not end on
VSS, when a pair has no input device, when the attenuator overlaps a load, when
VIN reaches a gate outside the pair row, or when a port reaches no device.

Headroom on the drawn folders
-----------------------------

Extraction renumbers the devices and splits each pair device into its halves
and fingers, so no bench can probe a device of the drawn folders by name. The
headroom bench therefore reads nets, not devices:

* ``benches/headroom.sp`` writes the voltage of every labelled net (outputs,
  common sources ``f*s``, tail middles ``f*tx``, ``vbc``, ``pref``, the
  attenuator taps and the ports) at VIN = 1.025 V and 1.05 V;
* ``benches/headroom.py`` takes each device's drain, gate and source from the
  schematic, its VDSAT from ``sizing/vdsat.csv`` for the corner's process and
  temperature (``SIGNOFF_PROCESS``, ``SIGNOFF_TEMP``), and prints
  ``min_margin_mv`` and the worst device;
* ``sizing/vdsat_sweep.py`` (``make vdsat-table``) writes that table: for tt,
  ss and ff at 0, 27 and 85 C, the schematic folders at VIN = VREFP, and for
  each device geometry the kit's vdss of the device of that geometry carrying
  the most current, a whole tail current for the pair devices.

The table takes every pair device at its whole tail current, so a pair near
its crossing, which carries half of it, is judged against a larger VDSAT than
it has: the figure reads about 5 mV below the kit's vdss at each device's own
operating point (38.3 mV against 32.8 mV on the schematic at ss_hot).

Results
-------

Built core of this commit, ``spice/folders.spice`` as it stands. Runs name
their command; "extracted" is the drawn core through Magic with capacitance,
"schematic" is ``spice/folders.spice``. Route loads of the outputs and VIN
(``spice/core.spice``) are in every simulation.

.. list-table::
   :header-rows: 1
   :widths: 34 28 38

   * - Item
     - Result
     - Source
   * - Size
     - 468.4 x 123.4 um, 57,402 um2
     - ``signoff run signoff/folders.toml``, folders.area_um2
   * - Cells
     - 567 (176 schematic devices)
     - ``make layout``
   * - DRC
     - 0 errors
     - ``signoff run signoff/folders.toml --only drc,lvs -j 2``
   * - LVS
     - 176 devices and 40 ports match
     - same run
   * - Wiring capacitance
     - 3,120 fF in all
     - extracted netlist, every capacitor
   * - Folder outputs F0P ... F3N
     - 63.9 to 69.6 fF each, 4.0 fF of it between P and N
     - extracted netlist, every capacitor on the net
   * - VIN
     - 188 fF
     - same
   * - Attenuator taps A4 ... A32
     - 9.7 to 36.2 fF each: A4 11.3 fF, A20 9.7 fF, A8 17.0 fF, A24 13.0 fF;
       the taps of folders 0 and 3 (A12, A16, A28, A32) 31.1 to 36.2 fF
     - same
   * - Extracted MOS
     - 553 (every finger one device), 45 of them dummies
     - extracted netlist

Rows on the folders at their corners:

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Figure
     - Extracted
     - Schematic
     - Run
   * - folder_bw at ss_hot, worst crossing (row: at least 600 MHz)
     - 631.7 MHz (n = 20)
     - 596.6 MHz (n = 20)
     - extracted: ``signoff run signoff/folders.toml -j 2``; schematic:
       ``signoff sim signoff/ditvane.toml folder_ac --corner ss_hot
       --schematic``
   * - folder_ac bw_60_mhz, input_bw_mhz at ss_hot
     - 2148.1, 1024.4 MHz
     - 2580.2, 1165.8 MHz
     - same runs
   * - attenuator_ac a4_bw_mhz ... a32_bw_mhz at ss_hot
     - 941.7, 207.2, 156.7, 138.6, 135.0, 129.3, 126.7, 126.0 MHz
     - 1251.6, 244.6, 187.1, 167.7, 164.5, 160.2, 159.4, 159.3 MHz
     - ``signoff sim signoff/ditvane.toml attenuator_ac --corner ss_hot``,
       with and without ``--schematic``
   * - headroom at ss_hot (row: at least 0 mV)
     - 41.9 mV, xf1b3tb at VIN = 1.025 V
     - 41.9 mV, xf1b3tb at VIN = 1.025 V
     - ``signoff sim signoff/ditvane.toml headroom --corner ss_hot``, with and
       without ``--schematic``
   * - folders_dc folder and ring shift at tt
     - 0.272, 0.272 LSB
     - 0.272, 0.272 LSB
     - ``signoff sim signoff/ditvane.toml folders_dc --corner tt``, with and
       without ``--schematic``

About 20 fF of each output's capacitance couples the drain fingers to their own
common-source nodes inside the pair devices, which no placement removes (see
Drawn folders below the bandwidth row, in the failures). The output tracks now
span nine slots a folder, against seven before.
