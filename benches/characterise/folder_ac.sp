Folders for the model: folder 3 node impedance, AC from VIN and the ladder coupling
* The core at n = 28 with the ring and every comparator attached, held in tracking by a low
* clock, as the folder_ac bench. First AC from VIN: the input's response against the source
* behind 75 ohm, and the mid tap T32 against the VIN node for the coupling into the ladder.
* Then an AC current into the F3 outputs, VIN's AC off, gives the folder node's differential
* impedance, as the folder_impedance bench. The response from VIN to F3 has no -3 dB point
* of its own: the compensation capacitor feeds VIN through to F3P.
.include @ROOT@/spice/core.spice

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm at n = 28
vin vin_source 0 dc @VIN_MID@ ac 1
rin vin_source VIN 75

* Core with every comparator in tracking
vclock clocksource 0 0
rclock clocksource clkin 50
xcore VIN refp_source refn_source clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

* Current into F3P out of F3N, for the impedance alone
iinject xcore.F3N xcore.F3P dc 0 ac 0

.options reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VIN xcore.F3P xcore.F3N xcore.T32
ac dec 20 @START@ @STOP@
let input = mag(v(VIN))
let tap = mag(v(xcore.T32) / v(VIN))
wrdata folder_ac.txt input tap

* Measure the folder node's differential impedance
alter @vin[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 @START@ @STOP@
let impedance_real = real(v(xcore.F3P) - v(xcore.F3N))
let impedance_imag = imag(v(xcore.F3P) - v(xcore.F3N))
wrdata node_impedance.txt impedance_real impedance_imag
.endc
.end
