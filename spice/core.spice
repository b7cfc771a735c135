* Ditvane core
* Top level of the analog blocks. The encoder runs in the bench through d_cosim,
* so the comparator outputs and the buffered clock are ports.
.subckt core VIN VREFP VREFN CLKIN IBIAS FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2 CLK VDD VSS

* Reference ladder; its T0 and T64 are the VREFN and VREFP nets
xladder VREFP VREFN VREFN T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 VREFP
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 VSS ladder

* Folding amplifiers
xfolders VIN VREFN T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 VREFP
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 F0P F0N F1P F1N F2P F2N F3P F3N VBN VDD VSS folders

* Tail-charge compensation of the folders
xcompensation VIN F0P F0N F1P F1N F2P F2N F3P F3N compensation

* Route loads of the folder outputs and the VIN trunk
* Wire load estimates until the top level is drawn
cwirevin VIN VSS 50f
cwire0p F0P VSS 20f
cwire0n F0N VSS 20f
cwire1p F1P VSS 20f
cwire1n F1N VSS 20f
cwire2p F2P VSS 20f
cwire2n F2N VSS 20f
cwire3p F3P VSS 20f
cwire3n F3N VSS 20f

* Interpolation ring; S_4j is the folder node F_j itself
xinterp F0P F0N F1P F1N F2P F2N F3P F3N F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N VSS interp

* Fine comparators on the ring
xfine0 F0P F0N CLK FINE0 FINEB0 P0 N0 VBN VDD VSS comparator
xfine1 S1P S1N CLK FINE1 FINEB1 P1 N1 VBN VDD VSS comparator
xfine2 S2P S2N CLK FINE2 FINEB2 P2 N2 VBN VDD VSS comparator
xfine3 S3P S3N CLK FINE3 FINEB3 P3 N3 VBN VDD VSS comparator
xfine4 F1P F1N CLK FINE4 FINEB4 P4 N4 VBN VDD VSS comparator
xfine5 S5P S5N CLK FINE5 FINEB5 P5 N5 VBN VDD VSS comparator
xfine6 S6P S6N CLK FINE6 FINEB6 P6 N6 VBN VDD VSS comparator
xfine7 S7P S7N CLK FINE7 FINEB7 P7 N7 VBN VDD VSS comparator
xfine8 F2P F2N CLK FINE8 FINEB8 P8 N8 VBN VDD VSS comparator
xfine9 S9P S9N CLK FINE9 FINEB9 P9 N9 VBN VDD VSS comparator
xfine10 S10P S10N CLK FINE10 FINEB10 P10 N10 VBN VDD VSS comparator
xfine11 S11P S11N CLK FINE11 FINEB11 P11 N11 VBN VDD VSS comparator
xfine12 F3P F3N CLK FINE12 FINEB12 P12 N12 VBN VDD VSS comparator
xfine13 S13P S13N CLK FINE13 FINEB13 P13 N13 VBN VDD VSS comparator
xfine14 S14P S14N CLK FINE14 FINEB14 P14 N14 VBN VDD VSS comparator
xfine15 S15P S15N CLK FINE15 FINEB15 P15 N15 VBN VDD VSS comparator

* Averaging ring on the fine preamps
xaverage P0 N0 P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 P9 N9 P10 N10 P11 N11 P12 N12 P13 N13 P14 N14 P15 N15 VSS avgring

* Coarse comparators on VIN against the segment taps
xcoarse0 VIN T16 CLK COARSE0 COARSEB0 COARSEP0 COARSEN0 VBN VDD VSS comparator
xcoarse1 VIN T32 CLK COARSE1 COARSEB1 COARSEP1 COARSEN1 VBN VDD VSS comparator
xcoarse2 VIN T48 CLK COARSE2 COARSEB2 COARSEP2 COARSEN2 VBN VDD VSS comparator

* Clock buffer and bias
xclock CLKIN CLK VDD VSS clkbuf
xbias IBIAS VBN VDD VSS bias
.ends core
