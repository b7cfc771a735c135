* Reference ladder
.subckt ladder VREFP VREFN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 VSS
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

* Extend the taps below VREFN
* The folders' pairs below the range need taps Bm at m LSB under VREFN. A string of 26 equal
* segments runs from T0 to VSS, so Bm = VREFN (104 - m) / 104, which is VREFN - m LSB
* exactly while VREFN is 104 LSB (0.65 V against a 0.40 V span). Its 50 uA comes out of
* the ladder current, so VREFP's power already holds it. w = 2u l = 3.6u is about 500 ohm.
xbelow0 T0 B4 VSS rppd w=2u l=3.6u
xbelow1 B4 B8 VSS rppd w=2u l=3.6u
xbelow2 B8 B12 VSS rppd w=2u l=3.6u
xbelow3 B12 B16 VSS rppd w=2u l=3.6u
xbelow4 B16 B20 VSS rppd w=2u l=3.6u
xbelow5 B20 B24 VSS rppd w=2u l=3.6u
xbelow6 B24 B28 VSS rppd w=2u l=3.6u
xbelow7 B28 B32 VSS rppd w=2u l=3.6u
xbelow8 B32 B36 VSS rppd w=2u l=3.6u
xbelow9 B36 B40 VSS rppd w=2u l=3.6u
xbelow10 B40 B44 VSS rppd w=2u l=3.6u
xbelow11 B44 below48 VSS rppd w=2u l=3.6u
xbelow12 below48 below52 VSS rppd w=2u l=3.6u
xbelow13 below52 below56 VSS rppd w=2u l=3.6u
xbelow14 below56 below60 VSS rppd w=2u l=3.6u
xbelow15 below60 below64 VSS rppd w=2u l=3.6u
xbelow16 below64 below68 VSS rppd w=2u l=3.6u
xbelow17 below68 below72 VSS rppd w=2u l=3.6u
xbelow18 below72 below76 VSS rppd w=2u l=3.6u
xbelow19 below76 below80 VSS rppd w=2u l=3.6u
xbelow20 below80 below84 VSS rppd w=2u l=3.6u
xbelow21 below84 below88 VSS rppd w=2u l=3.6u
xbelow22 below88 below92 VSS rppd w=2u l=3.6u
xbelow23 below92 below96 VSS rppd w=2u l=3.6u
xbelow24 below96 below100 VSS rppd w=2u l=3.6u
xbelow25 below100 VSS VSS rppd w=2u l=3.6u
.ends ladder
