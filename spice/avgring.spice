* Averaging ring
.subckt avgring P0 N0 P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7
+ P8 N8 P9 N9 P10 N10 P11 N11 P12 N12 P13 N13 P14 N14 P15 N15 VSS

* Join neighbouring preamp outputs
* About 5 kohm per segment, 0.24 of the second stage's load: at ss_hot the avgring bench reads
* the preamp offset at 0.46 and the fold at 0.85, against 0.52 and 0.90 with 9.9 kohm
* Narrow poly keeps each segment near 1 fF
xringp0 P0 P1 VSS rppd w=0.5u l=9.57u
xringn0 N0 N1 VSS rppd w=0.5u l=9.57u
xringp1 P1 P2 VSS rppd w=0.5u l=9.57u
xringn1 N1 N2 VSS rppd w=0.5u l=9.57u
xringp2 P2 P3 VSS rppd w=0.5u l=9.57u
xringn2 N2 N3 VSS rppd w=0.5u l=9.57u
xringp3 P3 P4 VSS rppd w=0.5u l=9.57u
xringn3 N3 N4 VSS rppd w=0.5u l=9.57u
xringp4 P4 P5 VSS rppd w=0.5u l=9.57u
xringn4 N4 N5 VSS rppd w=0.5u l=9.57u
xringp5 P5 P6 VSS rppd w=0.5u l=9.57u
xringn5 N5 N6 VSS rppd w=0.5u l=9.57u
xringp6 P6 P7 VSS rppd w=0.5u l=9.57u
xringn6 N6 N7 VSS rppd w=0.5u l=9.57u
xringp7 P7 P8 VSS rppd w=0.5u l=9.57u
xringn7 N7 N8 VSS rppd w=0.5u l=9.57u
xringp8 P8 P9 VSS rppd w=0.5u l=9.57u
xringn8 N8 N9 VSS rppd w=0.5u l=9.57u
xringp9 P9 P10 VSS rppd w=0.5u l=9.57u
xringn9 N9 N10 VSS rppd w=0.5u l=9.57u
xringp10 P10 P11 VSS rppd w=0.5u l=9.57u
xringn10 N10 N11 VSS rppd w=0.5u l=9.57u
xringp11 P11 P12 VSS rppd w=0.5u l=9.57u
xringn11 N11 N12 VSS rppd w=0.5u l=9.57u
xringp12 P12 P13 VSS rppd w=0.5u l=9.57u
xringn12 N12 N13 VSS rppd w=0.5u l=9.57u
xringp13 P13 P14 VSS rppd w=0.5u l=9.57u
xringn13 N13 N14 VSS rppd w=0.5u l=9.57u
xringp14 P14 P15 VSS rppd w=0.5u l=9.57u
xringn14 N14 N15 VSS rppd w=0.5u l=9.57u

* Close the ring crossed
* The seventeenth signal is the first one inverted
xringp15 P15 N0 VSS rppd w=0.5u l=9.57u
xringn15 N15 P0 VSS rppd w=0.5u l=9.57u

.ends avgring
