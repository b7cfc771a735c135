* Folder headroom at the top of the range

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source T64 2
rrefn refn_source T0 2
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 1.025
rin vin_source VIN 75

* Core
* The folders' VSS is ground, which benches/headroom.py takes as 0 V.
xbias ibias VBN vdd 0 bias
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the nets that the layout labels in its top cell
* Ports are read on the bench's nets of the same name, inner nets inside xfolders. Extraction
* renumbers devices but keeps these names, so the deck serves the schematic and the drawn
* folders alike; benches/headroom.py turns the voltages into margins.
save vdd VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
save B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 F0P F0N F1P F1N F2P F2N F3P F3N VBN
save xfolders.vbc xfolders.pref xfolders.a4 xfolders.a8 xfolders.a12 xfolders.a16
save xfolders.a20 xfolders.a24 xfolders.a28 xfolders.a32
save xfolders.f0b2s xfolders.f0b2tx xfolders.f0b1s xfolders.f0b1tx xfolders.f0k0s xfolders.f0k0tx
save xfolders.f0k1s xfolders.f0k1tx xfolders.f0k2s xfolders.f0k2tx xfolders.f0k3s xfolders.f0k3tx
save xfolders.f0k4s xfolders.f0k4tx xfolders.f0a1s xfolders.f0a1tx xfolders.f0a2s xfolders.f0a2tx
save xfolders.f1b3s xfolders.f1b3tx xfolders.f1b2s xfolders.f1b2tx xfolders.f1b1s xfolders.f1b1tx
save xfolders.f1k0s xfolders.f1k0tx xfolders.f1k1s xfolders.f1k1tx xfolders.f1k2s xfolders.f1k2tx
save xfolders.f1k3s xfolders.f1k3tx xfolders.f1a1s xfolders.f1a1tx xfolders.f1a2s xfolders.f1a2tx
save xfolders.f2b3s xfolders.f2b3tx xfolders.f2b2s xfolders.f2b2tx xfolders.f2b1s xfolders.f2b1tx
save xfolders.f2k0s xfolders.f2k0tx xfolders.f2k1s xfolders.f2k1tx xfolders.f2k2s xfolders.f2k2tx
save xfolders.f2k3s xfolders.f2k3tx xfolders.f2a1s xfolders.f2a1tx xfolders.f2a2s xfolders.f2a2tx
save xfolders.f3b3s xfolders.f3b3tx xfolders.f3b2s xfolders.f3b2tx xfolders.f3b1s xfolders.f3b1tx
save xfolders.f3k0s xfolders.f3k0tx xfolders.f3k1s xfolders.f3k1tx xfolders.f3k2s xfolders.f3k2tx
save xfolders.f3k3s xfolders.f3k3tx xfolders.f3a1s xfolders.f3a1tx xfolders.f3a2s xfolders.f3a2tx

* Write every kept net at VIN = 1.025 V and 1.05 V
dc vin 1.025 1.05 0.025
wrdata headroom.txt all
.endc
.end
