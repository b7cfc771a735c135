* Folder 3 small-signal bandwidth

* Supplies and references
.include $ROOT/spice/core.spice
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 dc 0.825 ac 1
rin vin_source VIN 75

* Core with every comparator attached, held in tracking by a low clock
vclock clocksource 0 0
rclock clocksource clkin 50
xcore VIN refp_source refn_source clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VIN xcore.F3P xcore.F3N xcore.T32 refp_source refn_source vrefp#branch

* Measure the ladder resistance
op
let ladder_ohm = (v(refp_source) - v(refn_source)) / -i(vrefp)
echo "ladder_ohm = $&ladder_ohm"
wrdata folder_ac_op.txt ladder_ohm

* Sweep at the crossing n = 28
ac dec 40 1e6 1e10
let gain = mag(v(xcore.F3P) - v(xcore.F3N))
let input = mag(v(VIN))
let tap = mag(v(xcore.T32) / v(VIN))
wrdata folder_ac_28.txt gain input tap

* Sweep at the crossing n = 60
alter vin dc=1.025
ac dec 40 1e6 1e10
let gain = mag(v(xcore.F3P) - v(xcore.F3N))
wrdata folder_ac_60.txt gain
.endc
.end
