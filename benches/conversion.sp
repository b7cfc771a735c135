Conversion of a full-scale ramp
* A continuous ramp from VREFN to VREFP over 128 clock periods drives VIN through
* 75 ohm. The clock comes through 50 ohm with 50 ps edges. The first sampling
* edge is half a period after the ramp starts, so sample k is ideally code k // 2.
* The encoder runs in Verilator through d_cosim. Besides the codes and the supply
* currents the deck writes VIN, the buffered clock and the sixteen fine latch inputs
* (POP - PON after the averaging ring), from which the agreement bench locates the
* transitions; benches/conversion.py runs it with the corner's header and netlist.

.include $ROOT/spice/core.spice

* Supplies and references; IBIAS from its own source so that its power shows
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u

* Ramp from 20 ns to 1300 ns through 75 ohm
vramp ramp 0 pwl(0 {vrefn} 20n {vrefn} 1300n {vrefp} 1400n {vrefp})
rsource ramp vin 75

* Clock through 50 ohm, rising edges at 5 + 10 k ns, first sample at 25 ns
vclock clocksource 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clocksource clkin 50

* Reset the encoder for the first 12 ns
vreset resetsource 0 pwl(0 0 12n 0 12.05n {vdd})

* Converter core
xcore vin vrefp vrefn clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

* Bridges into the encoder, thresholds and delays from vdd
abits [resetsource clk coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] [resetbit clockbit coarsebit2 coarsebit1 coarsebit0 finebit15 finebit14 finebit13 finebit12 finebit11 finebit10 finebit9 finebit8 finebit7 finebit6 finebit5 finebit4 finebit3 finebit2 finebit1 finebit0] tobit
.model tobit adc_bridge(in_low={0.5*vdd - 0.01} in_high={0.5*vdd + 0.01} rise_delay=10p fall_delay=10p)

* Encoder
aencoder [resetbit clockbit coarsebit2 coarsebit1 coarsebit0 finebit15 finebit14 finebit13 finebit12 finebit11 finebit10 finebit9 finebit8 finebit7 finebit6 finebit5 finebit4 finebit3 finebit2 finebit1 finebit0] [ovrbit unrbit codebit5 codebit4 codebit3 codebit2 codebit1 codebit0] encoder
.model encoder d_cosim delay=10p simulation="$ROOT/build/cosim/encoder_cosim.so"

* Output bits back to voltages for the decoder
aout [ovrbit unrbit codebit5 codebit4 codebit3 codebit2 codebit1 codebit0] [ovr unr code5 code4 code3 code2 code1 code0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Loosen reltol to 1e-3 and let steps grow to 0.5 ns between edges for this long run:
* 1e-4 took 1.6 times the CPU time on 60 ns of an early core with behavioural stand-in
* folders, and 20 ps steps 2.4 times on 60 ns of this core
* Use KLU: the Sparse solver stopped at tt with 'timestep too small' at 245 ns, after a
* singular pivot on the attenuator's string, where KLU runs through. Trapezoidal steps took
* 0.69 of the CPU time, but an offset run at ss_cold stopped with 'timestep too small'
* under them, so the long runs keep gear
.options method=gear reltol=1e-3 klu
.control
set num_threads=1
save ovr unr code5 code4 code3 code2 code1 code0 vdd#branch vrefp#branch vbiassupply#branch
+ vin clk xcore.p0 xcore.n0 xcore.p1 xcore.n1 xcore.p2 xcore.n2 xcore.p3 xcore.n3
+ xcore.p4 xcore.n4 xcore.p5 xcore.n5 xcore.p6 xcore.n6 xcore.p7 xcore.n7
+ xcore.p8 xcore.n8 xcore.p9 xcore.n9 xcore.p10 xcore.n10 xcore.p11 xcore.n11
+ xcore.p12 xcore.n12 xcore.p13 xcore.n13 xcore.p14 xcore.n14 xcore.p15 xcore.n15
tran 500p 1315n
set wr_singlescale
set wr_vecnames
let ivdd = -vdd#branch
let ivrefp = -vrefp#branch
let iibias = -vbiassupply#branch
wrdata supply.txt ivdd ivrefp iibias

* Write the fine latch inputs with VIN and the buffered clock
let latch0 = v(xcore.p0) - v(xcore.n0)
let latch1 = v(xcore.p1) - v(xcore.n1)
let latch2 = v(xcore.p2) - v(xcore.n2)
let latch3 = v(xcore.p3) - v(xcore.n3)
let latch4 = v(xcore.p4) - v(xcore.n4)
let latch5 = v(xcore.p5) - v(xcore.n5)
let latch6 = v(xcore.p6) - v(xcore.n6)
let latch7 = v(xcore.p7) - v(xcore.n7)
let latch8 = v(xcore.p8) - v(xcore.n8)
let latch9 = v(xcore.p9) - v(xcore.n9)
let latch10 = v(xcore.p10) - v(xcore.n10)
let latch11 = v(xcore.p11) - v(xcore.n11)
let latch12 = v(xcore.p12) - v(xcore.n12)
let latch13 = v(xcore.p13) - v(xcore.n13)
let latch14 = v(xcore.p14) - v(xcore.n14)
let latch15 = v(xcore.p15) - v(xcore.n15)
wrdata latch.txt vin clk latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7
+ latch8 latch9 latch10 latch11 latch12 latch13 latch14 latch15
linearize ovr unr code5 code4 code3 code2 code1 code0
wrdata codes.txt ovr unr code5 code4 code3 code2 code1 code0
echo "conversion: wrote codes.txt, supply.txt and latch.txt"
.endc
.end
