Folders for the model: folder 3 AC from the VIN node and the ladder coupling
* AC from VIN to folder 3 at n = 28 with the ring and every comparator attached, held in
* tracking by a low clock, as the folder_ac bench. The folder's response is taken against
* the VIN node, the input's against the source behind 75 ohm, and the mid tap T32 against
* the VIN node for the coupling into the ladder.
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

.options reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VIN xcore.F3P xcore.F3N xcore.T32
ac dec 20 @START@ @STOP@
let folder = mag((v(xcore.F3P) - v(xcore.F3N)) / v(VIN))
let source = mag(v(xcore.F3P) - v(xcore.F3N))
let input = mag(v(VIN))
let tap = mag(v(xcore.T32) / v(VIN))
wrdata folder_ac.txt folder source input tap
.endc
.end
