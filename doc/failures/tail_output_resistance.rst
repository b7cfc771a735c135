Folder tails move with their drain voltage
==========================================

**Seen.** A single sg13_lv_nmos of l = 8 um at VGS 0.45 V moved its current by
about 6% between VDS 0.4 V and 0.9 V (tt, a standalone sweep), against the
plan's 0.2% over the tail's VDS range.

**Cause.** Drain-induced barrier lowering and channel-length modulation remain
large even in long devices of this kit, whose threshold falls with length.

**Fix.** Every folder tail is a cascode: an l = 2 um bottom on VBN under an
l = 2 um cascode whose gate VBC is made inside the folder cell.
``sizing/tail_sweep.py`` reads about 0.6% from VDS 0.4 V to 0.9 V and 1.1 to
2.6% from 0.3 V, still short of 0.2%. The remaining error is covered by the
crossing rows of ``folders_dc``; a longer bottom device is the next lever.
