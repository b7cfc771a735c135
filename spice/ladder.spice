* Reference ladder
.subckt ladder VREFP VREFN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 VSS
* VREFN and T0 are one net, as are VREFP and T64: the top level joins each pair by name,
* and the string here runs from T0 to T64.

* Place 16 equal segments of 4 LSB
* About 24.6 ohm each, 394 ohm in all: 1.2 mW at 1.2 V, the power table's floor. The
* paper's feedthrough rule (Low Power Folding A/D Converters, section 6.1, eq. 16) with the
* 0.15 pF of coupling that folder_ac measured at tt would allow up to 1.1 kohm for 0.25 LSB
* at 30 MHz; folder_ac reads 0.09 LSB at T32 with this ladder (schematic, tt and ss_hot).
xseg0 T4 T0 VSS rppd w=24u l=2u
xseg1 T8 T4 VSS rppd w=24u l=2u
xseg2 T12 T8 VSS rppd w=24u l=2u
xseg3 T16 T12 VSS rppd w=24u l=2u
xseg4 T20 T16 VSS rppd w=24u l=2u
xseg5 T24 T20 VSS rppd w=24u l=2u
xseg6 T28 T24 VSS rppd w=24u l=2u
xseg7 T32 T28 VSS rppd w=24u l=2u
xseg8 T36 T32 VSS rppd w=24u l=2u
xseg9 T40 T36 VSS rppd w=24u l=2u
xseg10 T44 T40 VSS rppd w=24u l=2u
xseg11 T48 T44 VSS rppd w=24u l=2u
xseg12 T52 T48 VSS rppd w=24u l=2u
xseg13 T56 T52 VSS rppd w=24u l=2u
xseg14 T60 T56 VSS rppd w=24u l=2u
xseg15 T64 T60 VSS rppd w=24u l=2u
.ends ladder
