Ring crossings of a 30 MHz sine
* A 30 MHz sine of 31.5 LSB amplitude about mid-range drives VIN through 75 ohm,
* so its extremes lie 0.5 LSB (3.1 mV) inside n = 0 and n = 64. The clock input is
* held low: every comparator tracks and loads the ring as it does between decisions.
* The run starts from its operating point with the sine's minimum 5 ns later and
* one period more as lead-in, so the two compared periods run from 38.3 ns to
* 105.0 ns, and 2 ns beyond for crossings that lag. The lead-in is long because the
* run settles slowly: in a run of four periods at ss_hot, against the last half
* periods, the crossings of the first period after 5 ns were off by 0.15 to
* 0.17 LSB RMS and those of the second by 0.02 to 0.09 LSB. The deck writes the
* source's sine and the sixteen ring signals S_s (S_4j is the folder node F_j);
* benches/sine_crossings.py runs it with the corner's header and netlist.

.include $ROOT/spice/core.spice

* Supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u

* Sine through 75 ohm, minima at 5 ns and every period after: phase -90 deg less
* 2 pi 30 MHz 5 ns (54 deg)
vsine sinesource 0 sin({(vrefn + vrefp) / 2} {31.5 * (vrefp - vrefn) / 64} 30meg 0 0 -144)
rsource sinesource vin 75

* Clock input held low
vclock clkin 0 0

* Converter core
xcore vin vrefp vrefn clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

.control
set num_threads=1
save sinesource xcore.f0p xcore.f0n xcore.s1p xcore.s1n xcore.s2p xcore.s2n xcore.s3p xcore.s3n
+ xcore.f1p xcore.f1n xcore.s5p xcore.s5n xcore.s6p xcore.s6n xcore.s7p xcore.s7n
+ xcore.f2p xcore.f2n xcore.s9p xcore.s9n xcore.s10p xcore.s10n xcore.s11p xcore.s11n
+ xcore.f3p xcore.f3n xcore.s13p xcore.s13n xcore.s14p xcore.s14n xcore.s15p xcore.s15n

* Limit steps to 50 ps; against 20 ps steps the crossings moved by 0.0015 LSB RMS
tran 50p 107.1n 0 50p
set wr_singlescale
set wr_vecnames

* Write the source's sine and the ring signals
let ring0 = v(xcore.f0p) - v(xcore.f0n)
let ring1 = v(xcore.s1p) - v(xcore.s1n)
let ring2 = v(xcore.s2p) - v(xcore.s2n)
let ring3 = v(xcore.s3p) - v(xcore.s3n)
let ring4 = v(xcore.f1p) - v(xcore.f1n)
let ring5 = v(xcore.s5p) - v(xcore.s5n)
let ring6 = v(xcore.s6p) - v(xcore.s6n)
let ring7 = v(xcore.s7p) - v(xcore.s7n)
let ring8 = v(xcore.f2p) - v(xcore.f2n)
let ring9 = v(xcore.s9p) - v(xcore.s9n)
let ring10 = v(xcore.s10p) - v(xcore.s10n)
let ring11 = v(xcore.s11p) - v(xcore.s11n)
let ring12 = v(xcore.f3p) - v(xcore.f3n)
let ring13 = v(xcore.s13p) - v(xcore.s13n)
let ring14 = v(xcore.s14p) - v(xcore.s14n)
let ring15 = v(xcore.s15p) - v(xcore.s15n)
wrdata ring.txt sinesource ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7
+ ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
echo "sine_crossings: wrote ring.txt"
.endc
.end
