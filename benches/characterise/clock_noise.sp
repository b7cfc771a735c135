Clock buffer for the model: noise at its switching point
* A copy of the clock buffer with 19 comparator clock pins of load, its input held where
* the output sits at mid-supply (found by the preamp deck's sweep). The default (Sparse)
* solver serves .noise; KLU breaks it.

* Supply and the input at the switching point
vsupply vdd 0 {vdd}
vswitch switchin 0 dc @SWITCH@ ac 1
xclocknoise switchin clocknoise vdd 0 clkbuf
* Stand-in for 19 comparator clock pins at 8 fF each, as the clkbuf bench
cpins clocknoise 0 152f

.options reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Keep the default save: .noise writes no spectrum under a save list
noise v(clocknoise) vswitch dec 10 @NOISE_START@ @NOISE_STOP@
setplot noise1
wrdata clock_noise.txt onoise_spectrum

* Confirm the bias on two points about it
dc vswitch @SWITCH@ @SWITCH_NEXT@ @SWITCH_STEP@
wrdata clock_bias.txt clocknoise
.endc
.end
