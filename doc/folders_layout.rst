Folding amplifiers layout
=========================

The four folding amplifiers are one drawn core, the cell ``folders``. Its
schematic is ``spice/folders.spice``; the layout comes from two scripts and is
never committed:

* ``layout/devices.py`` runs inside KLayout and writes each distinct device
  (sg13_lv_nmos, sg13_lv_pmos, rppd and the substrate and well taps) as its own
  GDS cell from the IHP PCells, one PCell at a time;
* ``layout/folders.py`` (gdstk) places those cells and wires them, following the
  device table at its top.

.. image:: folders_layout.png

The picture is drawn from the built GDS by ``layout/plot_folders.py``
(``make layout-picture``).

Design
------

The core is six rows across four folder blocks of one pitch, with the cascode
bias at the right end. From the top:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Contents
   * - loads
     - each load split into two parallel rppd strips of half the width,
       interdigitated P N N P, a dummy strip at each end with both heads on VDD;
       the bias PMOS pair with its dummies and an n-tap in one well
   * - pairs
     - one slot per pair: each device split into two halves, common centroid
       A B B A with the right half mirrored, the VIN device outside; a p-tap on
       every slot edge, a dummy beyond each end tap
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

Wiring follows one rule. Each drain runs up in Metal1 into the channel above
its row, each source and gate strap down into the channel below; in the
channel every net has a Metal2 track, and one Metal3 trunk per net joins its
tracks across channels. VDD and VSS get one more trunk in each block where they
reach two channels. Folder outputs keep 1.5 um of space around their tracks,
since their coupling counts twice for a differential signal.

VIN reaches the pairs through a zero-skew tree in Metal4 and Metal5: each node
sits on its children's span where the wire to every leaf below it is equally
long, so all 25 pairs are 173.68 um from the root.

Every port is a pin on Metal2 (VIN on Metal5, at the tree root), and every
other net of the table is a text label on its topmost track, so the extracted
netlist keeps the schematic's names (``f0k0s``, ``f0k0tx``, ``VBC``, ``pref``
and so on) for benches that probe them.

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
     - track in the channel below the pair row, joined to every row's VSS track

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
     - redraws ``doc/folders_layout.png``
   * - ``signoff run signoff/folders.toml --only drc,lvs -j 2``
     - DRC and LVS of the built core
   * - ``signoff extract signoff/folders.toml folders``
     - writes the extracted netlist ``build/extracted/folders.spice``

Each script prints its progress: cell sizes, folder and slot pitch, the tree's
leaf lengths and the core size.

Applying a new device table
---------------------------

When the folder topology changes, you change only the top of
``layout/folders.py``:

1. Replace ``DEVICES`` with the new netlist's devices, one line each: name,
   kind (nmos, pmos or rppd), w, l, ng, drain, gate, source. For an rppd, the
   drain and source columns are its two terminals and the gate is ``-``.
2. Replace ``PORTS`` with the new subcircuit's port list, in its order.
3. Run ``make layout`` and the two signoff commands above.

The script finds each device's place from its nets alone:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Role
     - Rule
   * - load
     - every rppd; its terminal other than VDD and VSS is a folder output
   * - pair device
     - a MOS whose drain is a folder output; devices with one source form a
       pair, and that source is its common-source node
   * - tail
     - the chain of devices below a common-source node, each with its drain on
       the node above, down to VSS; chains may differ in length
   * - folder
     - the outputs that pairs join; blocks follow the order of the loads
   * - bias
     - every other MOS

New pairs on new taps, other edge pairs, other tails and loads therefore need
no change to the code. The script stops with a message when a node has no
single tail device below it, when VIN reaches a gate outside the pair row, or
when a port reaches no device.

Results
-------

Built core of this commit, ``spice/folders.spice`` as it stands:

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Item
     - Result
     - Source
   * - Size
     - 406.6 x 131.9 um, 53,245 um2
     - ``signoff run``, folders.area_um2
   * - Cells
     - 462 (125 schematic devices)
     - ``make layout``
   * - DRC
     - 0 errors
     - ``signoff run signoff/folders.toml --only drc,lvs -j 2``
   * - LVS
     - 125 devices and 29 ports match
     - same run
   * - Wiring capacitance
     - 2,899 fF in all
     - ``signoff run``, folders.wiring_fF
   * - Folder outputs F0P ... F3N
     - 36.1 to 40.6 fF each, 3.8 fF of it between P and N
     - extracted netlist
   * - VIN
     - 138 fF
     - extracted netlist

About 20 fF of each output's capacitance couples the drain fingers to their
own common-source nodes inside the pair devices; the schematic's wire-load
estimate was 20 fF an output. A trial ``signoff sim`` of folder_ac at ss_hot,
with this layout given to the folders in a copy of the converter's
configuration (every other block on its schematic, no route loads), read
556 MHz against the 600 MHz row, where the schematic without wire loads reads
759 MHz. The bandwidth row of this configuration waits for its bench and is
listed in ``signoff/pending``.
