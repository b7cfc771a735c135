"""Encoder d_cosim smoke test"""

import importlib.util
import pathlib
import shutil
import subprocess


ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build/cosim/encoder_cosim.so"
DECK = ROOT / "tests/cases/encoder_cosim_smoke.sp"


def load_writer():
    spec = importlib.util.spec_from_file_location("smoke_writer", ROOT / "tests/make_encoder_cosim_smoke.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_smoke_decks_match_the_model(tmp_path):
    writer = load_writer()
    writer.write_deck(tmp_path / "smoke.sp", "build/cosim/encoder_cosim.so",
                      "Encoder cosim smoke test", standalone=True)
    writer.write_deck(tmp_path / "bench.sp", "$ROOT/build/cosim/encoder_cosim.so",
                      "Encoder cosim through signoff", standalone=False)
    assert (tmp_path / "smoke.sp").read_text() == DECK.read_text()
    assert (tmp_path / "bench.sp").read_text() == (ROOT / "benches/encoder_cosim.sp").read_text()


def test_smoke_deck_in_ngspice():
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIBRARY.is_file(), "no cosim library: run make cosim first"
    print("running the smoke deck")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith("smoke_failures")]
    print("\n".join(lines))
    assert lines == ["smoke_failures = 0"], result.stdout[-3000:]
