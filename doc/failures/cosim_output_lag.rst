d_cosim outputs late and edges doubled
======================================

**Seen.** The offset bench's search stepped twice in one clock period and
never saw opposite decisions at the bracket ends, so it printed no figure for a
stand-in core whose transition sat in the middle of the bracket.

**Cause.** Three effects of ngspice's d_cosim and adc_bridge together:

* an adc_bridge passes a falling clock as 1, then unknown, then 0, and Verilog
  takes both steps as falling edges;
* d_cosim delays its outputs by 1 ns unless ``delay`` is set;
* it passes new outputs on only at its next input event.

**Fix.** The search in ``benches/offset_sar.v`` acts only on a clean 0 after a
clean 1, its model sets ``delay=10p``, and a copy of the clock 0.3 ns late
wakes the co-simulation right after each falling edge. The conversion deck sets
``delay=10p`` on the encoder and narrows the bridge's unknown band to
vdd/2 +- 10 mV. ``tests/test_offset_bench.py`` now finds shifts of 0.7, -3.1 and
31 mV within 0.1 mV.
