Folder outputs coupled to each other
====================================

**Seen.** The first extraction of the drawn folders read 12.9 fF between F0P
and F0N, and 47 fF on F0P in all (``signoff extract`` of the first core that
passed DRC and LVS).

**Cause.** A folder's two output tracks ran side by side over the whole pair
row, about 90 um, 0.3 um apart. For a differential signal that coupling counts
twice.

**Fix.** ``layout/folders.py`` puts the folder outputs on tracks of their own
with 1.5 um of space around them. The coupling fell to 3.8 fF and F0P to
40.6 fF.
