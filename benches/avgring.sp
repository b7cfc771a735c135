* Averaging ring bench

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias vbn vdd 0 bias

* Clock held low, so every preamp tracks
vclock clk 0 0

* Input pattern
* The sixteen differences follow the folding signals, 25 mV in amplitude and crossing zero
* at node x, so neighbours are about 5 mV apart as at the interpolation ring
.param amplitude = 25m
.csparam amplitude = {amplitude}
vposition x 0 0

* Test step on the first comparator
vstep step 0 0

* Comparators on the ring, driven through 1 kohm
binp0 sourcep0 0 v = 0.9 + amplitude/2*sin(pi*(0 - v(x))/16) + v(step)/2
binn0 sourcen0 0 v = 0.9 - amplitude/2*sin(pi*(0 - v(x))/16) - v(step)/2
rsourcep0 sourcep0 inp0 1k
rsourcen0 sourcen0 inn0 1k
xcomparator0 inp0 inn0 clk outp0 outn0 pop0 pon0 vbn vdd 0 comparator
* wire load estimate
cloadp0 outp0 0 5f
* wire load estimate
cloadn0 outn0 0 5f

binp1 sourcep1 0 v = 0.9 + amplitude/2*sin(pi*(1 - v(x))/16)
binn1 sourcen1 0 v = 0.9 - amplitude/2*sin(pi*(1 - v(x))/16)
rsourcep1 sourcep1 inp1 1k
rsourcen1 sourcen1 inn1 1k
xcomparator1 inp1 inn1 clk outp1 outn1 pop1 pon1 vbn vdd 0 comparator
* wire load estimate
cloadp1 outp1 0 5f
* wire load estimate
cloadn1 outn1 0 5f

binp2 sourcep2 0 v = 0.9 + amplitude/2*sin(pi*(2 - v(x))/16)
binn2 sourcen2 0 v = 0.9 - amplitude/2*sin(pi*(2 - v(x))/16)
rsourcep2 sourcep2 inp2 1k
rsourcen2 sourcen2 inn2 1k
xcomparator2 inp2 inn2 clk outp2 outn2 pop2 pon2 vbn vdd 0 comparator
* wire load estimate
cloadp2 outp2 0 5f
* wire load estimate
cloadn2 outn2 0 5f

binp3 sourcep3 0 v = 0.9 + amplitude/2*sin(pi*(3 - v(x))/16)
binn3 sourcen3 0 v = 0.9 - amplitude/2*sin(pi*(3 - v(x))/16)
rsourcep3 sourcep3 inp3 1k
rsourcen3 sourcen3 inn3 1k
xcomparator3 inp3 inn3 clk outp3 outn3 pop3 pon3 vbn vdd 0 comparator
* wire load estimate
cloadp3 outp3 0 5f
* wire load estimate
cloadn3 outn3 0 5f

binp4 sourcep4 0 v = 0.9 + amplitude/2*sin(pi*(4 - v(x))/16)
binn4 sourcen4 0 v = 0.9 - amplitude/2*sin(pi*(4 - v(x))/16)
rsourcep4 sourcep4 inp4 1k
rsourcen4 sourcen4 inn4 1k
xcomparator4 inp4 inn4 clk outp4 outn4 pop4 pon4 vbn vdd 0 comparator
* wire load estimate
cloadp4 outp4 0 5f
* wire load estimate
cloadn4 outn4 0 5f

binp5 sourcep5 0 v = 0.9 + amplitude/2*sin(pi*(5 - v(x))/16)
binn5 sourcen5 0 v = 0.9 - amplitude/2*sin(pi*(5 - v(x))/16)
rsourcep5 sourcep5 inp5 1k
rsourcen5 sourcen5 inn5 1k
xcomparator5 inp5 inn5 clk outp5 outn5 pop5 pon5 vbn vdd 0 comparator
* wire load estimate
cloadp5 outp5 0 5f
* wire load estimate
cloadn5 outn5 0 5f

binp6 sourcep6 0 v = 0.9 + amplitude/2*sin(pi*(6 - v(x))/16)
binn6 sourcen6 0 v = 0.9 - amplitude/2*sin(pi*(6 - v(x))/16)
rsourcep6 sourcep6 inp6 1k
rsourcen6 sourcen6 inn6 1k
xcomparator6 inp6 inn6 clk outp6 outn6 pop6 pon6 vbn vdd 0 comparator
* wire load estimate
cloadp6 outp6 0 5f
* wire load estimate
cloadn6 outn6 0 5f

binp7 sourcep7 0 v = 0.9 + amplitude/2*sin(pi*(7 - v(x))/16)
binn7 sourcen7 0 v = 0.9 - amplitude/2*sin(pi*(7 - v(x))/16)
rsourcep7 sourcep7 inp7 1k
rsourcen7 sourcen7 inn7 1k
xcomparator7 inp7 inn7 clk outp7 outn7 pop7 pon7 vbn vdd 0 comparator
* wire load estimate
cloadp7 outp7 0 5f
* wire load estimate
cloadn7 outn7 0 5f

binp8 sourcep8 0 v = 0.9 + amplitude/2*sin(pi*(8 - v(x))/16)
binn8 sourcen8 0 v = 0.9 - amplitude/2*sin(pi*(8 - v(x))/16)
rsourcep8 sourcep8 inp8 1k
rsourcen8 sourcen8 inn8 1k
xcomparator8 inp8 inn8 clk outp8 outn8 pop8 pon8 vbn vdd 0 comparator
* wire load estimate
cloadp8 outp8 0 5f
* wire load estimate
cloadn8 outn8 0 5f

binp9 sourcep9 0 v = 0.9 + amplitude/2*sin(pi*(9 - v(x))/16)
binn9 sourcen9 0 v = 0.9 - amplitude/2*sin(pi*(9 - v(x))/16)
rsourcep9 sourcep9 inp9 1k
rsourcen9 sourcen9 inn9 1k
xcomparator9 inp9 inn9 clk outp9 outn9 pop9 pon9 vbn vdd 0 comparator
* wire load estimate
cloadp9 outp9 0 5f
* wire load estimate
cloadn9 outn9 0 5f

binp10 sourcep10 0 v = 0.9 + amplitude/2*sin(pi*(10 - v(x))/16)
binn10 sourcen10 0 v = 0.9 - amplitude/2*sin(pi*(10 - v(x))/16)
rsourcep10 sourcep10 inp10 1k
rsourcen10 sourcen10 inn10 1k
xcomparator10 inp10 inn10 clk outp10 outn10 pop10 pon10 vbn vdd 0 comparator
* wire load estimate
cloadp10 outp10 0 5f
* wire load estimate
cloadn10 outn10 0 5f

binp11 sourcep11 0 v = 0.9 + amplitude/2*sin(pi*(11 - v(x))/16)
binn11 sourcen11 0 v = 0.9 - amplitude/2*sin(pi*(11 - v(x))/16)
rsourcep11 sourcep11 inp11 1k
rsourcen11 sourcen11 inn11 1k
xcomparator11 inp11 inn11 clk outp11 outn11 pop11 pon11 vbn vdd 0 comparator
* wire load estimate
cloadp11 outp11 0 5f
* wire load estimate
cloadn11 outn11 0 5f

binp12 sourcep12 0 v = 0.9 + amplitude/2*sin(pi*(12 - v(x))/16)
binn12 sourcen12 0 v = 0.9 - amplitude/2*sin(pi*(12 - v(x))/16)
rsourcep12 sourcep12 inp12 1k
rsourcen12 sourcen12 inn12 1k
xcomparator12 inp12 inn12 clk outp12 outn12 pop12 pon12 vbn vdd 0 comparator
* wire load estimate
cloadp12 outp12 0 5f
* wire load estimate
cloadn12 outn12 0 5f

binp13 sourcep13 0 v = 0.9 + amplitude/2*sin(pi*(13 - v(x))/16)
binn13 sourcen13 0 v = 0.9 - amplitude/2*sin(pi*(13 - v(x))/16)
rsourcep13 sourcep13 inp13 1k
rsourcen13 sourcen13 inn13 1k
xcomparator13 inp13 inn13 clk outp13 outn13 pop13 pon13 vbn vdd 0 comparator
* wire load estimate
cloadp13 outp13 0 5f
* wire load estimate
cloadn13 outn13 0 5f

binp14 sourcep14 0 v = 0.9 + amplitude/2*sin(pi*(14 - v(x))/16)
binn14 sourcen14 0 v = 0.9 - amplitude/2*sin(pi*(14 - v(x))/16)
rsourcep14 sourcep14 inp14 1k
rsourcen14 sourcen14 inn14 1k
xcomparator14 inp14 inn14 clk outp14 outn14 pop14 pon14 vbn vdd 0 comparator
* wire load estimate
cloadp14 outp14 0 5f
* wire load estimate
cloadn14 outn14 0 5f

binp15 sourcep15 0 v = 0.9 + amplitude/2*sin(pi*(15 - v(x))/16)
binn15 sourcen15 0 v = 0.9 - amplitude/2*sin(pi*(15 - v(x))/16)
rsourcep15 sourcep15 inp15 1k
rsourcen15 sourcen15 inn15 1k
xcomparator15 inp15 inn15 clk outp15 outn15 pop15 pon15 vbn vdd 0 comparator
* wire load estimate
cloadp15 outp15 0 5f
* wire load estimate
cloadn15 outn15 0 5f

* Averaging ring
xring pop0 pon0 pop1 pon1 pop2 pon2 pop3 pon3 pop4 pon4 pop5 pon5 pop6 pon6 pop7 pon7
+ pop8 pon8 pop9 pon9 pop10 pon10 pop11 pon11 pop12 pon12 pop13 pon13 pop14 pon14 pop15 pon15 0 avgring

* Lone comparator, no ring, driven like the first one
binplone sourceplone 0 v = 0.9 + amplitude/2*sin(pi*(0 - v(x))/16) + v(step)/2
binnlone sourcenlone 0 v = 0.9 - amplitude/2*sin(pi*(0 - v(x))/16) - v(step)/2
rsourceplone sourceplone inplone 1k
rsourcenlone sourcenlone innlone 1k
xlone inplone innlone clk outplone outnlone poplone ponlone vbn vdd 0 comparator
* wire load estimate
cloadplone outplone 0 5f
* wire load estimate
cloadnlone outnlone 0 5f

.control
set num_threads=1

* Find where the first preamp output crosses zero, with and without the ring
dc vposition -2 2 0.02
meas dc xring when v(pop0)=v(pon0) cross=1
meas dc xlone when v(poplone)=v(ponlone) cross=1
let vos_ring = -amplitude*sin(pi*xring/16)*1e3
let vos_lone = -amplitude*sin(pi*xlone/16)*1e3
set vos_ring = "$&vos_ring"
set vos_lone = "$&vos_lone"

* Record every output with the pattern crossing at node 0
op
let base = vector(16)
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let base[$s] = v(pop$s) - v(pon$s)
end
let baselone = v(poplone) - v(ponlone)

* Step the first input by 2 mV and record the response along the ring
* The baseline stays in plot op1
alter vstep dc = 2m
op
let response = vector(16)
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let response[$s] = v(pop$s) - v(pon$s) - op1.base[$s]
end
let gainlone = (v(poplone) - v(ponlone) - op1.baselone)/2m

* Reduce the figures
* The ring's own response and its spread are relative to the lone preamp; the pattern's
* attenuation is the ring output projected on the lone preamp's output for the same pattern
let own = response[0]/(gainlone*2m)
let spread = sqrt(16*mean(response*response))/(gainlone*2m)
let pattern = vector(16)
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pattern[$s] = sin(pi*$s/16)
end
let attenuation = mean(op1.base*pattern)/(gainlone*amplitude*mean(pattern*pattern))
let reduction = spread/attenuation

echo "gain_lone = $&gainlone"
echo "ring_own = $&own"
echo "ring_attenuation = $&attenuation"
echo "ring_reduction = $&reduction"
echo "vos_ring_mv = $vos_ring"
echo "vos_lone_mv = $vos_lone"
.endc

.end
