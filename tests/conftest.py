"""Test setup"""

import pathlib
import sys

# Put the project root on the path for model and benches
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
