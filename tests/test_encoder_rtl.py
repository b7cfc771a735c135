"""Encoder RTL against the model in Icarus"""

import pathlib
import shutil
import subprocess

import numpy as np

from model import encoder

ROOT = pathlib.Path(__file__).resolve().parent.parent


def vector_set():
    """Return (fine, coarse) pairs: the ideal sweep, swapped pairs and random words."""
    pairs = []

    # Ideal map
    for x in np.arange(-2.0, 66.0, 0.25) + 0.125:
        pairs.append(encoder.comparator_bits(x))

    # Swapped neighbours at the midpoint
    for n in range(64):
        fine_at = {s: list(v) for s, v in encoder.fine_transitions().items()}
        for transition, position in ((n, n + 0.6), (n + 1, n + 0.4)):
            s = transition % 16
            fine_at[s][fine_at[s].index(transition)] = position
        for x in (n + 0.3, n + 0.5, n + 0.7):
            pairs.append(encoder.comparator_bits(x, fine_at))

    # Random words, bubbles and impossible counts included
    generator = np.random.default_rng(7)
    for _ in range(3000):
        fine = [int(b) for b in generator.integers(0, 2, size=16)]
        coarse = [int(b) for b in generator.integers(0, 2, size=3)]
        pairs.append((fine, coarse))
    return pairs


def test_rtl_matches_model(tmp_path):
    assert shutil.which("iverilog"), "Icarus is not installed"
    pairs = vector_set()
    print(f"writing {len(pairs)} vectors")

    # Write the stimulus and the model's answers
    with open(tmp_path / "vectors.hex", "w") as vectors, open(tmp_path / "expected.hex", "w") as expected:
        for fine, coarse in pairs:
            vectors.write(f"{encoder.pack_inputs(fine, coarse):06x}\n")
            expected.write(f"{encoder.pack_outputs(*encoder.encode(fine, coarse)):02x}\n")

    # Compile and run
    print("compiling with Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "encoder_tb.vvp"),
                    str(ROOT / "tests/encoder_tb.sv"), str(ROOT / "rtl/encoder_cosim.sv"),
                    str(ROOT / "rtl/encoder.sv")], check=True)
    print("simulating")
    result = subprocess.run(["vvp", "-n", "encoder_tb.vvp", f"+count={len(pairs)}"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    print(result.stdout)

    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["failures"]) == 0
    assert int(figures["unknown"]) == 0
