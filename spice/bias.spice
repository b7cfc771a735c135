* Bias mirror
.subckt bias IBIAS VBN VDD VSS

* Take the 20 uA input in two tail units
* The diode is the plain w = 4u l = 2u unit that every VBN tail scales, doubled.
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2

* Filter the gate line
* The gate line carries no DC current, so the rppd drops nothing; with the gate
* capacitor it holds VBN steady against comparator tail kickback (tau near 5 ns).
xfilter IBIAS VBN VSS rppd w=2u l=20u
xdecouple VSS VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2
.ends bias
