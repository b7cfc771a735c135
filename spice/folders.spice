* Folding amplifiers
.subckt folders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 F0P F0N F1P F1N F2P F2N F3P F3N VBN VDD VSS

* Bias the tail cascodes
* VBC is one long diode above ground, so every tail bottom sits near VDS = 0.27 V at ss_hot
* and the tails need about 0.4 V in all. A 10 uA unit mirrored through the PMOS pair feeds
* the diode; the 10u x 10u gate capacitor holds VBC still. The diode is 2.8 um long because
* the short cascodes need more VGS than long ones: at 2 um the bottoms sat 14 mV below
* their VDSAT at ss_hot with the top of the range on the input.
xcasref pref VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xcasmirror pref pref VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xcassource VBC pref VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xcasdiode VBC VBC VSS VSS sg13_lv_nmos w=1u l=2.8u ng=1
xcasfilter VSS VBC VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* Sizes shared by all folders
* Every folder has nine equal pairs: four (folder 0: five) on the ladder taps, two or three
* on the taps below VREFN, and two above VREFP on the attenuated VIN. The pairs beyond the
* range stand in for the missing neighbours with the same transition width at every corner,
* so the fold near the range ends follows temperature by construction. An odd count balances
* the fold with no balance current. The tap positions above the range were fitted on
* folders_dc at the five corners; they sit within 0.4 LSB of the ideal taps.
* Pairs: w = 60u l = 0.2u ng = 4, about 0.7 uA/um per device at a crossing. The width is
* set by the offset: 12 um2 a device, 1.1 mV of VT sigma, and the lower current density
* narrows the transition, so the slope at the comparators rose by a sixth against 48 um
* pairs (folder_ac, ss_hot, extracted). Their drains are most of each folder node, whose own
* pole sits near 580 MHz at ss_hot (extracted); the compensation capacitors lift the
* crossings above it. Shorter pairs of the same aspect ratio would free the node, but their
* VT sigma and threshold cost more than they give (records Folder bandwidth attempts 1
* and 2).
* Length stays at 0.2 um, because a longer pair has less VGS and the pairs gated at 1.05 V
* would leave saturation at the low supply: 72 um by 0.3 um pairs, beside l = 4 um tail
* bottoms, read -43 mV on the headroom bench at fast, 1.08 V, 85 C.
* Tails: eight 10 uA units (bottom w = 32u l = 2u on VBN) under a w = 16u l = 0.3u cascode,
* about 87 uA. All tails are equal, so a common change of tail current scales the fold and
* moves no crossing. The cascode is short and narrow to keep each common-source node small.
* With VIN on, that node follows VIN and its charge flows into one output; the pairs
* alternate their outputs, so one pair's charge is left over wherever an odd number have
* VIN on, and those crossings lag the others. A 64u by 2u cascode put about 80 fF on the
* node with the pair sources, this one about 35 fF (AC of one pair at ss_hot, schematic).
* Its output resistance is lower, which the crossing rows of folders_dc cover.
* Loads: rppd w = 8u l = 15.0u, 0.50 kohm. At a crossing each load carries 4.5 tails, so
* I_t R_L is held to 0.044 V for the headroom of the pairs gated at 1.05 V. The tightest
* case is fast transistors at 1.08 V and 85 C, where VGS is least: 6.5 mV of margin there
* against 42 mV at ss_hot (headroom bench, extracted).

* Attenuate VIN for the pairs above the range
* A pair that compares alpha VIN with T64 crosses at VIN = T64 / alpha, so tap Am of this
* string stands in for the missing tap m LSB above VREFP: alpha = VREFP / (VREFP + m LSB),
* set by resistor ratios alone. Its transition is 1/alpha wider, 2 to 19% for m = 4 to 32.
* Each tap drives a 60u x 0.2u gate and its route, so the string is an RC line. At 200 kohm
* the taps lagged VIN with -3 dB points of 139 MHz (A4) to 16.3 MHz (A32), and a 30 MHz sine
* moved the ring crossings n = 56 to 63 by 2.6 LSB RMS against 1.0 LSB for the rest
* (attenuator_ac and sine_crossings, ss_hot, extracted).
* 25 kohm in all: 936 MHz (A4) to 127 MHz (A32) at ss_hot, and the crossings n = 56 to 63
* at 1.0 LSB RMS against 0.9 LSB for the rest. Faster taps need more charge from VIN: the
* string draws 36 to 44 uA at 1.0 V (ss_hot to ff_cold), which in the 75 ohm source moves
* every transition up, by 0.29 to 0.36 LSB at VREFN and 0.46 to 0.56 LSB at VREFP over the
* corners (folders_dc).
* A tenth of the resistance, 20 kohm, reached 1024 MHz to 166 MHz but lost code 63 on the
* conversion ramp at tt: transition 63 lay 0.87 LSB above its place against the source, and
* the ramp's last sample lies 0.75 LSB above it. Holding it down by the tap fit at 20 or
* 22 kohm would leave 0.42 LSB or more of ring shift at the VIN node (the fit's linear
* model); at 25 kohm the fit holds it within 0.5 LSB at every corner, and folders_dc reads
* at most 0.32 LSB.
* Segments are w = 2u rppd, the kit's least width for precision. At one resistance a body's
* own capacitance grows with w squared: about 50 fF for this string, about 200 fF for
* w = 5u segments of the old lengths. On the routes of the 200 kohm drawing, at 20 kohm,
* 5u segments reached 985 MHz to 137 MHz and 2u segments 1045 MHz to 168 MHz.
* A4 gains least: its first segment carries the charge of every gate below it. A string of
* its own at the same total current speeds A4 and A8 but slows the other taps as much
* (Elmore sums of the tap loads), so only more current would speed it further.
* R = 129.22 ohm/um l + 35.0 ohm. The bottom is eleven segments, so that no body stands
* taller than a load in the layout.
* Fitted tap positions m of A4 ... A32 (sizing/top_taps.py, transition 63 at most 0.5 LSB
* above its place against the source): 3.522 8.682 12.771 17.400 19.400 24.896 29.989 33.892
xdivide4 VIN A4 VSS rppd w=2u l=3.70u
xdivide8 A4 A8 VSS rppd w=2u l=5.26u
xdivide12 A8 A12 VSS rppd w=2u l=3.89u
xdivide16 A12 A16 VSS rppd w=2u l=4.22u
xdivide20 A16 A20 VSS rppd w=2u l=1.60u
xdivide24 A20 A24 VSS rppd w=2u l=4.67u
xdivide28 A24 A28 VSS rppd w=2u l=4.06u
xdivide32 A28 A32 VSS rppd w=2u l=2.90u
xdivide_bottom0 A32 divide0 VSS rppd w=2u l=14.36u
xdivide_bottom1 divide0 divide1 VSS rppd w=2u l=14.36u
xdivide_bottom2 divide1 divide2 VSS rppd w=2u l=14.36u
xdivide_bottom3 divide2 divide3 VSS rppd w=2u l=14.36u
xdivide_bottom4 divide3 divide4 VSS rppd w=2u l=14.36u
xdivide_bottom5 divide4 divide5 VSS rppd w=2u l=14.36u
xdivide_bottom6 divide5 divide6 VSS rppd w=2u l=14.36u
xdivide_bottom7 divide6 divide7 VSS rppd w=2u l=14.36u
xdivide_bottom8 divide7 divide8 VSS rppd w=2u l=14.36u
xdivide_bottom9 divide8 divide9 VSS rppd w=2u l=14.36u
xdivide_bottom10 divide9 VSS VSS rppd w=2u l=14.36u

* Folder 0
xload0p VDD F0P VSS rppd w=8u l=15.0u
xload0n VDD F0N VSS rppd w=8u l=15.0u
* Pair on B32 below the range, VIN side on F0N
xf0b2in F0N VIN f0b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0b2ref F0P B32 f0b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0b2tc f0b2s VBC f0b2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0b2tb f0b2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B16 below the range, VIN side on F0P
xf0b1in F0P VIN f0b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0b1ref F0N B16 f0b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0b1tc f0b1s VBC f0b1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0b1tb f0b1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T0, VIN side on F0N
xf0k0in F0N VIN f0k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k0ref F0P T0 f0k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k0tc f0k0s VBC f0k0tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0k0tb f0k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T16, VIN side on F0P
xf0k1in F0P VIN f0k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k1ref F0N T16 f0k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k1tc f0k1s VBC f0k1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0k1tb f0k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T32, VIN side on F0N
xf0k2in F0N VIN f0k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k2ref F0P T32 f0k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k2tc f0k2s VBC f0k2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0k2tb f0k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T48, VIN side on F0P
xf0k3in F0P VIN f0k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k3ref F0N T48 f0k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k3tc f0k3s VBC f0k3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0k3tb f0k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T64, VIN side on F0N
xf0k4in F0N VIN f0k4s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k4ref F0P T64 f0k4s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0k4tc f0k4s VBC f0k4tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0k4tb f0k4tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 80 above the range, VIN side on F0P
xf0a1in F0P A16 f0a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0a1ref F0N T64 f0a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0a1tc f0a1s VBC f0a1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0a1tb f0a1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 96 above the range, VIN side on F0N
xf0a2in F0N A32 f0a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0a2ref F0P T64 f0a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf0a2tc f0a2s VBC f0a2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf0a2tb f0a2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4

* Folder 1
xload1p VDD F1P VSS rppd w=8u l=15.0u
xload1n VDD F1N VSS rppd w=8u l=15.0u
* Pair on B44 below the range, VIN side on F1P
xf1b3in F1P VIN f1b3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1b3ref F1N B44 f1b3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1b3tc f1b3s VBC f1b3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1b3tb f1b3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B28 below the range, VIN side on F1N
xf1b2in F1N VIN f1b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1b2ref F1P B28 f1b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1b2tc f1b2s VBC f1b2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1b2tb f1b2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B12 below the range, VIN side on F1P
xf1b1in F1P VIN f1b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1b1ref F1N B12 f1b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1b1tc f1b1s VBC f1b1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1b1tb f1b1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T4, VIN side on F1N
xf1k0in F1N VIN f1k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k0ref F1P T4 f1k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k0tc f1k0s VBC f1k0tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1k0tb f1k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T20, VIN side on F1P
xf1k1in F1P VIN f1k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k1ref F1N T20 f1k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k1tc f1k1s VBC f1k1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1k1tb f1k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T36, VIN side on F1N
xf1k2in F1N VIN f1k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k2ref F1P T36 f1k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k2tc f1k2s VBC f1k2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1k2tb f1k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T52, VIN side on F1P
xf1k3in F1P VIN f1k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k3ref F1N T52 f1k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1k3tc f1k3s VBC f1k3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1k3tb f1k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 68 above the range, VIN side on F1N
xf1a1in F1N A4 f1a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1a1ref F1P T64 f1a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1a1tc f1a1s VBC f1a1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1a1tb f1a1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 84 above the range, VIN side on F1P
xf1a2in F1P A20 f1a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1a2ref F1N T64 f1a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf1a2tc f1a2s VBC f1a2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf1a2tb f1a2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4

* Folder 2
xload2p VDD F2P VSS rppd w=8u l=15.0u
xload2n VDD F2N VSS rppd w=8u l=15.0u
* Pair on B40 below the range, VIN side on F2P
xf2b3in F2P VIN f2b3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2b3ref F2N B40 f2b3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2b3tc f2b3s VBC f2b3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2b3tb f2b3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B24 below the range, VIN side on F2N
xf2b2in F2N VIN f2b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2b2ref F2P B24 f2b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2b2tc f2b2s VBC f2b2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2b2tb f2b2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B8 below the range, VIN side on F2P
xf2b1in F2P VIN f2b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2b1ref F2N B8 f2b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2b1tc f2b1s VBC f2b1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2b1tb f2b1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T8, VIN side on F2N
xf2k0in F2N VIN f2k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k0ref F2P T8 f2k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k0tc f2k0s VBC f2k0tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2k0tb f2k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T24, VIN side on F2P
xf2k1in F2P VIN f2k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k1ref F2N T24 f2k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k1tc f2k1s VBC f2k1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2k1tb f2k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T40, VIN side on F2N
xf2k2in F2N VIN f2k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k2ref F2P T40 f2k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k2tc f2k2s VBC f2k2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2k2tb f2k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T56, VIN side on F2P
xf2k3in F2P VIN f2k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k3ref F2N T56 f2k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2k3tc f2k3s VBC f2k3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2k3tb f2k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 72 above the range, VIN side on F2N
xf2a1in F2N A8 f2a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2a1ref F2P T64 f2a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2a1tc f2a1s VBC f2a1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2a1tb f2a1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 88 above the range, VIN side on F2P
xf2a2in F2P A24 f2a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2a2ref F2N T64 f2a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf2a2tc f2a2s VBC f2a2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf2a2tb f2a2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4

* Folder 3
xload3p VDD F3P VSS rppd w=8u l=15.0u
xload3n VDD F3N VSS rppd w=8u l=15.0u
* Pair on B36 below the range, VIN side on F3P
xf3b3in F3P VIN f3b3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3b3ref F3N B36 f3b3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3b3tc f3b3s VBC f3b3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3b3tb f3b3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B20 below the range, VIN side on F3N
xf3b2in F3N VIN f3b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3b2ref F3P B20 f3b2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3b2tc f3b2s VBC f3b2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3b2tb f3b2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on B4 below the range, VIN side on F3P
xf3b1in F3P VIN f3b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3b1ref F3N B4 f3b1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3b1tc f3b1s VBC f3b1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3b1tb f3b1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T12, VIN side on F3N
xf3k0in F3N VIN f3k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k0ref F3P T12 f3k0s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k0tc f3k0s VBC f3k0tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3k0tb f3k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T28, VIN side on F3P
xf3k1in F3P VIN f3k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k1ref F3N T28 f3k1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k1tc f3k1s VBC f3k1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3k1tb f3k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T44, VIN side on F3N
xf3k2in F3N VIN f3k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k2ref F3P T44 f3k2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k2tc f3k2s VBC f3k2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3k2tb f3k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T60, VIN side on F3P
xf3k3in F3P VIN f3k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k3ref F3N T60 f3k3s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3k3tc f3k3s VBC f3k3tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3k3tb f3k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 76 above the range, VIN side on F3N
xf3a1in F3N A12 f3a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3a1ref F3P T64 f3a1s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3a1tc f3a1s VBC f3a1tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3a1tb f3a1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair for n = 92 above the range, VIN side on F3P
xf3a2in F3P A28 f3a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3a2ref F3N T64 f3a2s VSS sg13_lv_nmos w=60u l=0.2u ng=4
xf3a2tc f3a2s VBC f3a2tx VSS sg13_lv_nmos w=16u l=0.3u ng=2
xf3a2tb f3a2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4

.ends folders
