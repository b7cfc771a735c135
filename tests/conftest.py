"""Test setup"""

import pathlib
import sys

# Put the project root on the path for model and benches
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))


def replace_line(path, index, text):
    """Overwrite one line of a text file, for garbled-input tests."""
    with open(path) as handle:
        lines = handle.readlines()
    lines[index] = text
    with open(path, "w") as handle:
        handle.writelines(lines)
