#!/usr/bin/env python3
"""Encoder cosim deck writer"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import encoder  # noqa: E402

PERIOD_NS = 10.0
FIRST_EDGE_NS = 20.0
DATA_DELAY_NS = 0.5
EDGE_NS = 0.05
READ_BEFORE_NS = 0.5


def swapped_at_16():
    """Return fine transitions with S_0 at 16.6 and S_1 at 16.4."""
    fine_at = {s: list(v) for s, v in encoder.fine_transitions().items()}
    fine_at[0][fine_at[0].index(16)] = 16.6
    fine_at[1][fine_at[1].index(17)] = 16.4
    return fine_at


def patterns():
    """Return (label, fine, coarse) for each clock period."""
    cases = []
    for x in (-1.5, 0.5, 3.5, 15.5, 16.5, 31.5, 47.5, 61.5, 63.5, 64.5):
        fine, coarse = encoder.comparator_bits(x)
        cases.append((f"vin {x} LSB", fine, coarse))
    fine, coarse = encoder.comparator_bits(16.5, swapped_at_16())
    cases.append(("vin 16.5 LSB, S_0 and S_1 swapped", fine, coarse))
    fine, _ = encoder.comparator_bits(40.5)
    cases.append(("vin 40.5 LSB, coarse bubble", fine, [1, 0, 1]))
    fine, coarse = encoder.comparator_bits(24.5, coarse_at=[24.0, 40.0, 56.0])
    cases.append(("vin 24.5 LSB, coarse 8 LSB late", fine, coarse))
    return cases


def pwl(levels, vdd_expression="{vdd}"):
    """Return PWL points for one bit that changes after each rising edge."""
    points = ["0 0"]
    previous = 0
    for k, level in enumerate(levels):
        if level == previous:
            continue
        start = FIRST_EDGE_NS + k * PERIOD_NS + DATA_DELAY_NS
        old = vdd_expression if previous else "0"
        new = vdd_expression if level else "0"
        points.append(f"{start:g}n {old}")
        points.append(f"{start + EDGE_NS:g}n {new}")
        previous = level
    return "PWL(" + " ".join(points) + ")"


def write_deck(path, library, title, standalone):
    cases = patterns()
    count = len(cases)
    stop_ns = FIRST_EDGE_NS + (count + 2) * PERIOD_NS
    names_in = ["rst_n", "clk", "coarse2", "coarse1", "coarse0"] + [f"fine{s}" for s in range(15, -1, -1)]
    names_out = ["ovr", "unr"] + [f"code{b}" for b in range(5, -1, -1)]

    lines = [f"* {title}"]
    if standalone:
        lines.append(".param vdd=1.2")
    lines.append("")

    # Reset and clock
    lines.append("* Reset and clock")
    lines.append(f"vrst_n rst_n 0 PWL(0 0 {FIRST_EDGE_NS - 5:g}n 0 {FIRST_EDGE_NS - 5 + EDGE_NS:g}n {{vdd}})")
    lines.append(f"vclk clk 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    lines.append("")

    # Comparator stand-ins
    lines.append("* Comparator stand-ins, one pattern per period")
    for label_index, (label, _, _) in enumerate(cases):
        lines.append(f"* sample {label_index}: {label}")
    for i in range(2, -1, -1):
        lines.append(f"vcoarse{i} coarse{i} 0 " + pwl([c[2][i] for c in cases]))
    for s in range(15, -1, -1):
        lines.append(f"vfine{s} fine{s} 0 " + pwl([c[1][s] for c in cases]))
    lines.append("")

    # Bridges and encoder
    lines.append("* Bridges and encoder")
    lines.append("abridge_in [" + " ".join(names_in) + "]")
    lines.append("+ [" + " ".join("d_" + n for n in names_in) + "] input_bridge")
    lines.append(".model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p")
    lines.append("aencoder [" + " ".join("d_" + n for n in names_in) + "]")
    lines.append("+ [" + " ".join("d_" + n for n in names_out) + "] encoder_model")
    lines.append(f'.model encoder_model d_cosim simulation="{library}"')
    lines.append("abridge_out [" + " ".join("d_" + n for n in names_out) + "]")
    lines.append("+ [" + " ".join(names_out) + "] output_bridge")
    lines.append(".model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p")
    lines.append("")

    # Decode the output pins
    lines.append("* Decode the output pins")
    weights = " + ".join(f"{1 << b}*u(v(code{b})-{{vdd/2}})" for b in range(5, -1, -1))
    lines.append(f"bcode code 0 v = {weights}")
    lines.append("bflags flags 0 v = 2*u(v(ovr)-{vdd/2}) + u(v(unr)-{vdd/2})")
    lines.append("")

    # Control block with the expected answers
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"tran 10p {stop_ns:g}n")
    lines.append("let failures = 0")
    for k, (label, fine, coarse) in enumerate(cases):
        code, ovr, unr = encoder.encode(fine, coarse)
        flags = 2 * ovr + unr
        read_ns = FIRST_EDGE_NS + (k + 2) * PERIOD_NS - READ_BEFORE_NS
        lines.append(f"meas tran code_{k} find v(code) at={read_ns:g}n")
        lines.append(f"meas tran flags_{k} find v(flags) at={read_ns:g}n")
        lines.append(f"if abs(code_{k} - {code}) > 0.5 | abs(flags_{k} - {flags}) > 0.5")
        lines.append("  let failures = failures + 1")
        lines.append("end")
    lines.append("echo smoke_failures = $&failures")
    lines.append(".endc")
    lines.append("")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} with {count} samples")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    write_deck(ROOT / "tests/cases/encoder_cosim_smoke.sp", "build/cosim/encoder_cosim.so",
               "Encoder cosim smoke test", standalone=True)
    write_deck(ROOT / "benches/encoder_cosim.sp", "$ROOT/build/cosim/encoder_cosim.so",
               "Encoder cosim through signoff", standalone=False)


if __name__ == "__main__":
    main()
