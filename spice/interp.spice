* Interpolation ring
.subckt interp F0P F0N F1P F1N F2P F2N F3P F3N S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N VSS
* S0, S4, S8 and S12 are the folder nodes: the top level joins S4jP to FjP and S4jN to FjN
* by name, and the ring segments here end on the F ports.

* Size the segments
* rppd w = 2u l = 4.37u, about 600 ohm. The ring passes a folder's fundamental at
* R_4 / (R_4 + 2 (1 - cos 45 deg) R_L), with R_4 the four segments between folder nodes:
* 0.89 with 0.52 kohm folder loads, against 0.80 with 300 ohm segments, so the slope at the
* comparators rises by a tenth. The price is delay: S_4j+3 lags S_4j by about 1.5 R C, some
* 40 ps with 45 fF per node (a 40 fF comparator input and wire), against 20 ps with 300 ohm.
* folder_ac at ss_hot read -16.8 dB and 801 MHz against -17.7 dB and 924 MHz with 300 ohm,
* both with 70 fF comparator inputs (extracted folders).

* Run the P side, closing crossed onto F0N
xringp0 F0P S1P VSS rppd w=2u l=4.37u
xringp1 S1P S2P VSS rppd w=2u l=4.37u
xringp2 S2P S3P VSS rppd w=2u l=4.37u
xringp3 S3P F1P VSS rppd w=2u l=4.37u
xringp4 F1P S5P VSS rppd w=2u l=4.37u
xringp5 S5P S6P VSS rppd w=2u l=4.37u
xringp6 S6P S7P VSS rppd w=2u l=4.37u
xringp7 S7P F2P VSS rppd w=2u l=4.37u
xringp8 F2P S9P VSS rppd w=2u l=4.37u
xringp9 S9P S10P VSS rppd w=2u l=4.37u
xringp10 S10P S11P VSS rppd w=2u l=4.37u
xringp11 S11P F3P VSS rppd w=2u l=4.37u
xringp12 F3P S13P VSS rppd w=2u l=4.37u
xringp13 S13P S14P VSS rppd w=2u l=4.37u
xringp14 S14P S15P VSS rppd w=2u l=4.37u
xringp15 S15P F0N VSS rppd w=2u l=4.37u

* Run the N side, closing crossed onto F0P
xringn0 F0N S1N VSS rppd w=2u l=4.37u
xringn1 S1N S2N VSS rppd w=2u l=4.37u
xringn2 S2N S3N VSS rppd w=2u l=4.37u
xringn3 S3N F1N VSS rppd w=2u l=4.37u
xringn4 F1N S5N VSS rppd w=2u l=4.37u
xringn5 S5N S6N VSS rppd w=2u l=4.37u
xringn6 S6N S7N VSS rppd w=2u l=4.37u
xringn7 S7N F2N VSS rppd w=2u l=4.37u
xringn8 F2N S9N VSS rppd w=2u l=4.37u
xringn9 S9N S10N VSS rppd w=2u l=4.37u
xringn10 S10N S11N VSS rppd w=2u l=4.37u
xringn11 S11N F3N VSS rppd w=2u l=4.37u
xringn12 F3N S13N VSS rppd w=2u l=4.37u
xringn13 S13N S14N VSS rppd w=2u l=4.37u
xringn14 S14N S15N VSS rppd w=2u l=4.37u
xringn15 S15N F0P VSS rppd w=2u l=4.37u

* Place ring wires
* Wire load estimate, 5 fF per ring node
cwire1p S1P VSS 5f
cwire1n S1N VSS 5f
cwire2p S2P VSS 5f
cwire2n S2N VSS 5f
cwire3p S3P VSS 5f
cwire3n S3N VSS 5f
cwire5p S5P VSS 5f
cwire5n S5N VSS 5f
cwire6p S6P VSS 5f
cwire6n S6N VSS 5f
cwire7p S7P VSS 5f
cwire7n S7N VSS 5f
cwire9p S9P VSS 5f
cwire9n S9N VSS 5f
cwire10p S10P VSS 5f
cwire10n S10N VSS 5f
cwire11p S11P VSS 5f
cwire11n S11N VSS 5f
cwire13p S13P VSS 5f
cwire13n S13N VSS 5f
cwire14p S14P VSS 5f
cwire14n S14N VSS 5f
cwire15p S15P VSS 5f
cwire15n S15N VSS 5f
.ends interp
