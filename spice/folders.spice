* Folding amplifiers
.subckt folders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 F0P F0N F1P F1N F2P F2N F3P F3N VBN VDD VSS

* Bias the tail cascodes
* VBC is one long diode above ground, so every tail bottom sits near VDS = 0.22 V (tt) to
* 0.27 V (ss_hot) and the tails need about 0.3 V in all. A 10 uA unit mirrored through
* the PMOS pair feeds the diode; the 10u x 10u gate capacitor holds VBC still.
xcasref pref VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xcasmirror pref pref VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xcassource VBC pref VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xcasdiode VBC VBC VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xcasfilter VSS VBC VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* Sizes shared by all folders
* Pairs: w = 48u l = 0.2u ng = 4, about 0.9 uA/um per device at a crossing for gm/ID
* 24 at tt (21 at ss_hot). Four 12 um fingers leave less drain capacitance than eight: the
* folder_ac deck at ss_hot read 606 MHz against 558 MHz with ng = 8 (schematic, 370 ohm ring).
* Pair offset from VT alone is 1.8 mV (3.9 mV um / sqrt(9.6 um2) per device, two devices),
* 4.4 mV at the input after the 1/S_f of the fold at 85 C, before ring averaging.
* Tails: eight 10 uA units (bottom w = 32u l = 2u on VBN) under a w = 64u l = 2u cascode,
* about 87 uA. The tail moves about 0.6% from VDS 0.4 V to 0.9 V and 1.1 to 2.6% from 0.3 V
* (sizing/tail_sweep.py), short of 0.2%: the l = 2u bottom has little output resistance.
* Loads: rppd w = 8u l = 30.5u, 1.0 kohm, 0.1% sigma each; three tails drop 0.3 V at ss_hot.
* Edge pairs and balance devices keep the pair's current density: widths and tails scale by
* the ratio in their comment, fitted by sizing/edge_fit.py and checked by folders_dc.

* Folder 0
xload0p VDD F0P VSS rppd w=8u l=30.5u
xload0n VDD F0N VSS rppd w=8u l=30.5u
* Pair on T0, VIN side on F0N
xf0k0in F0N VIN f0k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k0ref F0P T0 f0k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k0tc f0k0s VBC f0k0tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf0k0tb f0k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T16, VIN side on F0P
xf0k1in F0P VIN f0k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k1ref F0N T16 f0k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k1tc f0k1s VBC f0k1tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf0k1tb f0k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T32, VIN side on F0N
xf0k2in F0N VIN f0k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k2ref F0P T32 f0k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k2tc f0k2s VBC f0k2tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf0k2tb f0k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T48, VIN side on F0P
xf0k3in F0P VIN f0k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k3ref F0N T48 f0k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k3tc f0k3s VBC f0k3tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf0k3tb f0k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T64, VIN side on F0N
xf0k4in F0N VIN f0k4s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k4ref F0P T64 f0k4s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf0k4tc f0k4s VBC f0k4tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf0k4tb f0k4tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Edge pair on T0 for the missing pair below the range, 0.156 of a pair
xf0loin F0P VIN f0los VSS sg13_lv_nmos w=7.49u l=0.2u ng=1
xf0loref F0N T0 f0los VSS sg13_lv_nmos w=7.49u l=0.2u ng=1
xf0lotc f0los VBC f0lotx VSS sg13_lv_nmos w=9.98u l=2u ng=1
xf0lotb f0lotx VBN VSS VSS sg13_lv_nmos w=4.99u l=2u ng=1
* Edge pair on T64 for the missing pair above the range, 0.158 of a pair
xf0hiin F0P VIN f0his VSS sg13_lv_nmos w=7.58u l=0.2u ng=1
xf0hiref F0N T64 f0his VSS sg13_lv_nmos w=7.58u l=0.2u ng=1
xf0hitc f0his VBC f0hitx VSS sg13_lv_nmos w=10.11u l=2u ng=1
xf0hitb f0hitx VBN VSS VSS sg13_lv_nmos w=5.06u l=2u ng=1

* Folder 1
xload1p VDD F1P VSS rppd w=8u l=30.5u
xload1n VDD F1N VSS rppd w=8u l=30.5u
* Pair on T4, VIN side on F1N
xf1k0in F1N VIN f1k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k0ref F1P T4 f1k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k0tc f1k0s VBC f1k0tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf1k0tb f1k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T20, VIN side on F1P
xf1k1in F1P VIN f1k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k1ref F1N T20 f1k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k1tc f1k1s VBC f1k1tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf1k1tb f1k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T36, VIN side on F1N
xf1k2in F1N VIN f1k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k2ref F1P T36 f1k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k2tc f1k2s VBC f1k2tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf1k2tb f1k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T52, VIN side on F1P
xf1k3in F1P VIN f1k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k3ref F1N T52 f1k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf1k3tc f1k3s VBC f1k3tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf1k3tb f1k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Edge pair on T0 for the missing pair below the range, 0.225 of a pair
xf1loin F1P VIN f1los VSS sg13_lv_nmos w=10.8u l=0.2u ng=2
xf1loref F1N T0 f1los VSS sg13_lv_nmos w=10.8u l=0.2u ng=2
xf1lotc f1los VBC f1lotx VSS sg13_lv_nmos w=14.4u l=2u ng=2
xf1lotb f1lotx VBN VSS VSS sg13_lv_nmos w=7.2u l=2u ng=1
* Edge pair on T64 for the missing pair above the range, 0.551 of a pair
xf1hiin F1N VIN f1his VSS sg13_lv_nmos w=26.45u l=0.2u ng=4
xf1hiref F1P T64 f1his VSS sg13_lv_nmos w=26.45u l=0.2u ng=4
xf1hitc f1his VBC f1hitx VSS sg13_lv_nmos w=35.26u l=2u ng=4
xf1hitb f1hitx VBN VSS VSS sg13_lv_nmos w=17.63u l=2u ng=2
* Balance current on F1P, 0.225 of a tail; the VSS-gated twin matches F1N's drain
xf1balance F1P T48 f1bals VSS sg13_lv_nmos w=10.8u l=0.2u ng=2
xf1dummy F1N VSS f1bals VSS sg13_lv_nmos w=10.8u l=0.2u ng=2
xf1baltc f1bals VBC f1baltx VSS sg13_lv_nmos w=14.4u l=2u ng=2
xf1baltb f1baltx VBN VSS VSS sg13_lv_nmos w=7.2u l=2u ng=1

* Folder 2
xload2p VDD F2P VSS rppd w=8u l=30.5u
xload2n VDD F2N VSS rppd w=8u l=30.5u
* Pair on T8, VIN side on F2N
xf2k0in F2N VIN f2k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k0ref F2P T8 f2k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k0tc f2k0s VBC f2k0tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf2k0tb f2k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T24, VIN side on F2P
xf2k1in F2P VIN f2k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k1ref F2N T24 f2k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k1tc f2k1s VBC f2k1tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf2k1tb f2k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T40, VIN side on F2N
xf2k2in F2N VIN f2k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k2ref F2P T40 f2k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k2tc f2k2s VBC f2k2tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf2k2tb f2k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T56, VIN side on F2P
xf2k3in F2P VIN f2k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k3ref F2N T56 f2k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf2k3tc f2k3s VBC f2k3tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf2k3tb f2k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Edge pair on T0 for the missing pair below the range, 0.339 of a pair
xf2loin F2P VIN f2los VSS sg13_lv_nmos w=16.27u l=0.2u ng=3
xf2loref F2N T0 f2los VSS sg13_lv_nmos w=16.27u l=0.2u ng=3
xf2lotc f2los VBC f2lotx VSS sg13_lv_nmos w=21.7u l=2u ng=3
xf2lotb f2lotx VBN VSS VSS sg13_lv_nmos w=10.85u l=2u ng=1
* Edge pair on T64 for the missing pair above the range, 0.376 of a pair
xf2hiin F2N VIN f2his VSS sg13_lv_nmos w=18.05u l=0.2u ng=3
xf2hiref F2P T64 f2his VSS sg13_lv_nmos w=18.05u l=0.2u ng=3
xf2hitc f2his VBC f2hitx VSS sg13_lv_nmos w=24.06u l=2u ng=3
xf2hitb f2hitx VBN VSS VSS sg13_lv_nmos w=12.03u l=2u ng=2
* Balance current on F2P, 0.282 of a tail; the VSS-gated twin matches F2N's drain
xf2balance F2P T48 f2bals VSS sg13_lv_nmos w=13.54u l=0.2u ng=2
xf2dummy F2N VSS f2bals VSS sg13_lv_nmos w=13.54u l=0.2u ng=2
xf2baltc f2bals VBC f2baltx VSS sg13_lv_nmos w=18.05u l=2u ng=2
xf2baltb f2baltx VBN VSS VSS sg13_lv_nmos w=9.02u l=2u ng=1

* Folder 3
xload3p VDD F3P VSS rppd w=8u l=30.5u
xload3n VDD F3N VSS rppd w=8u l=30.5u
* Pair on T12, VIN side on F3N
xf3k0in F3N VIN f3k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k0ref F3P T12 f3k0s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k0tc f3k0s VBC f3k0tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf3k0tb f3k0tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T28, VIN side on F3P
xf3k1in F3P VIN f3k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k1ref F3N T28 f3k1s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k1tc f3k1s VBC f3k1tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf3k1tb f3k1tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T44, VIN side on F3N
xf3k2in F3N VIN f3k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k2ref F3P T44 f3k2s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k2tc f3k2s VBC f3k2tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf3k2tb f3k2tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Pair on T60, VIN side on F3P
xf3k3in F3P VIN f3k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k3ref F3N T60 f3k3s VSS sg13_lv_nmos w=48u l=0.2u ng=4
xf3k3tc f3k3s VBC f3k3tx VSS sg13_lv_nmos w=64u l=2u ng=8
xf3k3tb f3k3tx VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4
* Edge pair on T0 for the missing pair below the range, 0.531 of a pair
xf3loin F3P VIN f3los VSS sg13_lv_nmos w=25.49u l=0.2u ng=4
xf3loref F3N T0 f3los VSS sg13_lv_nmos w=25.49u l=0.2u ng=4
xf3lotc f3los VBC f3lotx VSS sg13_lv_nmos w=33.98u l=2u ng=4
xf3lotb f3lotx VBN VSS VSS sg13_lv_nmos w=16.99u l=2u ng=2
* Edge pair on T64 for the missing pair above the range, 0.241 of a pair
xf3hiin F3N VIN f3his VSS sg13_lv_nmos w=11.57u l=0.2u ng=2
xf3hiref F3P T64 f3his VSS sg13_lv_nmos w=11.57u l=0.2u ng=2
xf3hitc f3his VBC f3hitx VSS sg13_lv_nmos w=15.42u l=2u ng=2
xf3hitb f3hitx VBN VSS VSS sg13_lv_nmos w=7.71u l=2u ng=1
* Balance current on F3P, 0.241 of a tail; the VSS-gated twin matches F3N's drain
xf3balance F3P T48 f3bals VSS sg13_lv_nmos w=11.57u l=0.2u ng=2
xf3dummy F3N VSS f3bals VSS sg13_lv_nmos w=11.57u l=0.2u ng=2
xf3baltc f3bals VBC f3baltx VSS sg13_lv_nmos w=15.42u l=2u ng=2
xf3baltb f3baltx VBN VSS VSS sg13_lv_nmos w=7.71u l=2u ng=1

.ends folders
