* Encoder cosim smoke test
.param vdd=1.2

* Reset and clock
vrst_n rst_n 0 PWL(0 0 15n 0 15.05n {vdd})
vclk clk 0 PULSE(0 {vdd} 20n 0.05n 0.05n 4.95n 10n)

* Comparator stand-ins, one pattern per period
* sample 0: vin -1.5 LSB
* sample 1: vin 0.5 LSB
* sample 2: vin 3.5 LSB
* sample 3: vin 15.5 LSB
* sample 4: vin 16.5 LSB
* sample 5: vin 31.5 LSB
* sample 6: vin 47.5 LSB
* sample 7: vin 61.5 LSB
* sample 8: vin 63.5 LSB
* sample 9: vin 64.5 LSB
* sample 10: vin 16.5 LSB, S_0 and S_1 swapped
* sample 11: vin 40.5 LSB, coarse bubble
* sample 12: vin 24.5 LSB, coarse 8 LSB late
vcoarse2 coarse2 0 PWL(0 0 90.5n 0 90.55n {vdd} 120.5n {vdd} 120.55n 0 130.5n 0 130.55n {vdd} 140.5n {vdd} 140.55n 0)
vcoarse1 coarse1 0 PWL(0 0 80.5n 0 80.55n {vdd} 120.5n {vdd} 120.55n 0)
vcoarse0 coarse0 0 PWL(0 0 60.5n 0 60.55n {vdd})
vfine15 fine15 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 100.5n {vdd} 100.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine14 fine14 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 100.5n {vdd} 100.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine13 fine13 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine12 fine12 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine11 fine11 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine10 fine10 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine9 fine9 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 130.5n {vdd} 130.55n 0 140.5n 0 140.55n {vdd})
vfine8 fine8 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine7 fine7 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine6 fine6 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine5 fine5 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine4 fine4 0 PWL(0 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine3 fine3 0 PWL(0 0 40.5n 0 40.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine2 fine2 0 PWL(0 0 40.5n 0 40.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 120.5n 0 120.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine1 fine1 0 PWL(0 0 40.5n 0 40.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 130.5n 0 130.55n {vdd} 140.5n {vdd} 140.55n 0)
vfine0 fine0 0 PWL(0 0 30.5n 0 30.55n {vdd} 60.5n {vdd} 60.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 140.5n {vdd} 140.55n 0)

* Bridges and encoder
abridge_in [rst_n clk coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [d_rst_n d_clk d_coarse2 d_coarse1 d_coarse0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] input_bridge
.model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
aencoder [d_rst_n d_clk d_coarse2 d_coarse1 d_coarse0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [d_ovr d_unr d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] encoder_model
.model encoder_model d_cosim simulation="build/cosim/encoder_cosim.so"
abridge_out [d_ovr d_unr d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [ovr unr code5 code4 code3 code2 code1 code0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Decode the output pins
bcode code 0 v = 32*u(v(code5)-{vdd/2}) + 16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2}) + 4*u(v(code2)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + 1*u(v(code0)-{vdd/2})
bflags flags 0 v = 2*u(v(ovr)-{vdd/2}) + u(v(unr)-{vdd/2})

.control
set num_threads=1
tran 10p 170n
let failures = 0
meas tran code_0 find v(code) at=39.5n
meas tran flags_0 find v(flags) at=39.5n
if abs(code_0 - 0) > 0.5 | abs(flags_0 - 1) > 0.5
  let failures = failures + 1
end
meas tran code_1 find v(code) at=49.5n
meas tran flags_1 find v(flags) at=49.5n
if abs(code_1 - 0) > 0.5 | abs(flags_1 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_2 find v(code) at=59.5n
meas tran flags_2 find v(flags) at=59.5n
if abs(code_2 - 3) > 0.5 | abs(flags_2 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_3 find v(code) at=69.5n
meas tran flags_3 find v(flags) at=69.5n
if abs(code_3 - 15) > 0.5 | abs(flags_3 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_4 find v(code) at=79.5n
meas tran flags_4 find v(flags) at=79.5n
if abs(code_4 - 16) > 0.5 | abs(flags_4 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_5 find v(code) at=89.5n
meas tran flags_5 find v(flags) at=89.5n
if abs(code_5 - 31) > 0.5 | abs(flags_5 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_6 find v(code) at=99.5n
meas tran flags_6 find v(flags) at=99.5n
if abs(code_6 - 47) > 0.5 | abs(flags_6 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_7 find v(code) at=109.5n
meas tran flags_7 find v(flags) at=109.5n
if abs(code_7 - 61) > 0.5 | abs(flags_7 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_8 find v(code) at=119.5n
meas tran flags_8 find v(flags) at=119.5n
if abs(code_8 - 63) > 0.5 | abs(flags_8 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_9 find v(code) at=129.5n
meas tran flags_9 find v(flags) at=129.5n
if abs(code_9 - 63) > 0.5 | abs(flags_9 - 2) > 0.5
  let failures = failures + 1
end
meas tran code_10 find v(code) at=139.5n
meas tran flags_10 find v(flags) at=139.5n
if abs(code_10 - 16) > 0.5 | abs(flags_10 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_11 find v(code) at=149.5n
meas tran flags_11 find v(flags) at=149.5n
if abs(code_11 - 40) > 0.5 | abs(flags_11 - 0) > 0.5
  let failures = failures + 1
end
meas tran code_12 find v(code) at=159.5n
meas tran flags_12 find v(flags) at=159.5n
if abs(code_12 - 24) > 0.5 | abs(flags_12 - 0) > 0.5
  let failures = failures + 1
end
echo smoke_failures = $&failures
.endc

.end
