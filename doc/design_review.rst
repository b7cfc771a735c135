Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of
the plan added three cases (R1 to R3). Each row gives the failing case, its
severity, the fix, and the test or run that covers it with its result. Figures
are from ``signoff run`` inside ``.ci/run`` on a clean clone of commit
4b45144, with the folders extracted and every other block from its schematic,
unless a row says otherwise; the folders' tail cascodes and compensation
capacitors changed after that run (DR34). "Not built yet" means that the part that would
carry the test does not exist, and the item is listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - Pairs 100 mV apart overlap, so a folder with a plain balance pair moves
       its range-end crossings by 1.2 to 3.4 LSB.
     - critical
     - Pairs in weak inversion; the first cut's fitted edge pairs were
       replaced by real pairs beyond both ends (DR22).
     - ``folders_dc`` at every corner (project rows ``ring_crossings`` and
       ``folder_crossings``, limit 0.5 LSB): worst 0.32 LSB (ff_hot) and
       0.30 LSB (ss_hot), met. ``conversion`` at every corner: no code missing,
       largest error 1 LSB, met.
   * - DR2
     - The offset budget used one pair's slope, not the folded slope S_f.
     - critical
     - Every term is budgeted at the measured slope; averaging ring in the
       baseline.
     - ``offset`` at ss_hot and ss_cold, 30 samples each: sigma 8.10 mV
       and 3.60 mV against 1.3 mV, unmet and listed (first cut: 18.9 mV
       and 7.0 mV; commit 6f44e26: 11.3 mV and 5.44 mV). ``offset_groups`` gives the split by cell group; the
       split inside the folders is not built yet.
   * - DR3
     - Comparators sized for offset put about 1 pF on each folder node.
     - critical
     - Comparator inputs of about 40 fF per side, sized against the folders'
       bandwidth; the offset attempts traded this capacitance against the pair
       width.
     - ``folder_ac`` at ss_hot with the ring and all 19 comparators attached in
       tracking (row ``folder_bw``), every in-range crossing: 632 MHz at the
       worst (n = 20) with the folders extracted, met in both configurations
       (CI run of commit 4d22fd3). The compensation capacitors feed VIN through
       to the outputs, which lifts the crossings above the node's own pole of
       about 580 MHz (DR34).
   * - DR4
     - A pair gated at 1.05 V falls into triode at ss_hot.
     - major
     - I_t R_L sized for the 4.5 tails that each load carries at a crossing;
       cascoded tails biased inside the folder cell.
     - ``headroom`` at ss_hot, VIN at 1.025 V and 1.05 V (project row
       ``headroom``, least VDS - VDSAT above 0): +46 mV, met; at fast
       transistors, 1.08 V and 85 C (row ``headroom_low_supply``):
       +7.4 mV, met. VDSAT comes from a swept table at each device's whole
       tail current (DR25).
   * - DR5
     - A balance pair gated from VDD runs in triode and moves crossings with the
       supply.
     - major
     - No balance device: nine equal pairs a folder balance the fold, so a
       common change of tail current moves no crossing; every gate is on a tap
       or the attenuated VIN, never VDD.
     - ``folders_dc`` at ff_hot sweeps with VDD at 1.32 V and at 1.20 V
       (project row ``supply_crossings``): folder 1 to 3 crossings move by
       0.035 LSB against 0.10 LSB, met.
   * - DR6
     - The encoder draws nothing in d_cosim, so the power row misses it.
     - major
     - A goal on the sum of ``conversion.power_mw`` at tt and the encoder's
       power after the stock OpenROAD flow, at most 8 mW.
     - ``encoder_flow``: 0.244 mW at the typical corner on the conversion
       ramp's activity; goal power_with_encoder_mw 7.06 mW with the core's
       6.81 mW, met. The decoder's power test fails when a current term is
       dropped (``tests/test_measure.py``).
   * - DR7
     - A 400 ohm ladder passes 0.6 to 0.8 LSB of feedthrough at 30 MHz.
     - major
     - Ladder resistance from the paper's feedthrough rule (Low Power Folding
       A/D Converters, section 6.1, eq. 16) with the measured coupling.
     - ``folder_ac`` at ss_hot reads 0.20 pF of coupling from VIN into the
       ladder and 0.13 LSB of feedthrough at T32 at 30 MHz with the 394 ohm
       ladder.
   * - DR8
     - With a narrow bracket every offset sample ends at the same edge and the
       sigma reads near zero.
     - major
     - Bracket of +-8 LSB; eight decisions within it, and a result at either
       end of the bracket gives no figure.
     - ``tests/test_offset_bench.py`` runs the offset deck on a stand-in core
       (``tests/cases/offset_standin_core.spice``): 0.7, -3.1, 31 and
       -49.5 mV are found within 0.2 mV (a step is 0.39 mV); 49.9, 60 and
       -55 mV print no figure. Passes.
   * - DR9
     - Taking the first code at or above n quantises a transition to 0.5 LSB.
     - major
     - Locate each transition by interpolation of the sampled comparator input.
     - ``benches/agreement.py``, read by the ``conversion`` bench:
       ``tests/test_agreement.py`` reads transitions shifted by 0.04 and
       0.24 LSB within 0.01 LSB. Row ``agreement`` met at every corner (DR26).
   * - DR10
     - Ring nodes lag their folder by 1.5 to 2 RC, 0.64 LSB rms at 30 MHz.
     - major
     - The model takes the ring's weights and node delays from an AC run of
       the interp cell with each node loaded by a comparator in tracking.
     - The delays read 40 to 85 ps at ss_hot (``characterise``). The
       ``sine_crossings`` bench holds the model's ring crossings at 30 MHz to
       the transistors' (row ``sine_agreement``, DR28).
   * - DR11
     - The CI time was estimated at 150 to 350 core-minutes.
     - moderate
     - One continuous offset transient per sample with a bench-side search;
       short block simulations for the model (DR29).
     - The guide CI time.
   * - DR12
     - Bridge thresholds left at their defaults read a 1.08 V high as unknown.
     - moderate
     - Bridge thresholds at vdd/2 +- 10 mV and delays of 10 ps, from {vdd}.
     - ``conversion`` at ss_hot and ss_cold: no code missing, largest error
       1 LSB at both.
   * - DR13
     - Latency was stated as 1.5 cycles.
     - moderate
     - One cycle: inputs registered on the falling edge, the code on the next
       rising edge.
     - The ``encoder`` bench checks in 35 cases that the code appears after
       the next rising edge and not earlier, and that inputs changed after
       the falling edge do not get through (row ``encoder_bench``, 0
       failures); ``tests/test_encoder_rtl.py`` checks the RTL against the
       Python encoder with one cycle of latency. Both pass.
   * - DR14
     - rppd mismatch, the per-instance w and l mismatch and the tail area were
       missing from the offset budget.
     - moderate
     - Terms in the folder cell's budget; matched devices are separate
       instances.
     - Not built yet (the per-group offset runs of DR2).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - With S_0's transition at 16.6 and S_1's at 16.4, an input at 16.5 reads
       code 14: the swap next to S_0 is mirrored, not corrected, and code 16
       is lost.
     - major
     - A three-input majority around the ring before the count, with S_15
       inverted below S_0 and S_0 inverted above S_15.
     - ``tests/test_encoder_model.py`` (the 16.6/16.4 case and swapped
       neighbours at every boundary) and ``tests/test_encoder_rtl.py`` (RTL
       against the model). Fixed, passes.
   * - R2
     - Tail-node capacitance delays alternate crossings differently at a
       30 MHz full-scale input; a model with one pole per folder misses it,
       and the transistor ramp is too slow to show it.
     - major
     - The model carries the folders' measured feedforward table (the
       tail-node charge among it), and ``sine_crossings`` checks its ring
       crossings against a transistor run at 30 MHz.
     - Confirmed and partly fixed: the charge moved crossings by up to 3 LSB
       (failure note tail_charge); compensation capacitors between VIN and
       the folder outputs halved it. Row ``sine_agreement``: see DR28.
   * - R3
     - The agreement row compares comparator inputs, so a latch memory of
       4 mV at ss_cold (0.64 LSB on every code transition) passes.
     - major
     - Replaced: a code-based RMS cannot judge 0.3 LSB. The ``conversion``
       bench prints code_mismatches, the samples whose code differs from the
       code that the transistors' own interpolated transitions imply.
     - ``tests/test_agreement.py``: a planted code counts 1, a clean set 0.

Findings of the review of the first cut
---------------------------------------

The first cut on transistors was reviewed by rerunning its benches on a clean
clone and by a tanh model of the folders. Results below are from the CI run
named at the top of this page unless a row says otherwise; from here on the
folders are simulated extracted from their layout and every other block is its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR15
     - The fold at the comparator inputs (+-6 to +-10 mV at ss_hot) is smaller
       than the comparator's offset, so some comparators never flip.
     - critical
     - A comparator with less offset (two-stage preamp, neutralised input
       pair) and the averaging ring on its second stage.
     - ``offset`` at both slow corners, 30 samples each: every sample prints
       a figure, so every comparator flips. ``folders_dc`` prints the
       crossings; the fold amplitude itself is not printed.
   * - DR16
     - Offset 18.9 mV against 1.3 mV; the untrimmed design cannot close it.
     - critical
     - Three recorded attempts (comparator area, ring ratio and averaging
       ring, pair area), each measured at both slow corners with the split.
     - The guide Offset attempts: 11.3 mV at ss_hot and 5.44 mV at ss_cold
       after them; this run reads 8.10 mV and 3.60 mV. The row stays pending
       with its best figure.
   * - DR17
     - Codes 0 and 63 are lost at the cold corners.
     - critical
     - Real pairs beyond both range ends (DR22).
     - ``conversion`` at all five corners: 0 missing codes, largest error
       1 LSB (rows ``codes`` and ``error``, met).
   * - DR18
     - A sample outside the offset bracket voids the row.
     - moderate
     - None in the bench; the offsets shrink.
     - The DR8 case stays in ``tests/test_offset_bench.py``. In the CI run
       every sample prints a figure; during attempts 1 and 2 one sample of 30
       at ss_hot (sample 23) did not, and the records Offset attempts 1 and 2
       give those sigmas over the others.
   * - DR19
     - CI checks its tools but installs none.
     - moderate
     - ``.ci/run`` installs make, Icarus Verilog, Verilator, KLayout and pip
       from Debian where they are missing, and the Python packages by
       ``make deps``; ngspice 45, signoff and the kit are checked.
     - ``.ci/run`` on a clean clone with an empty HOME: exit 0, ditvane SIGNOFF OPEN, folders SIGNOFF PASS.
   * - DR20
     - Crossed corners were never run.
     - moderate
     - Each block's shortest bench at six crossed corners (``make crossed``).
     - The guide Crossed corners. The headroom at fast transistors, 1.08 V,
       85 C failed (-15 mV) and was mended with 0.52 kohm loads; that case is
       now the row ``headroom_low_supply``. Fast transistors with wcs rppd at
       1.08 V and 85 C still read -28.7 mV while converting every code, and the
       bandwidth at the cold crossings is below 600 MHz; both are listed.
   * - DR21
     - CI time with the extracted folders and the agreement ramp.
     - moderate
     - Fingers of the extracted folders merged into ``m`` devices, and the
       long transients run with gear steps and the Sparse solver; one ramp
       serves the agreement (DR29).
     - The guide CI time: one conversion run of the extracted core with the
       model's side takes 13.1 CPU minutes alone.
   * - DR22
     - Two edge pairs per end do not bring codes 0 and 63 back.
     - critical
     - Nine equal pairs a folder: two or three on taps B4 to B44 of a string
       below VREFN, two above VREFP on an attenuated VIN (an rppd divider from
       VIN to VSS) against T64, with the divider's taps fitted at the five
       corners (``sizing/top_taps.py``).
     - ``folders_dc`` at every corner: worst ring shift 0.32 LSB (ff_hot), folder
       shift 0.30 LSB (ss_hot) (rows met); ``headroom`` +46 mV at ss_hot.
   * - DR23
     - Slope is capped by headroom, not bought with current.
     - major
     - Confirmed: the extra pairs halved I_t R_L. The ring ratio (600 ohm
       segments) and a lower pair current density (60 um pairs) recovered
       part of the slope; no bleed sources.
     - ``folder_ac`` at ss_hot: -15.5 dB (0.17 V/V) at n = 28 (extracted, CI
       run of commit 4d22fd3).
   * - DR24
     - The fold-amplitude rule lets a zero-yield design through.
     - major
     - Rule dropped; the offset row and its split carry the comparator term.
     - ``offset_groups`` at ss_hot (no row reads it).
   * - DR25
     - The drawn folders break the headroom bench and lose route loads.
     - major
     - The headroom bench reads nets labelled in the layout against a swept
       saturation-voltage table (``sizing/vdsat.csv``); the route loads moved
       into ``spice/core.spice``.
     - ``headroom`` on the extracted folders: +46 mV at ss_hot, met.

Findings of the review of the closed corners and the drawn folders
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR26
     - A transition found from the codes moves in 0.5 LSB steps, so a
       code-based agreement reads 0 below 0.25 LSB and 0.5 LSB above it.
     - critical
     - Both sides interpolate the sampled latch input (POP - PON after the
       averaging ring) of comparator n mod 16 in VIN; rms_lsb is their RMS
       difference over n = 1 to 63. code_mismatches counts the samples whose
       code differs from the code their own transitions imply (row
       ``code_consistency``).
     - ``conversion`` at every corner: rms_lsb 0.004 to 0.018 LSB (row
       ``agreement``, at most 0.3 LSB, met); code_mismatches 0 at every corner
       (met). ``tests/test_agreement.py`` reads shifts of 0.04 and 0.24 LSB
       within 0.01 LSB, fails on a missing or garbled record, and counts a
       latch that keeps its last decision.
   * - DR27
     - A model that builds its ring from rppd never sees a ring segment ten
       times too long.
     - major
     - The ring's weights and delays come from a simulation of the interp
       cell; the model's fault is a folder-1 pair on T24 (with folder 2's on
       T20, since the layout script refuses a tap that reaches no device),
       aimed at ``sndr_nominal``; the ring slip is aimed at
       ``ring_crossings``.
     - ``long_ring_segment`` is caught: ring shift 1.22 to 1.31 LSB at the
       five corners against 0.22 to 0.32 LSB. ``swapped_folder_taps`` moves
       ``sndr_nominal`` from 33.86 dB to 24.97 dB at tt by hand, but the row
       misses at three corners without it, so signoff cannot count the catch;
       listed.
   * - DR28
     - S_0's crossings at T0 and T64 lie at the very extremes of a full-scale
       sine, so the two sides can list different crossings.
     - major
     - 31.5 LSB of amplitude; crossings labelled by transition and direction;
       the bench fails when the sets differ.
     - Confirmed and extended: the faster attenuator's current drops the
       VIN node 0.3 to 0.5 LSB below the source, so the extremes also graze
       transitions 1 and 63; the bench compares transitions 2 to 62, and a
       signal grazing zero within 1 LSB of an extreme is labelled beyond the
       range. ``sine_crossings``: 0.307 LSB at ss_hot, missed and listed, and 0.211 LSB at ss_cold, met (failure note model_sine_agreement) (row ``sine_agreement``, at most
       0.3 LSB).
   * - DR29
     - Five ramps for the agreement, five clocked mismatch runs and faults at
       five corners would take CI past 120 minutes on two cores.
     - major
     - One ramp serves codes, power and agreement; ``sndr_nominal`` on a short
       bench of its own; the model's mismatch runs are DC runs and one short
       latch transient; faults on short rows; the offset search in eight
       decisions within 85 ns.
     - The guide CI time: 198.5 CPU minutes for ``.ci/run`` against 18.0
       for one conversion run alone, 11.01 times (commit 4b45144).
   * - DR30
     - The fine signals fold from about n = -40 to 92, but the coarse
       thermometer stops at c = 0 below T16 and c = 3 above T48, so 0.575 V
       reads code 20 with UNR low.
     - moderate
     - The datasheet states that UNR and OVR hold from 0.60 V to 1.10 V and
       that codes wrap beyond; comparators on T0 and T64 for full flags are
       planned beyond the specification.
     - ``tests/test_overrange.py`` on the model with ideal parameters: half an
       LSB inside the band 0 with UNR and 63 with OVR, half an LSB beyond it
       23 and 40 with both flags low, 0.578 V reads 20 and 1.128 V reads 44,
       all pass. The four points the review named lie on folded transitions:
       1.10 V gives 63 with OVR, while 0.60 V reads 23 (the model's S_8
       crossing sits 0.015 LSB inside it), 0.575 V reads 19 and 1.125 V 43;
       these three are listed misses.
   * - DR31
     - With 32 ramp points a code, a true yield of 97.6% reads 97.2%.
     - moderate
     - Missing codes from each instance's static transitions at 128 points a
       code.
     - ``tests/test_model_converter.py``: independent Gaussian transitions of
       0.2 LSB read 98.70% at 128 points a code against 98.75% from the closed
       form, and 98.09% at 16 points.
   * - DR32
     - folder_ac reads 486 MHz at ss_cold and 562 MHz at tt against 698 MHz at
       ss_hot, cause untraced.
     - moderate
     - Traced (failure note folder_bandwidth_cold): the node's own pole is the
       same at both slow corners; the folders' transconductance rises with
       frequency when hot and falls when cold. The model takes each corner's
       node pole.
     - ``folder_impedance`` at the five corners: node pole 576 MHz at ss_hot
       and 590 MHz at ss_cold before the compensation capacitors; the model's
       SNDR rows run at every corner.
   * - DR33
     - The offset row is out of reach untrimmed.
     - moderate
     - Its three records stand in the lock as out_of_reach; the model gives
       the same spread and the factor that yield would need.
     - ``model``: transition 28 spreads by 10.5 mV at ss_hot and 5.24 mV at ss_cold against the offset
       row's 8.10 mV and 3.60 mV from 30 samples (11.3 mV and 5.44 mV in
       the run of commit 6f44e26, before the attenuator and the compensation
       changed the draws; a 30-sample sigma is good to about 13%); 18
       samples at ss_hot drawn with signoff's seed 2 read 11.9 mV, so the
       30 samples of the row drew low; sigma_scale_97 0.73 at ss_cold.

Findings of the review of the model and the encoder
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR34
     - Bandwidth judged at two crossings; n = 8 read 163 MHz.
     - critical
     - Every crossing judged; short tail cascodes; compensation on the other
       outputs.
     - ``folder_bw``, ss_hot: 632 MHz at n = 20, met (CI run of commit
       4d22fd3).
