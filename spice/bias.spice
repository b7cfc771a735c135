* Bias mirror
.subckt bias IBIAS VBN VDD VSS
* Diode of the 10 uA tail unit (w = 4u, l = 2u), doubled for the 20 uA input
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* Wire the gate line straight through
rwire IBIAS VBN 1
.ends bias
