Averaging ring for the model: response to one preamp input
* Sixteen comparators in tracking (clock low) on the averaging ring, every input at the
* common mode of the folders, and a small differential input swept at comparator 0 alone.
* The slope of each comparator's POP - PON against that input is the averaging response.

* Supply, bias and a low clock
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
xbias ibias vbn vdd 0 bias
vclock clk 0 0

* Inputs: comparator 0 about the common mode, the others at it
vcm cm 0 @CM@
vdelta delta 0 0
einp inp0 cm delta 0 0.5
einn inn0 cm delta 0 -0.5

* Fine comparators and their averaging ring
xfine0 inp0 inn0 clk fine0 fineb0 p0 n0 vbn vdd 0 comparator
xfine1 cm cm clk fine1 fineb1 p1 n1 vbn vdd 0 comparator
xfine2 cm cm clk fine2 fineb2 p2 n2 vbn vdd 0 comparator
xfine3 cm cm clk fine3 fineb3 p3 n3 vbn vdd 0 comparator
xfine4 cm cm clk fine4 fineb4 p4 n4 vbn vdd 0 comparator
xfine5 cm cm clk fine5 fineb5 p5 n5 vbn vdd 0 comparator
xfine6 cm cm clk fine6 fineb6 p6 n6 vbn vdd 0 comparator
xfine7 cm cm clk fine7 fineb7 p7 n7 vbn vdd 0 comparator
xfine8 cm cm clk fine8 fineb8 p8 n8 vbn vdd 0 comparator
xfine9 cm cm clk fine9 fineb9 p9 n9 vbn vdd 0 comparator
xfine10 cm cm clk fine10 fineb10 p10 n10 vbn vdd 0 comparator
xfine11 cm cm clk fine11 fineb11 p11 n11 vbn vdd 0 comparator
xfine12 cm cm clk fine12 fineb12 p12 n12 vbn vdd 0 comparator
xfine13 cm cm clk fine13 fineb13 p13 n13 vbn vdd 0 comparator
xfine14 cm cm clk fine14 fineb14 p14 n14 vbn vdd 0 comparator
xfine15 cm cm clk fine15 fineb15 p15 n15 vbn vdd 0 comparator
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
save p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11
+ p12 n12 p13 n13 p14 n14 p15 n15
dc vdelta -@DELTA@ @DELTA@ @DELTA@
wrdata averaging.txt p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10
+ p11 n11 p12 n12 p13 n13 p14 n14 p15 n15
.endc
.end
