* Comparator
.subckt comparator INP INN CLK OUTP OUTN POP PON VBN VDD VSS

* First stage tail
* Three 10 uA units (w = 4u each, l = 2u) give 30 uA
xtail TAIL VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3

* First stage input pair
* 6.3 um2 a device, 1.6 mV of VT sigma, 2.2 mV for the pair, 15 uA a device.
* The folder bandwidth caps the area, and the folders' 60 um pairs took most of it: with
* this pair the extracted folders reach 632 MHz at their worst crossing at ss_hot
* (folder_ac in CI, commit 4d22fd3)
xinp FIRSTN INP TAIL VSS sg13_lv_nmos w=21u l=0.3u ng=2
xinn FIRSTP INN TAIL VSS sg13_lv_nmos w=21u l=0.3u ng=2

* Neutralise the pair's gate-drain overlap
* Half-width devices with source and drain on the opposite output carry the same overlap, so
* the Miller current of each input cancels; for a 4.2 um2 pair the input capacitance fell from
* 51 fF to 29 fF at ss_hot. Their channels stay off: the gate sits below the outputs plus a threshold.
xneutralp FIRSTP INP FIRSTP VSS sg13_lv_nmos w=10.5u l=0.13u ng=1
xneutraln FIRSTN INN FIRSTN VSS sg13_lv_nmos w=10.5u l=0.13u ng=1

* First stage loads
* About 15.5 kohm for a gain near 3.5. The stage then keeps about 180 MHz at every corner:
* with 20.7 kohm it fell to 150 MHz at ss, 1.32 V, 0 C, and the comparator bench decided a
* 1 mV input wrongly after a 100 mV step there and at ff with wcs rppd at 1.32 V
xloadp VDD FIRSTP VSS rppd w=0.5u l=30u
xloadn VDD FIRSTN VSS rppd w=0.5u l=30u

* First stage output wiring
* wire load estimate
cwirefirstp FIRSTP VSS 1f
* wire load estimate
cwirefirstn FIRSTN VSS 1f

* Second stage tail
xsecondtail SECONDTAIL VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3

* Second stage input pair
* 1.8 um2 a device; its 4.1 mV of pair sigma counts divided by the first stage's gain
xsecondp PON FIRSTP SECONDTAIL VSS sg13_lv_nmos w=6u l=0.3u ng=2
xsecondn POP FIRSTN SECONDTAIL VSS sg13_lv_nmos w=6u l=0.3u ng=2

* Second stage loads
* Same load as the first stage; the averaging ring joins these outputs, POP and PON.
* Preamp gain 14.5 at ss_hot and 22 at ss_cold, first-stage bandwidth about 200 MHz at
* ss_hot (comparator bench, schematic, with the 15.5 kohm first-stage loads)
xsecondloadp VDD POP VSS rppd w=0.5u l=40u
xsecondloadn VDD PON VSS rppd w=0.5u l=40u

* Preamp output wiring
* wire load estimate
cwirep POP VSS 1.5f
* wire load estimate
cwiren PON VSS 1.5f

* Latch clock switch
* A wider switch gives no faster regeneration at ss_cold
xlatchtail LTAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u

* Latch input pair
* 2 um2 a device, 2.8 mV sigma, which the preamp gain of 14.5 at ss_hot divides
xlatchp DA POP LTAIL VSS sg13_lv_nmos w=4u l=0.5u
xlatchn DB PON LTAIL VSS sg13_lv_nmos w=4u l=0.5u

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
