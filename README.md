# Ditvane

Ditvane is a 6-bit, 100 MS/s folding and interpolating ADC for video receivers in
IHP SG13G2, designed at transistor level. A single-ended input from 0.65 V to
1.05 V (one LSB is 6.25 mV) drives four folding amplifiers against an rppd
reference ladder. A fourfold rppd interpolation ring turns their four folding
signals into sixteen. Sixteen fine comparators find the zero crossings, three
coarse comparators find the segment, and a SystemVerilog encoder merges them into
the output code one clock cycle later. There is no track-and-hold: the
comparators sample the continuous folding signals.

If you integrate Ditvane, read the datasheet (`doc/datasheet.rst`): ports,
timing, the transfer with its overrange bands, the electrical characteristics
over the five corners, the encoder's figures and the main plots.

```
              VREFP 1.05 V
                |
             [ladder] 17 taps
                |  taps                      taps 16, 32, 48
VIN --+--[folders]--F0..F3--[interp ring]--S0..S15--[16 fine comparators + averaging ring]--+
      |                                                                                     +--[encoder]--D[5:0], OVR, UNR
      +---------------------------------------------------------[3 coarse comparators]------+
CLK --[clkbuf]------------------------------------------------------ comparators, encoder
IBIAS 20 uA --[bias]--VBN ------------------------------------------- folder tails, preamps
```

## Results

Every figure below was made by `signoff run` inside `.ci/run` on a clean clone
of commit 4d22fd3 (17.5 minutes of wall time, exit 0). The folding amplifiers
are simulated extracted from their layout (Magic's capacitance, fingers
merged); every other block is its schematic with estimated wire loads, and the
routes between blocks are marked estimates in `spice/core.spice`. Rows marked
model come from the Python model, whose parameters come from block simulations
of the same netlists at the same corner (the guide Model). Corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V,
0 C) and ff_hot (1.32 V, 85 C), with rppd at wcs on the slow corners and bcs
on the fast ones.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Missing codes on the ramp | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Largest code error (LSB) | 1 | 1 | 1 | 1 | 1 | 1 | met |
| Supply power (mW), ladder included, encoder left out | 8 | 6.79 | | | | | met |
| Folding amplifier bandwidth, worst crossing (MHz) | 600 | | 632 | | | | met at n = 20, here and in `signoff/folders.toml` |
| Transition offset sigma (mV), 30 samples | 1.3 | | 7.94 | 3.92 | | | missed after three recorded attempts |
| Yield, 1,000 instances (%), model | 97 | 23.1 | 1.7 | 82.5 | 31.9 | 0 | missed at ss_cold, the row's corner |
| SNDR at 30 MHz, median (dB), model | 33 | 23.2 | 18.0 | 25.1 | 24.9 | 18.1 | missed |
| Model against transistors, ramp transitions (LSB RMS) | 0.3 | 0.003 | 0.005 | 0.005 | 0.005 | 0.004 | met |
| SNDR at 49 MHz, median (dB), model, stretch | 33 | 17.8 | 13.1 | 19.9 | 21.4 | 14.1 | missed, gates nothing |
| Yield at 1.08 V (%), model, stretch | 99 | | 1.7 | 82.5 | | | missed, gates nothing |
| Ring crossing shift (LSB), project row | 0.5 | 0.27 | 0.31 | 0.22 | 0.22 | 0.32 | met |
| Folder crossing shift (LSB), project row | 0.5 | 0.27 | 0.31 | 0.22 | 0.22 | 0.27 | met |
| Crossing move from VDD to 1.20 V (LSB), project row | 0.1 | | | | | 0.036 | met |
| Least VDS - VDSAT in the folders (mV), project row | 0 | | 42 | | | 6.5 at 1.08 V | met |
| Codes against their own transitions (samples), project row | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Model against transistors, 30 MHz sine ring crossings (LSB RMS), project row | 0.3 | | 0.312 | 0.292 | | | missed at ss_hot |
| SNDR at 30 MHz without mismatch (dB), model, project row | 33 | 27.4 | 22.2 | 28.8 | 30.1 | 24.0 | missed |
| Encoder bench failures | 0 | 0 | | | | | met |
| Encoder output bits unknown after reset | 0 | 0 | | | | | met |
| Encoder routing and DRC violations (flow) | 0 | 0 | | | | | met |
| Encoder worst slack, slow Liberty, 5% derate (ns, flow) | 0 | 0.704 | | | | | met |
| Encoder worst slack, fast Liberty, 5% derate (ns, flow) | 0 | 0.296 | | | | | met |
| Encoder power on the ramp's activity (mW, flow), stretch | | 0.244 | | | | | recorded |
| Supply power with the encoder (mW), goal | 8 | 7.03 | | | | | met |

The drawn folders pass the kit's DRC with no error and match their schematic in
LVS (`signoff/folders.toml`, SIGNOFF PASS in the same CI run); the core is
468 um by 123 um (57,402 um2).

The offset, and with it yield and SNDR, is far from its limits. Headroom caps
the slope of the fold at the comparators, and the pairs beyond the range ends,
which bring every code back at the cold corners, put more current on each load
and lowered it further. Three recorded attempts (the guide Offset attempts)
left 11.3 mV and 5.44 mV; this run's 30 samples read 7.94 mV and 3.92 mV,
where the model's 1,000 instances spread transition 28 by 10.5 mV and
5.24 mV (a 30-sample sigma is good to about 13%). The yield would reach 97%
at ss_cold with every offset and error at 0.73 of its drawn sigma
(sigma_scale_97, model). Offset trimming is the planned route to the limit.

SNDR misses even without mismatch, at every corner. On a slewing input the
charge of each pair's common-source node reaches the folder outputs and delays
the crossings by region (failure note tail_charge). The folder node's own pole
lies near 580 MHz at ss_hot, so the folders meet their bandwidth row at every
crossing only with the compensation capacitors (cell `compensation`) on the
outputs where they lift the crossings, and there they lag the crossings of
half the regions, which costs nominal SNDR (failure note
folder_bandwidth_crossings, records Folder bandwidth attempts 1 to 3). The
planned track-and-hold removes the slewing input. Every
unmet row is listed in `signoff/pending` with its best figure, and so is every
part not built yet.

Other figures of the same run:

| Figure | Value | Bench and corner |
|---|---|---|
| Folder 3 gain from VIN, n = 28 | -15.5 dB | folder_ac, ss_hot |
| Folding amplifier bandwidth from the 75 ohm source, worst crossing | 432 MHz | folder_ac, ss_hot |
| Input bandwidth from the 75 ohm source | 1024 MHz | folder_ac, ss_hot |
| Ladder feedthrough at T32, 30 MHz full scale | 0.14 LSB | folder_ac, ss_hot |
| Coupling from VIN into the ladder | 0.21 pF | folder_ac, ss_hot |
| Folder power, ladder power | 3.83 mW, 1.21 mW | folders_dc, tt |
| Power at ss_hot, ss_cold, ff_cold, ff_hot | 5.90, 5.85, 7.77, 7.82 mW | conversion |
| Transition 28 spread (mV), model, tt to ff_hot | 7.20, 10.5, 5.24, 6.54, 14.7 | model |
| sigma_scale_97, tt to ff_hot | 0.48, 0.30, 0.73, 0.49, 0.19 | model |
| SNDR at 49 MHz without mismatch (dB), tt to ff_hot | 21.1, 13.8, 22.3, 24.7, 16.3 | model_nominal |

![Codes against input at typical](doc/conversion_tt.png)

The plot is the `conversion` bench at tt (folders extracted), drawn by
`benches/plot_conversion.py` (`make conversion`) from a `signoff sim` run of
the bench, which read the same missing_codes, max_error_lsb and power_mw as
the table.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | in | single-ended input, 0.65 V to 1.05 V, driven through 75 ohm |
| VREFP, VREFN | in | ladder ends from a bench reference, 1.05 V and 0.65 V |
| CLKIN | in | 100 MHz clock, driven through 50 ohm with 50 ps edges |
| IBIAS | in | 20 uA bias current into a diode-connected NMOS |
| D[5:0] | out | output code, one cycle after the sampling edge |
| OVR, UNR | out | input above VREFP or below VREFN (code 63 or 0) |
| RST_N | in | asynchronous reset of the encoder, active low |
| VDD, VSS | supply | 1.08 V to 1.32 V |

The comparators decide on the rising edge of the clock. The encoder registers
their 19 bits on the falling edge and the code on the next rising edge, so the
code of the sample taken at rising edge k is valid after edge k + 1.

## Blocks

| Cell | File | Function |
|---|---|---|
| ladder | `spice/ladder.spice` | 16 rppd segments of 4 LSB, 394 ohm in all, and a string of 26 equal segments from VREFN to VSS for the taps B4 to B44 below the range |
| folders | `spice/folders.spice`, `layout/folders.py` | four folding amplifiers of nine equal weak-inversion pairs each: four (folder 0: five) on the ladder taps, two or three on the taps below VREFN, two above VREFP on a 25 kohm rppd attenuator of VIN; tails under short cascodes, rppd loads; drawn, as the guide Folding amplifiers layout describes |
| compensation | `spice/compensation.spice` | four cmim capacitors of about 45 fF from VIN into one output of each folder, which lift every crossing's bandwidth above the folder node's own pole |
| interp | `spice/interp.spice` | ring of 32 rppd segments of 600 ohm, fourfold interpolation |
| comparator | `spice/comparator.spice` | two-stage NMOS preamp with rppd loads and a neutralised input pair, StrongARM latch, SR output latch |
| avgring | `spice/avgring.spice` | rppd averaging ring of 5 kohm segments on the 16 fine preamp outputs |
| clkbuf | `spice/clkbuf.spice` | two-stage clock driver for 19 comparators and the encoder |
| bias | `spice/bias.spice` | diode of the 10 uA tail unit, filtered |
| encoder | `rtl/encoder.sv` | majority bubble fix, ones count, parity from S_0, coarse synchronisation, UNR and OVR |
| core | `spice/core.spice` | top level of the analog blocks |

Sizes come from the sweeps under `sizing/` (gm/ID and current density, pair
gm/ID at the folder's source potentials, rppd at the corners, tail output
resistance, the tap fit of the pairs above the range, the saturation-voltage
table of the headroom bench, latch regeneration, clock buffer). Each device's
reason is written beside it.

## Benches

| Bench | Prints | What it does |
|---|---|---|
| `conversion` | missing_codes, max_error_lsb, power_mw, code_mismatches, rms_lsb | the whole converter on a 128-sample ramp, encoder in d_cosim; then the model without mismatch on the same samples. Both sides locate each transition by interpolating the sampled latch inputs in VIN; code_mismatches counts the codes that differ from the code their own transitions imply |
| `sine_crossings` | rms_lsb | ladder, folders, ring and comparators in tracking, a 30 MHz sine of 31.5 LSB amplitude; the ring crossings of transitions 2 to 62, labelled by transition and direction, against the model's; the time difference times the sine's slope |
| `folder_ac` | bw_mhz, worst_crossing, bw_source_mhz, bw_4_mhz ... bw_60_mhz, gain_db, input_bw_mhz, feedthrough_lsb | AC from the VIN node to every folder with the ring and all comparators in tracking, VIN at each in-range crossing n = 4 to 60; each crossing's -3 dB point against its own gain at 1 MHz (the sweep's end where it never falls 3 dB), bw_mhz the worst, with the figure from the source, the peaking and the delay at 30 MHz printed beside it |
| `offset` | vos_mv | transition n = 28 by a bench-side successive approximation of eight decisions over +-8 LSB, one mismatch sample a run; a result at either end gives no figure |
| `folders_dc` | folder_shift_lsb, ring_shift_lsb, supply_shift_lsb | DC sweep of ladder, folders and ring; crossings against the taps |
| `attenuator_ac` | a4_bw_mhz ... a32_bw_mhz, a4_ratio ... a32_ratio, input_current_ua | AC from the VIN node to each tap of the folders' attenuator with VIN at 1.0 V, ring and comparators in tracking: each tap's -3 dB point against its own low-frequency ratio; no row reads it |
| `headroom` | min_margin_mv | least VDS - VDSAT of the folder devices at the top of the range, from nets labelled in the layout against the swept saturation voltages of `sizing/vdsat.csv` |
| `offset_groups` | vos_folders_mv, vos_comparators_mv, vos_rest_mv | the offset deck with mismatch in one group of cells at a time, one mismatch sample a run; no row reads it |
| `characterise` | fit_worst_lsb, node_pole_mhz, feedforward_slope_pct, preamp_gain, input_noise_uv, gm_over_c_per_ns, jitter_fs and more | the model's parameters from short block simulations at the corner (`benches/characterise/`); `--mismatch` adds the mismatch runs and `--json` writes the set; no row reads it |
| `model` | yield_pct, sndr_30mhz_db, sndr_49mhz_db, offset_n28_mv, sigma_scale_97 | the model's 1,000 instances at the corner, from block simulations and mismatch runs there |
| `model_nominal` | sndr_30mhz_nominal_db, sndr_49mhz_nominal_db | the model's instance without mismatch, from the nominal block simulations |
| `folder_impedance` | node_ohm, node_pole_hz, gm_dc_us, gm_300mhz, gm_600mhz | folder 3's node impedance and transconductance against frequency; no row reads it |
| `encoder` | failures, reset_unknown_bits | cocotb bench on `rtl/encoder.sv` in Icarus 13 against the bit-true model: both sides of every transition, bubbles at every segment edge and swapped neighbours, both range ends, coarse errors up to half a segment, the one-cycle latency and 4,000 seeded random words and inputs; then a reset test that reads the outputs with reset low and every other input unknown |
| `encoder_flow` | violations, slack_slow_ns, slack_fast_ns, power_mw | the stock OpenROAD flow on sg13g2_stdcell (`flow/encoder/`), the kit's DRC deck on its GDS, OpenSTA one Liberty corner at a time with a 5% derate, and power at the typical corner from an Icarus run of the routed netlist on the conversion ramp |
| `comparator`, `comparator_offset`, `avgring`, `clkbuf`, `encoder_cosim` | block figures | block benches for design work; no row reads them |

The design review and its tests are in the guide Design review, and the design
failures met on the way in `doc/failures/`.
The attempts to lower the transition offset, with their predictions and
recorded runs, are in the guide Offset attempts and its records in
`doc/attempts/`, which also holds the steps that brought the folders' bandwidth
to every crossing.

## Model

The numpy and scipy model in `model/` follows Low Power Folding A/D Converters,
one file a block (ladder, folders, interp, comparator, encoder, converter). It
takes every parameter of a corner from short block simulations at that corner
(`benches/characterise.py`; `model/parameters.py` defines the set) and answers
what the transistor runs are too long for: yield over 1,000 instances and SNDR.
The guide Model describes its chain, where each parameter comes from, its
benches and its checks. The comparator noise and the clock jitter come from
.noise and are estimates.

You can rerun the model on a saved parameter set without the simulations:
`python3 benches/model_monte_carlo.py --parameters FILE` (and the same with
`benches/model_nominal.py`). Each model bench leaves the parameters of its run
in its folder as `parameters.json`.

## Encoder flow

The encoder goes through the stock OpenROAD flow on sg13g2_stdcell
(`flow/encoder/`) on a 141 um die at 100 MHz. The `encoder_flow` bench runs the
flow, then the kit's DRC deck without its chip density rules; it times the
final layout with its parasitics in OpenSTA one Liberty corner at a time with a
5% derate, both clock edges, setup and hold, and takes power at the typical
corner from an Icarus run of the routed netlist on the conversion ramp. The
power goal adds that power to the conversion bench's at tt (the guide Design
review, DR6).

| Figure | Value |
|---|---|
| Routing, antenna and DRC violations | 0 |
| Worst slack, slow Liberty (a hold check; worst setup 0.764 ns) | 0.704 ns |
| Worst slack, fast Liberty (a hold check) | 0.296 ns |
| Power at typical on the ramp's activity | 0.244 mW |
| Cell area, cells | 4,008 um2, 313 |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13,
Verilator, KLayout, Magic, Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, and `signoff`, the project's sign-off command. `.ci/run`
installs the Debian packages that the machine lacks and stops when one of the
others is missing (Debian's Icarus is older than 13); the Python packages,
cocotb among them, come from PyPI. Two commands do
the rest on a fresh machine:

| Command | What it does |
|---|---|
| `make conversion` | installs the Python packages, builds the encoder for d_cosim, draws and extracts the folders, runs the conversion bench at typical and writes `doc/conversion_tt.png` (codes against input), also when the bench fails after the ramp |
| `make test` | installs the Python packages, builds everything and runs the unit tests; `.ci/run` calls it before `signoff run` |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the folders into `build/layout/folders.gds` from the IHP PCells (KLayout) and `layout/folders.py` (gdstk) |
| `make extracted` | extracts the drawn folders (`signoff extract`) and merges their fingers into `build/extracted/folders_merged.spice`, the netlist that every row of `signoff/ditvane.toml` simulates |
| `make vdsat-table` | sweeps the saturation voltages of the folder devices into `sizing/vdsat.csv` for the headroom bench; run it after any size change |
| `make compensation` | runs `model_nominal` at the five corners and sweeps the compensation capacitors on the model (`sizing/compensation.py`) |
| `make crossed` | runs each block's shortest bench at six crossed corners (the guide Crossed corners) |
| `make datasheet-plots RUN=build/signoff/ditvane RUN_LABEL=commit` | redraws the datasheet's plots in `doc/` from the folders of a finished `signoff run` (about 3.5 CPU minutes); the model plots rerun the model on the parameters each model bench kept |

`.ci/run` builds everything, runs `make test`, draws and extracts the folders,
and then runs `signoff run` on `signoff/ditvane.toml` (every row of the
specification, the folders extracted) and on `signoff/folders.toml` (DRC, LVS,
extraction and the bandwidth row of the drawn folders). Each configuration also
plants its faults in copies of the project: an interpolation segment ten times
too long (caught by ring_crossings), a folder-1 pair on the wrong tap (aimed at
sndr_nominal, listed while that row misses), the ring's wrap neighbour taken
uninverted in the encoder (caught by encoder_bench) and a pair's reference gate
wired to VIN in the layout (caught by LVS). The last line of each
run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, each row with its
reason and best figure.
