Folders for the model: DC sweep, tail and load copies
* Ladder, folders and ring as the folders_dc bench, no comparators (their inputs draw no DC
* current). The sweep runs past both range ends so that every pair that bears on the range
* shows its centre. One tail and one load, copied beside the folders, run at the bias of
* pair f3k1 (folder 3 on T28). A current into each folder's outputs in turn, VIN held at
* mid-range, gives the DC impedance matrix of the folder nodes with their loads, pairs and
* the ring.

* Supplies and references
* Drive the ladder's ends directly, as the converter's benches do: the fit takes the pairs'
* centres in volts, and 2 ohm in series would pull the end taps 0.3 LSB towards the middle.
vsupply vdd 0 {vdd}
vrefp T64 0 {vrefp}
vrefn T0 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 @VIN_MID@
rin vin_source VIN 75

* Ladder, folders, compensation and ring
xbias ibias VBN vdd 0 bias
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xcompensation VIN F0P F0N F1P F1N F2P F2N F3P F3N compensation
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

* Currents into the P outputs out of the N outputs, for the AC alone
iinject0 F0N F0P dc 0 ac 0
iinject1 F1N F1P dc 0 ac 0
iinject2 F2N F2P dc 0 ac 0
iinject3 F3N F3P dc 0 ac 0

* Copy one tail with its drain on the common-source node of pair f3k1
* The voltage-controlled source holds the copy's drain there and carries its current
etail taildrain 0 xfolders.@TAIL_NODE@ 0 1
xtailcascode taildrain xfolders.vbc tailmiddle 0 @TAIL_CASCODE@
xtailbottom tailmiddle VBN 0 0 @TAIL_BOTTOM@

* Copy one load with its lower end on F3P
eload loadend 0 F3P 0 1
xloadcopy vdd loadend 0 @LOAD@

.options reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@

* Sweep VIN past both range ends
dc vin @SWEEP_START@ @SWEEP_STOP@ @SWEEP_STEP@
wrdata folders_dc.txt @COLUMNS@

* Measure the folder nodes' impedance matrix at mid-range, one driven folder at a time
* The 0 Hz row is the impedance; the others are spare rows for the reader (lin 2 from 0 Hz
* writes one row)
alter vin dc = @VIN_HOLD@
* Drive folder 0
alter @iinject0[acmag] = 1
ac lin 3 0 1e3
let folder0 = real(v(F0P) - v(F0N))
let folder1 = real(v(F1P) - v(F1N))
let folder2 = real(v(F2P) - v(F2N))
let folder3 = real(v(F3P) - v(F3N))
wrdata impedance0.txt folder0 folder1 folder2 folder3
* Drive folder 1
alter @iinject0[acmag] = 0
alter @iinject1[acmag] = 1
ac lin 3 0 1e3
let folder0 = real(v(F0P) - v(F0N))
let folder1 = real(v(F1P) - v(F1N))
let folder2 = real(v(F2P) - v(F2N))
let folder3 = real(v(F3P) - v(F3N))
wrdata impedance1.txt folder0 folder1 folder2 folder3
* Drive folder 2
alter @iinject1[acmag] = 0
alter @iinject2[acmag] = 1
ac lin 3 0 1e3
let folder0 = real(v(F0P) - v(F0N))
let folder1 = real(v(F1P) - v(F1N))
let folder2 = real(v(F2P) - v(F2N))
let folder3 = real(v(F3P) - v(F3N))
wrdata impedance2.txt folder0 folder1 folder2 folder3
* Drive folder 3
alter @iinject2[acmag] = 0
alter @iinject3[acmag] = 1
ac lin 3 0 1e3
let folder0 = real(v(F0P) - v(F0N))
let folder1 = real(v(F1P) - v(F1N))
let folder2 = real(v(F2P) - v(F2N))
let folder3 = real(v(F3P) - v(F3N))
wrdata impedance3.txt folder0 folder1 folder2 folder3
.endc
.end
