Supply trunk vias beyond their tracks
=====================================

**Seen.** The first DRC run of the drawn folders found 12 hits of V2.c1
(Metal2 endcap enclosure of Via2) where the VDD trunk, beside the right end of
folder 3, meets the VDD tracks above and below the loads.

**Cause.** Supply trunks are 1.2 um wide and carry a 3 x 3 via array at each
track, but a track was stretched only to the trunk's centre line. Where the
trunk lies beyond a track's pins, as this one does, the outer vias hung beyond
the track's end.

**Fix.** A track now stretches over the trunk's whole width. DRC found no error
in the next run.
