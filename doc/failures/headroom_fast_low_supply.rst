Folder pairs near triode at fast, 1.08 V, 85 C
==============================================

**Seen.** The headroom bench at a crossed corner, fast transistors at 1.08 V and
85 C with rppd at bcs, read a least VDS - VDSAT of -15 mV, on the input device
of the pair on T64 with VIN at 1.05 V (schematic, ``signoff sim`` of
sizing/crossed_corners.toml at commit d66d45f). The locked slow corner at the
same supply read +38 mV.

**Cause.** A device with its gate at 1.05 V needs its drain above
1.05 V - VGS + VDSAT. Fast transistors have the least VGS, so the low supply
leaves them the least room, even though the slow corner has the larger load
drop. The nine pairs a folder put 4.5 tails on each load at a crossing, and
0.6 kohm loads dropped too much for this case.

**Fix.** Loads of 0.52 kohm (rppd w = 8u l = 15.7u): +12 mV at this corner and
+46 mV at ss_hot (schematic, same bench). The case is kept as the project row
``headroom_low_supply``, the headroom bench at ff_hot with VDD at 1.08 V.
