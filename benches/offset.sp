Offset of transition n = 28
* One mismatch sample a run. A successive approximation on the bench side steps
* VIN once per clock period through eight trial levels within -8 and +8 LSB, so
* it resolves 1/16 LSB. A result at either end of that bracket prints no figure,
* so the run fails.

.include $ROOT/spice/core.spice

* Supplies, references and bias
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias 0 ibias 20u

* Clock through 50 ohm with 50 ps edges, first rising edge at 5 ns
vclock clocksource 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clocksource clkin 50

* Converter core
xcore vin vrefp vrefn clkin ibias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 clk vdd 0 core

* Read the clock and the decision of comparator 12 (S12 crosses n = 28 falling)
aclock [clk] [clockbit] tobit
aclocklate [clk] [clocklatebit] late
adecision [fine12] [decisionbit] tobit
.model tobit adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model late adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=300p fall_delay=300p)

* Successive approximation in Icarus
* d_cosim passes outputs on only at the next input event, so a late copy of
* the clock makes the level follow each falling edge by 0.3 ns.
asar [clockbit clocklatebit decisionbit] [okbit donebit level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] sar
.model sar d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/bench/offset_sar.vvp"]
adac [okbit donebit level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] [aok adone alevel11 alevel10 alevel9 alevel8 alevel7 alevel6 alevel5 alevel4 alevel3 alevel2 alevel1 alevel0] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* Set VIN from the level: 0 is n = 20, 2048 is n = 36, through 75 ohm
bset vset 0 v = {vrefn} + ({vrefp} - {vrefn})/64*(20 + 16*(v(alevel0)*1 + v(alevel1)*2 + v(alevel2)*4 + v(alevel3)*8 + v(alevel4)*16 + v(alevel5)*32 + v(alevel6)*64 + v(alevel7)*128 + v(alevel8)*256 + v(alevel9)*512 + v(alevel10)*1024 + v(alevel11)*2048)/2048)
rsource vset vin 75

* Ideal place of the transition
bideal videal 0 v = {vrefn} + 28*({vrefp} - {vrefn})/64

* Stop 0.8 ns after the last level is set (falling edge at 80 ns, 0.3 ns late copy,
* 0.1 ns bridge). A first edge at 1 ns in place of 5 ns would save as much again but
* moved one of six samples at ss_hot by 3/16 LSB, so the start stays.
* Let steps grow to 0.5 ns between edges, as the conversion deck does: six samples at
* ss_hot found the same levels as with 0.2 ns in 5% less CPU time.
* Use reltol 3e-3: four samples at ss_hot and four at ss_cold found the same levels as
* with 1e-3 in 0.78 of its CPU time, and 59 of the 60 samples of a CI run did (the other
* moved by one step, 1/16 LSB); 1e-3 had found the nominal level at tt of 1e-4 in 60% of
* the time. Use KLU: three samples at ss_hot and six at ss_cold found the same
* levels as with the Sparse solver in 0.92 of its CPU time. Trapezoidal steps stopped one
* sample of 30 at ss_cold with 'timestep too small'
.options method=gear reltol=3e-3 klu
.control
set num_threads=1
save vset videal aok adone v(vin) v(fine12) v(clk)
tran 500p 81n
meas tran vfinal find v(vset) at=80.8n
meas tran okfinal find v(aok) at=80.8n
meas tran donefinal find v(adone) at=80.8n
meas tran videalfinal find v(videal) at=80.8n
let vos = (vfinal - videalfinal)*1000
if (okfinal > 0.5) & (donefinal > 0.5)
  echo "vos_mv = $&vos"
else
  echo "offset: the search ended at a bracket end; no figure"
end
.endc
.end
