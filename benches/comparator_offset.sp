Comparator offset, eight comparators
* Eight separate comparators give eight mismatch draws a sample, with no averaging
* ring. Each comparator has its own differential input through 1 kohm, and a search
* of ten halvings between -32 and +32 mV finds where its decision at the first clock
* edge flips, one short transient a halving for all eight together. A comparator
* whose decision does not differ at the two ends prints no figure and adds one to
* missing.

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias vbn vdd 0 bias

* Clock through 50 ohm, 50 ps edges, one rising edge at 5 ns
vclock clocksource 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
rclock clocksource clk 50

* Inputs about a common mode 0.25 V below the supply, near the folders' output
.param cm = {vdd - 0.25}
.csparam cm = {vdd - 0.25}
.csparam supply = {vdd}

* Comparators under test, driven through 1 kohm like an interpolation node
vsourcep0 sourcep0 0 {cm}
vsourcen0 sourcen0 0 {cm}
rsourcep0 sourcep0 inp0 1k
rsourcen0 sourcen0 inn0 1k
xcomparator0 inp0 inn0 clk outp0 outn0 pop0 pon0 vbn vdd 0 comparator
* wire load estimate
cloadp0 outp0 0 5f
* wire load estimate
cloadn0 outn0 0 5f
vsourcep1 sourcep1 0 {cm}
vsourcen1 sourcen1 0 {cm}
rsourcep1 sourcep1 inp1 1k
rsourcen1 sourcen1 inn1 1k
xcomparator1 inp1 inn1 clk outp1 outn1 pop1 pon1 vbn vdd 0 comparator
* wire load estimate
cloadp1 outp1 0 5f
* wire load estimate
cloadn1 outn1 0 5f
vsourcep2 sourcep2 0 {cm}
vsourcen2 sourcen2 0 {cm}
rsourcep2 sourcep2 inp2 1k
rsourcen2 sourcen2 inn2 1k
xcomparator2 inp2 inn2 clk outp2 outn2 pop2 pon2 vbn vdd 0 comparator
* wire load estimate
cloadp2 outp2 0 5f
* wire load estimate
cloadn2 outn2 0 5f
vsourcep3 sourcep3 0 {cm}
vsourcen3 sourcen3 0 {cm}
rsourcep3 sourcep3 inp3 1k
rsourcen3 sourcen3 inn3 1k
xcomparator3 inp3 inn3 clk outp3 outn3 pop3 pon3 vbn vdd 0 comparator
* wire load estimate
cloadp3 outp3 0 5f
* wire load estimate
cloadn3 outn3 0 5f
vsourcep4 sourcep4 0 {cm}
vsourcen4 sourcen4 0 {cm}
rsourcep4 sourcep4 inp4 1k
rsourcen4 sourcen4 inn4 1k
xcomparator4 inp4 inn4 clk outp4 outn4 pop4 pon4 vbn vdd 0 comparator
* wire load estimate
cloadp4 outp4 0 5f
* wire load estimate
cloadn4 outn4 0 5f
vsourcep5 sourcep5 0 {cm}
vsourcen5 sourcen5 0 {cm}
rsourcep5 sourcep5 inp5 1k
rsourcen5 sourcen5 inn5 1k
xcomparator5 inp5 inn5 clk outp5 outn5 pop5 pon5 vbn vdd 0 comparator
* wire load estimate
cloadp5 outp5 0 5f
* wire load estimate
cloadn5 outn5 0 5f
vsourcep6 sourcep6 0 {cm}
vsourcen6 sourcen6 0 {cm}
rsourcep6 sourcep6 inp6 1k
rsourcen6 sourcen6 inn6 1k
xcomparator6 inp6 inn6 clk outp6 outn6 pop6 pon6 vbn vdd 0 comparator
* wire load estimate
cloadp6 outp6 0 5f
* wire load estimate
cloadn6 outn6 0 5f
vsourcep7 sourcep7 0 {cm}
vsourcen7 sourcen7 0 {cm}
rsourcep7 sourcep7 inp7 1k
rsourcen7 sourcen7 inn7 1k
xcomparator7 inp7 inn7 clk outp7 outn7 pop7 pon7 vbn vdd 0 comparator
* wire load estimate
cloadp7 outp7 0 5f
* wire load estimate
cloadn7 outn7 0 5f

.control
set num_threads=1
save v(clk) v(outp0) v(outp1) v(outp2) v(outp3) v(outp4) v(outp5) v(outp6) v(outp7)

* Decide at both bracket ends, then halve each bracket ten times
* The search's vectors live in the const plot; each transient's plot is read and dropped.
let low = vector(8)*0 - 32m
let high = vector(8)*0 + 32m
let decided_low = vector(8)
let decided_high = vector(8)
let trial = 0
while trial lt 12
  let level = (low + high)/2
  if trial = 0
    let level = low
  end
  if trial = 1
    let level = high
  end
  foreach c 0 1 2 3 4 5 6 7
    let plus = cm + level[$c]/2
    let minus = cm - level[$c]/2
    alter vsourcep$c dc = $&plus
    alter vsourcen$c dc = $&minus
  end
  tran 20p 9.5n
  set run = $curplot
  let decision = vector(8)
  foreach c 0 1 2 3 4 5 6 7
    meas tran decision_level find v(outp$c) at=9.4n
    let decision[$c] = decision_level gt supply/2
  end
  setplot const
  let decided = {$run}.decision
  destroy $run
  if trial = 0
    let decided_low = decided
  end
  if trial = 1
    let decided_high = decided
  end
  if trial gt 1
    foreach c 0 1 2 3 4 5 6 7
      if decided[$c] = decided_high[$c]
        let high[$c] = level[$c]
      else
        let low[$c] = level[$c]
      end
    end
  end
  let trial = trial + 1
end

* Print each comparator's offset
let missing = 0
foreach c 0 1 2 3 4 5 6 7
  if decided_low[$c] ne decided_high[$c]
    let vos = (low[$c] + high[$c])/2*1000
    echo "vos_mv = $&vos"
  else
    let missing = missing + 1
  end
end
echo "missing = $&missing"
.endc

.end
