"""Test setup"""

import pathlib
import sys

# Put the project root on the path for model and benches, and benches/ itself after it
# for the bench scripts' own imports (measure, wrdata)
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))


def replace_line(path, index, text):
    """Overwrite one line of a text file, for garbled-input tests."""
    with open(path) as handle:
        lines = handle.readlines()
    lines[index] = text
    with open(path, "w") as handle:
        handle.writelines(lines)
