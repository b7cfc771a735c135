Comparator for the model: lone preamp gain, poles and noise; clock buffer switching point
* A lone (coarse) comparator in tracking (clock low) with a differential input about the
* folders' common mode: DC gain, AC for its poles, and .noise for its output noise. A copy
* of the clock buffer with 19 comparator clock pins of load is swept at DC to find its
* switching point. The default (Sparse) solver serves .noise; KLU breaks it.

* Supply, bias and a low clock
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
xbias ibias vbn vdd 0 bias
vclock clk 0 0

* Lone comparator about the common mode
vcm cm 0 @CM@
vdelta delta 0 dc 0 ac 1
einp inp cm delta 0 0.5
einn inn cm delta 0 -0.5
xlone inp inn clk outp outn pop pon vbn vdd 0 comparator

* Clock buffer copy on a DC input
* Stand-in for 19 comparator clock pins at 8 fF each, as the clkbuf bench
vswitch switchin 0 0
xclocknoise switchin clocknoise vdd 0 clkbuf
cpins clocknoise 0 152f

.options reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Keep the default save: .noise writes no spectrum under a save list

* Write the output noise spectrum
noise v(pop,pon) vdelta dec 10 @NOISE_START@ @NOISE_STOP@
setplot noise1
wrdata preamp_noise.txt onoise_spectrum

* Measure the DC gain and the common mode at the preamp outputs
dc vdelta -@DELTA@ @DELTA@ @DELTA@
wrdata preamp_dc.txt pop pon

* Measure the preamp's response
ac dec 20 @AC_START@ @AC_STOP@
let response_real = real(v(pop) - v(pon))
let response_imag = imag(v(pop) - v(pon))
wrdata preamp_ac.txt response_real response_imag

* Sweep the clock buffer copy through its switching point
dc vswitch 0 @VDD@ @SWITCH_STEP@
wrdata clock_dc.txt clocknoise
.endc
.end
