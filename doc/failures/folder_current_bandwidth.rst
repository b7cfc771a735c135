Folder current did not buy bandwidth
====================================

**Seen.** In a scratch copy of commit a32eea3, folder loads of 0.67 kohm with
1.5 times the tail current (I_t R_L held) read 819 MHz at ss_hot but a slope of
-18.3 dB at n = 28 against -13.9 dB. With the pair widths also scaled by 1.5,
the slope came back (-13.0 dB) and the bandwidth stayed at 640 MHz against
635 MHz (``folder_ac``, ss_hot).

**Cause.** More current through the same pairs moves them towards moderate
inversion and widens their tanh, which costs fold slope faster than the
bandwidth gains. Scaled pairs keep their slope, but their drain capacitance,
most of the folder node, grows as the load falls.

**Fix.** None in the folders for attempt 1: the comparator's input capacitance
is held to 29 fF by neutralising its pair, inside what the present folders carry
(635 MHz). The slope that a lower load gives through the interpolation ring is
left to the ring-ratio attempt (the record Offset attempt 1, section The folder trade).
