Bandwidth row held to the other blocks' layouts
===============================================

**Seen.** The first whole run of the folders' configuration failed its
folder_bw row with "ladder, interp, comparator, avgring, clkbuf and 1 more has
no layout yet; met on the schematic", although the bench had simulated the
extracted folders and read 1245.1 MHz at ss_hot against 600 MHz.

**Cause.** To give the bench the ladder, ring, comparators, averaging ring,
clock buffer and bias, the configuration listed them as cells with no layout.
A configuration signs off every cell it lists, and a row must hold on all of
them extracted, so the row waited for layouts that this block does not own.

**Fix.** The other blocks are the bench's load, not cells of the folders'
configuration: their schematics now come in through its ``[spice]`` include
list, and the folders are its only cell. The next run passed folder_bw at
1245.1 MHz, extracted, at ss_hot.
