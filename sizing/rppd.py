#!/usr/bin/env python3
# rppd figures at the corners
"""Measures the rppd poly resistor of the kit at every corner: sheet resistance,
end resistance and the resistance of the sizes the cells use, and prints the
kit's mismatch sigma for each size."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Sizes the cells use: ladder segment, folder load, ring segment, preamp load, averaging segment
SIZES = [("ladder", 24, 2), ("folder load", 8, 30.5), ("ring", 2, 2.05),
         ("preamp load", 0.5, 40), ("averaging", 0.5, 19), ("probe", 2, 10), ("probe", 2, 20)]

# Matching of the kit: 1.5% per resistor over sqrt(W L m in um2)
MISMATCH_PERCENT_UM = 1.5


def resistances(corner):
    """DC resistance of every size at one corner."""
    lines = [f"rppd sizes at {corner}", kit.header(corner)]
    for index, (_, width, length) in enumerate(SIZES):
        lines.append(f"v{index} n{index} 0 0.1")
        lines.append(f"x{index} n{index} 0 0 rppd w={width}u l={length}u")
    lines += [".control", "set num_threads=1", "op",
              "print " + " ".join(f"0.1/(-i(v{index}))" for index in range(len(SIZES))) + " > table.txt",
              ".endc", ".end"]
    folder = Path("build/sizing/rppd") / corner
    kit.run("\n".join(lines) + "\n", folder)
    text = (folder / "table.txt").read_text()
    values = []
    for line in text.splitlines():
        if "=" in line:
            values.append(float(line.split("=")[1]))
    if len(values) != len(SIZES):
        raise RuntimeError(f"rppd: read {len(values)} values at {corner}, expected {len(SIZES)}")
    return values


def main():
    print("corner   " + "  ".join(f"{name} {w}x{l}" for name, w, l in SIZES))
    for corner in kit.CORNERS:
        values = resistances(corner)
        print(f"{corner:8s} " + "  ".join(f"{value:9.1f}" for value in values))

        # Derive sheet and end resistance from the two probes of equal width
        r10, r20 = values[-2], values[-1]
        sheet = (r20 - r10) / (10 / 2)
        ends = r10 - sheet * 10 / 2
        print(f"{corner:8s} sheet {sheet:.1f} ohm/sq, both ends {ends:.1f} ohm (w = 2 um)", file=sys.stderr)

    # Print the kit's matching per size
    for name, width, length in SIZES[:-2]:
        sigma = MISMATCH_PERCENT_UM / math.sqrt(width * length)
        print(f"mismatch {name:12s} w {width} l {length}: {sigma:.3f}% sigma")


if __name__ == "__main__":
    main()
