* Comparator
.subckt comparator INP INN CLK OUTP OUTN POP PON VBN VDD VSS

* Preamp tail
* Three 10 uA units (w = 4u each, l = 2u) give 30 uA, the preamp's share of 40 uA
xtail TAIL VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3

* Preamp input pair
* w = 5u, l = 0.3u gives gm/ID 17 at 15 uA (256 uS); input capacitance caps the width
xinp PON INP TAIL VSS sg13_lv_nmos w=5u l=0.3u ng=2
xinn POP INN TAIL VSS sg13_lv_nmos w=5u l=0.3u ng=2

* Preamp loads
* About 20.7 kohm for a gain near 4 with the pair's 15 uS of gds and a drop of 0.3 V
* Narrow poly keeps the load's own capacitance near 3 fF
xloadp VDD POP VSS rppd w=0.5u l=40u
xloadn VDD PON VSS rppd w=0.5u l=40u

* Preamp output wiring
* wire load estimate
cwirep POP VSS 1.5f
* wire load estimate
cwiren PON VSS 1.5f

* Latch clock switch
* A wider switch gives no faster regeneration at ss_cold
xlatchtail LTAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u

* Latch input pair
* Small, because its gate overlap loads the preamp; 8.2 mV sigma per device, which the preamp gain divides
xlatchp DA POP LTAIL VSS sg13_lv_nmos w=1.5u l=0.15u
xlatchn DB PON LTAIL VSS sg13_lv_nmos w=1.5u l=0.15u

* Cross-coupled inverters
* Minimum length; widths set for gm/C above 1e10 /s at ss_cold, two fingers to halve the drain load
xregnp OA OB DA VSS sg13_lv_nmos w=4u l=0.13u ng=2
xregnn OB OA DB VSS sg13_lv_nmos w=4u l=0.13u ng=2
xregpp OA OB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xregpn OB OA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* Reset switches
* Precharge both output and both inner nodes to VDD, so no charge of the last decision survives
* Small, because the reset has half a period
xresetoa OA CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xresetob OB CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xresetda DA CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xresetdb DB CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* Latch output wiring
* wire load estimate
cwireoa OA VSS 1f
* wire load estimate
cwireob OB VSS 1f

* Latch output buffers
* Equal inverters give OA and OB the same load whatever the SR latch holds. A NAND latch on
* OA and OB would load them unequally by its state and make the latch favour its last decision.
xbufnset SET OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbufpset SET OA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbufnreset RESET OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbufpreset RESET OB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SR latch, OUTP side
* NOR pair: SET and RESET are low during the reset phase, so the outputs hold
xoutpna OUTP RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoutpnb OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoutppa OUTPMID RESET VDD VDD sg13_lv_pmos w=1u l=0.13u
xoutppb OUTP OUTN OUTPMID VDD sg13_lv_pmos w=1u l=0.13u

* SR latch, OUTN side
xoutnna OUTN SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoutnnb OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoutnpa OUTNMID SET VDD VDD sg13_lv_pmos w=1u l=0.13u
xoutnpb OUTN OUTP OUTNMID VDD sg13_lv_pmos w=1u l=0.13u

.ends comparator
