* Clock buffer
.subckt clkbuf CLKIN CLK VDD VSS

* Sizes below are from sizing/clkbuf_sweep.py on the schematic at tt.

* Input stage, 30 fF on the 50 ohm source and fanout 3.8 into the output stage
xinputn MID CLKIN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
* PMOS 2.5 times wider to balance rise and fall
xinputp MID CLKIN VDD VDD sg13_lv_pmos w=12.5u l=0.13u ng=5

* Output stage at fanout 2.1, because fanout 4 gave 90 ps edges
xoutputn CLK MID VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8
* PMOS 2.5 times wider to balance rise and fall
xoutputp CLK MID VDD VDD sg13_lv_pmos w=50u l=0.13u ng=20

* Wire load estimate: 2 fF for each of 19 comparators plus 50 fF of trunk
cwire CLK VSS 88f

.ends clkbuf
