* Tail-charge compensation
.subckt compensation VIN F0P F0N F1P F1N F2P F2N F3P F3N
* A pair whose VIN device is on has its common-source node follow VIN, and the charge of
* that node flows through the VIN device into its output. Every folder's alternating
* pairs cancel this in twos, so one pair's charge is left over wherever an odd number are
* on, and the crossings there lag by a few hundred picoseconds more than elsewhere. A
* capacitor from VIN into the output of the excess VIN devices, of half a node's charge,
* makes the leftover equal and opposite in the two kinds of region, so that every
* crossing lags alike.
* Folder 0 has its excess VIN devices on F0N; folders 1 to 3 on their P outputs.
* cmim: 1.5 fF/um2; the bottom plate (MINUS) goes on VIN, the low-impedance side.
xcompensate0 F0N VIN cap_cmim w=8u l=8u
xcompensate1 F1P VIN cap_cmim w=8u l=8u
xcompensate2 F2P VIN cap_cmim w=8u l=8u
xcompensate3 F3P VIN cap_cmim w=8u l=8u
.ends compensation
