Folder 3 node impedance and transconductance
* Splits the bandwidth of folder 3 at n = 28 into the node's own pole and the
* frequency response of the folder's transconductance. An AC current into the
* F3 pair gives the node impedance with the ring and every comparator attached;
* an AC input on VIN then gives the gain, and gain over impedance the
* transconductance.

.include $ROOT/spice/core.spice

* Supplies, references and bias
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm at the crossing n = 28
vin vin_source 0 dc 0.825 ac 0
rin vin_source VIN 75

* Core with every comparator held in tracking by a low clock
vclock clocksource 0 0
rclock clocksource clkin 50
xcore VIN refp_source refn_source clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

* Current into the folder 3 outputs
iinject xcore.F3N xcore.F3P dc 0 ac 1

.control
set num_threads=1
save VIN xcore.F3P xcore.F3N

* Measure the node impedance
ac dec 40 1e6 1e10
let impedance = mag(v(xcore.F3P) - v(xcore.F3N))
meas ac node_ohm find impedance at=1e6
let half = node_ohm/sqrt(2)
meas ac node_pole_hz when impedance=half
let node_ff = 1e15/(2*pi*node_pole_hz*node_ohm)
echo "node_ff = $&node_ff"

* Measure the gain from VIN and the transconductance
alter iinject ac=0
alter vin ac=1
ac dec 40 1e6 1e10
let gain = mag(v(xcore.F3P) - v(xcore.F3N))
let transconductance = gain/ac1.impedance
meas ac gain_dc find gain at=1e6
meas ac gm_dc find transconductance at=1e6
let half = gain_dc/sqrt(2)
meas ac gain_pole_hz when gain=half
let gm_relative = transconductance/gm_dc
meas ac gm_300mhz find gm_relative at=3e8
meas ac gm_600mhz find gm_relative at=6e8
let gm_dc_us = gm_dc*1e6
echo "gm_dc_us = $&gm_dc_us"
.endc
.end
