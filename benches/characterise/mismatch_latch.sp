Latch mismatch for the model
* @COUNT@ separate comparators, each its own mismatch draw, decide once a clock period while
* a staircase steps their POP - PON (held by ideal sources) from @LOW_MV@ mV to @HIGH_MV@ mV.
* Each latch's flip point lies between the two steps whose decisions differ; the script
* places it by interpolating the two latch outputs while they are still small.

* Supply, bias and clock
vsupply vdd 0 {vdd}
vbottom vbn 0 @VBN@
vclock clk 0 pulse(0 {vdd} @EDGE@ 50p 50p @HIGH@ @PERIOD@)

* Inputs at the common mode; preamp outputs held by the staircase
vcm cm 0 @CM@
vpreamp preamp 0 @POP_CM@
vstaircase staircase 0 pwl(@STAIRCASE@)
estairp pop preamp staircase 0 0.5
estairn pon preamp staircase 0 -0.5

* Separate comparators
@INSTANCES@

* Use KLU and go straight to gmin stepping, which this many latches need
.options reltol=1e-3 klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @TIME_STEP@ @STOP@
wrdata mismatch_latch.txt @COLUMNS@
.endc
.end
