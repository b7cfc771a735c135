* Stand-in core for the offset bench
* A behavioural core whose comparator 12 switches at VREFN + 28 LSB plus the
* parameter shift_mv. Only the tests of the offset bench use it.
.subckt core VIN VREFP VREFN CLKIN IBIAS FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2 CLK VDD VSS
* Pass the clock through
bclock CLK VSS v = v(CLKIN)
* Switch low above the shifted transition
bfine FINE12 VSS v = v(VDD)*0.5*(1 - tanh((v(VIN) - v(VREFN) - 28*(v(VREFP) - v(VREFN))/64 - shift_mv*1e-3)/1e-5))
rload IBIAS VSS 10k
.ends core
