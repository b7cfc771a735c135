Folder device mismatch for the model
* @COUNT@ separate pairs, tails and loads of folder 3's sizes, each its own mismatch draw,
* at the bias of pair f3k1 (folder 3 on T28) at the corner. A pair runs on an ideal tail of
* the nominal tail current with its drains held at the folders' common mode; raising its
* second gate by a small step gives each pair's gm, and so the gate difference at equal
* current. Each tail runs with its gates on the nominal VBC and VBN and its drain on the
* pair's common-source voltage; each load carries the nominal load's voltage.

* Supply and bias voltages from the nominal run
vsupply vdd 0 {vdd}
vgate gatea 0 @TAP@
vdelta delta 0 0
egate gateb gatea delta 0 1
vdrain drain 0 @DRAIN@
vcascode vbc 0 @VBC@
vbottom vbn 0 @VBN@
vtaildrain taildrain 0 @TAIL_DRAIN@
vloadend loadend 0 @LOAD_END@

* Separate instances
@INSTANCES@

.options reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
dc vdelta 0 @DELTA@ @DELTA@
wrdata mismatch_folders.txt @COLUMNS@
.endc
.end
