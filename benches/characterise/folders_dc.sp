Folders for the model: DC sweep, tail and load copies, tail-node capacitance
* Ladder, folders and ring as the folders_dc bench, no comparators (their inputs draw no DC
* current). The sweep runs past both range ends so that every pair that bears on the range
* shows its centre. One tail and one load, copied beside the folders, run at the bias of
* pair f3k1 (folder 3 on T28), and an AC current into that pair's common-source node gives
* its capacitance at n = 28.

* Supplies and references through 2 ohm
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source T64 2
rrefn refn_source T0 2
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm, at n = 28 for the AC
vin vin_source 0 @VIN_MID@
rin vin_source VIN 75

* Ladder, folders and ring
xbias ibias VBN vdd 0 bias
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

* Copy one tail with its drain on the common-source node of pair f3k1
* The voltage-controlled source holds the copy's drain there and carries its current
etail taildrain 0 xfolders.@TAIL_NODE@ 0 1
xtailcascode taildrain xfolders.vbc tailmiddle 0 @TAIL_CASCODE@
xtailbottom tailmiddle VBN 0 0 @TAIL_BOTTOM@

* Copy one load with its lower end on F3P
eload loadend 0 F3P 0 1
xloadcopy vdd loadend 0 @LOAD@

* Drive the common-source node of pair f3k1 for the AC alone
itailnode 0 xfolders.@TAIL_NODE@ dc 0 ac 1

.options reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@

* Sweep VIN past both range ends
dc vin @SWEEP_START@ @SWEEP_STOP@ @SWEEP_STEP@
wrdata folders_dc.txt @COLUMNS@

* Measure the common-source node's admittance at n = 28; 0 Hz is a spare row for the reader
ac lin 3 0 @TAIL_FREQUENCY@
let node_real = real(v(xfolders.@TAIL_NODE@))
let node_imag = imag(v(xfolders.@TAIL_NODE@))
wrdata tail_node.txt node_real node_imag
.endc
.end
