* Common-source charge compensation
.subckt compensation VIN F0P F0N F1P F1N F2P F2N F3P F3N
* A pair whose VIN device is on has its common-source node follow VIN, and the charge of
* that node flows through the VIN device into its output. A folder's pairs alternate their
* outputs, so this cancels in twos, and one pair's charge is left over at the crossings
* where an odd number of pairs have VIN on (n = 4 to 16 and 36 to 48). Folder 0's leftover
* flows into F0N, that of folders 1 to 3 into their P outputs, the outputs that also hold
* the fifth VIN device of each folder.
* A capacitor from VIN into each folder's other output lifts every crossing's -3 dB point
* above the folder node's own pole, about 580 MHz at ss_hot (extracted). Its price is
* dynamic error: it lags the crossings of the odd regions against the others, and the
* nominal SNDR at 30 MHz falls by about 1.2 dB a micrometre of side (model_nominal).
* 5.5u x 5.5u cmim, about 45 fF: folder_ac at ss_hot, extracted, read a worst crossing of
* 632 MHz (n = 20), against 571 MHz for 5u x 5u and 805 MHz for 6u x 6u.
* cmim: 1.5 fF/um2; the bottom plate (MINUS) goes on VIN, the low-impedance side.
xcompensate0 F0P VIN cap_cmim w=5.5u l=5.5u
xcompensate1 F1N VIN cap_cmim w=5.5u l=5.5u
xcompensate2 F2N VIN cap_cmim w=5.5u l=5.5u
xcompensate3 F3N VIN cap_cmim w=5.5u l=5.5u
.ends compensation
