Clock edge and latch for the model: aperture and regeneration
* The clock buffer, driven through 50 ohm with 50 ps edges, clocks two comparators whose
* preamp outputs POP and PON are held by ideal sources about their common mode in tracking.
* One latch decides a constant small input; the other a slow ramp through zero near the
* edge. While both grow exponentially, their ratio places the latch's effective sampling
* instant (the centroid of its sensitivity), and the constant one's growth gives gm/C.

* Supply, bias and clock through 50 ohm
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
xbias ibias vbn vdd 0 bias
vclock clocksource 0 pulse(0 {vdd} @EDGE@ 50p 50p 4.95n 10n)
rclock clocksource clkin 50
xclkbuf clkin clk vdd 0 clkbuf
* Stand-in for the other 17 comparator clock pins at 8 fF each, as the clkbuf bench
cpins clk 0 136f

* Preamp outputs held about their common mode
vcm cm 0 @CM@
vpreamp preamp 0 @POP_CM@
vconstant constant 0 @STEP@
bramp ramp 0 v = @RATE@ * (time - @CENTRE@)
econstantp popc preamp constant 0 0.5
econstantn ponc preamp constant 0 -0.5
erampp popr preamp ramp 0 0.5
erampn ponr preamp ramp 0 -0.5
xconstant cm cm clk outpc outnc popc ponc vbn vdd 0 comparator
xramp cm cm clk outpr outnr popr ponr vbn vdd 0 comparator

.options reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clkin clk xconstant.oa xconstant.ob xramp.oa xramp.ob
tran @TIME_STEP@ @STOP@
wrdata clock.txt clkin clk xconstant.oa xconstant.ob xramp.oa xramp.ob
.endc
.end
