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
