* Folder and ring DC crossings

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source T64 2
rrefn refn_source T0 2
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 0.8
rin vin_source VIN 75

* Core
xbias ibias VBN vdd 0 bias
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

* Use KLU: at tt and ff_hot it gave the same crossings as the Sparse solver in less time
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsupply#branch vrefp#branch vdd VIN T0 T64 F0P F0N F1P F1N F2P F2N F3P F3N S1P S1N S2P S2N S3P S3N S5P S5N S6P S6N S7P S7N
+ S9P S9N S10P S10N S11P S11N S13P S13N S14P S14N S15P S15N

* Measure supply power at mid range
op
let folders_mw = -i(vsupply) * v(vdd) * 1e3
let ladder_mw = -i(vrefp) * v(vdd) * 1e3
echo "folders_power_mw = $&folders_mw"
echo "ladder_power_mw = $&ladder_mw"

* Sweep VIN slowly over the range
dc vin 0.62 1.08 0.5m
wrdata folders_dc.txt vdd VIN T0 T64 F0P F0N F1P F1N F2P F2N F3P F3N S1P S1N S2P S2N S3P S3N
+ S5P S5N S6P S6N S7P S7N S9P S9N S10P S10N S11P S11N S13P S13N S14P S14N S15P S15N

* Repeat the sweep with the supply at 1.20 V
alter vsupply dc=1.2
dc vin 0.62 1.08 0.5m
wrdata folders_dc_1v20.txt vdd VIN T0 T64 F0P F0N F1P F1N F2P F2N F3P F3N
.endc
.end
