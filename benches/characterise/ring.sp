Interpolation ring for the model: DC weights and node delays
* The interp cell with a comparator in tracking (clock low) on each of its 16 nodes and the
* averaging ring on their preamp outputs. Ideal sources drive the F ports differentially
* about the folders' common mode. The model takes a node between F_j and F_j+1 from those two
* alone, so two runs, F0 and F2 driven and then F1 and F3, give every weight and delay. The
* AC at 0 Hz gives the DC weights, and 100 to 300 MHz the delays.

* Supply, bias and a low clock
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
xbias ibias vbn vdd 0 bias
vclock clk 0 0

* Drive each F port about the common mode
vcm cm 0 @CM@
vu0 u0 0 dc 0 ac 1
vu1 u1 0 dc 0 ac 0
vu2 u2 0 dc 0 ac 1
vu3 u3 0 dc 0 ac 0
ef0p F0P cm u0 0 0.5
ef0n F0N cm u0 0 -0.5
ef1p F1P cm u1 0 0.5
ef1n F1N cm u1 0 -0.5
ef2p F2P cm u2 0 0.5
ef2n F2N cm u2 0 -0.5
ef3p F3P cm u3 0 0.5
ef3n F3N cm u3 0 -0.5

* Ring; S_4j is F_j itself
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

* Fine comparators and their averaging ring
xfine0 F0P F0N clk fine0 fineb0 p0 n0 vbn vdd 0 comparator
xfine1 S1P S1N clk fine1 fineb1 p1 n1 vbn vdd 0 comparator
xfine2 S2P S2N clk fine2 fineb2 p2 n2 vbn vdd 0 comparator
xfine3 S3P S3N clk fine3 fineb3 p3 n3 vbn vdd 0 comparator
xfine4 F1P F1N clk fine4 fineb4 p4 n4 vbn vdd 0 comparator
xfine5 S5P S5N clk fine5 fineb5 p5 n5 vbn vdd 0 comparator
xfine6 S6P S6N clk fine6 fineb6 p6 n6 vbn vdd 0 comparator
xfine7 S7P S7N clk fine7 fineb7 p7 n7 vbn vdd 0 comparator
xfine8 F2P F2N clk fine8 fineb8 p8 n8 vbn vdd 0 comparator
xfine9 S9P S9N clk fine9 fineb9 p9 n9 vbn vdd 0 comparator
xfine10 S10P S10N clk fine10 fineb10 p10 n10 vbn vdd 0 comparator
xfine11 S11P S11N clk fine11 fineb11 p11 n11 vbn vdd 0 comparator
xfine12 F3P F3N clk fine12 fineb12 p12 n12 vbn vdd 0 comparator
xfine13 S13P S13N clk fine13 fineb13 p13 n13 vbn vdd 0 comparator
xfine14 S14P S14N clk fine14 fineb14 p14 n14 vbn vdd 0 comparator
xfine15 S15P S15N clk fine15 fineb15 p15 n15 vbn vdd 0 comparator
xaverage p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11
+ p12 n12 p13 n13 p14 n14 p15 n15 0 avgring

* Start the preamp outputs at their common mode
* Without it the operating point needs gmin stepping through the averaging ring
.nodeset @NODESET@

.options reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save F0P F0N F1P F1N F2P F2N F3P F3N S1P S1N S2P S2N S3P S3N S5P S5N S6P S6N S7P S7N
+ S9P S9N S10P S10N S11P S11N S13P S13N S14P S14N S15P S15N

* Drive F0 and F2
ac lin 4 0 @TOP@
@SIGNALS@
wrdata ring_even.txt @COLUMNS@

* Drive F1 and F3
alter @vu0[acmag] = 0
alter @vu2[acmag] = 0
alter @vu1[acmag] = 1
alter @vu3[acmag] = 1
ac lin 4 0 @TOP@
@SIGNALS@
wrdata ring_odd.txt @COLUMNS@
.endc
.end
