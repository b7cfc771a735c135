Folders for the model: feedforward from VIN into the held folder outputs
* Ladder, folders and compensation cell wired as the core, bias from the bias cell, the
* references and VIN driven by ideal sources. Each folder output is held by an ideal source
* at its DC voltage at mid-range, so that the current each folder draws from its two holding
* sources against VIN is its own, with no ring and no node pole. An AC point at
* @FREQUENCY@ Hz for each VIN gives the folder's transconductance (real part) and the charge
* it passes from VIN into its outputs (imaginary part): the pairs' common-source nodes,
* their gate capacitance, the attenuator's RC, the taps below VREFN and the compensation.

* Supplies, references and bias
vsupply vdd 0 {vdd}
vrefp T64 0 {vrefp}
vrefn T0 0 {vrefn}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
xbias ibias VBN vdd 0 bias

* Input, driven directly
vin VIN 0 dc @VIN_START@ ac 1

* Ladder, folders and compensation
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xcompensation VIN F0P F0N F1P F1N F2P F2N F3P F3N compensation

* Hold every folder output at its mid-range voltage
@HOLDS@

* Start the bias nodes at their mid-range values
* Without it every operating point of the loop needs gmin stepping at ss_cold, which took
* about six times the CPU time
.nodeset @NODESET@

.options reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Append one row for each VIN; each append repeats the names
set appendwrite
save @SAVE@

* Step VIN and run the low and the high frequency at each, on one operating point
* The branch current of a holding source is the current it takes in from its node, so
* I_jN - I_jP of the currents the folder draws is i(vholdjP) - i(vholdjN). ngspice's
* "lin 2" gives one point only, so each VIN adds three rows: the low frequency, their
* mean and the high frequency.
foreach vin_value @VIN_VALUES@
alter vin dc = $vin_value
ac lin 3 @LOW_FREQUENCY@ @FREQUENCY@
let vin_dc = 0 * real(frequency) + $vin_value
@DIFFERENCES@
wrdata feedforward.txt @COLUMNS@
destroy
end
.endc
.end
