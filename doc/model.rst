Model
=====

The model answers the question Ditvane exists for, how many parts still have
every code at 1.08 V, and judges SNDR, which no transistor run of CI can reach.
It is numpy and scipy in ``model/``, one file a block, and it takes every
parameter from short block simulations of the circuit at the corner; nothing in
it is typed in from the plan. Figures in this guide are from the model unless a
row says transistors.

Chain
-----

A sine or a ramp on the source passes the blocks in this order. Each step names
its file and the simulation behind its parameters (``benches/characterise.py``
and its decks in ``benches/characterise/``).

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Step
     - Model
     - Block simulation at the corner
   * - Source to VIN node
     - DC gain (the attenuator's current in the 75 ohm source) and one pole
       (``folders.py``)
     - AC of the core from the source, ring and comparators attached
   * - Folders, static
     - nine tanh pairs a folder, each with its own centre and width, one
       amplitude, one offset a folder (section 3 of Low Power Folding A/D
       Converters)
     - DC sweep of ladder, folders, compensation and ring from 24 LSB below
       VREFN to 24 LSB above VREFP in 2 mV, fitted; the fit must place every
       folder and ring crossing within 0.1 LSB of the sweep's
   * - Folders, dynamic
     - a capacitive current C1(VIN) dVIN/dt and a second-order current
       C2(VIN) d2VIN/dt2 into each folder, through the folder nodes' 4 by 4
       transimpedance, then the node's own pole
     - AC of ladder, folders and compensation at 1 MHz and 30 MHz over
       0.60 V to 1.10 V in 5 mV, outputs held; impedance matrix by currents
       into each folder; node pole by a current into F3 with ring and
       comparators attached
   * - Interpolation ring
     - weights and node delays, 16 by 4 (``interp.py``; ECF of section 4)
     - DC and AC of the interp cell, each node loaded by a comparator in
       tracking
   * - Comparators
     - preamp poles, averaging ring response, input noise per decision,
       aperture delay and jitter, latch regeneration with a random bit where
       a latch cannot resolve in half a period (``comparator.py``, section
       6.2 to 6.4)
     - DC, AC and .noise of a preamp in tracking; 16 preamps on the averaging
       ring; a latch deciding a small input; .noise of the clock buffer
   * - Encoder
     - bit-true to ``rtl/encoder.sv`` (``encoder.py``), vectorised for arrays
     - none
   * - Mismatch
     - pair offsets in VIN, tail and load errors, preamp and latch offsets,
       drawn with a fixed seed
     - many separate instances of one device group in one run, with the
       corner's ``_mismatch`` sections in place of the header's

Noise figures come from .noise, which ngspice runs on a circuit at rest, so the
comparator's input noise and the clock buffer's jitter are estimates: ngspice
has no periodic noise analysis.

A coherent sine makes every signal after the static folding periodic with the
input, so the model computes one input period of the folds on a fine grid,
applies each linear stage at the harmonics, and reads the latch inputs at each
sample's phase and jitter. A thousand instances take seconds.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Bench
     - Prints
     - Definition
   * - ``model``
     - yield_pct, sndr_30mhz_db, sndr_49mhz_db, offset_n28_mv,
       sigma_scale_97
     - block simulations and mismatch runs at the corner, then 1,000
       instances: missing codes from each instance's static transitions at 128
       points a code through the bit-true encoder, noise included; median SNDR
       of coherent sines at -0.5 dBFS (bins 1229 and 2007 of 4,096 samples);
       the spread of transition 28; the factor on every drawn offset and error
       at which 97% of the instances keep every code
   * - ``model_nominal``
     - sndr_30mhz_nominal_db, sndr_49mhz_nominal_db
     - the nominal block simulations and the instance without mismatch, noise
       and jitter kept
   * - ``conversion``
     - missing_codes, max_error_lsb, power_mw, rms_lsb, code_mismatches
     - the transistor ramp, then the model's nominal instance on the same 128
       sampled inputs; both sides find transition n by interpolating comparator
       n mod 16's latch input (POP - PON after the averaging ring) in VIN
   * - ``sine_crossings``
     - rms_lsb
     - ladder, folders, ring and comparators in tracking on transistors with a
       30 MHz sine of 31.5 LSB; each ring crossing of transitions 2 to 62,
       labelled by transition and direction, against the model's; the figure
       is the RMS time difference times the sine's slope there
   * - ``characterise``
     - the main parameters
     - the nominal block simulations alone, for design work; no row reads it

``make compensation`` runs ``model_nominal`` at the five corners and sweeps the
tail-charge compensation capacitors on the model (``sizing/compensation.py``).

Checks of the model
-------------------

The pytest values of the paper hold: ECF 0.768 for 1200 ohm interpolation
resistors on 250 ohm (section 4, eq. 9), 249 ohm for 8 bits at 10 MHz and
2 pF (section 6.1, eq. 16), 124 ps for 8 bits at 10 MHz (section 6.2, eq. 24)
and BER 6.8e-10 for gm/C of 1.9e9 at 45 MHz (section 6.4, eq. 33). An ideal
6-bit converter reads 37.2 dB at -0.5 dBFS. Two rows hold the model to the
transistors: the agreement of the ramp's transitions and the sine's ring
crossings (results below and in the README).

Results
-------

From ``signoff run`` inside ``.ci/run`` on a clean clone of commit 4d22fd3,
folders extracted (the run of the guide CI time):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - yield_pct (row: at least 97 at ss_cold)
     - 23.1
     - 1.7
     - 82.5
     - 31.9
     - 0
   * - sndr_30mhz_db, median (row: at least 33)
     - 23.2
     - 18.0
     - 25.1
     - 24.9
     - 18.1
   * - sndr_30mhz_nominal_db (row: at least 33)
     - 27.4
     - 22.2
     - 28.8
     - 30.1
     - 24.0
   * - offset_n28_mv (transistors, 30 samples: 7.94 at ss_hot, 3.92 at
       ss_cold)
     - 7.20
     - 10.5
     - 5.24
     - 6.54
     - 14.7
   * - sigma_scale_97
     - 0.48
     - 0.30
     - 0.73
     - 0.49
     - 0.19
   * - conversion.rms_lsb, model against transistors (row: at most 0.3)
     - 0.003
     - 0.005
     - 0.005
     - 0.005
     - 0.004
   * - sine_crossings.rms_lsb (row: at most 0.3 at the slow corners)
     -
     - 0.312
     - 0.292
     -
     -

The ramp's transitions agree to a hundredth of an LSB: at DC the model's fit
holds every crossing within 0.02 LSB. The sine is harder: the model misses by
0.312 LSB at ss_hot, where the folders' dynamic error is largest (failure note
model_sine_agreement). Its offset spread lies 32% (ss_hot) and 34% (ss_cold)
above the transistor row's 30 samples in this run, where the run of commit
6f44e26, with other draws, read 11.3 mV and 5.44 mV against the model's
10.8 mV and 5.17 mV; a 30-sample sigma is good to about 13%, so the model's
mismatch part stands. Yield and SNDR miss for the offsets, and the nominal SNDR
misses at every corner for the folders' dynamic error on a slewing input
(failure notes tail_charge and folder_bandwidth_crossings).
