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

RESULTS_TABLE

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
| folders | `spice/folders.spice` | four folding amplifiers of four (folder 0: five) weak-inversion pairs, edge pairs on VREFN and VREFP, balance tails, cascoded tails, rppd loads |
| interp | `spice/interp.spice` | ring of 32 rppd segments, fourfold interpolation |
| comparator | `spice/comparator.spice` | NMOS preamp with rppd loads, StrongARM latch, SR output latch |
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
| `comparator`, `avgring`, `clkbuf`, `encoder_cosim` | block figures | block benches for design work; no row reads them |

The design review and its tests are in `doc/design_review.rst`, and the design
failures met on the way in `doc/failures/`.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog,
Verilator and `signoff`, the project's sign-off command. Two commands do the rest
on a fresh machine:

| Command | What it does |
|---|---|
| `make conversion` | installs the Python packages, builds the encoder for d_cosim, runs the conversion bench at typical and writes `doc/conversion_tt.png` (codes against input) |
| `make test` | installs the Python packages, builds everything and runs the unit tests; `.ci/run` calls it before `signoff run` |

`signoff run signoff/ditvane.toml` judges the whole design at every corner. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, each row with
its reason and best figure.
