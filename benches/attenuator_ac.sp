* Attenuator tap bandwidth
* AC from the VIN node to each tap A4 ... A32 of the folders' attenuator, with VIN at
* 1.0 V, where every pair above the range is off on its tap side and about to switch.
* Each tap's response is divided by its own low-frequency ratio, so a4_bw_mhz and the
* rest are -3 dB points of the tap's lag behind VIN. The ring and every comparator are
* attached, held in tracking by a low clock, so that the pairs see their working loads.

.include $ROOT/spice/core.spice

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 dc 1.0 ac 1
rin vin_source VIN 75

* Core with the clock held low
vclock clocksource 0 0
rclock clocksource clkin 50
xcore VIN refp_source refn_source clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VIN vin#branch xcore.xfolders.a4 xcore.xfolders.a8 xcore.xfolders.a12 xcore.xfolders.a16
+ xcore.xfolders.a20 xcore.xfolders.a24 xcore.xfolders.a28 xcore.xfolders.a32

* Measure the input current and the tap ratios at 1.0 V
* The folders draw no gate current, so the source's current is the attenuator's.
op
let input_current_ua = -i(vin) * 1e6
echo "input_current_ua = $&input_current_ua"
foreach tap 4 8 12 16 20 24 28 32
  let ratio = v(xcore.xfolders.a$tap) / v(VIN)
  echo "a{$tap}_ratio = $&ratio"
end

* Sweep from far below the slowest tap's corner
ac dec 40 1e5 1e10
* A failed measure keeps its old value, so clear it and its figure first: a tap that never
* falls 3 dB then prints an error and no number
foreach tap 4 8 12 16 20 24 28 32
  unlet corner_hz bw_mhz
  let response = mag(v(xcore.xfolders.a$tap) / v(VIN))
  let relative = response / response[0]
  meas ac corner_hz when relative=0.70711 fall=1
  let bw_mhz = corner_hz / 1e6
  echo "a{$tap}_bw_mhz = $&bw_mhz"
end
let a4 = mag(v(xcore.xfolders.a4) / v(VIN))
let a32 = mag(v(xcore.xfolders.a32) / v(VIN))
wrdata attenuator_ac.txt a4 a32
.endc
.end
