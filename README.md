# Ditvane

Ditvane is a 6-bit, 100 MS/s folding and interpolating ADC for video receivers in
IHP SG13G2, designed at transistor level. A single-ended input from 0.65 V to
1.05 V (one LSB is 6.25 mV) drives four folding amplifiers against an rppd
reference ladder. A fourfold rppd interpolation ring turns their four folding
signals into sixteen. Sixteen fine comparators find the zero crossings, three
coarse comparators find the segment, and a SystemVerilog encoder merges them into
the output code one clock cycle later. There is no track-and-hold: the
comparators sample the continuous folding signals.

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

Every figure below is from the schematic with estimated wire loads (nothing is
drawn yet), made by `signoff run signoff/ditvane.toml` inside `.ci/run` on a
clean clone of commit 39b8f7d. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C) and ff_hot (1.32 V, 85 C),
with rppd at wcs on the slow corners and bcs on the fast ones.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Missing codes on the ramp | 0 | 0 | 0 | 2 | 2 | 0 | met at tt, missed at the cold corners |
| Largest code error (LSB) | 1 | 1 | 1 | 1 | 1 | 1 | met |
| Supply power (mW), ladder included | 8 | 4.34 | | | | | met; the encoder's share is not counted yet |
| Folder 3 bandwidth (MHz) | 600 | | 710 | | | | met |
| Transition offset sigma (mV), 30 samples | 1.3 | | 18.9 | 7.0 | | | missed |
| Ring crossing shift (LSB), project row | 0.5 | 0.68 | 0.69 | 1.09 | 0.94 | 0.89 | missed |
| Folder crossing shift (LSB), project row | 0.5 | 0.63 | 0.55 | 1.01 | 0.88 | 0.67 | missed |
| Crossing move from VDD to 1.20 V (LSB), project row | 0.1 | | | | | 0.14 | missed |
| Least VDS - VDSAT in the folders (mV), project row | 0 | | 32 | | | | met |
| Yield, SNDR, model agreement, encoder bench and flow | | | | | | | not built yet |

The two codes missing at ss_cold and ff_cold are 0 and 63: the transitions next
to the range ends move by about 1 LSB at 0 C, the residual of the edge-pair fit.
The offset is far from its limit because folder 3 reaches the comparators with
only -13.9 dB of gain at ss_hot (0.20 V/V, from the same `folder_ac` run), so
the comparator's own offset, an estimated 4 mV from its block runs, dominates.
Both rows, with every other figure still missed, are listed in
`signoff/pending`.

Other figures of the same run:

| Figure | Value | Bench and corner |
|---|---|---|
| Folder 3 gain from VIN, n = 28 | -13.9 dB | folder_ac, ss_hot |
| Input bandwidth from the 75 ohm source | 2.08 GHz | folder_ac, ss_hot |
| Ladder feedthrough at T32, 30 MHz full scale | 0.11 LSB | folder_ac, ss_hot |
| Coupling from VIN into the ladder | 0.17 pF | folder_ac, ss_hot |
| Folder power, ladder power | 2.18 mW, 1.21 mW | folders_dc, tt |
| Power at ss_hot, ss_cold, ff_cold, ff_hot | 3.74, 3.74, 5.00, 5.01 mW | conversion |
| Mean transition offset at n = 28 | -0.70 mV (ss_hot), -0.79 mV (ss_cold) | offset, 30 samples each |

![Codes against input at typical](doc/conversion_tt.png)

The plot is the `conversion` bench at tt of that run, on the schematic, drawn by
`benches/plot_conversion.py` (`make conversion`).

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
| ladder | `spice/ladder.spice` | 16 rppd segments of 4 LSB, 394 ohm in all |
| folders | `spice/folders.spice`, `layout/folders.py` | four folding amplifiers of four (folder 0: five) weak-inversion pairs, edge pairs on VREFN and VREFP, balance tails, cascoded tails, rppd loads; drawn, as the guide Folding amplifiers layout describes |
| interp | `spice/interp.spice` | ring of 32 rppd segments, fourfold interpolation |
| comparator | `spice/comparator.spice` | two-stage NMOS preamp with rppd loads and a neutralised input pair, StrongARM latch, SR output latch |
| avgring | `spice/avgring.spice` | rppd averaging ring on the 16 fine preamp outputs |
| clkbuf | `spice/clkbuf.spice` | two-stage clock driver for 19 comparators and the encoder |
| bias | `spice/bias.spice` | diode of the 10 uA tail unit, filtered |
| encoder | `rtl/encoder.sv` | majority bubble fix, ones count, parity from S_0, coarse synchronisation, UNR and OVR |
| core | `spice/core.spice` | top level of the analog blocks |

Sizes come from the sweeps under `sizing/` (gm/ID and current density, pair
gm/ID at the folder's source potentials, rppd at the corners, tail output
resistance, edge-pair fit, latch regeneration, clock buffer). Each device's
reason is written beside it.

## Benches

| Bench | Prints | What it does |
|---|---|---|
| `conversion` | missing_codes, max_error_lsb, power_mw | the whole converter on a 128-sample ramp, encoder in d_cosim |
| `folder_ac` | bw_mhz, gain_db, input_bw_mhz, feedthrough_lsb | AC from VIN to folder 3 with the ring and all comparators in tracking |
| `offset` | vos_mv | transition n = 28 by a bench-side successive approximation over +-8 LSB, one mismatch sample a run |
| `folders_dc` | folder_shift_lsb, ring_shift_lsb, supply_shift_lsb | DC sweep of ladder, folders and ring; crossings against the taps |
| `headroom` | min_margin_mv | least VDS - VDSAT of the folder devices at the top of the range |
| `offset_groups` | vos_folders_mv, vos_comparators_mv, vos_rest_mv | the offset deck with mismatch in one group of cells at a time, one mismatch sample a run; no row reads it |
| `comparator`, `comparator_offset`, `avgring`, `clkbuf`, `encoder_cosim` | block figures | block benches for design work; no row reads them |

The design review and its tests are in `doc/design_review.rst`, and the design
failures met on the way in `doc/failures/`.
The attempts to lower the transition offset, with their predictions and
recorded runs, are in the guide Offset attempts.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog,
Verilator and `signoff`, the project's sign-off command. Two commands do the rest
on a fresh machine:

| Command | What it does |
|---|---|
| `make conversion` | installs the Python packages, builds the encoder for d_cosim, runs the conversion bench at typical and writes `doc/conversion_tt.png` (codes against input) |
| `make test` | installs the Python packages, builds everything and runs the unit tests; `.ci/run` calls it before `signoff run` |
| `make layout` | draws the folders into `build/layout/folders.gds` from the IHP PCells (KLayout) and `layout/folders.py` (gdstk); `.ci/run` calls it before `signoff run`, and `signoff/folders.toml` judges it (DRC, LVS, extraction) |

`signoff run signoff/ditvane.toml` judges the whole design at every corner. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, each row with
its reason and best figure.
