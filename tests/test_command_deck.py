"""Command bench decks: writing around the header and netlist, running ngspice"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402
import measure  # noqa: E402

TEMPLATE = """Divider bench
* A plain deck of benches/
.include $ROOT/spice/core.spice
.model tobit adc_bridge(in_low=0.1)
"""

DIVIDER = """Divider
r1 in out 1k
r2 out 0 3k
vin in 0 {supply}
.param supply=2
.control
set num_threads=1
op
print v(out)
.endc
.end
"""


def test_write_deck_puts_the_corner_after_the_title(tmp_path):
    print("command deck: header and netlist after the title")
    (tmp_path / "bench.sp").write_text(TEMPLATE)
    command_deck.write_deck(tmp_path / "bench.sp", "/run/header.spice", "/run/cells.spice",
                            tmp_path / "run.sp", root="/project")
    assert (tmp_path / "run.sp").read_text().splitlines() == [
        "Divider bench",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        "* A plain deck of benches/",
        ".include /project/spice/core.spice",
        ".model tobit adc_bridge(in_low=0.1)",
    ]


def test_write_deck_rejects_a_deck_without_the_core(tmp_path):
    (tmp_path / "bench.sp").write_text(TEMPLATE.replace("$ROOT/spice/core.spice", "core.spice"))
    with pytest.raises(measure.MeasurementError, match="core"):
        command_deck.write_deck(tmp_path / "bench.sp", "h", "n", tmp_path / "run.sp")


def test_run_deck_passes_a_clean_run(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    command_deck.run_deck(tmp_path / "divider.sp", tmp_path, tmp_path / "divider.log")
    assert "1.5" in (tmp_path / "divider.log").read_text()


@pytest.mark.parametrize("fault", ["parameter", "missing"])
def test_run_deck_fails_a_broken_run(tmp_path, fault):
    print(f"command deck: a {fault} fault voids the run")
    if fault == "parameter":
        (tmp_path / "divider.sp").write_text(DIVIDER.replace("{supply}", "{nowhere}"))
    with pytest.raises(measure.MeasurementError):
        command_deck.run_deck(tmp_path / "divider.sp", tmp_path, tmp_path / "divider.log")


def test_progress_never_prints_a_figure(capsys):
    command_deck.progress("bench", "error: value = 3")
    captured = capsys.readouterr()
    assert captured.out == ""
    assert " = " not in captured.err
    assert captured.err.startswith("bench: error: value=3")
