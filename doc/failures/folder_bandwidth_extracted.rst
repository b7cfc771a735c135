Drawn folders below the bandwidth row
=====================================

**Seen.** ``folder_ac`` at ss_hot read 556 MHz with the drawn and extracted
folders, against the row's 600 MHz and 759 MHz for the schematic without wire
loads (``signoff sim`` of folder_ac at ss_hot on a copy of
``signoff/ditvane.toml`` that gives the folders the layout of commit b074859,
every other block on its schematic and no route loads in the top level).

**Cause.** Each folder output carries 36 to 41 fF of extracted wiring, where
the schematic's estimate was 20 fF. About 20 fF of it is the pair devices' own
drain fingers coupled in Metal1 to their source fingers beside them, which no
placement removes; the output tracks, risers and loads add most of the rest.
Moving the output tracks from Metal2 to Metal4 took off at most 1 fF, since
Magic's fringe capacitance per length hardly falls with height, and was not
kept.

**Fix.** Not fixed in the layout. The row needed the circuit's levers (folder
current against load resistance, pair finger count). After the circuit moved to
nine pairs a folder with 0.6 kohm loads, the redrawn folders read 1245.1 MHz at
ss_hot, extracted, in the folders' own configuration with the route loads in
the top level, and the row left ``signoff/pending``.
