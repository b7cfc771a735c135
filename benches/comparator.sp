* Comparator bench

* Supply and bias
vsupply vdd 0 {vdd}
vmeter vdd vdddut 0
ibias vdd ibias 20u
xbias ibias vbn vdd 0 bias

* Clock through 50 ohm, 50 ps edges, rising at 5 ns plus k periods
vclock clocksource 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
rclock clocksource clk 50

* Inputs, one value per period, changed half a period before each sample
* Blocks of eight samples at common mode 0.9, 0.8, 1.0 and 0.7 V; differences of 1 and 100 mV
vinp sourcep 0 ac 0.5 pwl(
+ 0.00n 0.9000 0.50n 0.9000 0.70n 0.9005 10.50n 0.9005 10.70n 0.8995 20.50n 0.8995
+ 20.70n 0.9500 30.50n 0.9500 30.70n 0.8995 40.50n 0.8995 40.70n 0.8500 50.50n 0.8500
+ 50.70n 0.9005 60.50n 0.9005 60.70n 0.9005 70.50n 0.9005 70.70n 0.8995 80.50n 0.8995
+ 80.70n 0.8005 90.50n 0.8005 90.70n 0.7995 100.50n 0.7995 100.70n 0.8005 110.50n 0.8005
+ 110.70n 0.8005 120.50n 0.8005 120.70n 0.7995 130.50n 0.7995 130.70n 0.7995
+ 140.50n 0.7995 140.70n 0.8500 150.50n 0.8500 150.70n 0.7995 160.50n 0.7995
+ 160.70n 0.9500 170.50n 0.9500 170.70n 1.0005 180.50n 1.0005 180.70n 0.9995
+ 190.50n 0.9995 190.70n 1.0500 200.50n 1.0500 200.70n 0.9995 210.50n 0.9995
+ 210.70n 1.0005 220.50n 1.0005 220.70n 0.9500 230.50n 0.9500 230.70n 1.0005
+ 240.50n 1.0005 240.70n 0.7005 250.50n 0.7005 250.70n 0.6995 260.50n 0.6995
+ 260.70n 0.7500 270.50n 0.7500 270.70n 0.6995 280.50n 0.6995 280.70n 0.6500
+ 290.50n 0.6500 290.70n 0.7005 300.50n 0.7005 300.70n 0.6995 310.50n 0.6995
+ 310.70n 0.7005
+ )
vinn sourcen 0 ac 0.5 180 pwl(
+ 0.00n 0.9000 0.50n 0.9000 0.70n 0.8995 10.50n 0.8995 10.70n 0.9005 20.50n 0.9005
+ 20.70n 0.8500 30.50n 0.8500 30.70n 0.9005 40.50n 0.9005 40.70n 0.9500 50.50n 0.9500
+ 50.70n 0.8995 60.50n 0.8995 60.70n 0.8995 70.50n 0.8995 70.70n 0.9005 80.50n 0.9005
+ 80.70n 0.7995 90.50n 0.7995 90.70n 0.8005 100.50n 0.8005 100.70n 0.7995 110.50n 0.7995
+ 110.70n 0.7995 120.50n 0.7995 120.70n 0.8005 130.50n 0.8005 130.70n 0.8005
+ 140.50n 0.8005 140.70n 0.7500 150.50n 0.7500 150.70n 0.8005 160.50n 0.8005
+ 160.70n 1.0500 170.50n 1.0500 170.70n 0.9995 180.50n 0.9995 180.70n 1.0005
+ 190.50n 1.0005 190.70n 0.9500 200.50n 0.9500 200.70n 1.0005 210.50n 1.0005
+ 210.70n 0.9995 220.50n 0.9995 220.70n 1.0500 230.50n 1.0500 230.70n 0.9995
+ 240.50n 0.9995 240.70n 0.6995 250.50n 0.6995 250.70n 0.7005 260.50n 0.7005
+ 260.70n 0.6500 270.50n 0.6500 270.70n 0.7005 280.50n 0.7005 280.70n 0.7500
+ 290.50n 0.7500 290.70n 0.6995 300.50n 0.6995 300.70n 0.7005 310.50n 0.7005
+ 310.70n 0.6995
+ )

* Source impedance of an interpolation node
rsourcep sourcep inpmeter 1k
rsourcen sourcen innmeter 1k
vmeterp inpmeter inp 0
vmetern innmeter inn 0

* Comparator under test
xdut inp inn clk outp outn pop pon vbn vdddut 0 comparator

* Encoder input
* wire load estimate
cloadp outp 0 5f
* wire load estimate
cloadn outn 0 5f

* Neighbours on the averaging ring, driven like the comparator under test
rsourcelp sourcep inpleft 1k
rsourceln sourcen innleft 1k
xleft inpleft innleft clk outpleft outnleft popleft ponleft vbn vdd 0 comparator
rsourcerp sourcep inpright 1k
rsourcern sourcen innright 1k
xright inpright innright clk outpright outnright popright ponright vbn vdd 0 comparator

* Ring segments of the averaging ring
xringpl popleft pop 0 rppd w=0.5u l=19u
xringnl ponleft pon 0 rppd w=0.5u l=19u
xringpr pop popright 0 rppd w=0.5u l=19u
xringnr pon ponright 0 rppd w=0.5u l=19u

* Hand the supply to the control block
.csparam supply = {vdd}

.control
set num_threads=1
let half = supply/2

* Measure the preamp in tracking, clock low
save v(inp) v(inn) v(pop) v(pon) i(vmeterp)
op
let pop_v = v(pop)
set pop_v = "$&pop_v"
ac dec 40 1meg 20g
let preamp = mag((v(pop)-v(pon))/(v(inp)-v(inn)))
meas ac gain find preamp at=1meg
let corner = gain/sqrt(2)
meas ac bandwidth when preamp=corner fall=1
let admittance = i(vmeterp)/v(inp)
let capacitance = imag(admittance)/(2*pi*frequency)
meas ac cin find capacitance at=100meg
let cin_ff = cin*1e15
let bw_mhz = bandwidth/1e6
set cin_ff = "$&cin_ff"
set gain = "$&gain"
set bw_mhz = "$&bw_mhz"

* Run the sample sequence
save v(clk) v(outp) v(outn) i(vmeter)
tran 20p 325n
meas tran current avg i(vmeter) from=5n to=325n
let power = current*supply

* Check each decision just before the next edge
compose expect values 1 0 1 0 0 1 1 0 1 0 1 1 0 0 1 0 0 1 0 1 0 1 0 1 1 0 1 0 0 1 0 1
let count = length(expect)
let k = 0
let errors = 0
let coarse = 0
let delay = 0
while k lt count
  let tedge = 5n + k*10n
  let tcheck = tedge + 9.5n
  meas tran highp find v(outp) at=$&tcheck
  meas tran highn find v(outn) at=$&tcheck
  let decided = (highp gt half) & (highn lt half)
  if expect[$&k] = 0
    let decided = (highp lt half) & (highn gt half)
  end
  if decided = 0
    if k lt 24
      let errors = errors + 1
    else
      let coarse = coarse + 1
    end
  end

* Time every flip of the decision
  let previous = k - 1
  if k gt 0
    if (expect[$&k] ne expect[$&previous]) & (k lt 24)
      let tstart = tedge - 1n
      let tlimit = tedge + 5n
      meas tran crossp when v(outp)=$&half td=$&tstart cross=1
      meas tran crossn when v(outn)=$&half td=$&tstart cross=1
      let last = crossp
      if crossn gt crossp
        let last = crossn
      end
      if last lt tlimit
        if (last - tedge) gt delay
          let delay = last - tedge
        end
      end
    end
  end
  let k = k + 1
end

* Print the figures
let delay_ps = delay*1e12
let power_uw = power*1e6
echo "cin_ff = $cin_ff"
echo "gain = $gain"
echo "bw_mhz = $bw_mhz"
echo "pop_v = $pop_v"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
echo "errors = $&errors"
echo "coarse_errors = $&coarse"
.endc

.end
