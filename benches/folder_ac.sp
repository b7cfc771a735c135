* Folder 3 small-signal bandwidth

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source T64 2
rrefn refn_source T0 2
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 dc 0.825 ac 1
rin vin_source VIN 75

* Core
xbias ibias VBN vdd 0 bias
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

* Load with comparator inputs
* Stand-in: 30 fF per input side, the comparator's input budget, until the real
* comparators replace these capacitors.
cfine0p F0P 0 30f
cfine0n F0N 0 30f
cfine1p S1P 0 30f
cfine1n S1N 0 30f
cfine2p S2P 0 30f
cfine2n S2N 0 30f
cfine3p S3P 0 30f
cfine3n S3N 0 30f
cfine4p F1P 0 30f
cfine4n F1N 0 30f
cfine5p S5P 0 30f
cfine5n S5N 0 30f
cfine6p S6P 0 30f
cfine6n S6N 0 30f
cfine7p S7P 0 30f
cfine7n S7N 0 30f
cfine8p F2P 0 30f
cfine8n F2N 0 30f
cfine9p S9P 0 30f
cfine9n S9N 0 30f
cfine10p S10P 0 30f
cfine10n S10N 0 30f
cfine11p S11P 0 30f
cfine11n S11N 0 30f
cfine12p F3P 0 30f
cfine12n F3N 0 30f
cfine13p S13P 0 30f
cfine13n S13N 0 30f
cfine14p S14P 0 30f
cfine14n S14N 0 30f
cfine15p S15P 0 30f
cfine15n S15N 0 30f
ccoarse0in VIN 0 30f
ccoarse0ref T16 0 30f
ccoarse1in VIN 0 30f
ccoarse1ref T32 0 30f
ccoarse2in VIN 0 30f
ccoarse2ref T48 0 30f

.control
set num_threads=1
save VIN F3P F3N T32 T0 T64 vrefp#branch

* Measure the ladder resistance
op
let ladder_ohm = (v(T64) - v(T0)) / -i(vrefp)

* Sweep at the crossing n = 28
ac dec 40 1e6 1e10
let gain = mag(v(F3P) - v(F3N))
let gain_low = gain[0]
let corner_28 = gain_low / sqrt(2)
meas ac bw_28 when gain=corner_28 fall=1
let input = mag(v(VIN))
let corner_in = input[0] / sqrt(2)
meas ac input_bw when input=corner_in fall=1
let tap = mag(v(T32) / v(VIN))
meas ac feed_ratio find tap at=30e6
let gain_db = 20 * log10(gain_low)

* Sweep at the crossing n = 60
alter vin dc=1.025
ac dec 40 1e6 1e10
let gain = mag(v(F3P) - v(F3N))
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
