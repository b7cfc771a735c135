* Folding amplifier small-signal bandwidth at every in-range crossing

* Supplies and references
.include $ROOT/spice/core.spice
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm, VREFN plus the step of the crossing
vin vin_source 0 dc {vrefn} ac 1
vstep vin_step vin_source dc 0
rin vin_step VIN 75

* Core with every comparator attached, held in tracking by a low clock
vclock clocksource 0 0
rclock clocksource clkin 50
xcore VIN refp_source refn_source clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

* Use KLU: fifteen operating points and sweeps of the whole core
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VIN xcore.F0P xcore.F0N xcore.F1P xcore.F1N xcore.F2P xcore.F2N xcore.F3P xcore.F3N
+ xcore.T32 refp_source refn_source vrefp#branch

* Measure the ladder resistance and the LSB
op
let ladder_ohm = (v(refp_source) - v(refn_source)) / -i(vrefp)
let lsb = (v(refp_source) - v(refn_source)) / 64
echo "ladder_ohm = $&ladder_ohm"
wrdata folder_ac_op.txt ladder_ohm lsb
set lsb_volt = "$&lsb"

* Sweep every folder at each crossing n = 4 ... 60 of the source
* Each file holds all four folders' responses over the VIN node, so the post picks the
* folder whose crossing n is. Twenty points a decade read the worst crossing at ss_hot
* within 0.1 MHz of forty, in half the time.
foreach n 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60
  let step = $n * $lsb_volt
  alter vstep dc = $&step
  ac dec 20 1e6 1e10
  let ratio0 = (v(xcore.F0P) - v(xcore.F0N)) / v(VIN)
  let ratio1 = (v(xcore.F1P) - v(xcore.F1N)) / v(VIN)
  let ratio2 = (v(xcore.F2P) - v(xcore.F2N)) / v(VIN)
  let ratio3 = (v(xcore.F3P) - v(xcore.F3N)) / v(VIN)
  let real0 = real(ratio0)
  let imag0 = imag(ratio0)
  let real1 = real(ratio1)
  let imag1 = imag(ratio1)
  let real2 = real(ratio2)
  let imag2 = imag(ratio2)
  let real3 = real(ratio3)
  let imag3 = imag(ratio3)
  let input_real = real(v(VIN))
  let input_imag = imag(v(VIN))
  let tap = mag(v(xcore.T32) / v(VIN))
  wrdata folder_ac_{$n}.txt real0 imag0 real1 imag1 real2 imag2 real3 imag3 input_real input_imag tap
  destroy
end
.endc
.end
