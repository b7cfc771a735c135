VIN tree root below the Metal5 least area
=========================================

**Seen.** The first DRC run of the drawn folders found one hit of M5.d (least
Metal5 area, 0.144 um2) and two of Pin.f_M5 (pin outside its metal), all at the
VIN tree's root.

**Cause.** The root was only the 0.3 x 0.3 um landing of its via, 0.09 um2,
and the pin drawn over it was 0.6 um wide.

**Fix.** The root gets a 0.6 x 0.6 um Metal5 pad with the pin equal to it. DRC
found no error in the next run.
