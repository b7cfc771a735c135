Ditvane datasheet
=================

Ditvane is a 6-bit, 100 MS/s folding and interpolating ADC for video receivers
in IHP SG13G2. A single-ended input from 0.65 V to 1.05 V (one LSB is
6.25 mV) drives four folding amplifiers against an rppd reference ladder. A
fourfold rppd interpolation ring turns their four folding signals into
sixteen, sixteen fine comparators find the zero crossings, three coarse
comparators find the segment, and a synthesised encoder merges them into the
output code one clock cycle later. There is no track-and-hold: the comparators
sample the continuous folding signals, so the input's slew reaches the
comparators through the folders' own delay.

You integrate it as an analog macro (the core, ``spice/core.spice``) beside
the encoder's standard cells (``rtl/encoder.sv``), with a 75 ohm input driver,
a 50 ohm clock driver, a 20 uA bias current and a reference for the ladder's
two ends.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - VIN
     - in
     - single-ended input, 0.65 V to 1.05 V, from a 75 ohm source; draws
       23 to 29 uA at 0.65 V and 36 to 44 uA at 1.0 V into the folders'
       attenuator, which moves every transition up by that current times the
       source resistance (0.3 to 0.5 LSB at 75 ohm)
   * - VREFP, VREFN
     - in
     - ladder ends, 1.05 V and 0.65 V; the ladder is 394 ohm between them
       (tt), and VREFP sources 1.0 mA
   * - CLKIN
     - in
     - 100 MHz clock, 50 ohm source, 50 ps edges
   * - IBIAS
     - in
     - 20 uA into a diode-connected NMOS
   * - RST_N
     - in
     - asynchronous reset of the encoder, active low
   * - D[5:0]
     - out
     - output code, one clock cycle after the sampling edge
   * - OVR, UNR
     - out
     - input above VREFP (code 63) or below VREFN (code 0), up to half a
       segment beyond the range
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V, 0 C to 85 C

Timing
------

The comparators decide on the rising edge of the clock. The encoder registers
their 19 bits on the falling edge and the code on the next rising edge, so the
code of the sample taken at rising edge k is valid after edge k + 1. The
comparators' sampling instant lies 114 ps after the clock at the core's input
at tt (the model's aperture delay: clock buffer plus latch). The encoder's
reset clears D, OVR and UNR whatever its inputs hold.

Transfer and range
------------------

Transition n (n = 1 to 63) lies at VREFN + n LSB, and code k covers VREFN + k
LSB up to VREFN + (k + 1) LSB.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Input
     - Code
     - Flags
   * - 0.65 V to 1.05 V
     - 0 to 63
     - low; UNR stays high for the first 0.4 to 0.6 LSB, where the code is 0
   * - 0.606 V to 0.65 V
     - 0
     - UNR high
   * - 1.05 V to 1.10 V
     - 63
     - OVR high
   * - below 0.603 V to 0.606 V, or above 1.10 V
     - wraps
     - low

The fine comparators keep folding beyond the range, while the three coarse
comparators can tell the segment only up to half a segment (50 mV) beyond
either end. Further out the encoder picks the wrong segment, so the code wraps
and both flags are low. The model with ideal block parameters reads 23 at
0.597 V and 40 at 1.103 V, half an LSB beyond the band, and 20 at 0.578 V and
44 at 1.128 V (``tests/test_overrange.py``).

The band's ends are folded transitions themselves (n = -8 and n = 0 for UNR),
so they move as every transition does. On transistors driven from the 75 ohm
source, without mismatch, the UNR band ends at 0.6027 V (ff_cold) to
0.6057 V (ss_hot) at the source, and inputs from 0.600 V up to there read a
wrapped code near 23 with both flags low. UNR stays high up to 0.6526 V to
0.6538 V, 0.4 to 0.6 LSB above 0.65 V, where the code is 0 (folder 0 and 2
crossings of a DC sweep from 0.585 V at the five corners, folders extracted,
ideal references, on commit 4d22fd3). Most of the move is VIN's DC current
through the source; offsets move both ends further. In the model the OVR
band ends 1.4 mV beyond 1.10 V. Keep the input inside 0.606 V to 1.10 V at a
75 ohm source, or clamp it ahead of VIN, if your system must flag every
overrange.

Electrical characteristics
--------------------------

Every figure below comes from one ``.ci/run`` on a clean clone of commit
4d22fd3 (run B) unless its row names another run. Corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C) and ff_hot
(1.32 V, 85 C), with rppd at wcs on the slow corners and bcs on the fast ones.
Min and max are over the five corners where the row ran at all five, typ is
tt. The source column says what was simulated:

- extracted: the folders from their layout (Magic's capacitances, fingers
  merged), every other block from its schematic with estimated wire loads;
- model: the Python model, whose parameters come from block simulations of
  the extracted netlists at the same corner (the guide Model);
- flow: the encoder after the stock OpenROAD flow on sg13g2_stdcell.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 14 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - Resolution
     -
     - 6
     -
     - bit
     -
     -
   * - Sample rate
     -
     - 100
     -
     - MS/s
     -
     -
   * - Missing codes on a 128-sample ramp
     - 0
     - 0
     - 0
     -
     - extracted
     - 0, met
   * - Largest code error on the ramp
     - 1
     - 1
     - 1
     - LSB
     - extracted
     - 1, met
   * - Supply power, ladder included
     - 5.85
     - 6.79
     - 7.82
     - mW
     - extracted
     - 8 at tt, met
   * - Encoder power at the ramp's activity
     -
     - 0.244
     -
     - mW
     - flow, tt
     - with the core, 8 at tt: 7.03, met
   * - Folding amplifier bandwidth, worst crossing, ss_hot
     -
     - 632
     -
     - MHz
     - extracted
     - 600, met
   * - Input bandwidth from the 75 ohm source, ss_hot
     -
     - 1024
     -
     - MHz
     - extracted
     -
   * - Ladder feedthrough at T32, 30 MHz full scale, ss_hot
     -
     - 0.14
     -
     - LSB
     - extracted
     -
   * - Transition offset sigma, 30 samples, ss_hot and ss_cold
     - 3.92
     -
     - 7.94
     - mV
     - extracted
     - 1.3, missed
   * - Yield, 1,000 instances, ss_cold
     -
     - 82.5
     -
     - %
     - model
     - 97, missed
   * - SNDR at 30 MHz, median of 1,000 instances
     - 18.0
     - 23.2
     - 25.1
     - dB
     - model
     - 33, missed
   * - SNDR at 49 MHz, median of 1,000 instances
     - 13.1
     - 17.8
     - 21.4
     - dB
     - model
     - 33, stretch, missed
   * - SNDR at 30 MHz without mismatch
     - 22.2
     - 27.4
     - 30.1
     - dB
     - model
     - 33, missed
   * - Model against transistors, ramp transitions (RMS)
     - 0.003
     - 0.003
     - 0.005
     - LSB
     - model and extracted
     - 0.3, met
   * - Model against transistors, 30 MHz sine crossings (RMS), ss_hot and ss_cold
     - 0.292
     -
     - 0.312
     - LSB
     - model and extracted
     - 0.3, missed at ss_hot
   * - Transition 28 spread, 1,000 instances
     - 5.24
     - 7.20
     - 14.7
     - mV
     - model
     -
   * - Comparator input noise per decision
     - 139
     - 164
     - 218
     - uV rms
     - schematic, .noise, estimate
     -
   * - Clock jitter at the sampling instant
     -
     - 0.14
     -
     - ps rms
     - schematic, .noise, estimate
     -
   * - Encoder setup and hold slack, slow and fast Liberty, 5% derate
     - 0.296
     -
     -
     - ns
     - flow
     - 0, met
   * - Encoder area
     -
     - 4,008
     -
     - um2
     - flow
     -
   * - Folding core area (drawn folders)
     -
     - 57,402
     -
     - um2
     - layout
     -

The model's mismatch sigmas come from short runs of many separate instances of
one device group in one netlist, with the kit's mismatch sections of the same
corner in place of the plain ones (40 latches, 100 of every other group, fixed seed).
The comparator noise and the clock jitter come from .noise in the tracking
state and are estimates: ngspice has no periodic noise analysis.

Unmet rows
----------

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 42

   * - Row
     - Limit
     - Best figure (run B)
     - Why
   * - Transition offset sigma
     - 1.3 mV
     - 7.94 mV at ss_hot, 3.92 mV at ss_cold
     - Headroom caps the slope of the fold at the comparators, so the pairs'
       and the comparators' own offsets reach the transitions almost
       undivided. Three recorded attempts (the guide Offset attempts and its
       records) left it far above the limit. Offset trimming is the planned
       route.
   * - Yield at 1.08 V, ss_cold
     - 97%
     - 82.5%
     - Follows the offset. The offsets would have to shrink to 0.73 of their
       drawn sigmas for 97% (sigma_scale_97, model).
   * - SNDR at 30 MHz
     - 33 dB
     - 25.1 dB at ss_cold, worst 18.0 dB at ss_hot
     - Offsets cost 3.7 to 5.8 dB, and even the instance without mismatch
       misses at every corner.
   * - SNDR at 30 MHz without mismatch (project row)
     - 33 dB
     - 30.1 dB at ff_cold, 27.4 dB at tt; worst 22.2 dB at ss_hot
     - On a slewing input the charge of each pair's common-source node
       reaches the folder outputs and moves the crossings by region (failure
       note tail_charge). The compensation capacitors that hold the folders'
       bandwidth at every crossing lag the crossings of half the regions
       (failure note folder_bandwidth_crossings); the planned track-and-hold
       removes the slewing input.
   * - Sine crossings, model against transistors (project row)
     - 0.3 LSB
     - 0.312 LSB at ss_hot, 0.292 LSB at ss_cold
     - The model's small-signal feedforward table cannot hold a term in the
       square of the input's slope (failure note model_sine_agreement).
   * - Stretch rows: SNDR at 49 MHz, yield of 99%
     - 33 dB, 99%
     - 21.4 dB at ff_cold; 82.5% at ss_cold
     - Follow the rows above; stretch rows gate nothing.

Encoder
-------

The encoder (``rtl/encoder.sv``) is synthesised and placed and routed by the
stock OpenROAD flow on sg13g2_stdcell at 100 MHz (``flow/encoder/``, bench
``encoder_flow``, run B). Its constraints budget the ports from a clock edge at
its clk pin, which is the clock buffer's output CLK that the comparators share.

.. list-table::
   :header-rows: 1
   :widths: 48 22 30

   * - Figure
     - Value
     - Limit
   * - Routing, antenna and DRC violations (the kit's DRC deck without its
       chip density rules)
     - 0
     - 0, met
   * - Worst slack, slow Liberty (1.08 V, 125 C), 5% derate
     - 0.704 ns (hold); setup 0.764 ns
     - 0, met
   * - Worst slack, fast Liberty (1.32 V, -40 C), 5% derate
     - 0.296 ns (hold)
     - 0, met
   * - Power at the typical corner on the conversion ramp's activity
     - 0.244 mW
     - with the core, 8 mW at tt
   * - Cell area, cells
     - 4,008 um2, 313 cells
     -
   * - Die, core
     - 141 um by 141 um, 101 um by 101 um inside the power ring
     -
   * - Self-checking bench failures, unknown output bits after reset
     - 0, 0
     - 0, met

.. list-table:: Port budgets
   :header-rows: 1
   :widths: 30 20 50

   * - Ports
     - Budget from the rising clk edge
     - Reason
   * - fine[15:0], coarse[2:0]
     - 0 to 4 ns
     - the comparators decide on the rising edge (0.87 ns at most in the
       comparator bench at ss_hot with 1 mV inputs, schematic, one ``signoff
       sim`` run by hand on commit f24f5a1) and hold until the next;
       the encoder samples them on the falling edge
   * - rst_n
     - 0 to 2 ns
     - released by a register on the rising edge
   * - code[5:0], ovr, unr
     - 0 to 5 ns
     - half a period for the receiving logic's wires and setup, 10 fF each

The power figure comes from an Icarus run of the routed netlist on the ideal
comparator bits of the conversion ramp, read into OpenSTA as a VCD; the netlist
has no delays there, so glitches are not counted. The bench ``encoder`` checks
the RTL against the bit-true model in Icarus 13 and reads every output bit
after reset with all other inputs unknown.

Plots
-----

Each plot but the layout is drawn by a committed script from the run folders
of run B (``make datasheet-plots RUN=build/signoff/ditvane RUN_LABEL=commit``,
about 3.5 CPU minutes, outside CI, and ``benches/plot_conversion.py`` for the
codes); the model plots rerun the model on the parameters that each model
bench kept in its folder. Titles or captions name the source and the run.

.. image:: conversion_tt.png
   :width: 600

Codes against input on the conversion ramp at tt, transistors with the folders
extracted, run B (``benches/plot_conversion.py``; ``make conversion`` draws it
from a run of its own).

.. image:: folding_tt.png
   :width: 600

The sixteen folding signals at the comparator inputs, DC sweep at tt,
transistors with the folders extracted (``benches/plot_folding.py``). They
peak at about 8 mV, and the worst ring crossing lies 0.27 LSB from its
transition.

.. image:: dnl_inl_tt.png
   :width: 600

.. image:: dnl_inl_slow.png
   :width: 600

DNL and INL of the median instance (by SNDR at 30 MHz) at tt and at the slow
corner of lower yield, static, with one sigma of every transition over the
1,000 instances as a band (model, ``benches/plot_linearity.py``). At tt the
median instance has three missing codes, a worst INL of -3.0 LSB and
transitions that spread by 1.0 to 1.2 LSB.

.. image:: sndr_frequency.png
   :width: 600

SNDR against input frequency at the five corners, median instance and the
instance without mismatch, coherent sines at -0.5 dBFS over 4,096 samples
(model, ``benches/plot_sndr_frequency.py``).

.. image:: yield_scale.png
   :width: 600

Yield of the 1,000 instances against a factor on every offset and error, with
the 97% line (model, ``benches/plot_yield_scale.py``). The factor at which
each corner reaches 97% is the model bench's sigma_scale_97: 0.73 at ss_cold,
0.30 at ss_hot.

.. image:: folders_layout.png
   :width: 600

The drawn folders, 468 um by 123 um (``layout/folders.py``, ``make
layout-picture``), clean in DRC and matching their schematic in LVS
(``signoff/folders.toml``, run B).

How the figures are made
------------------------

``signoff run signoff/ditvane.toml`` runs every bench at its corners and
holds each figure to the specification. The conversion bench drives the whole
converter, encoder included through d_cosim, with a ramp from VREFN to VREFP
over 128 clock periods through 75 ohm, then runs the model's instance without
mismatch on the same samples and compares the transitions that both sides
interpolate from the comparators' latch inputs. The folder_ac bench takes
the folders' -3 dB point from the VIN node at each of the 15 in-range
crossings and reports the worst. The offset bench searches
transition 28 by successive approximation on one mismatch sample a run. The
model benches take their parameters from block simulations at the corner and
run 1,000 instances. The README's results table lists every row with its
figure at each corner, and ``signoff/pending`` every row not met with its
best figure.
