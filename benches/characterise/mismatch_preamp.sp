Comparator preamp mismatch for the model
* @COUNT@ separate comparators in tracking (clock low), each its own mismatch draw, with
* their inputs at the folders' common mode and then at a small differential input: each
* preamp's offset is its POP - PON at zero input over its own gain.

* Supply, bias and a low clock
vsupply vdd 0 {vdd}
vbottom vbn 0 @VBN@
vclock clk 0 0

* Inputs shared by all
vcm cm 0 @CM@
vdifference difference 0 0
einp inp cm difference 0 0.5
einn inn cm difference 0 -0.5

* Separate comparators
@INSTANCES@

* Use KLU and go straight to gmin stepping, which this many latches need
.options reltol=1e-3 klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
dc vdifference 0 @DELTA@ @DELTA@
wrdata mismatch_preamp.txt @COLUMNS@
.endc
.end
