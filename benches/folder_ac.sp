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
save VIN xcore.F3P xcore.F3N xcore.T32 refp_source refn_source vrefp#branch

* Measure the ladder resistance
op
let ladder_ohm = (v(refp_source) - v(refn_source)) / -i(vrefp)

* Sweep at the crossing n = 28
ac dec 40 1e6 1e10
let gain = mag(v(xcore.F3P) - v(xcore.F3N))
let gain_low = gain[0]
let corner_28 = gain_low / sqrt(2)
meas ac bw_28 when gain=corner_28 fall=1
let input = mag(v(VIN))
let corner_in = input[0] / sqrt(2)
meas ac input_bw when input=corner_in fall=1
let tap = mag(v(xcore.T32) / v(VIN))
meas ac feed_ratio find tap at=30e6
let gain_db = 20 * log10(gain_low)

* Sweep at the crossing n = 60
alter vin dc=1.025
ac dec 40 1e6 1e10
let gain = mag(v(xcore.F3P) - v(xcore.F3N))
let corner_60 = gain[0] / sqrt(2)
meas ac bw_60 when gain=corner_60 fall=1

* Report the lower bandwidth
* Each analysis opens a new plot, so the first sweep's figures are named by their plot.
let bw_28_mhz = ac1.bw_28 / 1e6
let bw_60_mhz = bw_60 / 1e6
let bw_mhz = bw_28_mhz
if bw_60_mhz < bw_28_mhz
  let bw_mhz = bw_60_mhz
end
let gain_db = ac1.gain_db
let input_bw_mhz = ac1.input_bw / 1e6

* Take the feedthrough at the mid tap for a full-scale input, in LSB
let feedthrough_lsb = ac1.feed_ratio * 64

* Take the coupling capacitance from the paper's ladder model, Vmid/Vin = (pi/4) f R C
let ladder_ohm = op1.ladder_ohm
let coupling_pf = 4 * ac1.feed_ratio / (pi * 30e6 * ladder_ohm) * 1e12
echo "bw_mhz = $&bw_mhz"
echo "bw_28_mhz = $&bw_28_mhz"
echo "bw_60_mhz = $&bw_60_mhz"
echo "gain_db = $&gain_db"
echo "input_bw_mhz = $&input_bw_mhz"
echo "ladder_ohm = $&ladder_ohm"
echo "feedthrough_lsb = $&feedthrough_lsb"
echo "coupling_pf = $&coupling_pf"
.endc
.end
