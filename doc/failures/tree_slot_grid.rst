VIN tree doubled the core for nine pairs
========================================

**Seen.** A trial table with two more pairs below VREFN in folder 0 (nine pairs
in that folder, new ports TM4 and TM8) drew a core 835 um wide, against 422 um
for the present seven.

**Cause.** The first VIN tree was an H-tree, which balances only leaves on a
grid of a power of two: each folder took 16 slots for nine pairs, and every
folder took the widest folder's pitch.

**Fix.** A zero-skew tree: each node sits on its two children's span where the
wire to every leaf below is equally long, vertical steps included, so the slots
need no power of two. The same trial table then drew a core 496 um wide with
all 27 leaves 207.73 um from the root, and passed DRC and LVS (``signoff run
--only drc,lvs`` on a configuration of the trial netlist). The present core
went from 422 um to 407 um.
